import math

import numpy as np
import pytest

from measure import (MeasureError, average, crossing, crossings, delay, difference_at,
                     value_at, worst)

NS = 1e-9


def pulse():
    """0 to 1.2 V at 2 to 3 ns, back to 0 at 7 to 7.5 ns, coarse samples."""
    t = np.array([0, 1, 2, 3, 4, 7, 7.5, 10]) * NS
    v = np.array([0, 0, 0, 1.2, 1.2, 1.2, 0, 0])
    return t, v


# crossings

def test_crossing_between_samples():
    # samples at 1 and 2 ns only, so a nearest-sample answer is off by 0.5 ns
    t = np.array([0, 1, 2, 3]) * NS
    v = np.array([0.0, 0.2, 1.0, 1.2])
    assert crossing(t, v, 0.6) == pytest.approx(1.5 * NS, abs=1e-18)
    assert crossing(t, v, 0.4) == pytest.approx(1.25 * NS, abs=1e-18)


def test_crossing_of_smooth_edge():
    t = np.linspace(0, 4 * NS, 801)
    middle, width = 1.7345 * NS, 0.2 * NS
    v = 0.6 * (1 + np.tanh((t - middle) / width))
    assert crossing(t, v, 0.6, "rise") == pytest.approx(middle, abs=0.2e-12)
    falling = 1.2 - v
    assert crossing(t, falling, 0.6, "fall") == pytest.approx(middle, abs=0.2e-12)


def test_rise_and_fall_differ():
    t, v = pulse()
    assert crossing(t, v, 0.6, "rise") == pytest.approx(2.5 * NS)
    assert crossing(t, v, 0.6, "fall") == pytest.approx(7.25 * NS)
    assert crossing(t, v, 0.3, "rise") == pytest.approx(2.25 * NS)
    assert crossing(t, v, 0.3, "fall") == pytest.approx(7.375 * NS)


def test_falling_signal_has_no_rise():
    t = np.array([0, 1, 2]) * NS
    v = np.array([1.2, 0.6, 0.0])
    assert crossing(t, v, 0.9, "fall") == pytest.approx(0.5 * NS)
    with pytest.raises(MeasureError, match="no rise crossing"):
        crossing(t, v, 0.9, "rise")


def test_level_never_reached():
    t, v = pulse()
    with pytest.raises(MeasureError, match="found 0"):
        crossing(t, v, 1.3)
    with pytest.raises(MeasureError, match="found 0"):
        crossing(t, v, -0.1, "fall")


def test_nth_and_after():
    t = np.linspace(0, 10 * NS, 1001)
    v = np.sin(2 * np.pi * t / (2 * NS))
    found = crossings(t, v, 0.0, "rise")
    assert found == pytest.approx(np.array([2, 4, 6, 8]) * NS, abs=1e-15)
    assert crossing(t, v, 0.0, "rise", nth=3) == pytest.approx(6 * NS, abs=1e-15)
    assert crossing(t, v, 0.0, "rise", after=4.5 * NS) == pytest.approx(6 * NS, abs=1e-15)
    assert crossing(t, v, 0.0, "fall", after=4.5 * NS, nth=2) == pytest.approx(7 * NS, abs=1e-15)
    with pytest.raises(MeasureError, match="number 5"):
        crossing(t, v, 0.0, "rise", nth=5)
    with pytest.raises(MeasureError, match="after"):
        crossing(t, v, 0.0, "rise", after=8.5 * NS)


def test_sample_on_the_level_counts_once():
    t = np.array([0, 1, 2, 3]) * NS
    v = np.array([0.0, 0.6, 0.6, 1.2])
    assert list(crossings(t, v, 0.6, "rise")) == pytest.approx([1 * NS])


def test_bad_arguments():
    t, v = pulse()
    with pytest.raises(MeasureError, match="edge"):
        crossing(t, v, 0.6, "up")
    with pytest.raises(MeasureError, match="nth"):
        crossing(t, v, 0.6, nth=0)
    with pytest.raises(MeasureError, match="shape"):
        crossing(t, v[:-1], 0.6)
    with pytest.raises(MeasureError, match="does not increase"):
        crossing(t[::-1], v, 0.6)
    with pytest.raises(MeasureError, match="not finite"):
        crossing(t, np.where(t > 5 * NS, np.nan, v), 0.6)


# delay

def test_delay_between_signals():
    t = np.linspace(0, 10 * NS, 10001)
    word_line = 1.2 * np.clip((t - 1.5 * NS) / (50e-12), 0, 1)
    dout = 1.2 * np.clip((t - 2.9 * NS) / (100e-12), 0, 1)
    measured = delay(t, word_line, 0.6, dout, 0.6)
    assert measured == pytest.approx(1.425 * NS, abs=1e-15)

    # swapped edges on the output find nothing after the word line
    with pytest.raises(MeasureError):
        delay(t, word_line, 0.6, dout, 0.6, target_edge="fall")


