import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError, read_wrdata, value_at
from measure.stimulus import SIGNALS, build, checkerboard, default_set, read, write, Stimulus

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
PS = 1e-12


def cycle(index):
    return index * 10 * NS


# edges and levels

def test_clock_and_reset():
    stimulus = build("access")
    assert stimulus.level("clk", 0.0) == 0.0
    assert stimulus.level("clk", 25 * PS) == pytest.approx(0.5)
    assert stimulus.level("clk", 2.5 * NS) == 1.0
    assert stimulus.level("clk", 5.025 * NS) == pytest.approx(0.5)
    assert stimulus.level("clk", 7.0 * NS) == 0.0
    assert stimulus.level("clk", cycle(13) + 10 * PS) == pytest.approx(0.2)

    assert stimulus.level("rst_n", 6.99 * NS) == 0.0
    assert stimulus.level("rst_n", 7.025 * NS) == pytest.approx(0.5)
    assert stimulus.level("rst_n", cycle(1)) == 1.0
    assert stimulus.level("rst_n", stimulus.stop_time) == 1.0


def test_read_cycle_timing():
    stimulus = build("access")
    first = stimulus.reads[1]
    assert (first.cycle, first.row, first.column) == (13, 0, 0)
    start = cycle(13)
    assert first.start == pytest.approx(start)

    for signal in ("pre_b", "eq_b"):
        assert stimulus.level(signal, start + 0.99 * NS) == 0.0
        assert stimulus.level(signal, start + 1.025 * NS) == pytest.approx(0.5)
        assert stimulus.level(signal, start + 4.99 * NS) == 1.0
        assert stimulus.level(signal, start + 5.05 * NS) == 0.0

    for signal in ("wl0", "sae"):
        assert stimulus.level(signal, start + 1.5 * NS) == pytest.approx(0.0, abs=1e-9)
        assert stimulus.level(signal, start + 1.525 * NS) == pytest.approx(0.5)
        assert stimulus.level(signal, start + 4.5 * NS) == pytest.approx(1.0, abs=1e-9)
        assert stimulus.level(signal, start + 4.55 * NS) == pytest.approx(0.0, abs=1e-9)

    assert first.word_line_50 == pytest.approx(start + 1.525 * NS, abs=1e-16)
    assert first.sae_rise_50 == first.word_line_50
    assert first.sae_fall_50 == pytest.approx(start + 4.525 * NS, abs=1e-16)
    assert first.sample == pytest.approx(start + 9.5 * NS, abs=1e-16)

    assert stimulus.level("sel0", start + 0.05 * NS) == 1.0
    assert stimulus.level("sel1", start + 5 * NS) == 0.0
    assert stimulus.level("we", start + 3 * NS) == 0.0
    assert stimulus.level("wl15", start + 3 * NS) == 0.0


def test_write_cycle_levels():
    stimulus = build("access")
    # cycle 10 writes one into row 0 of column 1
    start = cycle(10)
    assert stimulus.operations[10] == write(0, 1, 1)
    assert stimulus.level("sel1", start + 25 * PS) == pytest.approx(0.5)
    assert stimulus.level("sel0", start + 25 * PS) == pytest.approx(0.5)
    assert stimulus.level("sel1", start + 3 * NS) == 1.0
    assert stimulus.level("sel0", start + 3 * NS) == 0.0
    assert stimulus.level("din", start + 3 * NS) == 1.0
    assert stimulus.level("we", start + 3 * NS) == 1.0
    assert stimulus.level("wl0", start + 3 * NS) == 1.0
    assert stimulus.level("sae", start + 3 * NS) == 0.0
    assert stimulus.level("pre_b", start + 3 * NS) == 1.0


def test_calibration_cycles_and_sweep():
    stimulus = build("calibration")
    assert stimulus.calibration_cycles == tuple(range(8)) + tuple(range(40, 48))
    assert stimulus.sweep_codes == {block + 8 + code: code for block in (0, 40) for code in range(32)}
    assert stimulus.cycles == 80
    assert stimulus.stop_time == pytest.approx(800 * NS)
    assert stimulus.reads == ()

    for index in range(8):
        middle = cycle(index) + 3 * NS
        assert stimulus.level("sae", middle) == 1.0
        assert stimulus.level("sel0", middle) == 1.0
        assert stimulus.level("trim_sel", middle) == 0.0
        assert all(stimulus.level(f"wl{row}", middle) == 0.0 for row in range(16))

    # code 22 is 10110
    middle = cycle(8 + 22) + 3 * NS
    assert stimulus.level("trim_sel", middle) == 1.0
    bits = [stimulus.level(f"trim{bit}", middle) for bit in (4, 3, 2, 1, 0)]
    assert bits == [1.0, 0.0, 1.0, 1.0, 0.0]

    comparison = stimulus.comparisons[8 + 22]
    assert comparison.code == 22
    assert comparison.sample == pytest.approx(cycle(30) + 9.5 * NS)
    assert stimulus.comparisons[0].code is None
    assert len(stimulus.sae_windows) == 80

    # the second search starts from its own reset
    assert stimulus.level("rst_n", cycle(39) + 9 * NS) == 1.0
    assert stimulus.level("rst_n", cycle(40) + 3 * NS) == 0.0
    assert stimulus.level("rst_n", cycle(40) + 7.025 * NS) == pytest.approx(0.5)
    assert stimulus.level("rst_n", cycle(41)) == 1.0


