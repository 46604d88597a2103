import math
import re
from dataclasses import dataclass

import numpy as np

from . import stimulus
from .dac import Transfer
from .errors import MeasureError
from .model import PARAMETER_FILE, PARAMETERS, PORTS
from .trim import CODES, ZERO_CODE

# bounds of the threshold search at every code, in uA of offset at the data lines
THRESHOLD_BOUND_UA = 40.0
THRESHOLD_STEPS = 30
# Codes whose residuals differ by less than this are equally good. The sweep's half
# steps put every other offset halfway between two codes, and the model's decision
# there moves by about 0.2% of a step with the absolute simulation time.
TIE_LSB = 0.01
OFFSET_FILE = "records_offsets.txt"
BENCH_TOP = "records_bench"

# one search from reset, and one comparison at a code that the bench drives; the idle
# cycle's clock edge is the one that raises CAL_DONE
SEARCH = stimulus.Stimulus(
    "records_search",
    (stimulus.cal(reset=True),) + (stimulus.cal(),) * (stimulus.CALIBRATION_CYCLES - 1) + (stimulus.idle(),))
COMPARISON = stimulus.Stimulus("records_comparison", (stimulus.sweep(ZERO_CODE),))


# testbench

def _timeline(sequence, skipped=()):
    """Levels at the start and (ps at the 50% point, port, level) of every later edge."""
    initial, changes = sequence.transitions()
    ports = [signal for signal in PORTS if signal not in skipped]
    levels = [(PORTS[signal], initial[signal]) for signal in ports]
    events = sorted((time + stimulus.EDGE_PS // 2, PORTS[signal], level)
                    for signal in ports for time, level in changes[signal])
    return levels, events


def _vectors(levels):
    """(port, literal) assignments of the given bit levels, whole buses where every bit is given."""
    buses = {}
    for port, level in levels:
        match = re.fullmatch(r"(\w+)\[(\d+)\]", port)
        if match:
            buses.setdefault(match.group(1), {})[int(match.group(2))] = level
    found = []
    for port, level in levels:
        match = re.fullmatch(r"(\w+)\[(\d+)\]", port)
        if not match:
            found.append((port, f"1'b{level}"))
            continue
        bits = buses[match.group(1)]
        if sorted(bits) != list(range(len(bits))):
            found.append((port, f"1'b{level}"))
        elif int(match.group(2)) == 0:
            word = "".join(str(bits[bit]) for bit in reversed(range(len(bits))))
            found.append((match.group(1), f"{len(bits)}'b{word}"))
    return found


def _task(name, sequence, skipped=(), sample=None):
    """A task that plays the sequence once; ``sample`` is a statement run at the last comparison's sample time."""
    levels, events = _timeline(sequence, skipped)
    steps = [(time, f"{port} = 1'b{level};") for time, port, level in events]
    if sample is not None:
        instant = round(sequence.comparisons[-1].sample * 1e12)
        steps = sorted(steps + [(instant, sample)], key=lambda item: item[0])
    lines = [f"    task automatic {name}();"]
    lines += [f"        {port} = {value};" for port, value in _vectors(levels)]
    now = 0
    for time, statement in steps:
        if time > now:
            lines.append(f"        #{(time - now) / 1000:.3f};")
            now = time
        lines.append(f"        {statement}")
    end = sequence.cycles * stimulus.CYCLE_PS
    lines += [f"        #{(end - now) / 1000:.3f};", "    endtask"]
    return lines


def records_bench(sweep_margin_lsb=None, offsets=False):
    """Icarus testbench of read_column_model and cal_fsm for the records.

    It prints the model DAC's current at every code, then the offset at which
    DOUT flips at every code, found by bisection with TRIM from the bench and
    CAL_DONE high. With ``sweep_margin_lsb`` it then runs one search from reset
    at every half step of the DAC from that many steps beyond the code-0 end to
    as far beyond the code-31 end, and with ``offsets`` one search at every
    offset of OFFSET_FILE.
    """
    if sweep_margin_lsb is not None and not (isinstance(sweep_margin_lsb, int) and sweep_margin_lsb >= 0):
        raise MeasureError(f"the sweep's margin is {sweep_margin_lsb!r} steps, not a whole number of at least 0")
    overrides = ",\n".join(f"        .{name}({name})" for name, _ in PARAMETERS)
    lines = ["`timescale 1ns/1ps", "",
             f"module {BENCH_TOP};", "",
             f'`include "{PARAMETER_FILE}"', "",
             "    logic [15:0] WL;",
             "    logic [1:0] SEL;",
             "    logic [4:0] TRIM, search_trim, code;",
             "    logic CLK, RST_N, PRE_B, EQ_B, WE, DIN, SAE, CAL_DONE, DOUT, search_done;",
             "    logic forced, done_level, decision, low_decision, high_decision;",
             "    real low, high, middle, offset, lsb;",
             "    real threshold [0:31];",
             "    int file, count, index;", "",
             "    // TRIM and CAL_DONE come from the bench while a threshold is searched",
             "    assign TRIM = forced ? code : search_trim;",
             "    assign CAL_DONE = forced ? done_level : search_done;", "",
             "    read_column_model #(", overrides, "    ) column (",
             "        .WL(WL), .PRE_B(PRE_B), .EQ_B(EQ_B), .SEL(SEL), .WE(WE), .DIN(DIN), .SAE(SAE),",
             "        .TRIM(TRIM), .CAL_DONE(CAL_DONE), .DOUT(DOUT)",
             "    );", "",
             "    cal_fsm calibration (",
             "        .CLK(CLK), .RST_N(RST_N), .DECISION(DOUT), .TRIM(search_trim), .CAL_DONE(search_done)",
             "    );", ""]
    lines += _task("compare", COMPARISON, skipped=("rst_n",), sample="decision = DOUT;")
    lines += [""] + _task("search", SEARCH)
    lines += ["",
              "    initial begin",
              "        CLK = 1'b0;",
              "        RST_N = 1'b0;",
              "        forced = 1'b1;",
              "        done_level = 1'b1;",
              "        code = 5'd0;", "",
              "        // dac current, which reaches the sense nodes only while SAE is high",
              "        SAE = 1'b1;",
              f"        for (int value = 0; value < {CODES}; value++) begin",
              "            code = value;",
              "            done_level = 1'b1;",
              "            #1;",
              "            offset = column.dac_current_ua;",
              "            done_level = 1'b0;",
              "            #1;",
              '            $display("dac %0d %.9f %.9f", value, offset, column.dac_current_ua);',
              "        end",
              "        SAE = 1'b0;",
              "        done_level = 1'b1;", "",
              "        // thresholds",
              f"        for (int value = 0; value < {CODES}; value++) begin",
              "            code = value;",
              f"            low = {-THRESHOLD_BOUND_UA:.1f};",
              f"            high = {THRESHOLD_BOUND_UA:.1f};",
              "            column.frontend.offset_ua = low;",
              "            compare();",
              "            low_decision = decision;",
              "            column.frontend.offset_ua = high;",
              "            compare();",
              "            high_decision = decision;",
              f"            for (int trial = 0; trial < {THRESHOLD_STEPS}; trial++) begin",
              "                middle = 0.5 * (low + high);",
              "                column.frontend.offset_ua = middle;",
              "                compare();",
              "                if (decision === 1'b1)",
              "                    high = middle;",
              "                else",
              "                    low = middle;",
              "            end",
              "            threshold[value] = 0.5 * (low + high);",
              '            $display("threshold %0d %.9f %.9f %b %b", value, low, high, low_decision, high_decision);',
              "        end",
              "        forced = 1'b0;"]
    if sweep_margin_lsb is not None:
        count = 2 * (CODES - 1 + 2 * sweep_margin_lsb)
        lines += ["",
                  "        // half steps across the DAC's reach",
                  f"        lsb = (threshold[0] - threshold[{CODES - 1}]) / {CODES - 1}.0;",
                  f"        for (index = 0; index <= {count}; index++) begin",
                  f"            offset = threshold[0] + ({sweep_margin_lsb}.0 - 0.5 * index) * lsb;",
                  "            column.frontend.offset_ua = offset;",
                  "            search();",
                  '            $display("sweep %0d %.9f %0d %b", index, offset, search_trim, search_done);',
                  "        end"]
    if offsets:
        lines += ["",
                  "        // drawn offsets",
                  f'        file = $fopen("{OFFSET_FILE}", "r");',
                  "        if (file == 0) begin",
                  f'            $display("error: cannot open {OFFSET_FILE}");',
                  "            $finish;",
                  "        end",
                  "        count = 0;",
                  '        while ($fscanf(file, "%f", offset) == 1) begin',
                  "            column.frontend.offset_ua = offset;",
                  "            search();",
                  '            $display("draw %0d %.9f %0d %b", count, offset, search_trim, search_done);',
                  "            count++;",
                  "        end",
                  "        $fclose(file);"]
    lines += ['        $display("end");',
              "        $finish;",
              "    end", "",
              "endmodule", ""]
    return "\n".join(lines)


def offsets_text(offsets_ua):
    """Text of OFFSET_FILE, one offset in uA a line."""
    values = np.asarray(offsets_ua, dtype=float)
    if values.ndim != 1 or not values.size or not np.all(np.isfinite(values)):
        raise MeasureError("the offsets for the model must be a non-empty list of finite numbers")
    return "".join(f"{value:.9f}\n" for value in values)


# the testbench's output

@dataclass(frozen=True)
class Search:
    offset_ua: float
    code: int


@dataclass(frozen=True)
class RecordsRun:
    """The model DAC's current at every code with CAL_DONE high and low, the offset at which
    DOUT flips at every code, and the searches of the sweep and of the drawn offsets."""
    dac_ua: tuple
    search_dac_ua: tuple
    thresholds_ua: tuple
    sweep: tuple
    draws: tuple


_NUMBER = r"(-?\d+\.\d+)"
_PATTERNS = {
    "dac": re.compile(rf"dac (\d+) {_NUMBER} {_NUMBER}"),
    "threshold": re.compile(rf"threshold (\d+) {_NUMBER} {_NUMBER} ([01xz]) ([01xz])"),
    "sweep": re.compile(rf"sweep (\d+) {_NUMBER} (\d+) ([01xz])"),
    "draw": re.compile(rf"draw (\d+) {_NUMBER} (\d+) ([01xz])"),
}
# bisection's width after its rounds, with room for the printed digits
_RESOLUTION_UA = 2 * THRESHOLD_BOUND_UA / 2 ** THRESHOLD_STEPS + 2e-9


def _searches(rows, kind, source):
    found = []
    for position, (index, offset, code, done) in enumerate(rows):
        if int(index) != position:
            raise MeasureError(f"{source}: {kind} search {index} is out of order (expected {position})")
        if done != "1":
            raise MeasureError(f"{source}: CAL_DONE is {done} after {kind} search {index}, so the search never ended")
        if not 0 <= int(code) < CODES:
            raise MeasureError(f"{source}: {kind} search {index} ends on code {code}, outside 0 to {CODES - 1}")
        found.append(Search(float(offset), int(code)))
    return tuple(found)


def read_records_log(text, source="the records log"):
    """Everything that records_bench prints; any other line, or a run that stops early, fails."""
    rows = {kind: [] for kind in _PATTERNS}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if ended:
            if re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\d+ps\)", line):
                continue
            raise MeasureError(f"{source}, line {number}: cannot read {line!r} after the end")
        if line == "end":
            ended = True
            continue
        for kind, pattern in _PATTERNS.items():
            match = pattern.fullmatch(line)
            if match:
                rows[kind].append(match.groups())
                break
        else:
            raise MeasureError(f"{source}, line {number}: cannot read {line!r}")
    if not ended:
        raise MeasureError(f"{source} ends before the testbench's last line")

    for kind in ("dac", "threshold"):
        codes = [int(row[0]) for row in rows[kind]]
        if codes != list(range(CODES)):
            raise MeasureError(f"{source}: the {kind} lines hold codes {codes}, not 0 to {CODES - 1} once each")

    thresholds = []
    for code, low, high, low_decision, high_decision in rows["threshold"]:
        low, high = float(low), float(high)
        if (low_decision, high_decision) != ("0", "1"):
            raise MeasureError(f"{source}: at code {code} DOUT reads {low_decision} at {-THRESHOLD_BOUND_UA:g} uA "
                               f"and {high_decision} at {THRESHOLD_BOUND_UA:g} uA of offset, so it does not flip "
                               f"between them")
        if not 0 <= high - low <= _RESOLUTION_UA:
            raise MeasureError(f"{source}: the threshold of code {code} lies between {low} and {high} uA, "
                               f"which is no bisection's result")
        thresholds.append(0.5 * (low + high))

    return RecordsRun(
        dac_ua=tuple(float(row[1]) for row in rows["dac"]),
        search_dac_ua=tuple(float(row[2]) for row in rows["dac"]),
        thresholds_ua=tuple(thresholds),
        sweep=_searches(rows["sweep"], "sweep", source),
        draws=_searches(rows["draw"], "draw", source))


