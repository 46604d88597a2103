"""Estimated wire loads of the schematic column, used by the top level and by the benches."""

ROWS = 16
COLUMNS = 2

# bitcell footprint at logic rules, in um
CELL_PITCH_BITLINE = 1.8
CELL_PITCH_WORDLINE = 3.2

# wire capacitance per um, in fF
METAL2_PER_UM = 0.31
METAL1_PER_UM = 0.32

DATA_LINE_LENGTH_UM = 25.0
SENSE_NODE_LENGTH_UM = 20.0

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


def data_line_wire_ff():
    return DATA_LINE_LENGTH_UM * METAL2_PER_UM


def sense_node_wire_ff():
    return SENSE_NODE_LENGTH_UM * METAL2_PER_UM
