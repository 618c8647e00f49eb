import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, TOPVIA1,  # noqa: E402
                  VIA1, VIA2, VIA3, VIA4, Mos, antenna_pdiode, box, layout, pcell, pin, place, tap_ring, vias,
                  write)

OUTPUT = "build/layout/feedback.gds"

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
CUTS = [VIA1, VIA2, VIA3, VIA4]

PSD = (14, 0)

RIGHT = 213.0  # right edge, where row meets the core

# Capacitor array of 13 by 3 sites. Cf is in the middle of the inner row with five Cin units
# on each side, and every other site holds a dummy.
PITCH_X = 14.0
PITCH_Y = 17.0
UNIT = 11.5
CF = 11.07  # side of Cf, as in circuits/feedback.spice
COLUMNS = 13
ARRAY_X = 24.0
ARRAY_Y = 112.0
CF_COLUMN = 6
FRAME = 4.0  # dummy frame on Metal5, outside the outer bottom plates

OUT_BUS = (163.0, 165.0)
ROW_BUS = (115.0, 117.0)
INM_X = (12.0, 12.8)  # inm on Metal3, from the array down to the reset resistor
DROP_X = (209.0, 210.5)  # out on Metal3, from the top bus down to the switches
VSS_X = (205.5, 206.5)  # vss on Metal4, from the bottom bus up to the dummy frame
VSS_BUS = (38.0, 42.0)
VDD_BUS = (43.5, 45.0)
RST_BUS = (46.5, 47.1)
IBIAS_BUS = (75.0, 76.0)


def cuts(cell, layer, x1, y1, x2, y2, margin=None):
    # The margin leaves the metal's enclosure of the cuts: 0.42 um for TopVia1 under TopMetal1.
    if layer == TOPVIA1:
        margin = 0.45 if margin is None else margin
        vias(cell, layer, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size=0.42, space=0.42)
    else:
        margin = 0.1 if margin is None else margin
        vias(cell, layer, x1 + margin, y1 + margin, x2 - margin, y2 - margin)


def stack(cell, x1, y1, x2, y2, bottom, top):
    # Metal pads from level bottom to level top (1 is Metal1) with a via array between each pair
    for level in range(bottom, top + 1):
        box(cell, METALS[level - 1], x1, y1, x2, y2)
    for level in range(bottom, top):
        cuts(cell, CUTS[level - 1], x1, y1, x2, y2)


def outer_contact(cell, strip, y, height, side, implant=None):
    # A second contact on added active beside the outer strip of a narrow device, because
    # a 0.3 um strip holds only one and a single void would open the finger.
    left, right = strip
    middle = y + height / 2
    if side == "left":
        active, contact, metal = (left - 0.41, left - 0.07), (left - 0.34, left - 0.18), (left - 0.34, right)
    else:
        active, contact, metal = (right + 0.07, right + 0.41), (right + 0.18, right + 0.34), (left, right + 0.34)
    box(cell, ACTIV, active[0], y, active[1], y + height)
    box(cell, CONT, contact[0], middle - 0.08, contact[1], middle + 0.08)
    box(cell, METAL1, metal[0], middle - 0.13, metal[1], middle + 0.13)
    if implant:
        box(cell, implant, active[0] - 0.18, y - 0.18, active[1] + 0.18, y + height + 0.18)