# analysis

@dataclass(frozen=True)
class Thresholds:
    """The offset at the data lines that each code cancels, where DOUT flips with CAL_DONE high.

    A higher code adds more current toward a one, so it cancels a lower offset,
    and the offsets fall by one step at the data lines a code. Residual and raw
    offsets take the sign of the test current that flips DOUT, as in the
    offset bench.
    """
    offsets_ua: tuple

    def __post_init__(self):
        values = np.asarray(self.offsets_ua, dtype=float)
        if values.shape != (CODES,) or not np.all(np.isfinite(values)):
            raise MeasureError(f"the model needs a finite threshold at each of {CODES} codes")
        rises = [code for code in range(1, CODES) if not values[code] < values[code - 1]]
        if rises:
            raise MeasureError(f"the threshold does not fall from code {rises[0] - 1} to {rises[0]} "
                               f"({values[rises[0] - 1]:+.4f} to {values[rises[0]]:+.4f} uA), "
                               f"so the DAC works against its code")

    @property
    def lsb_ua(self):
        """End-point step of the DAC at the data lines."""
        return (self.offsets_ua[0] - self.offsets_ua[-1]) / (CODES - 1)

    @property
    def transfer(self):
        """The DAC's current at the data lines against code 16."""
        zero = self.offsets_ua[ZERO_CODE]
        return Transfer(tuple(zero - value for value in self.offsets_ua))

    def residual_ua(self, offset_ua, code):
        """Offset left after trim at code, as the test current that flips DOUT there."""
        return self.offsets_ua[code] - offset_ua

    def best_codes(self, offset_ua):
        residuals = np.abs(offset_ua - np.asarray(self.offsets_ua))
        return tuple(int(code) for code in np.flatnonzero(residuals <= residuals.min() + TIE_LSB * self.lsb_ua))

    def within_ends(self, offset_ua):
        """Whether the offset lies between what codes 0 and 31 cancel."""
        tolerance = TIE_LSB * self.lsb_ua
        return self.offsets_ua[-1] - tolerance <= offset_ua <= self.offsets_ua[0] + tolerance


