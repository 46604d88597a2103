import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.model import PARAMETER_FILE, parameters_include
from measure.records import (BENCH_TOP, OFFSET_FILE, THRESHOLD_BOUND_UA, Search, Thresholds, _vectors,
                             dac_figures, draw_offsets, offsets_text, read_records_log, records_bench,
                             sweep_figures, sweep_offsets, sweep_rows, yield_figures)

ROOT = Path(__file__).resolve().parent.parent
LSB = 0.6
ZERO = 1.5


def ideal(lsb=LSB, zero=ZERO):
    """Offsets that each code cancels: code 16 cancels ZERO, and each code one step less."""
    return Thresholds(tuple(zero - (code - 16) * lsb for code in range(32)))


def nearest(thresholds, offset):
    return int(np.argmin(np.abs(np.asarray(thresholds.offsets_ua) - offset)))


# testbench

def test_bench_buses_are_set_whole():
    levels = [(f"WL[{row}]", int(row == 3)) for row in range(16)] + [("SEL[0]", 1), ("SEL[1]", 0), ("SAE", 0)]
    assert _vectors(levels) == [("WL", "16'b0000000000001000"), ("SEL", "2'b01"), ("SAE", "1'b0")]


def test_bench_compares_without_reset_and_searches_from_reset():
    text = records_bench()
    compare = text.split("task automatic compare();")[1].split("endtask")[0]
    search = text.split("task automatic search();")[1].split("endtask")[0]
    assert "RST_N" not in compare
    assert "decision = DOUT;" in compare
    assert search.split("RST_N = 1'b0;")[0].count("#") == 0
    assert "RST_N = 1'b1;" in search
    # seven cycles of 10 ns
    delays = [float(word.strip("#;")) for word in search.split() if word.startswith("#")]
    assert sum(delays) == pytest.approx(70.0)
    assert "sweep" not in text.split("initial begin")[1] and OFFSET_FILE not in text


def test_bench_sweep_and_offsets_are_optional():
    text = records_bench(2, offsets=True)
    assert "index <= 70;" in text
    assert f'$fopen("{OFFSET_FILE}", "r")' in text


@pytest.mark.parametrize("margin", [-1, 1.5])
def test_bench_refuses_a_garbled_margin(margin):
    with pytest.raises(MeasureError, match="margin"):
        records_bench(margin)


def test_offsets_text_known_answer_and_garbled():
    assert offsets_text([1.5, -0.25]) == "1.500000000\n-0.250000000\n"
    for values in ([], [1.0, float("nan")]):
        with pytest.raises(MeasureError, match="finite"):
            offsets_text(values)


# the testbench's output

def log_text(thresholds, sweep=(), draws=(), ends=("0", "1"), done="1", width=1e-8, last=True):
    lines = [f"dac {code} {(code - 16) * 0.4:.9f} {(code - 16.5) * 0.4:.9f}" for code in range(32)]
    for code, value in enumerate(thresholds.offsets_ua):
        lines.append(f"threshold {code} {value - width / 2:.9f} {value + width / 2:.9f} {ends[0]} {ends[1]}")
    lines += [f"sweep {index} {search.offset_ua:.9f} {search.code} {done}" for index, search in enumerate(sweep)]
    lines += [f"draw {index} {search.offset_ua:.9f} {search.code} {done}" for index, search in enumerate(draws)]
    if last:
        lines += ["end", "/tmp/run/records_bench.sv:240: $finish called at 29274000 (1ps)"]
    return "\n".join(lines) + "\n"


def test_log_known_answer():
    thresholds = ideal()
    sweep = (Search(2.0, 15), Search(-3.0, 24))
    run = read_records_log(log_text(thresholds, sweep=sweep, draws=(Search(0.5, 18),)))
    assert run.thresholds_ua == pytest.approx(thresholds.offsets_ua, abs=1e-9)
    assert run.dac_ua[0] == pytest.approx(-6.4)
    assert run.search_dac_ua[16] == pytest.approx(-0.2)
    assert run.sweep == sweep
    assert run.draws == (Search(0.5, 18),)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.split("end\n")[0], "ends before"),
    (lambda text: text.replace("threshold 7 ", "threshold 8 "), "codes"),
    (lambda text: text.replace("dac 31 ", "dac 30 "), "codes"),
    (lambda text: text.replace("sweep 1 ", "sweep 2 "), "out of order"),
    (lambda text: text.replace("sweep 0 2.000000000 15", "sweep 0 2.000000000 40"), "outside 0 to 31"),
    (lambda text: text.replace("sweep 0 2.000", "sweep 0 2.0.00"), "cannot read"),
    (lambda text: text + "dac 3 0.1 0.2\n", "after the end"),
])
def test_garbled_log_fails(change, message):
    text = log_text(ideal(), sweep=(Search(2.0, 15), Search(-3.0, 24)))
    with pytest.raises(MeasureError, match=message):
        read_records_log(change(text))


