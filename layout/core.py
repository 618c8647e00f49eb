import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (GATPOLY, METAL1, METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT, METAL3, METAL3_PIN,  # noqa: E402
                  METAL3_TEXT, METAL4, METAL5, NWELL, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, Mos,
                  antenna_pdiode, box, label, layout, place, tap_ring, vias, write)

import pya  # noqa: E402

OUTPUT = "build/layout/core.gds"

PITCH = 170.0  # antenna pitch along the row
FIRST_PIXEL = 90.0
PIXELS = 8
LENGTH = FIRST_PIXEL + (PIXELS - 1) * PITCH + 30.0
ROW_BUS = (6.0, 16.0)
VSS_BUS = (40.0, 52.0)


# PIXEL
pixel = layout.create_cell("pixel")

# Detector gate and drain on the row bar below it, source strips up to the foot bar.
detector = Mos(pixel, "nmos", 3, 0.13, 3, 4.0, 27.0)
detector.gate_bar("bottom", left=3.80, right=6.03)
box(pixel, METAL1, 3.85, 26.52, 5.98, 26.78)  # row
detector.extend([1, 3], 26.52, detector.bottom)
detector.extend([0, 2], detector.top, 28.48)

# Dummy stripes give the outer fingers poly on both sides, 0.41 um away against 0.38 um
# between fingers. They hang from the gate bar, so they sit on the row and nothing floats.
box(pixel, GATPOLY, 3.80, 26.48, 3.93, 28.18)
box(pixel, GATPOLY, 5.90, 26.48, 6.03, 28.18)

switch = Mos(pixel, "nmos", 10, 0.13, 8, 7.0, 26.75)
switch.gate_bar("bottom")
switch.extend([1, 3, 5, 7], switch.top, 28.48)
switch.strip_vias([0, 2, 4, 6, 8], 27.275)
box(pixel, METAL1, 4.07, 28.22, 10.80, 28.48)  # foot

# Row drop from the detector
box(pixel, VIA1, 4.10, 26.555, 4.29, 26.745)
box(pixel, VIA1, 4.55, 26.555, 4.74, 26.745)
box(pixel, METAL2, 3.95, ROW_BUS[0], 4.95, 26.80)
vias(pixel, VIA2, 3.95, ROW_BUS[0] + 0.5, 4.95, ROW_BUS[1] - 0.5)

# Select line down to the bottom edge
box(pixel, VIA1, 7.50, 26.305, 7.69, 26.495)
box(pixel, METAL2, 7.35, 0.0, 7.85, 26.55)

# Switch source up to the vss bus
box(pixel, METAL2, 7.0, 27.10, 11.40, 27.45)
box(pixel, METAL2, 10.40, 27.10, 11.40, 51.5)
vias(pixel, VIA1, 10.50, 37.15, 11.30, 37.85)
vias(pixel, VIA2, 10.40, 40.5, 11.40, 51.5)

# RF short
# The MIM sits beside the switch, its top plate strapped on TopMetal1 straight down to the
# detector's row drop and its bottom plate down onto the switch's source strap, so that the
# terahertz current loop closes within the pixel rather than through the row and vss buses.
mim = layout.create_cell("cmim", "SG13_dev", {"w": "11.5u", "l": "11.5u"})
place(pixel, mim, 13.0, 20.5)

# Top plate to the detector's row terminal
row_stack = (3.2, 23.4, 5.7, 26.0)
box(pixel, TOPMETAL1, row_stack[0], row_stack[1], 13.5, row_stack[3])
vias(pixel, TOPVIA1, row_stack[0] + 0.5, row_stack[1] + 0.5, row_stack[2] - 0.5, row_stack[3] - 0.5, size=0.42, space=0.42)
for metal, cut in ((METAL5, VIA4), (METAL4, VIA3), (METAL3, VIA2)):
    box(pixel, metal, *row_stack)
    vias(pixel, cut, *row_stack)
box(pixel, METAL2, *row_stack)

# Bottom plate to the switch's source strap
box(pixel, METAL5, 10.2, 27.8, 12.6, 31.2)
source_stack = (10.4, 28.0, 11.4, 31.0)
for metal, cut in ((METAL4, VIA4), (METAL3, VIA3)):
    box(pixel, metal, *source_stack)
    vias(pixel, cut, *source_stack)
vias(pixel, VIA2, *source_stack)

tap_ring(pixel, "ptap1", 1.0, 19.0, 29.0, 38.0, 0.5)


# MIRROR OUTPUT LEG
mirror = layout.create_cell("mirror")

cascode = Mos(mirror, "pmos", 60.9, 0.5, 29, 6.0, 21.5)
source = Mos(mirror, "pmos", 95.7, 2, 29, 6.0, 26.5)
odd = range(1, 30, 2)
even = range(0, 30, 2)

# Gates out to the left edge on Metal2
vbc_bar = cascode.gate_bar("bottom")
vbp_bar = source.gate_bar("top")
for bar, y in ((vbc_bar, 21.055), (vbp_bar, 30.055)):
    box(mirror, VIA1, bar[0] + 0.06, y, bar[0] + 0.25, y + 0.19)
    box(mirror, VIA1, bar[0] + 0.47, y, bar[0] + 0.66, y + 0.19)
    box(mirror, METAL2, 0.0, y - 0.155, bar[0] + 0.81, y + 0.345)

