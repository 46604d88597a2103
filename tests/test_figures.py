import re
from dataclasses import dataclass, replace

import numpy as np
import pytest

from measure import MeasureError, stimulus
from measure.benches import access_figures, column_figures, supply_figures

VDD = 1.2
NS = 1e-9
EDGE = 50e-12
TRIM = 19
VBP = 0.68
VCLAMP = 0.20
SWITCH_DROP = 0.025


class Trace:
    """Piecewise-linear signal, built from corners in time order."""

    def __init__(self, level):
        self.corners = [(0.0, level)]

    @property
    def level(self):
        return self.corners[-1][1]

    def ramp(self, start, stop, level):
        last_time, last_level = self.corners[-1]
        assert last_time <= start < stop
        if start > last_time:
            self.corners.append((start, last_level))
        self.corners.append((stop, level))
        return self

    def step(self, middle, level):
        return self.ramp(middle - EDGE / 2, middle + EDGE / 2, level)

    def inverted(self):
        flipped = Trace(0.0)
        flipped.corners = [(time, VDD - level) for time, level in self.corners]
        return flipped


def write_wrdata(path, traces, stop):
    """Every trace sampled on the union of all corners, so crossings and values are exact."""
    times = np.concatenate([[0.0, stop]] + [[time for time, _ in trace.corners] for trace in traces.values()])
    times = np.unique(np.round(times, 18))
    times = times[times <= stop]
    columns = [np.interp(times, *zip(*trace.corners)) for trace in traces.values()]
    lines = [" ".join(["time", *traces])]
    lines += [" ".join(f"{value:.15e}" for value in row) for row in zip(times, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def trim_traces(code=TRIM):
    return {f"v(trim{bit})": Trace(VDD * ((code >> bit) & 1)) for bit in range(4, -1, -1)}


def dout_trace(sequence):
    dout = Trace(0.0)
    for item in sequence.reads:
        if dout.level != VDD * item.expected:
            dout.step(item.word_line_50 + NS, VDD * item.expected)
    return dout


# damaged files

def truncate(path):
    text = path.read_text()
    path.write_text(text[:len(text) - len(text.splitlines()[-1]) // 2])


def garble(path):
    lines = path.read_text().splitlines()
    fields = lines[7].split()
    fields[1] = "1.2.3e-9"
    lines[7] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def end_early(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) * 2 // 3]) + "\n")


# column

def column_traces(dout=None):
    sequence = stimulus.build("column")
    return {"v(dout)": dout or dout_trace(sequence), "v(cal_done)": Trace(VDD), **trim_traces()}


def write_column(folder, traces):
    return write_wrdata(folder / "column.txt", traces, stimulus.build("column").stop_time)


def test_column_pattern_read_back(tmp_path):
    write_column(tmp_path, column_traces())
    figures, notes = column_figures(tmp_path, VDD)
    assert figures == {"bit_errors": 0, "reads": 33, "trim_code": TRIM}
    assert notes == []


@pytest.mark.parametrize("level, wrong", [(0.0, 1), (VDD, 0)])
def test_column_dout_stuck_at_power_up(tmp_path, level, wrong):
    # the reads alternate, so a DOUT that never leaves its power-up level misses every other one
    reads = stimulus.build("column").reads
    write_column(tmp_path, column_traces(Trace(level)))
    figures, notes = column_figures(tmp_path, VDD)
    assert figures["bit_errors"] == sum(item.expected == wrong for item in reads)
    assert figures["bit_errors"] in (16, 17)
    assert len(notes) == figures["bit_errors"]


@pytest.mark.parametrize("index", [0, -1])
def test_column_one_wrong_read(tmp_path, index):
    reads = stimulus.build("column").reads
    item = reads[index]
    dout = Trace(0.0)
    for other in reads:
        bit = 1 - other.expected if other == item else other.expected
        if dout.level != VDD * bit:
            dout.step(other.word_line_50 + NS, VDD * bit)
    write_column(tmp_path, column_traces(dout))
    figures, notes = column_figures(tmp_path, VDD)
    assert figures["bit_errors"] == 1
    assert f"at {item.sample:.4g} s" in notes[0]


def test_column_undecided_dout_is_an_error(tmp_path):
    sequence = stimulus.build("column")
    dout = dout_trace(sequence)
    last = sequence.reads[-1]
    dout.step(last.sample - 0.2 * NS, VDD / 2)
    write_column(tmp_path, column_traces(dout))
    figures, notes = column_figures(tmp_path, VDD)
    assert figures["bit_errors"] == 1
    assert "undecided" in notes[0]


# access

@dataclass(frozen=True)
class Sensing:
    """What the synthetic access run does in one read, relative to WL at 50%."""
    access_ns: float = 1.0
    toggles_ns: tuple = ()
    word_line: bool = True
    skew_ps: float = 0.0
    strobe_ns: float = 0.9
    swing_mv: float = 100.0
    other_mv: float = 0.0
    dl_v: float = 0.80
    dlb_v: float = 0.80
    settle_ns: float = 0.3
    settle_b_ns: float = 0.3
    sn_v: float = 0.20
    snb_v: float = 0.15
    vbp_kick_mv: float = -5.0
    vclamp_kick_mv: float = 4.0


def access_traces(changes=None, power_up=0.0):
    sequence = stimulus.build("access")
    plan = [Sensing() for _ in sequence.reads]
    for index, values in (changes or {}).items():
        plan[index] = replace(plan[index], **values)

    high = ["v(xdut.xsa.strobe_b)", "v(xdut.bl0)", "v(xdut.blb0)", "v(xdut.bl1)", "v(xdut.blb1)",
            "v(xdut.dl)", "v(xdut.dlb)", "v(xdut.xfe.cs)", "v(xdut.xfe.csb)"]
    traces = {"v(dout)": Trace(power_up), "v(sae)": Trace(0.0), "v(wl0)": Trace(0.0), "v(wl15)": Trace(0.0)}
    traces.update({name: Trace(VDD) for name in high})
    traces.update({"v(xdut.sn)": Trace(0.0), "v(xdut.snb)": Trace(0.0),
                   "v(xdut.vbp)": Trace(VBP), "v(xdut.xfe.vclamp)": Trace(VCLAMP)})

    for item, sensing in zip(sequence.reads, plan):
        word, fall = item.word_line_50, item.sae_fall_50
        sae = word + sensing.skew_ps * 1e-12
        strobe = sae + sensing.strobe_ns * NS
        restore = fall + NS
        release = max(fall, strobe)

        if sensing.word_line:
            traces[f"v(wl{item.row})"].step(word, VDD).step(fall, 0.0)
        traces["v(sae)"].step(sae, VDD).step(fall, 0.0)
        traces["v(xdut.xsa.strobe_b)"].step(strobe, 0.0).step(fall + sensing.strobe_ns * NS, VDD)

        dout = traces["v(dout)"]
        for toggle in sensing.toggles_ns:
            dout.step(word + toggle * NS, VDD - dout.level)
        if dout.level != VDD * item.expected:
            dout.step(word + sensing.access_ns * NS, VDD * item.expected)

        # the zero side of the cell falls, and the unselected pair falls on BLB when other_mv is positive
        selected = f"v(xdut.bl{item.column})" if item.expected == 0 else f"v(xdut.blb{item.column})"
        other = 1 - item.column
        unselected = f"v(xdut.blb{other})" if sensing.other_mv > 0 else f"v(xdut.bl{other})"
        for name, drop in ((selected, sensing.swing_mv), (unselected, abs(sensing.other_mv))):
            traces[name].ramp(word, strobe, VDD - drop * 1e-3).ramp(release, release + NS, VDD)

        for line, source, level, settle in (("dl", "cs", sensing.dl_v, sensing.settle_ns),
                                            ("dlb", "csb", sensing.dlb_v, sensing.settle_b_ns)):
            traces[f"v(xdut.{line})"].ramp(word, word + settle * NS, level).ramp(fall, restore, VDD)
            source = traces[f"v(xdut.xfe.{source})"]
            source.ramp(word, word + settle * NS, level - SWITCH_DROP).ramp(fall, restore, VDD)
        traces["v(xdut.sn)"].ramp(word, word + 0.5 * NS, sensing.sn_v).ramp(fall, restore, 0.0)
        traces["v(xdut.snb)"].ramp(word, word + 0.5 * NS, sensing.snb_v).ramp(fall, restore, 0.0)

        for name, rest, kick in (("v(xdut.vbp)", VBP, sensing.vbp_kick_mv),
                                 ("v(xdut.xfe.vclamp)", VCLAMP, sensing.vclamp_kick_mv)):
            traces[name].ramp(sae, strobe, rest + kick * 1e-3).ramp(strobe, strobe + 0.5 * NS, rest)

    traces.update(trim_traces())
    traces["v(cal_done)"] = Trace(VDD)
    return traces


def write_access(folder, traces):
    return write_wrdata(folder / "access.txt", traces, stimulus.build("access").stop_time)


def access_run(folder, changes=None, **options):
    write_access(folder, access_traces(changes, **options))
    return access_figures(folder, VDD)


def entry_ns(settle_ns, level):
    """Time at which a line ramping from VDD to level enters the 20 mV band."""
    return settle_ns * (1 - 0.02 / (VDD - level))


def test_access_figures_of_the_plain_run(tmp_path):
    figures, notes = access_run(tmp_path)
    settled = entry_ns(0.3, 0.80)
    assert figures["time_ns"] == pytest.approx(1.0, abs=1e-4)
    assert figures["reads_timed"] == 9
    assert figures["bitline_swing_mv"] == pytest.approx(100.0, abs=1e-6)
    assert figures["sae_wl_skew_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["vbp_deviation_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figures["vclamp_deviation_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["load_vds_v"] == pytest.approx(VDD - 0.80, abs=1e-9)
    assert figures["clamp_vsg_v"] == pytest.approx(0.80 - SWITCH_DROP - (VCLAMP + 0.004), abs=1e-9)
    assert figures["sense_node_v"] == pytest.approx(0.20, abs=1e-9)
    assert figures["settling_ns"] == pytest.approx(settled, abs=1e-6)
    assert figures["development_ns"] == pytest.approx(0.9 - settled, abs=1e-6)
    assert figures["sense_difference_mv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["trim_code"] == TRIM


@pytest.mark.parametrize("delay", [1.234, 2.468])
def test_access_time_to_a_picosecond(tmp_path, delay):
    # the worst read sits in the middle, every other read is faster
    changes = {index: {"access_ns": 0.8 + 0.05 * index} for index in range(9)}
    changes[4] = {"access_ns": delay}
    figures, notes = access_run(tmp_path, changes)
    assert figures["time_ns"] == pytest.approx(delay, abs=1e-3)
    assert notes == ["worst access row0_col0_bit1_cycle18"]


# figure, setting, a milder value, the worst value, the figure that the worst gives
WORST = [
    ("time_ns", "access_ns", 1.1, 1.234, 1.234),
    ("bitline_swing_mv", "swing_mv", 120.0, 150.0, 150.0),
    ("bitline_swing_mv", "other_mv", 120.0, 160.0, 160.0),
    ("bitline_swing_mv", "other_mv", -120.0, -160.0, 160.0),
    ("sae_wl_skew_ps", "skew_ps", 10.0, -20.0, 20.0),
    ("sae_wl_skew_ps", "skew_ps", -10.0, 20.0, 20.0),
    ("vbp_deviation_mv", "vbp_kick_mv", -8.0, 12.0, 12.0),
    ("vclamp_deviation_mv", "vclamp_kick_mv", 6.0, -9.0, 9.0),
    ("load_vds_v", "dlb_v", 0.85, 0.90, VDD - 0.90),
    ("load_vds_v", "dl_v", 0.85, 0.90, VDD - 0.90),
    ("clamp_vsg_v", "dlb_v", 0.85, 0.90, 0.90 - SWITCH_DROP - (VCLAMP + 0.004)),
    ("sense_node_v", "snb_v", 0.22, 0.25, 0.25),
    ("settling_ns", "settle_b_ns", 0.4, 0.5, entry_ns(0.5, 0.80)),
    ("development_ns", "strobe_ns", 0.85, 0.8, 0.8 - entry_ns(0.3, 0.80)),
    ("sense_difference_mv", "snb_v", 0.17, 0.18, 20.0),
    ("sense_difference_mv", "sn_v", 0.13, 0.14, 10.0),
]


@pytest.mark.parametrize("figure, setting, milder, worst, expected", WORST)
@pytest.mark.parametrize("order", ["first", "last"])
def test_access_worst_read_in_either_order(tmp_path, figure, setting, milder, worst, expected, order):
    first, last = (worst, milder) if order == "first" else (milder, worst)
    figures, _ = access_run(tmp_path, {0: {setting: first}, 8: {setting: last}})
    assert figures[figure] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("figure, setting, value, expected", [
    ("bitline_swing_mv", "swing_mv", 150.0, 150.0),
    ("settling_ns", "settle_ns", 0.4, entry_ns(0.4, 0.80)),
    ("sense_node_v", "sn_v", 0.4, 0.4),
    ("vbp_deviation_mv", "vbp_kick_mv", -10.0, 10.0),
])
@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_access_figure_scales_with_its_signal(tmp_path, figure, setting, value, expected, scale):
    changes = {index: {setting: value * scale} for index in range(9)}
    figures, _ = access_run(tmp_path, changes)
    assert figures[figure] == pytest.approx(expected * scale, abs=1e-6)


def test_access_glitch_counts_to_its_last_crossing(tmp_path):
    # DOUT powers up high, so the first read need not move it, yet it leaves
    # and comes back, and the output is valid only at its last crossing
    figures, notes = access_run(tmp_path, {0: {"toggles_ns": (0.6, 1.7)}, 3: {"toggles_ns": (0.5, 0.8)}},
                                power_up=VDD)
    assert figures["reads_timed"] == 9
    assert figures["time_ns"] == pytest.approx(1.7, abs=1e-3)
    assert notes == ["worst access row15_col0_bit1_cycle10"]


def test_access_ringing_read_counts_to_its_last_crossing(tmp_path):
    figures, notes = access_run(tmp_path, {5: {"toggles_ns": (0.5, 0.8), "access_ns": 1.45}})
    assert figures["time_ns"] == pytest.approx(1.45, abs=1e-3)
    assert notes == ["worst access row15_col0_bit0_cycle19"]


def test_access_late_output_within_the_cycle_counts(tmp_path):
    figures, _ = access_run(tmp_path, {2: {"access_ns": 7.9}})
    assert figures["time_ns"] == pytest.approx(7.9, abs=1e-3)


def test_access_output_in_the_next_cycle_fails(tmp_path):
    with pytest.raises(MeasureError, match="read wrong data"):
        access_run(tmp_path, {2: {"access_ns": 9.0}})


def test_access_output_before_the_word_line_fails(tmp_path):
    with pytest.raises(MeasureError, match="before its word line"):
        access_run(tmp_path, {6: {"toggles_ns": (-0.4,)}})


def test_access_dout_of_the_wrong_direction_fails(tmp_path):
    traces = access_traces()
    traces["v(dout)"] = traces["v(dout)"].inverted()
    write_access(tmp_path, traces)
    with pytest.raises(MeasureError, match="read wrong data"):
        access_figures(tmp_path, VDD)


@pytest.mark.parametrize("level", [0.0, VDD])
def test_access_dout_that_never_moves_fails(tmp_path, level):
    traces = access_traces()
    traces["v(dout)"] = Trace(level)
    write_access(tmp_path, traces)
    with pytest.raises(MeasureError, match="read wrong data"):
        access_figures(tmp_path, VDD)


def test_access_strobe_of_the_wrong_polarity_fails(tmp_path):
    traces = access_traces()
    traces["v(xdut.xsa.strobe_b)"] = traces["v(xdut.xsa.strobe_b)"].inverted()
    write_access(tmp_path, traces)
    with pytest.raises(MeasureError, match="the strobe in row15_col0_bit1_cycle10 has no fall"):
        access_figures(tmp_path, VDD)


def test_access_strobe_after_sae_fails(tmp_path):
    with pytest.raises(MeasureError, match="the strobe in row0_col0_bit0_cycle11"):
        access_run(tmp_path, {1: {"strobe_ns": 3.2}})


def test_access_missing_word_line_pulse_fails(tmp_path):
    # without the bound, the rise of the next read of row 0 would be taken
    with pytest.raises(MeasureError, match="WL0 in row0_col0_bit0_cycle11"):
        access_run(tmp_path, {1: {"word_line": False}})


# supply

def supply_traces(scale=1.0, sign=-1.0):
    # 300 uA until the window opens, then 40 uA with a 150 uA pulse 3 ns wide
    # (between 50% points) in each read, 85 uA on average
    sequence = stimulus.build("supply")
    start, _ = sequence.windows["average"]
    current = Trace(300e-6)
    for item in sequence.reads:
        if item.start == start:
            current.step(start - 0.5 * NS, 40e-6)
        level = current.level
        current.step(item.word_line_50, level + 150e-6).step(item.word_line_50 + 3 * NS, level)
    current.corners = [(time, sign * scale * value) for time, value in current.corners]
    return {"v(dout)": dout_trace(sequence), "i(vdd)": current, **trim_traces()}


def write_supply(folder, traces):
    return write_wrdata(folder / "supply.txt", traces, stimulus.build("supply").stop_time)


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_supply_average_over_the_window(tmp_path, scale):
    write_supply(tmp_path, supply_traces(scale))
    figures, _ = supply_figures(tmp_path, VDD)
    assert figures["average_ua"] == pytest.approx(85.0 * scale, rel=1e-9)
    assert figures["reads_averaged"] == 10


def test_supply_current_of_the_wrong_sign_fails(tmp_path):
    write_supply(tmp_path, supply_traces(sign=1.0))
    with pytest.raises(MeasureError, match="wrong sign"):
        supply_figures(tmp_path, VDD)


def test_supply_wrong_data_fails(tmp_path):
    traces = supply_traces()
    traces["v(dout)"] = traces["v(dout)"].inverted()
    write_supply(tmp_path, traces)
    with pytest.raises(MeasureError, match="read wrong data"):
        supply_figures(tmp_path, VDD)


# damaged or incomplete files of every bench

BENCHES = {
    "column": (column_traces, write_column, column_figures, "v(dout)"),
    "access": (access_traces, write_access, access_figures, "v(xdut.xfe.csb)"),
    "supply": (supply_traces, write_supply, supply_figures, "i(vdd)"),
}


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("damage, message", [
    (truncate, "truncated"),
    (garble, "not a finite number"),
    (end_early, "but sequence"),
])
def test_damaged_file_fails(tmp_path, bench, damage, message):
    traces, write, figures, _ = BENCHES[bench]
    damage(write(tmp_path, traces()))
    with pytest.raises(MeasureError, match=message):
        figures(tmp_path, VDD)


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_vector_fails(tmp_path, bench):
    traces, write, figures, name = BENCHES[bench]
    complete = traces()
    del complete[name]
    write(tmp_path, complete)
    with pytest.raises(MeasureError, match=re.escape(f"no vector '{name}'")):
        figures(tmp_path, VDD)


@pytest.mark.parametrize("bench", ["column", "access"])
def test_missing_trim_vector_fails(tmp_path, bench):
    traces, write, figures, _ = BENCHES[bench]
    complete = traces()
    del complete["v(trim2)"]
    write(tmp_path, complete)
    with pytest.raises(MeasureError, match="trim2"):
        figures(tmp_path, VDD)


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_file_fails(tmp_path, bench):
    with pytest.raises(MeasureError, match="file not found"):
        BENCHES[bench][2](tmp_path, VDD)