@pytest.mark.parametrize("options, message", [
    ({"ends": ("0", "0")}, "does not flip"),
    ({"ends": ("1", "0")}, "does not flip"),
    ({"width": 0.01}, "no bisection"),
    ({"width": -1e-8}, "no bisection"),
    ({"done": "0"}, "never ended"),
])
def test_log_of_a_failed_search_fails(options, message):
    with pytest.raises(MeasureError, match=message):
        read_records_log(log_text(ideal(), sweep=(Search(2.0, 15),), **options))


# thresholds

def test_thresholds_known_answer():
    thresholds = ideal()
    assert thresholds.lsb_ua == pytest.approx(LSB)
    assert thresholds.transfer.step_ua == pytest.approx(LSB)
    assert thresholds.transfer.low_ua == pytest.approx(-16 * LSB)
    assert thresholds.transfer.high_ua == pytest.approx(15 * LSB)
    # the test current that flips DOUT at code 16 is the raw offset, with its sign
    assert thresholds.residual_ua(0.0, 16) == pytest.approx(ZERO)
    assert thresholds.within_ends(ZERO + 16 * LSB) and not thresholds.within_ends(ZERO + 16.05 * LSB)
    assert not thresholds.within_ends(ZERO - 15.05 * LSB)


def test_best_codes_known_answer_and_tie():
    thresholds = ideal()
    assert thresholds.best_codes(ZERO) == (16,)
    assert thresholds.best_codes(ZERO + 0.2 * LSB) == (16,)
    assert thresholds.best_codes(ZERO + 0.5 * LSB) == (15, 16)
    assert thresholds.best_codes(ZERO + 0.7 * LSB) == (15,)
    assert thresholds.best_codes(ZERO + 40 * LSB) == (0,)


@pytest.mark.parametrize("change, message", [
    (lambda values: values.__setitem__(slice(9, 11), values[10:8:-1]), "from code 9 to 10"),
    (lambda values: values.reverse(), "from code 0 to 1"),
    (lambda values: values.pop(), "32 codes"),
    (lambda values: values.__setitem__(4, float("inf")), "32 codes"),
])
def test_garbled_thresholds_fail(change, message):
    values = list(ideal().offsets_ua)
    change(values)
    with pytest.raises(MeasureError, match=message):
        Thresholds(tuple(values))


# calibration sweep

def test_sweep_offsets_known_answer():
    offsets = sweep_offsets(ideal(), 2)
    assert len(offsets) == 71
    assert offsets[0] == pytest.approx(ZERO + 18 * LSB)
    assert offsets[-1] == pytest.approx(ZERO - 17 * LSB)
    assert np.diff(offsets) == pytest.approx(-0.5 * LSB)


def test_sweep_of_the_nearest_codes_known_answer():
    thresholds = ideal()
    searches = [Search(offset, nearest(thresholds, offset)) for offset in sweep_offsets(thresholds, 2)]
    rows = sweep_rows(thresholds, searches, 2)
    figures = sweep_figures(rows, thresholds.lsb_ua)
    assert figures["code_error_lsb"] == 0
    assert figures["residual_ua"] == pytest.approx(0.5 * LSB)
    assert figures["residual_lsb"] == pytest.approx(0.5)
    assert figures["beyond_residual_ua"] == pytest.approx(2 * LSB)
    assert figures["offsets"] == 71
    assert sum(row.within_ends for row in rows) == 63


def test_sweep_one_code_off_shows():
    thresholds = ideal()
    offsets = sweep_offsets(thresholds, 2)
    searches = [Search(offset, nearest(thresholds, offset)) for offset in offsets]
    # a search that stops one code short where its offset is the exact threshold of code 20
    index = int(np.argmin(np.abs(np.asarray(offsets) - thresholds.offsets_ua[20])))
    searches[index] = Search(offsets[index], 19)
    figures = sweep_figures(sweep_rows(thresholds, searches, 2), thresholds.lsb_ua)
    assert figures["code_error_lsb"] == 1
    assert figures["residual_ua"] == pytest.approx(LSB)


