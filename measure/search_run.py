"""Searches for the test current that flips DOUT, in one ngspice run without XSPICE.

A bench-side controller of B sources and a capacitor steps the test current
after each comparison, so that one transient holds every comparison of a
search, at the trim codes that the plan gives.
"""
import math
import re
import resource
from dataclasses import dataclass
from pathlib import Path

from . import stimulus
from .benches import matching
from .errors import MeasureError
from .loads import bitline_total_ff, wire_loads_ff
from .run import END_OF_RUN, ROOT, environment, ngspice, standard_cells
from .threshold import Window, measure_threshold, read_decisions
from .wrdata import read_wrdata

TEST_NODES = ("dl", "dlb")

# the two runs must find the same operating point, or their mismatch draws differ
OPERATING_POINT_NODES = ("v(xfe.vclamp)", "v(xdac.vbd)")
OPERATING_POINT_TOLERANCE_V = 1e-6

# ngspice's largest time step in the search run, which sets the cost of the
# held idle periods. At the default truncation tolerance, 200p, 1n, 5n and 20n
# gave the same decisions in every phase at tt, and 100n moved the
# first-read-after-idle threshold by 1.1 uA. With trtol=2, 20n stopped on a
# time step too small after the first idle period at ss_hot, where 5n, 8n,
# 10n and 15n ran and agreed; 10n and 20n agree at three tt samples to within
# 1/16 uA on the idle threshold and exactly on the others.
SEARCH_MAX_STEP = "10n"

# The search run's own truncation-error tolerance (ngspice's default is 7).
# At the default, two tt samples put the residual at +2.6 and -2.9 uA, where
# trtol=2 put it within 0.1 uA of zero. With trtol=2 at the project's reltol
# 1e-3, the raw offset and the residual of two tt samples were within 1/4 uA
# of a run at reltol 1e-4, which took twice the CPU time. It leaves the
# operating point, and so the check of the mismatch draw, as it is.
SEARCH_OPTIONS = "trtol=2"

# A search run that stops on a time step too small runs once more at a
# tighter reltol. In the CI run of commit a2badc7 one ss_hot sample stopped in
# a latch decision of the raw phase close to balance, at a largest step of 10n
# and of 2n alike; at reltol 3e-4 it ran through, with the same thresholds as
# a run in trapezoidal integration.
SEARCH_RETRY_OPTIONS = "trtol=2 reltol=3e-4"

# controller: its node holds the test current at 1 V for each uA
CONTROLLER_FARAD = 1e-12
CONTROLLER_LOAD_SIEMENS = 0.1   # 10 ps with the capacitor, so a load settles within its window
# a path to ground for the first Newton step of the operating point, where the
# load gate still reads zero; 1 pS moves a held 1 uA by 5e-6 uA in 5 us
CONTROLLER_LEAK_SIEMENS = 1e-12
CONTROLLER_DOUT_SLOPE_V = 0.05  # DOUT is at a rail by the update window
# update window of each comparison cycle: from the precharge edge at 5.0 ns,
# after DOUT is valid (4.0 ns at the worst corner), to the precharge release
# of the next cycle at 1.0 ns, before its word-line window and while DOUT
# still holds; both edges fall on the stimulus's own, so they add no time
# points. The gate's area is (UPDATE_FALL_PS - UPDATE_RISE_PS), with EDGE_PS edges
UPDATE_RISE_PS = stimulus.PRECHARGE_RETURN_PS
UPDATE_FALL_PS = stimulus.CYCLE_PS + stimulus.PRECHARGE_RELEASE_PS
# the first phase's start value is loaded at the operating point and until the precharge edge
FIRST_LOAD_FALL_PS = stimulus.PRECHARGE_RELEASE_PS
# test current window, as the stimulus's own test currents
WINDOW_RISE_PS = stimulus.PULSE_START_PS
WINDOW_FALL_PS = stimulus.PULSE_END_PS
EDGE_PS = stimulus.EDGE_PS

CONTROLLER_NODE = "ctl_itest"
TEST_CURRENT_VECTORS = ("@b_test_dlb[i]", "@b_test_dl[i]")

STAND_IN = ROOT / "benches" / "include" / "offset_fsm_stand_in.spice"


# search plan

@dataclass(frozen=True)
class Phase:
    """One successive approximation of the search run.

    ``centre_ua`` None continues from the level where the phase before left
    the controller, the middle of that phase's last bracket. With
    ``lead_in``, a comparison at the start value comes first, and its
    decision is not used.
    """
    name: str
    code: int
    centre_ua: object
    half_ua: float
    resolution_ua: float
    hold_cycles: int = 0
    lead_in: bool = False

    @property
    def comparisons(self):
        # the last bracket is at most the resolution; the small allowance keeps a power of two exact
        return math.ceil(math.log2(2 * self.half_ua / self.resolution_ua) - 1e-9)

    @property
    def steps_ua(self):
        """Step after each comparison; the last one moves to the middle of the final bracket."""
        return tuple(self.half_ua / 2 ** number for number in range(1, self.comparisons + 1))


