import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import offset
from measure import search_run
from measure import MeasureError, read_wrdata
from measure.threshold import Decision, Window, measure_threshold, read_decisions

ROOT = Path(__file__).resolve().parent.parent
# the bracket measurement takes its resolution as an argument; these cases are
# written for a search to 1/16 uA
RESOLUTION = 1 / 16
VDD = 1.2
NS = 1e-9


def sar(threshold, centre, half, scale=1.0):
    """Decisions of an ideal comparator under the controller's search; ``scale`` sizes its steps."""
    decisions, current = [], centre
    steps = [scale * half / 2 ** number for number in range(1, round(math.log2(2 * half / RESOLUTION)) + 1)]
    for step in steps:
        reads = int(current > threshold)
        decisions.append((current, reads))
        current += -step if reads else step
    return decisions


def window(centre, half):
    return (centre - half, centre + half)


# the bracket measurement

@pytest.mark.parametrize("threshold", [1.3, -0.7, 0.03, -1.9, 1.93])
def test_known_threshold_to_a_32nd(threshold):
    result = measure_threshold(sar(threshold, 0.0, 2.0), window(0.0, 2.0), "residual", RESOLUTION)
    assert result.bound is None
    assert abs(result.current_ua - threshold) <= RESOLUTION / 2
    assert result.width_ua == pytest.approx(RESOLUTION)
    assert result.low_ua < threshold < result.high_ua
    assert result.note() is None


def test_wide_window_of_an_end_code():
    result = measure_threshold(sar(-9.3, -8.0, 8.0), window(-8.0, 8.0), "raw", RESOLUTION)
    assert result.decisions == 8
    assert abs(result.current_ua + 9.3) <= RESOLUTION / 2


def test_the_tolerance_tells_a_factor_of_two():
    result = measure_threshold(sar(1.3, 0.0, 2.0), window(0.0, 2.0), "residual", RESOLUTION)
    for wrong in (0.65, 2.6):
        assert abs(result.current_ua - wrong) > RESOLUTION / 2


def test_steps_twice_too_large_are_caught():
    # the bracket ends twice as wide as the search's resolution
    with pytest.raises(MeasureError, match="wider than the search's"):
        measure_threshold(sar(1.3, 0.0, 2.0, scale=2.0), window(0.0, 2.0), "residual", RESOLUTION)


def test_steps_half_too_small_are_caught():
    # every decision reads zero, but the search never came near the window's edge
    decisions = sar(1.3, 0.0, 2.0, scale=0.5)
    assert {reads for _, reads in decisions} == {0}
    with pytest.raises(MeasureError, match="did not reach"):
        measure_threshold(decisions, window(0.0, 2.0), "residual", RESOLUTION)


def test_decisions_out_of_order_fail():
    # 0.25 uA reads one but 0.5 uA reads zero
    decisions = [(0.0, 0), (1.0, 1), (0.5, 0), (0.25, 1)]
    with pytest.raises(MeasureError, match="not consistent"):
        measure_threshold(decisions, window(0.0, 2.0), "residual")


def test_one_current_read_both_ways_fails():
    with pytest.raises(MeasureError, match="not consistent"):
        measure_threshold([(0.5, 0), (0.5, 1)], window(0.0, 2.0), "residual")


@pytest.mark.parametrize("decisions, message", [
    ([], "no decisions"),
    (None, "not a list"),
    ([(0.5,)], "not a \\(current, DOUT\\) pair"),
    ([0.5], "not a \\(current, DOUT\\) pair"),
    ([(0.5, 2)], "not 0 or 1"),
    ([(0.5, 0.5)], "not 0 or 1"),
    ([(0.5, "1")], "not 0 or 1"),
    ([("0.5", 1)], "not a number"),
    ([(math.nan, 1)], "not a finite number"),
    ([(math.inf, 0)], "not a finite number"),
])
def test_empty_or_garbled_decisions_fail(decisions, message):
    with pytest.raises(MeasureError, match=message):
        measure_threshold(decisions, window(0.0, 2.0), "residual")