def test_sweep_that_took_the_other_code_at_a_tie_is_right():
    thresholds = ideal()
    offsets = sweep_offsets(thresholds, 2)
    searches = [Search(offset, nearest(thresholds, offset)) for offset in offsets]
    # halfway between codes 0 and 1
    assert thresholds.best_codes(offsets[5]) == (0, 1)
    for code in (0, 1):
        searches[5] = Search(offsets[5], code)
        assert sweep_figures(sweep_rows(thresholds, searches, 2), thresholds.lsb_ua)["code_error_lsb"] == 0
    searches[5] = Search(offsets[5], 2)
    assert sweep_figures(sweep_rows(thresholds, searches, 2), thresholds.lsb_ua)["code_error_lsb"] == 1


def test_sweep_at_a_doubled_step_fails():
    thresholds = ideal()
    searches = [Search(offset, 16) for offset in sweep_offsets(ideal(lsb=2 * LSB), 2)]
    with pytest.raises(MeasureError, match="half step"):
        sweep_rows(thresholds, searches, 2)


def test_short_sweep_fails():
    thresholds = ideal()
    searches = [Search(offset, 16) for offset in sweep_offsets(thresholds, 2)][:-1]
    with pytest.raises(MeasureError, match="70 searches, not 71"):
        sweep_rows(thresholds, searches, 2)


def test_sweep_within_the_ends_only_fails():
    thresholds = ideal()
    searches = [Search(offset, nearest(thresholds, offset)) for offset in sweep_offsets(thresholds, 0)]
    rows = [row for row in sweep_rows(thresholds, searches, 0) if row.within_ends]
    with pytest.raises(MeasureError, match="beyond them"):
        sweep_figures(rows, thresholds.lsb_ua)


# trim yield

def test_draws_repeat_with_their_seed():
    first = draw_offsets(0.2, 1.2, 20000, 1)
    assert np.array_equal(first, draw_offsets(0.2, 1.2, 20000, 1))
    assert not np.array_equal(first, draw_offsets(0.2, 1.2, 20000, 2))
    assert np.mean(first) == pytest.approx(0.2, abs=0.03)
    assert np.std(first) == pytest.approx(1.2, rel=0.02)


@pytest.mark.parametrize("sigma, count", [(0.0, 10), (float("nan"), 10), (1.2, 0), (1.2, 2.5)])
def test_garbled_draws_fail(sigma, count):
    with pytest.raises(MeasureError):
        draw_offsets(0.0, sigma, count, 1)


def test_yield_known_answer():
    thresholds = ideal()
    # residuals of 0.3, -1.5 and 2.5 uA at code 16, and a raw offset beyond code 31's end,
    # half a step from what code 31 cancels
    offsets = [ZERO - 0.3, ZERO + 1.5, ZERO - 2.5, ZERO - 15.5 * LSB]
    searches = [Search(offsets[0], 16), Search(offsets[1], 16), Search(offsets[2], 16), Search(offsets[3], 31)]
    figures = yield_figures(thresholds, searches, offsets, (2.0, 1.0))
    assert figures["within_2ua_pct"] == pytest.approx(75.0)
    assert figures["within_1ua_pct"] == pytest.approx(50.0)
    assert figures["beyond_ends_pct"] == pytest.approx(25.0)
    assert figures["worst_residual_ua"] == pytest.approx(2.5)
    assert figures["raw_mean_ua"] == pytest.approx(np.mean([0.3, -1.5, 2.5, 15.5 * LSB]))
    assert figures["draws"] == 4


def test_yield_residual_is_taken_at_the_search_code():
    thresholds = ideal()
    offsets = [ZERO + 1.5]
    right = yield_figures(thresholds, [Search(offsets[0], 13)], offsets, (2.0, 1.0))
    wrong = yield_figures(thresholds, [Search(offsets[0], 16)], offsets, (2.0, 1.0))
    assert right["worst_residual_ua"] == pytest.approx(abs(3 * LSB - 1.5))
    assert wrong["worst_residual_ua"] == pytest.approx(1.5)
    assert right["within_1ua_pct"] == 100.0 and wrong["within_1ua_pct"] == 0.0


@pytest.mark.parametrize("searches, offsets, message", [
    ([Search(0.5, 16)], [0.5, 0.7], "1 searches ran for 2"),
    ([Search(0.5, 16), Search(1.4, 16)], [0.5, 0.7], "draw 1 ran at"),
    ([Search(0.5, 16), Search(0.7, 16)], [0.7, 0.5], "draw 0 ran at"),
    ([], [], "0 searches ran for 0"),
])
def test_yield_of_mismatched_draws_fails(searches, offsets, message):
    with pytest.raises(MeasureError, match=message):
        yield_figures(ideal(), searches, offsets, (2.0, 1.0))


