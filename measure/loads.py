"""Estimated wire loads of the schematic column, used by the top level and by the benches."""

import json
from pathlib import Path

from .errors import MeasureError

ROWS = 16
COLUMNS = 2

# bitcell footprint at logic rules, in um
CELL_PITCH_BITLINE = 1.8
CELL_PITCH_WORDLINE = 3.2

# wire capacitance per um, in fF
METAL2_PER_UM = 0.31
METAL1_PER_UM = 0.32

# 16 access-device drains and the precharge devices on one bitline, for a
# bench that stands in for the cells with a capacitor
BITLINE_DEVICES_FF = 9.0


def bitline_length_um():
    return ROWS * CELL_PITCH_BITLINE


def bitline_wire_ff():
    return bitline_length_um() * METAL2_PER_UM


def bitline_total_ff():
    """Wire and devices of one bitline."""
    return bitline_wire_ff() + BITLINE_DEVICES_FF


def wordline_length_um():
    return COLUMNS * CELL_PITCH_WORDLINE


def wordline_wire_ff():
    # poly between the access gates adds about as much again as the strap
    return 2 * wordline_length_um() * METAL1_PER_UM


# floor plan of the drawn amplifier: the mux sits above the front end, and
# the DAC and the latch sit side by side below it, the DAC on the left, with a
# routing channel between blocks. A wire between blocks runs along the channel
# and drops to each pin. The pins are the port labels of the drawn blocks
# (build/gds/NAME.ports.json, written by scripts/layout_ports.py).
FRONT_END = "sense_frontend"
LOWER_ROW = ("trim_dac", "strongarm_latch")
AMPLIFIER_BLOCKS = (FRONT_END,) + LOWER_ROW
CHANNEL_UM = 2.0
PORTS_FOLDER = Path(__file__).resolve().parent.parent / "build" / "gds"


def block_ports(folder=PORTS_FOLDER, names=AMPLIFIER_BLOCKS):
    """{block: (box, {port: (x, y)})} in each block's own um, the first label of each port."""
    blocks = {}
    for name in names:
        path = Path(folder) / f"{name}.ports.json"
        try:
            found = json.loads(path.read_text())
        except FileNotFoundError:
            raise MeasureError(f"{path}: not found; the drawn block's ports are read from it") from None
        except json.JSONDecodeError as error:
            raise MeasureError(f"{path}: not JSON ({error.msg})") from None
        try:
            box = tuple(float(value) for value in found["box"])
            ports = {port: (float(places[0][0]), float(places[0][1])) for port, places in found["ports"].items()}
        except (KeyError, IndexError, TypeError, ValueError):
            raise MeasureError(f"{path}: no box or ports in the expected form") from None
        if len(box) != 4 or not (box[0] < box[2] and box[1] < box[3]):
            raise MeasureError(f"{path}: box {box} is not left, bottom, right, top")
        blocks[name] = (box, ports)
    return blocks


def _moves(blocks):
    """{block: (dx, dy)} into the floor plan: the front end's bottom at y = 0, the channel below it."""
    moves = {}
    left, bottom, _, _ = blocks[FRONT_END][0]
    moves[FRONT_END] = (-left, -bottom)
    x = 0.0
    for name in LOWER_ROW:
        left, _, right, top = blocks[name][0]
        moves[name] = (x - left, -CHANNEL_UM - top)
        x += (right - left) + CHANNEL_UM
    return moves


def _pin(blocks, moves, block, port):
    ports = blocks[block][1]
    if port not in ports:
        raise MeasureError(f"{block} has no port label {port}")
    x, y = ports[port]
    return x + moves[block][0], y + moves[block][1]


def data_line_length_um(blocks, port):
    """From the middle of the channel above the front end, where the mux ends, down to the pin."""
    moves = _moves(blocks)
    _, y = _pin(blocks, moves, FRONT_END, port)
    _, bottom, _, top = blocks[FRONT_END][0]
    return (top - bottom) + CHANNEL_UM / 2 - y


def sense_node_length_um(blocks, port):
    """Along the middle of the channel below the front end, with a drop to each block's pin."""
    moves = _moves(blocks)
    pins = [_pin(blocks, moves, block, port) for block in AMPLIFIER_BLOCKS]
    middle = -CHANNEL_UM / 2
    trunk = max(x for x, _ in pins) - min(x for x, _ in pins)
    return trunk + sum(abs(y - middle) for _, y in pins)


def wire_lengths_um(folder=PORTS_FOLDER):
    """{port: length} of each wire between the drawn blocks, from one read of their pins."""
    blocks = block_ports(folder)
    found = {"DL": data_line_length_um(blocks, "DL"), "DLB": data_line_length_um(blocks, "DLB"),
             "SN": sense_node_length_um(blocks, "SN"), "SNB": sense_node_length_um(blocks, "SNB")}

    # the shorter wire of a pair takes a jog to the longer one's length, because
    # unequal wires on SN and SNB would add to the amplifier's offset
    lengths = {}
    for pair in (("DL", "DLB"), ("SN", "SNB")):
        longer = max(found[port] for port in pair)
        lengths.update((port, longer) for port in pair)
    return lengths


def wire_loads_ff(folder=PORTS_FOLDER):
    """{port: capacitance} of each wire between the drawn blocks, on metal2."""
    return {port: length * METAL2_PER_UM for port, length in wire_lengths_um(folder).items()}
