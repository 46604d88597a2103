import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

from . import stimulus
from .bits import logic_level
from .dac import ends_from_thresholds
from .errors import MeasureError
from .trim import CODES, ZERO_CODE
from .waveform import crossings, value_at

NS = 1e-9


# read sequence of the model and of its transistor run

def access_sequence(calibration_cycles=stimulus.CALIBRATION_CYCLES):
    """Calibration, then the nearest and farthest rows read in both states and both columns.

    Every read after the first moves DOUT, so four reads are timed. The first
    follows the last calibration decision, which the model need not share.
    """
    written = [((0, 0), 0), ((15, 0), 1), ((0, 1), 1), ((15, 1), 0)]
    operations = [stimulus.cal() for _ in range(calibration_cycles)]
    operations += [stimulus.write(row, column, bit) for (row, column), bit in written]
    operations += [stimulus.read(15, 0), stimulus.read(0, 0), stimulus.read(0, 1),
                   stimulus.read(15, 1), stimulus.read(15, 0)]
    return stimulus.Stimulus("model_access", tuple(operations))


def timed_reads(sequence):
    """Reads whose DOUT must move: a known previous bit that differs from the one read."""
    reads = [item for item in sequence.reads if item.previous is not None and item.previous != item.expected]
    if not reads:
        raise MeasureError(f"sequence {sequence.name} holds no read that moves DOUT")
    return reads


def read_label(item):
    return f"row{item.row}_col{item.column}_bit{item.expected}_cycle{item.cycle}"


def _edge_in(t, v, level, edge, start, stop, what):
    found = crossings(t, v, level, edge)
    found = found[(found >= start) & (found <= stop)]
    if not found.size:
        raise MeasureError(f"{what} has no {edge} crossing of {level:.3g} V "
                           f"between {start:.6g} and {stop:.6g} s")
    return float(found[0])


# latch

def latch_delays(t, sae, strobe_b, dout, vdd, differences_mv, cycle_s):
    """SAE-to-strobe time and {difference: strobe-to-DOUT delay}, in ns, one difference a cycle.

    DOUT must move in every cycle toward the sign of its difference (SN less SNB).
    """
    half = vdd / 2
    strobes, delays = [], {}
    for index, difference in enumerate(differences_mv):
        start, stop = index * cycle_s, (index + 1) * cycle_s
        t_sae = _edge_in(t, sae, half, "rise", start, stop, f"SAE in latch cycle {index}")
        t_strobe = _edge_in(t, strobe_b, half, "fall", t_sae, stop, f"the strobe in latch cycle {index}")
        edge = "rise" if difference > 0 else "fall"
        t_dout = _edge_in(t, dout, half, edge, t_strobe, stop, f"DOUT for {difference:+g} mV in latch cycle {index}")
        strobes.append(t_strobe - t_sae)
        delays[difference] = (t_dout - t_strobe) / NS
    return float(np.mean(strobes)) / NS, delays


@dataclass(frozen=True)
class Latch:
    t_0_ns: float
    tau_regen_ns: float
    offset_mv: float
    edge_skew_ns: float


def latch_parameters(delays_ns, v_ref_mv):
    """Regeneration law from the strobe-to-DOUT delays at two differences of each sign.

    ``delays_ns`` maps the signed difference in mV to its delay. DOUT moves
    t_0 + tau ln(v_ref / |dv + offset|) after the strobe, with a t_0 for each
    edge. Four delays fix the four unknowns: the offset is the one that gives
    both edges one tau, so the edges' skew does not pass for an offset, and
    the model takes the mean of the two t_0.
    """
    magnitudes = sorted({abs(value) for value in delays_ns})
    if len(magnitudes) != 2 or sorted(delays_ns) != [-magnitudes[1], -magnitudes[0], magnitudes[0], magnitudes[1]]:
        raise MeasureError(f"the latch needs two differences of each sign, got {sorted(delays_ns)} mV")
    small, large = magnitudes
    if not 0 < small < large < v_ref_mv:
        raise MeasureError(f"differences of {small:g} and {large:g} mV do not lie between 0 and {v_ref_mv:g} mV")
    for difference, value in delays_ns.items():
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"the delay at {difference:+g} mV is {value}, not a positive time")

    rise = delays_ns[small] - delays_ns[large]
    fall = delays_ns[-small] - delays_ns[-large]
    if not (rise > 0 and fall > 0):
        raise MeasureError(f"the latch is not slower at {small:g} mV than at {large:g} mV "
                           f"({rise * 1e3:+.1f} ps rising, {fall * 1e3:+.1f} ps falling)")

    def tau(offset, step, sign):
        return step / math.log((large + sign * offset) / (small + sign * offset))

    def mismatch(offset):
        return tau(offset, rise, 1) - tau(offset, fall, -1)

    # each side's tau falls to zero as the offset nears the small difference, so a root lies between
    bound = small * (1 - 1e-9)
    offset = brentq(mismatch, -bound, bound, xtol=1e-9)
    tau_ns = tau(offset, rise, 1)
    t_rise = delays_ns[large] - tau_ns * math.log(v_ref_mv / (large + offset))
    t_fall = delays_ns[-large] - tau_ns * math.log(v_ref_mv / (large - offset))
    return Latch((t_rise + t_fall) / 2, tau_ns, offset, t_fall - t_rise)