@pytest.mark.parametrize("bad", [(2.0, -2.0), (1.0, 1.0), (math.nan, 1.0), (1.0,), None])
def test_garbled_window_fails(bad):
    with pytest.raises(MeasureError, match="window"):
        measure_threshold([(0.0, 1)], bad, "residual")


def test_all_one_gives_the_low_edge_as_a_bound():
    decisions = sar(-5.0, 0.0, 2.0)
    assert {reads for _, reads in decisions} == {1}
    result = measure_threshold(decisions, window(0.0, 2.0), "residual", RESOLUTION)
    assert result.bound == "below"
    assert result.current_ua == -2.0
    assert result.width_ua == math.inf
    assert "bound" in result.note() and "below" in result.note()
    assert "=" not in result.note()


def test_all_zero_gives_the_high_edge_as_a_bound():
    result = measure_threshold(sar(3.1, 0.5, 1.0), window(0.5, 1.0), "idle_first_read", RESOLUTION)
    assert result.bound == "above"
    assert result.current_ua == 1.5
    assert "bound" in result.note() and "above" in result.note()


def test_decisions_are_read_from_the_waveforms():
    # two comparison cycles: +0.4 uA reads zero, then +0.9 uA reads one
    t = np.array([0.0, 1.5, 1.55, 4.5, 4.55, 9.0, 9.6, 11.5, 11.55, 14.5, 14.55, 19.6]) * NS
    level = np.array([0.4, 0.4, 0.4, 0.4, 0.4, 0.4, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9])
    gate = np.array([0, 0, 1, 1, 0, 0, 0, 0, 1, 1, 0, 0])
    dout = np.array([0, 0, 0, 0, 0, 0, 0, 0, 0, VDD, VDD, VDD])
    windows = [Window(0, 1.55 * NS, 4.5 * NS, 9.5 * NS), Window(1, 11.55 * NS, 14.5 * NS, 19.5 * NS)]
    found = read_decisions(t, level * gate, dout, windows, VDD, level_ua=level)
    assert found == [Decision(0.4, 0), Decision(0.9, 1)]

    undecided = dout.copy()
    undecided[-3:] = VDD / 2
    with pytest.raises(MeasureError, match="undecided"):
        read_decisions(t, level * gate, undecided, windows, VDD)

    moving = level.copy()
    moving[3] = 0.5
    with pytest.raises(MeasureError, match="moved"):
        read_decisions(t, level * gate, dout, windows, VDD, level_ua=moving)


# the search plan

@pytest.mark.parametrize("code, raw_comparisons", [(16, 5), (9, 5), (0, 7), (31, 7)])
def test_plan(code, raw_comparisons):
    plan = offset.plan(code)
    counts = {}
    for slot in plan.slots:
        counts[slot.phase] = counts.get(slot.phase, 0) + 1
    assert counts == {None: 1, "residual": 6, "idle_first_read": 3, "raw": raw_comparisons}
    assert plan.slots[0].phase is None and plan.slots[1].phase == "residual"
    assert len(plan.sequence.comparisons) == len(plan.slots)
    assert [item.cycle for item in plan.sequence.comparisons] == [slot.cycle for slot in plan.slots]

    # each first-after-idle comparison follows the hold cycles, every other one a comparison
    kinds = [operation.kind for operation in plan.sequence.operations]
    for slot in plan.slots:
        held = kinds[max(slot.cycle - offset.stimulus.IDLE_HOLD_CYCLES, 0):slot.cycle]
        if slot.phase == "idle_first_read":
            assert held == ["hold"] * offset.stimulus.IDLE_HOLD_CYCLES
        elif slot.cycle:
            assert kinds[slot.cycle - 1] == "sweep"

    # the raw phase runs at code 16, after a load of its centre
    codes = plan.sequence.sweep_codes
    assert {codes[slot.cycle] for slot in plan.slots if slot.phase == "raw"} == {16}
    assert {codes[slot.cycle] for slot in plan.slots if slot.phase == "residual"} == {code}
    loads = [slot.load_ua for slot in plan.slots if slot.load_ua is not None]
    assert loads == [(code - 16) * 0.5]
    assert plan.first_ua == 0.0


# the controller in a deck of its own, with a comparator in place of the amplifier

