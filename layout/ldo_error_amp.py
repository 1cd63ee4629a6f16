import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (CUT, LI, LICON, LVTN, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, PSDM, VIA1, Row, box, cuts,
                     label, li_to_met1, new_layout, pin_box, poly_contact, tap_row, via1, via2)

# INPUT PAIR
PAIR_DEVICES = {"A": ("FB", "MIRROR"), "B": ("VREF", "GATE")}   # XM1, XM2: gate and drain nets
PAIR_ROWS = ["BAAB", "ABBA"]                                    # fingers, bottom row first
PAIR_FINGER, PAIR_LENGTH = 10.0, 4.0

# TAIL AND BIAS DIODE
TAIL_FINGER = 10.0   # XMT1 to XMT4, one finger each
DIODE_FINGER = 10.0  # XMT of ldo_bias
TAIL_LENGTH = 2.0
# Four-gate islands, left to right, with the net of each strip. T is a tail copy, X the bias
# diode, V a dummy on VSS and N a dummy on NBIAS. Each unit is second from one end of its
# island, so the diode and every copy see the same diffusion on both sides.
TAIL_ISLANDS = [
    ("VTTV", ("VSS", "VSS", "TAIL", "VSS", "VSS")),
    ("NXVV", ("NBIAS", "NBIAS", "VSS", "VSS", "VSS")),
    ("VTTV", ("VSS", "VSS", "TAIL", "VSS", "VSS")),
]

# MIRROR LOAD AND HOLD DEVICE
MIRROR_FINGER, MIRROR_LENGTH = 10.0, 2.0
HOLD_FINGER, HOLD_LENGTH = 8.0, 2.0

RAIL = 1.4
TAP = 0.41        # tap row height
TAP_GAP = 0.3     # diffusion to tap
DIFF_GAP = 0.27   # diffusion to diffusion
TRACK = 0.5       # met2 track height
PORT = 1.0        # port stub length
# FB and VREF drop on met3 to the bottom edge, beside the tail, towards the divider
DROPS = {"FB": 1.0, "VREF": 2.0}
DROP = 0.4        # met3 width


def column(cell, layer, x, y0, y1, width=0.26):
    box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def track(cell, x0, x1, y, height=TRACK):
    box(cell, MET2, x0, y - height / 2, x1, y + height / 2)


def tie_dummy(row, index, y, tap_y):
    """Gate contact at y, and both strips joined in li down or up to a tap row centred at tap_y."""
    row.gate_contact(index, y)
    left, right = row.strip_x(index), row.strip_x(index + 1)
    box(row.cell, LI, left - 0.085, y - 0.085, right + 0.085, y + 0.085)
    edge = row.bottom if tap_y < row.bottom else row.top
    for x in (left, right):
        column(row.cell, LI, x, edge, tap_y, 0.17)


def strap_out(cell, x, y, width, name):
    """A gate strap's li up to a met2 track that ends in a port on the right edge."""
    li_to_met1(cell, x, y)
    via1(cell, x, y)
    track(cell, x - 0.16, width, y)
    pin_box(cell, MET2, width - PORT, y - TRACK / 2, width, y + TRACK / 2, name)
    return MET2, db.DBox(width - PORT, y - TRACK / 2, width, y + TRACK / 2)


def rail(cell, width, y0, name):
    box(cell, MET1, 0, y0, width, y0 + RAIL)
    pin_box(cell, MET2, 0, y0, width, y0 + RAIL, name)
    cuts(cell, VIA1, 0.3, y0, width - 0.3, y0 + RAIL, 0.15, 0.17, axis="x")
    return MET2, db.DBox(0, y0, width, y0 + RAIL)