def pair(cell, x, y, vertical=False):
    # Two Via1 cuts centred on (x, y), 0.41 um apart
    for step in (-0.205, 0.205):
        cx, cy = (x, y + step) if vertical else (x + step, y)
        box(cell, VIA1, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


top = layout.create_cell("feedback")


# CAPACITOR ARRAY
unit = pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
feedback_unit = pcell("cmim", w=f"{CF}u", l=f"{CF}u")


def site(column, row):
    return ARRAY_X + column * PITCH_X, ARRAY_Y + row * PITCH_Y


for column in range(COLUMNS):
    for row in range(3):
        x, y = site(column, row)
        if row == 1 and column == CF_COLUMN:
            offset = (UNIT - CF) / 2
            place(top, feedback_unit, x + offset, y + offset)
        else:
            place(top, unit, x, y)

# inm on TopMetal1 along the inner row, with only the vss dummies beside it
for column in range(1, COLUMNS - 2):
    x, y = site(column, 1)
    box(top, TOPMETAL1, x + 10.0, y + 4.25, x + PITCH_X + 1.5, y + 7.25)

# Cin bottom plates down to the row bus, which runs under the lower dummies
for column in list(range(1, CF_COLUMN)) + list(range(CF_COLUMN + 1, COLUMNS - 1)):
    x, y = site(column, 1)
    box(top, METAL4, x + 4.75, ROW_BUS[0], x + 6.75, y + 2.5)
    cuts(top, VIA4, x + 4.75, y, x + 6.75, y + 2.5)
first_cin = site(1, 1)[0] + 4.75
box(top, METAL4, first_cin, ROW_BUS[0], RIGHT, ROW_BUS[1])
pin(top, "row", "metal4", RIGHT - 1.0, ROW_BUS[0], RIGHT, ROW_BUS[1])

# Cf bottom plate up to the out bus, under the dummy above it
x, y = site(CF_COLUMN, 1)
box(top, METAL4, x + 4.75, y + 8.5, x + 6.75, OUT_BUS[1])
cuts(top, VIA4, x + 4.75, y + 8.5, x + 6.75, y + 11.0)
box(top, METAL4, 0.0, OUT_BUS[0], DROP_X[1], OUT_BUS[1])
cuts(top, VIA3, DROP_X[0], OUT_BUS[0], DROP_X[1], OUT_BUS[1])
pin(top, "out", "metal4", 0.0, OUT_BUS[0], 1.0, OUT_BUS[1])

# Dummy frame: every dummy's bottom plate and, through a tab, its top plate on vss
left = ARRAY_X - FRAME
right = site(COLUMNS - 1, 0)[0] + UNIT + FRAME
bottom = ARRAY_Y - FRAME
ceiling = site(0, 2)[1] + UNIT + FRAME
box(top, METAL5, left, bottom, right, ARRAY_Y - 0.3)
box(top, METAL5, left, ceiling - FRAME + 0.3, right, ceiling)
box(top, METAL5, left, bottom, ARRAY_X - 0.3, ceiling)
box(top, METAL5, right - FRAME + 0.3, bottom, right, ceiling)
for column in range(COLUMNS):
    for row in range(3):
        if row == 1 and 0 < column < COLUMNS - 1:
            continue
        x, y = site(column, row)
        if row == 2:
            box(top, TOPMETAL1, x + 4.5, y + 11.0, x + 7.0, y + 14.3)
            cuts(top, TOPVIA1, x + 4.5, y + 12.9, x + 7.0, y + 14.3)
        elif row == 0:
            box(top, TOPMETAL1, x + 4.5, y - 2.8, x + 7.0, y + 0.5)
            cuts(top, TOPVIA1, x + 4.5, y - 2.8, x + 7.0, y - 1.4)
        elif column == 0:
            box(top, TOPMETAL1, x - 2.8, y + 4.5, x + 0.5, y + 7.0)
            cuts(top, TOPVIA1, x - 2.8, y + 4.5, x - 1.4, y + 7.0)
        else:
            box(top, TOPMETAL1, x + UNIT - 0.5, y + 4.5, x + UNIT + 2.8, y + 7.0)
            cuts(top, TOPVIA1, x + UNIT + 1.4, y + 4.5, x + UNIT + 2.8, y + 7.0)

# inm leaves between the inner row and the upper dummies, then drops to Metal3
x, y = site(1, 1)
channel = (y + 13.35, y + 15.15)
box(top, TOPMETAL1, x + 2.0, y + 11.0, x + 5.0, channel[1])
box(top, TOPMETAL1, INM_X[0], channel[0], x + 5.0, channel[1])
landing = (INM_X[0], channel[0] - 1.1, INM_X[0] + 4.0, channel[1] + 1.1)
box(top, TOPMETAL1, *landing)
cuts(top, TOPVIA1, *landing, margin=0.5)
stack(top, *landing, 3, 5)
pin(top, "inm", "metal3", 0.0, channel[0], INM_X[0], channel[1])


# DC PATH
# Four replica rows of 15 fingers in one well on out. The element is a single finger in line
# with the second row, and the clamp is left of it.
REPLICA_X = 38.38
DC_ROWS = [84.0, 88.2, 92.4, 96.6]
ELEMENT_ROW = 1
ELEMENT_X = 26.0
CLAMP_X = 18.5
RG_X = (165.0, 165.3)  # replica gate join on Metal1
COLLECTOR_X = (166.4, 167.6)  # out on Metal3
RING = (16.0, 79.0, 169.5, 101.0)

for index, y in enumerate(DC_ROWS):
    row = Mos(top, "pmos", 4.5, 8, 15, REPLICA_X, y)
    out_strips = list(range(1, 16, 2))
    gate_strips = list(range(0, 16, 2))
    bar = row.gate_bar("top")
    box(top, METAL1, bar[2] - 0.1, bar[1], RG_X[1], bar[3])

    row.extend(out_strips, y - 1.345, y)
    row.strip_vias(out_strips, y - 1.2, count=2)
    out_start = row.strip(out_strips[0])[0] - 0.1
    box(top, METAL2, out_start, y - 1.40, RING[2], y - 0.59)
    pair(top, RING[2] - 0.5, y - 0.995)
    cuts(top, VIA2, COLLECTOR_X[0], y - 1.40, COLLECTOR_X[1], y - 0.59, margin=0.05)

    row.extend(gate_strips, y - 2.745, y)
    row.strip_vias(gate_strips, y - 2.6, count=2)
    box(top, METAL2, row.strip(gate_strips[0])[0] - 0.1, y - 2.80, RG_X[1], y - 1.99)
    pair(top, sum(RG_X) / 2, y - 2.395, vertical=True)

    if index == ELEMENT_ROW:
        element = Mos(top, "pmos", 0.3, 8, 1, ELEMENT_X, y)
        element_bar = element.gate_bar("top")
        box(top, METAL1, element_bar[0], element_bar[1], bar[0] + 0.1, element_bar[3])
        outer_contact(top, element.strip(0), y, 0.3, "left", PSD)
        outer_contact(top, element.strip(1), y, 0.3, "right", PSD)
        element.extend([0, 1], y - 1.345, y)
        element.strip_vias([0, 1], y - 1.2, count=2)
        box(top, METAL2, element.strip(1)[0] - 0.1, y - 1.40, out_start + 0.1, y - 0.59)
        box(top, METAL2, INM_X[0], y - 1.40, element.strip(0)[1] + 0.1, y - 0.59)
        cuts(top, VIA2, INM_X[0], y - 1.40, INM_X[1], y - 0.59, margin=0.05)
        element_y = y

box(top, METAL1, RG_X[0], DC_ROWS[0] - 2.80, RG_X[1], DC_ROWS[-1] + 0.78)
box(top, METAL3, COLLECTOR_X[0], RING[1] + 0.5, COLLECTOR_X[1], RING[3] + 0.5)

# Clamp, drain and gate on inm, source to the well ring, which is out
clamp = pcell("pmos", w="0.15u", l="5u", ng="1")
place(top, clamp, CLAMP_X, element_y)
drain = (CLAMP_X + 0.07, CLAMP_X + 0.23)
source = (CLAMP_X + 5.51, CLAMP_X + 5.67)
outer_contact(top, drain, element_y, 0.3, "left", PSD)
outer_contact(top, source, element_y, 0.3, "right", PSD)
box(top, GATPOLY, CLAMP_X + 2.55, element_y + 0.3, CLAMP_X + 3.19, element_y + 1.0)
box(top, CONT, CLAMP_X + 2.79, element_y + 0.7, CLAMP_X + 2.95, element_y + 0.86)
box(top, METAL1, drain[0], element_y + 0.65, CLAMP_X + 3.0, element_y + 0.91)
box(top, METAL1, drain[0], element_y - 1.345, drain[1], element_y + 0.91)
box(top, METAL1, drain[0] - 0.025, element_y - 1.345, drain[1] + 0.025, element_y - 0.645)
for n in range(2):
    box(top, VIA1, drain[0] - 0.015, element_y - 1.295 + n * 0.41, drain[1] + 0.015, element_y - 1.105 + n * 0.41)
box(top, METAL1, source[0], element_y - 2.2, source[1], element_y + 0.28)
box(top, METAL1, RING[0] + 0.5, element_y - 2.2, source[1], element_y - 1.9)

box(top, NWELL, RING[0] - 0.6, RING[1] - 0.6, RING[2] + 0.6, RING[3] + 0.6)
tap_ring(top, "ntap1", *RING, 2.0)


# DIODE AND SINK
sink = Mos(top, "nmos", 0.3, 30, 1, 173.0, 96.0)
sink_bar = sink.gate_bar("bottom")
outer_contact(top, sink.strip(0), 96.0, 0.3, "left")
outer_contact(top, sink.strip(1), 96.0, 0.3, "right")
sink.extend([0], 93.7, 96.0)
sink.strip_vias([0], 94.0, count=2)
box(top, METAL2, RG_X[0], DC_ROWS[-1] - 2.80, sink.strip(0)[1] + 0.1, DC_ROWS[-1] - 1.99)
sink.extend([1], 96.0, 98.5)

diode = Mos(top, "nmos", 10, 1, 1, 176.0, 82.0)
diode_bar = diode.gate_bar("top")
box(top, METAL1, diode.strip(0)[0], diode_bar[1], diode_bar[2], diode_bar[3])
diode.extend([0], IBIAS_BUS[0] + 0.3, 93.3)
box(top, METAL1, diode.strip(0)[0], 93.0, sink_bar[2], 93.3)
box(top, METAL1, sink_bar[0], 93.0, sink_bar[2], sink_bar[1])
diode.extend([1], 80.2, 82.0)

# ibias arrives on Metal4 and drops onto the diode strip
box(top, METAL4, 0.0, IBIAS_BUS[0], 176.8, IBIAS_BUS[1])
stack(top, 175.4, IBIAS_BUS[0], 176.8, IBIAS_BUS[1], 1, 4)
pin(top, "ibias", "metal4", 0.0, IBIAS_BUS[0], 1.0, IBIAS_BUS[1])

substrate = pcell("ptap1", w="34.5u", l="1u")
place(top, substrate, 172.0, 98.0)
lower_substrate = pcell("ptap1", w="5u", l="1u")
place(top, lower_substrate, 177.0, 79.5)
stack(top, VSS_X[0], 98.0, VSS_X[1], 99.0, 1, 4)
box(top, METAL2, 177.0, 79.6, VSS_X[1], 80.4)
pair(top, 179.5, 80.0)
stack(top, VSS_X[0], 79.6, VSS_X[1], 80.4, 2, 4)


# RESET PATH
# rhigh lies along x on the substrate, with inm at its left end.
resistor = pcell("rhigh", w="0.5u", l="170u")
place(top, resistor, 185.0, 70.0, rotation=1)
box(top, METAL1, 13.4, 70.02, 15.0, 70.48)
pair(top, 14.0, 70.25)
box(top, METAL2, INM_X[0], 69.9, 14.5, 70.6)
cuts(top, VIA2, INM_X[0], 69.9, INM_X[1], 70.6, margin=0.05)
box(top, METAL3, INM_X[0], 69.9, INM_X[1], landing[3])

# Switches under the resistor's right end, so that the reset node stays short
SWITCH_X = 186.0
INVERTER_X = SWITCH_X + 6.0
N_Y = 54.0
P_Y = N_Y + 6.0
switch_n = Mos(top, "nmos", 1, 0.13, 1, SWITCH_X, N_Y)
inverter_n = Mos(top, "nmos", 0.5, 0.13, 1, INVERTER_X, N_Y)
switch_p = Mos(top, "pmos", 2, 0.13, 1, SWITCH_X, P_Y)
inverter_p = Mos(top, "pmos", 1, 0.13, 1, INVERTER_X, P_Y)
outer_contact(top, inverter_n.strip(0), N_Y, 0.5, "left")
outer_contact(top, inverter_n.strip(1), N_Y, 0.5, "right")

# rst on one poly line under both NMOS gates, and up the inverter to its PMOS gate
box(top, GATPOLY, SWITCH_X + 0.2, N_Y - 0.52, INVERTER_X + 0.6, N_Y - 0.18)
box(top, GATPOLY, INVERTER_X + 0.34, N_Y + 0.5, INVERTER_X + 0.47, P_Y)
box(top, CONT, SWITCH_X + 0.325, N_Y - 0.43, SWITCH_X + 0.485, N_Y - 0.27)
box(top, METAL1, SWITCH_X - 1.4, N_Y - 0.48, SWITCH_X + 0.535, N_Y - 0.22)
pair(top, SWITCH_X - 0.9, N_Y - 0.35)
box(top, METAL2, SWITCH_X - 1.4, RST_BUS[0], SWITCH_X - 0.4, N_Y - 0.1)
cuts(top, VIA2, SWITCH_X - 1.4, RST_BUS[0], SWITCH_X - 0.4, RST_BUS[1], margin=0.05)
box(top, METAL3, 0.0, RST_BUS[0], SWITCH_X - 0.4, RST_BUS[1])
pin(top, "rst", "metal3", 0.0, RST_BUS[0], 1.0, RST_BUS[1])

# rst reaches only gates, so an antenna diode sits under its pin, its well tie dropping
# to the vdd bus
_, tie = antenna_pdiode(top, 2.11, RST_BUS[0] - 0.09)
stack(top, 2.0, RST_BUS[0], 3.0, RST_BUS[1], 1, 3)
box(top, METAL2, tie[0], VDD_BUS[0], tie[2], tie[3])
cuts(top, VIA1, *tie)
cuts(top, VIA2, tie[0], VDD_BUS[0], tie[2], VDD_BUS[1])

# Drains joined between the NMOS and PMOS rows
switch_n.extend([0, 1], N_Y + 1.0, P_Y)
inverter_n.extend([0], N_Y + 0.5, P_Y)
p_bar = switch_p.gate_bar("top")
box(top, METAL1, p_bar[0], p_bar[1], inverter_p.strip(0)[1], p_bar[3])
inverter_p.extend([0], P_Y + 1.0, p_bar[3])

# reset straight up to the resistor, out across to its riser
box(top, METAL1, 185.0, 70.02, 186.6, 70.48)
pair(top, 186.0, 70.25)
switch_p.strip_vias([0], P_Y + 0.6, count=2)
box(top, METAL2, 185.65, P_Y + 0.45, 186.36, 70.6)
switch_n.strip_vias([1], N_Y + 4.2, count=2)
box(top, METAL2, switch_n.strip(1)[0] - 0.05, N_Y + 4.0, DROP_X[1], N_Y + 4.85)
cuts(top, VIA2, DROP_X[0], N_Y + 4.0, DROP_X[1], N_Y + 4.85, margin=0.05)
box(top, METAL3, DROP_X[0], N_Y + 4.0, DROP_X[1], OUT_BUS[1])
box(top, METAL3, COLLECTOR_X[0], 99.5, DROP_X[1], 100.5)

# Supplies of the switch group
inverter_n.extend([1], N_Y - 3.7, N_Y)
inverter_p.extend([1], P_Y + 1.0, P_Y + 4.5)
switch_ties = pcell("ptap1", w="20u", l="1u")
place(top, switch_ties, SWITCH_X - 4.0, N_Y - 4.5)
box(top, METAL2, SWITCH_X + 10.0, VSS_BUS[0], SWITCH_X + 11.0, N_Y - 3.5)
cuts(top, VIA1, SWITCH_X + 10.0, N_Y - 4.5, SWITCH_X + 11.0, N_Y - 3.5)
cuts(top, VIA2, SWITCH_X + 10.0, VSS_BUS[0], SWITCH_X + 11.0, VSS_BUS[1])
box(top, NWELL, SWITCH_X - 4.5, P_Y - 2.0, SWITCH_X + 16.5, P_Y + 5.6)
well_ties = pcell("ntap1", w="20u", l="1u")
place(top, well_ties, SWITCH_X - 4.0, P_Y + 4.0)
stack(top, SWITCH_X + 14.0, P_Y + 4.0, SWITCH_X + 15.0, P_Y + 5.0, 1, 3)
box(top, METAL3, SWITCH_X + 14.0, VDD_BUS[0], SWITCH_X + 15.0, P_Y + 5.0)
box(top, METAL3, 0.0, VDD_BUS[0], SWITCH_X + 15.0, VDD_BUS[1])
pin(top, "vdd", "metal3", 0.0, VDD_BUS[0], 1.0, VDD_BUS[1])


# VSS
box(top, METAL3, 0.0, VSS_BUS[0], VSS_X[1], VSS_BUS[1])
box(top, METAL4, VSS_X[0], VSS_BUS[0], VSS_X[1], ARRAY_Y - 0.8)
cuts(top, VIA3, VSS_X[0], VSS_BUS[0], VSS_X[1], VSS_BUS[1])
cuts(top, VIA4, VSS_X[0], bottom, VSS_X[1], ARRAY_Y - 0.8)
pin(top, "vss", "metal3", 0.0, VSS_BUS[0], 1.0, VSS_BUS[1])

write(OUTPUT)
