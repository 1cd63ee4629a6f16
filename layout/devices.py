import klayout.db as db

# GDS LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
POLY = (66, 20)
POLYRES = (66, 13)
RPM = (86, 20)
NPC = (95, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# RULES USED BELOW (um)
GATE_CONTACT = 0.055   # licon to gate
CUT = 0.17             # licon and mcon
STRIP = 0.28           # diffusion between two gates that carries a contact column
END = 0.29             # diffusion past the last gate
ENDCAP = 0.13          # poly past diffusion
IMPLANT = 0.125        # nsdm and psdm around diffusion
WELL = 0.18            # n-well around p diffusion
LVT = 0.18             # lvtn around the gate


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def box(cell, layer, left, bottom, right, top):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))


def snap(value):
    return round(value * 200) / 200


def cuts(cell, layer, left, bottom, right, top, size, space, axis="y"):
    """A column (axis y) or row (axis x) of square cuts centred in the box."""
    pitch = size + space
    if axis == "y":
        count = max(1, int((top - bottom - size) / pitch + 1e-6) + 1)
        first = snap((bottom + top - (count - 1) * pitch - size) / 2)
        centre = snap((left + right - size) / 2)
        for index in range(count):
            box(cell, layer, centre, first + index * pitch, centre + size, first + index * pitch + size)
    else:
        count = max(1, int((right - left - size) / pitch + 1e-6) + 1)
        first = snap((left + right - (count - 1) * pitch - size) / 2)
        centre = snap((bottom + top - size) / 2)
        for index in range(count):
            box(cell, layer, first + index * pitch, centre, first + index * pitch + size, centre + size)


def label(cell, layer, x, y, name, pin=True):
    text = db.DText(name, db.DTrans(db.DVector(x, y)))
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(text)
    if pin:
        cell.shapes(cell.layout().layer(*PIN[layer])).insert(text)


def pin_box(cell, layer, left, bottom, right, top, name):
    """Metal, its pin shape and its label, for a port of the top cell."""
    box(cell, layer, left, bottom, right, top)
    box(cell, PIN[layer], left, bottom, right, top)
    label(cell, layer, (left + right) / 2, (bottom + top) / 2, name, pin=False)


# CONTACT STACKS

def diff_contacts(cell, left, bottom, right, top, metal=True):
    """licon, li and (optionally) mcon and met1 over a diffusion strip."""
    cuts(cell, LICON, left, bottom + 0.08, right, top - 0.08, CUT, 0.17)
    box(cell, LI, left, bottom, right, top)
    if metal:
        cuts(cell, MCON, left, bottom + 0.08, right, top - 0.08, CUT, 0.19)
        box(cell, MET1, (left + right) / 2 - 0.13, bottom, (left + right) / 2 + 0.13, top)


