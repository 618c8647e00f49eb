import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL2_PIN, METAL2_TEXT, METAL3, METAL4,  # noqa: E402
                  METAL5, NWELL, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, Mos, box, label, layout, pcell,
                  pin, place, vias, write)

import pya  # noqa: E402

OUTPUT = "build/layout/channel.gds"

METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5, 6: TOPMETAL1}
CUTS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4, 5: TOPVIA1}

# Floorplan along x from the pin edge: the channel's own devices, the OTA turned by 180
# degrees so that its pins face the feedback network, the feedback network, the row
# column and the core. The injector sits over the core's first pixels.
PIN_COLUMN = 70.0
OTA_X = PIN_COLUMN + 153.0  # the OTA's own x = 0 lands here
OTA_Y = 164.6
FEEDBACK_X = OTA_X + 8.0
FEEDBACK_Y = 0.5
CORE_X = FEEDBACK_X + 219.0
INJECTOR_X = CORE_X + 413.0  # the injector is mirrored, so its own x = 0 lands here
INJECTOR_Y = 94.15  # its row pin level with the feedback network's row bus

VDD_STRAP = (1.0, 4.0)  # Metal5, at the pin edge
VSS_STRAP = (5.0, 8.0)
VSS_RAIL = (38.5, 42.5)  # Metal3, the feedback network's and the core's vss buses
VDD_RAIL = (44.0, 45.5)  # Metal3, the feedback network's vdd bus
TUBE = (166.0, 169.6)  # vss around inj along the top edge
INJ_LINE = (167.45, 168.15)

channel = layout.create_cell("channel")


# HELPERS

def stack(x1, y1, x2, y2, low, high):
    # The same rectangle on every metal from low to high, with cuts 0.1 um inside it
    for level in range(low, high + 1):
        box(channel, METALS[level], x1, y1, x2, y2)
    for level in range(low, high):
        if CUTS[level] == TOPVIA1:
            vias(channel, TOPVIA1, x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5, size=0.42, space=0.42)
        else:
            vias(channel, CUTS[level], x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


def block(name):
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.RenameCell
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(f"build/layout/{name}.gds", options)
    tops = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
    assert len(tops) == 1, f"build/layout/{name}.gds has {len(tops)} top cells"
    return tops[0]


def ota_x(x):
    # The OTA is turned by 180 degrees, so its own coordinates count back from its origin.
    return OTA_X - x


def ota_y(y):
    return OTA_Y - y


# BLOCKS
core = block("core")
ota = block("ota")
feedback = block("feedback")
injector = block("injector")
channel.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(CORE_X, 0.0)))
channel.insert(pya.DCellInstArray(ota.cell_index(), pya.DTrans(2, False, OTA_X, OTA_Y)))
channel.insert(pya.DCellInstArray(feedback.cell_index(), pya.DTrans(FEEDBACK_X, FEEDBACK_Y)))
channel.insert(pya.DCellInstArray(injector.cell_index(), pya.DTrans(2, True, INJECTOR_X, INJECTOR_Y)))


# SUPPLIES
# Both straps run up the pin edge on Metal5, so every line to a pin passes under them.
box(channel, METAL5, VDD_STRAP[0], 2.0, VDD_STRAP[1], TUBE[1])
box(channel, METAL5, VSS_STRAP[0], 2.0, VSS_STRAP[1], TUBE[1])

# vss along the feedback network's bus, on into the core's bus
box(channel, METAL3, 0.0, VSS_RAIL[0], CORE_X + 1.0, VSS_RAIL[1])
stack(VSS_STRAP[0], VSS_RAIL[0], VSS_STRAP[1], VSS_RAIL[1], 3, 5)

# vdd along the feedback network's bus, and down the row column to the core's mirror
box(channel, METAL3, 0.0, VDD_RAIL[0], CORE_X - 1.0, VDD_RAIL[1])
stack(VDD_STRAP[0], VDD_RAIL[0], VDD_STRAP[1], VDD_RAIL[1], 3, 5)
stack(CORE_X - 2.5, VDD_RAIL[0], CORE_X - 1.0, VDD_RAIL[1], 2, 3)
box(channel, METAL2, CORE_X - 2.5, 31.5, CORE_X - 1.0, 134.5)
box(channel, METAL2, CORE_X - 2.5, 31.5, CORE_X + 0.5, 32.1)

