import json

import pytest

from measure import MeasureError
from measure.loads import CHANNEL_UM, block_ports, data_line_length_um, sense_node_length_um, wire_lengths_um


def write_block(folder, name, box, ports):
    found = {"cell": name, "box": box, "ports": {port: [[x, y, 10]] for port, (x, y) in ports.items()}}
    (folder / f"{name}.ports.json").write_text(json.dumps(found))


@pytest.fixture
def blocks(tmp_path):
    # front end 40 x 20 with its data lines on the top edge and sense nodes on the bottom edge
    write_block(tmp_path, "sense_frontend", [0, 0, 40, 20],
                {"DL": (10, 20), "DLB": (30, 15), "SN": (12, 0), "SNB": (28, 0)})
    # DAC 20 x 10, pins on its top edge; latch 10 x 10 drawn about its own origin, pins 2 um below its top
    write_block(tmp_path, "trim_dac", [0, 0, 20, 10], {"SN": (5, 10), "SNB": (15, 10)})
    write_block(tmp_path, "strongarm_latch", [-5, -5, 5, 5], {"SN": (-2, 3), "SNB": (2, 3)})
    return block_ports(tmp_path)


def test_data_line_runs_from_the_channel_above_to_the_pin(blocks):
    assert data_line_length_um(blocks, "DL") == pytest.approx(CHANNEL_UM / 2)
    assert data_line_length_um(blocks, "DLB") == pytest.approx(CHANNEL_UM / 2 + 5)


def test_sense_node_trunk_and_drops(blocks):
    # latch left edge at 20 + 2 = 22, so its SN pin sits at x = 22 + 3 = 25, y = -2 - 2 = -4
    half = CHANNEL_UM / 2
    assert sense_node_length_um(blocks, "SN") == pytest.approx((25 - 5) + half + half + (half + 2))
    # SNB: x from 15 (DAC) to 28 (front end); the latch's SNB at 29
    assert sense_node_length_um(blocks, "SNB") == pytest.approx((29 - 15) + half + half + (half + 2))


def test_each_pair_takes_its_longer_length(tmp_path, blocks):
    half = CHANNEL_UM / 2
    lengths = wire_lengths_um(tmp_path)
    assert lengths["DL"] == lengths["DLB"] == pytest.approx(half + 5)
    assert lengths["SN"] == lengths["SNB"] == pytest.approx(20 + 3 * half + 2)


def test_missing_port_or_file_fails(tmp_path, blocks):
    with pytest.raises(MeasureError, match="no port label VBP"):
        sense_node_length_um(blocks, "VBP")
    (tmp_path / "trim_dac.ports.json").unlink()
    with pytest.raises(MeasureError, match="not found"):
        block_ports(tmp_path)


def test_garbled_ports_file_fails(tmp_path, blocks):
    (tmp_path / "trim_dac.ports.json").write_text("{\"box\": [0, 0, 20]")
    with pytest.raises(MeasureError, match="not JSON"):
        block_ports(tmp_path)
    (tmp_path / "trim_dac.ports.json").write_text(json.dumps({"box": [20, 0, 0, 10], "ports": {}}))
    with pytest.raises(MeasureError, match="not left, bottom, right, top"):
        block_ports(tmp_path)
