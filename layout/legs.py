import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, VIA1, VIA2, Mos, box, layout,  # noqa: E402
                  pcell, pin, place, tap_ring, vias, write)

OUTPUT = "build/layout/legs.gds"

PSD = (14, 0)

WIDTH = 138.0
FINGER = 3.3  # the reference's finger width, 66u/20
ROW_Y = 85.0
SOURCE_TRACK = ROW_Y + 0.85
DRAIN_TRACK = ROW_Y + 2.45
RESISTOR_Y = 5.0
PIECE = 69.7  # every degeneration resistor is built of the reference's 69.7 um length
PIECE_PITCH = 1.6
OTA_RESISTOR_WIDTH = 2.0
VDD_RAIL = (3.6, 5.0)
VSS_RAIL = (1.0, 2.0)
NWELL_TIES = (2.5, 81.0, 135.2, 92.2)
LINES = {"ibias_inj": 94.0, "ibias_ota": 95.8, "ibias_fb": 97.6}  # bottoms, Metal3, 1 um wide

legs = layout.create_cell("legs")


# HELPERS

def pads(mos, fingers, side):
    # One poly pad over a run of fingers, one contact a finger; returns the y span of its Metal1.
    y1 = mos.top + 0.18 if side == "top" else mos.bottom - 0.52
    first = sum(mos.gate(fingers[0])) / 2
    last = sum(mos.gate(fingers[-1])) / 2
    box(legs, GATPOLY, min(mos.gate(fingers[0])[0], first - 0.15), y1,
        max(mos.gate(fingers[-1])[1], last + 0.15), y1 + 0.34)
    for finger in fingers:
        middle = sum(mos.gate(finger)) / 2
        box(legs, CONT, middle - 0.08, y1 + 0.09, middle + 0.08, y1 + 0.25)
    return y1 + 0.04, y1 + 0.30


def dummy(mos, finger, strip):
    # The end finger's gate is tied to its outer strip, which the source track also takes,
    # so the dummy is shorted and LVS drops it.
    y1, y2 = pads(mos, [finger], "bottom")
    left, right = mos.strip(strip)
    middle = sum(mos.gate(finger)) / 2
    box(legs, METAL1, min(left, middle - 0.13), y1, max(right, middle + 0.13), y2)
    box(legs, METAL1, left, y1, right, mos.bottom)


def track(mos, strips, middle):
    # Metal2 track along the device, with two Via1 cuts on each listed strip
    mos.strip_vias(strips, middle - 0.205, count=2)
    box(legs, METAL2, mos.strip(min(strips))[0] - 0.1, middle - 0.5, mos.strip(max(strips))[1] + 0.1, middle + 0.5)


def gate_tap(x, bar):
    # Two Via1 cuts on a 0.26 um gate bar
    box(legs, VIA1, x - 0.305, bar[0] + 0.035, x - 0.115, bar[1] - 0.035)
    box(legs, VIA1, x + 0.115, bar[0] + 0.035, x + 0.305, bar[1] - 0.035)
    box(legs, METAL1, x - 0.4, bar[0], x + 0.4, bar[1])