# sense front end

@dataclass(frozen=True)
class FrontEndRun:
    """What the model takes from the front end's run, one cycle of each name.

    ``developments`` holds (ns from SAE, mV) of the sense-node difference in
    each read's SAE window, ``bitlines_v`` BL and BLB at the strobe of the
    read of zero, and ``sense_level_v`` the sense nodes' mean at the strobe at
    code 16.
    """
    developments: dict
    bitlines_v: tuple
    sense_level_v: float


def front_end_run(t, sae, sn, snb, bl, blb, cycles, t_strobe_ns, vdd):
    """The front end's run read at each cycle's strobe instant, SAE's rise plus t_strobe.

    ``cycles`` holds (name, signed test current, cycle start in s); the read
    of zero draws a negative current from BL and the read of one a positive
    one from BLB.
    """
    half = vdd / 2
    difference = (np.asarray(sn, dtype=float) - np.asarray(snb, dtype=float)) * 1e3
    developments, bitlines, sense_level = {}, None, None
    for name, current, start in cycles:
        rise = _edge_in(t, sae, half, "rise", start, start + stimulus.CYCLE_PS * 1e-12, f"SAE in cycle {name}")
        fall = _edge_in(t, sae, half, "fall", rise, start + stimulus.CYCLE_PS * 1e-12, f"SAE in cycle {name}")
        strobe = rise + t_strobe_ns * NS
        if not strobe < fall:
            raise MeasureError(f"the strobe at {t_strobe_ns:.3f} ns after SAE comes after SAE falls in cycle {name}")
        if current:
            inside = (t >= rise) & (t <= fall)
            developments[name] = ((t[inside] - rise) / NS, difference[inside])
        if name == "read_zero":
            bitlines = (value_at(t, bl, strobe), value_at(t, blb, strobe))
        if name == f"code{ZERO_CODE}":
            sense_level = 0.5 * (value_at(t, sn, strobe) + value_at(t, snb, strobe))
    if bitlines is None or sense_level is None:
        raise MeasureError(f"the front end's run needs a read_zero and a code{ZERO_CODE} cycle")
    return FrontEndRun(developments, bitlines, sense_level)


# largest distance of the fit from the sense nodes, against the largest difference
FIT_TOLERANCE = 0.2


@dataclass(frozen=True)
class Development:
    t_settle_ns: float
    tau_ns: float
    amplitudes_mv: dict
    residual_mv: float


def development(segments):
    """Fit of dv = A (1 - exp(-(t - t_settle) / tau)) after t_settle, and 0 before it.

    ``segments`` maps a read to (t in ns from SAE, dv in mV). Each read has
    its own A, and all share t_settle and tau. The residual is the largest
    distance from the fit in any read.
    """
    names = list(segments)
    data = [(np.asarray(segments[name][0], dtype=float), np.asarray(segments[name][1], dtype=float))
            for name in names]
    if not data:
        raise MeasureError("no development to fit")
    for name, (x, y) in zip(names, data):
        if x.size < 10 or x.shape != y.shape or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise MeasureError(f"the development of {name} holds too few or unusable samples")
        if not np.all(np.diff(x) > 0):
            raise MeasureError(f"the time of the development of {name} does not increase")
    span = min(float(x[-1]) for x, _ in data)

    def curve(amplitude, settle, tau, x):
        return amplitude * (1 - np.exp(-np.clip(x - settle, 0, None) / tau))

    def residuals(p):
        return np.concatenate([curve(a, p[0], p[1], x) - y for a, (x, y) in zip(p[2:], data)])

    guess = [0.0, span / 4] + [float(y[-1]) for _, y in data]
    lower = [0.0, 1e-3] + [-np.inf] * len(data)
    upper = [span / 2, 10 * span] + [np.inf] * len(data)
    fit = least_squares(residuals, guess, bounds=(lower, upper), x_scale="jac")
    if not fit.success:
        raise MeasureError(f"the development fit did not converge ({fit.message})")
    settle, tau = float(fit.x[0]), float(fit.x[1])
    residual = float(np.max(np.abs(fit.fun)))
    largest = max(abs(a) for a in fit.x[2:])
    if not residual <= FIT_TOLERANCE * largest:
        raise MeasureError(f"the development fit leaves {residual:.3g} mV against a difference of "
                           f"{largest:.3g} mV, so the sense nodes do not develop with one time constant")
    if not tau < span:
        raise MeasureError(f"the sense nodes develop with a time constant of {tau:.3g} ns, "
                           f"longer than the {span:.3g} ns window that shows it")
    return Development(settle, tau, dict(zip(names, (float(a) for a in fit.x[2:]))), residual)


