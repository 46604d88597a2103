import os

import pya

CELL = "sense_frontend"
GDS = "build/gds/sense_frontend.gds"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(CELL)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "Metal1.text": (8, 25), "Metal2.text": (10, 25),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

STRIPE = 0.24     # metal1 of a source or drain beyond its device
TRACK = 0.3       # metal2 tracks and metal3 verticals
GATE = 0.35       # gate contacts, from the Activ edge
PITCH = 0.6       # metal2 track pitch


# drawing helpers

def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, text, x, y):
    top.shapes(layer[name + ".text"]).insert(pya.DText(text, pya.DTrans(x, y)))


cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
        assert cells[key] is not None, name
    return cells[key]


def place(cell, x, y, rotation=0):
    return top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))


def shapes(cell, name):
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in pya.Region(cell.begin_shapes_rec(layer[name])).each()]


# a MOS PCell with its stripes and fingers in the top cell's coordinates
class Device:
    def __init__(self, kind, finger_w, l, ng, x, y):
        cell = pcell(kind, model=f"sg13_lv_{kind}", w=f"{finger_w * ng:.3f}u", l=f"{l}u", ng=str(ng))
        place(cell, x, y)
        self.stripes = sorted({round((b.left + b.right) / 2 + x, 3) for b in shapes(cell, "Metal1")})
        self.fingers = sorted({(round(b.left + x, 3), round(b.right + x, 3)) for b in shapes(cell, "GatPoly")})
        activ = shapes(cell, "Activ")
        self.left = min(b.left for b in activ) + x
        self.right = max(b.right for b in activ) + x
        self.bottom = min(b.bottom for b in activ) + y
        self.top = max(b.top for b in activ) + y

    def edge(self, side):
        return self.top if side == "top" else self.bottom

    def outward(self, side):
        return 1 if side == "top" else -1


vias = []


# a track carries one net, so a via that would crowd another on it joins that one in metal1 instead
def via1(x, y):
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    for other_x, other_y in vias:
        if abs(other_y - y) < 0.01 and abs(other_x - x) < 0.41:
            box("Metal1", min(x, other_x) - 0.145, y - 0.145, max(x, other_x) + 0.145, y + 0.145)
            return
    vias.append((x, y))
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
    box("Metal3", x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def stack13(x, y):
    via1(x, y)
    via2(x, y)


def kit_via(x, y, bottom, top_layer):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=2, vn_rows=2), x, y)


def track(y, x1, x2):
    box("Metal2", x1, y - TRACK / 2, x2, y + TRACK / 2)


def vertical(x, y1, y2):
    box("Metal3", x - TRACK / 2, y1, x + TRACK / 2, y2)


def reach(device, index, y, via=True):
    x = device.stripes[index]
    if y > device.top:
        box("Metal1", x - STRIPE / 2, device.top - 0.1, x + STRIPE / 2, y + (0.145 if via else 0.1))
    else:
        box("Metal1", x - STRIPE / 2, device.bottom + 0.1, x + STRIPE / 2, y - (0.145 if via else 0.1))
    if via:
        via1(x, y)


def contact(x, y, via=True):
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    if via:
        via1(x, y)


# gate strap beside the Activ
def bar(device, side, x1, x2, contacts, via=True):
    edge, out = device.edge(side), device.outward(side)
    box("GatPoly", x1, edge + out * 0.10, x2, edge + out * 0.55)
    y = edge + out * GATE
    for x in contacts:
        contact(x, y, via)
    return y


# stripes that leave on the other side, where a gate contact fits
def free(device, nets, side_of, side, x1, x2):
    return [x for x, net in zip(device.stripes, nets)
            if side_of[net] != side and x - 0.15 >= x1 - 1e-6 and x + 0.15 <= x2 + 1e-6]


# a dummy's gate tied to its own source and drain, on the side where they leave
def dummy(device, finger, side):
    x1, x2 = device.fingers[finger]
    centre = (x1 + x2) / 2
    edge, out = device.edge(side), device.outward(side)
    box("GatPoly", min(x1, centre - 0.15), edge + out * 0.10, max(x2, centre + 0.15), edge + out * 0.55)
    y = edge + out * GATE
    contact(centre, y, via=False)
    box("Metal1", device.stripes[finger] - STRIPE / 2, y - 0.16, device.stripes[finger + 1] + STRIPE / 2, y + 0.16)
    return y