# vdd on to the injector's pin at its top edge
injector_vdd = (INJECTOR_X - 409.7, INJECTOR_X - 409.0)
box(channel, METAL2, CORE_X - 2.5, 133.5, injector_vdd[1], 134.5)
box(channel, METAL2, injector_vdd[0], INJECTOR_Y + 37.5, injector_vdd[1], 134.5)

# The injector's vss rail down to the core's vss bus
injector_rail = (INJECTOR_Y + 5.1, INJECTOR_Y + 5.9)
box(channel, METAL3, CORE_X + 2.5, 50.0, CORE_X + 4.0, injector_rail[1])
vias(channel, VIA2, CORE_X + 2.6, injector_rail[0] + 0.1, CORE_X + 3.9, injector_rail[1] - 0.1)

# The OTA's vdd and vss rails out to the straps
ota_vdd = (ota_y(68.4), ota_y(67.4))
box(channel, METAL2, VDD_STRAP[0], ota_vdd[0], ota_x(146.0), ota_vdd[1])
stack(VDD_STRAP[0], ota_vdd[0], VDD_STRAP[1], ota_vdd[1], 2, 5)
ota_vss = (ota_y(4.0), ota_y(3.0))
box(channel, METAL2, VSS_STRAP[0], ota_vss[0], ota_x(134.5), ota_vss[1])
stack(VSS_STRAP[0], ota_vss[0], VSS_STRAP[1], ota_vss[1], 2, 5)


# ROW
# The feedback network's row bus runs on over the row column to the injector's row pin,
# and a riser in the row column drops to the core's row bus.
ROW_BUS = (115.0 + FEEDBACK_Y, 117.0 + FEEDBACK_Y)
ROW_RISER = (CORE_X - 5.0, CORE_X - 3.5)
box(channel, METAL4, FEEDBACK_X + 213.0, ROW_BUS[0], CORE_X + 1.5, ROW_BUS[1])
injector_row = (INJECTOR_Y + 22.1, INJECTOR_Y + 22.6)
for x in (CORE_X + 0.6, CORE_X + 1.08):
    box(channel, VIA3, x, injector_row[0] + 0.155, x + 0.19, injector_row[0] + 0.345)
box(channel, METAL4, ROW_RISER[0], 6.0, ROW_RISER[1], ROW_BUS[1])
box(channel, METAL3, ROW_RISER[0], 6.0, CORE_X + 1.0, 16.0)
vias(channel, VIA3, ROW_RISER[0] + 0.1, 6.1, ROW_RISER[1] - 0.1, 15.9)
pin(channel, "row", "metal4", ROW_RISER[0], 60.0, ROW_RISER[1], 61.0)


# BIAS LINES
# vbp and vbc run straight to the core's mirror under the feedback network, clear of inj.
for name, y1, y2 in (("vbc", 20.90, 21.40), ("vbp", 29.90, 30.40)):
    box(channel, METAL2, 0.0, y1, CORE_X + 0.5, y2)
    pin(channel, name, "metal2", 0.0, y1, 1.0, y2)


# AMPLIFIER
# inm crosses the gap between the OTA and the feedback network on Metal2, then Metal3.
inm = (ota_y(20.4), ota_y(19.9))
box(channel, METAL2, OTA_X, inm[0], OTA_X + 5.0, inm[1])
box(channel, METAL3, OTA_X + 3.5, inm[0] - 0.25, FEEDBACK_X + 1.0, inm[1] + 0.25)
for x in (OTA_X + 3.8, OTA_X + 4.28):
    box(channel, VIA2, x, inm[0] + 0.155, x + 0.19, inm[0] + 0.345)

# out rises in the gap to the feedback network's out bus, and runs over the OTA to its pin.
out = (ota_y(71.5), ota_y(70.0))
OUT_RISER = (OTA_X + 1.5, OTA_X + 3.0)
feedback_out = (163.0 + FEEDBACK_Y, 165.0 + FEEDBACK_Y)
box(channel, METAL4, 0.0, out[0], OUT_RISER[1], out[1])
box(channel, METAL4, OUT_RISER[0], out[0], OUT_RISER[1], feedback_out[1])
box(channel, METAL4, OUT_RISER[0], feedback_out[0], FEEDBACK_X + 1.0, feedback_out[1])
pin(channel, "out", "metal4", 0.0, out[0], 1.0, out[1])