def sweep_offsets(thresholds, margin_lsb):
    """Half steps from margin_lsb steps beyond what code 0 cancels to as far beyond code 31."""
    step = thresholds.lsb_ua
    count = 2 * (CODES - 1 + 2 * margin_lsb)
    return tuple(thresholds.offsets_ua[0] + (margin_lsb - 0.5 * index) * step for index in range(count + 1))


@dataclass(frozen=True)
class SweepRow:
    offset_ua: float
    code: int
    best_codes: tuple
    code_error_lsb: int
    residual_ua: float
    within_ends: bool


def sweep_rows(thresholds, searches, margin_lsb):
    """Every search of the sweep against the best code at its offset."""
    expected = sweep_offsets(thresholds, margin_lsb)
    if len(searches) != len(expected):
        raise MeasureError(f"the sweep holds {len(searches)} searches, not {len(expected)}")
    rows = []
    for index, (search, offset) in enumerate(zip(searches, expected)):
        if abs(search.offset_ua - offset) > 1e-6:
            raise MeasureError(f"sweep search {index} ran at {search.offset_ua:+.6f} uA, "
                               f"not at its half step {offset:+.6f} uA")
        best = thresholds.best_codes(search.offset_ua)
        error = min(abs(search.code - code) for code in best)
        rows.append(SweepRow(search.offset_ua, search.code, best, error,
                             thresholds.residual_ua(search.offset_ua, search.code),
                             thresholds.within_ends(search.offset_ua)))
    return tuple(rows)