def wire(device, nets, targets):
    for index, net in enumerate(nets):
        y, via = targets[net]
        reach(device, index, y, via)


# vertical plan, Y_ the rows' Activ bottoms and T_ the metal2 tracks
# the two rows beside a channel each get their own tracks, so no stripe crosses one of the other row
RAIL_VSS = (0.0, 1.2)
Y_SINK = RAIL_VSS[1] + 0.7
T_SINK_VDD = Y_SINK - GATE
T_SENSE_SHIELD_LOW = Y_SINK + 0.51 + PITCH
T_SNB_SINK = T_SENSE_SHIELD_LOW + PITCH
T_SN_SINK = T_SNB_SINK + PITCH
T_SNB_CLAMP = T_SN_SINK + PITCH
T_SN_CLAMP = T_SNB_CLAMP + PITCH
T_SENSE_SHIELD_HIGH = T_SN_CLAMP + PITCH
T_VCLAMP = T_SENSE_SHIELD_HIGH + PITCH
Y_CLAMP = T_VCLAMP + GATE
T_CSB_CLAMP = Y_CLAMP + 2 + PITCH
T_CS_CLAMP = T_CSB_CLAMP + PITCH
T_SOURCES = T_CS_CLAMP + PITCH
T_STUB = T_SOURCES + PITCH
Y_SWITCH = T_STUB + GATE
T_SAE_B = Y_SWITCH + 2 + GATE
T_SHIELD = T_SAE_B + PITCH
T_LINES_SWITCH = T_SHIELD + PITCH
T_LINE_SHIELD_LOW = T_LINES_SWITCH + PITCH
T_DL_LOAD = T_LINE_SHIELD_LOW + PITCH
T_DLB_LOAD = T_DL_LOAD + PITCH
T_LINE_SHIELD_HIGH = T_DLB_LOAD + PITCH
T_REP_DL = T_LINE_SHIELD_HIGH + PITCH
T_VBP = T_REP_DL + PITCH
Y_LOAD = T_VBP + GATE
RAIL_VDD = (Y_LOAD + 2.25, Y_LOAD + 4.0)
Y_PRE = Y_LOAD + 2 + 2.7
T_EQ_B = Y_PRE - GATE
T_PRE_B = Y_PRE + 4 + GATE
T0_SHIELD = T_PRE_B + PITCH
T0_DL = T0_SHIELD + PITCH
T0_DLB = T0_DL + PITCH
T0_TOP_SHIELD = T0_DLB + PITCH
TOP = T0_TOP_SHIELD + 0.3

# metal3 verticals and jumpers
X_DL, X_DLB = -14.5, 14.5
X_VDD = (-15.3, 15.3)
X_VBP = -16.1
X_CENTRE = 0.0
X_SOURCE_JUMPER = 8.95
X_SENSE_JUMPER = 8.3

# loads, replica load and reference diode: one row of 2 um fingers at l = 0.5 um
# finger order D A A B B B B A A A A B B R R R | F B B A A A A B B B B A A D
# (A xld, B xldb, R xrep_ld, F xref_d, D dummy), A and B centred on x = 0
LOAD_LEFT = Device("pmos", 2, 0.5, 16, -13.79, Y_LOAD)
LOAD_RIGHT = Device("pmos", 2, 0.5, 14, -13.79 + 14.96, Y_LOAD)
LOAD_LEFT_NETS = ["VDD", "VDD", "DL", "VDD", "DLB", "VDD", "DLB", "VDD", "DL", "VDD", "DL", "VDD", "DLB",
                  "VDD", "rep_dl", "VDD", "rep_dl"]
LOAD_RIGHT_NETS = ["VBP", "VDD", "DLB", "VDD", "DL", "VDD", "DL", "VDD", "DLB", "VDD", "DLB", "VDD", "DL",
                   "VDD", "VDD"]

# branch switches with the replica switch between them, 2 um fingers
SWITCH = Device("pmos", 2, 0.13, 8, -5.64, Y_SWITCH)
REP_SWITCH = Device("pmos", 2, 0.13, 2, -0.66, Y_SWITCH)
SWITCH_B = Device("pmos", 2, 0.13, 8, 1.26, Y_SWITCH)
SWITCH_NETS = ["DL", "cs"] * 4 + ["DL"]
SWITCH_B_NETS = ["DLB", "csb"] * 4 + ["DLB"]
REP_SWITCH_NETS = ["rep_dl", "rep_s", "rep_dl"]

