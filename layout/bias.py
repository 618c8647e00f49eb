import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3,  # noqa: E402
                  VIA4, Mos, antenna_pdiode, box, layout, pcell, pin, place, tap_ring, vias, write)

OUTPUT = "build/layout/bias.gds"

WIDTH = 229.0
CASCODE_Y = 33.0
SOURCE_Y = 38.0
NMOS_Y = 18.0
HEAD_Y = 47.0  # resistor heads, the field hangs below
SWITCH_Y = 48.6
VBP_ROW_Y = 74.0
VCM_ROW_Y = 120.4

# Metal4 lines between the devices and the resistor field, one net each. start runs beside
# the vdd bus and away from iref, because its edge on iref kicks the vcm leg's current.
LINES = {"cm_diode": 52.0, "iref": 53.4, "vbc": 54.8, "ref_top": 56.2, "nbias_top": 57.6, "cm_top": 59.0,
         "vbc_top": 60.4, "cm_raw": 61.8, "vbc_raw": 63.2, "start": 64.6}
VDD_BUS = (66.0, 68.0)
VSS_BUS = (1.0, 3.0)

bias = layout.create_cell("bias")
spans = {}


# HELPERS

def land(layer, x, y, width=1.0, height=1.0):
    vias(bias, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def riser(net, x1, x2, y):
    # Metal3 from y up to the net's Metal4 line, with a Via2 land at the bottom and a Via3 land at the line
    top = LINES[net] if net in LINES else sum(VDD_BUS) / 2
    box(bias, METAL3, x1, min(y, top) - 0.5, x2, max(y, top) + 0.5)
    box(bias, METAL2, x1, y - 0.5, x2, y + 0.5)
    vias(bias, VIA2, x1, y - 0.5, x2, y + 0.5)
    vias(bias, VIA3, x1, top - 0.5, x2, top + 0.5)
    low, high = spans.get(net, (x1, x2))
    spans[net] = (min(low, x1), max(high, x2))


def gate_tap(x, bar):
    # Two Via1 cuts on a 0.26 um gate bar
    box(bias, VIA1, x - 0.305, bar[1] + 0.035, x - 0.115, bar[3] - 0.035)
    box(bias, VIA1, x + 0.115, bar[1] + 0.035, x + 0.305, bar[3] - 0.035)
    box(bias, METAL1, x - 0.4, bar[1], x + 0.4, bar[3])
    box(bias, METAL2, x - 0.45, bar[1] - 0.05, x + 0.45, bar[3] + 0.05)


def track(mos, strips, middle, x1=None, x2=None):
    # Metal2 track 0.45 um wide along the device, one Via1 cut on each listed strip
    mos.strip_vias(strips, middle)
    left = mos.strip(min(strips))[0] - 0.1 if x1 is None else x1
    right = mos.strip(max(strips))[1] + 0.1 if x2 is None else x2
    box(bias, METAL2, left, middle - 0.225, right, middle + 0.225)


METALS = [METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
CUTS = [VIA2, VIA3, VIA4, TOPVIA1]


def stack(x1, y1, x2, y2, bottom, top):
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last + 1):
        box(bias, METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        if CUTS[level] == TOPVIA1:
            vias(bias, TOPVIA1, x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5, size=0.42, space=0.42)
        else:
            vias(bias, CUTS[level], x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


def resistor(kind, length, bends, left):
    # Stripes hang down from HEAD_Y with both heads on top. Returns the Metal1 of the two heads, left first.
    stripes = bends + 1
    width = stripes * 1.18 - 0.18
    device = pcell(kind, w="1u", l=f"{length}u", b=bends)
    place(bias, device, left + width, HEAD_Y, rotation=2)
    heads = []
    for shape in device.shapes(layout.layer(*METAL1)).each():
        b = shape.dbox
        heads.append((left + width - b.right, HEAD_Y - b.top, left + width - b.left, HEAD_Y - b.bottom))
    heads.sort()
    assert len(heads) == 2, "unexpected resistor geometry"
    return heads


def head_pad(head, low=45.4):
    # Two Via1 cuts on the head, Metal2 down to a Via2 land just below it
    x1, y1, x2, y2 = head
    middle = (y1 + y2) / 2
    for x in (x1 + 0.1, x1 + 0.6):
        box(bias, VIA1, x, middle - 0.095, x + 0.19, middle + 0.095)
    box(bias, METAL2, x1, low, x2, 47.7)
    return x1, x2


# REFERENCE LEG
# The reference PMOS and its cascode are drawn like the row mirror's output leg in the core:
# the same PCell orientation, 3.3 um fingers under a 2.1 um cascode, and the same tracks.
cascode = Mos(bias, "pmos", 42, 0.5, 20, 8.0, CASCODE_Y)
reference = Mos(bias, "pmos", 66, 2, 20, 8.0, SOURCE_Y)
nbias_mos = Mos(bias, "pmos", 26.4, 2, 8, 60.0, SOURCE_Y)
cm_mos = Mos(bias, "pmos", 33, 2, 10, 84.0, SOURCE_Y)
vbc_diode = Mos(bias, "pmos", 16.8, 0.5, 8, 112.0, CASCODE_Y)
odd20, even20 = range(1, 21, 2), range(0, 21, 2)

# iref on the cascode's drains, ref_mid between cascode and reference
track(cascode, odd20, CASCODE_Y + 0.5, x2=28.0)
cascode.strip_vias(even20, CASCODE_Y + 1.55)
reference.strip_vias(odd20, SOURCE_Y + 0.75)
box(bias, METAL2, 8.0, CASCODE_Y + 1.3, cascode.right + 0.1, SOURCE_Y + 1.0)
box(bias, METAL2, 8.0, SOURCE_Y + 0.5, reference.right, SOURCE_Y + 1.0)
track(reference, even20, SOURCE_Y + 2.55)  # ref_top

# Drains on the lower track, sources on the upper one
for mos, fingers in ((nbias_mos, 8), (cm_mos, 10)):
    track(mos, range(1, fingers + 1, 2), SOURCE_Y + 0.75)
    track(mos, range(0, fingers + 1, 2), SOURCE_Y + 2.55)
track(vbc_diode, range(1, 9, 2), CASCODE_Y + 0.5)
track(vbc_diode, range(0, 9, 2), CASCODE_Y + 1.55)

# One iref gate line over the reference, nbias and cm PMOS
iref_bar = reference.gate_bar("top")
nbias_mos.gate_bar("top")
cm_bar = cm_mos.gate_bar("top")
box(bias, METAL1, iref_bar[0], iref_bar[1], cm_bar[2], iref_bar[3])
gate_tap(27.5, iref_bar)
riser("iref", 27.0, 28.0, CASCODE_Y + 0.5)
vias(bias, VIA2, 27.05, iref_bar[1] - 0.05, 27.95, iref_bar[3] + 0.05)

# vbc from the cascode's gate line out to the left
vbc_bar = cascode.gate_bar("bottom")
box(bias, METAL1, 6.2, vbc_bar[1], vbc_bar[0] + 0.1, vbc_bar[3])
gate_tap(6.6, vbc_bar)
riser("vbc", 6.1, 7.1, 32.5)

# The vbc diode's gate joins its drains
diode_bar = vbc_diode.gate_bar("bottom")
gate_tap(117.5, diode_bar)
box(bias, METAL2, 117.05, diode_bar[1] - 0.05, 117.95, CASCODE_Y + 0.725)

riser("ref_top", 49.5, 50.5, SOURCE_Y + 2.55)
riser("nbias_top", 76.5, 77.5, SOURCE_Y + 2.55)
riser("cm_top", 103.5, 104.5, SOURCE_Y + 2.55)
riser("cm_raw", 87.5, 88.5, SOURCE_Y + 0.75)
riser("vbc_top", 115.5, 116.5, CASCODE_Y + 1.8)
riser("vbc_raw", 112.5, 113.5, 24.25)
box(bias, METAL2, 112.5, CASCODE_Y, 113.5, CASCODE_Y + 0.725)
vias(bias, VIA2, 112.5, CASCODE_Y, 113.5, CASCODE_Y + 0.725)

# Well, ties and vdd
box(bias, NWELL, 4.0, 29.0, 124.6, 46.0)
tap_ring(bias, "ntap1", 4.6, 29.6, 124.0, 45.4, 2.0)
vias(bias, VIA1, 121.0, 44.5, 122.0, 45.3)
riser("vdd", 121.0, 122.0, 44.9)


# NMOS
nbias_diode = Mos(bias, "nmos", 4, 4, 1, 62.0, NMOS_Y)
vbc_sink = Mos(bias, "nmos", 4, 4, 1, 70.0, NMOS_Y)
cm_diode = Mos(bias, "nmos", 1, 2, 1, 80.0, NMOS_Y)

# vss on the left strips, to the ring
for mos in (nbias_diode, vbc_sink, cm_diode):
    mos.strip_vias([0], NMOS_Y + 0.5, count=2)
box(bias, METAL2, 58.0, NMOS_Y + 0.2, cm_diode.strip(0)[1] + 0.1, NMOS_Y + 1.2)
vias(bias, VIA1, 58.1, NMOS_Y + 0.2, 58.9, NMOS_Y + 1.2)

# nbias: both gates and the diode's drain, up to the nbias PMOS drains
nbias_bar = nbias_diode.gate_bar("top")
vbc_sink.gate_bar("top")
box(bias, METAL1, nbias_bar[0], nbias_bar[1], sum(vbc_sink.gate(0)) / 2 + 0.13, nbias_bar[3])
nbias_diode.extend([1], nbias_diode.top, nbias_bar[3])
box(bias, METAL1, nbias_bar[0], nbias_bar[1], nbias_diode.strip(1)[1], nbias_bar[3])
gate_tap(68.0, nbias_bar)
box(bias, METAL3, 67.5, 22.5, 68.5, SOURCE_Y + 1.25)
box(bias, METAL2, 67.5, nbias_bar[1] - 0.05, 68.5, 23.5)
vias(bias, VIA2, 67.5, 22.5, 68.5, 23.5)
vias(bias, VIA2, 67.5, SOURCE_Y + 0.25, 68.5, SOURCE_Y + 1.25)
box(bias, METAL2, 67.5, SOURCE_Y + 0.25, 68.5, SOURCE_Y + 1.25)

# vbc_raw from the sink's drain along to the vbc diode's riser
vbc_sink.strip_vias([1], NMOS_Y + 2.6, count=2)
box(bias, METAL2, vbc_sink.strip(1)[0] - 0.15, NMOS_Y + 2.4, vbc_sink.strip(1)[1] + 0.15, 24.5)
box(bias, METAL2, vbc_sink.strip(1)[0] - 0.15, 24.0, 113.5, 24.5)

# cm_diode: gate joined to its drain
cm_bar = cm_diode.gate_bar("top")
box(bias, METAL1, cm_bar[0], cm_bar[1], cm_diode.strip(1)[1], cm_bar[3])
cm_diode.extend([1], cm_diode.top, cm_bar[3])
gate_tap(81.9, cm_bar)
box(bias, METAL2, 81.4, cm_bar[1] - 0.05, 82.4, 21.0)
riser("cm_diode", 81.4, 82.4, 20.5)

# Substrate ring, down to the vss bus
tap_ring(bias, "ptap1", 58.0, 12.0, 86.0, 27.0, 1.0)
vias(bias, VIA1, 70.0, 12.1, 72.0, 12.9)
box(bias, METAL2, 70.0, VSS_BUS[0], 72.0, 13.0)
vias(bias, VIA2, 70.0, VSS_BUS[0] + 0.1, 72.0, VSS_BUS[1] - 0.1)


# RESISTOR FIELD
# Every resistor is bent with both heads on top, on the substrate, 1 um wide so that each
# head's contact bar is as long as two contacts.
FIELD = [
    ("rppd", 16.475, 3, 130.0, "vdd", "ref_top"),
    ("rppd", 42.61, 3, 137.0, "vdd", "nbias_top"),
    ("rppd", 33.9, 3, 144.0, "vdd", "cm_top"),
    ("rppd", 42.41, 7, 151.0, "vdd", "vbc_top"),
    ("rppd", 36.425, 3, 163.0, "cm_raw", "cm_diode"),
    ("rhigh", 43.64, 17, 170.0, "vbc_raw", "vbc"),
    ("rhigh", 9.19, 3, 194.0, "cm_raw", "vcm"),
    ("rhigh", 43.58, 17, 201.0, "iref", "vbp"),
]
heads = {}
for kind, length, bends, left, left_net, right_net in FIELD:
    left_head, right_head = resistor(kind, length, bends, left)
    for net, head in ((left_net, left_head), (right_net, right_head)):
        x1, x2 = head_pad(head, low=44.0 if net == "vcm" else 45.4)
        heads[net] = (x1, x2)
        if net not in ("vcm", "vbp"):
            riser(net, x1, x2, 45.9)


# FAST-START SWITCHES
# Each sits above its filter, between the two heads, with a substrate tie beside it (LU.b).
def switch(x, drain, source, tie):
    mos = Mos(bias, "nmos", 0.64, 0.13, 1, x, SWITCH_Y)
    mos.strip_vias([0, 1], SWITCH_Y + 0.1, count=2)
    box(bias, METAL2, x - 0.07, 47.2, x + 0.28, SWITCH_Y + 0.7)
    box(bias, METAL2, heads[drain][0], 47.2, x + 0.28, 47.7)
    box(bias, METAL2, x + 0.54, 47.2, x + 0.95, SWITCH_Y + 0.7)
    box(bias, METAL2, x + 0.54, 47.2, heads[source][1], 47.7)
    bar = mos.gate_bar("top")
    box(bias, METAL1, bar[0], bar[1], x + 2.5, bar[3])
    gate_tap(x + 2.0, bar)
    box(bias, METAL2, x + 1.55, bar[1] - 0.05, x + 2.45, 50.6)
    vias(bias, VIA2, x + 1.55, 49.6, x + 2.45, 50.6)
    box(bias, METAL3, x + 1.5, 49.6, x + 2.5, LINES["start"] + 0.5)
    vias(bias, VIA3, x + 1.5, LINES["start"] - 0.5, x + 2.5, LINES["start"] + 0.5)
    place(bias, pcell("ptap1", w="1u", l="1u"), tie, 48.4)
    vias(bias, VIA1, tie + 0.1, 48.5, tie + 0.9, 49.3)


switch(180.0, "vbc_raw", "vbc", 184.0)
switch(210.0, "iref", "vbp", 206.0)

# Ties to the vss bus through a riser between the filters
box(bias, METAL2, 184.0, 48.4, 207.0, 49.4)
box(bias, METAL3, 192.0, VSS_BUS[0], 193.0, 49.4)
vias(bias, VIA2, 192.0, 48.4, 193.0, 49.4)


# ANTENNA DIODE
# start reaches only the switches' gates, so a p+ diode to vdd protects it. The kit's n+
# diode is not used, because its model stalls ngspice's transient when start falls.
diode, tie = antenna_pdiode(bias, 215.0, 49.0)
vias(bias, VIA1, *diode)
box(bias, METAL2, 214.9, diode[1] - 0.1, 215.9, diode[3] + 0.1)
box(bias, METAL3, 214.9, diode[1] - 0.1, 215.9, LINES["start"] + 0.5)
vias(bias, VIA2, 214.9, diode[1] - 0.1, 215.9, diode[3] + 0.1)
vias(bias, VIA3, 214.9, LINES["start"] - 0.5, 215.9, LINES["start"] + 0.5)
vias(bias, VIA1, *tie)
riser("vdd", tie[0], tie[2], (tie[1] + tie[3]) / 2)


# FILTER CAPACITORS
# vbc's and vbp's share one vdd bottom plate, vcm's a vss one above it.
place(bias, pcell("cmim", w="26u", l="26u"), 4.5, VBP_ROW_Y)
for k in range(4):
    place(bias, pcell("cmim", w="44u", l="44u"), 33.5 + k * 46.5, VBP_ROW_Y)
box(bias, METAL5, 2.1, VBP_ROW_Y - 0.6, 217.6, VBP_ROW_Y + 44.6)
stack(2.1, VBP_ROW_Y + 1.0, 3.6, VBP_ROW_Y + 43.0, METAL4, METAL5)
box(bias, METAL4, 2.1, VDD_BUS[0], 3.6, VBP_ROW_Y + 43.0)

for k in range(4):
    place(bias, pcell("cmim", w="48u", l="48u"), 2.6 + k * 50.0, VCM_ROW_Y)
box(bias, METAL5, 0.0, VCM_ROW_Y - 0.6, 201.2, VCM_ROW_Y + 48.6)
stack(0.0, VCM_ROW_Y + 4.0, 1.5, VCM_ROW_Y + 44.0, METAL3, METAL5)
box(bias, METAL3, 0.0, VSS_BUS[0], 1.5, VCM_ROW_Y + 44.0)

# Top plates down to their lines
box(bias, TOPMETAL1, 12.0, 69.5, 17.0, VBP_ROW_Y + 1.0)
stack(12.0, 69.5, 17.0, 72.6, METAL3, TOPMETAL1)
riser("vbc", 14.0, 15.0, 70.0)

box(bias, TOPMETAL1, 33.5, 94.0, 223.0, 98.0)
stack(220.8, 93.5, 223.0, 98.5, METAL2, TOPMETAL1)
box(bias, METAL3, heads["vbp"][0], 45.4, heads["vbp"][1], 94.0)
vias(bias, VIA2, heads["vbp"][0], 45.4, heads["vbp"][1], 46.4)
box(bias, METAL2, 220.8, 95.5, WIDTH, 96.5)

box(bias, TOPMETAL1, 2.6, 142.0, 226.0, 146.0)
stack(224.0, 141.5, 226.0, 146.5, METAL3, TOPMETAL1)
box(bias, METAL2, heads["vcm"][0], 44.0, 225.5, 44.7)
box(bias, METAL2, 224.5, 44.0, 225.5, 46.0)
vias(bias, VIA2, 224.5, 44.0, 225.5, 46.0)
box(bias, METAL3, 224.5, 44.0, 225.5, 142.0)
box(bias, METAL3, 224.0, 143.0, WIDTH, 145.0)


# LINES AND BUSES
spans["start"] = (181.5, WIDTH)
for net, y in LINES.items():
    x1, x2 = spans[net]
    if net in ("start", "iref", "vbc"):
        x2 = WIDTH
    box(bias, METAL4, x1, y - 0.5, x2, y + 0.5)
box(bias, METAL4, 2.1, VDD_BUS[0], WIDTH, VDD_BUS[1])
box(bias, METAL3, 0.0, VSS_BUS[0], WIDTH, VSS_BUS[1])


# PINS
# On the right edge, which faces the rows
pin(bias, "vss", "metal3", WIDTH - 1.0, VSS_BUS[0], WIDTH, VSS_BUS[1])
pin(bias, "start", "metal4", WIDTH - 1.0, LINES["start"] - 0.5, WIDTH, LINES["start"] + 0.5)
pin(bias, "iref", "metal4", WIDTH - 1.0, LINES["iref"] - 0.5, WIDTH, LINES["iref"] + 0.5)
pin(bias, "vbc", "metal4", WIDTH - 1.0, LINES["vbc"] - 0.5, WIDTH, LINES["vbc"] + 0.5)
pin(bias, "vdd", "metal4", WIDTH - 1.0, VDD_BUS[0], WIDTH, VDD_BUS[1])
pin(bias, "vbp", "metal2", WIDTH - 1.0, 95.5, WIDTH, 96.5)
pin(bias, "vcm", "metal3", WIDTH - 1.0, 143.0, WIDTH, 145.0)

write(OUTPUT)
