import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, VIA1, VIA2, VIA3, Mos,  # noqa: E402
                  antenna_pdiode, box, layout, pcell, pin, place, tap_ring, vias, write)

OUTPUT = "build/layout/injector.gds"

METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4}
CUTS = {1: VIA1, 2: VIA2, 3: VIA3}

RING = (0.5, 0.5, 412.5, 38.0)
ARRAY_X = 4.0
ROWS = (5.0, 10.0, 15.0)  # active bottoms of the mirror rows, bottom to top
UNIT_LENGTH = 40.0
STRAPS = (ARRAY_X + 0.34 + 2 * 40.38 + 20.0, ARRAY_X + 0.34 + 7 * 40.38 + 20.0)  # mirror_mid, over fingers 2 and 7
MIRROR_LINE = (19.0, 19.5)
LINE = 23.7  # steering diffusion line
CASCODE_TOP = LINE - 0.45
CASCODE_BOTTOM = CASCODE_TOP - 2.0
SINK_LINE = (CASCODE_BOTTOM - 0.68, CASCODE_BOTTOM - 0.06)  # Metal4, under the sink cascode's source


def stack(cell, x1, y1, x2, y2, low, high):
    # The same rectangle on every metal from low to high, with a via array at each step.
    for level in range(low, high + 1):
        box(cell, METALS[level], x1, y1, x2, y2)
    for level in range(low, high):
        vias(cell, CUTS[level], x1, y1, x2, y2)


def bar(cell, mos, first, last):
    # Gate bar under fingers first..last, one contact per finger; returns its Metal1.
    top = mos.bottom - 0.18
    box(cell, GATPOLY, mos.gate(first)[0], top - 0.34, mos.gate(last)[1], top)
    middles = [sum(mos.gate(k)) / 2 for k in range(first, last + 1)]
    for middle in middles:
        box(cell, CONT, middle - 0.08, top - 0.25, middle + 0.08, top - 0.09)
    metal = (middles[0] - 0.13, top - 0.30, middles[-1] + 0.13, top - 0.04)
    box(cell, METAL1, *metal)
    return metal


def second_contact(cell, mos, strip, side):
    # A narrow PCell holds one contact per strip, so a second one is added outside it,
    # to keep two cuts on every current path.
    left, right = mos.strip(strip)
    middle = (mos.bottom + mos.top) / 2
    if side == "left":
        box(cell, ACTIV, left - 0.41, mos.bottom, left - 0.07, mos.top)
        box(cell, CONT, left - 0.34, middle - 0.08, left - 0.18, middle + 0.08)
        box(cell, METAL1, left - 0.39, middle - 0.13, right, middle + 0.13)
    else:
        box(cell, ACTIV, right + 0.07, mos.bottom, right + 0.41, mos.top)
        box(cell, CONT, right + 0.18, middle - 0.08, right + 0.34, middle + 0.08)
        box(cell, METAL1, left, middle - 0.13, right + 0.39, middle + 0.13)


# MIRROR ARRAY
# Three rows of ten 2u/40u fingers: the two sink fingers share a drain at the centre of
# the middle row, the twenty diode fingers lie around them, and dummies close every row.
injector = layout.create_cell("injector")
x_left, y_bottom, x_right, y_top = RING