def land(x, y):
    # Metal2 pad under a Metal3 end, four Via2 cuts
    box(legs, METAL2, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    vias(legs, VIA2, x - 0.5, y - 0.5, x + 0.5, y + 0.5)


def riser(x, y1, y2):
    box(legs, METAL3, x - 0.5, min(y1, y2) - 0.5, x + 0.5, max(y1, y2) + 0.5)


def leg(x, fingers):
    # A leg's PMOS with a shorted dummy finger at each end, gate line on top as in the row mirror
    mos = Mos(legs, "pmos", round(FINGER * (fingers + 2), 3), 2, fingers + 2, x, ROW_Y)
    sources = [0, *range(1, fingers + 2, 2), fingers + 2]
    drains = list(range(2, fingers + 1, 2))
    bar = pads(mos, list(range(1, fingers + 1)), "top")
    box(legs, METAL1, sum(mos.gate(1)) / 2 - 0.13, bar[0], sum(mos.gate(fingers)) / 2 + 0.13, bar[1])
    dummy(mos, 0, 0)
    dummy(mos, fingers + 1, fingers + 2)
    track(mos, sources, SOURCE_TRACK)
    track(mos, drains, DRAIN_TRACK)
    return mos, bar


def resistor(x, width, length):
    # The kit's rppd draws one slot contact a head, so each head gets a second row of
    # contacts on added poly beyond it, to keep two cuts on the current path. The row lies
    # outside the PCell's EXTBlock, where Rppd.c would hold it at 0.2 um from the SalBlock.
    place(legs, pcell("rppd", w=f"{width}u", l=f"{length}u"), x, RESISTOR_Y)
    heads = {}
    for side in ("bottom", "top"):
        def span(low, high):
            # offsets outward from the body's end, below it or above it
            if side == "bottom":
                return RESISTOR_Y - high, RESISTOR_Y - low
            return RESISTOR_Y + length + low, RESISTOR_Y + length + high

        poly, implant, contacts, metal = span(0.43, 0.92), span(0.61, 1.10), span(0.69, 0.85), span(0.13, 0.90)
        box(legs, GATPOLY, x, poly[0], x + width, poly[1])
        box(legs, PSD, x - 0.18, implant[0], x + width + 0.18, implant[1])
        vias(legs, CONT, x + 0.07, contacts[0], x + width - 0.07, contacts[1], size=0.16, space=0.18)
        heads[side] = (x + 0.02, metal[0], x + width - 0.02, metal[1])
        box(legs, METAL1, *heads[side])
    return heads


def head_vias(head):
    # Two rows of Via1 cuts over a head's Metal1, and Metal2 over them
    x1, y1, x2, y2 = head
    columns = max(1, int((x2 - x1 - 0.12 + 0.29) // 0.48))
    x0 = (x1 + x2 - columns * 0.19 - (columns - 1) * 0.29) / 2
    for k in range(columns):
        left = round((x0 + k * 0.48) * 200) / 200
        for bottom in (y1 + 0.01, y2 - 0.20):
            box(legs, VIA1, left, bottom, left + 0.19, bottom + 0.19)
    box(legs, METAL2, x1, y1 - 0.04, x2, y2 + 0.04)


def serpentine(x, pieces, width):
    # Pieces in series, joined alternately at the bottom and the top. Returns the free top
    # head of the first piece and the free head of the last.
    heads = [resistor(x + k * PIECE_PITCH, width, PIECE) for k in range(pieces)]
    for k in range(pieces - 1):
        side = "bottom" if k % 2 == 0 else "top"
        first, second = heads[k][side], heads[k + 1][side]
        box(legs, METAL1, first[0], first[1], second[2], second[3])
    return heads[0]["top"], heads[-1]["bottom" if pieces % 2 == 1 else "top"]


def source_drop(head, x, track_y):
    # Metal2 from the resistor's top head up to a landing, and a Metal3 riser to the source track
    head_vias(head)
    landing = head[3] + 1.5
    box(legs, METAL2, min(head[0], x - 0.5), head[1] - 0.04, max(head[2], x + 0.5), head[3] + 0.04)
    box(legs, METAL2, x - 0.5, head[1] - 0.04, x + 0.5, landing + 0.5)
    land(x, landing)
    land(x, track_y)
    riser(x, landing, track_y)


def drain_rise(x, net):
    land(x, DRAIN_TRACK)
    riser(x, DRAIN_TRACK, LINES[net] + 0.5)
    box(legs, METAL3, x - 0.5, LINES[net], WIDTH, LINES[net] + 1.0)


# PMOS ROW
# Feedback leg, OTA leg and injector leg side by side in one nwell, each with its own
# diffusion, because no two legs share a source or a drain.
fb, fb_bar = leg(5.5, 2)
ota, ota_bar = leg(18.5, 40)
inj, inj_bar = leg(122.0, 2)

# iref along the gate lines to the left edge
for mos, bar, fingers in ((fb, fb_bar, (2,)), (ota, ota_bar, (2, 14, 27, 39)), (inj, inj_bar, (2,))):
    for finger in fingers:
        gate_tap(sum(mos.gate(finger)) / 2, bar)
box(legs, METAL2, 0.0, fb_bar[0] - 0.12, sum(inj.gate(2)) / 2 + 0.45, fb_bar[1] + 0.12)

# Well and ties, tied to vdd along the bottom side
box(legs, NWELL, NWELL_TIES[0] - 0.6, NWELL_TIES[1] - 0.6, NWELL_TIES[2] + 0.6, NWELL_TIES[3] + 0.6)
tap_ring(legs, "ntap1", *NWELL_TIES, 2.0)
vias(legs, VIA1, NWELL_TIES[0] + 1.5, NWELL_TIES[1] + 0.1, NWELL_TIES[2] - 1.5, NWELL_TIES[1] + 0.9)
box(legs, METAL2, NWELL_TIES[0], NWELL_TIES[1], NWELL_TIES[2], NWELL_TIES[1] + 1.0)


# DEGENERATION RESISTORS
# On the substrate below the row, each under its own PMOS, with its vdd end on the rail at
# the bottom. The narrow legs' 348.5 um are five pieces in series.
fb_source, fb_vdd = serpentine(5.5, 5, 0.5)
ota_heads = resistor(24.0, OTA_RESISTOR_WIDTH, PIECE)
inj_source, inj_vdd = serpentine(122.0, 5, 0.5)

for head in (fb_vdd, ota_heads["bottom"], inj_vdd):
    head_vias(head)
box(legs, METAL2, 0.0, VDD_RAIL[0], inj_vdd[2] + 1.0, VDD_RAIL[1])

source_drop(fb_source, 5.75, SOURCE_TRACK)
source_drop(ota_heads["top"], 25.0, SOURCE_TRACK)
source_drop(inj_source, 122.25, SOURCE_TRACK)

# Substrate ties around the resistors, on vss
tap_ring(legs, "ptap1", 1.0, VSS_RAIL[0], WIDTH - 1.0, 79.0, 2.0)
vias(legs, VIA1, 3.0, VSS_RAIL[0] + 0.1, WIDTH - 3.0, VSS_RAIL[1] - 0.1)
box(legs, METAL2, 0.0, VSS_RAIL[0], WIDTH - 1.0, VSS_RAIL[1])

# vdd from the rail up the left side to the well ties
land(3.1, sum(VDD_RAIL) / 2)
land(3.1, NWELL_TIES[1] + 0.5)
riser(3.1, sum(VDD_RAIL) / 2, NWELL_TIES[1] + 0.5)


# OUTPUTS
# Each drain rises on Metal3 to its own line to the right edge. The lines are stacked so
# that no line crosses another leg's riser.
drain_rise(sum(fb.strip(2)) / 2, "ibias_fb")
drain_rise(sum(ota.strip(34)) / 2, "ibias_ota")
drain_rise(sum(inj.strip(2)) / 2, "ibias_inj")


# PINS
pin(legs, "vss", "metal2", 0.0, VSS_RAIL[0], 1.0, VSS_RAIL[1])
pin(legs, "vdd", "metal2", 0.0, VDD_RAIL[0], 1.0, VDD_RAIL[1])
pin(legs, "iref", "metal2", 0.0, fb_bar[0] - 0.12, 1.0, fb_bar[1] + 0.12)
for net, bottom in LINES.items():
    pin(legs, net, "metal3", WIDTH - 1.0, bottom, WIDTH, bottom + 1.0)

write(OUTPUT)