# rst straight from the feedback network to its pin
rst = (46.5 + FEEDBACK_Y, 47.1 + FEEDBACK_Y)
box(channel, METAL3, 0.0, rst[0], FEEDBACK_X + 1.0, rst[1])
pin(channel, "rst", "metal3", 0.0, rst[0], 1.0, rst[1])


# BIAS CURRENTS
# ibias_fb drops in the gap and runs under the OTA's filter capacitor, clear of the
# compensation capacitor, whose bottom plate is out.
IBIAS_FB = (35.8, 36.4)
feedback_ibias = (75.0 + FEEDBACK_Y, 76.0 + FEEDBACK_Y)
box(channel, METAL4, OTA_X + 4.0, feedback_ibias[0], FEEDBACK_X + 1.0, feedback_ibias[1])
box(channel, METAL4, OTA_X + 4.0, IBIAS_FB[0], OTA_X + 5.0, feedback_ibias[1])
box(channel, METAL4, 0.0, IBIAS_FB[0], OTA_X + 5.0, IBIAS_FB[1])
pin(channel, "ibias_fb", "metal4", 0.0, IBIAS_FB[0], 1.0, IBIAS_FB[1])

# ibias_ota rises in the gap and runs along the top of the OTA.
IBIAS_OTA = (162.3, 162.9)
ota_ibias = (ota_y(11.2), ota_y(10.5))
box(channel, METAL2, OTA_X, ota_ibias[0], OTA_X + 1.0, ota_ibias[1])
stack(OTA_X + 0.1, ota_ibias[0], OTA_X + 1.0, ota_ibias[1], 2, 3)
box(channel, METAL3, OTA_X + 0.1, ota_ibias[0], OTA_X + 1.0, IBIAS_OTA[1])
box(channel, METAL3, 0.0, IBIAS_OTA[0], OTA_X + 1.0, IBIAS_OTA[1])
pin(channel, "ibias_ota", "metal3", 0.0, IBIAS_OTA[0], 1.0, IBIAS_OTA[1])

# ibias_inj climbs to Metal5 at the injector's pin and runs back over the injector, the
# feedback network's DC path and the OTA's output stage, then under the vcm capacitors.
IBIAS_INJ = (99.5, 100.5)
injector_ibias = (INJECTOR_X - 384.1, INJECTOR_X - 383.4)
box(channel, METAL2, injector_ibias[0], INJECTOR_Y + 37.5, injector_ibias[1], 134.0)
stack(injector_ibias[0] - 0.4, 133.0, injector_ibias[1] + 0.4, 135.0, 2, 5)
box(channel, METAL5, injector_ibias[0] - 0.4, IBIAS_INJ[0], injector_ibias[1] + 0.4, 135.0)
box(channel, METAL5, PIN_COLUMN + 1.0, IBIAS_INJ[0], injector_ibias[1] + 0.4, IBIAS_INJ[1])
stack(PIN_COLUMN + 1.0, IBIAS_INJ[0], PIN_COLUMN + 3.0, IBIAS_INJ[1], 4, 5)
box(channel, METAL4, 0.0, IBIAS_INJ[0], PIN_COLUMN + 3.0, IBIAS_INJ[1])
pin(channel, "ibias_inj", "metal4", 0.0, IBIAS_INJ[0], 1.0, IBIAS_INJ[1])


# INJ
# inj leaves the injector's top edge between vss walls under a vss lid, and runs to its pin
# inside a tube of vss: Metal2 below, Metal3 walls beside and Metal4 above.
injector_inj = (INJECTOR_X - 405.07, INJECTOR_X - 404.35)
RISER = (injector_inj[0] - 0.13, injector_inj[1] + 0.15)
LEFT_WALL = (RISER[0] - 1.2, RISER[0] - 0.7)
RIGHT_WALL = (RISER[1] + 0.7, RISER[1] + 1.2)
TUBE_END = RIGHT_WALL[1]
WALL_BOTTOM = INJECTOR_Y + 38.45

box(channel, METAL2, injector_inj[0], INJECTOR_Y + 37.5, injector_inj[1], WALL_BOTTOM)
box(channel, METAL2, RISER[0], WALL_BOTTOM, RISER[1], INJ_LINE[1] + 0.15)
for x1, x2 in (LEFT_WALL, RIGHT_WALL):
    box(channel, METAL2, x1, WALL_BOTTOM, x2, TUBE[1])
    vias(channel, VIA2, x1, WALL_BOTTOM + 1.0, x2, TUBE[0] - 1.0, size=0.19, space=5.0)