for index, bottom in enumerate(ROWS):
    middle_row = index == 1
    row = Mos(injector, "nmos", 20, UNIT_LENGTH, 10, ARRAY_X, bottom)
    if middle_row:
        dummies, active, drains, ties = ((0, 1), (8, 9)), (2, 7), (3, 7), (0, 1, 9, 10)
        sources = (2, 4, 6, 8)
    else:
        dummies, active, drains, ties = ((0, 0), (9, 9)), (1, 8), (2, 4, 6, 8), (0, 10)
        sources = (1, 3, 5, 7, 9)

    gate = bar(injector, row, *active)
    for first, last in dummies:
        dummy = bar(injector, row, first, last)
        if first == 0:
            box(injector, METAL1, row.strip(0)[0], dummy[1], dummy[2], dummy[3])
        else:
            box(injector, METAL1, dummy[0], dummy[1], row.strip(10)[1], dummy[3])
    for strip in ties:
        left, right = row.strip(strip)
        box(injector, METAL1, left, gate[1], right, bottom)

    # Diode drains straight down to their own gate bar
    row.extend(drains, gate[1], bottom)

    # Sources and ties to the vss rail
    row.strip_vias(sources + ties, bottom + 0.3, count=2)
    box(injector, METAL2, x_left + 0.05, bottom + 0.1, x_right - 0.05, bottom + 0.9)
    for x in (x_left, x_right - 1.0):
        vias(injector, VIA1, x + 0.1, bottom + 0.1, x + 0.9, bottom + 0.9)

    # Gate bar to the mirror_mid straps
    for x in STRAPS:
        box(injector, METAL1, x - 0.5, bottom - 1.2, x + 0.5, gate[3])
        stack(injector, x - 0.5, bottom - 1.2, x + 0.5, bottom - 0.7, 1, 3)

    if middle_row:
        # Sink drain up to Metal4
        row.strip_vias([5], bottom + 1.3, count=2)
        left, right = row.strip(5)
        box(injector, METAL2, left - 0.25, bottom + 1.15, right + 1.05, bottom + 1.9)
        vias(injector, VIA2, right + 0.3, bottom + 1.17, right + 0.59, bottom + 1.88)
        riser = (right + 0.2, right + 0.7)
        box(injector, METAL3, riser[0], bottom + 1.15, riser[1], SINK_LINE[1])
        stack(injector, riser[0] - 0.25, SINK_LINE[0], riser[1] + 0.25, SINK_LINE[1], 3, 4)
        sink_x = riser[0] - 0.25

for x in STRAPS:
    box(injector, METAL3, x - 0.5, ROWS[0] - 1.2, x + 0.5, MIRROR_LINE[1])
    stack(injector, x - 0.5, MIRROR_LINE[0], x + 0.5, MIRROR_LINE[1], 2, 3)


# CASCODES
# The input cascode's drains go down to its gate bar, which also feeds the sink cascode.
input_cascode = Mos(injector, "nmos", 5, 2, 5, 385.0, 22.0)
ibias = input_cascode.gate_bar("bottom")
box(injector, METAL1, 383.4, ibias[1], input_cascode.strip(5)[1], ibias[3])
input_cascode.extend([1, 3, 5], ibias[1], input_cascode.bottom)

# Input cascode sources to mirror_mid
input_cascode.strip_vias([0, 2, 4], 22.3, count=2)
box(injector, METAL2, 384.4, 22.1, 395.0, 22.9)
box(injector, METAL2, 384.4, MIRROR_LINE[0], 384.9, 22.9)
box(injector, METAL2, STRAPS[0] - 0.5, MIRROR_LINE[0], 384.9, MIRROR_LINE[1])

# ibias up to its pin
stack(injector, 383.4, 21.45, 384.1, 21.8, 1, 2)
box(injector, METAL2, 383.4, 21.45, 384.1, y_top)


# STEERING PAIR AND DUMMY
# One diffusion line: vdd, dump switch, tail, row switch, row, dummy, row. The sink
# cascode hangs from the tail pad on the same diffusion, so the node that swings at each
# edge has no contact or metal at all.
START = 398.06
pads = [START + k * 0.95 for k in range(4)]  # vdd, tail, row, row
gates = [(pad + 0.75, 0.15) for pad in pads[:2]] + [(pads[2] + 0.75, 0.2)]  # dump, row, dummy

for index, pad in enumerate(pads):
    box(injector, ACTIV, pad, LINE - 0.15, pad + 0.68, LINE + 0.15)
    if index != 1:
        for x in (pad + 0.09, pad + 0.43):
            box(injector, CONT, x, LINE - 0.08, x + 0.16, LINE + 0.08)
        box(injector, METAL1, pad + 0.02, LINE - 0.145, pad + 0.66, LINE + 0.145)
for x, width in gates:
    box(injector, ACTIV, x - 0.07, LINE - width / 2, x + 0.2, LINE + width / 2)

# Sink cascode, 0.5u/2u, with its channel running down from the tail pad
middle = pads[1] + 0.34
box(injector, ACTIV, middle - 0.25, SINK_LINE[0], middle + 0.25, LINE - 0.15)
box(injector, GATPOLY, middle - 0.43, CASCODE_BOTTOM, middle + 0.43, CASCODE_TOP)
for y in (CASCODE_BOTTOM - 0.27, CASCODE_BOTTOM - 0.61):
    box(injector, CONT, middle - 0.08, y, middle + 0.08, y + 0.16)
