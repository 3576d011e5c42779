import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "rt_frontend.gds")
if os.path.exists(GDS):
    os.remove(GDS)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rt_frontend")

# LAYERS
ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
METAL1_TEXT = layout.layer(8, 25)
METAL2 = layout.layer(10, 0)
METAL2_TEXT = layout.layer(10, 25)
PSD = layout.layer(14, 0)
VIA1 = layout.layer(19, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
METAL3_TEXT = layout.layer(30, 25)
NWELL = layout.layer(31, 0)
THICK_OXIDE = layout.layer(44, 0)

# FLOORPLAN
# All figures in um. The array's Activ starts at y = 0; the npn row sits below it.
STACK_PITCH = 3.3
SLICE_PITCH = 7.7
CORE_WIDTH = 14 * STACK_PITCH
ORDER = [0, 1, 2, 3, 4, 5, 5, 4, 3, 2, 1, 0]

SOURCE_L = 10.0
CASCODE_L = 2.0
SOURCE_GATE_Y = 0.34 + SOURCE_L / 2
CASCODE_Y = SOURCE_L + 0.38  # on the source's drain contacts
CASCODE_GATE_Y = CASCODE_Y + 0.34 + CASCODE_L / 2
STACK_BARS = [0.07, CASCODE_Y + 0.07, CASCODE_Y + CASCODE_L + 0.45]
VDDA_RAIL = (-1.35, -0.55)

ND_Y = [13.8 + 0.6 * k for k in range(6)]
SHIELD_Y = [17.4, 18.6, 19.8]
QA_Y = 18.0
QB_Y = 19.2
SWITCH_Y = 20.6
ROW_TOP = 22.6
VDDA_Y = 23.8
DIR_Y = 24.4
GA_Y = 25.0
GB_Y = 25.6
DIR_B_Y = 26.2
NMOS_Y = 27.2
VSS_RAIL = (28.35, 28.85)
TOP_Y = 29.3

NPN_Y = -7.58
NPN_X = [SLICE_PITCH * u + SLICE_PITCH / 2 for u in range(6)]
NPN_NETS = ["vss", "qa", "qb", "qb", "qa", "vss"]
VSS_BOTTOM = (NPN_Y - 4.15, NPN_Y - 3.65)

LEFT_VSS = -1.9
LEFT_VDDA = -0.9
RIGHT_VDDA = CORE_WIDTH + 0.9
RIGHT_VSS = CORE_WIDTH + 1.9


def fail(message):
    print("rt_frontend: " + message, file=sys.stderr)
    sys.exit(1)


# PRIMITIVES
def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(layer).insert(pya.DText(text, x, y))


variants = {}


def device(name, params, x, y, rotation=0):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            fail("PCell %s of SG13_dev is missing" % name)
        variants[key] = cell.cell_index()
    top.insert(pya.DCellInstArray(variants[key], pya.DTrans(rotation, False, x, y)))


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via_stack(x, y):
    via1(x, y)
    box(METAL1, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    box(METAL2, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    via2(x, y)


def contacts(x1, y1, x2, y2):
    # Contacts on a 0.5 um grid, centred in the given Activ.
    nx = int((x2 - x1 - 0.30) / 0.5 + 1e-6) + 1
    ny = int((y2 - y1 - 0.30) / 0.5 + 1e-6) + 1
    x0 = (x1 + x2) / 2 - (nx - 1) * 0.25
    y0 = (y1 + y2) / 2 - (ny - 1) * 0.25
    for i in range(nx):
        for j in range(ny):
            x = x0 + 0.5 * i
            y = y0 + 0.5 * j
            box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def track(y, x1, x2):
    box(METAL2, x1, y - 0.15, x2, y + 0.15)


def stub(x, y_from, y_to):
    # Metal1 from a device terminal to a Metal2 track, with its landing.
    box(METAL1, x - 0.08, y_from, x + 0.08, y_to)
    box(METAL1, x - 0.105, y_to - 0.145, x + 0.105, y_to + 0.145)
    via1(x, y_to)


def ptap(x1, y1, x2, y2):
    box(ACTIV, x1, y1, x2, y2)
    box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts(x1, y1, x2, y2)
    box(METAL1, x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)


def ntap(x1, y1, x2, y2):
    box(ACTIV, x1, y1, x2, y2)
    contacts(x1, y1, x2, y2)
    box(METAL1, x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)


# DEVICES
def series(name, x, y, w, lengths):
    # Each PCell starts on the last one's drain contacts, so neighbours share their diffusion.
    # Returns the centres of the contact columns and of the gates, left to right.
    columns = [x + 0.15]
    gates = []
    for l in lengths:
        device(name, {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"}, x, y)
        gates.append(x + 0.34 + l / 2)
        x += l + 0.38
        columns.append(x + 0.15)
    return columns, gates


def gate_up(x, l, y_edge):
    box(POLY, x - l / 2, y_edge, x + l / 2, y_edge + 0.37)
    box(CONT, x - 0.08, y_edge + 0.14, x + 0.08, y_edge + 0.30)
    return y_edge + 0.09


def gate_down(x, l, y_edge):
    box(POLY, x - l / 2, y_edge - 0.37, x + l / 2, y_edge)
    box(CONT, x - 0.08, y_edge - 0.30, x + 0.08, y_edge - 0.14)
    return y_edge - 0.09


def array_stack(position):
    # Source under cascode, turned upright: vdda at the bottom, the cascode drain on top.
    # Returns the left edge of the Activ.
    left = STACK_PITCH * position + 0.65
    params = {"w": "2u", "ng": "1"}
    device("pmosHV", dict(params, l="%gu" % SOURCE_L), left + 2.0, 0.0, 1)
    device("pmosHV", dict(params, l="%gu" % CASCODE_L), left + 2.0, CASCODE_Y, 1)
    box(METAL1, left, VDDA_RAIL[1], left + 2.0, STACK_BARS[0] + 0.16)

    for y in (SOURCE_GATE_Y, CASCODE_GATE_Y):
        box(POLY, left - 0.37, y - 0.15, left, y + 0.15)
        box(CONT, left - 0.30, y - 0.08, left - 0.14, y + 0.08)
        box(METAL1, left - 0.37, y - 0.16, left - 0.07, y + 0.16)
    return left


def bias_vias(left):
    via1(left - 0.22, SOURCE_GATE_Y)
    via1(left - 0.22, CASCODE_GATE_Y)


def array_dummy(position):
    left = array_stack(position)
    box(METAL1, left - 0.37, VDDA_RAIL[1], left - 0.07, STACK_BARS[2] + 0.16)
    box(METAL1, left - 0.37, VDDA_RAIL[1], left + 0.1, STACK_BARS[0] + 0.16)
    for y in STACK_BARS[1:]:
        box(METAL1, left - 0.37, y, left + 0.1, y + 0.16)


def npn(x, net):
    device("npn13G2", {"Nx": 1}, x, NPN_Y)

    # emitter down to vss
    box(METAL2, x - 0.3, VSS_BOTTOM[0], x + 0.3, NPN_Y - 0.6)
    if net == "vss":
        box(METAL1, x - 0.35, NPN_Y - 1.02, x + 0.35, NPN_Y + 1.01)
        return

    # diode: collector to base on both sides of the emitter
    for side in (-1, 1):
        box(METAL1, x + side * 0.6, NPN_Y - 1.02, x + side * 0.85, NPN_Y + 1.01)
    via1(x, NPN_Y + 1.13)
    box(METAL2, x - 0.6, NPN_Y + 1.03, x + 0.6, NPN_Y + 1.28)
    via2(x, NPN_Y + 1.13)
    track_y = QA_Y if net == "qa" else QB_Y
    box(METAL3, x - 0.25, NPN_Y + 1.03, x + 0.25, track_y + 0.15)
    via2(x, track_y)


# SLICE
def draw_slice(k):
    nd = ND_Y[k]
    origin = SLICE_PITCH * k

    # source and cascode halves
    drains = []
    for position, owner in enumerate(ORDER, 1):
        if owner != k:
            continue
        left = array_stack(position)
        bias_vias(left)
        drain = left + 1.0
        box(METAL1, drain - 0.15, STACK_BARS[2], drain + 0.15, nd + 0.145)
        via1(drain, nd)
        drains.append(drain)

    # steering switches: qa | ga | nd | gb | qb
    # At 0.07 um into the slice, the nd stub stays at least 0.55 um from every drain stub of the array.
    columns, gates = series("pmosHV", origin + 0.07, SWITCH_Y, 2.0, [0.5, 0.5])
    stub(columns[0], SWITCH_Y, QA_Y)
    stub(columns[1], SWITCH_Y, nd)
    stub(columns[2], SWITCH_Y, QB_Y)
    stub(gates[0], gate_up(gates[0], 0.5, ROW_TOP), GA_Y)
    stub(gates[1], gate_up(gates[1], 0.5, ROW_TOP), GB_Y)
    track(nd, min(drains + [columns[1]]) - 0.2, max(drains + [columns[1]]) + 0.2)

    # latch pull-ups: ga | gb | nla | dir | vdda | dir_b | nlb | ga | gb
    latch_y = ROW_TOP - 1.0
    columns, gates = series("pmosHV", origin + 3.0, latch_y, 1.0, [0.45] * 4)
    stub(columns[0], ROW_TOP, GA_Y)
    stub(columns[2], ROW_TOP, VDDA_Y)
    stub(columns[4], ROW_TOP, GB_Y)
    for x, y in zip(gates, (GB_Y, DIR_Y, DIR_B_Y, GA_Y)):
        stub(x, gate_up(x, 0.45, ROW_TOP), y)

    # latch pull-downs: vss | dir | ga | gb | vss | ga | gb | dir_b | vss
    columns, gates = series("nmosHV", origin + 3.415, NMOS_Y, 0.5, [0.45] * 4)
    for x in columns[0::2]:
        box(METAL1, x - 0.08, NMOS_Y + 0.5, x + 0.08, VSS_RAIL[0] + 0.1)
    stub(columns[1], NMOS_Y, GA_Y)
    stub(columns[3], NMOS_Y, GB_Y)
    for x, y in zip(gates, (DIR_Y, GB_Y, GA_Y, DIR_B_Y)):
        stub(x, gate_down(x, 0.45, NMOS_Y), y)

    # n-well tap between switches and latch
    ntap(origin + 2.1, ROW_TOP + 0.7, origin + 2.6, ROW_TOP + 1.2)
    box(METAL1, origin + 2.05, ROW_TOP + 0.65, origin + 2.65, VDDA_Y + 0.15)
    via1(origin + 2.35, VDDA_Y)

    # latch nets
    track(DIR_Y, origin + 0.1, origin + 4.6)
    track(GA_Y, origin + 0.45, origin + 6.25)
    track(GB_Y, origin + 1.35, origin + 6.65)
    track(DIR_B_Y, origin + 1.0, origin + 6.65)

    # inputs to the top edge
    for x, y, name in ((origin + 0.3, DIR_Y, "dir%d" % k), (origin + 1.2, DIR_B_Y, "dir%d_b" % k)):
        via2(x, y)
        box(METAL3, x - 0.15, y - 0.15, x + 0.15, TOP_Y)
        label(METAL3_TEXT, name, x, TOP_Y - 0.2)


# CURRENT SOURCE ARRAY
box(METAL1, LEFT_VDDA - 0.4, VDDA_RAIL[0], RIGHT_VDDA + 0.4, VDDA_RAIL[1])
ntap(0.0, VDDA_RAIL[0] + 0.05, CORE_WIDTH, VDDA_RAIL[1] - 0.05)
array_dummy(0)
array_dummy(13)
for k in range(6):
    draw_slice(k)

track(SOURCE_GATE_Y, -0.5, CORE_WIDTH + 0.5)
track(CASCODE_GATE_Y, -0.5, CORE_WIDTH + 0.5)
track(QA_Y, 0.0, CORE_WIDTH - 7.0)
track(QB_Y, 1.7, CORE_WIDTH - 5.5)
track(VDDA_Y, LEFT_VDDA - 0.3, RIGHT_VDDA + 0.3)

# qa and qb each run between two vdda tracks, so that both see the same load and neither couples to a drain.
for y in SHIELD_Y:
    track(y, LEFT_VDDA - 0.3, RIGHT_VDDA + 0.3)
    via2(LEFT_VDDA, y)
    via2(RIGHT_VDDA, y)

box(NWELL, -0.7, -2.0, CORE_WIDTH + 0.7, ROW_TOP + 2.2)
box(THICK_OXIDE, -1.0, -2.2, CORE_WIDTH + 1.0, TOP_Y)

# TRANSISTORS
for x, net in zip(NPN_X, NPN_NETS):
    npn(x, net)

# SUBSTRATE TAPS
ptap(-0.3, VSS_RAIL[0] + 0.05, CORE_WIDTH + 0.3, VSS_RAIL[1] - 0.05)
box(METAL1, LEFT_VSS - 0.4, VSS_RAIL[0], RIGHT_VSS + 0.4, VSS_RAIL[1])
ptap(-0.15, NPN_Y + 4.15, CORE_WIDTH + 0.15, NPN_Y + 4.55)
ptap(-0.15, VSS_BOTTOM[0] + 0.05, CORE_WIDTH + 0.15, VSS_BOTTOM[1] - 0.05)
for u in range(7):
    ptap(SLICE_PITCH * u - 0.15, VSS_BOTTOM[1] - 0.05, SLICE_PITCH * u + 0.15, NPN_Y + 4.2)
box(METAL1, LEFT_VSS - 0.4, VSS_BOTTOM[0], RIGHT_VSS + 0.4, VSS_BOTTOM[1])
box(METAL2, LEFT_VSS - 0.4, VSS_BOTTOM[0], RIGHT_VSS + 0.4, VSS_BOTTOM[1])
x = 0.5
while x < CORE_WIDTH:
    via1(x, sum(VSS_BOTTOM) / 2)
    x += 1.0

# SUPPLY STRAPS
for x in (LEFT_VDDA, RIGHT_VDDA):
    box(METAL3, x - 0.3, VDDA_RAIL[0], x + 0.3, VDDA_Y + 0.15)
    via_stack(x, sum(VDDA_RAIL) / 2)
    via2(x, VDDA_Y)
for x in (LEFT_VSS, RIGHT_VSS):
    box(METAL3, x - 0.3, VSS_BOTTOM[0], x + 0.3, VSS_RAIL[1])
    via_stack(x, sum(VSS_RAIL) / 2)
    via2(x, sum(VSS_BOTTOM) / 2)

# PORTS
label(METAL1_TEXT, "vdda", LEFT_VDDA, sum(VDDA_RAIL) / 2)
label(METAL1_TEXT, "vss", LEFT_VSS, sum(VSS_RAIL) / 2)
label(METAL2_TEXT, "vbp", -0.3, SOURCE_GATE_Y)
label(METAL2_TEXT, "vbpc", -0.3, CASCODE_GATE_Y)
label(METAL2_TEXT, "qa", 0.2, QA_Y)
label(METAL2_TEXT, "qb", 1.9, QB_Y)

# OUTPUT
os.makedirs(os.path.dirname(GDS), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(GDS, options)
if not os.path.exists(GDS) or os.path.getsize(GDS) == 0:
    fail("%s was not written" % GDS)
extent = top.dbbox()
print("rt_frontend: %.2f x %.2f um, %s" % (extent.width(), extent.height(), GDS))