def test_delay_takes_the_target_after_the_source():
    t = np.linspace(0, 20 * NS, 2001)
    source = np.where(t >= 10 * NS, 1.0, 0.0)
    target = np.where((t >= 5 * NS) & (t < 8 * NS) | (t >= 13 * NS), 1.0, 0.0)
    assert delay(t, source, 0.5, target, 0.5) == pytest.approx(3 * NS, abs=1e-11)


def test_delay_of_falling_output():
    t = np.linspace(0, 10 * NS, 10001)
    word_line = 1.2 * np.clip((t - 1.5 * NS) / (50e-12), 0, 1)
    dout = 1.2 - 1.2 * np.clip((t - 3.0 * NS) / (100e-12), 0, 1)
    assert delay(t, word_line, 0.6, dout, 0.6, target_edge="fall") == pytest.approx(
        1.525 * NS, abs=1e-15)


# values at an instant

def test_value_between_samples():
    t = np.array([0, 1, 2]) * NS
    v = np.array([0.0, 1.0, 0.5])
    assert value_at(t, v, 0.25 * NS) == pytest.approx(0.25)
    assert value_at(t, v, 1.5 * NS) == pytest.approx(0.75)


def test_value_outside_the_run():
    t = np.array([0, 1, 2]) * NS
    v = np.array([0.0, 1.0, 0.5])
    with pytest.raises(MeasureError, match="outside"):
        value_at(t, v, 2.5 * NS)
    with pytest.raises(MeasureError, match="outside"):
        value_at(t, v, -1e-12)


def test_difference_keeps_its_sign():
    t = np.array([0, 1]) * NS
    bitline = np.array([1.2, 1.0])
    bitline_bar = np.array([1.2, 1.15])
    assert difference_at(t, bitline, bitline_bar, 1 * NS) == pytest.approx(-0.15)
    assert difference_at(t, bitline_bar, bitline, 1 * NS) == pytest.approx(0.15)
    assert difference_at(t, bitline_bar, bitline, 0.5 * NS) == pytest.approx(0.075)


# average

def test_average_of_constant_and_ramp():
    t = np.linspace(0, 10 * NS, 11)
    assert average(t, np.full_like(t, -40e-6), 2 * NS, 8 * NS) == pytest.approx(-40e-6)
    ramp = t / NS
    assert average(t, ramp, 2.5 * NS, 7.1 * NS) == pytest.approx(4.8)


def test_average_of_pulse_train():
    # 30% duty at 120 uA over whole periods averages to 36 uA
    t = np.linspace(0, 100 * NS, 100001)
    current = np.where((t % (10 * NS)) < 3 * NS, 120e-6, 0.0)
    assert average(t, current, 20 * NS, 100 * NS) == pytest.approx(36e-6, rel=2e-3)


def test_average_window_must_be_inside():
    t = np.linspace(0, 10 * NS, 11)
    v = np.ones_like(t)
    with pytest.raises(MeasureError, match="empty"):
        average(t, v, 5 * NS, 5 * NS)
    with pytest.raises(MeasureError, match="outside"):
        average(t, v, 5 * NS, 11 * NS)


# worst of several

def test_worst_in_both_orders():
    assert worst({"pair0": 0.12, "pair1": 0.18}) == ("pair1", 0.18)
    assert worst({"pair1": 0.18, "pair0": 0.12}) == ("pair1", 0.18)
    assert worst([("tt", 1.1), ("ss_hot", 2.3), ("fs_cold", 0.7)]) == ("ss_hot", 2.3)
    assert worst([("fs_cold", 0.7), ("tt", 1.1), ("ss_hot", 2.3)]) == ("ss_hot", 2.3)


def test_worst_of_negative_values():
    assert worst({"a": -3.0, "b": -1.0}) == ("b", -1.0)
    assert worst({"b": -1.0, "a": -3.0}) == ("b", -1.0)


def test_worst_by_magnitude_keeps_sign():
    assert worst({"pair0": 0.05, "pair1": -0.19}, magnitude=True) == ("pair1", -0.19)
    assert worst({"pair1": -0.19, "pair0": 0.05}, magnitude=True) == ("pair1", -0.19)
    assert worst({"pair0": -0.05, "pair1": 0.19}, magnitude=True) == ("pair1", 0.19)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError, match="no figures"):
        worst({})
    with pytest.raises(MeasureError, match="not a finite"):
        worst({"a": 1.0, "b": math.nan})
    with pytest.raises(MeasureError, match="not a finite"):
        worst({"b": math.nan, "a": 1.0})
