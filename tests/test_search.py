import pytest

from measure import MeasureError, code_current_ua, find_threshold


class Sample:
    """Comparator whose DOUT is one once the test and trim currents beat its offset."""

    def __init__(self, offset_ua, code=16):
        self.offset_ua = offset_ua
        self.code = code
        self.calls = []

    def decide(self, current_ua):
        self.calls.append(current_ua)
        return current_ua + code_current_ua(self.code) > self.offset_ua

    def calibrate(self):
        # five-bit SAR, a one clears the trial bit
        self.code = 0
        for bit in reversed(range(5)):
            self.code |= 1 << bit
            if self.decide(0.0):
                self.code &= ~(1 << bit)
        self.calls.clear()
        return self.code


def test_threshold_inside_first_window():
    sample = Sample(0.23)
    result = find_threshold(sample.decide, 0.0, 0.5)
    assert result.current_ua == pytest.approx(0.23, abs=0.025)
    assert result.high_ua - result.low_ua <= 0.05
    assert result.widenings == 0
    assert result.simulations == len(sample.calls) == 2 + 5


def test_negative_threshold():
    sample = Sample(-0.31)
    result = find_threshold(sample.decide, 0.0, 0.5)
    assert result.current_ua == pytest.approx(-0.31, abs=0.025)


def test_raw_offset_from_code_estimate():
    sample = Sample(11.0)
    result = find_threshold(sample.decide, code_current_ua(31), 0.5)
    assert result.current_ua == pytest.approx(11.0, abs=0.025)


def test_sar_at_end_code_leaves_residual_outside_window():
    sample = Sample(11.0)
    assert sample.calibrate() == 31

    result = find_threshold(sample.decide, 0.0, 0.5)
    assert result.current_ua == pytest.approx(11.0 - 7.5, abs=0.025)
    assert result.widenings == 3
    assert result.simulations == len(sample.calls)
    assert result.simulations <= 2 + 3 + 6

    # both window ends were simulated before any widening
    assert sample.calls[:2] == [-0.5, 0.5]


def test_widening_downwards():
    sample = Sample(-5.2)
    result = find_threshold(sample.decide, 0.0, 0.5)
    assert result.current_ua == pytest.approx(-5.2, abs=0.025)
    assert result.widenings == 4
    assert sample.calls[2:6] == [-1.0, -2.0, -4.0, -8.0]


def test_window_that_never_brackets_fails():
    sample = Sample(100.0)
    with pytest.raises(MeasureError, match="reads zero .* after 4 widenings"):
        find_threshold(sample.decide, 0.0, 0.5, max_widen=4)
    assert len(sample.calls) == 2 + 4


def test_reversed_polarity_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        find_threshold(lambda current: current < 0.1, 0.0, 0.5)


def test_step_limit_fails():
    sample = Sample(0.1234)
    with pytest.raises(MeasureError, match="after 3 bisection steps"):
        find_threshold(sample.decide, 0.0, 0.5, tolerance_ua=0.01, max_steps=3)
    assert len(sample.calls) == 2 + 3


def test_decision_must_be_a_bool():
    with pytest.raises(MeasureError, match="not a bool"):
        find_threshold(lambda current: None, 0.0, 0.5)
    with pytest.raises(MeasureError, match="not a bool"):
        find_threshold(lambda current: 1.0, 0.0, 0.5)


def test_bad_limits():
    sample = Sample(0.0)
    with pytest.raises(MeasureError, match="positive"):
        find_threshold(sample.decide, 0.0, 0.0)
    with pytest.raises(MeasureError, match="max_widen"):
        find_threshold(sample.decide, 0.0, 0.5, max_widen=-1)
    assert sample.calls == []
