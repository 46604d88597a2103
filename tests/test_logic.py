import subprocess
from pathlib import Path

import pytest

from measure import MeasureError
from measure.logic import model_checks, reset_unknown

ROOT = Path(__file__).resolve().parent.parent

CLEAN = """reset checks = 17
reset_unknown = 0
logic/tb/cal_fsm_reset_tb.sv:53: $finish called at 169000 (1ps)
"""

UNKNOWN_DONE = """unknown at 3000 ps, reset, before the first clock edge: TRIM = 10000, CAL_DONE = x
unknown at 169000 ps, end of run: TRIM = 10000, CAL_DONE = x
reset checks = 17
reset_unknown = 17
"""


def test_clean_run_counts_nothing():
    assert reset_unknown(CLEAN) == 0


def test_unknown_outputs_are_counted():
    assert reset_unknown(UNKNOWN_DONE) == 17


@pytest.mark.parametrize("text, meaning", [
    ("", "no 'reset checks' line"),
    ("reset checks = 17\n", "no 'reset_unknown' line"),
    ("reset_unknown = 0\n", "no 'reset checks' line"),
    ("reset checks = 17\nreset_unknown = x\n", "not a count"),
    ("reset checks = 17\nreset_unknown = -1\n", "not a count"),
    ("reset checks = 17\nreset_unknown = 0.5\n", "not a count"),
    ("reset checks = 17\nreset_unknown = \n", "not a count"),
    ("reset checks = 17\nreset_unknown = 0\nreset_unknown = 0\n", "more than once"),
    ("reset checks = 0\nreset_unknown = 0\n", "made no check"),
])
def test_unjudged_runs_fail(text, meaning):
    with pytest.raises(MeasureError, match=meaning):
        reset_unknown(text)


def test_reset_test_does_not_take_the_model_bench_counts():
    with pytest.raises(MeasureError, match="no 'reset checks' line"):
        reset_unknown("checks = 17\nreset_unknown = 0\n")


# self-checking testbench around the model

MODEL_CLEAN = """searches = 319
searches one code from the best = 0
saturated low = 36
saturated high = 73
checks = 1737
failures = 0
logic/tb/cal_fsm_model_tb.sv:255: $finish called at 202010000 (1ps)
"""

MODEL_FAILING = """failed check: -15.00 uA: code 00000, exhaustive best 31
failed check: -15.00 uA: code 00000 beyond the high end, not 31
failed check: +0.20 uA: CAL_DONE did not rise in 30 cycles after the release
searches = 319
checks = 1737
failures = 3
"""


def test_model_testbench_clean_run_counts_nothing():
    result = model_checks(MODEL_CLEAN)
    assert (result.failures, result.checks, result.messages) == (0, 1737, ())


def test_model_testbench_failed_checks_are_counted_and_kept():
    result = model_checks(MODEL_FAILING)
    assert (result.failures, result.checks) == (3, 1737)
    assert result.messages[0] == "-15.00 uA: code 00000, exhaustive best 31"
    assert result.messages[2].endswith("did not rise in 30 cycles after the release")


@pytest.mark.parametrize("text, meaning", [
    ("", "no 'checks' line"),
    ("checks = 1737\n", "no 'failures' line"),
    ("failures = 0\n", "no 'checks' line"),
    ("reset checks = 17\nfailures = 0\n", "no 'checks' line"),
    ("checks = 1737\nfailures = x\n", "not a count"),
    ("checks = 1737\nfailures = -1\n", "not a count"),
    ("checks = 1.5e3\nfailures = 0\n", "not a count"),
    ("checks = 1737\nfailures = 0\nfailures = 0\n", "more than once"),
    ("checks = 0\nfailures = 0\n", "made no check"),
    # the counts swapped
    ("checks = 3\nfailures = 1737\n", "1737 failures in 3 checks"),
    # one failed check more or less than the lines
    (MODEL_FAILING.replace("failures = 3", "failures = 2"), "counted 2 failures but printed 3"),
    (MODEL_FAILING.replace("failures = 3", "failures = 4"), "counted 4 failures but printed 3"),
    (MODEL_CLEAN.replace("failures = 0", "failures = 1"), "counted 1 failures but printed 0"),
])
def test_model_testbench_unjudged_runs_fail(text, meaning):
    with pytest.raises(MeasureError, match=meaning):
        model_checks(text)


MODEL_SOURCES = [ROOT / "model" / name for name in
                 ("column_array.sv", "trim_dac.sv", "sense_frontend.sv", "strongarm_latch.sv", "read_column.sv")]


def run_model_testbench(tmp_path, fsm):
    """The model testbench on a coarse offset sweep (every 2 uA) with the given cal_fsm; Icarus must be on PATH."""
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "cal_fsm_model_tb",
                    "-Pcal_fsm_model_tb.SWEEP_STEP_UA=2.0", "-Pcal_fsm_model_tb.SWEEP_STEPS=15",
                    "-o", str(image), *map(str, MODEL_SOURCES), str(fsm),
                    str(ROOT / "logic" / "tb" / "cal_fsm_model_tb.sv")], check=True, capture_output=True, text=True)
    ran = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return model_checks(ran.stdout)


def test_model_testbench_passes_cal_fsm(tmp_path):
    result = run_model_testbench(tmp_path, ROOT / "logic" / "cal_fsm.sv")
    assert result.failures == 0
    assert result.checks > 100


def test_model_testbench_catches_a_swapped_decision(tmp_path):
    text = (ROOT / "logic" / "cal_fsm.sv").read_text()
    assert text.count("if (DECISION)") == 1
    fsm = tmp_path / "cal_fsm.sv"
    fsm.write_text(text.replace("if (DECISION)", "if (!DECISION)"))
    result = run_model_testbench(tmp_path, fsm)
    assert result.failures > 0
    assert any("exhaustive best" in message for message in result.messages)


def test_model_testbench_catches_the_planted_reset_fault(tmp_path):
    (tmp_path / "logic").mkdir()
    fsm = tmp_path / "logic" / "cal_fsm.sv"
    fsm.write_text((ROOT / "logic" / "cal_fsm.sv").read_text())
    patch = ROOT / "tests" / "faults" / "cal_fsm_done_not_reset.patch"
    subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True, capture_output=True)
    result = run_model_testbench(tmp_path, fsm)
    assert result.failures > 0
    assert any("CAL_DONE = x just after RST_N fell" in message for message in result.messages)
