import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ldo_bias
import ldo_error_amp
import ldo_miller
from devices import MET2, MET3, MET4, VIA2, box, cuts, new_layout, pin_box, via2, via3

GAP = 2.0           # between the bias block, the channel and the Miller network
SLOT = 2.4          # between the error amplifier and the bias block, for RANGE
TRACK = 0.6         # met3 track width in the channel
TRACK_PITCH = 1.6
STRAP = 2.0         # met3 VIN strap
CHANNEL_NETS = ["NBIAS", "READY", "ACT_B", "GATE"]   # left to right


def place(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def moved(ports, x, y):
    return {name: (layer, shape.moved(db.DVector(x, y))) for name, (layer, shape) in ports.items()}


def middle(shape):
    return (shape.bottom + shape.top) / 2


def via2_stack(cell, x, y, width):
    """via2 row joining met2 and met3 over width, centred on x, y."""
    box(cell, MET2, x - width / 2, y - 0.25, x + width / 2, y + 0.25)
    box(cell, MET3, x - width / 2, y - 0.3, x + width / 2, y + 0.3)
    cuts(cell, VIA2, x - width / 2 + 0.1, y - 0.2, x + width / 2 - 0.1, y + 0.2, 0.2, 0.2, axis="x")


def riser(cell, x, y):
    """via2 and via3 stacked at x, y: met2 up to met4."""
    via2(cell, x, y)
    via3(cell, x, y)
    box(cell, MET3, x - 0.3, y - 0.23, x + 0.3, y + 0.23)


def draw(layout):
    core = layout.create_cell("ldo_core")
    amp, amp_ports = ldo_error_amp.draw(layout)
    bias, bias_ports = ldo_bias.draw(layout)
    miller, miller_ports = ldo_miller.draw(layout)

    # FLOORPLAN
    # error amplifier, bias, the channel and the Miller network, left to right, on one VSS line
    bias_x = amp.dbbox().width() + SLOT
    channel = bias_x + bias.dbbox().width() + GAP
    miller_x = channel + len(CHANNEL_NETS) * TRACK_PITCH + GAP
    place(core, amp, 0, 0)
    place(core, bias, bias_x, 0)
    place(core, miller, miller_x, 0)
    amp_ports = moved(amp_ports, 0, 0)
    bias_ports = moved(bias_ports, bias_x, 0)
    miller_ports = moved(miller_ports, miller_x, 0)

    # SUPPLIES
    vss = amp_ports["VSS"][1]
    box(core, MET2, vss.left, vss.bottom, miller_x + 1.0, vss.top)
    pin_box(core, MET2, vss.left, vss.bottom, vss.left + 2.0, vss.top, "VSS")
    # The two VIN rails sit at different heights, so a met3 strap in the slot joins
    # them, above the RANGE riser, and runs on to the top edge for the pin.
    amp_vin, bias_vin = amp_ports["VIN"][1], bias_ports["VIN"][1]
    strap_left = bias_x - SLOT + 0.2
    top = max(miller.dbbox().height(), amp_vin.top, bias_vin.top)   # the core's top edge
    box(core, MET3, strap_left, min(amp_vin.bottom, bias_vin.bottom), strap_left + STRAP, top)
    for rail, left, right in ((amp_vin, amp_vin.right - 6.0, strap_left), (bias_vin, strap_left, bias_x + 6.0)):
        box(core, MET3, left, rail.bottom, right, rail.top)
    for left in (amp_vin.right - 5.9, bias_x + 0.3):
        rail = amp_vin if left < bias_x else bias_vin
        cuts(core, VIA2, left, rail.bottom + 0.15, left + 5.4, rail.top - 0.15, 0.2, 0.2, axis="x")
    pin_box(core, MET3, strap_left, top - 1.0, strap_left + STRAP, top, "VIN")

    # The Cc top plate is GATE, so the GATE track lands on its upper left corner.
    plate = miller_ports["GATE"][1]
    gate_y = plate.top - 2.0
    gate_left = (MET4, db.DBox(plate.left, gate_y - 0.5, plate.left + 2.0, gate_y + 0.5))
    gate_right = (MET4, db.DBox(plate.right - 2.0, gate_y - 1.0, plate.right, gate_y + 1.0))

    # CHANNEL
    # Each net runs on its own met3 track. Ports of the bias and Miller blocks come in
    # on met2; those of the error amplifier cross the bias block on met4.
    tracks = {name: channel + index * TRACK_PITCH + TRACK_PITCH / 2 for index, name in enumerate(CHANNEL_NETS)}
    ends = {
        "NBIAS": [bias_ports["NBIAS"], amp_ports["NBIAS"]],
        "READY": [bias_ports["READY"], amp_ports["READY"]],
        "ACT_B": [bias_ports["ACT_B"], miller_ports["ACT_B"]],
        "GATE": [amp_ports["GATE"], gate_left],
    }
    for name, pins in ends.items():
        x = tracks[name]
        ys = [middle(shape) for _, shape in pins]
        box(core, MET3, x - TRACK / 2, min(ys) - 0.4, x + TRACK / 2, max(ys) + 0.4)
        for layer, shape in pins:
            y = middle(shape)
            if layer == MET4 or shape.right <= amp_ports["VIN"][1].right:
                if layer == MET2:
                    riser(core, shape.right - 0.5, y)
                left, right = sorted((shape.center().x, x))
                box(core, MET4, left, y - 0.25, right, y + 0.25)
                via3(core, x, y)
            else:
                left, right = sorted((shape.center().x, x))
                box(core, MET2, left, y - 0.25, right, y + 0.25)
                via2_stack(core, x, y, TRACK)

    # PORTS
    # FB, VREF, PBIAS and RANGE enter on the bottom edge, under the error amplifier and the
    # bias, where the divider and the reference sit. RANGE drops through the slot between them.
    layer, shape = bias_ports["RANGE"]
    range_x = bias_x - SLOT / 2
    box(core, MET2, range_x - 0.3, shape.bottom, shape.right, shape.top)
    via2(core, range_x, middle(shape))
    box(core, MET3, range_x - 0.3, 0, range_x + 0.3, middle(shape) + 0.3)
    pin_box(core, MET3, range_x - 0.3, 0, range_x + 0.3, 1.0, "RANGE")
    for name, (layer, shape) in (("VREF", amp_ports["VREF"]), ("FB", amp_ports["FB"]),
                                 ("PBIAS", bias_ports["PBIAS"])):
        pin_box(core, layer, shape.left, shape.bottom, shape.right, shape.top, name)
    for name, (layer, shape) in (("GATE", gate_right), ("VOUT", miller_ports["VOUT"]), ("ISENSE", miller_ports["ISENSE"])):
        pin_box(core, layer, shape.left, shape.bottom, shape.right, shape.top, name)
    return core


if __name__ == "__main__":
    layout = new_layout()
    core = draw(layout)
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ldo_core.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
    box_ = core.dbbox()
    print(f"ldo_core {box_.width():.3f} x {box_.height():.3f} um")