@dataclass(frozen=True)
class Slot:
    """One comparison cycle of the search run; phase None for a lead-in."""
    cycle: int
    phase: object
    step_ua: float = 0.0
    load_ua: object = None


@dataclass(frozen=True)
class Plan:
    sequence: object
    slots: tuple
    phases: tuple
    first_ua: float

    def windows(self, phase):
        found = []
        for slot in self.slots:
            if slot.phase == phase:
                start = slot.cycle * stimulus.CYCLE_PS
                found.append(Window(slot.cycle, _seconds(start + WINDOW_RISE_PS + EDGE_PS),
                                    _seconds(start + WINDOW_FALL_PS), _seconds(start + stimulus.SAMPLE_PS)))
        return found


def plan(chosen, name):
    """Cycles of the search run and what the controller does after each comparison."""
    chosen = tuple(chosen)
    operations, slots = [], []

    def compare(phase_name, code_now):
        operations.append(stimulus.sweep(code_now))
        slots.append(Slot(len(operations) - 1, phase_name))

    for phase in chosen:
        if phase.centre_ua is not None and slots:
            # load the start value in the update window of the comparison before
            slots[-1] = Slot(slots[-1].cycle, slots[-1].phase, 0.0, phase.centre_ua)
        if phase.lead_in:
            compare(None, phase.code)
        for step in phase.steps_ua:
            operations += [stimulus.hold(phase.code) for _ in range(phase.hold_cycles)]
            compare(phase.name, phase.code)
            slots[-1] = Slot(slots[-1].cycle, phase.name, step)
    if chosen[0].centre_ua is None:
        raise MeasureError("the first phase of the search needs a start value")
    sequence = stimulus.Stimulus(name, tuple(operations), test_nodes=TEST_NODES)
    return Plan(sequence, tuple(slots), chosen, chosen[0].centre_ua)



# controller

def _seconds(ps):
    return ps / 1e12


def _time(ps):
    return "0" if ps == 0 else f"{ps / 1000:.3f}".rstrip("0").rstrip(".") + "n"


def _pwl(name, node, pairs):
    """A PWL voltage source from (ps, value) corners."""
    words = [f"{_time(ps)} {value:.9g}" for ps, value in pairs]
    lines = [f"{name} {node} 0 PWL("]
    for first in range(0, len(words), 6):
        lines.append("+ " + "  ".join(words[first:first + 6]))
    lines.append("+ )")
    return lines


def _gate(pulses, initial=0.0):
    """(ps, value) corners of trapezoids: each pulse is (rise start, fall start, height)."""
    pairs = [(0, initial)]
    level = initial
    for rise, fall, height in pulses:
        if rise > pairs[-1][0]:
            pairs.append((rise, level))
        pairs += [(rise + EDGE_PS, height), (fall, height), (fall + EDGE_PS, 0.0)]
        level = 0.0
    return pairs


def controller(plan_):
    """PWL and B-source lines of the test-current controller, for the search deck.

    The node ctl_itest holds the signed test current (1 V a uA) on a
    capacitor. In the update window of each comparison cycle a B source
    moves it by the cycle's step, down when DOUT reads one and up when it
    reads zero; a load window instead pulls it to the next phase's start
    value. Two B sources draw the current from DLB (positive, reads as a one)
    or DL (negative) in the word-line window of every comparison cycle.
    """
    window, steps, load_pulses = [], [], []
    starts = [(0, plan_.first_ua)]
    for slot in plan_.slots:
        base = slot.cycle * stimulus.CYCLE_PS
        window.append((base + WINDOW_RISE_PS, base + WINDOW_FALL_PS, 1.0))
        if slot.step_ua:
            steps.append((base + UPDATE_RISE_PS, base + UPDATE_FALL_PS, slot.step_ua))
        if slot.load_ua is not None:
            load_pulses.append((base + UPDATE_RISE_PS, base + UPDATE_FALL_PS, 1.0))
            # the start value changes at the cycle's start, while the load gate is low
            starts += [(base, starts[-1][1]), (base + EDGE_PS, slot.load_ua)]
    # the first start value is loaded from the operating point on
    loads = [(0, 1.0), (FIRST_LOAD_FALL_PS, 1.0), (FIRST_LOAD_FALL_PS + EDGE_PS, 0.0)] + _gate(load_pulses)[1:]

    area = _seconds(UPDATE_FALL_PS - UPDATE_RISE_PS)
    rate = CONTROLLER_FARAD / area
    half = "{vdd/2}"
    lines = ["* test-current controller: B sources and a capacitor, no event element",
             f"c_ctl {CONTROLLER_NODE} 0 {CONTROLLER_FARAD:.6g}"]
    lines += _pwl("v_ctl_window", "ctl_window", _gate(window))
    lines += _pwl("v_ctl_step", "ctl_step", _gate(steps))
    lines += _pwl("v_ctl_load", "ctl_load", loads)
    lines += _pwl("v_ctl_start", "ctl_start", starts)
    lines += [
        f"b_ctl_step 0 {CONTROLLER_NODE} I = {rate:.9g} * v(ctl_step)"
        f" * -tanh((v(dout) - {half}) / {CONTROLLER_DOUT_SLOPE_V})",
        f"b_ctl_load 0 {CONTROLLER_NODE} I = {CONTROLLER_LOAD_SIEMENS:.6g} * v(ctl_load)"
        f" * (v(ctl_start) - v({CONTROLLER_NODE})) - {CONTROLLER_LEAK_SIEMENS:.6g} * v({CONTROLLER_NODE})",
        f"b_test_dlb {TEST_NODES[1]} 0 I = 1e-6 * v(ctl_window) * max(v({CONTROLLER_NODE}), 0)",
        f"b_test_dl {TEST_NODES[0]} 0 I = 1e-6 * v(ctl_window) * max(-v({CONTROLLER_NODE}), 0)",
    ]
    return lines


