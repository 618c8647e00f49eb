import os

import pya

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

STRIP_HEIGHT = 170.0  # antenna pitch, the height of every block's strip

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


def vias(cell, layer, x1, y1, x2, y2, size=0.19, space=0.29):
    # Arrays larger than 3 by 3 need the wider cut space (V1.b1), so it is used throughout.
    columns = max(1, int((x2 - x1 + space) // (size + space)))
    rows = max(1, int((y2 - y1 + space) // (size + space)))
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = round((x0 + i * (size + space)) * 200) / 200
            y = round((y0 + j * (size + space)) * 200) / 200
            box(cell, layer, x, y, x + size, y + size)


def label(cell, text, x, y, layers):
    pin, note = layers
    cell.shapes(layout.layer(*note)).insert(pya.DText(text, x, y))
    cell.shapes(layout.layer(*pin)).insert(pya.DText(text, x, y))


def pin(cell, text, layer, x1, y1, x2, y2):
    # A pin is its metal, the pin shape over it and the label on both.
    metal, pin_layer, note = {
        "metal1": (METAL1, METAL1_PIN, METAL1_TEXT), "metal2": (METAL2, METAL2_PIN, METAL2_TEXT),
        "metal3": (METAL3, METAL3_PIN, METAL3_TEXT), "metal4": (METAL4, METAL4_PIN, METAL4_TEXT)}[layer]
    box(cell, metal, x1, y1, x2, y2)
    box(cell, pin_layer, x1, y1, x2, y2)
    label(cell, text, (x1 + x2) / 2, (y1 + y2) / 2, (pin_layer, note))


def place(cell, device, x, y, rotation=0, mirror=False):
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(rotation, mirror, x, y)))


def pcell(kind, **parameters):
    return layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in parameters.items()})


class Mos:
    # Strip and gate offsets below are those of the kit's nmos and pmos PCells.

    def __init__(self, cell, kind, width, length, fingers, x, y):
        self.device = layout.create_cell(kind, "SG13_dev", {
            "w": f"{width}u", "l": f"{length}u", "ng": str(fingers)})
        place(cell, self.device, x, y)
        self.cell = cell
        self.length = length
        self.fingers = fingers
        self.pitch = length + 0.38
        self.x = x
        self.bottom = y
        self.top = y + round(width / fingers, 3)
        self.right = x + 0.68 + fingers * length + (fingers - 1) * 0.38
        active = self.device.dbbox_per_layer(layout.layer(*ACTIV))
        assert abs(active.right + x - self.right) < 1e-6, "unexpected PCell geometry"

    def strip(self, k):
        left = self.x + 0.07 + k * self.pitch
        return left, left + 0.16

    def gate(self, k):
        left = self.x + 0.34 + k * self.pitch
        return left, left + self.length

    def gate_bar(self, side, left=None, right=None):
        first = sum(self.gate(0)) / 2
        last = sum(self.gate(self.fingers - 1)) / 2
        left = min(self.gate(0)[0], first - 0.15) if left is None else left
        right = max(self.gate(self.fingers - 1)[1], last + 0.15) if right is None else right
        if side == "top":
            y1 = self.top + 0.18
            y2 = y1 + 0.34
        else:
            y2 = self.bottom - 0.18
            y1 = y2 - 0.34
        box(self.cell, GATPOLY, left, y1, right, y2)
        for k in range(self.fingers):
            middle = sum(self.gate(k)) / 2
            box(self.cell, CONT, middle - 0.08, y1 + 0.09, middle + 0.08, y1 + 0.25)
        box(self.cell, METAL1, first - 0.13, y1 + 0.04, last + 0.13, y1 + 0.30)
        return first - 0.13, y1 + 0.04, last + 0.13, y1 + 0.30

    def strip_vias(self, strips, y, count=1):
        # count Via1 cuts along each strip, upwards from y, at the 0.41 um pitch of V1.b
        for k in strips:
            left, right = self.strip(k)
            top = y + (count - 1) * 0.41
            box(self.cell, METAL1, left - 0.025, y - 0.145, right + 0.025, top + 0.145)
            for n in range(count):
                box(self.cell, VIA1, left - 0.015, y - 0.095 + n * 0.41, right + 0.015, y + 0.095 + n * 0.41)

    def extend(self, strips, y1, y2):
        for k in strips:
            left, right = self.strip(k)
            box(self.cell, METAL1, left, y1, right, y2)


def tap_ring(cell, kind, x1, y1, x2, y2, gap):
    # Ties are 1 um wide, because the ntap1 PCell draws nBuLay under them (NBL.a). The
    # corners are left open by gap, so that no contacts crowd there, and Metal1 closes the ring.
    side = y2 - y1 - 2.0 - 2 * gap
    for x, y, width, height in ((x1, y1, x2 - x1, 1.0), (x1, y2 - 1.0, x2 - x1, 1.0),
                                (x1, y1 + 1.0 + gap, 1.0, side), (x2 - 1.0, y1 + 1.0 + gap, 1.0, side)):
        tie = layout.create_cell(kind, "SG13_dev", {"w": f"{width:.3f}u", "l": f"{height:.3f}u"})
        place(cell, tie, x, y)
    box(cell, METAL1, x1 + 0.08, y1 + 0.5, x1 + 0.92, y2 - 0.5)
    box(cell, METAL1, x2 - 0.92, y1 + 0.5, x2 - 0.08, y2 - 0.5)


def antenna_pdiode(cell, x, y):
    # The kit's dpantenna, 0.78 um square at (x, y), in an nwell of its own with a 1 um ntap1
    # to its right, for vdd. Its PCell draws Metal1 flush with the contacts, so Metal1 is
    # grown around them (M1.c1). The kit's n+ dantenna is not used, because ngspice's
    # transient stalls on its model once its line falls to 0 V. Returns the diode's and the
    # tie's Metal1.
    place(cell, pcell("dpantenna", w="0.78u", l="0.78u"), x, y)
    place(cell, pcell("ntap1", w="1u", l="1u"), x + 1.5, y - 0.11)
    box(cell, NWELL, x - 0.5, y - 0.5, x + 3.0, y + 1.28)
    diode = (x + 0.09, y + 0.09, x + 0.69, y + 0.69)
    box(cell, METAL1, *diode)
    return diode, (x + 1.58, y - 0.08, x + 2.42, y + 0.86)


def write(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
