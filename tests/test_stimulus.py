import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError, read_wrdata, value_at
from measure.stimulus import (CALIBRATION_TEST_UA, IDLE_HOLD_CYCLES, SIGNALS, Operation, Stimulus, build,
                              cal, checkerboard, default_set, hold, read, write)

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
    assert stimulus.level("clk", cycle(11) + 10 * PS) == pytest.approx(0.2)

    assert stimulus.level("rst_n", 6.99 * NS) == 0.0
    assert stimulus.level("rst_n", 7.025 * NS) == pytest.approx(0.5)
    assert stimulus.level("rst_n", cycle(1)) == 1.0
    assert stimulus.level("rst_n", stimulus.stop_time) == 1.0


def test_read_cycle_timing():
    stimulus = build("access")
    first = stimulus.reads[1]
    assert (first.cycle, first.row, first.column) == (11, 0, 0)
    start = cycle(11)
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
    # cycle 8 writes one into row 0 of column 1
    start = cycle(8)
    assert stimulus.operations[8] == write(0, 1, 1)
    assert stimulus.level("sel1", start + 25 * PS) == pytest.approx(0.5)
    assert stimulus.level("sel0", start + 25 * PS) == pytest.approx(0.5)
    assert stimulus.level("sel1", start + 3 * NS) == 1.0
    assert stimulus.level("sel0", start + 3 * NS) == 0.0
    assert stimulus.level("din", start + 3 * NS) == 1.0
    assert stimulus.level("we", start + 3 * NS) == 1.0
    assert stimulus.level("wl0", start + 3 * NS) == 1.0
    assert stimulus.level("sae", start + 3 * NS) == 0.0
    assert stimulus.level("pre_b", start + 3 * NS) == 1.0


def test_calibration_searches():
    stimulus = build("calibration")
    assert stimulus.calibration_cycles == tuple(range(14))
    assert stimulus.cycles == 14
    assert stimulus.reads == ()
    assert stimulus.sweep_codes == {}

    for index in range(7):
        middle = cycle(index) + 3 * NS
        assert stimulus.level("sae", middle) == 1.0
        assert stimulus.level("sel0", middle) == 1.0
        assert stimulus.level("trim_sel", middle) == 0.0
        assert all(stimulus.level(f"wl{row}", middle) == 0.0 for row in range(16))

    # the second search starts from its own reset
    assert stimulus.level("rst_n", cycle(6) + 9 * NS) == 1.0
    assert stimulus.level("rst_n", cycle(7) + 3 * NS) == 0.0
    assert stimulus.level("rst_n", cycle(7) + 7.025 * NS) == pytest.approx(0.5)
    assert stimulus.level("rst_n", cycle(8)) == 1.0


def test_sweep_codes():
    stimulus = build("sweep")
    assert stimulus.cycles == 64
    assert stimulus.sweep_codes == {block + code: code for block in (0, 32) for code in range(32)}
    assert stimulus.calibration_cycles == ()

    # code 22 is 10110
    middle = cycle(22) + 3 * NS
    assert stimulus.level("trim_sel", middle) == 1.0
    bits = [stimulus.level(f"trim{bit}", middle) for bit in (4, 3, 2, 1, 0)]
    assert bits == [1.0, 0.0, 1.0, 1.0, 0.0]

    comparison = stimulus.comparisons[22]
    assert comparison.code == 22
    assert comparison.sample == pytest.approx(cycle(22) + 9.5 * NS)
    assert len(stimulus.sae_windows) == 64


def test_test_current_window():
    stimulus = build("sweep")
    assert CALIBRATION_TEST_UA == (5.0, -5.0)
    changes = stimulus.test_currents()
    assert changes[:2] == [(1_500, 5.0), (4_500, 0.0)]
    assert changes[64:66] == [(32 * 10_000 + 1_500, -5.0), (32 * 10_000 + 4_500, 0.0)]
    text = stimulus.spice()
    assert text.count("I_test_dlb xdut.dlb 0 PWL(") == 1
    assert text.count("I_test_dl xdut.dl 0 PWL(") == 1
    assert "-0u" not in text
    with pytest.raises(MeasureError, match="only a comparison cycle"):
        Operation("read", row=0, column=0, itest_ua=1.0)


