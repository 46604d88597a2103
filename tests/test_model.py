import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, stimulus
from measure.run import printed_values
from measure.model import (PARAMETER_FILE, PARAMETERS, Development, ModelRun, access_error_pct,
                           access_sequence, cell_current_ua, development, front_end, front_end_run,
                           latch_delays, latch_parameters, model_access, model_bench, model_strobe_gain_kohm,
                           parameters_include, read_label, read_model_log, timed_reads,
                           transistor_access)

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
NS = 1e-9


def trace(corners, t):
    times, levels = zip(*corners)
    return np.interp(t, times, levels)


def step(t, middle, before, after, edge=50e-12):
    return trace([(0, before), (middle - edge / 2, before), (middle + edge / 2, after), (t[-1], after)], t)


# sequence

def test_access_sequence_times_both_rows_states_and_columns():
    reads = timed_reads(access_sequence())
    assert {(item.row, item.expected) for item in reads} == {(0, 0), (0, 1), (15, 0), (15, 1)}
    assert {item.column for item in reads} == {0, 1}
    assert len(reads) == 4


def test_sequence_without_a_moving_read_fails():
    sequence = stimulus.Stimulus("still", (stimulus.write(0, 0, 1), stimulus.read(0, 0), stimulus.read(0, 0)))
    with pytest.raises(MeasureError, match="no read that moves DOUT"):
        timed_reads(sequence)


# latch delays from waveforms

DIFFERENCES = (30.0, -30.0, 10.0, -10.0)
STROBE_NS = 0.7
DELAYS_NS = (0.60, 0.65, 0.70, 0.72)


def latch_traces(dout_edges=None):
    t = np.arange(0, 40e-9 + 1e-13, 1e-12)
    sae_corners, strobe_corners, dout_corners = [(0, 0)], [(0, VDD)], [(0, 0)]
    level = 0.0
    for index, delay in enumerate(DELAYS_NS):
        rise = index * 10e-9 + 2.025e-9
        strobe = rise + STROBE_NS * NS
        sae_corners += [(rise - 25e-12, 0), (rise + 25e-12, VDD), (rise + 3e-9, VDD), (rise + 3.05e-9, 0)]
        strobe_corners += [(strobe - 25e-12, VDD), (strobe + 25e-12, 0), (rise + 3e-9, 0), (rise + 3.05e-9, VDD)]
        target = VDD if (dout_edges or DIFFERENCES)[index] > 0 else 0.0
        moment = strobe + delay * NS
        dout_corners += [(moment - 25e-12, level), (moment + 25e-12, target)]
        level = target
    sae_corners.append((40e-9, 0))
    strobe_corners.append((40e-9, VDD))
    dout_corners.append((40e-9, level))
    return t, trace(sae_corners, t), trace(strobe_corners, t), trace(dout_corners, t)


def test_latch_delays_known_answer():
    t_strobe, delays = latch_delays(*latch_traces(), VDD, DIFFERENCES, 10e-9)
    assert t_strobe == pytest.approx(STROBE_NS, abs=1e-4)
    for difference, delay in zip(DIFFERENCES, DELAYS_NS):
        assert delays[difference] == pytest.approx(delay, abs=1e-4)


def test_latch_wrong_decision_fails():
    # DOUT falls where +10 mV must raise it
    with pytest.raises(MeasureError, match=r"DOUT for \+10 mV"):
        latch_delays(*latch_traces(dout_edges=(30.0, -30.0, -10.0, 10.0)), VDD, DIFFERENCES, 10e-9)


def test_latch_without_a_strobe_fails():
    t, sae, strobe_b, dout = latch_traces()
    with pytest.raises(MeasureError, match="the strobe in latch cycle 0"):
        latch_delays(t, sae, np.full_like(t, VDD), dout, VDD, DIFFERENCES, 10e-9)


# latch law

def law(t_rise, t_fall, tau, offset, v_ref=1200.0, differences=(30.0, 10.0)):
    delays = {}
    for difference in differences:
        delays[difference] = t_rise + tau * math.log(v_ref / (difference + offset))
        delays[-difference] = t_fall + tau * math.log(v_ref / (difference - offset))
    return delays


