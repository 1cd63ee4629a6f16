import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (CUT, LI, LICON, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, Row, box, cuts, li_to_met1,
                     new_layout, pin_box, poly_contact, res_high_po, tap_row, VIA1, via1, via2)

WIDTH, HEIGHT = 51.4, 69.6
RAIL = 1.4
TAP = 0.41
TRACK = 0.3
PORT = 1.0        # port stub length at the edge

# RESISTOR STRING
RES_X, RES_PITCH = 1.2, 2.2
RES_Y, RES_LENGTH = 3.8, 62.0

# VERTICAL LINES
RSRC_X, NGATE_X, PBIAS_X = 17.0, 17.75, 18.5
VIN_X, VSS_X, NACT_X, NBIAS_X = 48.4, 49.0, 49.2, 50.0
PBIAS_PORT_X = 18.0   # met3 drop to the bottom edge

# DEVICE COLUMN
LEFT = 19.4
MIRROR_Y = 2.6
LOGIC_N, LOGIC_P = 40.75, 47.015   # bottom of the NMOS row, top of the PMOS row
GATE_TRACKS = (43.25, 44.0, 44.65)  # met2 in the gap between the logic rows
P_TRACK = 46.55

# BETA MULTIPLIER NMOS
# Two rows of four-gate islands, one letter a gate: B a finger of XM2, A a finger of XM1,
# and dummies on rsrc (R), VSS (V) or ngate (N). Every finger sits second from one end of
# its island, so XM1 and XM2 see the same diffusion. A, B and N share the ngate strap
# between the rows, and the other dummies are tied on the far side of their row.
BETA_ROWS = [
    [("RBBR", ("rsrc", "rsrc", "PBIAS", "rsrc", "rsrc")),
     ("NAVV", ("ngate", "ngate", "VSS", "VSS", "VSS")),
     ("RBBR", ("rsrc", "rsrc", "PBIAS", "rsrc", "rsrc"))],
    [("RBBR", ("rsrc", "rsrc", "PBIAS", "rsrc", "rsrc")),
     ("VVAN", ("VSS", "VSS", "VSS", "ngate", "ngate")),
     ("RBBR", ("rsrc", "rsrc", "PBIAS", "rsrc", "rsrc"))],
]
BETA_FINGER, BETA_LENGTH = 4.0, 2.0
ON_STRAP = "BAN"

# PMOS ROWS
# Gates marked P are on the PBIAS strap, and the others are dummies tied to VIN (V), NBIAS
# (N) or nact (A). Every row has a dummy at both ends like the XMP1/XMP2 rows, and the
# fingers of XMS (row C) and XMA (rows C to F) take positions whose diffusion averages that
# of XMP2, which uses every position once.
PMOS_ROWS = {   # top of diffusion, gates, net of each strip
    "A": (67.895, "VPPPPPPPPV", "VIN VIN ngate VIN PBIAS VIN PBIAS VIN ngate VIN VIN"),
    "B": (64.895, "VPPPPPPPPV", "VIN VIN PBIAS VIN ngate VIN ngate VIN PBIAS VIN VIN"),
    "C": (60.885, "NPPPPPPPPA", "NBIAS NBIAS VIN NBIAS VIN nact VIN NBIAS VIN nact nact"),
    "D": (57.885, "VPPPPPPPPV", "VIN VIN nact VIN nact VIN nact VIN nact VIN VIN"),
    "E": (53.875, "VPPPPPPPPV", "VIN VIN nact VIN nact VIN nact VIN nact VIN VIN"),
    "F": (50.825, "VPPVVPPPPV", "VIN VIN nact VIN VIN VIN nact VIN nact VIN VIN"),
}
STRAP_PAIRS = [("A", "B"), ("C", "D"), ("E", "F")]   # upper row, lower row around a PBIAS strap
BUS_Y = {"ngate": 0.55, "PBIAS": 1.45, "NBIAS": 0.55, "nact": 1.45}   # above the row's bottom