@dataclass(frozen=True)
class FrontEnd:
    t_settle_ns: float
    tau_sn_ns: float
    r_t_kohm: float
    k_dac: float
    i_offset_ua: float
    strobe_gain_kohm: float
    referred_step_ua: float


def model_strobe_gain_kohm(r_t_kohm, t_settle_ns, tau_sn_ns, t_strobe_ns):
    """Difference that the model's front end gives at its latch's strobe, in mV for each uA."""
    if not (r_t_kohm > 0 and tau_sn_ns > 0):
        raise MeasureError(f"R_t of {r_t_kohm:.4g} kOhm and tau_sn of {tau_sn_ns:.4g} ns give no front end")
    if not t_strobe_ns > t_settle_ns:
        raise MeasureError(f"the strobe at {t_strobe_ns:.4g} ns comes before the difference starts "
                           f"to develop at {t_settle_ns:.4g} ns")
    return r_t_kohm * (1 - math.exp(-(t_strobe_ns - t_settle_ns) / tau_sn_ns))


def front_end(fit, current_ua, flips_ua, dac_step_ua, t_strobe_ns, latch_offset_mv):
    """Front-end parameters from the development fit and the flip currents of the latch.

    ``fit`` holds the amplitudes of "read_zero" (-current_ua) and "read_one"
    (+current_ua), and R_t is the settled difference for each uA of a full
    read. ``flips_ua`` maps codes 0, 16 and 31 to the test current at the data
    lines that flips DOUT there, with the latch deciding.

    The drawn latch goes on integrating the sense nodes for a few hundred ps
    after its strobe, while a read's difference and the DAC's, which reach the
    sense nodes by different paths from the SAE edge, still grow, so no
    difference at the strobe instant weighs the DAC as the latch does. k_dac makes the model's step at the data lines the flip
    currents' end-point step, and I_offset puts the model's flip at code 16
    on the transistors', its latch offset referred through the model's own
    difference at the strobe.
    """
    if not current_ua > 0:
        raise MeasureError(f"the front end's test current is {current_ua} uA, not positive")
    if not dac_step_ua > 0:
        raise MeasureError(f"the DAC step is {dac_step_ua} uA, not positive")
    missing = {"read_zero", "read_one"} - set(fit.amplitudes_mv)
    if missing:
        raise MeasureError(f"the front end's run holds no {', '.join(sorted(missing))}")

    r_t = (fit.amplitudes_mv["read_one"] - fit.amplitudes_mv["read_zero"]) / (2 * current_ua)
    if not r_t > 0:
        raise MeasureError(f"a read of one leaves SN below SNB ({r_t:.4g} kOhm settled)")
    ends = ends_from_thresholds(flips_ua)
    gain = model_strobe_gain_kohm(r_t, fit.t_settle_ns, fit.tau_ns, t_strobe_ns)
    offset = -latch_offset_mv / gain - flips_ua[ZERO_CODE]
    return FrontEnd(fit.t_settle_ns, fit.tau_ns, r_t, ends.step_ua / dac_step_ua, offset, gain, ends.step_ua)


# bitcell

