from pathlib import Path

import pytest

from measure import MeasureError
from measure.run import check_log

CASES = Path(__file__).resolve().parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_clean_log_passes():
    check_log(log("ngspice_clean.log"))


@pytest.mark.parametrize("name, meaning", [
    ("ngspice_aborted.log", "aborted"),
    ("ngspice_timestep_too_small.log", "timestep fell too small"),
    ("ngspice_ic_missing_node.log", "initial condition names a node"),
    ("ngspice_no_such_vector.log", "vector does not exist"),
    ("ngspice_truncated.log", "ends before 'end of run'"),
])
def test_recorded_failures_fail(name, meaning):
    with pytest.raises(MeasureError, match=meaning):
        check_log(log(name))


def test_error_line_fails():
    text = log("ngspice_clean.log").replace("No. of Data Rows", "Error: unknown subckt\nNo. of Data Rows")
    with pytest.raises(MeasureError, match="reported an error"):
        check_log(text)