@pytest.mark.parametrize("offset", [-4.1, 0.0, 2.5])
def test_latch_law_known_answer(offset):
    found = latch_parameters(law(0.47, 0.51, 0.042, offset), 1200.0)
    assert found.offset_mv == pytest.approx(offset, abs=1e-6)
    assert found.tau_regen_ns == pytest.approx(0.042, rel=1e-6)
    assert found.t_0_ns == pytest.approx(0.49, rel=1e-6)
    assert found.edge_skew_ns == pytest.approx(0.04, rel=1e-6)


def test_latch_law_edge_skew_is_not_an_offset():
    found = latch_parameters(law(0.45, 0.55, 0.042, 0.0), 1200.0)
    assert found.offset_mv == pytest.approx(0.0, abs=1e-6)


def test_latch_law_faster_at_the_smaller_difference_fails():
    delays = law(0.47, 0.51, 0.042, -4.1)
    delays[10.0], delays[30.0] = delays[30.0], delays[10.0]
    with pytest.raises(MeasureError, match="not slower"):
        latch_parameters(delays, 1200.0)


@pytest.mark.parametrize("change, message", [
    (lambda delays: delays.pop(-10.0), "two differences of each sign"),
    (lambda delays: delays.update({-30.0: float("nan")}), "not a positive time"),
    (lambda delays: delays.update({30.0: -0.1}), "not a positive time"),
])
def test_latch_law_garbled_delays_fail(change, message):
    delays = law(0.47, 0.51, 0.042, -4.1)
    change(delays)
    with pytest.raises(MeasureError, match=message):
        latch_parameters(delays, 1200.0)


# sense front end

SETTLE_NS, TAU_NS = 0.06, 0.5
FRONT_END = (("code16", 0.0, 0.5), ("read_zero", -20.0, -74.0), ("read_one", 20.0, 76.0))


def front_end_traces(strobe_ns=0.7):
    """SN and SNB about 0.2 V, whose difference in each cycle settles toward its amplitude in mV."""
    t = np.arange(0, 30e-9 + 1e-13, 2e-12)
    sae = np.zeros_like(t)
    difference = np.zeros_like(t)
    cycles = []
    for index, (name, current, amplitude) in enumerate(FRONT_END):
        start = index * 10e-9
        rise, fall = start + 1.525e-9, start + 4.525e-9
        sae += step(t, rise, 0, VDD) - step(t, fall, 0, VDD)
        inside = (t >= rise) & (t <= fall + 0.2e-9)
        developed = 1 - np.exp(-np.clip((t[inside] - rise) / NS - SETTLE_NS, 0, None) / TAU_NS)
        difference[inside] = amplitude * developed
        cycles.append((name, current, start))
    sn = 0.2 + difference / 2e3
    snb = 0.2 - difference / 2e3
    bl = np.full_like(t, 0.66)
    blb = np.full_like(t, 0.77)
    return t, sae, sn, snb, bl, blb, cycles


def developed_at(amplitude, strobe_ns):
    return amplitude * (1 - math.exp(-(strobe_ns - SETTLE_NS) / TAU_NS))


def test_front_end_run_known_answer():
    t, sae, sn, snb, bl, blb, cycles = front_end_traces()
    run = front_end_run(t, sae, sn, snb, bl, blb, cycles, 0.7, VDD)
    assert set(run.developments) == {"read_zero", "read_one"}
    times, values = run.developments["read_one"]
    assert np.interp(0.7, times, values) == pytest.approx(developed_at(76.0, 0.7), abs=0.05)
    assert run.bitlines_v == pytest.approx((0.66, 0.77))
    assert run.sense_level_v == pytest.approx(0.2)


def test_front_end_run_strobe_after_sae_fails():
    with pytest.raises(MeasureError, match="after SAE falls"):
        front_end_run(*front_end_traces()[:6], front_end_traces()[6], 3.2, VDD)