def cell_current_ua(values, vdd):
    """Read current of a cell holding zero on its BL side, from its operating point.

    The cell draws its current from BL, and its high side pushes a little into
    BLB through the other access device. The front end senses the difference.
    """
    for name in ("i(vbl)", "i(vblb)", "v(xcell.q)"):
        if name not in values:
            raise MeasureError(f"the cell's operating point has no {name}")
    if logic_level(values["v(xcell.q)"], vdd) != 0:
        raise MeasureError(f"the cell does not hold zero (Q at {values['v(xcell.q)']:.3f} V)")
    # a source that delivers current into its node reads negative
    drawn = -values["i(vbl)"] * 1e6
    if not drawn > 0:
        raise MeasureError(f"the cell draws {drawn:.4g} uA from BL, so it does not read")
    return drawn + values["i(vblb)"] * 1e6


# model run

# parameter of read_column_model and the figure that prints it
PARAMETERS = (
    ("I_CELL_UA", "i_cell_ua"),
    ("T_SETTLE_NS", "t_settle_ns"),
    ("TAU_SN_NS", "tau_sn_ns"),
    ("R_T_KOHM", "r_t_kohm"),
    ("K_DAC", "k_dac"),
    ("I_OFFSET_UA", "i_offset_ua"),
    ("DAC_STEP_UA", "dac_step_ua"),
    ("T_STROBE_NS", "t_strobe_ns"),
    ("T_0_NS", "t_0_ns"),
    ("TAU_REGEN_NS", "tau_regen_ns"),
    ("V_REF_MV", "v_ref_mv"),
    ("OFFSET_MV", "latch_offset_mv"),
)
PARAMETER_FILE = "model_parameters.svh"


def parameters_include(figures):
    """Text of the include file, one localparam real for each model parameter."""
    lines = []
    for name, figure in PARAMETERS:
        if figure not in figures:
            raise MeasureError(f"no value for the model parameter {name} ({figure})")
        value = float(figures[figure])
        if not math.isfinite(value):
            raise MeasureError(f"the model parameter {name} is {value}")
        lines.append(f"localparam real {name} = {value:.9g};")
    return "\n".join(lines) + "\n"


# testbench port of each stimulus signal
PORTS = {f"wl{row}": f"WL[{row}]" for row in range(stimulus.ROWS)}
PORTS.update({"clk": "CLK", "rst_n": "RST_N", "pre_b": "PRE_B", "eq_b": "EQ_B", "sel0": "SEL[0]",
              "sel1": "SEL[1]", "we": "WE", "din": "DIN", "sae": "SAE"})
BENCH_TRIM = ("trim_sel",) + tuple(f"trim{bit}" for bit in range(stimulus.TRIM_BITS))


