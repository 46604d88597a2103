import numpy as np
import pytest

from measure import MeasureError
from measure import stimulus
from measure.calibration import Search, calibration_figures, dac_step, search_cycles, searches, sweep_decisions
from measure.wrdata import Waveforms

VDD = 1.2
NS = 1e-9
EDGE = 50e-12
SEARCH_CYCLES = stimulus.CALIBRATION_CYCLES + 1


def steps(stop, changes, initial=0.0):
    """Levels in volts that change with 50 ps edges at the given (time, level) pairs."""
    t, v, level = [0.0], [initial], initial
    for instant, new in changes:
        t += [instant, instant + EDGE]
        v += [level, new]
        level = new
    t.append(stop)
    v.append(level)
    return np.array(t), np.array(v)


def resample(grid, trace):
    return np.interp(grid, *trace)


def table(grid, **vectors):
    names = ["time"] + list(vectors)
    return Waveforms("synthetic.txt", names, grid, dict(vectors))


def clock(stop):
    changes = []
    for start in np.arange(0.0, stop, 10 * NS):
        changes += [(start, VDD), (start + 5 * NS, 0.0)]
    return steps(stop, changes)


def monotonic(flip_point):
    return tuple([0] * flip_point + [1] * (32 - flip_point))


# search length

def test_search_counts_edges_from_release_to_done():
    stop = 140 * NS
    grid = np.linspace(0.0, stop, 28001)
    clk = resample(grid, clock(stop))
    reset_n = resample(grid, steps(stop, [(7 * NS, VDD)]))
    # the edges at 10 to 60 ns, not the one at 0 ns inside reset or the one at 70 ns
    done = resample(grid, steps(stop, [(60.1 * NS, VDD)]))
    assert search_cycles(grid, clk, reset_n, done, 0.0, stop, VDD) == 6
    done = resample(grid, steps(stop, [(120.1 * NS, VDD)]))
    assert search_cycles(grid, clk, reset_n, done, 0.0, stop, VDD) == 12


def test_done_left_high_from_before_the_reset_fails():
    stop = 80 * NS
    grid = np.linspace(0.0, stop, 16001)
    clk = resample(grid, clock(stop))
    reset_n = resample(grid, steps(stop, [(7 * NS, VDD)]))
    with pytest.raises(MeasureError, match="CAL_DONE is not low"):
        search_cycles(grid, clk, reset_n, np.full_like(grid, VDD), 0.0, stop, VDD)


def test_search_that_never_finishes_fails():
    stop = 80 * NS
    grid = np.linspace(0.0, stop, 16001)
    clk = resample(grid, clock(stop))
    reset_n = resample(grid, steps(stop, [(7 * NS, VDD)]))
    done = resample(grid, steps(stop, [(75.1 * NS, VDD)]))
    with pytest.raises(MeasureError, match="CAL_DONE does not rise"):
        search_cycles(grid, clk, reset_n, done, 0.0, 70 * NS, VDD)
    with pytest.raises(MeasureError, match="RST_N is not released"):
        search_cycles(grid, clk, np.zeros_like(grid), done, 0.0, stop, VDD)


def search_run(codes, lengths):
    """A run of the calibration sequence whose searches end at the given codes after the given edges."""
    sequence = stimulus.build("calibration", calibration_cycles=SEARCH_CYCLES)
    stop = sequence.stop_time
    grid = np.linspace(0.0, stop, 28001)
    block = SEARCH_CYCLES * 10 * NS
    reset_changes, done_changes, trim_changes = [], [], {bit: [] for bit in range(5)}
    for number, (code, length) in enumerate(zip(codes, lengths)):
        start = number * block
        if number:
            reset_changes.append((start, 0.0))
            done_changes.append((start + 0.1 * NS, 0.0))
        reset_changes.append((start + 7 * NS, VDD))
        done_changes.append((start + length * 10 * NS + 0.1 * NS, VDD))
        for bit in range(5):
            trim_changes[bit].append((start + 59 * NS, VDD * ((code >> bit) & 1)))
            if number + 1 < len(codes):
                trim_changes[bit].append((start + block + 0.1 * NS, VDD * ((16 >> bit) & 1)))
    vectors = {
        "v(dout)": np.zeros_like(grid),
        "v(clk)": resample(grid, clock(stop)),
        "v(rst_n)": resample(grid, steps(stop, reset_changes)),
        "v(cal_done)": resample(grid, steps(stop, done_changes)),
    }
    for bit in range(4, -1, -1):
        vectors[f"v(trim{bit})"] = resample(grid, steps(stop, trim_changes[bit], VDD * ((16 >> bit) & 1)))
    return table(grid, **vectors), sequence


def test_searches_give_length_and_code_of_each():
    waves, sequence = search_run(codes=(5, 26), lengths=(6, 5))
    found = searches(waves, sequence, VDD)
    assert found == [Search(5.0, 6, 5), Search(-5.0, 5, 26)]


def test_search_without_its_vectors_fails():
    waves, sequence = search_run(codes=(5, 26), lengths=(6, 6))
    del waves._columns["v(cal_done)"]
    with pytest.raises(MeasureError, match="cal_done"):
        searches(waves, sequence, VDD)


def test_twelve_cycle_sequence_leaves_the_second_search_unfinished():
    # with exactly six cycles a search, the edge that ends the first one is
    # the second one's reset, and the second one has no such edge at all
    waves, _ = search_run(codes=(5, 26), lengths=(6, 6))
    with pytest.raises(MeasureError):
        searches(waves, stimulus.build("calibration", calibration_cycles=6), VDD)


# sweep