def test_front_end_run_without_a_read_of_zero_fails():
    t, sae, sn, snb, bl, blb, cycles = front_end_traces()
    with pytest.raises(MeasureError, match="needs a read_zero"):
        front_end_run(t, sae, sn, snb, bl, blb, [cycle for cycle in cycles if cycle[0] != "read_zero"], 0.7, VDD)


def test_front_end_run_missing_sae_fails():
    t, sae, sn, snb, bl, blb, cycles = front_end_traces()
    with pytest.raises(MeasureError, match="SAE in cycle"):
        front_end_run(t, np.zeros_like(t), sn, snb, bl, blb, cycles, 0.7, VDD)


def test_development_known_answer():
    t, sae, sn, snb, bl, blb, cycles = front_end_traces()
    run = front_end_run(t, sae, sn, snb, bl, blb, cycles, 0.7, VDD)
    fit = development(run.developments)
    assert fit.t_settle_ns == pytest.approx(SETTLE_NS, abs=2e-3)
    assert fit.tau_ns == pytest.approx(TAU_NS, rel=0.01)
    assert fit.amplitudes_mv["read_zero"] == pytest.approx(-74.0, rel=0.01)
    assert fit.amplitudes_mv["read_one"] == pytest.approx(76.0, rel=0.01)
    assert fit.residual_mv < 0.5


def test_development_that_is_no_exponential_fails():
    x = np.linspace(0, 3, 200)
    # a difference that reverses halfway fits no single time constant
    y = 80 * np.sin(np.pi * x / 3)
    with pytest.raises(MeasureError, match="one time constant"):
        development({"read_zero": (x, -y), "read_one": (x, y)})


@pytest.mark.parametrize("segments, message", [
    ({}, "no development"),
    ({"read_one": (np.linspace(0, 3, 5), np.ones(5))}, "too few"),
    ({"read_one": (np.linspace(0, 3, 50), np.full(50, np.nan))}, "unusable"),
    ({"read_one": (np.linspace(3, 0, 50), np.ones(50))}, "does not increase"),
])
def test_development_garbled_segments_fail(segments, message):
    with pytest.raises(MeasureError, match=message):
        development(segments)


FIT = Development(0.06, 0.5, {"read_zero": -74.0, "read_one": 76.0}, 1.0)
FLIPS = {0: 8.6, 16: 0.5, 31: -6.9}


def test_model_strobe_gain_known_answer():
    assert model_strobe_gain_kohm(3.75, 0.06, 0.5, 0.56) == pytest.approx(3.75 * (1 - math.exp(-1)))


@pytest.mark.parametrize("arguments, message", [
    ((3.75, 0.06, 0.5, 0.05), "comes before"),
    ((0.0, 0.06, 0.5, 0.7), "no front end"),
    ((3.75, 0.06, -0.5, 0.7), "no front end"),
])
def test_model_strobe_gain_garbled_fails(arguments, message):
    with pytest.raises(MeasureError, match=message):
        model_strobe_gain_kohm(*arguments)


def test_front_end_known_answer():
    found = front_end(FIT, 20.0, FLIPS, 0.43, 0.56, -4.0)
    gain = 3.75 * (1 - math.exp(-1))
    assert found.r_t_kohm == pytest.approx(150.0 / 40.0)
    assert found.strobe_gain_kohm == pytest.approx(gain)
    assert found.referred_step_ua == pytest.approx(15.5 / 31)
    assert found.k_dac == pytest.approx(0.5 / 0.43)
    assert found.i_offset_ua == pytest.approx(4.0 / gain - 0.5)
    assert (found.t_settle_ns, found.tau_sn_ns) == (0.06, 0.5)


def model_flip_ua(found, code, step_ua, latch_offset_mv):
    """Test current that flips the model's equations at a code with CAL_DONE high."""
    return -latch_offset_mv / found.strobe_gain_kohm - found.i_offset_ua - found.k_dac * (code - 16) * step_ua


