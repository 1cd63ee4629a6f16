import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (CUT, LI, LICON, MET1, MET2, NPC, NSDM, NWELL, POLY, Row, box, cuts, li_to_met1, new_layout,
                     pin_box, poly_contact, res_high_po, tap_row, VIA1, via1)

WIDTH, HEIGHT = 51.4, 69.6
RAIL = 1.4
TAP = 0.41
TRACK = 0.3
PORT = 1.0        # port stub length at the edge

# RESISTOR STRING
RES_X, RES_PITCH = 1.2, 2.2
RES_Y, RES_LENGTH = 3.8, 62.0

# VERTICAL LINES
NGATE_X, PBIAS_X = 17.75, 18.5
VIN_X, NACT_X, NBIAS_X = 48.4, 49.2, 50.0

# DEVICE COLUMN
LEFT = 19.4
MIRROR_Y = 2.6
LOGIC_N, LOGIC_P = 43.5, 49.765   # bottom of the NMOS row, top of the PMOS row
GATE_TRACKS = (46.0, 46.75, 47.4)  # met2 in the gap between the logic rows
P_TRACK = 49.3
ROW_TOPS = {"A": 67.895, "B": 64.895, "C": 60.885, "D": 57.885, "E": 53.875}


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


def strips(row, indices):
    return [row.strip_x(index) for index in indices]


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
    rsrc_y = MIRROR_Y + 0.7
    via1(cell, bottom_rsrc[0], rsrc_y)

    # BETA MULTIPLIER NMOS
    # Islands from left to right: dummy, XM2, XM1, XM2, XM1, XM2, dummy. XM1's VSS
    # sources and XM2's rsrc sources never share a strip.
    kind = "nfet_01v8_lvt"
    islands, x = [], LEFT
    for count in (1, 2, 1, 4, 1, 2, 1):
        islands.append(Row(cell, kind, x, MIRROR_Y, 4.0, 2.0, count))
        x = islands[-1].right + 0.3
    dummy_left, pair_left, xm1_left, middle, xm1_right, pair_right, dummy_right = islands
    top = middle.top
    box(cell, NSDM, LEFT - 0.125, MIRROR_Y - 0.125, dummy_right.right + 0.125, top + 0.125)
    tap_row(cell, "ptap", 0.5, RAIL / 2 - TAP / 2, dummy_right.right, RAIL / 2 + TAP / 2)

    # dummies and VSS sources
    for row in (dummy_left, dummy_right):
        row.gate_contact(0, MIRROR_Y - 0.5, metal=True)
        column(cell, row.gate_x(0), RAIL - 0.2, MIRROR_Y - 0.5, width=0.29)
        to_rail(row, (0, 1), RAIL - 0.2)
    to_rail(xm1_left, (0,), RAIL - 0.2)
    to_rail(xm1_right, (1,), RAIL - 0.2)

    # ngate strap, XM1 drains tied to it
    strap_y = top + 0.5
    strap(cell, pair_left.gates[0][0], pair_right.gates[1][1], strap_y)
    for row in islands[1:-1]:
        reach(row, range(len(row.gates)), strap_y)
    for row, index in ((xm1_left, 1), (xm1_right, 0)):
        column(cell, row.strip_x(index), top, strap_y, LI, 0.17)
    pad(cell, xm1_left.gate_x(0), strap_y)
    track(cell, NGATE_X - 0.15, xm1_left.gate_x(0) + 0.16, strap_y)
    via1(cell, NGATE_X, strap_y)

    # rsrc and pbias buses
    rsrc = strips(pair_left, (0, 2)) + strips(middle, (0, 2, 4)) + strips(pair_right, (0, 2))
    bus(cell, rsrc, rsrc_y, left=bottom_rsrc[0] - 0.16)
    pbias_y = MIRROR_Y + 2.0
    bus(cell, strips(pair_left, (1,)) + strips(middle, (1, 3)) + strips(pair_right, (1,)), pbias_y,
        left=PBIAS_X - 0.16)
    via1(cell, PBIAS_X, pbias_y)

    # PMOS ROWS
    # Every gate here is pbias. Rows pair up around a shared strap, and the pairs share
    # an n-tap bar that carries their sources.
    kind = "pfet_01v8"
    rows = {name: Row(cell, kind, LEFT, row_top - 2.0, 2.0, 2.5, 10) for name, row_top in ROW_TOPS.items()}
    bars = {"T1": ROW_TOPS["B"] - 2.0 - 0.8 - TAP / 2, "T2": ROW_TOPS["D"] - 2.0 - 0.8 - TAP / 2,
            "T3": ROW_TOPS["E"] - 2.0 - 1.1 - TAP / 2}
    tap_row(cell, "ntap", LEFT, HEIGHT - RAIL / 2 - TAP / 2, rows["A"].right, HEIGHT - RAIL / 2 + TAP / 2)
    for y in bars.values():
        tap_row(cell, "ntap", LEFT, y - TAP / 2, rows["A"].right, y + TAP / 2)
        box(cell, MET1, rows["A"].right - 0.15, y - 0.145, VIN_X + 0.15, y + 0.145)
    column(cell, VIN_X, bars["T3"] - 0.145, HEIGHT - RAIL + 0.2, width=0.3)
    box(cell, NWELL, LEFT - 0.4, LOGIC_P - 2.265, rows["A"].right + 0.4, HEIGHT - 0.3)

    # XMP1 and XMP2, common centroid with VIN dummies
    a, b = rows["A"], rows["B"]
    to_rail(a, (0, 1, 3, 5, 7, 9, 10), HEIGHT - RAIL + 0.2)
    to_rail(b, (0, 1, 3, 5, 7, 9, 10), bars["T1"])
    for index in (0, 9):
        a.gate_contact(index, a.top + 0.4, metal=True)
        b.gate_contact(index, b.bottom - 0.4, metal=True)
        column(cell, b.gate_x(index), bars["T1"], b.bottom - 0.4, width=0.29)
    strap_ab = a.bottom - 0.5
    a.strap_gates(list(range(1, 9)), strap_ab)
    reach(b, range(1, 9), strap_ab)
    for row, ngate, pbias in ((a, (2, 8), (4, 6)), (b, (4, 6), (2, 8))):
        bus(cell, strips(row, ngate), row.bottom + 0.55, left=NGATE_X - 0.16)
        bus(cell, strips(row, pbias), row.bottom + 1.45, left=PBIAS_X - 0.16)
        via1(cell, NGATE_X, row.bottom + 0.55)
        via1(cell, PBIAS_X, row.bottom + 1.45)

    # XMA and XMS
    c, d, e = rows["C"], rows["D"], rows["E"]
    to_rail(c, (1, 3, 5, 7, 9), bars["T1"])
    to_rail(d, (0, 2, 4, 6, 8, 10), bars["T2"])
    to_rail(e, (0, 2, 4, 6, 8, 10), bars["T2"])
    strap_cd, strap_e = c.bottom - 0.5, e.bottom - 0.5
    c.strap_gates(list(range(10)), strap_cd)
    reach(d, range(10), strap_cd)
    e.strap_gates(list(range(10)), strap_e)
    bus(cell, strips(c, (0, 2, 4)), c.bottom + 1.45, right=NACT_X + 0.16)
    bus(cell, strips(c, (6, 8, 10)), c.bottom + 0.55, right=WIDTH - PORT)
    for row in (d, e):
        bus(cell, strips(row, (1, 3, 5, 7, 9)), row.bottom + 1.0, right=NACT_X + 0.16)
    for y in (c.bottom + 1.45, d.bottom + 1.0, e.bottom + 1.0):
        via1(cell, NACT_X, y)
    via1(cell, NBIAS_X, c.bottom + 0.55)
    ports["NBIAS"] = port(cell, c.bottom + 0.55, "NBIAS")

    # pbias straps
    for row, y, index in ((a, strap_ab, 1), (c, strap_cd, 0), (e, strap_e, 0)):
        x = row.gates[index][0] + 0.2
        li_to_met1(cell, x, y)
        box(cell, MET1, PBIAS_X - 0.15, y - 0.145, x, y + 0.145)

    # channel lines
    column(cell, NGATE_X, strap_y - 0.13, a.bottom + 0.55 + 0.13, width=0.3)
    column(cell, PBIAS_X, pbias_y - 0.13, a.bottom + 1.45 + 0.13, width=0.3)

    # LOGIC
    # Drains of inverters with 0.5 um gates are joined in li across the gap, since met1
    # beside a gate pad there would break met1 spacing.
    gate_low, gate_mid, gate_high = GATE_TRACKS
    t4 = LOGIC_N - 0.5 - TAP / 2
    tap_row(cell, "ptap", LEFT + 0.2, t4 - TAP / 2, 40.0, t4 + TAP / 2)
    vss_x = dummy_right.strip_x(1)
    box(cell, MET1, 39.8, t4 - 0.145, vss_x + 0.15, t4 + 0.145)
    column(cell, vss_x, top, t4 + 0.145, width=0.3)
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