def test_yield_with_a_garbled_limit_fails():
    with pytest.raises(MeasureError, match="not positive"):
        yield_figures(ideal(), [Search(0.5, 16)], [0.5], (2.0, 0.0))


# the DAC's transfer

def test_dac_figures_known_answer():
    thresholds = ideal()
    run = read_records_log(log_text(thresholds))
    figures = dac_figures(run, thresholds)
    assert figures["step_ua"] == pytest.approx(0.4)
    assert figures["low_ua"] == pytest.approx(-6.4)
    assert figures["high_ua"] == pytest.approx(6.0)
    assert figures["search_shift_lsb"] == pytest.approx(-0.5)
    assert figures["line_step_ua"] == pytest.approx(LSB)
    assert figures["line_gain"] == pytest.approx(LSB / 0.4)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["line_inl_lsb"] == pytest.approx(0.0, abs=1e-6)


# the model in Icarus

FIGURES = {"i_cell_ua": 20.0, "t_settle_ns": 0.06, "tau_sn_ns": 0.5, "r_t_kohm": 3.7, "k_dac": 1.4,
           "i_offset_ua": 0.2, "dac_step_ua": 0.45, "t_strobe_ns": 0.7, "t_0_ns": 0.49, "tau_regen_ns": 0.042,
           "v_ref_mv": 1200.0, "latch_offset_mv": -4.0}


def simulate(tmp_path, figures, margin=None, offsets=None):
    """The records testbench on the model and cal_fsm; Icarus must be on PATH."""
    (tmp_path / PARAMETER_FILE).write_text(parameters_include(figures))
    (tmp_path / f"{BENCH_TOP}.sv").write_text(records_bench(margin, offsets=offsets is not None))
    if offsets is not None:
        (tmp_path / OFFSET_FILE).write_text(offsets_text(offsets))
    sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(tmp_path), "-s", BENCH_TOP,
                    "-o", str(tmp_path / "bench.vvp"), *sources, str(ROOT / "logic" / "cal_fsm.sv"),
                    str(tmp_path / f"{BENCH_TOP}.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], cwd=tmp_path, check=True,
                            capture_output=True, text=True)
    return read_records_log(result.stdout)


def expected_thresholds(figures):
    """Offset at which the model's difference at the strobe meets the latch's offset, at every code."""
    gain = figures["r_t_kohm"] * (1 - math.exp(-(figures["t_strobe_ns"] - figures["t_settle_ns"])
                                               / figures["tau_sn_ns"]))
    return [-figures["latch_offset_mv"] / gain - figures["k_dac"] * (code - 16) * figures["dac_step_ua"]
            for code in range(32)]


def test_model_thresholds_and_sweep_follow_its_equations(tmp_path):
    run = simulate(tmp_path, FIGURES, margin=1, offsets=[0.2, 3.0, -25.0])
    thresholds = Thresholds(run.thresholds_ua)
    # the difference is stepped every picosecond, so the strobe sees it within a step
    assert run.thresholds_ua == pytest.approx(expected_thresholds(FIGURES), abs=0.01)
    assert run.dac_ua == pytest.approx([(code - 16) * 0.45 for code in range(32)], abs=1e-9)
    assert thresholds.lsb_ua == pytest.approx(1.4 * 0.45, rel=1e-3)

    figures = sweep_figures(sweep_rows(thresholds, run.sweep, 1), thresholds.lsb_ua)
    assert figures["code_error_lsb"] == 0
    assert figures["residual_lsb"] == pytest.approx(0.5, abs=0.01)
    assert figures["beyond_residual_ua"] == pytest.approx(thresholds.lsb_ua, rel=0.01)
    assert [search.code for search in run.draws] == [nearest(thresholds, offset) for offset in (0.2, 3.0)] + [31]


def test_model_with_a_doubled_dac_weight_moves_its_thresholds(tmp_path):
    run = simulate(tmp_path, dict(FIGURES, k_dac=2.8))
    assert Thresholds(run.thresholds_ua).lsb_ua == pytest.approx(2.8 * 0.45, rel=1e-3)


def test_model_beyond_the_threshold_search_fails(tmp_path):
    # a latch offset of 200 mV needs more offset than the search's bounds to cancel
    figures = dict(FIGURES, latch_offset_mv=-200.0)
    assert expected_thresholds(figures)[0] > THRESHOLD_BOUND_UA
    with pytest.raises(MeasureError, match="does not flip"):
        simulate(tmp_path, figures)