def test_front_end_puts_the_model_flips_on_the_transistors():
    found = front_end(FIT, 20.0, FLIPS, 0.43, 0.7, -4.1)
    for code in (0, 16, 31):
        assert model_flip_ua(found, code, 0.43, -4.1) == pytest.approx(
            FLIPS[16] + (FLIPS[31] - FLIPS[0]) / 31 * (code - 16))
    assert model_flip_ua(found, 16, 0.43, -4.1) == pytest.approx(FLIPS[16])


def test_front_end_twice_the_step_halves_k_dac():
    once = front_end(FIT, 20.0, FLIPS, 0.43, 0.7, -4.1)
    twice = front_end(FIT, 20.0, FLIPS, 0.86, 0.7, -4.1)
    assert twice.k_dac == pytest.approx(once.k_dac / 2)
    assert twice.referred_step_ua == pytest.approx(once.referred_step_ua)


def test_front_end_offset_follows_the_sign_of_the_latch_offset():
    toward_zero = front_end(FIT, 20.0, FLIPS, 0.43, 0.7, -4.1)
    toward_one = front_end(FIT, 20.0, FLIPS, 0.43, 0.7, 4.1)
    assert toward_zero.i_offset_ua > toward_one.i_offset_ua
    assert toward_zero.i_offset_ua + toward_one.i_offset_ua == pytest.approx(-2 * FLIPS[16])


def test_front_end_swapped_reads_fail():
    with pytest.raises(MeasureError, match="SN below SNB"):
        front_end(Development(0.06, 0.5, {"read_zero": 76.0, "read_one": -74.0}, 1.0), 20.0, FLIPS, 0.43,
                  0.7, -4.1)


def test_front_end_swapped_dac_ends_fail():
    with pytest.raises(MeasureError, match="do not fall with the code"):
        front_end(FIT, 20.0, {0: -6.9, 16: 0.5, 31: 8.6}, 0.43, 0.7, -4.1)


@pytest.mark.parametrize("fit, flips, current, step_ua, message", [
    (FIT, {0: 8.6, 16: 0.5}, 20.0, 0.43, "codes"),
    (FIT, FLIPS, 0.0, 0.43, "not positive"),
    (FIT, FLIPS, 20.0, -0.43, "not positive"),
    (Development(0.06, 0.5, {"read_one": 76.0}, 1.0), FLIPS, 20.0, 0.43, "read_zero"),
])
def test_front_end_missing_inputs_fail(fit, flips, current, step_ua, message):
    with pytest.raises(MeasureError, match=message):
        front_end(fit, current, flips, step_ua, 0.7, -4.1)


# bitcell

CELL = {"i(vbl)": -20.56e-6, "i(vblb)": 0.81e-6, "v(xcell.q)": 0.045}


def test_cell_current_known_answer():
    assert cell_current_ua(CELL, VDD) == pytest.approx(21.37)


def test_cell_holding_one_fails():
    with pytest.raises(MeasureError, match="does not hold zero"):
        cell_current_ua(dict(CELL, **{"v(xcell.q)": 1.15}), VDD)


def test_cell_with_swapped_current_fails():
    with pytest.raises(MeasureError, match="does not read"):
        cell_current_ua(dict(CELL, **{"i(vbl)": 20.56e-6}), VDD)


def test_cell_missing_value_fails():
    with pytest.raises(MeasureError, match=r"no i\(vblb\)"):
        cell_current_ua({"i(vbl)": -20e-6, "v(xcell.q)": 0.045}, VDD)