box(channel, METAL3, LEFT_WALL[0], WALL_BOTTOM, RIGHT_WALL[1], TUBE[0] + 0.5)

box(channel, METAL2, 0.0, TUBE[0], LEFT_WALL[1], TUBE[1])
box(channel, METAL2, LEFT_WALL[0], TUBE[1] - 0.6, RIGHT_WALL[1], TUBE[1])
box(channel, METAL3, 0.0, TUBE[0], TUBE_END, TUBE[0] + 0.5)
box(channel, METAL3, 0.0, TUBE[1] - 0.5, TUBE_END, TUBE[1])
box(channel, METAL3, RIGHT_WALL[0], TUBE[0], TUBE_END, TUBE[1])
box(channel, METAL4, 0.0, TUBE[0], TUBE_END, TUBE[1])
box(channel, METAL3, 0.0, INJ_LINE[0], RISER[1], INJ_LINE[1])
middle = (RISER[0] + RISER[1]) / 2
for x in (middle - 0.43, middle + 0.24):
    box(channel, VIA2, x, 167.705, x + 0.19, 167.895)
pin(channel, "inj", "metal3", 0.0, INJ_LINE[0], 1.0, INJ_LINE[1])

# Cuts that tie floor, walls and lid together along the tube
x = 10.0
while x < LEFT_WALL[0] - 2.0:
    for y in (TUBE[0] + 0.155, TUBE[1] - 0.345):
        box(channel, VIA2, x, y, x + 0.19, y + 0.19)
        box(channel, VIA2, x + 0.48, y, x + 0.67, y + 0.19)
        box(channel, VIA3, x, y, x + 0.19, y + 0.19)
        box(channel, VIA3, x + 0.48, y, x + 0.67, y + 0.19)
    x += 20.0
stack(VSS_STRAP[0], TUBE[0], VSS_STRAP[1], TUBE[1], 4, 5)


# VCM ISOLATION
# Two 58 um MIMs on vcm_local, their bottom plates merged into the vss strap
MIM_X = 10.0
MIM_Y = (4.0, 66.0)
mim = pcell("cmim", w="58u", l="58u")
for y in MIM_Y:
    place(channel, mim, MIM_X, y)
    box(channel, METAL5, VSS_STRAP[1] - 0.5, y - 0.6, MIM_X, y + 58.6)
box(channel, TOPMETAL1, MIM_X + 20.0, MIM_Y[0] + 57.0, MIM_X + 26.0, MIM_Y[1] + 1.0)

# Top plates up to the vcm_local line
VCM_LOCAL = (ota_y(31.8), ota_y(31.3))
TAB = (MIM_X + 30.0, MIM_X + 36.0)
box(channel, TOPMETAL1, TAB[0], MIM_Y[1] + 57.0, TAB[1], 135.5)
stack(TAB[0], 130.0, TAB[1], 135.5, 4, 6)

# vcm_local on Metal4 over the OTA, down onto its inp line
inp_x = ota_x(10.5)
box(channel, METAL4, 11.3, VCM_LOCAL[0] - 0.05, inp_x + 0.6, VCM_LOCAL[1] + 0.05)
box(channel, METAL3, inp_x - 0.6, VCM_LOCAL[0] - 0.05, inp_x + 0.6, VCM_LOCAL[1] + 0.05)
for x in (inp_x - 0.43, inp_x + 0.24):
    box(channel, VIA2, x, VCM_LOCAL[0] + 0.155, x + 0.19, VCM_LOCAL[0] + 0.345)
    box(channel, VIA3, x, VCM_LOCAL[0] + 0.155, x + 0.19, VCM_LOCAL[0] + 0.345)

# The 2200 um rhigh as forty 55 um pieces in series on the substrate, under the upper MIM,
# with both ends at the left
RHIGH_RIGHT = 68.0
RHIGH_Y = 62.2
RHIGH_PITCH = 1.6
PIECES = 40
for k in range(PIECES):
    place(channel, pcell("rhigh", w="0.5u", l="55u"), RHIGH_RIGHT, RHIGH_Y + k * RHIGH_PITCH, rotation=1)