def draw(layout):
    cell = layout.create_cell("ldo_error_amp")
    ports = {}

    # FLOORPLAN
    # The tail row sets the width, and the pair is centred over it.
    column_left = 0.4                                   # ptap columns at the block sides
    tail_left = column_left + TAP + TAP_GAP
    island_width = 2 * 0.29 + 4 * TAIL_LENGTH + 3 * 0.28
    tail_width = len(TAIL_ISLANDS) * island_width + (len(TAIL_ISLANDS) - 1) * DIFF_GAP
    width = tail_left + tail_width + TAP_GAP + TAP + column_left
    pair_width = 2 * (2 * 0.29 + PAIR_LENGTH + DIFF_GAP) + 2 * 0.29 + 4 * PAIR_LENGTH + 3 * 0.28
    pair_left = (width - pair_width) / 2
    tail_bottom = RAIL + 0.9
    tail_top = tail_bottom + max(TAIL_FINGER, DIODE_FINGER)
    strap_y = tail_top + 0.55                           # clear of the dummy gates' end caps
    tail_net_y = tail_top + 1.3
    tap_b = tail_top + 1.9
    pair_bottom = tap_b + TAP + 0.9
    channel = pair_bottom + PAIR_FINGER
    pair_top = channel + 3.2
    tap_c = pair_top + PAIR_FINGER + 0.9
    jog_y = tap_c + TAP + 0.5
    ntap_low = jog_y + 0.6
    p1_bottom = ntap_low + TAP + 0.9
    p2_bottom = p1_bottom + MIRROR_FINGER + 1.0
    ntap_high = p2_bottom + MIRROR_FINGER + 0.9
    vin_y = ntap_high + TAP / 2 - RAIL / 2

    # POWER RAILS AND TAPS
    ports["VSS"] = rail(cell, width, 0, "VSS")
    ports["VIN"] = rail(cell, width, vin_y, "VIN")
    tap_row(cell, "ptap", column_left, RAIL / 2 - TAP / 2, width - column_left, RAIL / 2 + TAP / 2)
    inner = column_left + TAP
    for x in (column_left, width - inner):
        tap_row(cell, "ptap", x, RAIL / 2 + TAP / 2, x + TAP, tap_c + TAP)
        box(cell, LI, x, RAIL / 2 - 0.1, x + TAP, RAIL / 2 + TAP / 2 + 0.2)
    for y in (tap_b, tap_c):
        tap_row(cell, "ptap", inner, y, width - inner, y + TAP, metal=False)
        box(cell, LI, column_left, y, width - column_left, y + TAP)
    well_left, well_right = column_left, width - column_left
    box(cell, NWELL, well_left, ntap_low - 0.18, well_right, ntap_high + TAP + 0.18)
    tap_row(cell, "ntap", well_left + 0.3, ntap_low, well_right - 0.3, ntap_low + TAP, metal=False)
    tap_row(cell, "ntap", well_left + 0.3, ntap_high, well_right - 0.3, ntap_high + TAP)

    # INPUT PAIR
    rows = []
    for number, fingers in enumerate(PAIR_ROWS):
        y = pair_bottom if number == 0 else pair_top
        left = Row(cell, "nfet_01v8_lvt", pair_left, y, PAIR_FINGER, PAIR_LENGTH, 1)
        main = Row(cell, "nfet_01v8_lvt", left.right + DIFF_GAP, y, PAIR_FINGER, PAIR_LENGTH, len(fingers))
        right = Row(cell, "nfet_01v8_lvt", main.right + DIFF_GAP, y, PAIR_FINGER, PAIR_LENGTH, 1)
        contact_y = y - 0.5 if number == 0 else y + PAIR_FINGER + 0.5
        tap_y = tap_b + TAP / 2 if number == 0 else tap_c + TAP / 2
        for dummy in (left, right):
            tie_dummy(dummy, 0, contact_y, tap_y)
        dummies = (left, right)
        box(cell, NSDM, left.left - 0.125, y - 0.125, right.right + 0.125, y + PAIR_FINGER + 0.125)
        rows.append(main)
    box(cell, LVTN, pair_left + 0.29 - 0.18, pair_bottom - 0.18,
        pair_left + pair_width - 0.29 + 0.18, pair_top + PAIR_FINGER + 0.18)
    centre = (rows[0].left + rows[0].right) / 2

    # pair gates to the FB and VREF tracks in the channel
    # The rows' gates line up, so bottom-row contacts sit left of the gate centre and top-row ones right
    # of it, to keep their stubs apart.
    gate_tracks = {"FB": channel + 1.25, "VREF": channel + 1.95}
    stubs = {"FB": [], "VREF": []}
    for number, (row, fingers) in enumerate(zip(rows, PAIR_ROWS)):
        contact_y = channel + 0.5 if number == 0 else channel + 2.7
        edge = row.top if number == 0 else row.bottom
        for index, finger in enumerate(fingers):
            net = PAIR_DEVICES[finger][0]
            x, y = row.gate_x(index) + (0.6 if number else -0.6), gate_tracks[net]
            box(cell, POLY, row.gates[index][0], contact_y, row.gates[index][1], edge)
            poly_contact(cell, x, contact_y, metal=True)
            column(cell, MET1, x, min(y, contact_y), max(y, contact_y), 0.29)
            via1(cell, x, y)
            stubs[net].append(x)
    for net, y in gate_tracks.items():
        x = DROPS[net]
        track(cell, x - 0.2, max(stubs[net]) + 0.16, y)
        via2(cell, x, y)
        box(cell, MET3, x - DROP / 2, 0, x + DROP / 2, y + 0.165)
        ports[net] = (MET3, db.DBox(x - DROP / 2, 0, x + DROP / 2, PORT))

    # pair drains to the MIRROR and GATE tracks over each row
    # The tracks cross all four fingers of a row, and the verticals that take them up to
    # the mirror run over the dummies, so both sides of the pair carry the same metal.
    verticals = {"MIRROR": dummies[0].gate_x(0), "GATE": dummies[1].gate_x(0)}
    for row, fingers in zip(rows, PAIR_ROWS):
        drain_tracks = {"MIRROR": row.bottom + 3.5, "GATE": row.bottom + 6.5}
        for net, y in drain_tracks.items():
            start, end = min(row.strip_x(0), verticals[net]), max(row.strip_x(len(fingers)), verticals[net])
            track(cell, start - 0.16, end + 0.16, y)
            via1(cell, verticals[net], y)
        for strip in range(0, len(fingers) + 1, 2):
            nets = {PAIR_DEVICES[fingers[index]][1] for index in (strip - 1, strip) if 0 <= index < len(fingers)}
            assert len(nets) == 1, f"fingers beside strip {strip} of {fingers} have different drains"
            via1(cell, row.strip_x(strip), drain_tracks[nets.pop()])
    gate_track = rows[0].bottom + 6.5
    track(cell, rows[0].strip_x(len(PAIR_ROWS[0])), width, gate_track)
    pin_box(cell, MET2, width - PORT, gate_track - TRACK / 2, width, gate_track + TRACK / 2, "GATE")
    ports["GATE"] = (MET2, db.DBox(width - PORT, gate_track - TRACK / 2, width, gate_track + TRACK / 2))
    column(cell, MET1, verticals["MIRROR"], rows[0].bottom + 3.5, jog_y, 0.3)
    column(cell, MET1, verticals["GATE"], rows[0].bottom + 6.5, jog_y, 0.3)

    # common source, through the channel
    for strip in range(1, len(PAIR_ROWS[0]), 2):
        column(cell, MET1, rows[0].strip_x(strip), tail_net_y - 0.2, rows[1].top)
    label(cell, MET1, rows[0].strip_x(1), channel + 1.6, "TAIL", pin=False)

    # TAIL COPIES AND BIAS DIODE
    islands, x = [], tail_left
    for letters, nets in TAIL_ISLANDS:
        finger = DIODE_FINGER if "X" in letters else TAIL_FINGER
        islands.append((Row(cell, "nfet", x, tail_bottom, finger, TAIL_LENGTH, len(letters)), letters, nets))
        x = islands[-1][0].right + DIFF_GAP
    box(cell, NSDM, tail_left - 0.125, tail_bottom - 0.125, x - DIFF_GAP + 0.125, tail_top + 0.125)

    # dummies and sources to VSS, TAIL drains up to the pair, NBIAS strips to the strap
    tail_x = [rows[0].strip_x(1), rows[0].strip_x(3)]
    for row, letters, nets in islands:
        for index, letter in enumerate(letters):
            if letter == "V":
                tie_dummy(row, index, tail_bottom - 0.5, RAIL / 2)
            else:
                box(cell, POLY, row.gates[index][0], row.top, row.gates[index][1], strap_y)
        for strip, net in enumerate(nets):
            if net == "VSS":
                column(cell, MET1, row.strip_x(strip), RAIL / 2, row.bottom)
            elif net == "TAIL":
                column(cell, MET1, row.strip_x(strip), row.top, tail_net_y + 0.2)
                tail_x.append(row.strip_x(strip))
            else:
                column(cell, LI, row.strip_x(strip), row.top, strap_y + 0.085, 0.17)
    track(cell, min(tail_x) - 0.16, max(tail_x) + 0.16, tail_net_y, 0.4)
    for x in tail_x:
        via1(cell, x, tail_net_y)

    # gates, the diode's drain and its dummy on one NBIAS strap
    strap_left = islands[0][0].gates[islands[0][1].index("T")][0]
    strap_right = islands[-1][0].gates[islands[-1][1].rindex("T")][1]
    box(cell, POLY, strap_left, strap_y - 0.165, strap_right, strap_y + 0.165)
    box(cell, NPC, strap_left - 0.1, strap_y - 0.265, strap_right + 0.1, strap_y + 0.265)
    cuts(cell, LICON, strap_left + 0.08, strap_y - 0.165, strap_right - 0.08, strap_y + 0.165, CUT, 0.17, axis="x")
    box(cell, LI, strap_left, strap_y - 0.085, strap_right, strap_y + 0.085)
    last = islands[-1][0]
    ports["NBIAS"] = strap_out(cell, last.gate_x(islands[-1][1].rindex("T")), strap_y, width, "NBIAS")

    # MIRROR LOAD
    mirror_width = 2 * 0.29 + 2 * MIRROR_LENGTH + 0.28
    dummy_width = 2 * 0.29 + MIRROR_LENGTH
    mirror = []
    for y, contact_y, tap_y in ((p1_bottom, p1_bottom - 0.5, ntap_low + TAP / 2),
                                (p2_bottom, p2_bottom + MIRROR_FINGER + 0.5, ntap_high + TAP / 2)):
        main = Row(cell, "pfet", centre - mirror_width / 2, y, MIRROR_FINGER, MIRROR_LENGTH, 2)
        for x in (main.left - DIFF_GAP - dummy_width, main.right + DIFF_GAP):
            tie_dummy(Row(cell, "pfet", x, y, MIRROR_FINGER, MIRROR_LENGTH, 1), 0, contact_y, tap_y)
        box(cell, PSDM, main.left - DIFF_GAP - dummy_width - 0.125, y - 0.125,
            main.right + DIFF_GAP + dummy_width + 0.125, y + MIRROR_FINGER + 0.125)
        mirror.append(main)
    low, high = mirror

    # diode side and gates on one strap between the rows
    mirror_strap = low.top + 0.5
    low.strap_gates([0, 1], mirror_strap)
    high.strap_gates([0, 1], mirror_strap)
    column(cell, LI, low.strip_x(0), low.top, mirror_strap + 0.085, 0.17)
    column(cell, LI, high.strip_x(2), mirror_strap - 0.085, high.bottom, 0.17)
    box(cell, LI, low.strip_x(0), mirror_strap - 0.085, high.strip_x(2), mirror_strap + 0.085)
    label(cell, MET1, low.strip_x(0), low.bottom + 1.0, "MIRROR", pin=False)

    # sources to VIN, down into the lower n-tap as well
    column(cell, LI, low.strip_x(1), ntap_low + TAP / 2, low.bottom, 0.17)
    column(cell, MET1, low.strip_x(1), low.top, high.bottom)
    column(cell, MET1, high.strip_x(1), high.top, vin_y + RAIL / 2)

    # pair drains up to the mirror
    for net, strip in (("MIRROR", 0), ("GATE", 2)):
        x = low.strip_x(strip)
        track(cell, min(x, verticals[net]) - 0.16, max(x, verticals[net]) + 0.16, jog_y, 0.3)
        via1(cell, x, jog_y)
        via1(cell, verticals[net], jog_y)
        column(cell, MET1, x, jog_y, low.bottom)

    # GATE HOLD
    hold_left = low.right + DIFF_GAP + dummy_width + 0.8
    hold = Row(cell, "pfet_01v8_lvt", hold_left, p1_bottom, HOLD_FINGER, HOLD_LENGTH, 2)
    for strip in (0, 2):
        column(cell, MET1, hold.strip_x(strip), hold.top, vin_y + RAIL / 2)
    ready_y = p1_bottom - 0.5
    hold.strap_gates([0, 1], ready_y)
    ports["READY"] = strap_out(cell, hold.gate_x(1), ready_y, width, "READY")

    # GATE tracks over the mirror rows and the hold drain
    # The upper track crosses both fingers of its row, and the link between the rows runs
    # beside the dummies, so XM3 and XM4 carry the same metal.
    low_gate, high_gate = low.bottom + 2.5, high.bottom + 2.5
    link_x = (low.right + DIFF_GAP + dummy_width + hold.left) / 2
    track(cell, low.strip_x(2) - 0.16, hold.strip_x(1) + 0.16, low_gate)
    track(cell, high.strip_x(0) - 0.16, link_x + 0.16, high_gate)
    for x, y in ((low.strip_x(2), low_gate), (hold.strip_x(1), low_gate), (high.strip_x(0), high_gate),
                 (link_x, low_gate), (link_x, high_gate)):
        via1(cell, x, y)
    column(cell, MET1, link_x, low_gate, high_gate, 0.3)

    return cell, ports


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    layout = new_layout()
    cell, ports = draw(layout)
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    layout.write(os.path.join(root, "build", "gds", "ldo_error_amp.gds"))
    extent = cell.dbbox()
    print(f"ldo_error_amp {extent.width():.3f} x {extent.height():.3f} um")
    for name, (layer, area) in ports.items():
        print(name, layer, area)