# clamps and replica clamp, 2 um fingers at l = 0.2 um, in islands; the end dummies stand alone on VSS
# because Magic gives a dummy that shares a signal net's diffusion that net's whole junction area again
# finger order D | A A | B B B B | A A | R R | B B | A A A A | B B | D
CLAMP_ISLANDS = [
    (1, ["VSS", "VSS"]),
    (2, ["cs", "SN", "cs"]),
    (4, ["csb", "SNB", "csb", "SNB", "csb"]),
    (2, ["cs", "SN", "cs"]),
    (2, ["rep_s", "vclamp", "rep_s"]),
    (2, ["csb", "SNB", "csb"]),
    (4, ["cs", "SN", "cs", "SN", "cs"]),
    (2, ["csb", "SNB", "csb"]),
    (1, ["VSS", "VSS"]),
]
clamps = []
x = -9.55
for ng, nets in CLAMP_ISLANDS:
    clamps.append((Device("pmos", 2, 0.2, ng, x, Y_CLAMP), nets))
    x = clamps[-1][0].right + 0.6

# triode sinks and replica sink, finger order D | A B | R | B A | D
SINK_DUMMY_LEFT = Device("nmos", 0.51, 1, 1, -6.81, Y_SINK)
SINK = Device("nmos", 0.51, 1, 2, -4.53, Y_SINK)
REP_SINK = Device("nmos", 0.26, 1, 1, -0.87, Y_SINK)
SINK_B = Device("nmos", 0.51, 1, 2, 1.47, Y_SINK)
SINK_DUMMY_RIGHT = Device("nmos", 0.51, 1, 1, 5.13, Y_SINK)
SINK_NETS = ["SN", "VSS", "SNB"]
SINK_B_NETS = ["SNB", "VSS", "SN"]
REP_SINK_NETS = ["vclamp", "VSS"]

# precharge, equalize, precharge in one island of 4 um fingers
PRECHARGE = Device("pmos", 4, 0.13, 3, -0.915, Y_PRE)
PRECHARGE_NETS = ["VDD", "DL", "DLB", "VDD"]

# sense enable inverter at the right end of the switch and sink rows
SAE_P = Device("pmos", 2, 0.13, 1, 9.2, Y_SWITCH)
SAE_N = Device("nmos", 1, 0.13, 1, 9.455, Y_SINK)
X_SAE = (SAE_P.fingers[0][0] + SAE_P.fingers[0][1]) / 2
X_SAE_B = X_SAE + 0.9


# load row
load_targets = {"VDD": (RAIL_VDD[0], False), "DL": (T_DL_LOAD, True), "DLB": (T_DLB_LOAD, True),
                "rep_dl": (T_REP_DL, True), "VBP": (T_VBP, True)}
load_sides = {"VDD": "top", "DL": "bottom", "DLB": "bottom", "rep_dl": "bottom", "VBP": "bottom"}
wire(LOAD_LEFT, LOAD_LEFT_NETS, load_targets)
wire(LOAD_RIGHT, LOAD_RIGHT_NETS, load_targets)
dummy(LOAD_LEFT, 0, "top")
dummy(LOAD_RIGHT, 13, "top")
x1, x2 = LOAD_LEFT.fingers[1][0], LOAD_RIGHT.fingers[12][1]
bar(LOAD_LEFT, "bottom", x1, x2,
    free(LOAD_LEFT, LOAD_LEFT_NETS, load_sides, "bottom", x1, x2)
    + free(LOAD_RIGHT, LOAD_RIGHT_NETS, load_sides, "bottom", x1, x2))
box("pSD", LOAD_LEFT.left - 0.18, Y_LOAD - 0.3, LOAD_RIGHT.right + 0.18, Y_LOAD + 2.3)

# switch row
switch_targets = {"DL": (T_LINES_SWITCH, True), "DLB": (T_LINES_SWITCH, True), "rep_dl": (T_REP_DL, True),
                  "cs": (T_SOURCES, True), "csb": (T_SOURCES, True), "rep_s": (T_SOURCES, True)}
switch_sides = {"DL": "top", "DLB": "top", "rep_dl": "top", "cs": "bottom", "csb": "bottom", "rep_s": "bottom"}
for device, nets in ((SWITCH, SWITCH_NETS), (SWITCH_B, SWITCH_B_NETS), (REP_SWITCH, REP_SWITCH_NETS)):
    wire(device, nets, switch_targets)