def comparator_deck(plan, threshold_ua, folder):
    """The controller's sources as offset.py writes them, and a B-source comparator on DL and DLB.

    The comparator tracks while a strobe is high in each comparison window and
    holds DOUT after it; it reads one when the signed test current, drawn from
    DLB and sensed through the 0 V sources, is above the threshold.
    """
    (folder / "search.stimulus.spice").write_text(search_run.search_stimulus(plan.sequence))
    ps = offset.stimulus.CYCLE_PS
    strobe = [(slot.cycle * ps + 3_000, slot.cycle * ps + 4_000, 1.0) for slot in plan.slots]
    lines = [f"controller against a comparator at {threshold_ua:+g} uA",
             f".param vdd={VDD}",
             ".include search.stimulus.spice",
             "v_dl dl 0 0",
             "v_dlb dlb 0 0"]
    lines += search_run._pwl("v_strobe", "strobe", search_run._gate(strobe))
    lines += ["c_dout dout 0 1p",
              "b_comparator 0 dout I = 0.1 * v(strobe) * ({vdd} * (0.5 + 0.5 * tanh(((i(v_dl) - i(v_dlb)) * 1e6 - "
              f"{threshold_ua}) / 0.002)) - v(dout))",
              "b_dout_leak 0 dout I = -1e-12 * v(dout)"]
    lines += search_run.controller(plan)
    vectors = search_run.SEARCH_VECTORS[:4]
    lines += search_run._control("search", vectors, f".tran 200p {{stimulus_stop}} 0 {search_run.SEARCH_MAX_STEP}")
    (folder / "search.sp").write_text("\n".join(lines))
    return vectors


@pytest.mark.parametrize("threshold_ua, code", [(1.3, 16), (-0.7, 16), (-9.3, 0)])
def test_controller_finds_a_comparator_threshold(tmp_path, threshold_ua, code):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    plan = offset.plan(code)
    vectors = comparator_deck(plan, threshold_ua, tmp_path)
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert search_run.END_OF_RUN in result.stdout
    waves = read_wrdata(tmp_path / "search.txt", required=vectors)
    found = search_run.thresholds(plan, waves, VDD)

    # the raw phase is centred on the code's estimate, so at code 0 only it reaches -9.3 uA
    phases = ["raw"] if code == 0 else ["residual", "idle_first_read", "raw"]
    for name in phases:
        assert found[name].bound is None, found[name].note()
        assert abs(found[name].current_ua - threshold_ua) <= RESOLUTION, name
    if code == 0:
        assert found["residual"].bound == "below"
        assert found["residual"].current_ua == -offset.RESIDUAL_HALF_UA


# the deck text

FAKE_HEADER = "/nonexistent/header.spice"
FAKE_NETLIST = "/nonexistent/cells.spice"
SOURCES = set("vibefgh")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def expand(text):
    """Instances of a deck in the order that ngspice expands them.

    Files that the deck includes and that exist (the project's includes and
    the run's stimulus) are read in place; subcircuits defined in them are
    expanded, and any other subcircuit (kit cells, the column's cells) stays
    one instance. Sources are left out, since they draw no mismatch; XSPICE
    elements are listed apart.
    """
    subcircuits, body = {}, []

    def read(lines):
        inside, control = None, False
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword in (".control", ".endc"):
                control = keyword == ".control"
            elif control:
                continue
            elif keyword == ".include":
                path = Path(words[1].strip("'\""))
                if path.is_file():
                    read(logical_lines(path.read_text()))
            elif keyword == ".subckt":
                inside = words[1].lower()
                subcircuits[inside] = []
            elif keyword == ".ends":
                inside = None
            elif not keyword.startswith("."):
                (subcircuits[inside] if inside else body).append(words)

    # the first line of a deck is its title
    read(logical_lines(text)[1:])
    instances, xspice = [], []

    def walk(elements, prefix):
        for words in elements:
            name = prefix + words[0].lower()
            kind = name.split(".")[-1][0]
            if kind == "a":
                xspice.append(name)
            elif kind == "x":
                cell = [word for word in words[1:] if "=" not in word][-1].lower()
                if cell in subcircuits:
                    walk(subcircuits[cell], name + ".")
                else:
                    instances.append((name, cell))
            elif kind not in SOURCES:
                instances.append((name, kind))

    walk(body, "")
    return instances, xspice