# decks

def circuit(header, netlist, stimulus_file, logic):
    """Lines of both runs up to the amplifier, so that both expand the same instances in one order.

    ``logic`` is "cosim" for cal_fsm in d_cosim, or "stand_in" for a
    subcircuit of the same name and ports that holds only its six kit
    buffers, driven from plain sources.
    """
    if logic == "cosim":
        fsm = [f'.model cal_fsm_logic d_cosim simulation="ivlng" sim_args=["{ROOT}/build/logic/cal_fsm.vvp"] delay=10p',
               f".include {ROOT}/benches/include/cal_fsm_cosim.spice"]
    elif logic == "stand_in":
        fsm = [f".include {STAND_IN}"]
    else:
        raise MeasureError(f"no calibration logic {logic!r}")
    bitline = f"{bitline_total_ff():.6g}f"
    wires = wire_loads_ff()
    return [f".include {header}",
            f".include {netlist}",
            f".include {standard_cells()}",
            *fsm,
            f".include {stimulus_file}",
            f".include {ROOT}/benches/include/trim_from_logic.spice",
            "vdd vdd 0 {vdd}",
            "vddb vddb 0 {vdd}",
            "",
            "* drivers",
            "xdrv_pre_b pre_b src_pre_b vddb 0 sg13g2_buf_4",
            "xdrv_eq_b eq_b src_eq_b vddb 0 sg13g2_buf_4",
            "xdrv_sae sae src_sae vddb 0 sg13g2_buf_4",
            "xdrv_sel0 sel0 src_sel0 vddb 0 sg13g2_buf_2",
            "xdrv_sel1 sel1 src_sel1 vddb 0 sg13g2_buf_2",
            "xdrv_we we src_we vddb 0 sg13g2_buf_2",
            "xdrv_clk clk src_clk vddb 0 sg13g2_buf_1",
            "xdrv_rst_n rst_n src_rst_n vddb 0 sg13g2_buf_1",
            "xload dout_b dout vddb 0 sg13g2_inv_1",
            "",
            "* amplifier and DAC on the mux, with the bitline capacitance and the wire estimates of the column",
            "xpre0 bl0 blb0 pre_b eq_b sel0 vdd 0 precharge",
            "xpre1 bl1 blb1 pre_b eq_b sel1 vdd 0 precharge",
            f"cbl0 bl0 0 {bitline}",
            f"cblb0 blb0 0 {bitline}",
            f"cbl1 bl1 0 {bitline}",
            f"cblb1 blb1 0 {bitline}",
            "xmux bl0 blb0 bl1 blb1 dl dlb sel0 sel1 we vdd 0 column_mux",
            f"cw_dl dl 0 {wires['DL']:.6g}f",
            f"cw_dlb dlb 0 {wires['DLB']:.6g}f",
            "xfe dl dlb sn snb sae pre_b eq_b vbp vdd 0 sense_frontend",
            "xdac sn snb sae trim4 trim3 trim2 trim1 trim0 column_cal_done vdd 0 trim_dac",
            "xsa sn snb sae dout vdd 0 strongarm_latch",
            f"cw_sn sn 0 {wires['SN']:.6g}f",
            f"cw_snb snb 0 {wires['SNB']:.6g}f",
            ""]