sink_source = (middle - 0.35, SINK_LINE[0], middle + 0.35, SINK_LINE[1])
stack(injector, *sink_source, 1, 4)
box(injector, METAL4, sink_x, SINK_LINE[0], sink_source[2], SINK_LINE[1])

# Its gate reaches ibias through a poly tab on the input cascode's side
tab = CASCODE_TOP - 1.1
box(injector, GATPOLY, START + 0.2, tab, middle - 0.43, tab + 0.3)
box(injector, CONT, START + 0.27, tab + 0.07, START + 0.43, tab + 0.23)
box(injector, METAL1, input_cascode.strip(5)[0], tab + 0.02, START + 0.48, tab + 0.28)

# Gate contacts: dump and dummy on one pad row for inj_inverted, the row switch higher up
for (x, width), pad_bottom in zip(gates, (0.6, 1.3, 0.6)):
    box(injector, GATPOLY, x, LINE - width / 2 - 0.18, x + 0.13, LINE + pad_bottom + 0.3)
    box(injector, GATPOLY, x - 0.085, LINE + pad_bottom, x + 0.215, LINE + pad_bottom + 0.3)
    box(injector, CONT, x - 0.015, LINE + pad_bottom + 0.07, x + 0.145, LINE + pad_bottom + 0.23)

dump_gate, row_gate = gates[0][0], gates[1][0]
box(injector, METAL1, dump_gate - 0.065, LINE + 0.62, pads[3] + 1.62, LINE + 0.88)
inverted_x = pads[3] + 0.9
stack(injector, inverted_x, LINE + 0.6, inverted_x + 0.72, LINE + 0.9, 1, 2)
buffered_x = row_gate + 0.065 - 0.36
stack(injector, buffered_x, LINE + 1.3, buffered_x + 0.72, LINE + 1.6, 1, 2)

# Dump pad to vdd
box(injector, METAL1, pads[0] - 0.3, LINE - 0.145, pads[0] + 0.66, LINE + 0.145)
stack(injector, pads[0] - 0.3, LINE - 0.15, pads[0] + 0.66, LINE + 0.15, 1, 2)
VDD_LINE = (35.0, 35.4)
box(injector, METAL2, pads[0] - 0.3, LINE - 0.15, pads[0] + 0.66, VDD_LINE[1])

# Row pads to the row pin
# The row leaves downwards, away from the gate drive lines above the steering pair.
ROW_LINE = (22.1, 22.6)  # Metal3
box(injector, METAL1, pads[2] + 0.02, LINE - 0.145, pads[3] + 0.66, LINE + 0.145)
stack(injector, pads[2] + 0.05, LINE - 0.15, pads[3] + 0.63, LINE + 0.15, 1, 3)
box(injector, METAL3, pads[2] + 0.05, ROW_LINE[0], pads[3] + 0.63, LINE + 0.15)
box(injector, METAL3, pads[2] + 0.05, ROW_LINE[0], x_right, ROW_LINE[1])


# STEERING DRIVE
# Two inverters, NMOS below and PMOS above on one gate line each, in their own well.
DRIVE_N = 27.0
DRIVE_P = 30.0
GATE_PAD = 28.3
INVERTED_LINE = (25.7, 26.0)  # Metal3
BUFFERED_LINE = (25.0, 25.3)  # Metal3
stages = {"invert": 405.0, "buffer": 407.5}

box(injector, NWELL, 403.8, 28.8, 411.0, 34.6)
well_tie = pcell("ntap1", w="6u", l="1u")
place(injector, well_tie, 404.5, 33.0)

for x in stages.values():
    nmos = Mos(injector, "nmos", 0.5, 0.13, 1, x, DRIVE_N)
    Mos(injector, "pmos", 1, 0.13, 1, x, DRIVE_P)
    second_contact(injector, nmos, 0, "left")
    second_contact(injector, nmos, 1, "right")

    box(injector, GATPOLY, x + 0.34, DRIVE_N + 0.68, x + 0.47, DRIVE_P - 0.18)
    box(injector, GATPOLY, x + 0.05, GATE_PAD, x + 0.47, GATE_PAD + 0.3)
    box(injector, CONT, x + 0.12, GATE_PAD + 0.07, x + 0.28, GATE_PAD + 0.23)
    box(injector, METAL1, x + 0.07, GATE_PAD + 0.02, x + 0.33, GATE_PAD + 0.28)

    # Output column, sources to the rails
    box(injector, METAL1, x + 0.58, DRIVE_N + 0.5, x + 0.74, DRIVE_P)
    box(injector, METAL1, x - 0.32, 26.4, x + 0.23, DRIVE_N + 0.38)
    box(injector, METAL1, x + 0.07, DRIVE_P + 1.0, x + 0.23, 33.2)
    stack(injector, x + 0.58, 27.7, x + 1.3, 28.0, 1, 2)