for device, nets in ((SWITCH, SWITCH_NETS), (SWITCH_B, SWITCH_B_NETS)):
    x1, x2 = device.fingers[0][0], device.fingers[-1][1]
    bar(device, "top", x1, x2, free(device, nets, switch_sides, "top", x1, x2))
x1, x2 = REP_SWITCH.stripes[0] - 0.15, REP_SWITCH.stripes[-1] + 0.15
bar(REP_SWITCH, "bottom", x1, x2, free(REP_SWITCH, REP_SWITCH_NETS, switch_sides, "bottom", x1, x2))
track(T_STUB, REP_SWITCH.stripes[0] - 0.2, REP_SWITCH.stripes[-1] + 0.2)
via2(X_CENTRE, T_STUB)
box("pSD", SWITCH.left - 0.18, Y_SWITCH - 0.3, SWITCH_B.right + 0.18, Y_SWITCH + 2.3)

# clamp row
clamp_targets = {"cs": (T_CS_CLAMP, True), "csb": (T_CSB_CLAMP, True), "rep_s": (T_SOURCES, True),
                 "SN": (T_SN_CLAMP, True), "SNB": (T_SNB_CLAMP, True), "vclamp": (T_VCLAMP, True),
                 "VSS": (T_SENSE_SHIELD_HIGH, True)}
clamp_sides = {"cs": "top", "csb": "top", "rep_s": "top", "SN": "bottom", "SNB": "bottom", "vclamp": "bottom"}
for device, nets in clamps:
    wire(device, nets, clamp_targets)
dummy(clamps[0][0], 0, "bottom")
dummy(clamps[-1][0], 0, "bottom")
matched = clamps[1:-1]
x1, x2 = matched[0][0].fingers[0][0], matched[-1][0].fingers[-1][1]
bar(matched[0][0], "bottom", x1, x2,
    [x for device, nets in matched for x in free(device, nets, clamp_sides, "bottom", x1, x2)])
box("pSD", clamps[0][0].left - 0.18, Y_CLAMP - 0.3, clamps[-1][0].right + 0.18, Y_CLAMP + 2.3)

# sink row
sink_targets = {"SN": (T_SN_SINK, True), "SNB": (T_SNB_SINK, True), "vclamp": (T_VCLAMP, True),
                "VSS": (RAIL_VSS[1], False)}
sink_sides = {"SN": "top", "SNB": "top", "vclamp": "top", "VSS": "bottom"}
for device, nets in ((SINK, SINK_NETS), (REP_SINK, REP_SINK_NETS), (SINK_B, SINK_B_NETS),
                     (SINK_DUMMY_LEFT, ["VSS", "VSS"]), (SINK_DUMMY_RIGHT, ["VSS", "VSS"])):
    wire(device, nets, sink_targets)
for device in (SINK_DUMMY_LEFT, SINK_DUMMY_RIGHT):
    y = dummy(device, 0, "bottom")
    box("Metal1", device.stripes[0] - STRIPE / 2, RAIL_VSS[1] - 0.1, device.stripes[1] + STRIPE / 2, y)
x1, x2 = SINK.stripes[0] - 0.15, SINK_B.stripes[-1] + 0.15
bar(SINK, "bottom", x1, x2,
    [x for device, nets in ((SINK, SINK_NETS), (REP_SINK, REP_SINK_NETS), (SINK_B, SINK_B_NETS))
     for x in free(device, nets, sink_sides, "bottom", x1, x2)])

# precharge and equalize
wire(PRECHARGE, PRECHARGE_NETS, {"VDD": (RAIL_VDD[1], False), "DL": (T0_DL, True), "DLB": (T0_DLB, True)})
(pre_left, pre_right), (eq_left, eq_right), (preb_left, preb_right) = PRECHARGE.fingers
bar(PRECHARGE, "top", PRECHARGE.stripes[0] - 0.15, pre_right, [PRECHARGE.stripes[0]])
bar(PRECHARGE, "top", preb_left, PRECHARGE.stripes[-1] + 0.15, [PRECHARGE.stripes[-1]])
eq_centre = (eq_left + eq_right) / 2
bar(PRECHARGE, "bottom", eq_centre - 0.15, eq_centre + 0.15, [eq_centre])

