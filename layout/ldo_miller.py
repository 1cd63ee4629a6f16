import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (LI, MET1, MET2, MET3, MET4, NWELL, VIA1, VIA2, Row, box, cuts, label, li_to_met1, mim,
                     new_layout, pin_box, res_high_po, snap, tap_row, via1)

# RZ ROWS
# From the bottom: instance, fingers, gate, net of the even strips (wired down), net of the odd strips (wired up).
# Every line, tap and track below follows these nets.
RZ_ROWS = [
    ("XSW", 200, "ACT_B", "VOUT", "seg"),
    ("XRA1", 310, "x", "VOUT", "mid"),
    ("XRA2", 310, "x", "mid", "VOUT"),
    ("XRB", 300, "x", "seg", "mid"),
]
REPLICA_ROW = "XRA2"   # XMD takes the two fingers around its centre strip

# TRACKS
# met2 verticals beside the array, (left, right) in um
TRACKS = {
    "ACT_B": (0.0, 0.6),
    "seg": (1.8, 3.8),           # 0.9 to 1.5 stays free along XSW and XRB
    "x": (155.8, 156.4),
    "mid": (156.8, 159.8),
    "VOUT": (160.2, 163.2),
}

ARRAY_X = 4.8
FINGER, LENGTH = 2.0, 0.2
STRAP = 0.4            # gate strap centre below each row
SINGLE, DOUBLE = 1.6, 2.64
BOTTOM_LINE, TOP_LINE = 2.8, 1.5
OVER = 0.8             # line met2 reaching over the next diffusion

RAIL = 1.4
# VIN and ACT reach no device here, but LVS wants a labelled shape for every port.
UNUSED_PORTS = {"ACT": 2.0, "VIN": 3.2}
RES_Y = 2.2
LINE_Y = 2.8
MIRROR_X, MIRROR_Y = 165.0, 2.6

PLATE, PLATE_GAP = 30.0, 1.0
CC_COLUMNS, CC_ROWS = 6, 2
WIDTH = 0.28 + CC_COLUMNS * PLATE + (CC_COLUMNS - 1) * PLATE_GAP


def via_grid(cell, layer, left, bottom, right, top, size=0.15, space=0.17):
    pitch = size + space
    count = max(1, int((top - bottom - size) / pitch + 1e-6) + 1)
    first = (bottom + top - (count - 1) * pitch - size) / 2
    for index in range(count):
        y = snap(first + index * pitch)
        cuts(cell, layer, left, y, right, y + size, size, space, axis="x")


def side(net):
    return "left" if TRACKS[net][1] < ARRAY_X else "right"


def inner_edge(where):
    if where == "left":
        return max(track[1] for net, track in TRACKS.items() if side(net) == "left")
    return min(track[0] for net, track in TRACKS.items() if side(net) == "right")


def stack_rows():
    """Rows and the met1 lines between them, bottom to top."""
    rows, lines = [], []
    y = LINE_Y + BOTTOM_LINE + 0.14
    lines.append({"net": RZ_ROWS[0][3], "bottom": LINE_Y, "top": y - 0.14, "below": None})
    for index, (name, fingers, gate, lower, upper) in enumerate(RZ_ROWS):
        if index:
            top = rows[-1]["y"] + FINGER
            previous = rows[-1]["upper"]
            if previous == lower:
                y = top + SINGLE
                lines.append({"net": lower, "bottom": top + 0.14, "top": y - 0.14, "below": rows[-1]})
            else:
                y = top + DOUBLE
                lines.append({"net": previous, "bottom": top + 0.14, "top": top + 1.14, "below": rows[-1],
                              "above": None})
                lines.append({"net": lower, "bottom": top + 1.34, "top": y - 0.14, "below": None})
        rows.append({"name": name, "fingers": fingers, "gate": gate, "lower": lower, "upper": upper, "y": y})
        lines[-1]["above"] = rows[-1]
    top = y + FINGER
    lines.append({"net": RZ_ROWS[-1][4], "bottom": top + 0.14, "top": top + 0.14 + TOP_LINE, "below": rows[-1],
                  "above": None})
    return rows, lines