box(injector, METAL1, stages["invert"] - 0.32, 26.4, x_right - 0.1, 26.7)  # vss

invert, buffer = stages["invert"], stages["buffer"]
box(injector, METAL1, invert + 0.58, GATE_PAD + 0.02, buffer + 0.33, GATE_PAD + 0.28)

# inj_inverted from the inverter to the dump and dummy gates
box(injector, METAL2, invert + 0.58, INVERTED_LINE[0], invert + 1.3, 28.0)
stack(injector, invert + 0.58, INVERTED_LINE[0], invert + 1.3, INVERTED_LINE[1], 2, 3)
box(injector, METAL2, inverted_x, LINE + 0.6, inverted_x + 0.72, INVERTED_LINE[1])
stack(injector, inverted_x, INVERTED_LINE[0], inverted_x + 0.72, INVERTED_LINE[1], 2, 3)
box(injector, METAL3, inverted_x, INVERTED_LINE[0], invert + 1.3, INVERTED_LINE[1])

# inj_buffered from the buffer to the row switch gate
box(injector, METAL2, buffer + 0.58, BUFFERED_LINE[0], buffer + 1.3, 28.0)
stack(injector, buffer + 0.58, BUFFERED_LINE[0], buffer + 1.3, BUFFERED_LINE[1], 2, 3)
stack(injector, buffered_x, BUFFERED_LINE[0], buffered_x + 0.72, BUFFERED_LINE[1], 2, 3)
box(injector, METAL3, buffered_x, BUFFERED_LINE[0], buffer + 1.3, BUFFERED_LINE[1])

# inj from the top edge
box(injector, METAL1, invert - 0.65, GATE_PAD, invert + 0.33, GATE_PAD + 0.3)
stack(injector, invert - 0.65, GATE_PAD, invert + 0.07, GATE_PAD + 0.3, 1, 2)
box(injector, METAL2, invert - 0.65, GATE_PAD, invert + 0.07, y_top)

# inj reaches only gates, so an antenna diode sits beside its line, with its well tie
# strapped to the drive's
diode, tie = antenna_pdiode(injector, 399.9, 33.2)
box(injector, METAL1, tie[2] - 0.1, 33.2, 404.7, 33.9)
pad = (diode[0] - 0.1, diode[1] - 0.1, diode[2] + 0.1, diode[3] + 0.1)
box(injector, METAL1, *pad)
middle = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
for x in (middle[0] - 0.3, middle[0] + 0.11):
    box(injector, VIA1, x, middle[1] - 0.095, x + 0.19, middle[1] + 0.095)
box(injector, METAL2, pad[0], pad[1], invert - 0.5, pad[3])

# vdd: well tie to the top edge, and the dump pad's line
stack(injector, 409.0, 33.1, 409.7, 33.9, 1, 2)
box(injector, METAL2, 409.0, 33.1, 409.7, y_top)
stack(injector, pads[0] - 0.3, VDD_LINE[0], pads[0] + 0.66, VDD_LINE[1], 2, 3)
stack(injector, 409.0, VDD_LINE[0], 409.7, VDD_LINE[1], 2, 3)
box(injector, METAL3, pads[0] - 0.3, VDD_LINE[0], 409.7, VDD_LINE[1])


# TIES AND PINS
tap_ring(injector, "ptap1", *RING, 0.5)
pin(injector, "row", "metal3", x_right - 1.0, ROW_LINE[0], x_right, ROW_LINE[1])
pin(injector, "vss", "metal2", x_left + 0.05, ROWS[0] + 0.1, x_left + 1.0, ROWS[0] + 0.9)
pin(injector, "ibias", "metal2", 383.4, y_top - 0.5, 384.1, y_top)
pin(injector, "inj", "metal2", invert - 0.65, y_top - 0.5, invert + 0.07, y_top)
pin(injector, "vdd", "metal2", 409.0, y_top - 0.5, 409.7, y_top)

write(OUTPUT)