def model_bench(sequence):
    """Icarus testbench of read_column_model and cal_fsm, every edge at its 50% point."""
    initial, changes = sequence.transitions()
    for signal in BENCH_TRIM:
        if changes[signal] or initial[signal]:
            raise MeasureError(f"sequence {sequence.name} drives {signal}, but TRIM comes from cal_fsm here")
    events = sorted((time + stimulus.EDGE_PS // 2, PORTS[signal], level)
                    for signal, edges in changes.items() if signal in PORTS for time, level in edges)

    overrides = ",\n".join(f"        .{name}({name})" for name, _ in PARAMETERS)
    lines = ["`timescale 1ns/1ps", "",
             "module model_bench;", "",
             f'`include "{PARAMETER_FILE}"', "",
             "    logic [15:0] WL;",
             "    logic [1:0] SEL;",
             "    logic [4:0] TRIM;",
             "    logic CLK, RST_N, PRE_B, EQ_B, WE, DIN, SAE, CAL_DONE, DOUT;", "",
             "    read_column_model #(", overrides, "    ) column (",
             "        .WL(WL), .PRE_B(PRE_B), .EQ_B(EQ_B), .SEL(SEL), .WE(WE), .DIN(DIN), .SAE(SAE),",
             "        .TRIM(TRIM), .CAL_DONE(CAL_DONE), .DOUT(DOUT)",
             "    );", "",
             "    cal_fsm calibration (",
             "        .CLK(CLK), .RST_N(RST_N), .DECISION(DOUT), .TRIM(TRIM), .CAL_DONE(CAL_DONE)",
             "    );", "",
             '    always @(DOUT) $display("dout %.4f %b", $realtime, DOUT);', "",
             "    initial begin"]
    lines += [f"        {port} = 1'b{initial[signal]};" for signal, port in PORTS.items()]
    now = 0
    for time, port, level in events:
        if time > now:
            lines.append(f"        #{(time - now) / 1000:.3f};")
            now = time
        lines.append(f"        {port} = 1'b{level};")
    end = sequence.cycles * stimulus.CYCLE_PS
    lines += [f"        #{(end - now) / 1000:.3f};",
              '        $display("trim %0d %b", TRIM, CAL_DONE);',
              "        $finish;",
              "    end", "",
              "endmodule", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class ModelRun:
    dout: tuple
    trim_code: int


def read_model_log(text, source="the model's log"):
    """DOUT changes as (ns, level) and the final TRIM from the testbench's output.

    Every line must be one that the testbench prints, or Icarus's $finish line.
    """
    changes, final = [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = re.fullmatch(r"dout (\d+\.\d+) ([01xz])", line)
        if match and final is None:
            changes.append((float(match.group(1)), match.group(2)))
            continue
        match = re.fullmatch(r"trim (\d+) ([01xz])", line)
        if match and final is None:
            final = (int(match.group(1)), match.group(2))
            continue
        if final is not None and re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\d+ps\)", line):
            continue
        raise MeasureError(f"{source}, line {number}: cannot read {line!r}")
    if final is None:
        raise MeasureError(f"{source} ends before the testbench's last line")
    code, done = final
    if done != "1":
        raise MeasureError(f"{source}: CAL_DONE is {done} at the end of the run, so calibration never ended")
    if not 0 <= code < CODES:
        raise MeasureError(f"{source}: TRIM is {code}, outside 0 to {CODES - 1}")
    times = [time for time, _ in changes]
    if times != sorted(times):
        raise MeasureError(f"{source}: DOUT changes are out of time order")
    return ModelRun(tuple(changes), code)


def model_access(sequence, run):
    """Access time in ns of every timed read of the model, WL 50% to its last DOUT change."""
    timed = timed_reads(sequence)
    found = {}
    for item in sequence.reads:
        start, word, sample = item.start / NS, item.word_line_50 / NS, item.sample / NS
        level = None
        for time, bit in run.dout:
            if time <= sample:
                level = bit
        if level != str(item.expected):
            raise MeasureError(f"the model read {level} where {item.expected} was expected ({read_label(item)})")
        if item not in timed:
            continue
        early = [time for time, _ in run.dout if start <= time < word]
        if early:
            raise MeasureError(f"the model's DOUT moved at {early[0]:.4f} ns, before the word line of {read_label(item)}")
        moves = [time for time, _ in run.dout if word <= time <= sample]
        if not moves:
            raise MeasureError(f"the model's DOUT does not move in {read_label(item)}")
        found[read_label(item)] = moves[-1] - word
    return found


def transistor_access(t, dout, word_lines, sequence, vdd):
    """Access time in ns of every timed read of the transistor run, WL 50% to DOUT 50%.

    ``word_lines`` maps a row to its word line at the column's pin.
    """
    half = vdd / 2
    timed = timed_reads(sequence)
    moves = np.sort(np.concatenate([crossings(t, dout, half, "rise"), crossings(t, dout, half, "fall")]))
    found = {}
    for item in sequence.reads:
        level = logic_level(value_at(t, dout, item.sample), vdd)
        if level != item.expected:
            raise MeasureError(f"the transistors read {level} where {item.expected} was expected "
                               f"({read_label(item)})")
        if item not in timed:
            continue
        if item.row not in word_lines:
            raise MeasureError(f"the transistor run holds no word line of row {item.row}")
        word = _edge_in(t, word_lines[item.row], half, "rise", item.start, item.sample,
                        f"WL{item.row} in {read_label(item)}")
        early = moves[(moves >= item.start) & (moves < word)]
        if early.size:
            raise MeasureError(f"DOUT crossed 50% at {early[0]:.6g} s, before the word line of {read_label(item)}")
        late = moves[(moves >= word) & (moves <= item.sample)]
        if not late.size:
            raise MeasureError(f"DOUT does not move in {read_label(item)}")
        found[read_label(item)] = (late[-1] - word) / NS
    return found


def access_error_pct(model_ns, transistor_ns):
    """Model's worst access time against the transistors' worst: error in percent, and both times."""
    if not model_ns or set(model_ns) != set(transistor_ns):
        raise MeasureError(f"the model timed {sorted(model_ns)} and the transistors {sorted(transistor_ns)}")
    for name, values in (("model", model_ns), ("transistor", transistor_ns)):
        for label, value in values.items():
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"the {name} access time of {label} is {value}, not a positive time")
    model, transistors = max(model_ns.values()), max(transistor_ns.values())
    return abs(model - transistors) / transistors * 100, model, transistors