OP_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
i(vbl) = -2.056394222e-05
i(vblb) = 8.0999787221e-07
v(xcell.q) = 4.5372721610e-02
end of run
"""


def test_printed_values_known_answer():
    values = printed_values(OP_LOG, ("i(vbl)", "i(vblb)", "v(xcell.q)"), "log")
    assert values["i(vbl)"] == pytest.approx(-2.056394222e-05)
    assert cell_current_ua(values, VDD) == pytest.approx(21.3739, abs=1e-3)


@pytest.mark.parametrize("text, message", [
    (OP_LOG.replace("i(vblb) = 8.0999787221e-07\n", ""), r"i\(vblb\), found 0"),
    (OP_LOG.replace("8.0999787221e-07", "8.09.9e-07"), "not a number"),
    (OP_LOG.replace("8.0999787221e-07", "nan"), "is nan"),
    (OP_LOG + "i(vbl) = -2e-05\n", r"i\(vbl\), found 2"),
])
def test_garbled_printed_values_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        printed_values(text, ("i(vbl)", "i(vblb)", "v(xcell.q)"), "log")


# model run

FIGURES = {"i_cell_ua": 20.0, "t_settle_ns": 0.06, "tau_sn_ns": 0.5, "r_t_kohm": 3.7, "k_dac": 0.0,
           "i_offset_ua": 0.0, "dac_step_ua": 0.43, "t_strobe_ns": 0.7, "t_0_ns": 0.49, "tau_regen_ns": 0.042,
           "v_ref_mv": 1200.0, "latch_offset_mv": 0.0}


def test_parameters_include_known_answer():
    text = parameters_include(FIGURES)
    assert "localparam real R_T_KOHM = 3.7;" in text.splitlines()
    assert len(text.splitlines()) == len(PARAMETERS)


@pytest.mark.parametrize("change, message", [
    (lambda figures: figures.pop("tau_regen_ns"), "TAU_REGEN_NS"),
    (lambda figures: figures.update(r_t_kohm=float("inf")), "R_T_KOHM is inf"),
])
def test_parameters_include_garbled_fails(change, message):
    figures = dict(FIGURES)
    change(figures)
    with pytest.raises(MeasureError, match=message):
        parameters_include(figures)


def simulate_model(tmp_path, figures):
    """The model and cal_fsm in Icarus on the access sequence; Icarus must be on PATH."""
    sequence = access_sequence()
    (tmp_path / PARAMETER_FILE).write_text(parameters_include(figures))
    (tmp_path / "model_bench.sv").write_text(model_bench(sequence))
    sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(tmp_path), "-s", "model_bench",
                    "-o", str(tmp_path / "bench.vvp"), *sources, str(ROOT / "logic" / "cal_fsm.sv"),
                    str(tmp_path / "model_bench.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], cwd=tmp_path, check=True,
                            capture_output=True, text=True)
    return sequence, read_model_log(result.stdout)


def expected_access_ns(figures, sign):
    """WL to DOUT of the model's equations: WL and SAE rise together, and K_DAC is 0."""
    settled = figures["r_t_kohm"] * (sign * figures["i_cell_ua"] + figures["i_offset_ua"])
    developed = settled * (1 - math.exp(-(figures["t_strobe_ns"] - figures["t_settle_ns"]) / figures["tau_sn_ns"]))
    regeneration = figures["tau_regen_ns"] * math.log(figures["v_ref_mv"]
                                                      / abs(developed + figures["latch_offset_mv"]))
    return figures["t_strobe_ns"] + figures["t_0_ns"] + regeneration


def test_model_reads_with_its_equations(tmp_path):
    sequence, run = simulate_model(tmp_path, FIGURES)
    access = model_access(sequence, run)
    assert len(access) == 4
    for item in timed_reads(sequence):
        sign = 1 if item.expected else -1
        assert access[read_label(item)] == pytest.approx(expected_access_ns(FIGURES, sign), abs=2e-3)


def test_model_offset_and_gain_move_the_access_time(tmp_path):
    # a latch offset toward zero slows the read of one, and half the cell current slows both
    figures = dict(FIGURES, latch_offset_mv=-20.0, i_cell_ua=10.0)
    sequence, run = simulate_model(tmp_path, figures)
    access = model_access(sequence, run)
    for item in timed_reads(sequence):
        sign = 1 if item.expected else -1
        assert access[read_label(item)] == pytest.approx(expected_access_ns(figures, sign), abs=2e-3)
    ones = [access[read_label(item)] for item in timed_reads(sequence) if item.expected]
    zeros = [access[read_label(item)] for item in timed_reads(sequence) if not item.expected]
    assert min(ones) > max(zeros)


