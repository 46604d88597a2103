import pytest

from measure import MeasureError
from measure.logic import reset_unknown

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