def sweep_figures(rows, lsb_ua):
    """Worst code error over the sweep, and the worst residual within the DAC's ends and beyond them."""
    inside = [abs(row.residual_ua) for row in rows if row.within_ends]
    outside = [abs(row.residual_ua) for row in rows if not row.within_ends]
    if not inside or not outside:
        raise MeasureError("the sweep must hold offsets both within the DAC's ends and beyond them")
    if not lsb_ua > 0:
        raise MeasureError(f"the DAC's step at the data lines is {lsb_ua} uA, not positive")
    return {
        "code_error_lsb": max(row.code_error_lsb for row in rows),
        "residual_ua": max(inside),
        "residual_lsb": max(inside) / lsb_ua,
        "beyond_residual_ua": max(outside),
        "offsets": len(rows),
        "lsb_ua": lsb_ua,
    }


def draw_offsets(nominal_ua, sigma_ua, count, seed):
    """Raw offsets about the model's own, normal with the given sigma."""
    if not (math.isfinite(sigma_ua) and sigma_ua > 0):
        raise MeasureError(f"a sigma of {sigma_ua} uA draws no offsets")
    if not (isinstance(count, int) and count > 0):
        raise MeasureError(f"{count!r} draws is not a positive whole number")
    generator = np.random.default_rng(seed)
    return nominal_ua + sigma_ua * generator.standard_normal(count)