left_head = (RHIGH_RIGHT - 55.41, RHIGH_RIGHT - 55.15)
right_head = (RHIGH_RIGHT + 0.15, RHIGH_RIGHT + 0.41)
for k in range(PIECES - 1):
    head = right_head if k % 2 == 0 else left_head
    y = RHIGH_Y + k * RHIGH_PITCH
    box(channel, METAL1, head[0], y + 0.02, head[1], y + RHIGH_PITCH + 0.48)


def head_pad(y):
    # Left head widened on Metal1, with two Via1 cuts and Metal2 over it
    box(channel, METAL1, left_head[0] - 1.3, y + 0.02, left_head[1], y + 0.48)
    for x in (left_head[0] - 1.2, left_head[0] - 0.79):
        box(channel, VIA1, x, y + 0.155, x + 0.19, y + 0.345)
    box(channel, METAL2, left_head[0] - 1.3, y - 0.08, left_head[1], y + 0.58)


first, last = RHIGH_Y, RHIGH_Y + (PIECES - 1) * RHIGH_PITCH
head_pad(first)
head_pad(last)

# vcm from its pin to the first head and up the left edge to the start switch
VCM_RISER = (8.8, 9.8)
box(channel, METAL2, 0.0, first - 0.08, left_head[0] - 1.0, first + 0.58)
pin(channel, "vcm", "metal2", 0.0, first - 0.08, 1.0, first + 0.58)
stack(VCM_RISER[0], first - 0.08, VCM_RISER[1], first + 0.58, 2, 3)

# vcm_local from the last head up to its line
VCM_LOCAL_RISER = (11.3, 12.3)
box(channel, METAL2, VCM_LOCAL_RISER[0], last - 0.08, VCM_LOCAL_RISER[1], VCM_LOCAL[1] + 0.05)
stack(VCM_LOCAL_RISER[0], VCM_LOCAL[0] - 0.05, VCM_LOCAL_RISER[1] + 0.5, VCM_LOCAL[1] + 0.05, 2, 4)


# START SWITCH
# A transmission gate across the rhigh and its inverter, drawn as the feedback network's
# reset switch: start on one poly line under both NMOS gates and up to the inverter's PMOS.
SWITCH_X = 16.0
INVERTER_X = SWITCH_X + 6.0
N_Y = 140.0
P_Y = N_Y + 6.0
switch_n = Mos(channel, "nmos", 1, 0.13, 1, SWITCH_X, N_Y)
inverter_n = Mos(channel, "nmos", 0.5, 0.13, 1, INVERTER_X, N_Y)
switch_p = Mos(channel, "pmos", 2, 0.13, 1, SWITCH_X, P_Y)
inverter_p = Mos(channel, "pmos", 1, 0.13, 1, INVERTER_X, P_Y)


def outer_contact(mos, strip, side):
    # A second contact on added active beside a 0.5 um strip, which holds only one
    left, right = mos.strip(strip)
    middle = (mos.bottom + mos.top) / 2
    if side == "left":
        active, contact, metal = (left - 0.41, left - 0.07), (left - 0.34, left - 0.18), (left - 0.34, right)
    else:
        active, contact, metal = (right + 0.07, right + 0.41), (right + 0.18, right + 0.34), (left, right + 0.34)
    box(channel, ACTIV, active[0], mos.bottom, active[1], mos.top)
    box(channel, CONT, contact[0], middle - 0.08, contact[1], middle + 0.08)
    box(channel, METAL1, metal[0], middle - 0.13, metal[1], middle + 0.13)


outer_contact(inverter_n, 0, "left")
outer_contact(inverter_n, 1, "right")

box(channel, GATPOLY, SWITCH_X + 0.2, N_Y - 0.52, INVERTER_X + 0.6, N_Y - 0.18)
box(channel, GATPOLY, INVERTER_X + 0.34, N_Y + 0.5, INVERTER_X + 0.47, P_Y)
box(channel, CONT, SWITCH_X + 0.325, N_Y - 0.43, SWITCH_X + 0.485, N_Y - 0.27)
box(channel, METAL1, SWITCH_X - 1.4, N_Y - 0.48, SWITCH_X + 0.535, N_Y - 0.22)
for x in (SWITCH_X - 1.2, SWITCH_X - 0.79):
    box(channel, VIA1, x, N_Y - 0.445, x + 0.19, N_Y - 0.255)

# start from its line up to the poly
START = (104.6, 105.4)
box(channel, METAL2, SWITCH_X - 1.4, START[0] - 0.2, SWITCH_X - 0.4, N_Y - 0.1)
stack(SWITCH_X - 1.4, START[0] - 0.2, SWITCH_X - 0.4, START[1] + 0.2, 2, 4)