# sense enable inverter
reach(SAE_P, 0, T_SHIELD)
reach(SAE_P, 1, T_SAE_B)
bar(SAE_P, "bottom", X_SAE - 0.15, X_SAE + 0.15, [X_SAE])
via2(X_SAE, T_STUB)
reach(SAE_N, 0, RAIL_VSS[1], via=False)
y_gate = bar(SAE_N, "top", SAE_N.stripes[0] - 0.15, SAE_N.fingers[0][1], [SAE_N.stripes[0]])
via2(X_SAE, y_gate)
box("Metal1", SAE_N.stripes[1] - STRIPE / 2, SAE_N.top - 0.1, SAE_N.stripes[1] + STRIPE / 2, y_gate + 0.145)
box("Metal1", SAE_N.stripes[1] - STRIPE / 2, y_gate - 0.145, X_SAE_B, y_gate + 0.145)
stack13(X_SAE_B, y_gate)
vertical(X_SAE, y_gate - 0.195, T_STUB + 0.195)
vertical(X_SAE_B, y_gate - 0.195, T_SAE_B + 0.195)
via2(X_SAE_B, T_SAE_B)

# rails and taps
box("Metal1", -16.8, RAIL_VSS[0], 16.8, RAIL_VSS[1])
place(pcell("ptap1", w="33u", l="1u"), -16.5, RAIL_VSS[0] + 0.1)
box("Metal1", -15.5, RAIL_VDD[0], 15.5, RAIL_VDD[1])
place(pcell("ntap1", w="26u", l="1u"), -13.0, RAIL_VDD[0] + 0.5)
box("NWell", -14.3, Y_CLAMP - 1.0, 14.3, TOP)

# tracks, shields on both sides of the DL, DLB and SN, SNB groups so that the pairs see equal neighbours
track(T_SINK_VDD, -15.45, 15.45)
track(T_SENSE_SHIELD_LOW, -8.5, 8.5)
track(T_SENSE_SHIELD_HIGH, -9.7, 9.7)
track(T_SNB_SINK, -4.6, X_SENSE_JUMPER + 0.2)
track(T_SN_SINK, -X_SENSE_JUMPER - 0.2, 4.6)
track(T_SNB_CLAMP, -5.5, X_SENSE_JUMPER + 0.2)
track(T_SN_CLAMP, -X_SENSE_JUMPER - 0.2, 5.5)
track(T_VCLAMP, clamps[0][0].left, 16.55)
track(T_CSB_CLAMP, -6.05, X_SOURCE_JUMPER + 0.2)
track(T_CS_CLAMP, -X_SOURCE_JUMPER - 0.2, 6.05)
track(T_SOURCES, -X_SOURCE_JUMPER - 0.2, -1.7)
track(T_SOURCES, -0.73, 0.73)
track(T_SOURCES, 1.7, X_SOURCE_JUMPER + 0.2)
track(T_SAE_B, SWITCH.left, X_SAE_B + 0.195)
track(T_SHIELD, -15.45, 15.45)
track(T_LINES_SWITCH, -14.65, -1.2)
track(T_LINES_SWITCH, 1.2, 14.65)
track(T_DL_LOAD, -14.65, 12.2)
track(T_DLB_LOAD, -12.2, 14.65)
track(T_LINE_SHIELD_LOW, -15.45, 15.45)
track(T_LINE_SHIELD_HIGH, -15.45, 15.45)
track(T_REP_DL, -1.47, 0.8)
track(T_VBP, X_VBP - 0.35, 12.2)
track(T_EQ_B, -4.0, eq_centre + 0.2)
track(T_PRE_B, -1.0, 4.0)
track(T0_SHIELD, -15.45, 15.45)
track(T0_DL, -14.65, 1.0)
track(T0_DLB, -1.0, 14.65)
track(T0_TOP_SHIELD, -15.45, 15.45)

# jumpers between the tracks of the clamp row and of the rows beside it
for side, upper, lower in ((-1, T_SN_CLAMP, T_SN_SINK), (1, T_SNB_CLAMP, T_SNB_SINK)):
    vertical(side * X_SENSE_JUMPER, lower - 0.195, upper + 0.195)
    via2(side * X_SENSE_JUMPER, lower)
    via2(side * X_SENSE_JUMPER, upper)
for side, lower in ((-1, T_CS_CLAMP), (1, T_CSB_CLAMP)):
    vertical(side * X_SOURCE_JUMPER, lower - 0.195, T_SOURCES + 0.195)
    via2(side * X_SOURCE_JUMPER, lower)
    via2(side * X_SOURCE_JUMPER, T_SOURCES)

