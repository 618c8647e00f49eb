import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, TOPVIA1,  # noqa: E402
                  VIA1, VIA2, VIA3, VIA4, Mos, antenna_pdiode, box, layout, pcell, pin, place, tap_ring, vias,
                  write)

OUTPUT = "build/layout/ota.gds"

TAIL_Y = 6.5
PAIR_Y = 20.5
LOAD_Y = 40.0
DRIVE_Y = 54.0
RHIGH_Y = 74.0

ota = layout.create_cell("ota")


# HELPERS

def pads(mos, groups, side):
    # Poly pad over each run of fingers, one contact per finger. Returns the y span of the Metal1 over them.
    y1 = mos.top + 0.18 if side == "top" else mos.bottom - 0.52
    for group in groups:
        first = sum(mos.gate(group[0])) / 2
        last = sum(mos.gate(group[-1])) / 2
        box(ota, GATPOLY, min(mos.gate(group[0])[0], first - 0.15), y1,
            max(mos.gate(group[-1])[1], last + 0.15), y1 + 0.34)
        for finger in group:
            middle = sum(mos.gate(finger)) / 2
            box(ota, CONT, middle - 0.08, y1 + 0.09, middle + 0.08, y1 + 0.25)
    return y1 + 0.04, y1 + 0.30


def runs(fingers):
    groups = []
    for finger in fingers:
        if groups and groups[-1][-1] == finger - 1:
            groups[-1].append(finger)
        else:
            groups.append([finger])
    return groups


def gate_line(mos, fingers, side):
    # Pads on the listed fingers and one Metal1 bar from the first to the last
    y1, y2 = pads(mos, runs(fingers), side)
    box(ota, METAL1, sum(mos.gate(fingers[0])) / 2 - 0.13, y1, sum(mos.gate(fingers[-1])) / 2 + 0.13, y2)
    return y1, y2


def dummy(mos, finger, strip, side):
    # The end finger's gate is joined to its outer strip, so gate, drain and source are one net and LVS drops it.
    y1, y2 = pads(mos, [[finger]], side)
    left, right = mos.strip(strip)
    middle = sum(mos.gate(finger)) / 2
    box(ota, METAL1, min(left, middle - 0.13), y1, max(right, middle + 0.13), y2)
    if side == "top":
        box(ota, METAL1, left, mos.top, right, y2)
    else:
        box(ota, METAL1, left, y1, right, mos.bottom)


def track(mos, strips, middle, x1=None, x2=None):
    # Metal2 track along the device, with two Via1 cuts on each listed strip
    mos.strip_vias(strips, middle - 0.205, count=2)
    left = mos.strip(min(strips))[0] - 0.1 if x1 is None else x1
    right = mos.strip(max(strips))[1] + 0.1 if x2 is None else x2
    box(ota, METAL2, left, middle - 0.5, right, middle + 0.5)