def test_idle_keeps_precharge_on():
    stimulus = build("weak_cell", row=5, bit=1)
    for index in range(3):
        for offset in (0.5, 2.0, 4.0, 7.0):
            instant = cycle(index) + offset * NS
            for signal in ("pre_b", "eq_b", "sel0", "sel1", "sae", "we"):
                assert stimulus.level(signal, instant) == 0.0
    assert stimulus.level("wl5", cycle(3) + 3 * NS) == 1.0
    (only,) = stimulus.reads
    assert (only.cycle, only.row, only.expected, only.previous) == (3, 5, 1, None)


def test_fixed_trim_variant():
    stimulus = build("weak_cell", row=2, bit=0, fixed_trim=True)
    assert stimulus.name == "weak_cell_trim16_row2"
    for instant in (0.0, 1 * NS, cycle(2) + 3 * NS, stimulus.stop_time):
        assert stimulus.level("trim_sel", instant) == 1.0
        assert stimulus.level("trim4", instant) == 1.0
        assert [stimulus.level(f"trim{bit}", instant) for bit in range(4)] == [0.0] * 4
    assert build("weak_cell", row=2, bit=0).level("trim_sel", cycle(3) + 3 * NS) == 0.0


# expected data

def test_column_sequence_expected_bits():
    stimulus = build("column")
    reads = stimulus.reads
    assert stimulus.cycles == 8 + 32 + 64 + 64
    assert len(reads) == 32 + 32
    assert reads[0].cycle == 41

    # every cell is read in both states
    states = {}
    for item in reads:
        states.setdefault((item.row, item.column), set()).add(item.expected)
    assert len(states) == 32
    assert all(seen == {0, 1} for seen in states.values())

    # a write in one column, then a read of the opposite state in the other
    crossed = set()
    for item in reads:
        written = stimulus.operations[item.cycle - 1]
        assert written.kind == "write"
        assert written.row == item.row and written.column == 1 - item.column
        if written.bit != item.expected:
            crossed.add((written.column, written.bit))
    assert crossed == {(0, 0), (0, 1), (1, 0), (1, 1)}

    last = reads[32:]
    assert last[-1].sample == pytest.approx(stimulus.stop_time - 0.5 * NS)


def test_previous_dout_tracks_reads():
    reads = build("access").reads
    assert [item.expected for item in reads] == [1, 0, 1, 0, 1, 0, 1, 0, 1]
    assert [item.previous for item in reads] == [None, 1, 0, 1, 0, 1, 0, 1, 0]


def test_supply_window():
    stimulus = build("supply")
    start, stop = stimulus.windows["average"]
    assert start == pytest.approx(cycle(12))
    assert stop == pytest.approx(cycle(22))
    assert stop == pytest.approx(stimulus.stop_time)
    assert [item.expected for item in stimulus.reads] == [1, 0] * 6


def test_read_of_unset_cell_fails():
    with pytest.raises(MeasureError, match="before anything sets it"):
        Stimulus("bad", (write(0, 0, 1), read(1, 0))).reads


def test_bad_operations_fail():
    with pytest.raises(MeasureError):
        read(16, 0)
    with pytest.raises(MeasureError):
        write(0, 2, 1)
    with pytest.raises(MeasureError):
        write(0, 0, 2)
    with pytest.raises(MeasureError, match="no sequence"):
        build("nothing")


# files

def test_spice_file_form():
    text = build("access").spice()
    lines = text.splitlines()
    assert lines[0].startswith("* generated by scripts/make_stimulus.py")
    assert "do not edit" in lines[0]
    assert ".param stimulus_stop = 260n" in lines
    for signal in SIGNALS:
        assert sum(line.startswith(f"V_{signal} src_{signal} 0") for line in lines) == 1
    assert "{vdd}" in text


def test_committed_files_are_current():
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "make_stimulus.py"), "--check"],
        capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert len(default_set()) == 4 + 16


def test_ngspice_plays_the_file(tmp_path):
    # checks {vdd} in PWL, the stop parameter and every edge time in a real run
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    stimulus = build("access")
    (tmp_path / "stimulus.spice").write_text(stimulus.spice())
    vectors = " ".join(f"v(src_{signal})" for signal in SIGNALS)
    (tmp_path / "play.sp").write_text(
        "stimulus playback\n"
        ".param vdd = 1.08\n"
        ".include stimulus.spice\n"
        ".tran 10p {stimulus_stop}\n"
        ".control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\n"
        f"wrdata play.txt {vectors}\n"
        ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "play.sp"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()

    waveforms = read_wrdata(tmp_path / "play.txt", required=[f"src_{s}" for s in SIGNALS])
    t = waveforms.time
    assert t[-1] == pytest.approx(stimulus.stop_time)

    instants = [0.0, 25 * PS, 1.0 * NS, 7.025 * NS]
    for item in stimulus.reads:
        instants += [item.word_line_50, item.start + 3 * NS, item.sample]
    instants += [cycle(index) + 1.025 * NS for index in range(stimulus.cycles)]
    for signal in SIGNALS:
        for instant in instants:
            expected = 1.08 * stimulus.level(signal, instant)
            assert value_at(t, waveforms[f"src_{signal}"], instant) == pytest.approx(
                expected, abs=1e-6), (signal, instant)