def _control(name, vectors, tran):
    return [tran, ".control", "save " + " ".join(vectors), "run",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt " + " ".join(vectors), f"echo {END_OF_RUN}", ".endc", ".end", ""]


SEARCH_VECTORS = ("v(dout)", f"v({CONTROLLER_NODE})") + TEST_CURRENT_VECTORS + OPERATING_POINT_NODES


# nothing in the search deck samples these (cal_fsm is not there), and the
# edges of their kit buffers would only cost time points
HELD_IN_SEARCH = ("clk", "rst_n")


def search_stimulus(sequence):
    """Text of the search run's sources: the sequence's own, with CLK and RST_N held low."""
    text = sequence.spice()
    for signal in HELD_IN_SEARCH:
        text, count = re.subn(rf"(?m)^V_{signal} src_{signal} 0 (?:PWL\(\n(?:\+ .*\n)*?\+ \)|\S+)\n",
                              f"V_{signal} src_{signal} 0 0\n", text)
        if count != 1:
            raise MeasureError(f"the stimulus of {sequence.name} has {count} sources for {signal}, not one")
    return text


def search_deck(header, netlist, stimulus_file, plan_, options=SEARCH_OPTIONS, title="offset search"):
    lines = [title] + circuit(header, netlist, stimulus_file, "stand_in") + controller(plan_)
    lines.append(f".option {options}")
    return "\n".join(lines + _control("search", SEARCH_VECTORS, f".tran 200p {{stimulus_stop}} 0 {SEARCH_MAX_STEP}"))


# the sample

class Sample:
    def __init__(self):
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.runs = 0
        self.cpu_s = {}
        self.notes = []

    def simulate(self, name, sequence, deck_text, vectors, stop=None, sources=None):
        stimulus_file = self.folder / f"{name}.stimulus.spice"
        stimulus_file.write_text(sources if sources is not None else sequence.spice())
        deck = self.folder / f"{name}.sp"
        deck.write_text(deck_text(stimulus_file))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            ngspice(deck, self.folder)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            spent = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            self.cpu_s[name] = self.cpu_s.get(name, 0.0) + spent
            self.runs += 1
        waves = read_wrdata(self.folder / f"{name}.txt", required=vectors)
        if stop is None:
            return matching(waves, sequence)
        if abs(float(waves.time[-1]) - stop) > 1e-12:
            raise MeasureError(f"{waves.path} ends at {float(waves.time[-1]):.6g} s, not at {stop:.6g} s")
        return waves

    def search(self, plan_, title="offset search"):
        def run(options):
            return self.simulate("search", plan_.sequence,
                                 lambda path: search_deck(self.header, self.netlist, path, plan_, options, title),
                                 SEARCH_VECTORS, sources=search_stimulus(plan_.sequence))

        try:
            waves = run(SEARCH_OPTIONS)
        except MeasureError:
            log = self.folder / "search.log"
            if not log.is_file() or "timestep too small" not in log.read_text().lower():
                raise
            log.rename(self.folder / "search.first.log")
            self.notes.append(f"the search run stopped on a time step too small (search.first.log), "
                              f"and ran again with {SEARCH_RETRY_OPTIONS}")
            waves = run(SEARCH_RETRY_OPTIONS)
        return waves, operating_point(waves)


def operating_point(waves):
    return {name: float(waves[name][0]) for name in OPERATING_POINT_NODES}


def applied_ua(waves):
    """Signed test current that the run applied, in uA: drawn from DLB is positive."""
    return (waves[TEST_CURRENT_VECTORS[0]] - waves[TEST_CURRENT_VECTORS[1]]) * 1e6


def thresholds(plan_, waves, vdd):
    """{phase name: PhaseThreshold}, each from the run's applied currents and DOUT."""
    current = applied_ua(waves)
    level = waves[f"v({CONTROLLER_NODE})"]
    found = {}
    for phase in plan_.phases:
        decisions = read_decisions(waves.time, current, waves["v(dout)"], plan_.windows(phase.name), vdd,
                                   level_ua=level)
        if not decisions:
            raise MeasureError(f"the search run holds no comparison of phase {phase.name}")
        # a phase that continues is centred where the controller stood at its first comparison
        centre = decisions[0].current_ua if phase.centre_ua is None else phase.centre_ua
        found[phase.name] = measure_threshold(decisions, (centre - phase.half_ua, centre + phase.half_ua),
                                              phase.name, phase.resolution_ua)
    return found


def compare_operating_points(first, second):
    """Largest difference in V; fails above the tolerance, where the two runs drew different mismatch."""
    worst = 0.0
    for name in OPERATING_POINT_NODES:
        difference = abs(first[name] - second[name])
        if difference > OPERATING_POINT_TOLERANCE_V:
            raise MeasureError(
                f"{name} at t = 0 is {first[name]:.9f} V in the calibration run and {second[name]:.9f} V "
                f"in the search run, {difference * 1e6:.3f} uV apart, so the two runs did not draw "
                f"the same mismatch")
        worst = max(worst, difference)
    return worst


