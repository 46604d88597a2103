import os

import pya

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("trim_dac")


# helpers

def box(layer, x1, y1, x2, y2):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYER[layer])).insert(shape)


def wire(net, layer, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)


def label(layer, x, y, text):
    number, _ = LAYER[layer]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    assert cell is not None, name
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


class Mos:
    # kit MOS at (x, y), fingers side by side along x
    def __init__(self, kind, w, l, x, y, ng=1):
        pcell(kind, {"model": f"sg13_lv_{kind}", "w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y)
        self.x, self.y, self.l, self.ng = x, y, l, ng
        finger = round(w / ng, 3)
        narrow = finger < 0.3
        self.pitch = l + (0.44 if narrow else 0.38)
        self.gate_offset = 0.37 if narrow else 0.34
        self.top = y + max(finger, 0.3)

    def diff(self, k):
        left = self.x + k * self.pitch + 0.07
        return left, left + 0.16

    def gate(self, k):
        left = self.x + k * self.pitch + self.gate_offset
        return left, left + self.l


def poly_contact(x, y):
    box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def via(x, y, bottom, upper):
    # pads in the middle of a stack are 0.38 um for the metal area rule
    low, high = METALS.index(bottom), METALS.index(upper)
    for level in range(low, high):
        box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        half = 0.145 if level in (low, high) else 0.19
        box(METALS[level], x - half, y - half, x + half, y + half)


# unit array

# one column of single-finger units from the bottom up, each named by the
# line that takes its drain; the VBD and VBN rows are the reference fingers
HALF = ["u4", "u3", "u4", "VBD", "u4", "u2", "u3", "u4", "VBN", "u4",
        "u1", "u3", "u4", "VBD", "u2", "u4", "VBN", "u3", "u4"]
COLUMN = HALF + ["uf", "u0", "uh"] + HALF[::-1]
LINES = ["VBN", "VBD", "u4", "u3", "u2", "u1", "u0", "uf", "uh"]

ROW_PITCH = 0.7
UNIT_W, UNIT_L = 0.45, 3.3
GATE_X = (0.34, 3.64)
DRAIN_X = (3.75, 3.91)
GATE_CONTACTS = [0.63 + 0.68 * i for i in range(5)]
VDD_BAR = (-1.3, 0.28)
TILE_H = 5.2
ARRAY_Y = 4.5 * TILE_H - ROW_PITCH * (len(COLUMN) - 1) / 2 - UNIT_W / 2


def line_x(net):
    return 4.7 + 0.6 * LINES.index(net)


def row_y(k):
    return ARRAY_Y + ROW_PITCH * k


line_ends = {net: [] for net in LINES}
last_row = row_y(len(COLUMN) - 1)
for k, net in enumerate(COLUMN):
    y = row_y(k)
    Mos("pmos", UNIT_W, UNIT_L, 0, y)
    wire(net, "Metal1", DRAIN_X[0], y + 0.095, line_x(net) + 0.145, y + 0.355)
    via(line_x(net), y + 0.225, "Metal1", "Metal2")
    line_ends[net].append(y + 0.225)

# common gate line, contacted at both ends
box("GatPoly", GATE_X[0], ARRAY_Y - 0.47, GATE_X[1], last_row + UNIT_W + 0.47)
for y in (ARRAY_Y - 0.32, last_row + UNIT_W + 0.32):
    for x in GATE_CONTACTS:
        box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    wire("VBD", "Metal1", GATE_CONTACTS[0] - 0.15, y - 0.12, line_x("VBD") + 0.145, y + 0.12)
    via(line_x("VBD"), y, "Metal1", "Metal2")
    line_ends["VBD"].append(y)

# dummies with gate, source and drain on VDD; the gate line's contacts sit
# between them and the end units, so they stand 1.4 um off, not one row pitch
dummy_low, dummy_high = ARRAY_Y - 1.4, last_row + 1.4
for y, side in ((dummy_low, -1), (dummy_high, 1)):
    Mos("pmos", UNIT_W, UNIT_L, 0, y)
    middle = y + UNIT_W / 2
    head = middle + side * 0.545
    box("GatPoly", GATE_X[0], middle + side * 0.405, GATE_X[1], middle + side * 0.695)
    for x in GATE_CONTACTS:
        box("Cont", x - 0.08, head - 0.08, x + 0.08, head + 0.08)
    wire("VDD", "Metal1", VDD_BAR[0], head - 0.12, DRAIN_X[1], head + 0.12)
    wire("VDD", "Metal1", DRAIN_X[0], middle, DRAIN_X[1], head)

# well and taps; the taps span the well, because the DRC deck derives a buried
# layer under a well this wide, and a narrow tap's own would notch it (NBL.a)
tap_low, tap_high = dummy_low - 1.7, dummy_high + UNIT_W + 0.75
for y in (tap_low, tap_high):
    pcell("ntap1", {"w": "4u", "l": "1u"}, 0, y)
box("NWell", -0.31, tap_low - 0.24, 4.29, tap_high + 1.24)


# logic rows: VSS rail, NMOS, gate pads, PMOS in the well, VDD rail

N_Y, PAD_Y, P_Y = 0.9, 2.1, 2.5
VDD_RAIL = (4.25, 4.65)
SLOT = 1.5


def rails(x1, x2, y, taps):
    pcell("ptap1", {"w": f"{round(x2 - x1 - 0.2, 3)}u", "l": "0.36u"}, x1 + 0.1, y)
    wire("VSS", "Metal1", x1, y, x2, y + 0.36)
    wire("VDD", "Metal1", x1, y + VDD_RAIL[0], x2, y + VDD_RAIL[1])
    for x in taps:
        pcell("ntap1", {"w": "1u", "l": "1u"}, x, y + 3.7)
    box("NWell", x1 - 0.24, y + 2.19, x2 + 0.24, y + 4.94)


def gate_slot(x, y, pad=None, vss=(), vdd=(), n_w=0.3, p_w=0.6):
    # NMOS under PMOS on one gate, contacted on the left or right of the pair
    n = Mos("nmos", n_w, 0.13, x, y + N_Y)
    p = Mos("pmos", p_w, 0.13, x, y + P_Y)
    box("GatPoly", x + 0.34, n.top, x + 0.47, p.y)
    if pad:
        pad_x = x - 0.345 if pad == "L" else x + 1.155
        box("GatPoly", min(pad_x, x + 0.34), y + PAD_Y - 0.1, max(pad_x, x + 0.47), y + PAD_Y + 0.1)
        poly_contact(pad_x, y + PAD_Y)
    for k in vss:
        left, right = n.diff(k)
        wire("VSS", "Metal1", left, y, right, n.top)
    for k in vdd:
        left, right = p.diff(k)
        wire("VDD", "Metal1", left, p.y, right, y + VDD_RAIL[1])


# steering tiles, one for each bit and for the fixed and search units:
# switches beside the lines, then the code buffer

TILE_X = 10.2
SWITCH_X = [1.4, 6.5]
BUS_OFFSET = 2.0
LOGIC_X = 11.7
TILE_RIGHT = LOGIC_X + 2 * SLOT + 1.3
TILES = [("u0", "TRIM0", 0.3), ("u1", "TRIM1", 0.6), ("u2", "TRIM2", 1.2), ("u3", "TRIM3", 2.4),
         ("u4", "TRIM4", 4.8), ("uf", None, 0.3), ("uh", None, 0.3)]


def switch(x, y, width, unit, out):
    # switches are drawn in 0.6 um fingers (one 0.3 um finger for a single
    # unit), so the current for each um of switch width is the same in every bit
    ng = max(1, round(width / 0.6))
    sw = Mos("pmos", width, 0.13, x, y + P_Y, ng)
    for k in range(ng + 1):
        left, right = sw.diff(k)
        if k % 2 == 0:
            wire(unit, "Metal1", left, y + 1.45, right, sw.y + 0.1)
        else:
            wire(out, "Metal1", left, sw.top - 0.1, right, y + 4.0)
    last_odd = sw.diff(ng - 1 if ng % 2 == 0 else ng)[1]
    wire(out, "Metal1", sw.diff(1)[0], y + 3.7, max(last_odd, x + BUS_OFFSET + 0.145), y + 4.0)
    box("GatPoly", x + 0.34, y + 2.1, max(sw.gate(ng - 1)[1], x + 0.8), sw.y - 0.18)
    poly_contact(x + 0.65, y + PAD_Y)
    return sw.diff(ng if ng % 2 == 0 else ng - 1)[1]


def gate_route(net, x, y, switch_x, track):
    # Metal2 from a contact at (x, track) over the switches to a switch gate
    via(x, y + track, "Metal1", "Metal2")
    wire(net, "Metal2", switch_x + 0.55, y + track - 0.1, x + 0.145, y + track + 0.1)
    wire(net, "Metal2", switch_x + 0.55, y + PAD_Y, switch_x + 0.75, y + track + 0.1)
    via(switch_x + 0.65, y + PAD_Y, "Metal1", "Metal2")


def steer_tile(y, line, trim, width):
    sx = [TILE_X + s for s in SWITCH_X]
    lx = [TILE_X + LOGIC_X + SLOT * i for i in range(2)]
    rails(TILE_X, TILE_X + TILE_RIGHT, y, [TILE_X, lx[1] + 1.55])

    # two switches on one U bar, the search unit's first one parks it on VSS
    outs = ["VSS" if line == "uh" else "out_a", "out_b"]
    last_even = [switch(sx[j], y, width, line, out) for j, out in enumerate(outs)]
    wire(line, "Metal1", sx[0] + 0.07, y + 1.45, last_even[1], y + 1.65)
    via(sx[0] + 0.15, y + 1.55, "Metal1", "Metal3")
    wire(line, "Metal3", line_x(line) - 0.145, y + 1.45, sx[0] + 0.15, y + 1.65)
    via(line_x(line), y + 1.55, "Metal2", "Metal3")
    line_ends[line].append(y + 1.55)
    for j in range(2):
        via(sx[j] + BUS_OFFSET, y + 3.85, "Metal1", "Metal4")

    if trim:
        # code buffer, TRIM to tb to t; tb gates the switch to SN, t the one to SNB
        gate_slot(lx[0], y, "R", vss=[1], vdd=[1])
        gate_slot(lx[1], y, "R", vss=[1], vdd=[1])
        for net, x in (("t", lx[0]), ("tb", lx[1])):
            wire(net, "Metal1", x + 0.07, y + N_Y, x + 0.23, y + 3.4)
        wire("tb", "Metal1", lx[0] + 1.155, y + PAD_Y - 0.15, lx[1] + 0.23, y + PAD_Y + 0.15)
        gate_route("t", lx[0] + 0.15, y, sx[1], 2.8)
        gate_route("tb", lx[1] + 0.15, y, sx[0], 3.3)
        label("Metal1", lx[1] + 1.155, y + PAD_Y, trim)
    elif line == "uf":
        # fixed unit, always on SNB
        gate_route("VDD", sx[0] + 0.65, y, sx[0], VDD_RAIL[0] + 0.2)
        gate_route("VSS", sx[1] + 0.65, y, sx[1], 0.18)
    else:
        # search unit, on SNB while CAL_DONE is low
        gate_slot(lx[0], y, "R", vss=[1], vdd=[1])
        wire("done_b", "Metal1", lx[0] + 0.07, y + N_Y, lx[0] + 0.23, y + 3.4)
        wire("CAL_DONE", "Metal1", lx[0] + 1.005, y + PAD_Y, lx[0] + 1.305, y + 2.9)
        gate_route("done_b", lx[0] + 0.15, y, sx[0], 3.3)
        gate_route("CAL_DONE", lx[0] + 1.155, y, sx[1], 2.8)
        via(sx[0] + BUS_OFFSET, y + 0.18, "Metal1", "Metal4")
        wire("VSS", "Metal4", sx[0] + BUS_OFFSET - 0.2, y + 0.18, sx[0] + BUS_OFFSET + 0.2, y + 3.85)
        label("Metal1", lx[0] + 1.155, y + PAD_Y, "CAL_DONE")


tile_y = [TILE_H * (k + 1) for k in range(len(TILES))]
for y, (line, trim, width) in zip(tile_y, TILES):
    steer_tile(y, line, trim, width)
row_end = TILE_X + TILE_RIGHT


# sense-enable gate tile on top of the steering tiles
# each side has a pass switch to its sense node and a dump switch to VSS, drawn
# alike and 5.1 um apart as the steering switches are

GATE_Y = TILE_H * (len(TILES) + 1)
DUMP_X, PASS_X = 0.8, 2.0


def nmos_switch(x, y, pad):
    # one 0.5 um finger under the well, its gate run up to a pad at PAD_Y
    n = Mos("nmos", 0.5, 0.13, x, y + N_Y)
    box("GatPoly", x + 0.34, n.top, x + 0.47, y + PAD_Y + 0.1)
    pad_x = x - 0.345 if pad == "L" else x + 1.155
    box("GatPoly", min(pad_x, x + 0.34), y + PAD_Y - 0.1, max(pad_x, x + 0.47), y + PAD_Y + 0.1)
    poly_contact(pad_x, y + PAD_Y)
    via(pad_x, y + PAD_Y, "Metal1", "Metal2")
    return n, pad_x


def gate_tile(y):
    lx = [TILE_X + LOGIC_X + SLOT * i for i in range(2)]
    rails(TILE_X, TILE_X + TILE_RIGHT, y, [TILE_X, lx[1] + 1.55])
    pads = {"sae_b": [], "sae_d": []}
    for side, (internal, out) in enumerate((("out_a", "SN"), ("out_b", "SNB"))):
        base = TILE_X + SWITCH_X[side]
        dump, dump_pad = nmos_switch(base + DUMP_X, y, "L")
        pas, pass_pad = nmos_switch(base + PASS_X, y, "R")
        pads["sae_b"].append(dump_pad)
        pads["sae_d"].append(pass_pad)
        # dump source to the VSS rail
        left, right = dump.diff(0)
        wire("VSS", "Metal1", left, y, right, dump.top)
        # the internal side joins the dump drain and the pass source over the actives
        left = dump.diff(1)[0]
        right = pas.diff(0)[1]
        wire(internal, "Metal1", left, dump.y, dump.diff(1)[1], y + 1.7)
        wire(internal, "Metal1", pas.diff(0)[0], pas.y, right, y + 1.7)
        wire(internal, "Metal1", left, y + 1.5, right, y + 1.7)
        # the internal line arrives on Metal5 and drops onto the dump drain
        drop_x = (dump.diff(1)[0] + dump.diff(1)[1]) / 2
        via(drop_x, y + 1.6, "Metal1", "Metal5")
        # the sense node leaves the pass drain on Metal4, up to its pin at the tile's top
        out_x = (pas.diff(1)[0] + pas.diff(1)[1]) / 2
        wire(out, "Metal1", pas.diff(1)[0], pas.y, pas.diff(1)[1], pas.top)
        via(out_x, y + 1.15, "Metal1", "Metal4")
        wire(out, "Metal4", out_x - 0.145, y + 1.005, out_x + 0.145, y + TILE_H - 0.3)
        label("Metal4", out_x, y + TILE_H - 0.45, out)
        # Metal5 from the end of the steering tiles' bus to the drop
        bus_x = base + BUS_OFFSET
        bus_end = tile_y[-2 if side == 0 else -1] + 3.85
        via(bus_x, bus_end, "Metal4", "Metal5")
        wire(internal, "Metal5", min(bus_x, drop_x) - 0.19, bus_end - 0.19, max(bus_x, drop_x) + 0.19, bus_end + 0.19)
        wire(internal, "Metal5", drop_x - 0.19, bus_end - 0.19, drop_x + 0.19, y + 1.79)

    # SAE buffer, drawn as the code buffer
    gate_slot(lx[0], y, "R", vss=[1], vdd=[1])
    gate_slot(lx[1], y, "R", vss=[1], vdd=[1])
    for net, x in (("sae_d", lx[0]), ("sae_b", lx[1])):
        wire(net, "Metal1", x + 0.07, y + N_Y, x + 0.23, y + 3.4)
    wire("sae_b", "Metal1", lx[0] + 1.155, y + PAD_Y - 0.15, lx[1] + 0.23, y + PAD_Y + 0.15)
    label("Metal1", lx[1] + 1.155, y + PAD_Y, "SAE")

    # sae_d on Metal2 at 3.3 um, sae_b on Metal3 at 2.8 um, so that the pads'
    # Metal2 stubs cross the other net's track on another layer
    via(lx[0] + 0.15, y + 3.3, "Metal1", "Metal2")
    wire("sae_d", "Metal2", min(pads["sae_d"]) - 0.1, y + 3.2, lx[0] + 0.15, y + 3.4)
    for x in pads["sae_d"]:
        wire("sae_d", "Metal2", x - 0.1, y + PAD_Y, x + 0.1, y + 3.4)
    via(lx[1] + 0.15, y + 2.8, "Metal1", "Metal3")
    wire("sae_b", "Metal3", min(pads["sae_b"]) - 0.1, y + 2.7, lx[1] + 0.15, y + 2.9)
    for x in pads["sae_b"]:
        wire("sae_b", "Metal2", x - 0.1, y + PAD_Y, x + 0.1, y + 2.8)
        via(x, y + 2.8, "Metal2", "Metal3")


# output buses over the switches, each up to the end of its steering tiles; the
# search unit's tile is the top one, above the end of out_a
for j, net in enumerate(["out_a", "out_b"]):
    x = TILE_X + SWITCH_X[j] + BUS_OFFSET
    end = tile_y[-2 if j == 0 else -1] + 3.85
    wire(net, "Metal4", x - 0.2, tile_y[0] + 3.85, x + 0.2, end)

gate_tile(GATE_Y)
tile_y.append(GATE_Y)

# supply straps at the right end of the rows, VSS from the reference's rail
for net, x, rail_y, bottom in (("VDD", row_end - 1.0, 4.45, TILE_H), ("VSS", row_end - 0.3, 0.18, 0)):
    wire(net, "Metal2", x - 0.15, bottom + rail_y, x + 0.15, tile_y[-1] + rail_y)
    for y in [bottom] + tile_y:
        via(x, y + rail_y, "Metal1", "Metal2")
    label("Metal1", row_end - 2.0, bottom + rail_y, net)

# array sources on a strap that joins the top row's VDD rail
top_rail = tile_y[-1] + VDD_RAIL[0]
wire("VDD", "Metal1", VDD_BAR[0], top_rail, TILE_X, top_rail + 0.4)
wire("VDD", "Metal1", VDD_BAR[0], tap_low, VDD_BAR[1], top_rail + 0.4)


# reference resistor, ten 29.8 um segments in series

SEGMENTS = 10
SEGMENT_L = 29.8
RES_Y = 11.25
segment_x = [-3.0 - 1.4 * i for i in range(SEGMENTS)]
for x in segment_x:
    pcell("rppd", {"w": "0.5u", "l": f"{SEGMENT_L}u"}, x, RES_Y)
pin_low, pin_high = RES_Y - 0.28, RES_Y + SEGMENT_L + 0.28
for i in range(SEGMENTS - 1):
    y = pin_high if i % 2 == 0 else pin_low
    wire(f"joint{i}", "Metal1", segment_x[i + 1] + 0.02, y - 0.15, segment_x[i] + 0.48, y + 0.15)


# reference and start-up devices

AN = 1.5
GATE_BAR = AN + 8.45

# the low-threshold device is one 8 um finger as in the schematic: drawn as
# two 4 um fingers it gave 8% less unit current at tt
source = Mos("nmos", 8, 2, -5.28, AN)
diode = Mos("nmos", 4, 0.13, -6.9, AN + 4)
start_n = Mos("nmos", 4, 1, -9.2, AN + 4)
for device in (start_n, diode, source):
    left, right = device.gate(0)
    box("GatPoly", left, device.top, right, GATE_BAR + 0.15)
    count = max(1, int((device.l - 0.14) / 0.5) + 1)
    for i in range(count):
        x = (left + right) / 2 + 0.5 * (i - (count - 1) / 2)
        box("Cont", x - 0.08, GATE_BAR - 0.08, x + 0.08, GATE_BAR + 0.08)
box("GatPoly", diode.gate(0)[0] - 0.085, GATE_BAR - 0.15, diode.gate(0)[1] + 0.085, GATE_BAR + 0.15)
wire("VBN", "Metal1", start_n.gate(0)[0] - 0.05, GATE_BAR - 0.15, source.gate(0)[1] - 0.1, GATE_BAR + 0.15)
wire("VBN", "Metal1", diode.diff(1)[0], diode.y, diode.diff(1)[1], GATE_BAR)

# sources to the VSS rail, reference source up to the resistor
pcell("ptap1", {"w": "10u", "l": "0.36u"}, -12.7, 0)
wire("VSS", "Metal1", -12.8, 0, row_end, 0.36)
for device in (start_n, diode):
    left, right = device.diff(0)
    wire("VSS", "Metal1", left, 0, right, device.y)
wire("ref_s", "Metal1", source.diff(1)[0], source.top, source.diff(1)[1], pin_low + 0.15)
wire("VSS", "Metal1", segment_x[-1] + 0.02, 0, segment_x[-1] + 0.18, pin_low + 0.15)

# the last segment lies beyond the start node's wire, so its end crosses on Metal2
for x in (segment_x[-1] + 0.1, -12.6):
    via(x, 0.18, "Metal1", "Metal2")
wire("VSS", "Metal2", segment_x[-1] + 0.1, 0.08, -12.6, 0.28)

# VBN to the gate bar below the array, VBD to the reference drain
VBN_Y = AN + 3.0
via(-3.4, GATE_BAR, "Metal1", "Metal2")
wire("VBN", "Metal2", -3.55, VBN_Y - 0.15, -3.25, GATE_BAR)
wire("VBN", "Metal2", -3.4, VBN_Y - 0.15, line_x("VBN"), VBN_Y + 0.15)
line_ends["VBN"].append(VBN_Y)
VBD_Y = AN + 4.0
via(source.diff(0)[0] + 0.08, VBD_Y, "Metal1", "Metal3")
wire("VBD", "Metal3", source.diff(0)[0] + 0.08, VBD_Y - 0.1, line_x("VBD"), VBD_Y + 0.1)
via(line_x("VBD"), VBD_Y, "Metal2", "Metal3")
line_ends["VBD"].append(VBD_Y)

# start-up: weak pull-up along the bottom, pull-down on VBD beside the lines
pull_up = Mos("pmos", 0.15, 20, -13.8, -2.0)
kick = Mos("nmos", 0.15, 1, line_x("VBD") + 0.5, 5.0)
pcell("ntap1", {"w": "1u", "l": "1u"}, -3.9, -3.6)
box("NWell", -4.14, -3.84, -2.66, -1.39)
wire("VDD", "Metal1", -3.8, -3.5, TILE_X - 0.7, -3.2)
wire("VDD", "Metal1", TILE_X - 1.0, -3.5, TILE_X - 0.7, pull_up.y + 0.28)
wire("VDD", "Metal1", pull_up.diff(1)[0], pull_up.y + 0.02, TILE_X - 0.15, pull_up.y + 0.28)
via(TILE_X - 0.3, -1.85, "Metal1", "Metal2")
wire("VDD", "Metal2", TILE_X - 0.45, -1.85, TILE_X - 0.15, TILE_H + VDD_RAIL[0] + 0.2)
via(TILE_X - 0.3, TILE_H + VDD_RAIL[0] + 0.2, "Metal1", "Metal2")
wire("VDD", "Metal1", TILE_X - 0.5, TILE_H + VDD_RAIL[0], TILE_X + 0.1, TILE_H + VDD_RAIL[1])
box("GatPoly", line_x("VBN") - 0.15, pull_up.y + 0.405, line_x("VBN") + 0.15, -1.0)
poly_contact(line_x("VBN"), -1.15)
via(line_x("VBN"), -1.15, "Metal1", "Metal2")
line_ends["VBN"].append(-1.15)

# start node from the pull-up and pull-down drains to the kick gate
START_Y = AN + 5.0
wire("start", "Metal1", pull_up.diff(0)[0], pull_up.y, pull_up.diff(0)[1], START_Y)
via(pull_up.diff(0)[0] + 0.08, START_Y, "Metal1", "Metal3")
via(start_n.diff(1)[0] + 0.08, START_Y, "Metal1", "Metal3")
box("GatPoly", kick.gate(0)[0], kick.top, kick.gate(0)[1], START_Y)
poly_contact(kick.gate(0)[0] + 0.5, START_Y)
via(kick.gate(0)[0] + 0.5, START_Y, "Metal1", "Metal3")
wire("start", "Metal3", pull_up.diff(0)[0], START_Y - 0.1, kick.gate(0)[0] + 0.5, START_Y + 0.1)
via(kick.diff(0)[0] + 0.08, kick.y + 0.15, "Metal1", "Metal2")
wire("VBD", "Metal1", kick.diff(0)[0] - 0.07, kick.y - 0.1, kick.diff(0)[1], kick.y + 0.4)
wire("VBD", "Metal2", line_x("VBD"), kick.y, kick.diff(0)[0] + 0.08, kick.y + 0.3)
line_ends["VBD"].append(kick.y + 0.15)
wire("VSS", "Metal1", kick.diff(1)[0], kick.y + 0.02, TILE_X + 0.1, kick.y + 0.28)
wire("VSS", "Metal1", TILE_X - 0.2, kick.y + 0.02, TILE_X + 0.1, TILE_H + 0.36)


# hold capacitor on VBD over the resistor, top plate on VDD

MIM_X, MIM_Y = -13.0, RES_Y + 7.0
pcell("cmim", {"w": "10u", "l": "10u"}, MIM_X, MIM_Y)
wire("VBD", "Metal5", MIM_X + 10.6, MIM_Y + 1.0, line_x("VBD") + 0.3, MIM_Y + 3.0)
via(line_x("VBD"), MIM_Y + 2.0, "Metal2", "Metal5")
line_ends["VBD"].append(MIM_Y + 2.0)
wire("VDD", "TopMetal1", MIM_X + 9.0, MIM_Y + 6.0, 0.2, MIM_Y + 8.0)
wire("VDD", "Metal5", -0.95, MIM_Y + 6.6, -0.15, MIM_Y + 7.4)
box("TopVia1", -0.76, MIM_Y + 6.79, -0.34, MIM_Y + 7.21)
via(-0.55, MIM_Y + 7.0, "Metal1", "Metal5")


# drain lines, each from its lowest tap to its highest

for net in LINES:
    x = line_x(net)
    wire(net, "Metal2", x - 0.15, min(line_ends[net]) - 0.145, x + 0.15, max(line_ends[net]) + 0.145)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/trim_dac.gds")
