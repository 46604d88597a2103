import numpy as np
import pytest

from measure import MeasureError, bit_errors, logic_level, sample_bits

NS = 1e-9
VDD = 1.2


def dout_levels(levels):
    """DOUT holding each level for one 10 ns cycle, with 50 ps steps between."""
    t, v = [], []
    for cycle, level in enumerate(levels):
        t += [cycle * 10 * NS + 50e-12, (cycle + 1) * 10 * NS]
        v += [level, level]
    return np.array([0.0] + t), np.array([levels[0]] + v)


def sample_times(count):
    return [cycle * 10 * NS + 9.5 * NS for cycle in range(count)]


def test_logic_level_thresholds():
    assert logic_level(0.96, VDD) == 1
    assert logic_level(0.95, VDD) is None
    assert logic_level(0.25, VDD) is None
    assert logic_level(0.24, VDD) == 0
    assert logic_level(-0.01, VDD) == 0
    with pytest.raises(MeasureError, match="supply"):
        logic_level(0.5, 0)


def test_all_bits_right():
    t, v = dout_levels([0.0, 1.2, 1.19, 0.02])
    check = bit_errors(t, v, sample_times(4), [0, 1, 1, 0], VDD)
    assert check.count == 0
    assert check.samples == 4


def test_wrong_bits_in_both_directions():
    t, v = dout_levels([0.0, 1.2, 1.2, 0.0])
    check = bit_errors(t, v, sample_times(4), [1, 1, 0, 0], VDD)
    assert check.count == 2
    assert [(error.index, error.expected, error.read) for error in check.errors] == [
        (0, 1, 0), (2, 0, 1)]


def test_undecided_level_is_an_error_either_way():
    t, v = dout_levels([0.6, 0.6, 0.3, 0.9])
    check = bit_errors(t, v, sample_times(4), [0, 1, 0, 1], VDD)
    assert check.count == 4
    assert all(error.read is None for error in check.errors)
    assert "undecided" in check.describe()[0]
    assert check.errors[2].level == pytest.approx(0.3)


def test_sample_bits():
    t, v = dout_levels([0.0, 1.2, 0.6])
    assert sample_bits(t, v, sample_times(3), VDD) == [0, 1, None]


def test_bad_inputs():
    t, v = dout_levels([0.0, 1.2])
    with pytest.raises(MeasureError, match="2 sample times but 1 expected"):
        bit_errors(t, v, sample_times(2), [0], VDD)
    with pytest.raises(MeasureError, match="no samples"):
        bit_errors(t, v, [], [], VDD)
    with pytest.raises(MeasureError, match="not 0 or 1"):
        bit_errors(t, v, sample_times(2), [0, None], VDD)
    with pytest.raises(MeasureError, match="outside"):
        bit_errors(t, v, sample_times(3), [0, 1, 1], VDD)