def test_hold_stops_the_clock():
    stimulus = Stimulus("held", (cal(), hold(), hold(), cal()))
    for offset in (0.5, 2.0, 5.5, 9.0):
        assert stimulus.level("clk", cycle(1) + offset * NS) == 0.0
        assert stimulus.level("clk", cycle(2) + offset * NS) == 0.0
        assert stimulus.level("sae", cycle(2) + offset * NS) == 0.0
        assert stimulus.level("pre_b", cycle(2) + offset * NS) == 0.0
    assert stimulus.level("clk", cycle(3) + 2 * NS) == 1.0
    initial, changes = stimulus.transitions()
    assert not [time for time, _ in changes["clk"] if 10_000 < time < 30_000]


def test_weak_cell_sequence():
    stimulus = build("weak_cell", row=5, bit=1, trim=21)
    for offset in (0.5, 2.0, 4.0, 7.0):
        instant = cycle(0) + offset * NS
        for signal in ("pre_b", "eq_b", "sel0", "sel1", "sae", "we", "clk"):
            assert stimulus.level(signal, instant) == 0.0
    for instant in (0.0, cycle(1) + 3 * NS, stimulus.stop_time):
        assert stimulus.level("trim_sel", instant) == 1.0
        bits = [stimulus.level(f"trim{bit}", instant) for bit in (4, 3, 2, 1, 0)]
        assert bits == [1.0, 0.0, 1.0, 0.0, 1.0]
    assert stimulus.level("wl13", cycle(1) + 3 * NS) == 1.0
    assert stimulus.level("wl5", cycle(2) + 3 * NS) == 1.0

    # the read of the complement leaves DOUT opposite to the weak cell's bit
    first, second = stimulus.reads
    assert (first.row, first.expected, first.previous) == (13, 0, None)
    assert (second.row, second.expected, second.previous) == (5, 1, 0)
    assert stimulus.initial_cells == {(5, 0): 1, (13, 0): 0}


# expected data

def test_column_sequence_expected_bits():
    stimulus = build("column")
    reads = stimulus.reads
    assert stimulus.cycles == 6 + 3 + IDLE_HOLD_CYCLES + 65
    assert len(reads) == 33
    assert all(stimulus.operations[index].kind == "cal" for index in range(6))

    # every cell is written and read in the checkerboard
    assert {(item.row, item.column) for item in reads} == {(row, column) for row in range(16) for column in range(2)}
    assert all(item.expected == checkerboard(item.row, item.column) for item in reads)

    # after the first read, which sets DOUT, every read expects the opposite of the one before
    assert reads[0].previous is None
    assert all(item.previous == 1 - item.expected for item in reads[1:])

    # the first read after calibration and 1 us of idle time, with the clock stopped
    after_idle = reads[1]
    held = stimulus.operations[after_idle.cycle - IDLE_HOLD_CYCLES:after_idle.cycle]
    assert all(operation.kind == "hold" for operation in held)
    assert IDLE_HOLD_CYCLES * 10 * NS >= 1e-6

    # a write in one column, then a read of the opposite state in the other
    crossed = set()
    for item in reads[2:]:
        written = stimulus.operations[item.cycle - 1]
        assert written.kind == "write"
        assert written.column == 1 - item.column and written.bit != item.expected
        crossed.add((written.column, written.bit))
    assert crossed == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert reads[-1].sample == pytest.approx(stimulus.stop_time - 0.5 * NS)


def test_stuck_dout_fails_the_column_check():
    stimulus = build("column")
    for level in (0, 1):
        stuck = [level] * len(stimulus.reads)
        wrong = sum(bit != item.expected for bit, item in zip(stuck, stimulus.reads))
        assert wrong >= len(stimulus.reads) // 2


def test_previous_dout_tracks_reads():
    reads = build("access").reads
    assert [item.expected for item in reads] == [1, 0, 1, 0, 1, 0, 1, 0, 1]
    assert [item.previous for item in reads] == [None, 1, 0, 1, 0, 1, 0, 1, 0]


def test_supply_window():
    stimulus = build("supply")
    start, stop = stimulus.windows["average"]
    assert start == pytest.approx(cycle(10))
    assert stop == pytest.approx(cycle(20))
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
    assert ".param stimulus_stop = 240n" in lines
    for signal in SIGNALS:
        assert sum(line.startswith(f"V_{signal} src_{signal} 0") for line in lines) == 1
    assert "{vdd}" in text


def test_committed_files_are_current():
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "make_stimulus.py"), "--check"],
        capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert [item.name for item in default_set()] == ["column", "access", "supply"]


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
