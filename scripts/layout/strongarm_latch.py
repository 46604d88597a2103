import os

import pya

CELL = "strongarm_latch"
OUTPUT = "build/gds/strongarm_latch.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
VIA_LEVELS = {1: ("Metal1", "Via1", "Metal2"), 2: ("Metal2", "Via2", "Metal3"),
              3: ("Metal3", "Via3", "Metal4")}

CUT = 0.16
VIA = 0.19
PAD = 0.29
GATE_PAD = 0.30

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)
pcells = {}


def rect(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(net, layer, x0, y0, x1, y1):
    # the net name documents the box; connectivity comes from the geometry
    rect(layer, x0, y0, x1, y1)


def label(net, layer, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(net, pya.DTrans(x, y)))


def via(net, level, x, y, pad=PAD, height=None):
    lower, cut, upper = VIA_LEVELS[level]
    half_x = pad / 2
    half_y = (height or pad) / 2
    rect(cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    wire(net, lower, x - half_x, y - half_y, x + half_x, y + half_y)
    wire(net, upper, x - half_x, y - half_y, x + half_x, y + half_y)


def stack(net, x, y, bottom, top_level, pad=0.4, height=None):
    for level in range(bottom, top_level):
        via(net, level, x, y, pad, height)


def gate_contact(net, x, y):
    half = GATE_PAD / 2
    rect("GatPoly", x - half, y - half, x + half, y + half)
    rect("Cont", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    wire(net, "Metal1", x - half, y - half, x + half, y + half)


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(kind, "SG13_dev", params)
        assert cell is not None, kind
        pcells[key] = cell
    return pcells[key]


def unique_boxes(cell, layer):
    boxes = {(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
             for b in (s.dbbox() for s in cell.shapes(layout.layer(*LAYERS[layer])).each())}
    return sorted(boxes)


def mos_cell(kind, w, l, ng=1):
    return pcell(kind, {"model": "sg13_lv_" + kind, "w": w, "l": l, "ng": str(ng)})


def activ_box(cell):
    activ = unique_boxes(cell, "Activ")
    return (min(b[0] for b in activ), min(b[1] for b in activ),
            max(b[2] for b in activ), max(b[3] for b in activ))


class Device:
    """A kit MOS PCell with its Activ's lower left corner at (x, y)."""

    def __init__(self, name, kind, w, l, ng, x, y):
        cell = mos_cell(kind, w, l, ng)
        x0, y0, x1, y1 = activ_box(cell)
        self.name = name
        self.dx = x - x0
        self.dy = y - y0
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(self.dx, self.dy)))
        self.left = x
        self.right = x1 + self.dx
        self.bottom = y
        self.top = y1 + self.dy
        self.strips = [(b[0] + self.dx, b[2] + self.dx, b[1] + self.dy, b[3] + self.dy)
                       for b in unique_boxes(cell, "Metal1")]
        self.gates = [(b[0] + self.dx, b[2] + self.dx, b[1] + self.dy, b[3] + self.dy)
                      for b in unique_boxes(cell, "GatPoly")]

    def strip_x(self, index):
        return (self.strips[index][0] + self.strips[index][1]) / 2

    def gate_x(self, index):
        return (self.gates[index][0] + self.gates[index][1]) / 2


def place(name, kind, w, l, x_inner, y, side, ng=1):
    """Places a device with its Activ running outward from x_inner on the given side."""
    x0, _, x1, _ = activ_box(mos_cell(kind, w, l, ng))
    x_left = x_inner if side > 0 else x_inner - (x1 - x0)
    return Device(name, kind, w, l, ng, x_left, y)


def um(value):
    return f"{value:g}u"


def inner_index(side):
    return 0 if side > 0 else -1


def inner(device, side):
    return device.strips[0] if side > 0 else device.strips[-1]


def outer(device, side):
    return device.strips[-1] if side > 0 else device.strips[0]


def centre(strip):
    return (strip[0] + strip[1]) / 2


def extend(net, strip, y):
    wire(net, "Metal1", strip[0], min(strip[2], y), strip[1], max(strip[3], y))


def strip_via(net, strip, y, level_top=2):
    """Two stacked cuts on a source or drain strip, up to the given metal."""
    x = centre(strip)
    for level in range(1, level_top):
        lower, cut, upper = VIA_LEVELS[level]
        for offset in (-0.205, 0.205):
            rect(cut, x - VIA / 2, y + offset - VIA / 2, x + VIA / 2, y + offset + VIA / 2)
        wire(net, lower, x - PAD / 2, y - 0.35, x + PAD / 2, y + 0.35)
        wire(net, upper, x - PAD / 2, y - 0.35, x + PAD / 2, y + 0.35)


def bridge(p, n, near_p, near_n):
    """Poly between the gates of a PMOS and an NMOS that share a column."""
    gate_p = p.gates[0]
    gate_n = n.gates[0]
    end_p = gate_p[2] if near_p == "bottom" else gate_p[3]
    end_n = gate_n[3] if near_n == "top" else gate_n[2]
    rect("GatPoly", min(gate_p[0], gate_n[0]), end_n, max(gate_p[1], gate_n[1]), end_p)


def joiner(net, p, n, index_p, index_n):
    strip_p = p.strips[index_p]
    strip_n = n.strips[index_n]
    wire(net, "Metal1", min(strip_p[0], strip_n[0]), min(strip_p[2], strip_n[2]),
         max(strip_p[1], strip_n[1]), max(strip_p[3], strip_n[3]))


def column_pad(net, p, n, y, toward):
    """Gate contact on a column bridge, kept clear of the drain joiner on the other side."""
    gate_left = max(p.gates[0][0], n.gates[0][0])
    gate_right = min(p.gates[0][1], n.gates[0][1])
    if toward < 0:
        x = gate_right - 0.07 - GATE_PAD / 2
    else:
        x = gate_left + 0.07 + GATE_PAD / 2
    gate_contact(net, x, y)
    return x


# input pair
# one PCell per row: dummy, A A B B B B A A, dummy, with ABBA in the top row and
# BAAB below, so both devices share one centroid; the dummies tie to the tail
FINGER_W = 4.0
ROW_GAP = 0.8
Y_ROW_BOTTOM = 0.0
Y_ROW_TOP = Y_ROW_BOTTOM + FINGER_W + ROW_GAP
X_NODE = 4.9
X_SENSE = 4.1
Y_NODE_TOP = Y_ROW_TOP + 3.4 + 0.45
TRACK_W = 0.7
GATE_TRACK_W = 0.4

rows = {}
for row, y0 in (("top", Y_ROW_TOP), ("bottom", Y_ROW_BOTTOM)):
    rows[row] = Device("xin_" + row, "pmos", "40u", "0.26u", 10, -3.35, y0)

row_nets = {
    "top": {"outer": "node1", "inner": "node2", "a": "SN", "b": "SNB", "pads": 1},
    "bottom": {"outer": "node2", "inner": "node1", "a": "SNB", "b": "SN", "pads": -1},
}
strip_roles = ["tail", "tail", "outer", "tail", "inner", "tail", "inner", "tail", "outer", "tail", "tail"]
gate_roles = ["dummy", "a", "a", "b", "b", "b", "b", "a", "a", "dummy"]
net_side = {"node1": -1, "node2": 1, "SN": -1, "SNB": 1}
gate_tracks = {}

for row, device in rows.items():
    nets = row_nets[row]
    y0 = device.bottom

    # source and drain tracks on metal2; node1 takes the upper track of both rows and
    # node2 the lower, so each node has one track beside a row of gate contacts
    tracks = {"tail": y0 + 2.0, "upper": y0 + 3.4, "lower": y0 + 0.6}
    track_net = {"tail": "tail", "upper": "node1", "lower": "node2"}
    for track, y in tracks.items():
        net = track_net[track]
        indices = [i for i, role in enumerate(strip_roles)
                   if (nets.get(role) or role) == net]
        xs = [centre(device.strips[i]) for i in indices]
        if net == "tail":
            x0, x1 = min(xs) - PAD / 2, max(xs) + PAD / 2
        else:
            side = net_side[net]
            x0 = min(min(xs) - PAD / 2, side * (X_NODE + 0.35))
            x1 = max(max(xs) + PAD / 2, side * (X_NODE + 0.35))
        wire(net, "Metal2", x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
        for i in indices:
            strip = device.strips[i]
            wire(net, "Metal1", centre(strip) - PAD / 2, y - 0.35, centre(strip) + PAD / 2, y + 0.35)
            for offset in (-0.205, 0.205):
                rect("Via1", centre(strip) - VIA / 2, y + offset - VIA / 2,
                     centre(strip) + VIA / 2, y + offset + VIA / 2)
        if net == "tail":
            for offset in (-0.205, 0.205):
                via("tail", 2, 0.0, y + offset, pad=0.5)
        else:
            x = net_side[net] * X_NODE
            for offset in (-0.205, 0.205):
                via(net, 2, x, y + offset, pad=0.5)

    # gate contacts and the two gate tracks beyond them
    sign = nets["pads"]
    edge = device.top if sign > 0 else device.bottom
    y_contact = edge + sign * 0.38
    y_inner = edge + sign * 0.88
    y_outer = edge + sign * 1.58
    gate_tracks[(row, "b")] = y_inner
    gate_tracks[(row, "a")] = y_outer
    for i, role in enumerate(gate_roles):
        x = device.gate_x(i)
        rect("GatPoly", x - GATE_PAD / 2, edge + sign * 0.18, x + GATE_PAD / 2, y_contact)
        if role == "dummy":
            gate_contact("tail", x, y_contact)
            strip = device.strips[0] if i == 0 else device.strips[-1]
            extend("tail", strip, y_contact + sign * GATE_PAD / 2)
            wire("tail", "Metal1", strip[0] if i == 0 else x, y_contact - GATE_PAD / 2,
                 x if i == 0 else strip[1], y_contact + GATE_PAD / 2)
            continue
        net = nets[role]
        y_track = y_outer if role == "a" else y_inner
        gate_contact(net, x, y_contact)
        wire(net, "Metal1", x - GATE_PAD / 2, y_contact, x + GATE_PAD / 2, y_track + sign * PAD / 2)
        via(net, 1, x, y_track)
    for role, y in (("a", y_outer), ("b", y_inner)):
        net = nets[role]
        xs = [device.gate_x(i) for i, r in enumerate(gate_roles) if r == role]
        x_end = net_side[net] * (X_SENSE + 0.25)
        wire(net, "Metal2", min(min(xs) - PAD / 2, x_end), y - GATE_TRACK_W / 2,
             max(max(xs) + PAD / 2, x_end), y + GATE_TRACK_W / 2)
        via(net, 2, net_side[net] * X_SENSE, y, pad=0.4)

# one implant across the gap between the rows
rect("pSD", rows["bottom"].left - 0.18, rows["bottom"].top, rows["top"].right + 0.18, rows["top"].bottom)

# tail sources between the rows
for i, role in enumerate(strip_roles):
    if role == "tail":
        upper = rows["top"].strips[i]
        lower = rows["bottom"].strips[i]
        wire("tail", "Metal1", upper[0], lower[3], upper[1], upper[2])

# sense inputs on metal3, equal in length on both sides
y_sense_top = max(gate_tracks[("top", "a")], gate_tracks[("top", "b")])
y_sense_bottom = min(gate_tracks[("bottom", "a")], gate_tracks[("bottom", "b")])
for net, side in (("SN", -1), ("SNB", 1)):
    wire(net, "Metal3", side * X_SENSE - 0.2, y_sense_bottom - 0.2, side * X_SENSE + 0.2, y_sense_top + 0.2)
    label(net, "Metal3", side * X_SENSE, Y_ROW_TOP - ROW_GAP / 2)

# tail device
# both gates meet on one poly bar below the device, and the strobe reaches it from the
# metal4 spine at x = 0.9 because the tail itself runs up the axis on metal3
Y_TAIL = 11.9
xtail = Device("xtail", "pmos", "2.5u", "0.13u", 2, -0.66, Y_TAIL)
y_tail_bar = Y_TAIL - 0.4
rect("GatPoly", xtail.gates[0][0], y_tail_bar - 0.15, xtail.gates[1][1], xtail.gates[0][2])
rect("GatPoly", xtail.gate_x(0) - GATE_PAD / 2, y_tail_bar - 0.15, xtail.gate_x(1) + GATE_PAD / 2, y_tail_bar + 0.15)
for index in (0, 1):
    x = xtail.gate_x(index)
    rect("Cont", x - CUT / 2, y_tail_bar - CUT / 2, x + CUT / 2, y_tail_bar + CUT / 2)
wire("strobe_b", "Metal1", xtail.gate_x(0) - GATE_PAD / 2, y_tail_bar - 0.15, 1.045, y_tail_bar + 0.15)
stack("strobe_b", 0.9, y_tail_bar, 1, 4)
wire("strobe_b", "Metal4", -0.2, y_tail_bar - 0.2, 1.1, y_tail_bar + 0.2)
strip_via("tail", xtail.strips[1], (xtail.bottom + xtail.top) / 2, level_top=3)

# well tap rows above the tail and below the input pair
Y_TOP_TAP = 13.7
Y_MID_TAP = -3.4
for index in (0, 2):
    extend("VDD", xtail.strips[index], Y_TOP_TAP + 0.5)

# cross-coupled inverters, isolation inverters and resets, drawn for both sides
# left: node1, out1, out1_b; right: node2, out2, out2_b
Y_P_NEAR = -6.9
Y_GAP = Y_P_NEAR - 1.0
Y_N_NEAR = Y_GAP - 1.4
Y_J_TAP = Y_N_NEAR - 3.4
Y_RESET = Y_J_TAP - 0.7
Y_STROBE = Y_RESET - 0.5
CROSS = 0.55
X_CROSS = 0.60
X_ISO = 2.1
X_RESET_OUT = 0.8
X_RESET_NODE = 4.24

half = {-1: {"node": "node1", "out": "out1", "other": "out2", "out_b": "out1_b",
             "devices": ("xcp1", "xcn1", "xiso1p", "xiso1n", "xreset3", "xreset1")},
        1: {"node": "node2", "out": "out2", "other": "out1", "out_b": "out2_b",
            "devices": ("xcp2", "xcn2", "xiso2p", "xiso2n", "xreset4", "xreset2")}}
iso_drop = {}

for side, nets in half.items():
    names = nets["devices"]

    # pmos drains face the axis, so the two outputs cross over the shortest distance
    xcp = place(names[0], "pmos", "3u", "0.13u", side * X_CROSS, Y_P_NEAR, side)
    xcn = place(names[1], "nmos", "2u", "0.2u", side * X_CROSS, Y_N_NEAR - 2.0, side)
    xisop = place(names[2], "pmos", "1u", "0.13u", side * X_ISO, Y_P_NEAR, side)
    xison = place(names[3], "nmos", "0.5u", "0.13u", side * X_ISO, Y_N_NEAR - 0.5, side)

    bridge(xcp, xcn, "bottom", "top")
    bridge(xisop, xison, "bottom", "top")
    joiner(nets["out"], xcp, xcn, inner_index(side), inner_index(side))
    joiner(nets["out_b"], xisop, xison, inner_index(side), inner_index(side))

    # node on the pmos source, reached from the metal3 drain line
    y_node = Y_P_NEAR + 2.0
    wire(nets["node"], "Metal2", side * (X_NODE + 0.25), y_node - 0.35, centre(outer(xcp, side)), y_node + 0.35)
    strip_via(nets["node"], outer(xcp, side), y_node)
    for offset in (-0.205, 0.205):
        via(nets["node"], 2, side * X_NODE, y_node + offset, pad=0.5)

    # supplies of both inverters
    extend("VDD", outer(xisop, side), Y_MID_TAP + 0.5)
    extend("VSS", outer(xcn, side), Y_J_TAP + 0.5)
    extend("VSS", outer(xison, side), Y_J_TAP + 0.5)

    # the output crosses to the opposite gates at Y_GAP + side * CROSS; equal stubs
    # from both gate contacts make the crossing symmetric
    x_out = centre(inner(xcp, side))
    y_own = Y_GAP - side * CROSS
    y_other = Y_GAP + side * CROSS
    x_pad = column_pad(nets["other"], xcp, xcn, Y_GAP, side)
    wire(nets["other"], "Metal1", x_pad - GATE_PAD / 2, min(Y_GAP, y_other), x_pad + GATE_PAD / 2, max(Y_GAP, y_other))
    via(nets["other"], 1, x_pad, y_other)
    via(nets["out"], 1, x_out, y_own)
    x_iso_pad = column_pad(nets["out"], xisop, xison, Y_GAP, side)
    wire(nets["out"], "Metal1", x_iso_pad - GATE_PAD / 2, min(Y_GAP, y_own), x_iso_pad + GATE_PAD / 2, max(Y_GAP, y_own))
    via(nets["out"], 1, x_iso_pad, y_own)
    wire(nets["out"], "Metal2", min(x_iso_pad, -x_pad) - PAD / 2, y_own - 0.15, max(x_iso_pad, -x_pad) + PAD / 2, y_own + 0.15)

    # isolation output drops to the sr latch on metal3
    x_drop = centre(inner(xisop, side))
    stack(nets["out_b"], x_drop, Y_GAP - 1.1, 1, 3, pad=0.5, height=PAD)
    iso_drop[side] = x_drop

    # resets
    reset_out = place(names[4], "nmos", "0.3u", "0.13u", side * X_RESET_OUT, Y_RESET, side)
    reset_node = place(names[5], "nmos", "0.3u", "0.13u", side * X_RESET_NODE, Y_RESET, side)
    extend("VSS", outer(reset_out, side), Y_J_TAP + 0.5)
    extend("VSS", inner(reset_node, side), Y_J_TAP + 0.5)
    y_xcn_via = xcn.bottom + 0.4
    x_out_line = (centre(inner(xcn, side)) + centre(inner(reset_out, side))) / 2
    stack(nets["out"], x_out_line, y_xcn_via, 1, 2, pad=PAD)
    stack(nets["out"], x_out_line, Y_RESET + 0.15, 1, 2, pad=PAD)
    wire(nets["out"], "Metal2", x_out_line - PAD / 2, Y_RESET + 0.15, x_out_line + PAD / 2, y_xcn_via)
    x_node_reset = centre(outer(reset_node, side))
    stack(nets["node"], x_node_reset, Y_RESET + 0.15, 1, 3)
    wire(nets["node"], "Metal3", side * X_NODE - 0.25, Y_RESET + 0.15, side * X_NODE + 0.25, Y_NODE_TOP)
    for device in (reset_out, reset_node):
        x = device.gate_x(0)
        rect("GatPoly", x - GATE_PAD / 2, Y_STROBE, x + GATE_PAD / 2, Y_RESET - 0.18)
        gate_contact("strobe_b", x, Y_STROBE)
        via("strobe_b", 1, x, Y_STROBE)

# tail reset on the axis
reset_tail = Device("xreset5", "nmos", "0.3u", "0.13u", 1, -0.405, Y_RESET)
extend("VSS", reset_tail.strips[1], Y_J_TAP + 0.5)
stack("tail", reset_tail.strip_x(0), Y_RESET + 0.15, 1, 3)
wire("tail", "Metal3", -0.25, Y_RESET + 0.15, 0.25, xtail.top - 0.2)
wire("tail", "Metal3", reset_tail.strip_x(0) - PAD / 2, Y_RESET + 0.15 - PAD / 2, 0.0, Y_RESET + 0.15 + PAD / 2)
x = reset_tail.gate_x(0)
rect("GatPoly", x - GATE_PAD / 2, Y_STROBE, x + GATE_PAD / 2, Y_RESET - 0.18)
gate_contact("strobe_b", x, Y_STROBE)
via("strobe_b", 1, x, Y_STROBE)

# strobe line under the resets, fed from the spine at two points
wire("strobe_b", "Metal2", -X_RESET_NODE - 0.7, Y_STROBE - 0.2, X_RESET_NODE + 0.7, Y_STROBE + 0.2)
for x in (-0.9, 0.9):
    stack("strobe_b", x, Y_STROBE, 2, 4)
wire("strobe_b", "Metal4", -1.1, Y_STROBE - 0.2, 1.1, Y_STROBE + 0.2)

# sr latch row, nmos on top, and the strobe chain below it, sharing the pmos rail
Y_SR_TAP = Y_STROBE - 1.35
Y_SR_N_NEAR = Y_SR_TAP - 1.6
Y_SR_GAP = Y_SR_N_NEAR - 1.0
Y_SR_P_NEAR = Y_SR_GAP - 1.0
Y_LOGIC_TAP = Y_SR_P_NEAR - 2.7
Y_CH_P_NEAR = Y_LOGIC_TAP - 2.4
Y_CH_GAP = Y_CH_P_NEAR - 0.4
Y_CH_N_NEAR = Y_CH_GAP - 0.4
Y_CH_TAP = Y_CH_N_NEAR - 2.35


def nand(side, d0, nets, names, p_widths):
    """Two-input nand: column a (gate nets['a']) outside column b, output on column a's inner strips."""
    columns = {}
    for column, d, p_w, (p_name, n_name) in (("b", d0, p_widths[1], names[1]), ("a", d0 + 1.11, p_widths[0], names[0])):
        p = place(p_name, "pmos", um(p_w), "0.13u", side * d, Y_SR_P_NEAR - p_w, side)
        n = place(n_name, "nmos", "1u", "0.13u", side * d, Y_SR_N_NEAR, side)
        bridge(p, n, "top", "bottom")
        columns[column] = (p, n)
    pa, na = columns["a"]
    pb, nb = columns["b"]

    # output and pull-up pair
    joiner(nets["out"], pa, na, inner_index(side), inner_index(side))
    wire(nets["out"], "Metal1", centre(inner(pa, side)), Y_SR_P_NEAR - min(p_widths),
         centre(outer(pb, side)), Y_SR_P_NEAR)

    # series pair, joined beyond the far edge of the nmos
    y_bar = Y_SR_N_NEAR + 1.0 + 0.18
    for strip in (outer(na, side), outer(nb, side)):
        extend(nets["stack"], strip, y_bar + 0.2)
    wire(nets["stack"], "Metal1", outer(nb, side)[0], y_bar, outer(na, side)[1], y_bar + 0.2)

    # supplies
    extend("VDD", outer(pa, side), Y_LOGIC_TAP + 0.5)
    extend("VDD", inner(pb, side), Y_LOGIC_TAP + 0.5)
    extend("VSS", inner(nb, side), Y_SR_TAP + 0.5)

    x_a = column_pad(nets["a"], pa, na, Y_SR_GAP, side)
    x_b = column_pad(nets["b"], pb, nb, Y_SR_GAP, -side)
    return x_a, x_b, centre(inner(pa, side))


# the q and qb nands sit beside the axis, the output driver and its copy outside them
sr = {-1: {"inner": {"out": "qb", "stack": "qb_stack", "a": "out1_b", "b": "q",
                     "devices": (("xqb1", "xqb3"), ("xqb2", "xqb4")), "pmos": (1.2, 0.3)},
           "outer": {"out": "dummy", "stack": "dummy_stack", "a": "out1_b", "b": "q",
                     "devices": (("xdummy1", "xdummy3"), ("xdummy2", "xdummy4")), "pmos": (0.8, 0.8)}},
      1: {"inner": {"out": "q", "stack": "q_stack", "a": "out2_b", "b": "qb",
                    "devices": (("xq1", "xq3"), ("xq2", "xq4")), "pmos": (1.2, 0.3)},
          "outer": {"out": "DOUT", "stack": "out_stack", "a": "out2_b", "b": "qb",
                    "devices": (("xout1", "xout3"), ("xout2", "xout4")), "pmos": (0.8, 0.8)}}}
sr_pins = {}
for side, gates in sr.items():
    inner_pins = nand(side, 0.3, gates["inner"], gates["inner"]["devices"], gates["inner"]["pmos"])
    outer_pins = nand(side, 2.62, gates["outer"], gates["outer"]["devices"], gates["outer"]["pmos"])
    sr_pins[side] = (inner_pins, outer_pins)
    out_b = gates["inner"]["a"]
    cross = gates["inner"]["b"]

    # set input from the isolation inverter
    for x in (inner_pins[0], outer_pins[0]):
        via(out_b, 1, x, Y_SR_GAP)
    wire(out_b, "Metal2", min(inner_pins[0], outer_pins[0]) - PAD / 2, Y_SR_GAP - 0.15,
         max(inner_pins[0], outer_pins[0]) + PAD / 2, Y_SR_GAP + 0.15)
    via(out_b, 2, iso_drop[side], Y_SR_GAP, pad=0.4, height=PAD)
    wire(out_b, "Metal3", iso_drop[side] - 0.2, Y_SR_GAP - 0.2, iso_drop[side] + 0.2, Y_GAP - 1.1)

    # q and qb cross the axis on their own tracks, above and below the set inputs
    y_cross = Y_SR_GAP - side * CROSS
    for x in (inner_pins[1], outer_pins[1]):
        wire(cross, "Metal1", x - GATE_PAD / 2, min(Y_SR_GAP, y_cross), x + GATE_PAD / 2, max(Y_SR_GAP, y_cross))
        via(cross, 1, x, y_cross)
    via(gates["inner"]["out"], 1, inner_pins[2], Y_SR_GAP + side * CROSS)

for side, gates in sr.items():
    cross = gates["inner"]["b"]
    x_source = sr_pins[-side][0][2]
    x_end = sr_pins[side][1][1]
    y_cross = Y_SR_GAP - side * CROSS
    wire(cross, "Metal2", min(x_source, x_end) - PAD / 2, y_cross - 0.15, max(x_source, x_end) + PAD / 2, y_cross + 0.15)
x_dout = sr_pins[1][1][2]
label("DOUT", "Metal1", x_dout, Y_SR_GAP)

# strobe chain: two delay pairs, then the sharpening inverters and the strobe driver
# the gap between pmos and nmos is kept near the well spacing, because every 0.1 fF of
# wiring on each of these weak long-channel stages adds about 4% to the strobe delay
chain = [
    # pmos, nmos, input, output, pmos w and l, nmos w and l
    ("xdelay1.xp1", "xdelay1.xn1", "SAE", "xdelay1_mid", 0.3, 0.5, 0.15, 0.5),
    ("xdelay1.xp2", "xdelay1.xn2", "xdelay1_mid", "delay1", 0.3, 0.5, 0.15, 0.5),
    ("xdelay2.xp1", "xdelay2.xn1", "delay1", "xdelay2_mid", 0.3, 0.5, 0.15, 0.5),
    ("xdelay2.xp2", "xdelay2.xn2", "xdelay2_mid", "delay2", 0.3, 0.5, 0.15, 0.5),
    ("xsharp1p", "xsharp1n", "delay2", "sharp1", 0.6, 0.13, 0.3, 0.13),
    ("xsharp2p", "xsharp2n", "sharp1", "sharp2", 1.5, 0.13, 0.75, 0.13),
    ("xstrobep", "xstroben", "sharp2", "strobe_b", 2.0, 0.13, 1.0, 0.13),
]
x_cursor = -7.0
x_previous = None
chain_pmos = []
for p_name, n_name, in_net, out_net, p_w, p_l, n_w, n_l in chain:
    p_cell = mos_cell("pmos", um(p_w), um(p_l))
    n_cell = mos_cell("nmos", um(n_w), um(n_l))
    p_strip = unique_boxes(p_cell, "Metal1")[-1]
    n_strip = unique_boxes(n_cell, "Metal1")[-1]
    shift = (p_strip[0] - activ_box(p_cell)[0]) - (n_strip[0] - activ_box(n_cell)[0])
    x_p = x_cursor + max(0.0, -shift)
    x_n = x_p + shift
    n_height = activ_box(n_cell)[3] - activ_box(n_cell)[1]
    p = Device(p_name, "pmos", um(p_w), um(p_l), 1, x_p, Y_CH_P_NEAR)
    n = Device(n_name, "nmos", um(n_w), um(n_l), 1, x_n, Y_CH_N_NEAR - n_height)
    chain_pmos.append(p)
    bridge(p, n, "bottom", "top")
    joiner(out_net, p, n, -1, -1)
    extend("VDD", p.strips[0], Y_LOGIC_TAP + 0.5)
    extend("VSS", n.strips[0], Y_CH_TAP + 0.5)
    x_pad = column_pad(in_net, p, n, Y_CH_GAP, -1)
    if x_previous is None:
        wire(in_net, "Metal1", x_pad - 0.9, Y_CH_GAP - 0.1, x_pad, Y_CH_GAP + 0.1)
        label("SAE", "Metal1", x_pad - 0.7, Y_CH_GAP)
    else:
        wire(in_net, "Metal1", x_previous, Y_CH_GAP - 0.1, x_pad, Y_CH_GAP + 0.1)
    x_previous = centre(p.strips[-1])
    x_cursor = max(p.right, n.right) + 0.35

# strobe spine on metal4 along the axis, from the driver to the tail gate
y_spine = Y_CH_P_NEAR + 1.0
stack("strobe_b", x_previous, y_spine, 1, 4)
wire("strobe_b", "Metal4", -0.2, y_spine - 0.2, x_previous + 0.2, y_spine + 0.2)
wire("strobe_b", "Metal4", -0.2, y_spine - 0.2, 0.2, y_tail_bar + 0.2)

# implants across the pmos rows of the logic
rect("pSD", chain_pmos[0].left - 0.18, Y_CH_P_NEAR - 0.3, chain_pmos[-1].right + 0.18, Y_CH_P_NEAR + 2.3)
rect("pSD", -4.72, Y_SR_P_NEAR - 1.5, 4.72, Y_SR_P_NEAR + 0.3)

# taps and rails
VDD_STRAP = 7.6
VSS_STRAP = 8.8
rails = [("VDD", "ntap1", Y_TOP_TAP, 10.0), ("VDD", "ntap1", Y_MID_TAP, 10.0), ("VDD", "ntap1", Y_LOGIC_TAP, 14.0),
         ("VSS", "ptap1", Y_J_TAP, 12.0), ("VSS", "ptap1", Y_SR_TAP, 12.0), ("VSS", "ptap1", Y_CH_TAP, 15.0)]
for net, kind, y, length in rails:
    tap = pcell(kind, {"w": um(length), "l": "1u"})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(-length / 2, y)))
    strap = VDD_STRAP if net == "VDD" else VSS_STRAP
    wire(net, "Metal1", -strap - 0.4, y + 0.03, strap + 0.4, y + 0.97)
    for x_strap in (-strap, strap):
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                for cut in ("Via1", "Via2"):
                    x, y_cut = x_strap + dx, y + 0.5 + dy
                    rect(cut, x - VIA / 2, y_cut - VIA / 2, x + VIA / 2, y_cut + VIA / 2)
        wire(net, "Metal2", x_strap - 0.4, y + 0.1, x_strap + 0.4, y + 0.9)
for net, strap, y0, y1 in (("VDD", VDD_STRAP, Y_LOGIC_TAP, Y_TOP_TAP + 1.0), ("VSS", VSS_STRAP, Y_CH_TAP, Y_J_TAP + 1.0)):
    for x_strap in (-strap, strap):
        wire(net, "Metal3", x_strap - 0.4, y0 + 0.1, x_strap + 0.4, y1 - 0.1)
label("VDD", "Metal1", -6.5, Y_TOP_TAP + 0.5)
label("VSS", "Metal1", -6.5, Y_J_TAP + 0.5)

# n-wells
rect("NWell", -6.0, Y_GAP + 0.3, 6.0, Y_TOP_TAP + 1.24)
rect("NWell", -7.6, Y_CH_GAP, 7.6, Y_SR_GAP)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