def draw_row(cell, spec, spans):
    count = spec["fingers"] + (2 if spec["name"] == REPLICA_ROW else 0)
    y = spec["y"]
    row = Row(cell, "pfet_01v8", ARRAY_X, y, FINGER, LENGTH, count)
    spec["row"] = row
    row.strap_gates(list(range(count)), y - STRAP)

    # strips to the lines above and below
    nets = [spec["lower"] if index % 2 == 0 else spec["upper"] for index in range(count + 1)]
    if spec["name"] == REPLICA_ROW:
        centre = count // 2
        assert nets[centre - 1] == nets[centre + 1] == "VOUT"   # XMD sources
        nets[centre] = "x"
    for index, net in enumerate(nets):
        x = row.strip_x(index)
        if net == spec["lower"]:
            box(cell, MET1, x - 0.13, y - 0.14, x + 0.13, y)
        elif net == spec["upper"]:
            box(cell, MET1, x - 0.13, y + FINGER, x + 0.13, y + FINGER + 0.14)
        else:
            box(cell, LI, x - 0.085, y - STRAP, x + 0.085, y)   # XMD drain onto the gate strap

    # gate strap out on li to its track, landing level with the diffusion where no line runs
    gate = spec["gate"]
    track_x = sum(TRACKS[gate]) / 2
    strap_y, land_y = y - STRAP, y + FINGER / 2
    end = row.gates[0][0] if side(gate) == "left" else row.gates[-1][1]
    box(cell, LI, min(end, track_x - 0.085), strap_y - 0.085, max(end, track_x + 0.085), strap_y + 0.085)
    box(cell, LI, track_x - 0.085, strap_y - 0.085, track_x + 0.085, land_y)
    li_to_met1(cell, track_x, land_y)
    via1(cell, track_x, land_y)
    spans[gate].append((land_y - 0.13, land_y + 0.13))


def draw_line(cell, line, spans):
    net, bottom, top = line["net"], line["bottom"], line["top"]
    rows = [spec["row"] for spec in (line["below"], line["above"]) if spec]
    left, right = min(row.left for row in rows), max(row.right for row in rows)
    box(cell, MET1, left, bottom, right, top)

    # met2 over the line and halfway across the diffusions beside it, stopping short of the tracks
    track = TRACKS[net]
    if side(net) == "left":
        box(cell, MET1, track[0], bottom, left, top)
        metal_left, metal_right = inner_edge("left") + 0.4, right
    else:
        box(cell, MET1, right, bottom, track[1], top)
        metal_left, metal_right = left, inner_edge("right") - 0.4
    low = bottom - 0.14 - OVER if line["below"] else bottom
    high = top + 0.14 + OVER if line["above"] else top
    box(cell, MET2, metal_left, low, metal_right, high)
    via_grid(cell, VIA1, metal_left + 0.2, bottom + 0.1, metal_right - 0.2, top - 0.1)
    via_grid(cell, VIA1, track[0] + 0.085, bottom + 0.085, track[1] - 0.085, top - 0.085)
    spans[net].append((bottom, top))

    # n-well taps sit under the VOUT lines
    if net == "VOUT":
        tap = bottom + 0.16 if line["below"] else top - 0.96
        tap_row(cell, "ntap", left + 0.3, tap, right - 0.3, tap + 0.41)