@pytest.fixture
def decks(tmp_path, monkeypatch):
    monkeypatch.setattr(search_run, "standard_cells", lambda: "/nonexistent/sg13g2_stdcell.spice")
    calibration_stimulus = tmp_path / "calibration.stimulus.spice"
    calibration_stimulus.write_text(offset.calibration_sequence().spice())
    plan = offset.plan(21)
    search_stimulus = tmp_path / "search.stimulus.spice"
    search_stimulus.write_text(search_run.search_stimulus(plan.sequence))
    calibration = offset.calibration_deck(FAKE_HEADER, FAKE_NETLIST, calibration_stimulus,
                                          offset.calibration_end(offset.calibration_sequence()))
    search = search_run.search_deck(FAKE_HEADER, FAKE_NETLIST, search_stimulus, plan)
    return calibration, search


def test_both_runs_expand_the_same_instances_in_one_order(decks):
    calibration, search = decks
    first, first_xspice = expand(calibration)
    second, _ = expand(search)
    # the calibration deck holds cal_fsm and its six buffers
    assert first_xspice
    assert [name for name, _ in first if name.startswith("xcal.")] == [
        f"xcal.xbuffer_{name}" for name in ("trim4", "trim3", "trim2", "trim1", "trim0", "done")]
    assert ("xdac", "trim_dac") in first and ("xmux_trim0", "sg13g2_mux2_1") in first
    # the search deck adds only the controller's capacitor, after every instance of the calibration deck
    assert second == first + [("c_ctl", "c")]


def test_the_search_deck_holds_no_xspice_element(decks):
    _, search = decks
    _, xspice = expand(search)
    assert xspice == []
    lines = logical_lines(search)[1:]
    for line in list(lines):
        words = line.split()
        if words[0].lower() == ".include" and Path(words[1]).is_file():
            lines += logical_lines(Path(words[1]).read_text())
    assert any("offset_fsm_stand_in.spice" in line for line in lines)
    for line in lines:
        assert not line.lower().startswith("a"), line
        assert not re.search(r"(?i)d_cosim|adc_bridge|dac_bridge|ivlng", line), line


def test_both_runs_read_the_run_files(decks):
    calibration, search = decks
    for text in (calibration, search):
        assert f".include {FAKE_HEADER}" in text and f".include {FAKE_NETLIST}" in text
        assert search_run.END_OF_RUN in text
    assert "sim_args" in calibration and "sim_args" not in search
    # the search run's own truncation-error tolerance; the calibration run keeps the project's
    assert f".option {search_run.SEARCH_OPTIONS}" in search and ".option" not in calibration
    # the bitline capacitors come from the wire-load module
    assert f"cbl0 bl0 0 {search_run.bitline_total_ff():.6g}f" in calibration
    assert re.search(rf"(?m)^\.tran 200p \{{stimulus_stop\}} 0 {search_run.SEARCH_MAX_STEP}$", search)


def test_operating_points_of_the_two_runs_must_agree():
    point = {name: 0.5 + 0.01 * index for index, name in enumerate(offset.OPERATING_POINT_NODES)}
    assert search_run.compare_operating_points(point, dict(point)) == 0.0
    close = {name: value + 0.5e-6 for name, value in point.items()}
    assert search_run.compare_operating_points(point, close) == pytest.approx(0.5e-6)
    moved = dict(point)
    moved["v(xdac.vbd)"] += 2e-6
    with pytest.raises(MeasureError, match="did not draw the same mismatch"):
        search_run.compare_operating_points(point, moved)


def test_search_stimulus_holds_only_the_clock_and_reset():
    sequence = offset.plan(16).sequence
    full, held = sequence.spice(), search_run.search_stimulus(sequence)
    assert "V_clk src_clk 0 0\n" in held and "V_rst_n src_rst_n 0 0\n" in held

    def sources(text):
        return {line.split()[0]: line for line in logical_lines(text) if line.startswith("V_")}

    before, after = sources(full), sources(held)
    assert before.keys() == after.keys()
    assert {name for name in before if before[name] != after[name]} == {"V_clk", "V_rst_n"}
