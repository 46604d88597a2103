import pytest

from measure import MeasureError, analyse_sweep, code_current_ua, code_error


def monotonic(flip_point):
    return [0] * flip_point + [1] * (32 - flip_point)


def test_code_current():
    assert code_current_ua(16) == 0.0
    assert code_current_ua(0) == -8.0
    assert code_current_ua(31) == 7.5
    assert code_current_ua(17) == 0.5
    with pytest.raises(MeasureError):
        code_current_ua(32)


@pytest.mark.parametrize("flip_point", [1, 10, 16, 31])
def test_monotonic_sweep(flip_point):
    sweep = analyse_sweep(monotonic(flip_point))
    assert sweep.monotonic
    assert sweep.flips == 1
    assert sweep.flip_point == flip_point
    assert sweep.best_codes == (flip_point - 1, flip_point)


def test_every_code_reads_one():
    sweep = analyse_sweep(monotonic(0))
    assert (sweep.flip_point, sweep.best_codes, sweep.monotonic, sweep.flips) == (0, (0,), True, 0)
    assert sweep.code_error(0) == 0
    assert sweep.code_error(1) == 1


def test_no_code_reads_one():
    sweep = analyse_sweep(monotonic(32))
    assert (sweep.flip_point, sweep.best_codes, sweep.monotonic, sweep.flips) == (32, (31,), True, 0)
    assert sweep.code_error(31) == 0
    assert sweep.code_error(29) == 2


def test_code_error_on_both_sides():
    decisions = monotonic(10)
    assert [code_error(code, decisions) for code in (7, 8, 9, 10, 11, 12)] == [2, 1, 0, 0, 1, 2]
    with pytest.raises(MeasureError):
        code_error(40, decisions)


def test_one_glitch_uses_middle_of_transitions():
    # zeros to 9, a one at 10, a zero at 11, ones from 12
    decisions = monotonic(12)
    decisions[10] = 1
    sweep = analyse_sweep(decisions)
    assert not sweep.monotonic
    assert sweep.flips == 3
    assert sweep.flip_point == 11
    assert sweep.best_codes == (10, 11)


def test_three_transitions_take_the_middle_one():
    decisions = monotonic(20)
    decisions[12] = 1
    decisions[25] = 0
    sweep = analyse_sweep(decisions)
    assert not sweep.monotonic
    assert sweep.flips == 5
    assert sweep.flip_point == 20
    assert sweep.best_codes == (19, 20)


def test_halfway_flip_point_rounds_down():
    # boundaries at 10 and 13 put the middle at 11.5
    decisions = monotonic(13)
    decisions[10] = 1
    sweep = analyse_sweep(decisions)
    assert sweep.flip_point == 11
    assert sweep.best_codes == (10, 11)


def test_reversed_sweep_is_flagged():
    decisions = [1] * 16 + [0] * 16
    sweep = analyse_sweep(decisions)
    assert not sweep.monotonic
    assert sweep.flips == 1
    assert sweep.flip_point == 16


def test_bad_sweeps():
    with pytest.raises(MeasureError, match="32 decisions"):
        analyse_sweep(monotonic(10)[:-1])
    decisions = monotonic(10)
    decisions[5] = None
    with pytest.raises(MeasureError, match="code 5"):
        analyse_sweep(decisions)