# Drains joined between the rows, the PMOS gate to the inverter's output
switch_n.extend([0, 1], N_Y + 1.0, P_Y)
inverter_n.extend([0], N_Y + 0.5, P_Y)
p_bar = switch_p.gate_bar("top")
box(channel, METAL1, p_bar[0], p_bar[1], inverter_p.strip(0)[1], p_bar[3])
inverter_p.extend([0], P_Y + 1.0, p_bar[3])

# vcm_local to the left strips, vcm to the right ones
switch_n.strip_vias([0], N_Y + 2.2, count=2)
box(channel, METAL2, VCM_LOCAL_RISER[0], N_Y + 2.0, switch_n.strip(0)[1] + 0.05, N_Y + 2.85)
box(channel, METAL2, VCM_LOCAL_RISER[0], VCM_LOCAL[1], VCM_LOCAL_RISER[1], N_Y + 2.85)
switch_n.strip_vias([1], N_Y + 4.2, count=2)
box(channel, METAL2, VCM_RISER[0], N_Y + 4.0, switch_n.strip(1)[1] + 0.05, N_Y + 4.85)
box(channel, METAL3, VCM_RISER[0], first - 0.08, VCM_RISER[1], N_Y + 4.85)
stack(VCM_RISER[0], N_Y + 4.0, VCM_RISER[1], N_Y + 4.85, 2, 3)

# Ties, well and supplies
inverter_n.extend([1], N_Y - 3.7, N_Y)
inverter_p.extend([1], P_Y + 1.0, P_Y + 4.5)
place(channel, pcell("ptap1", w="20u", l="1u"), SWITCH_X - 4.0, N_Y - 4.5)
place(channel, pcell("ntap1", w="20u", l="1u"), SWITCH_X - 4.0, P_Y + 4.0)
box(channel, NWELL, SWITCH_X - 4.5, P_Y - 2.0, SWITCH_X + 16.5, P_Y + 5.6)
stack(SWITCH_X + 12.0, N_Y - 4.5, SWITCH_X + 14.0, N_Y - 3.5, 1, 4)
box(channel, METAL4, VSS_STRAP[0], N_Y - 4.5, SWITCH_X + 14.0, N_Y - 3.5)
stack(VSS_STRAP[0], N_Y - 4.5, VSS_STRAP[1], N_Y - 3.5, 4, 5)
stack(SWITCH_X + 12.0, P_Y + 4.0, SWITCH_X + 14.0, P_Y + 5.0, 1, 4)
box(channel, METAL4, VDD_STRAP[0], P_Y + 4.0, SWITCH_X + 14.0, P_Y + 5.0)
stack(VDD_STRAP[0], P_Y + 4.0, VDD_STRAP[1], P_Y + 5.0, 4, 5)

# start over the OTA's output stage to the gap, and down to the OTA's start pin
ota_start = (ota_y(78.3), ota_y(77.8))
box(channel, METAL4, 0.0, START[0], OTA_X + 1.2, START[1])
stack(OTA_X + 0.2, START[0], OTA_X + 1.2, START[1], 3, 4)
box(channel, METAL3, OTA_X + 0.2, ota_start[0] - 0.25, OTA_X + 1.2, START[1])
box(channel, METAL2, OTA_X, ota_start[0] - 0.25, OTA_X + 1.0, ota_start[1] + 0.25)
vias(channel, VIA2, OTA_X + 0.3, ota_start[0] - 0.15, OTA_X + 0.9, ota_start[1] + 0.15)
pin(channel, "start", "metal4", 0.0, START[0], 1.0, START[1])


# PINS
# Supplies at the pin edge, the selects where the core leaves them on its lower edge
pin(channel, "vss", "metal3", 0.0, VSS_RAIL[0], 1.0, VSS_RAIL[1])
pin(channel, "vdd", "metal3", 0.0, VDD_RAIL[0], 1.0, VDD_RAIL[1])
for index in range(8):
    x = CORE_X + 90.0 + index * 170.0
    box(channel, METAL2_PIN, x + 7.35, 0.0, x + 7.85, 0.5)
    label(channel, f"sel{index}", x + 7.6, 0.25, (METAL2_PIN, METAL2_TEXT))

write(OUTPUT)