def test_model_calibrates_against_its_offset(tmp_path):
    # 2 uA of offset at the data lines takes the code about 2 / (k_dac step) below 16
    figures = dict(FIGURES, k_dac=1.0, i_offset_ua=2.0)
    _, run = simulate_model(tmp_path, figures)
    assert run.trim_code in (11, 12)


FRONT_END_BENCH = """`timescale 1ns/1ps
module front_end_times;
STARTS
    logic sae = 1'b0;
    real difference_mv;
    sense_frontend_model #(.T_SETTLE_NS(0.063), .TAU_SN_NS(0.5), .R_T_KOHM(3.7), .I_OFFSET_UA(0.0)) frontend (
        .SAE(sae), .read_current_ua(20.0), .dac_current_ua(0.0), .difference_mv(difference_mv)
    );
    initial begin
        foreach (STARTS[index]) begin
            #(STARTS[index] - $realtime) sae = 1'b1;
            #0.070 $strobe("difference %.12f", difference_mv);
            #1.0 sae = 1'b0;
        end
        $finish;
    end
endmodule
"""


def test_front_end_model_steps_alike_at_every_absolute_time(tmp_path):
    # a settling time on a whole picosecond, with SAE at absolute times where a
    # comparison of $realtime against the start time came out either way
    starts = [10.0 + 7.001 * index for index in range(200)]
    declaration = f"    real STARTS[{len(starts)}] = '{{{', '.join(f'{start:.3f}' for start in starts)}}};"
    (tmp_path / "front_end_times.sv").write_text(FRONT_END_BENCH.replace("STARTS\n", declaration + "\n", 1))
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "front_end_times", "-o", str(tmp_path / "times.vvp"),
                    str(ROOT / "model" / "sense_frontend.sv"), str(tmp_path / "front_end_times.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "times.vvp")], cwd=tmp_path, check=True,
                            capture_output=True, text=True)
    values = [float(value) for value in re.findall(r"^difference (\S+)$", result.stdout, re.MULTILINE)]
    assert len(values) == len(starts)
    # 7 steps of 1 ps from the settling time to the sample, at every start
    assert values == pytest.approx([3.7 * 20.0 * (1 - math.exp(-0.007 / 0.5))] * len(starts), rel=1e-9)


def test_model_bench_refuses_a_bench_driven_code():
    sequence = stimulus.Stimulus("swept", (stimulus.sweep(3),))
    with pytest.raises(MeasureError, match="TRIM comes from cal_fsm"):
        model_bench(sequence)


MODEL_LOG = """dout 2.9620 0
dout 22.9350 1
trim 18 1
/tmp/run/model_bench.sv:289: $finish called at 150000 (1ps)
"""


def test_model_log_known_answer():
    run = read_model_log(MODEL_LOG)
    assert run == ModelRun(((2.962, "0"), (22.935, "1")), 18)


@pytest.mark.parametrize("text, message", [
    (MODEL_LOG.replace("trim 18 1\n", ""), "cannot read"),
    (MODEL_LOG.split("trim")[0], "ends before"),
    (MODEL_LOG.replace("dout 22.9350 1", "dout 22.93.50 1"), "cannot read"),
    (MODEL_LOG.replace("trim 18 1", "trim 18 0"), "calibration never ended"),
    (MODEL_LOG.replace("dout 2.9620 0", "dout 32.9620 0"), "out of time order"),
    (MODEL_LOG.replace("trim 18 1", "trim 40 1"), "outside 0 to 31"),
])
def test_garbled_model_log_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        read_model_log(text)


def model_run(sequence, delay_ns=1.3, skip=None, early=None):
    """DOUT changes of a model that reads every bit delay_ns after its word line."""
    changes, level = [], None
    for item in sequence.reads:
        if early is not None and item.cycle == early:
            changes.append((item.start / NS + 0.5, str(1 - item.expected)))
        if str(item.expected) != level and item.cycle != skip:
            changes.append((item.word_line_50 / NS + delay_ns, str(item.expected)))
            level = str(item.expected)
    return ModelRun(tuple(changes), 16)