# data lines, supply and the centre VSS line for the replica switch gate
for x, y_list in ((X_DL, (T_LINES_SWITCH, T_DL_LOAD, T0_DL)), (X_DLB, (T_LINES_SWITCH, T_DLB_LOAD, T0_DLB))):
    vertical(x, y_list[0] - 0.195, y_list[-1] + 0.195)
    for y in y_list:
        via2(x, y)
for x in X_VDD:
    vertical(x, T_SINK_VDD - 0.195, T0_TOP_SHIELD + 0.195)
    for y in (T_SINK_VDD, T_SHIELD, T_LINE_SHIELD_LOW, T_LINE_SHIELD_HIGH, T0_SHIELD, T0_TOP_SHIELD):
        via2(x, y)
    stack13(x, (RAIL_VDD[0] + RAIL_VDD[1]) / 2)
vertical(X_CENTRE, (RAIL_VSS[0] + RAIL_VSS[1]) / 2 - 0.195, T_STUB + 0.195)
stack13(X_CENTRE, (RAIL_VSS[0] + RAIL_VSS[1]) / 2)
via2(X_CENTRE, T_SENSE_SHIELD_LOW)
via2(X_CENTRE, T_SENSE_SHIELD_HIGH)

# reference resistor: ten 34 um segments of rppd in series, VBP end at the bottom, VSS end at the top
SEGMENTS = 10
resistor = pcell("rppd", w="0.5u", l="34u", b="0")
segment_y = [-1.1 - 0.8 * (SEGMENTS - 1 - k) for k in range(SEGMENTS)]
x_right = X_VBP + 34.28
for y in segment_y:
    place(resistor, x_right, y, rotation=90)
left_pin = (X_VBP - 0.15, X_VBP + 0.15)
right_pin = (x_right + 0.13, x_right + 0.43)
for k in range(SEGMENTS - 1):
    pin = right_pin if k % 2 == 0 else left_pin
    box("Metal1", pin[0], segment_y[k] + 0.02, pin[1], segment_y[k + 1] + 0.48)
box("Metal1", left_pin[0], segment_y[-1] + 0.02, left_pin[1], RAIL_VSS[0] + 0.1)
stack13(X_VBP, segment_y[0] + 0.25)
vertical(X_VBP, segment_y[0] + 0.25 - 0.195, T_VBP + 0.35)

# reference MIM on VBP, beside the load row
REF_MIM = (-43.4, TOP - 26.6)
place(pcell("cmim", w="26u", l="26u"), *REF_MIM)
box("Metal5", REF_MIM[0] + 26.6, T_VBP - 0.35, X_VBP + 0.4, T_VBP + 0.35)
kit_via(X_VBP, T_VBP, "Metal2", "Metal5")
y_top_plate = (RAIL_VDD[0] + RAIL_VDD[1]) / 2
kit_via(X_VDD[0], y_top_plate, "Metal3", "TopMetal1")
box("TopMetal1", REF_MIM[0] + 25.0, y_top_plate - 0.82, X_VDD[0], y_top_plate + 0.82)

# replica MIM on VCLAMP, beside the clamp row
REP_MIM = (17.4, 1.0)
place(pcell("cmim", w="18u", l="18u"), *REP_MIM)
kit_via(16.2, T_VCLAMP, "Metal2", "TopMetal1")
box("TopMetal1", 16.2, T_VCLAMP - 0.82, REP_MIM[0] + 1.0, T_VCLAMP + 0.82)
box("Metal5", 16.0, 0.25, REP_MIM[0] - 0.6, 0.95)
kit_via(16.35, 0.6, "Metal1", "Metal5")

# ports
label("Metal2", "DL", -14.0, T0_DL)
label("Metal2", "DLB", 14.0, T0_DLB)
label("Metal2", "SN", -7.5, T_SN_CLAMP)
label("Metal2", "SNB", 7.5, T_SNB_CLAMP)
label("Metal2", "SAE", X_SAE, T_STUB)
label("Metal2", "PRE_B", 3.8, T_PRE_B)
label("Metal2", "EQ_B", -3.8, T_EQ_B)
label("Metal2", "VBP", 11.5, T_VBP)
label("Metal1", "VDD", 0.0, (RAIL_VDD[0] + RAIL_VDD[1]) / 2)
label("Metal1", "VSS", 0.0, (RAIL_VSS[0] + RAIL_VSS[1]) / 2)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
