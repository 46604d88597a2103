import functools
import math
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, crossing, read_wrdata

CASES = Path(__file__).parent / "cases"


@functools.lru_cache(maxsize=None)
def sample():
    """The sample table, written by ngspice itself so the reader meets its real format."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = Path(tempfile.mkdtemp(prefix="wrdata_"))
    shutil.copy(CASES / "wrdata_rc.sp", folder / "wrdata_rc.sp")
    result = subprocess.run(["ngspice", "-b", "wrdata_rc.sp"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "wrdata_rc.txt"
RC_NS = 1.0


def sample_text():
    return sample().read_text()


def write(tmp_path, text, name="broken.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# real ngspice output

def test_sample_reads_every_vector():
    waveforms = read_wrdata(sample(), required=["v(in)", "v(out)", "i(V_in)"])
    assert waveforms.names == ("time", "v(in)", "v(out)", "i(V_in)")
    assert len(waveforms.time) == len(sample_text().splitlines()) - 1
    assert waveforms.time[0] == 0.0
    assert waveforms.time[-1] == pytest.approx(10e-9)


def test_names_match_without_case_or_v():
    waveforms = read_wrdata(sample())
    assert waveforms["out"] is waveforms["v(out)"]
    assert waveforms["V(OUT)"] is waveforms["v(out)"]
    assert waveforms["i(v_in)"] is waveforms["i(V_in)"]
    assert "in" in waveforms and "dout" not in waveforms


def test_sample_edges_at_known_times():
    waveforms = read_wrdata(sample())
    t = waveforms.time

    # the source ramp is linear, so interpolation is exact
    assert crossing(t, waveforms["in"], 0.6, "rise") == pytest.approx(1.025e-9, abs=1e-15)
    assert crossing(t, waveforms["in"], 0.6, "fall") == pytest.approx(6.025e-9, abs=1e-15)

    # rc response to the ramp: about the step response from mid-ramp
    rise = 1.025 + RC_NS * math.log(2)
    fall = 6.025 + RC_NS * math.log(waveforms["out"][np.searchsorted(t, 6e-9)] / 0.6)
    assert crossing(t, waveforms["out"], 0.6, "rise") == pytest.approx(rise * 1e-9, abs=5e-12)
    assert crossing(t, waveforms["out"], 0.6, "fall") == pytest.approx(fall * 1e-9, abs=5e-12)


def test_source_current_is_negative_while_charging():
    waveforms = read_wrdata(sample())
    index = np.searchsorted(waveforms.time, 1.5e-9)
    assert waveforms["i(V_in)"][index] < 0


# broken input must fail

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_wrdata(tmp_path / "nothing.txt")


def test_empty_file(tmp_path):
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(write(tmp_path, ""))


def test_blank_file(tmp_path):
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(write(tmp_path, "\n  \n"))


def test_header_only(tmp_path):
    header = sample_text().splitlines(keepends=True)[0]
    with pytest.raises(MeasureError, match="fewer than two rows"):
        read_wrdata(write(tmp_path, header))


def test_missing_header(tmp_path):
    body = "".join(sample_text().splitlines(keepends=True)[1:])
    with pytest.raises(MeasureError, match="no vector names"):
        read_wrdata(write(tmp_path, body))


def test_first_column_not_time(tmp_path):
    text = sample_text().replace("time", "frequency", 1)
    with pytest.raises(MeasureError, match="not time"):
        read_wrdata(write(tmp_path, text))


def test_without_single_scale(tmp_path):
    lines = sample_text().splitlines()
    header = "time v(in) time v(out)\n"
    rows = []
    for line in lines[1:]:
        fields = line.split()
        rows.append(f"{fields[0]} {fields[1]} {fields[0]} {fields[2]}\n")
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_wrdata(write(tmp_path, header + "".join(rows)))


def test_truncated_mid_row(tmp_path):
    text = sample_text()
    cut = text[: len(text) // 2]
    cut = cut[: cut.rindex("\n") + 30]
    with pytest.raises(MeasureError, match="truncated"):
        read_wrdata(write(tmp_path, cut))


def test_truncated_inside_last_number(tmp_path):
    # a cut inside the last field still parses as a number, so only the
    # missing newline gives it away
    text = sample_text().rstrip()
    with pytest.raises(MeasureError, match="truncated"):
        read_wrdata(write(tmp_path, text[:-4]))


def test_row_with_missing_field(tmp_path):
    lines = sample_text().splitlines(keepends=True)
    fields = lines[100].split()
    lines[100] = " ".join(fields[:-1]) + "\n"
    with pytest.raises(MeasureError, match="line 101 has 3 fields, expected 4"):
        read_wrdata(write(tmp_path, "".join(lines)))


def test_row_with_extra_field(tmp_path):
    lines = sample_text().splitlines(keepends=True)
    lines[7] = lines[7].rstrip("\n") + " 1.0\n"
    with pytest.raises(MeasureError, match="line 8 has 5 fields"):
        read_wrdata(write(tmp_path, "".join(lines)))


@pytest.mark.parametrize("garbage", ["1.2e-0x", "nan", "-inf", "*****", "1,5"])
def test_garbled_field(tmp_path, garbage):
    lines = sample_text().splitlines(keepends=True)
    fields = lines[50].split()
    fields[2] = garbage
    lines[50] = " ".join(fields) + "\n"
    with pytest.raises(MeasureError, match="line 51 has a field"):
        read_wrdata(write(tmp_path, "".join(lines)))


def test_second_header_inside(tmp_path):
    lines = sample_text().splitlines(keepends=True)
    text = "".join(lines + lines[:1] + lines[1:3])
    with pytest.raises(MeasureError, match="not a finite number"):
        read_wrdata(write(tmp_path, text))


def test_blank_line_inside(tmp_path):
    lines = sample_text().splitlines(keepends=True)
    lines.insert(20, "\n")
    with pytest.raises(MeasureError, match="line 21 is blank"):
        read_wrdata(write(tmp_path, "".join(lines)))


def test_time_not_increasing(tmp_path):
    lines = sample_text().splitlines(keepends=True)
    lines[30], lines[31] = lines[31], lines[30]
    with pytest.raises(MeasureError, match="time does not increase at line 32"):
        read_wrdata(write(tmp_path, "".join(lines)))


def test_repeated_time(tmp_path):
    lines = sample_text().splitlines(keepends=True)
    lines.insert(40, lines[39])
    with pytest.raises(MeasureError, match="time does not increase at line 41"):
        read_wrdata(write(tmp_path, "".join(lines)))


def test_missing_vector_named():
    with pytest.raises(MeasureError, match="'v\\(dout\\)'.*it has time, v\\(in\\)"):
        read_wrdata(sample(), required=["v(in)", "v(dout)"])
    waveforms = read_wrdata(sample())
    with pytest.raises(MeasureError, match="wrdata_rc.txt: no vector 'sae'"):
        waveforms["sae"]