def test_model_access_known_answer():
    sequence = access_sequence()
    access = model_access(sequence, model_run(sequence))
    assert access == pytest.approx({read_label(item): 1.3 for item in timed_reads(sequence)})


def test_model_wrong_bit_fails():
    sequence = access_sequence()
    with pytest.raises(MeasureError, match="the model read"):
        model_access(sequence, model_run(sequence, skip=timed_reads(sequence)[1].cycle))


def test_model_early_dout_fails():
    sequence = access_sequence()
    with pytest.raises(MeasureError, match="before the word line"):
        model_access(sequence, model_run(sequence, early=timed_reads(sequence)[2].cycle))


def transistor_waves(sequence, delays_ns, word_delay=30e-12):
    t = np.arange(0, sequence.stop_time + 1e-13, 5e-12)
    dout = [(0, 0.0)]
    words = {0: [(0, 0.0)], 15: [(0, 0.0)]}
    level = None
    for item in sequence.reads:
        word = item.word_line_50 + word_delay
        words[item.row] += [(word - 25e-12, 0.0), (word + 25e-12, VDD), (word + 3e-9, VDD), (word + 3.05e-9, 0.0)]
        if item.expected != level:
            moment = word + delays_ns.get(read_label(item), 1.0) * NS
            dout += [(moment - 25e-12, dout[-1][1]), (moment + 25e-12, VDD * item.expected)]
            level = item.expected
    end = sequence.stop_time
    return t, trace(dout + [(end, dout[-1][1])], t), {row: trace(corners + [(end, 0.0)], t)
                                                      for row, corners in words.items()}


def test_transistor_access_known_answer():
    sequence = access_sequence()
    delays = {read_label(item): 1.2 + 0.05 * index for index, item in enumerate(timed_reads(sequence))}
    t, dout, words = transistor_waves(sequence, delays)
    access = transistor_access(t, dout, words, sequence, VDD)
    assert access == pytest.approx(delays, abs=1e-4)


def test_transistor_missing_word_line_fails():
    sequence = access_sequence()
    t, dout, words = transistor_waves(sequence, {})
    with pytest.raises(MeasureError, match="no word line of row 15"):
        transistor_access(t, dout, {0: words[0]}, sequence, VDD)


def test_transistor_wrong_bit_fails():
    sequence = access_sequence()
    t, dout, words = transistor_waves(sequence, {})
    with pytest.raises(MeasureError, match="the transistors read"):
        transistor_access(t, VDD - dout, words, sequence, VDD)


def test_transistor_dout_before_word_line_fails():
    sequence = access_sequence()
    label = read_label(timed_reads(sequence)[0])
    t, dout, words = transistor_waves(sequence, {label: -0.2})
    with pytest.raises(MeasureError, match="before the word line"):
        transistor_access(t, dout, words, sequence, VDD)


# agreement

@pytest.mark.parametrize("model, transistors", [
    ({"a": 1.2, "b": 1.0}, {"a": 1.05, "b": 1.1}),
    ({"b": 1.0, "a": 1.2}, {"b": 1.1, "a": 1.05}),
])
def test_access_error_takes_each_worst_in_either_order(model, transistors):
    error, model_worst, transistor_worst = access_error_pct(model, transistors)
    assert (model_worst, transistor_worst) == (1.2, 1.1)
    assert error == pytest.approx(100 * 0.1 / 1.1)


def test_access_error_is_a_magnitude():
    assert access_error_pct({"a": 1.0}, {"a": 2.0})[0] == pytest.approx(50.0)
    assert access_error_pct({"a": 2.0}, {"a": 1.0})[0] == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistors, message", [
    ({"a": 1.0}, {"b": 1.0}, "timed"),
    ({}, {}, "timed"),
    ({"a": 0.0}, {"a": 1.0}, "not a positive time"),
    ({"a": 1.0}, {"a": float("nan")}, "not a positive time"),
])
def test_access_error_garbled_fails(model, transistors, message):
    with pytest.raises(MeasureError, match=message):
        access_error_pct(model, transistors)