def poly_contact(cell, x, y, metal=False):
    """Poly pad with one licon and li, centred at x, y."""
    box(cell, POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    box(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    if metal:
        li_to_met1(cell, x, y)


def li_to_met1(cell, x, y):
    box(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    box(cell, MET1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def via(cell, x, y, cut, lower, upper):
    """A cut of the given half size centred at x, y, with a pad of (half width, half height) on each metal."""
    for layer, (half_x, half_y) in ((VIAS[cut][0], lower), (VIAS[cut][1], upper)):
        box(cell, layer, x - half_x, y - half_y, x + half_x, y + half_y)
    half = VIA_HALF[cut]
    box(cell, cut, x - half, y - half, x + half, y + half)


VIAS = {VIA1: (MET1, MET2), VIA2: (MET2, MET3), VIA3: (MET3, MET4)}
VIA_HALF = {VIA1: 0.075, VIA2: 0.1, VIA3: 0.1}


def via1(cell, x, y):
    via(cell, x, y, VIA1, (0.16, 0.13), (0.16, 0.13))


def via2(cell, x, y):
    via(cell, x, y, VIA2, (0.185, 0.14), (0.165, 0.165))


def via3(cell, x, y):
    via(cell, x, y, VIA3, (0.19, 0.16), (0.165, 0.165))


# TRANSISTORS

class Row:
    """A row of gates on one diffusion, with a contact column on every source/drain strip.

    Strip i lies left of gate i; the last strip lies right of the last gate. The
    diffusion runs from y to y + width.
    """

    def __init__(self, cell, kind, x, y, width, length, count, gap=STRIP):
        self.cell, self.kind = cell, kind
        self.bottom, self.top = y, y + width
        self.length = length
        pitch = length + gap
        self.gates = [(x + END + index * pitch, x + END + index * pitch + length) for index in range(count)]
        self.left, self.right = x, self.gates[-1][1] + END
        self.centres = [self.gates[0][0] - GATE_CONTACT - CUT / 2]
        self.centres += [(a[1] + b[0]) / 2 for a, b in zip(self.gates, self.gates[1:])]
        self.centres.append(self.gates[-1][1] + GATE_CONTACT + CUT / 2)

        box(cell, DIFF, self.left, self.bottom, self.right, self.top)
        for left, right in self.gates:
            box(cell, POLY, left, self.bottom - ENDCAP, right, self.top + ENDCAP)
        for centre in self.centres:
            diff_contacts(cell, centre - CUT / 2, self.bottom, centre + CUT / 2, self.top)

        implant = PSDM if kind.startswith("pfet") else NSDM
        box(cell, implant, self.left - IMPLANT, self.bottom - IMPLANT, self.right + IMPLANT, self.top + IMPLANT)
        if kind.endswith("lvt"):
            box(cell, LVTN, self.gates[0][0] - LVT, self.bottom - LVT, self.gates[-1][1] + LVT, self.top + LVT)

    def strip_x(self, index):
        return self.centres[index]

    def gate_x(self, index):
        return sum(self.gates[index]) / 2

    def gate_contact(self, index, y, metal=False):
        """Run one gate's poly out to a contact centred at y, above or below the row."""
        left, right = self.gates[index]
        if y > self.top:
            box(self.cell, POLY, left, self.top, right, y)
        else:
            box(self.cell, POLY, left, y, right, self.bottom)
        poly_contact(self.cell, (left + right) / 2, y, metal)

    def strap_gates(self, indices, y, height=0.33):
        """Poly strap centred at y across the given gates, with a licon row and li along it."""
        left, right = self.gates[indices[0]][0], self.gates[indices[-1]][1]
        for index in indices:
            gl, gr = self.gates[index]
            if y > self.top:
                box(self.cell, POLY, gl, self.top, gr, y)
            else:
                box(self.cell, POLY, gl, y, gr, self.bottom)
        bottom, top = y - height / 2, y + height / 2
        box(self.cell, POLY, left, bottom, right, top)
        box(self.cell, NPC, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        cuts(self.cell, LICON, left + 0.08, bottom, right - 0.08, top, CUT, 0.17, axis="x")
        box(self.cell, LI, left, y - CUT / 2, right, y + CUT / 2)


def tap_row(cell, kind, left, bottom, right, top, metal=True):
    """Substrate (ptap) or well (ntap) tap with a contact row, li and met1 along it."""
    box(cell, TAP, left, bottom, right, top)
    implant = NSDM if kind == "ntap" else PSDM
    box(cell, implant, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)
    horizontal = right - left > top - bottom
    axis = "x" if horizontal else "y"
    inset = 0.12
    if horizontal:
        cuts(cell, LICON, left + inset, bottom, right - inset, top, CUT, 0.17, axis)
        box(cell, LI, left + inset - 0.0, bottom, right - inset, top)
        if metal:
            cuts(cell, MCON, left + inset, bottom, right - inset, top, CUT, 0.19, axis)
            box(cell, MET1, left + inset - 0.03, (bottom + top) / 2 - 0.145, right - inset + 0.03, (bottom + top) / 2 + 0.145)
    else:
        cuts(cell, LICON, left, bottom + inset, right, top - inset, CUT, 0.17, axis)
        box(cell, LI, left, bottom + inset, right, top - inset)
        if metal:
            cuts(cell, MCON, left, bottom + inset, right, top - inset, CUT, 0.19, axis)
            box(cell, MET1, (left + right) / 2 - 0.145, bottom + inset - 0.03, (left + right) / 2 + 0.145, top - inset + 0.03)


# MIM CAPACITOR

def mim(cell, left, bottom, width, length):
    """cap_mim_m3_1 of width x length: met3 bottom plate, capm top plate, via3 grid to met4."""
    box(cell, MET3, left - 0.14, bottom - 0.14, left + width + 0.14, bottom + length + 0.14)
    box(cell, CAPM, left, bottom, left + width, bottom + length)
    box(cell, MET4, left, bottom, left + width, bottom + length)
    pitch = 0.2 + 0.8
    inner = 0.14 + 0.2
    count_x = int((width - 2 * inner - 0.2) / pitch) + 1
    count_y = int((length - 2 * inner - 0.2) / pitch) + 1
    x0 = left + (width - (count_x - 1) * pitch - 0.2) / 2
    y0 = bottom + (length - (count_y - 1) * pitch - 0.2) / 2
    for i in range(count_x):
        for j in range(count_y):
            x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
            box(cell, VIA3, x, y, x + 0.2, y + 0.2)


# POLY RESISTOR

def res_high_po(cell, x, y, length, width=0.69):
    """Vertical res_high_po of the given body, centred on x, body from y to y + length.

    Returns the centres of the bottom and top heads, where met1 lands. Side by side,
    resistors need a pitch of 2.2 um (rpm spacing).
    """
    head = 2.08
    half = width / 2
    top = y + length
    box(cell, POLY, x - half, y - head, x + half, top + head)
    box(cell, POLYRES, x - half, y, x + half, top)
    box(cell, RPM, x - half - 0.29, y - head - 0.2, x + half + 0.29, top + head + 0.2)
    box(cell, PSDM, x - half - 0.11, y - head - 0.11, x + half + 0.11, top + head + 0.11)
    box(cell, NPC, x - half - 0.095, y - head - 0.095, x + half + 0.095, top + head + 0.095)
    for low, high in ((y - 2.0, y), (top, top + 2.0)):
        box(cell, LICON, x - 0.095, low, x + 0.095, high)
        box(cell, LI, x - half, low - 0.08, x + half, high + 0.08)
        for column in (-0.18, 0.18):
            cuts(cell, MCON, x + column - 0.085, low, x + column + 0.085, high, CUT, 0.19)
        box(cell, MET1, x - 0.295, low - 0.055, x + 0.295, high + 0.05)
    return (x, y - 1.0), (x, top + 1.0)