def draw(layout):
    cell = layout.create_cell("ldo_miller")
    ports = {}
    spans = {net: [] for net in TRACKS}

    # VSS RAIL
    box(cell, MET1, 0, 0, WIDTH, RAIL)
    cuts(cell, VIA1, 0.3, 0, WIDTH - 0.3, RAIL, 0.15, 0.17, axis="x")
    tap_row(cell, "ptap", 0.3, 0.5, WIDTH - 0.3, 0.91)
    pin_box(cell, MET2, 0, 0, WIDTH, RAIL, "VSS")
    ports["VSS"] = (MET2, db.DBox(0, 0, WIDTH, RAIL))

    # RZ ARRAY
    rows, lines = stack_rows()
    for spec in rows:
        draw_row(cell, spec, spans)
    for line in lines:
        draw_line(cell, line, spans)
    last = rows[-1]["row"]
    box(cell, NWELL, ARRAY_X - 0.5, rows[0]["y"] - 1.5, max(spec["row"].right for spec in rows) + 0.5,
        last.top + 1.0)

    # RZ BOUND
    # devices.py draws res_high_po upright only, so it is drawn in a scratch cell and turned on its side.
    scratch = layout.create_cell("ldo_miller_bound")
    res_high_po(scratch, 0, 0, 30.7)
    vout_head = sum(TRACKS["VOUT"]) / 2
    cell.insert(db.DCellInstArray(scratch.cell_index(), db.DCplxTrans(1, 90, False, vout_head - 1.0, RES_Y)))
    cell.flatten(True)
    mid_head = vout_head - 32.7
    box(cell, MET2, mid_head - 0.3, RES_Y - 0.3, TRACKS["mid"][0] + 0.3, RES_Y + 0.3)
    for offset in (-0.6, 0, 0.6):
        via1(cell, mid_head + offset, RES_Y)
        via1(cell, vout_head + offset, RES_Y)
    spans["mid"].append((RES_Y - 0.3, RES_Y + 0.3))
    spans["VOUT"].append((RES_Y - 0.3, RES_Y + 0.3))

    # NMOS MIRROR
    # dummy, XMN1, XMN1, XMN2, XMN2, dummy on one diffusion, sources on VSS
    mirror = Row(cell, "nfet_01v8", MIRROR_X, MIRROR_Y, 2.0, 1.2, 6)
    strap_y = MIRROR_Y - STRAP
    mirror.strap_gates([1, 2, 3, 4], strap_y)
    for index in (0, 1, 3, 5, 6):
        x = mirror.strip_x(index)
        box(cell, MET1, x - 0.13, RAIL - 0.1, x + 0.13, MIRROR_Y)
    isense = mirror.strip_x(2)
    box(cell, LI, isense - 0.085, strap_y, isense + 0.085, MIRROR_Y)   # XMN1 diode

    # dummy gates onto the outer VSS strips
    contact_y = mirror.top + 0.45
    for gate, strip in ((0, 0), (5, 6)):
        mirror.gate_contact(gate, contact_y)
        x, gate_x = mirror.strip_x(strip), mirror.gate_x(gate)
        box(cell, LI, x - 0.085, mirror.top, x + 0.085, contact_y + 0.165)
        box(cell, LI, min(x, gate_x) - 0.085, contact_y - 0.165, max(x, gate_x) + 0.085, contact_y + 0.165)

    # ISENSE port
    pad_x = mirror.right + 0.8
    box(cell, LI, mirror.gates[4][1], strap_y - 0.085, pad_x, strap_y + 0.085)
    li_to_met1(cell, pad_x, strap_y)
    via1(cell, pad_x, strap_y)
    pin_box(cell, MET2, pad_x - 0.3, strap_y - 0.3, WIDTH, strap_y + 0.3, "ISENSE")
    ports["ISENSE"] = (MET2, db.DBox(pad_x - 0.3, strap_y - 0.3, WIDTH, strap_y + 0.3))

    # x drain to its track
    # The wire runs level with the XSW diffusion, where no line crosses the right-hand tracks.
    x_y = rows[0]["y"] + FINGER / 2
    drain = mirror.strip_x(4)
    box(cell, MET1, drain - 0.13, mirror.top, drain + 0.13, x_y + 0.15)
    box(cell, MET1, sum(TRACKS["x"]) / 2 - 0.16, x_y - 0.15, drain + 0.13, x_y + 0.15)
    via1(cell, sum(TRACKS["x"]) / 2, x_y)
    spans["x"].append((x_y - 0.13, x_y + 0.13))

    # TRACKS
    for net, (left, right) in TRACKS.items():
        if not spans[net]:
            continue
        low = min(span[0] for span in spans[net])
        high = max(span[1] for span in spans[net])
        box(cell, MET2, left, low, right, high)
        if net == "ACT_B":
            ports[net] = (MET2, db.DBox(left, low - 0.3, right, high + 0.3))
            pin_box(cell, MET2, left, low - 0.3, right, high + 0.3, net)
        else:
            label(cell, MET2, (left + right) / 2, (low + high) / 2, net, pin=False)

    # PORTS
    vout_top = max(span[1] for span in spans["VOUT"])
    ports["VOUT"] = (MET2, db.DBox(TRACKS["VOUT"][0], rows[0]["y"] + FINGER, WIDTH, vout_top))
    pin_box(cell, MET2, TRACKS["VOUT"][0], rows[0]["y"] + FINGER, WIDTH, vout_top, "VOUT")
    for net, y in UNUSED_PORTS.items():
        pin_box(cell, MET2, 0, y, 0.6, y + 0.5, net)
        ports[net] = (MET2, db.DBox(0, y, 0.6, y + 0.5))

    # MILLER CAPACITOR
    # One met3 plate (mid) under all twelve units and one met4 plate (GATE) over them.
    top_line = lines[-1]
    via_grid(cell, VIA2, ARRAY_X + 0.3, top_line["bottom"] + 0.2, last.right - 0.3, top_line["top"] - 0.2,
             size=0.2, space=0.2)
    plate_y = top_line["top"] + 0.6
    for column in range(CC_COLUMNS):
        for row in range(CC_ROWS):
            mim(cell, 0.14 + column * (PLATE + PLATE_GAP), plate_y + row * (PLATE + PLATE_GAP), PLATE, PLATE)
    plate_top = plate_y + CC_ROWS * PLATE + (CC_ROWS - 1) * PLATE_GAP
    box(cell, MET3, 0, top_line["bottom"], WIDTH, plate_top + 0.14)
    box(cell, MET4, 0, plate_y, WIDTH, plate_top)
    ports["GATE"] = (MET4, db.DBox(0, plate_y, WIDTH, plate_top))
    pin_middle = plate_y + PLATE / 2
    pin_box(cell, MET4, 0, pin_middle - 1.0, 2.0, pin_middle + 1.0, "GATE")
    pin_box(cell, MET4, WIDTH - 2.0, pin_middle - 1.0, WIDTH, pin_middle + 1.0, "GATE")

    return cell, ports


if __name__ == "__main__":
    layout = new_layout()
    cell, ports = draw(layout)
    bbox = cell.dbbox()
    assert abs(bbox.left) < 1e-6 and abs(bbox.bottom) < 1e-6, bbox
    folder = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "gds")
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, "ldo_miller.gds"))
    print(f"ldo_miller {bbox.width():.2f} x {bbox.height():.2f} um")
    for name, (layer, port) in ports.items():
        print(name, layer, port)