def yield_figures(thresholds, searches, offsets_ua, limits_ua):
    """Fractions in percent of the draws whose residual lies within each limit, and of those beyond the DAC's ends.

    Every search must have run at its drawn offset, in order.
    """
    offsets = np.asarray(offsets_ua, dtype=float)
    if len(searches) != offsets.size or not offsets.size:
        raise MeasureError(f"{len(searches)} searches ran for {offsets.size} drawn offsets")
    applied = np.array([search.offset_ua for search in searches])
    moved = np.flatnonzero(np.abs(applied - offsets) > 1e-6)
    if moved.size:
        raise MeasureError(f"draw {moved[0]} ran at {applied[moved[0]]:+.6f} uA, not at its drawn "
                           f"{offsets[moved[0]]:+.6f} uA")
    residuals = np.array([thresholds.residual_ua(search.offset_ua, search.code) for search in searches])
    low, high = thresholds.offsets_ua[-1], thresholds.offsets_ua[0]
    raw = thresholds.offsets_ua[ZERO_CODE] - offsets
    figures = {}
    for limit in limits_ua:
        if not limit > 0:
            raise MeasureError(f"a residual limit of {limit} uA is not positive")
        figures[f"within_{limit:g}ua_pct"] = 100 * float(np.mean(np.abs(residuals) <= limit))
    figures.update({
        "beyond_ends_pct": 100 * float(np.mean((offsets > high) | (offsets < low))),
        "worst_residual_ua": float(np.max(np.abs(residuals))),
        "raw_mean_ua": float(np.mean(raw)),
        "raw_sigma_ua": float(np.std(raw, ddof=1)) if raw.size > 1 else 0.0,
        "draws": int(offsets.size),
    })
    return figures


def dac_figures(run, thresholds):
    """The model DAC's transfer at the sense nodes and at the data lines."""
    sense = Transfer(run.dac_ua)
    search = np.asarray(run.search_dac_ua) - np.asarray(run.dac_ua)
    lines = thresholds.transfer
    return {
        "step_ua": sense.step_ua,
        "low_ua": sense.low_ua,
        "high_ua": sense.high_ua,
        "dnl_lsb": sense.dnl_lsb,
        "inl_lsb": sense.inl_lsb,
        "search_shift_lsb": float(np.mean(search)) / sense.step_ua,
        "line_step_ua": lines.step_ua,
        "line_low_ua": lines.low_ua,
        "line_high_ua": lines.high_ua,
        "line_dnl_lsb": lines.dnl_lsb,
        "line_inl_lsb": lines.inl_lsb,
        "line_gain": lines.step_ua / sense.step_ua,
    }