def column(cell, x, bottom, top, layer=MET1, width=0.26):
    box(cell, layer, x - width / 2, bottom, x + width / 2, top)


def track(cell, left, right, y, height=TRACK):
    box(cell, MET2, left, y - height / 2, right, y + height / 2)


def rail(cell, bottom, name):
    box(cell, MET1, 0, bottom, WIDTH, bottom + RAIL)
    pin_box(cell, MET2, 0, bottom, WIDTH, bottom + RAIL, name)
    cuts(cell, VIA1, 0.3, bottom, WIDTH - 0.3, bottom + RAIL, 0.15, 0.17, axis="x")
    return MET2, db.DBox(0, bottom, WIDTH, bottom + RAIL)


def strap(cell, left, right, y):
    """Poly strap with a licon row and li, as Row.strap_gates draws it, but across several rows."""
    box(cell, POLY, left, y - 0.165, right, y + 0.165)
    box(cell, NPC, left - 0.1, y - 0.265, right + 0.1, y + 0.265)
    cuts(cell, LICON, left + 0.08, y - 0.165, right - 0.08, y + 0.165, CUT, 0.17, axis="x")
    box(cell, LI, left, y - CUT / 2, right, y + CUT / 2)


def reach(row, indices, y):
    for index in indices:
        left, right = row.gates[index]
        box(row.cell, POLY, left, y, right, row.bottom if y < row.bottom else row.top)


def to_rail(row, indices, y):
    """Run source columns out of the row to a tap bar or rail centred at y."""
    for index in indices:
        column(row.cell, row.strip_x(index), y, row.bottom if y < row.bottom else row.top)


def bus(cell, xs, y, left=None, right=None):
    """A met2 bus with via1 on the strips at xs."""
    track(cell, min(xs) - 0.16 if left is None else left, max(xs) + 0.16 if right is None else right, y)
    for x in xs:
        via1(cell, x, y)


def pad(cell, x, y):
    """li to met2 at x, y."""
    li_to_met1(cell, x, y)
    via1(cell, x, y)


def gate_contact(cell, x, y):
    """Contact on a gate that already passes through y, up to met2."""
    poly_contact(cell, x, y, metal=True)
    via1(cell, x, y)


def port(cell, y, name, left=False):
    x0 = 0 if left else WIDTH - PORT
    pin_box(cell, MET2, x0, y - 0.25, x0 + PORT, y + 0.25, name)
    return MET2, db.DBox(x0, y - 0.25, x0 + PORT, y + 0.25)