def land(layer, x, y, width=1.0, height=1.0):
    vias(ota, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def column(x, y1, y2, width=1.0):
    # Metal3 riser with a Metal2 pad and four Via2 cuts at each end
    box(ota, METAL3, x - width / 2, y1 - 0.5, x + width / 2, y2 + 0.5)
    for y in (y1, y2):
        box(ota, METAL2, x - width / 2, y - 0.5, x + width / 2, y + 0.5)
        land(VIA2, x, y, width)


def gate_tap(x, bar):
    # Two Via1 cuts on a 0.26 um gate bar
    box(ota, VIA1, x - 0.305, bar[0] + 0.035, x - 0.115, bar[1] - 0.035)
    box(ota, VIA1, x + 0.115, bar[0] + 0.035, x + 0.305, bar[1] - 0.035)
    box(ota, METAL1, x - 0.4, bar[0], x + 0.4, bar[1])


def head_pad(x1, x2, y1, y2):
    # Resistor head widened on Metal1, with two Via1 cuts at its left end and Metal2 over it
    box(ota, METAL1, x1, y1, x2, y2)
    middle = (y1 + y2) / 2
    for x in (x1 + 0.1, x1 + 0.51):
        box(ota, VIA1, x, middle - 0.095, x + 0.19, middle + 0.095)
    box(ota, METAL2, x1, y1 - 0.1, x2, y2 + 0.1)


METALS = [METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
CUTS = [VIA2, VIA3, VIA4, TOPVIA1]


def stack(x1, y1, x2, y2, bottom, top):
    # Every metal from bottom to top over one rectangle, with a cut array between each pair
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last + 1):
        box(ota, METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        if CUTS[level] == TOPVIA1:
            vias(ota, TOPVIA1, x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5, size=0.42, space=0.42)
        else:
            vias(ota, CUTS[level], x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


def interleaved(pattern, side):
    # Two-finger units after a dummy finger; the unit's drain strip sits between its fingers
    fingers = [f for i, unit in enumerate(pattern) if unit == side for f in (1 + 2 * i, 2 + 2 * i)]
    drains = [2 + 2 * i for i, unit in enumerate(pattern) if unit == side]
    return fingers, drains


# TAIL AND SINK
# The tail's 38 fingers and the sink's 10 are one 48-finger device on one gate line, with
# the bias diode at its left end.
diode = Mos(ota, "nmos", 16, 2, 2, 8.0, TAIL_Y)
tail_sink = Mos(ota, "nmos", 480, 2, 48, 16.0, TAIL_Y)

track(tail_sink, list(range(0, 49, 2)), TAIL_Y + 1.5, x1=diode.x)  # vss
diode.strip_vias([0, 2], TAIL_Y + 1.3, count=2)
track(tail_sink, list(range(1, 38, 2)), TAIL_Y + 8.5)  # tail
track(tail_sink, list(range(39, 48, 2)), TAIL_Y + 8.5)  # out
bias_bar = tail_sink.gate_bar("top")[1::2]
ibias_bar = diode.gate_bar("top")[1::2]
diode.extend([1], diode.top, ibias_bar[1])

for x in (10.5, 24.0, 44.0, 64.0, 84.0, 104.0, 124.0):
    box(ota, METAL2, x - 0.5, 3.0, x + 0.5, TAIL_Y + 1.5)


# INPUT PAIR
# ABBA in two-finger units, A on inm and B on inp, with a dummy finger at each end.
pair = Mos(ota, "nmos", 820, 0.25, 82, 22.0, PAIR_Y)
pair_pattern = "ABBA" * 10
inm_fingers, mirror_drains = interleaved(pair_pattern, "A")
inp_fingers, stage1_drains = interleaved(pair_pattern, "B")

inm_bar = gate_line(pair, inm_fingers, "bottom")
inp_bar = gate_line(pair, inp_fingers, "top")
dummy(pair, 0, 0, "top")
dummy(pair, 81, 82, "top")

track(pair, [0, *range(1, 82, 2), 82], PAIR_Y + 1.5)  # tail
track(pair, mirror_drains, PAIR_Y + 5.0)
track(pair, stage1_drains, PAIR_Y + 8.5)

# inm leaves to the left edge on the shortest path
box(ota, METAL1, 20.5, inm_bar[0], pair.x + 1.0, inm_bar[1])
gate_tap(20.9, inm_bar)
box(ota, METAL2, 0.0, 19.9, 21.3, 20.4)

inp_x = sum(pair.gate(inp_fingers[0])) / 2 + 0.2
gate_tap(inp_x, inp_bar)
box(ota, METAL2, inp_x - 0.45, inp_bar[0] - 0.05, inp_x + 0.45, 31.8)
box(ota, METAL2, 0.0, 31.3, inp_x + 0.45, 31.8)

for x in (28.0, 41.0, 54.0, 67.0):
    column(x, TAIL_Y + 8.5, PAIR_Y + 1.5)

# Substrate ties and the vss rail
tap_ring(ota, "ptap1", 3.5, 3.0, 134.5, 34.5, 2.0)
vias(ota, VIA1, 5.0, 3.1, 133.0, 3.9)
box(ota, METAL2, 0.0, 3.0, 134.5, 4.0)


# LOADS AND DRIVE
# The loads are interleaved like the pair, with dummy fingers on vdd.
loads = Mos(ota, "pmos", 420, 2, 42, 16.0, LOAD_Y)
drive = Mos(ota, "pmos", 320, 2, 32, 54.0, DRIVE_Y)
load_pattern = "ABBA" * 5
_, load_mirror = interleaved(load_pattern, "A")
_, load_stage1 = interleaved(load_pattern, "B")

mirror_bar = gate_line(loads, list(range(1, 41)), "bottom")
dummy(loads, 0, 0, "top")
dummy(loads, 41, 42, "top")
track(loads, load_mirror, LOAD_Y + 1.5, x2=153.0)
track(loads, load_stage1, LOAD_Y + 5.0, x2=149.5)
track(loads, [0, *range(1, 42, 2), 42], LOAD_Y + 8.5)  # vdd

# Mirror gate to its drains
for x in (30.0, 50.0, 70.0, 90.0, 110.0):
    gate_tap(x, mirror_bar)
    box(ota, METAL2, x - 0.45, mirror_bar[0] - 0.05, x + 0.45, LOAD_Y + 1.5)

# Pair drains up to the loads
for x in (25.0, 38.0, 51.0, 64.0):
    column(x, PAIR_Y + 5.0, LOAD_Y + 1.5)
for x in (31.5, 44.5, 57.5, 70.5):
    column(x, PAIR_Y + 8.5, LOAD_Y + 5.0)

drive_bar = drive.gate_bar("bottom")[1::2]
track(drive, list(range(1, 32, 2)), DRIVE_Y + 1.5)  # out
track(drive, list(range(0, 33, 2)), DRIVE_Y + 8.5)  # vdd

# stage1 to the drive gate
for x in (88.0, 96.0, 104.0, 112.0):
    column(x, LOAD_Y + 5.0, DRIVE_Y - 0.35)
    gate_tap(x, drive_bar)

# out down to the sink
for x in (118.0, 122.0, 126.0):
    column(x, TAIL_Y + 8.5, DRIVE_Y + 1.5)

# Well, ties and the vdd rail
box(ota, NWELL, 12.0, 36.0, 136.0, 69.0)
tap_ring(ota, "ntap1", 12.6, 36.6, 135.4, 68.4, 2.0)
vias(ota, VIA1, 14.0, 67.5, 134.0, 68.3)
box(ota, METAL2, 0.0, 67.4, 146.0, 68.4)
for x in (20.0, 30.0, 40.0, 50.0):
    box(ota, METAL2, x - 0.5, LOAD_Y + 8.5, x + 0.5, 68.0)
for x in (60.0, 80.0, 100.0, 120.0):
    box(ota, METAL2, x - 0.5, DRIVE_Y + 8.5, x + 0.5, 68.0)


# BLEED RESISTORS
# Each bleed is two 15 um halves in series, placed A B B A on the substrate, so both
# ends of each bleed come out at the top. The halves join at the bottom.
BLEED_Y = 47.0
bleed_x = {"a1": 140.0, "b1": 143.5, "b2": 147.0, "a2": 150.5}
top_head = (BLEED_Y + 15.13, BLEED_Y + 15.43)
bottom_head = (BLEED_Y - 0.43, BLEED_Y - 0.13)

for x in bleed_x.values():
    place(ota, pcell("rppd", w="2u", l="15u"), x, BLEED_Y)
    for via_x in (x + 0.5, x + 1.3):
        box(ota, VIA1, via_x, top_head[0] + 0.055, via_x + 0.19, top_head[1] - 0.055)
    box(ota, METAL2, x + 0.3, top_head[0] - 0.2, x + 1.7, top_head[1] + 0.2)

box(ota, METAL1, bleed_x["b1"] + 0.02, bottom_head[0], bleed_x["b2"] + 1.98, bottom_head[1])
for name in ("a1", "a2"):
    for via_x in (bleed_x[name] + 0.5, bleed_x[name] + 1.3):
        box(ota, VIA1, via_x, bottom_head[0] + 0.055, via_x + 0.19, bottom_head[1] - 0.055)
box(ota, METAL2, bleed_x["a1"] + 0.3, bottom_head[0] - 0.2, bleed_x["a2"] + 1.7, bottom_head[1] + 0.2)

for name in ("a1", "b1"):
    box(ota, METAL2, bleed_x[name] + 0.3, top_head[0], bleed_x[name] + 1.7, 68.4)
column(bleed_x["b2"] + 1.0, LOAD_Y + 5.0, sum(top_head) / 2)
column(bleed_x["a2"] + 1.0, LOAD_Y + 1.5, sum(top_head) / 2)


# TAIL FILTER
# The 680 um rhigh is ten 68 um pieces in series, with both ends at the left.
RHIGH_X = 80.0
RHIGH_PITCH = 1.6
for k in range(10):
    place(ota, pcell("rhigh", w="0.5u", l="68u"), RHIGH_X, RHIGH_Y + k * RHIGH_PITCH, rotation=1)
left_head = (RHIGH_X - 68.41, RHIGH_X - 68.15)
right_head = (RHIGH_X + 0.15, RHIGH_X + 0.41)
for k in range(9):
    head = right_head if k % 2 == 0 else left_head
    y = RHIGH_Y + k * RHIGH_PITCH
    box(ota, METAL1, head[0], y + 0.02, head[1], y + RHIGH_PITCH + 0.48)
last = RHIGH_Y + 9 * RHIGH_PITCH
head_pad(left_head[0] - 1.3, left_head[1], RHIGH_Y + 0.02, RHIGH_Y + 0.48)
head_pad(left_head[0] - 1.3, left_head[1], last + 0.02, last + 0.48)

# ibias from the diode to the filter and the pin
gate_tap(9.9, ibias_bar)
box(ota, METAL2, 4.5, 14.55, 11.0, 15.25)
column(5.0, 14.9, RHIGH_Y + 0.25)
box(ota, METAL2, 4.5, RHIGH_Y - 0.1, left_head[1], RHIGH_Y + 0.6)
box(ota, METAL2, 0.0, 10.5, 5.5, 11.2)
land(VIA2, 5.0, 10.85, height=0.7)
box(ota, METAL3, 4.5, 10.3, 5.5, 15.4)

# bias_filtered from the tail gate line to the filter and its MIM
gate_tap(17.8, bias_bar)
column(17.8, bias_bar[0] + 0.13, last + 0.25)
box(ota, METAL2, left_head[0] - 1.3, last - 0.1, 18.3, last + 0.6)
box(ota, METAL3, 17.3, last, 18.3, 90.0)

place(ota, pcell("cmim", w="70u", l="70u"), 12.0, 94.0)
stack(14.0, 89.5, 18.5, 92.6, METAL3, TOPMETAL1)
box(ota, TOPMETAL1, 14.0, 89.5, 18.5, 94.5)

# Bottom plate to vss down the left edge
box(ota, METAL5, 1.0, 100.0, 11.6, 104.0)
stack(1.0, 100.0, 2.5, 104.0, METAL3, METAL5)
box(ota, METAL3, 1.0, 3.0, 2.5, 104.0)
land(VIA2, 1.75, 3.5, width=1.5)


# FAST-START SWITCH
# Left of the filter's ends, with its own substrate tie, because the tail's ring is 40 um away (LU.b).
switch = Mos(ota, "nmos", 0.7, 0.13, 1, 7.0, 77.0)
switch.strip_vias([0, 1], 77.145, count=2)
switch_gate = switch.gate_bar("top")
box(ota, METAL1, 5.6, switch_gate[1], switch_gate[2], switch_gate[3])
gate_tap(6.0, switch_gate[1::2])
box(ota, METAL2, 0.0, 77.8, 6.45, 78.3)  # start
box(ota, METAL2, 6.95, RHIGH_Y - 0.1, 7.3, 77.75)  # ibias
box(ota, METAL2, 7.53, 77.0, 7.95, last + 0.6)  # bias_filtered
box(ota, METAL2, 7.53, last - 0.1, left_head[0] - 1.2, last + 0.6)

# start reaches only the switch's gate, so an antenna diode sits above its line, with its
# well tie on a Metal3 riser from the vdd rail
diode, tie = antenna_pdiode(ota, 3.3, 78.75)
box(ota, METAL1, diode[0] - 0.1, 77.7, diode[2] + 0.1, diode[3])
for x in (3.385, 3.795):
    box(ota, VIA1, x, 77.955, x + 0.19, 78.145)
land(VIA1, (tie[0] + tie[2]) / 2, (tie[1] + tie[3]) / 2, width=0.84, height=0.94)
box(ota, METAL2, tie[0], tie[1], 6.8, tie[3])
box(ota, METAL3, 6.0, 67.4, 6.8, tie[3])
land(VIA2, 6.4, (tie[1] + tie[3]) / 2, width=0.8, height=0.94)
land(VIA2, 6.4, 67.9, width=0.8)

place(ota, pcell("ptap1", w="1u", l="1u"), 1.25, 79.0)
land(VIA1, 1.75, 79.5)
box(ota, METAL2, 1.0, 78.9, 2.5, 80.1)
land(VIA2, 1.75, 79.5)


# COMPENSATION
# Nulling resistor just above the drive, its lower end on the drive gate line and its
# upper end stacked up to the MIM's top plate.
NULL_X = 82.0
NULL_Y = 72.0
place(ota, pcell("rppd", w="2u", l="3u"), NULL_X, NULL_Y)
head_pad(NULL_X + 0.3, NULL_X + 1.7, NULL_Y - 0.43, NULL_Y - 0.13)
column(NULL_X + 1.0, DRIVE_Y - 0.35, NULL_Y - 0.28)
gate_tap(NULL_X + 1.0, drive_bar)
head_pad(NULL_X + 0.3, NULL_X + 1.7, NULL_Y + 3.13, NULL_Y + 3.43)

place(ota, pcell("cmim", w="48u", l="48u"), 88.0, 78.0)
box(ota, METAL2, NULL_X - 0.2, NULL_Y + 3.0, NULL_X + 2.2, 79.6)
stack(NULL_X - 0.2, 76.4, NULL_X + 2.2, 79.6, METAL2, TOPMETAL1)
box(ota, TOPMETAL1, NULL_X - 0.2, 76.4, 90.0, 79.6)

# out up to the bottom plate and along to the pin
box(ota, METAL3, 125.5, DRIVE_Y + 1.5, 126.5, 76.5)
box(ota, METAL5, 124.0, 74.5, 129.0, 77.6)
stack(124.0, 74.5, 129.0, 76.5, METAL3, METAL5)
box(ota, METAL4, 0.0, 70.0, 126.6, 71.5)
vias(ota, VIA3, 125.5, 70.1, 126.5, 71.4)


# PINS
pin(ota, "vss", "metal2", 0.0, 3.0, 1.0, 4.0)
pin(ota, "ibias", "metal2", 0.0, 10.5, 1.0, 11.2)
pin(ota, "inm", "metal2", 0.0, 19.9, 1.0, 20.4)
pin(ota, "inp", "metal2", 0.0, 31.3, 1.0, 31.8)
pin(ota, "vdd", "metal2", 0.0, 67.4, 1.0, 68.4)
pin(ota, "out", "metal4", 0.0, 70.0, 1.0, 71.5)
pin(ota, "start", "metal2", 0.0, 77.8, 1.0, 78.3)

write(OUTPUT)
