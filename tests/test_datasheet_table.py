import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from datasheet_table import TableError, corner_of, limit_text, read_values, worst  # noqa: E402


def test_corner_of_sample_and_statistic_labels():
    assert corner_of("ss_hot") == "ss_hot"
    assert corner_of("tt sample 12") == "tt"
    assert corner_of("ss_hot, sigma of 30 samples") == "ss_hot"
    assert corner_of("ff_hot") is None


def test_worst_follows_the_bound():
    assert worst({"max": 2.0}, [0.1, 0.3, 0.2]) == "0.3"
    assert worst({"min": 15.0}, [17.0, 41.0]) == "17"
    assert worst({"min": 0.4, "max": 0.6}, [0.45, 0.53]) == "0.45 to 0.53"
    assert worst({}, [0.2]) == "0.2"


def test_limit_text():
    assert limit_text({"max": 2.5, "unit": "ns"}) == "at most 2.5 ns"
    assert limit_text({"min": 0.4, "max": 0.6, "unit": "uA"}) == "0.4 to 0.6 uA"
    assert limit_text({}) == "printed only"


def test_values_missing_or_garbled_fail(tmp_path):
    with pytest.raises(TableError, match="not found"):
        read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\naccess_time,tt,fast,ns,schematic\n")
    with pytest.raises(TableError, match="unreadable"):
        read_values(path)
    path.write_text("row,where,value,unit,netlist\naccess_time,tt,1.35,ns,schematic\naccess_time,ss_hot,2.2,ns,schematic\n")
    assert read_values(path) == {"access_time": [("tt", 1.35), ("ss_hot", 2.2)]}


def test_printed_figures(tmp_path):
    from datasheet_table import printed_figures
    path = tmp_path / "command.log"
    path.write_text("note: a note = 3\naccess_error_pct = 1.015\nk_dac = 1.47\n")
    assert printed_figures(path) == {"access_error_pct": 1.015, "k_dac": 1.47}
    path.write_text("k_dac = nan?\n")
    with pytest.raises(TableError, match="not a number"):
        printed_figures(path)
    with pytest.raises(TableError, match="not found"):
        printed_figures(tmp_path / "missing.log")