def draw(layout):
    cell = layout.create_cell("ldo_bias")
    ports = {}

    # RAILS
    ports["VSS"] = rail(cell, 0, "VSS")
    ports["VIN"] = rail(cell, HEIGHT - RAIL, "VIN")

    # RESISTOR STRING
    # R1 sits next to the mirror and R8 at the left edge
    heads = [res_high_po(cell, RES_X + RES_PITCH * index, RES_Y, RES_LENGTH) for index in range(8)]
    for index in range(7):
        end = 1 if index % 2 == 0 else 0
        (x0, y), (x1, _) = heads[index][end], heads[index + 1][end]
        box(cell, MET1, x0 - 0.295, y - 0.5, x1 + 0.295, y + 0.5)
    bottom_vss, bottom_rsrc = heads[0][0], heads[7][0]
    box(cell, MET1, bottom_vss[0] - 0.295, RAIL - 0.2, bottom_vss[0] + 0.295, bottom_vss[1])

    # BETA MULTIPLIER NMOS
    beta, strap_y = [], MIRROR_Y + BETA_FINGER + 0.55
    for number, islands in enumerate(BETA_ROWS):
        y = MIRROR_Y if number == 0 else strap_y + 0.55
        x, drawn = LEFT, []
        for letters, nets in islands:
            drawn.append((Row(cell, "nfet_01v8_lvt", x, y, BETA_FINGER, BETA_LENGTH, len(letters)), letters, nets))
            x = drawn[-1][0].right + 0.3
        box(cell, NSDM, LEFT - 0.125, y - 0.125, x - 0.3 + 0.125, y + BETA_FINGER + 0.125)
        beta.append(drawn)
    tap_row(cell, "ptap", 0.5, RAIL / 2 - TAP / 2, beta[0][-1][0].right, RAIL / 2 + TAP / 2)

    # ngate strap between the rows, with XM1's drains on it
    first, last = beta[0][0][0], beta[0][-1][0]
    strap(cell, first.gates[1][0], last.gates[-2][1], strap_y)
    for row, letters, nets in beta[0] + beta[1]:
        reach(row, [index for index, letter in enumerate(letters) if letter in ON_STRAP], strap_y)
        for strip, net in enumerate(nets):
            if net == "ngate":
                edge = row.top if row.bottom < strap_y else row.bottom
                column(cell, row.strip_x(strip), min(edge, strap_y), max(edge, strap_y), LI, 0.17)
    pad(cell, first.gate_x(1), strap_y)
    track(cell, NGATE_X - 0.15, first.gate_x(1) + 0.16, strap_y)
    via1(cell, NGATE_X, strap_y)

    # dummies, tied on the far side of their row
    for number, row_islands in enumerate(beta):
        for row, letters, nets in row_islands:
            y = row.bottom - 0.5 if number == 0 else row.top + 0.5
            for index, letter in enumerate(letters):
                if letter in ON_STRAP:
                    continue
                row.gate_contact(index, y, metal=letter == "V" and number == 0)
                left, right = row.strip_x(index), row.strip_x(index + 1)
                box(cell, LI, left - 0.085, y - 0.085, right + 0.085, y + 0.085)
                edge = row.bottom if number == 0 else row.top
                for x in (left, right):
                    column(cell, x, min(edge, y), max(edge, y), LI, 0.17)
                if letter == "V" and number == 0:
                    column(cell, row.gate_x(index), RAIL - 0.2, y, width=0.29)

    # rsrc, PBIAS and VSS buses over each row
    rsrc_ys, pbias_ys = [], []
    for number, row_islands in enumerate(beta):
        bottom = row_islands[0][0].bottom
        buses = {"rsrc": bottom + 0.7, "PBIAS": bottom + 2.0, "VSS": bottom + 3.3}
        xs = {net: [] for net in buses}
        for row, letters, nets in row_islands:
            for strip, net in enumerate(nets):
                if net == "VSS" and number == 0:
                    column(cell, row.strip_x(strip), RAIL - 0.2, row.bottom)
                elif net in xs:
                    xs[net].append(row.strip_x(strip))
        bus(cell, xs["rsrc"], buses["rsrc"], left=RSRC_X - 0.15)
        via1(cell, RSRC_X, buses["rsrc"])
        bus(cell, xs["PBIAS"], buses["PBIAS"], left=(PBIAS_PORT_X if number == 0 else PBIAS_X) - 0.2)
        via1(cell, PBIAS_X, buses["PBIAS"])
        if xs["VSS"]:
            bus(cell, xs["VSS"], buses["VSS"], right=VSS_X + 0.15)
            via1(cell, VSS_X, buses["VSS"])
        rsrc_ys.append(buses["rsrc"])
        pbias_ys.append(buses["PBIAS"])
    pbias_y = pbias_ys[0]
    column(cell, RSRC_X, rsrc_ys[0] - 0.15, rsrc_ys[-1] + 0.15, MET2, 0.3)

    # resistor string to rsrc
    box(cell, MET2, bottom_rsrc[0] - 0.16, rsrc_ys[0] - 0.15, RSRC_X, rsrc_ys[0] + 0.15)
    via1(cell, bottom_rsrc[0], rsrc_ys[0])

    # PBIAS out to the bottom edge
    via2(cell, PBIAS_PORT_X, pbias_y)
    box(cell, MET3, PBIAS_PORT_X - 0.2, 0, PBIAS_PORT_X + 0.2, pbias_y + 0.165)
    ports["PBIAS"] = (MET3, db.DBox(PBIAS_PORT_X - 0.2, 0, PBIAS_PORT_X + 0.2, PORT))

    # PMOS ROWS
    kind = "pfet_01v8"
    rows = {name: Row(cell, kind, LEFT, top - 2.0, 2.0, 2.5, len(gates)) for name, (top, gates, _) in PMOS_ROWS.items()}
    bars = {"T1": rows["B"].bottom - 0.8 - TAP / 2, "T2": rows["D"].bottom - 0.8 - TAP / 2,
            "T3": rows["F"].bottom - 0.8 - TAP / 2}
    outer = {"A": HEIGHT - RAIL + 0.2, "B": bars["T1"], "C": bars["T1"], "D": bars["T2"], "E": bars["T2"],
             "F": bars["T3"]}
    right = rows["A"].right
    tap_row(cell, "ntap", LEFT, HEIGHT - RAIL / 2 - TAP / 2, right, HEIGHT - RAIL / 2 + TAP / 2)
    for y in bars.values():
        tap_row(cell, "ntap", LEFT, y - TAP / 2, right, y + TAP / 2)
        box(cell, MET1, right - 0.15, y - 0.145, VIN_X + 0.15, y + 0.145)
    column(cell, VIN_X, bars["T3"] - 0.145, HEIGHT - RAIL + 0.2, width=0.3)
    box(cell, NWELL, LEFT - 0.4, LOGIC_P - 2.265, right + 0.4, HEIGHT - 0.3)

    # PBIAS straps, each shared by a pair of rows
    for upper, lower in STRAP_PAIRS:
        y = rows[upper].bottom - 0.5
        rows[upper].strap_gates([index for index, gate in enumerate(PMOS_ROWS[upper][1]) if gate == "P"], y)
        reach(rows[lower], [index for index, gate in enumerate(PMOS_ROWS[lower][1]) if gate == "P"], y)
        x = rows[upper].gates[1][0] + 0.2
        li_to_met1(cell, x, y)
        box(cell, MET1, PBIAS_X - 0.15, y - 0.145, x, y + 0.145)

    # sources to the VIN bars, dummies on the far side of each row, drains on buses
    lines = {"ngate": NGATE_X, "PBIAS": PBIAS_X, "nact": NACT_X, "NBIAS": NBIAS_X}
    for name, (_, gates, nets) in PMOS_ROWS.items():
        row, nets = rows[name], nets.split()
        bar = outer[name]
        edge = row.top if bar > row.top else row.bottom
        contact_y = edge + (0.4 if bar > row.top else -0.4)
        to_rail(row, [strip for strip, net in enumerate(nets) if net == "VIN"], bar)
        for index, gate in enumerate(gates):
            if gate == "V":
                row.gate_contact(index, contact_y, metal=True)
                column(cell, row.gate_x(index), min(bar, contact_y), max(bar, contact_y), width=0.29)
            elif gate != "P":
                row.gate_contact(index, contact_y)
                left, right_x = row.strip_x(index), row.strip_x(index + 1)
                box(cell, LI, left - 0.085, contact_y - 0.085, right_x + 0.085, contact_y + 0.085)
                for x in (left, right_x):
                    column(cell, x, min(edge, contact_y), max(edge, contact_y), LI, 0.17)
        drains = sorted({net for net in nets if net != "VIN"}, key=lambda net: BUS_Y[net])
        for net in drains:
            y = row.bottom + (1.0 if len(drains) == 1 else BUS_Y[net])
            xs = [row.strip_x(strip) for strip, net_of in enumerate(nets) if net_of == net]
            if lines[net] < LEFT:
                bus(cell, xs, y, left=lines[net] - 0.16)
            else:
                bus(cell, xs, y, right=WIDTH - PORT if net == "NBIAS" else lines[net] + 0.16)
            via1(cell, lines[net], y)
            if net == "NBIAS":
                ports["NBIAS"] = port(cell, y, "NBIAS")
    c = rows["C"]

    # channel lines
    column(cell, NGATE_X, strap_y - 0.13, rows["A"].bottom + 0.55 + 0.13, width=0.3)
    column(cell, PBIAS_X, pbias_y - 0.13, rows["A"].bottom + 1.45 + 0.13, width=0.3)

    # LOGIC
    # Drains of inverters with 0.5 um gates are joined in li across the gap, since met1
    # beside a gate pad there would break met1 spacing.
    gate_low, gate_mid, gate_high = GATE_TRACKS
    t4 = LOGIC_N - 0.5 - TAP / 2
    tap_row(cell, "ptap", LEFT + 0.2, t4 - TAP / 2, 40.0, t4 + TAP / 2)
    box(cell, MET1, 39.8, t4 - 0.145, VSS_X + 0.15, t4 + 0.145)
    via1(cell, VSS_X, t4)
    column(cell, VSS_X, RAIL - 0.2, t4 + 0.13, MET2, 0.3)
    t3 = bars["T3"]

    # start-up, XMU over XMD
    xmu = Row(cell, "pfet_01v8", 20.0, LOGIC_P - 1.0, 1.0, 2.0, 1)
    xmd = Row(cell, "nfet_01v8_lvt", 20.0, LOGIC_N, 2.0, 2.0, 1)
    reach(xmd, (0,), xmu.bottom)
    gate_contact(cell, xmd.gate_x(0), gate_low)
    track(cell, NGATE_X - 0.15, xmd.gate_x(0) + 0.16, gate_low)
    via1(cell, NGATE_X, gate_low)
    column(cell, xmd.strip_x(1), xmd.top, xmu.bottom)
    via1(cell, xmd.strip_x(1), gate_low)
    to_rail(xmd, (0,), t4)
    via1(cell, xmu.strip_x(0), P_TRACK)
    track(cell, PBIAS_X - 0.15, xmu.strip_x(0) + 0.16, P_TRACK)
    via1(cell, PBIAS_X, P_TRACK)

    # XMRP over XMK and XMRN, rdet joined in met1
    xmk = Row(cell, "nfet_01v8", 24.0, LOGIC_N, 1.0, 1.0, 2)
    xmrp = Row(cell, "pfet_01v8", 23.78, LOGIC_P - 2.0, 2.0, 2.5, 1)   # drain over XMRN's
    to_rail(xmk, (1,), t4)
    to_rail(xmrp, (0,), t3)
    column(cell, xmk.strip_x(2), xmk.top, xmrp.bottom)
    for index in (0, 1):
        xmk.gate_contact(index, gate_low, metal=True)
        via1(cell, xmk.gate_x(index), gate_low)
    via1(cell, xmk.strip_x(2), gate_low)
    track(cell, xmd.strip_x(1) - 0.16, xmk.gate_x(1) + 0.16, gate_low)
    xmrp.gate_contact(0, gate_mid, metal=True)
    via1(cell, xmrp.gate_x(0), gate_mid)
    track(cell, PBIAS_X - 0.15, xmrp.gate_x(0) + 0.16, gate_mid)
    via1(cell, PBIAS_X, gate_mid)

    # start-up injection: XMK drain to pbias
    injection_y = LOGIC_N + 0.5
    via1(cell, xmk.strip_x(0), injection_y)
    track(cell, PBIAS_X - 0.15, xmk.strip_x(0) + 0.16, injection_y)
    via1(cell, PBIAS_X, injection_y)

    # XI1, XI2, XB1 and XB2
    xi1n = Row(cell, "nfet_01v8", 28.6, LOGIC_N, 2.0, 1.0, 1)
    xi1p = Row(cell, "pfet_01v8_lvt", 29.1, LOGIC_P - 0.42, 0.42, 0.5, 1)   # drain over XI1N's
    xi2n = Row(cell, "nfet_01v8_lvt", 32.0, LOGIC_N, 1.0, 0.5, 1)
    xi2p = Row(cell, "pfet_01v8", 32.0, LOGIC_P - 2.0, 2.0, 0.5, 1)
    xbn = Row(cell, "nfet_01v8", 35.0, LOGIC_N, 1.0, 0.5, 2)
    xbp = Row(cell, "pfet_01v8", 35.0, LOGIC_P - 2.0, 2.0, 0.5, 2)
    pairs = ((xi1n, xi1p, 0), (xi2n, xi2p, 0), (xbn, xbp, 0), (xbn, xbp, 1))
    for nrow, prow, index in pairs:
        left, right = prow.gates[index]
        box(cell, POLY, left, nrow.top, right, prow.bottom)
    for nrow, prow, index in ((xi1n, xi1p, 1), (xi2n, xi2p, 1), (xbn, xbp, 0), (xbn, xbp, 2)):
        column(cell, prow.strip_x(index), nrow.top, prow.bottom, LI, 0.17)
    to_rail(xi1n, (0,), t4)
    to_rail(xi2n, (0,), t4)
    to_rail(xbn, (1,), t4)
    to_rail(xi1p, (0,), t3)
    to_rail(xi2p, (0,), t3)
    to_rail(xbp, (1,), t3)

    # rdet to XI1
    gate_contact(cell, xi1p.gate_x(0), gate_low)
    track(cell, xmk.strip_x(2) - 0.16, xi1p.gate_x(0) + 0.16, gate_low)

    # readyb to XI2
    pad(cell, xi1p.strip_x(1), gate_mid)
    gate_contact(cell, xi2p.gate_x(0), gate_mid)
    track(cell, xi1p.strip_x(1) - 0.16, xi2p.gate_x(0) + 0.16, gate_mid)

    # READY out
    via1(cell, xi2p.strip_x(1), P_TRACK)
    track(cell, xi2p.strip_x(1) - 0.16, WIDTH - PORT, P_TRACK)
    ports["READY"] = port(cell, P_TRACK, "READY")

    # RANGE to XB1, ACT_B to XB2 and out
    gate_contact(cell, xbp.gate_x(0), gate_high)
    track(cell, 0, xbp.gate_x(0) + 0.16, gate_high)
    ports["RANGE"] = port(cell, gate_high, "RANGE", left=True)
    pad(cell, xbp.strip_x(0), gate_mid)
    gate_contact(cell, xbp.gate_x(1), gate_mid)
    track(cell, xbp.strip_x(0) - 0.16, WIDTH - PORT, gate_mid)
    ports["ACT_B"] = port(cell, gate_mid, "ACT_B")

    # ACT to XSW, nact and NBIAS
    xsw = Row(cell, "nfet_01v8", 38.6, LOGIC_N, 1.0, 0.5, 1)
    xsw.gate_contact(0, gate_low, metal=True)
    via1(cell, xsw.gate_x(0), gate_low)
    pad(cell, xbp.strip_x(2), gate_low)
    track(cell, xbp.strip_x(2) - 0.16, xsw.gate_x(0) + 0.16, gate_low)
    pin_box(cell, MET2, xbp.strip_x(2) + 0.4, gate_low - 0.15, xbp.strip_x(2) + 1.0, gate_low + 0.15, "ACT")
    nact_y, nbias_y = LOGIC_N + 0.25, LOGIC_N + 0.75
    via1(cell, xsw.strip_x(0), nact_y)
    track(cell, xsw.strip_x(0) - 0.16, NACT_X + 0.16, nact_y)
    via1(cell, NACT_X, nact_y)
    via1(cell, xsw.strip_x(1), nbias_y)
    track(cell, xsw.strip_x(1) - 0.16, NBIAS_X + 0.16, nbias_y)
    via1(cell, NBIAS_X, nbias_y)
    column(cell, NACT_X, nact_y - 0.13, c.bottom + 1.45 + 0.13, width=0.3)
    column(cell, NBIAS_X, nbias_y - 0.13, c.bottom + 0.55 + 0.13, width=0.3)

    return cell, ports


if __name__ == "__main__":
    folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
    os.makedirs(folder, exist_ok=True)
    layout = new_layout()
    cell, _ = draw(layout)
    layout.write(os.path.join(folder, "ldo_bias.gds"))