# Cascode drain down to the row bus
cascode.strip_vias(odd, 22.075)
box(mirror, METAL2, 6.0, 21.85, cascode.right, 22.30)
for x in (10.0, 18.0, 26.0):
    box(mirror, METAL2, x, ROW_BUS[0], x + 1.0, 22.30)
    vias(mirror, VIA2, x, ROW_BUS[0] + 0.5, x + 1.0, ROW_BUS[1] - 0.5)

# Cascode source to mirror drain
cascode.strip_vias(even, 23.025)
source.strip_vias(odd, 27.25)
box(mirror, METAL2, 6.0, 22.80, cascode.right, 27.50)
box(mirror, METAL2, 6.0, 27.00, source.right, 27.50)

# Mirror source to the degeneration resistor
source.strip_vias(even, 29.05)
box(mirror, METAL2, 6.0, 28.80, 76.60, 29.30)
box(mirror, METAL2, 76.0, 28.80, 76.60, 35.50)

# The rppd body is vss in the schematic, so it lies on the substrate outside the well.
resistor = layout.create_cell("rppd", "SG13_dev", {"w": "1.45u", "l": "69.7u"})
place(mirror, resistor, 76.0, 34.2, rotation=1)
for x in (5.925, 76.185):
    box(mirror, VIA1, x, 34.80, x + 0.19, 34.99)
    box(mirror, VIA1, x, 35.21, x + 0.19, 35.40)

# Well and ties
box(mirror, NWELL, 3.4, 18.2, 77.9, 32.9)
tap_ring(mirror, "ntap1", 4.0, 18.8, 77.3, 32.3, 2.0)
box(mirror, VIA1, 4.40, 31.70, 4.59, 31.89)
box(mirror, VIA1, 5.05, 31.70, 5.24, 31.89)
box(mirror, METAL2, 0.0, 31.50, 6.30, 32.10)  # vdd
box(mirror, METAL2, 5.60, 31.50, 6.30, 35.50)
substrate_tie = layout.create_cell("ptap1", "SG13_dev", {"w": "71u", "l": "1u"})
place(mirror, substrate_tie, 5.0, 37.0)
for x in (10.0, 40.0, 70.0):
    vias(mirror, VIA1, x + 0.1, 37.15, x + 0.9, 37.85)
    box(mirror, METAL2, x, 37.0, x + 1.0, 51.5)
    vias(mirror, VIA2, x, 40.5, x + 1.0, 51.5)


# CORE
core = layout.create_cell("core")
place(core, mirror, 0.0, 0.0)
box(core, METAL3, 0.0, ROW_BUS[0], LENGTH, ROW_BUS[1])
box(core, METAL3, 0.0, VSS_BUS[0], LENGTH, VSS_BUS[1])

for index in range(PIXELS):
    x = FIRST_PIXEL + index * PITCH
    place(core, pixel, x, 0.0)
    box(core, METAL2_PIN, x + 7.35, 0.0, x + 7.85, 0.5)
    label(core, f"sel{index}", x + 7.6, 0.25, (METAL2_PIN, METAL2_TEXT))

    # A select reaches only gates, so it gets an antenna diode beside its line, whose well
    # tie is stacked up to the vdd line
    diode, tie = antenna_pdiode(core, x + 8.5, 1.5)
    box(core, METAL1, x + 7.25, diode[1] - 0.1, diode[2], diode[3] + 0.1)
    for y in (diode[1], diode[3] - 0.19):
        box(core, VIA1, x + 7.505, y, x + 7.695, y + 0.19)
    for metal, cut in ((METAL2, VIA1), (METAL3, VIA2), (METAL4, VIA3)):
        box(core, metal, *tie)
        vias(core, cut, *tie)

    # The foot is named as the extraction names it, so a bench can probe it on a faulty layout too.
    core.shapes(layout.layer(*METAL1_TEXT)).insert(pya.DText(f"xpixel{index}_foot", x + 6.5, 28.35))

# vdd of the diodes' wells on Metal4 along the bottom edge, up to the mirror's vdd at the left end
VDD_LINE = (1.2, 2.7)
box(core, METAL4, 0.0, VDD_LINE[0], LENGTH, VDD_LINE[1])
box(core, METAL4, 1.0, VDD_LINE[0], 2.0, 32.1)
box(core, METAL3, 1.0, 31.5, 2.0, 32.1)
for cut in (VIA2, VIA3):
    for x in (1.1, 1.51):
        box(core, cut, x, 31.705, x + 0.19, 31.895)

# Ports on the left edge
for name, y1, y2 in (("row", *ROW_BUS), ("vss", *VSS_BUS)):
    box(core, METAL3_PIN, 0.0, y1, 1.0, y2)
    label(core, name, 0.5, (y1 + y2) / 2, (METAL3_PIN, METAL3_TEXT))
for name, y1, y2 in (("vbc", 20.90, 21.40), ("vbp", 29.90, 30.40), ("vdd", 31.50, 32.10)):
    box(core, METAL2_PIN, 0.0, y1, 0.5, y2)
    label(core, name, 0.25, (y1 + y2) / 2, (METAL2_PIN, METAL2_TEXT))

write(OUTPUT)