def sweep_run(decisions, applied=None):
    sequence = stimulus.build("sweep")
    stop = sequence.stop_time
    grid = np.linspace(0.0, stop, 64 * 200 + 1)
    codes = applied or [sequence.operations[index].trim for index in range(sequence.cycles)]
    dout, trims = [], {bit: [] for bit in range(5)}
    for index, level in enumerate(decisions[5.0] + decisions[-5.0]):
        start = index * 10 * NS
        dout.append((start + 4 * NS, VDD * level))
        for bit in range(5):
            trims[bit].append((start, VDD * ((codes[index] >> bit) & 1)))
    vectors = {"v(dout)": resample(grid, steps(stop, dout))}
    for bit in range(4, -1, -1):
        vectors[f"v(trim{bit})"] = resample(grid, steps(stop, trims[bit]))
    return table(grid, **vectors), sequence


def test_sweep_decisions_by_current():
    decisions = {5.0: monotonic(6), -5.0: monotonic(27)}
    waves, sequence = sweep_run(decisions)
    assert sweep_decisions(waves, sequence, VDD) == decisions


def test_sweep_with_a_wrong_code_applied_fails():
    decisions = {5.0: monotonic(6), -5.0: monotonic(27)}
    sequence = stimulus.build("sweep")
    applied = [sequence.operations[index].trim for index in range(sequence.cycles)]
    applied[40] = 9
    waves, sequence = sweep_run(decisions, applied)
    with pytest.raises(MeasureError, match="TRIM reads 9"):
        sweep_decisions(waves, sequence, VDD)


def test_undecided_sweep_fails():
    decisions = {5.0: monotonic(6), -5.0: monotonic(27)}
    waves, sequence = sweep_run(decisions)
    sample = sequence.comparisons[3].sample
    waves._columns["v(dout)"] = np.where(abs(waves.time - sample) < 1 * NS, 0.6, waves["v(dout)"])
    with pytest.raises(MeasureError, match="undecided in the sweep at \\+5 uA, code 3"):
        sweep_decisions(waves, sequence, VDD)


# DAC step

def test_dac_step_from_flip_points():
    assert dac_step({5.0: 6, -5.0: 27}) == pytest.approx(10 / 21)
    assert dac_step({-5.0: 27, 5.0: 6}) == pytest.approx(10 / 21)
    # twice the step moves the flip points half as far apart
    assert dac_step({5.0: 11, -5.0: 21}) == pytest.approx(1.0)


def test_dac_working_against_its_code_fails():
    with pytest.raises(MeasureError, match="works against its code"):
        dac_step({5.0: 27, -5.0: 6})
    with pytest.raises(MeasureError, match="works against its code"):
        dac_step({5.0: 16, -5.0: 16})


@pytest.mark.parametrize("flips, current, reads", [
    ({5.0: 0, -5.0: 27}, "+5", "one"),
    ({5.0: 6, -5.0: 32}, "-5", "zero"),
])
def test_sweep_that_never_flips_fails(flips, current, reads):
    with pytest.raises(MeasureError, match=f"at \\{current} uA reads {reads}, so the DAC cannot reach"):
        dac_step(flips)


def test_dac_step_needs_two_sweeps():
    with pytest.raises(MeasureError, match="two test currents"):
        dac_step({5.0: 6})


# figures

def test_figures_of_a_clean_calibration():
    found = [Search(5.0, 6, 5), Search(-5.0, 6, 26)]
    figures, notes = calibration_figures(found, {5.0: monotonic(6), -5.0: monotonic(27)})
    assert notes == []
    assert figures == {
        "cycles": 6, "code_error_lsb": 0,
        "sar_code_plus": 5, "sar_code_minus": 26,
        "flip_point_plus": 6, "flip_point_minus": 27,
        "dac_step_ua": pytest.approx(10 / 21),
        "dac_low_ua": pytest.approx(-160 / 21),
        "dac_high_ua": pytest.approx(150 / 21),
    }


@pytest.mark.parametrize("first, second", [((7, 3), (6, 26)), ((6, 5), (7, 29))])
def test_figures_take_the_worst_search_in_either_order(first, second):
    found = [Search(5.0, *first), Search(-5.0, *second)]
    figures, _ = calibration_figures(found, {5.0: monotonic(6), -5.0: monotonic(27)})
    assert figures["cycles"] == 7
    assert figures["code_error_lsb"] == 2


def test_glitch_in_a_sweep_is_noted():
    decisions = list(monotonic(5))
    decisions[6] = 0
    found = [Search(5.0, 6, 4), Search(-5.0, 6, 26)]
    figures, notes = calibration_figures(found, {5.0: tuple(decisions), -5.0: monotonic(27)})
    assert notes == ["the sweep at +5 uA is not monotonic (3 flips)"]
    assert (figures["flip_point_plus"], figures["code_error_lsb"]) == (6, 1)


def test_figures_with_mismatched_or_garbled_inputs_fail():
    found = [Search(5.0, 6, 5), Search(-5.0, 6, 26)]
    with pytest.raises(MeasureError, match="sweeps at"):
        calibration_figures(found, {5.0: monotonic(6), -4.0: monotonic(27)})
    with pytest.raises(MeasureError, match="32 decisions"):
        calibration_figures(found, {5.0: monotonic(6)[:-1], -5.0: monotonic(27)})
    with pytest.raises(MeasureError, match="one positive and one negative"):
        calibration_figures([Search(5.0, 6, 5), Search(2.0, 6, 26)],
                            {5.0: monotonic(6), 2.0: monotonic(27)})
    with pytest.raises(MeasureError, match="two searches"):
        calibration_figures(found[:1], {5.0: monotonic(6)})
