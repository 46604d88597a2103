from dataclasses import dataclass, field

import numpy as np

from .errors import MeasureError

ROWS = 16
COLUMNS = 2
TRIM_BITS = 5

# bench timing in whole picoseconds, so that edges land exactly
CYCLE_PS = 10_000
EDGE_PS = 50
CLOCK_FALL_PS = 5_000
RESET_RELEASE_PS = 7_000
PRECHARGE_RELEASE_PS = 1_000
PRECHARGE_RETURN_PS = 5_000
PULSE_START_PS = 1_500
PULSE_END_PS = 4_500
SAMPLE_PS = 9_500

SIGNALS = (
    ("clk", "rst_n")
    + tuple(f"wl{row}" for row in range(ROWS))
    + ("pre_b", "eq_b", "sel0", "sel1", "we", "din", "sae", "trim_sel")
    + tuple(f"trim{bit}" for bit in reversed(range(TRIM_BITS)))
)

KINDS = ("cal", "sweep", "read", "write", "idle", "hold")

# calibration test currents, drawn from DLB (reads as a one) and then from DL
CALIBRATION_TEST_UA = (5.0, -5.0)
CALIBRATION_CYCLES = 6

# long enough for every node of the amplifier to leave the history of the last strobe
IDLE_HOLD_CYCLES = 100
GENERATOR = "scripts/make_stimulus.py"


def _seconds(ps):
    return ps / 1e12


def _edge_middle(ps):
    return _seconds(ps + EDGE_PS // 2)


@dataclass(frozen=True)
class Operation:
    kind: str
    row: int = None
    column: int = None
    bit: int = None
    trim: int = None
    reset: bool = False
    itest_ua: float = 0.0

    def __post_init__(self):
        if self.kind not in KINDS:
            raise MeasureError(f"unknown operation {self.kind!r}")
        if self.kind in ("read", "write") and self.row not in range(ROWS):
            raise MeasureError(f"row {self.row!r} is not in 0 to {ROWS - 1}")
        if self.kind not in ("idle", "hold") and self.column not in range(COLUMNS):
            raise MeasureError(f"column {self.column!r} is not 0 or 1")
        if self.kind == "write" and self.bit not in (0, 1):
            raise MeasureError(f"write data {self.bit!r} is not 0 or 1")
        if self.trim is not None and self.trim not in range(2 ** TRIM_BITS):
            raise MeasureError(f"trim code {self.trim!r} is not in 0 to 31")
        if self.kind == "sweep" and self.trim is None:
            raise MeasureError("a sweep cycle needs a trim code")
        if self.itest_ua and self.kind not in ("cal", "sweep"):
            raise MeasureError("only a comparison cycle takes a test current")


def cal(reset=False, itest_ua=0.0):
    return Operation("cal", column=0, reset=reset, itest_ua=itest_ua)


def sweep(code, itest_ua=0.0):
    return Operation("sweep", column=0, trim=code, itest_ua=itest_ua)


def read(row, column, trim=None):
    return Operation("read", row=row, column=column, trim=trim)


def write(row, column, bit, trim=None):
    return Operation("write", row=row, column=column, bit=bit, trim=trim)


def idle(trim=None):
    return Operation("idle", trim=trim)


def hold(trim=None):
    """An idle cycle with the clock stopped, so that it adds no edge to the run."""
    return Operation("hold", trim=trim)


@dataclass(frozen=True)
class Read:
    """One read cycle with the bit that the sequence left in its cell.

    ``previous`` is the DOUT that the read follows, or None where a
    calibration decision set it. DOUT only crosses 50% when it differs from
    ``expected``.
    """
    cycle: int
    row: int
    column: int
    expected: int
    previous: object
    start: float
    word_line_50: float
    sae_rise_50: float
    sae_fall_50: float
    sample: float


@dataclass(frozen=True)
class Comparison:
    """One calibration or sweep cycle, with no word line. ``code`` is None when the logic drives TRIM."""
    cycle: int
    code: object
    start: float
    sae_rise_50: float
    sae_fall_50: float
    sample: float


def _cycle_levels(operation, index):
    """(offset in ps, signal, level) assignments of one cycle."""
    kind = operation.kind
    levels = [] if kind == "hold" else [(0, "clk", 1), (CLOCK_FALL_PS, "clk", 0)]
    if index == 0 or operation.reset:
        levels += [(0, "rst_n", 0), (RESET_RELEASE_PS, "rst_n", 1)]

    if kind not in ("idle", "hold"):
        for signal in ("pre_b", "eq_b"):
            levels += [(PRECHARGE_RELEASE_PS, signal, 1), (PRECHARGE_RETURN_PS, signal, 0)]

    column = operation.column if kind not in ("idle", "hold") else None
    for number in range(COLUMNS):
        levels.append((0, f"sel{number}", int(column == number)))

    if kind == "write":
        levels.append((0, "din", operation.bit))

    pulsed = []
    if kind in ("read", "write"):
        pulsed.append(f"wl{operation.row}")
    if kind in ("read", "cal", "sweep"):
        pulsed.append("sae")
    if kind == "write":
        pulsed.append("we")
    for signal in pulsed:
        levels += [(PULSE_START_PS, signal, 1), (PULSE_END_PS, signal, 0)]

    levels.append((0, "trim_sel", int(operation.trim is not None)))
    if operation.trim is not None:
        for bit in range(TRIM_BITS):
            levels.append((0, f"trim{bit}", (operation.trim >> bit) & 1))
    return levels


@dataclass(frozen=True)
class Stimulus:
    """Bench control waveforms of one sequence, one operation per 10 ns cycle."""
    name: str
    operations: tuple
    initial_cells: dict = field(default_factory=dict)
    windows: dict = field(default_factory=dict)
    test_nodes: tuple = ("xdut.dl", "xdut.dlb")

    def __post_init__(self):
        if not self.operations:
            raise MeasureError(f"sequence {self.name!r} has no cycles")

    @property
    def cycles(self):
        return len(self.operations)

    @property
    def stop_time(self):
        return _seconds(self.cycles * CYCLE_PS)

    def cycle_start(self, index):
        if not 0 <= index < self.cycles:
            raise MeasureError(f"cycle {index} is not in sequence {self.name!r}")
        return _seconds(index * CYCLE_PS)

    # timing of reads and comparisons

    @property
    def reads(self):
        cells = dict(self.initial_cells)
        dout = None
        found = []
        for index, operation in enumerate(self.operations):
            start = index * CYCLE_PS
            if operation.kind == "write":
                cells[(operation.row, operation.column)] = operation.bit
            elif operation.kind in ("cal", "sweep"):
                dout = None
            elif operation.kind == "read":
                key = (operation.row, operation.column)
                if key not in cells:
                    raise MeasureError(
                        f"sequence {self.name!r} reads cell {key} in cycle {index} "
                        f"before anything sets it")
                found.append(Read(
                    cycle=index, row=operation.row, column=operation.column,
                    expected=cells[key], previous=dout, start=_seconds(start),
                    word_line_50=_edge_middle(start + PULSE_START_PS),
                    sae_rise_50=_edge_middle(start + PULSE_START_PS),
                    sae_fall_50=_edge_middle(start + PULSE_END_PS),
                    sample=_seconds(start + SAMPLE_PS)))
                dout = cells[key]
        return tuple(found)

    @property
    def comparisons(self):
        found = []
        for index, operation in enumerate(self.operations):
            if operation.kind in ("cal", "sweep"):
                start = index * CYCLE_PS
                code = operation.trim if operation.kind == "sweep" else None
                found.append(Comparison(
                    cycle=index, code=code, start=_seconds(start),
                    sae_rise_50=_edge_middle(start + PULSE_START_PS),
                    sae_fall_50=_edge_middle(start + PULSE_END_PS),
                    sample=_seconds(start + SAMPLE_PS)))
        return tuple(found)

    @property
    def sae_windows(self):
        """(cycle, SAE rise at 50%, SAE fall at 50%) for every cycle that senses."""
        windows = [(item.cycle, item.sae_rise_50, item.sae_fall_50)
                   for item in self.reads + self.comparisons]
        return tuple(sorted(windows))

    @property
    def calibration_cycles(self):
        return tuple(index for index, operation in enumerate(self.operations)
                     if operation.kind == "cal")

    @property
    def sweep_codes(self):
        """Trim code of every sweep cycle, by cycle index."""
        return {index: operation.trim for index, operation in enumerate(self.operations)
                if operation.kind == "sweep"}

    # waveforms

    def transitions(self):
        """Initial level and (start in ps, level) changes of every signal, levels 0 or 1."""
        initial = {signal: 0 for signal in SIGNALS}
        changes = {signal: [] for signal in SIGNALS}
        current = dict(initial)

        for index, operation in enumerate(self.operations):
            base = index * CYCLE_PS
            for offset, signal, level in sorted(_cycle_levels(operation, index)):
                time = base + offset
                if current[signal] == level:
                    continue
                # levels set at time zero apply from the start, except the
                # clock, whose first rising edge is part of the sequence
                if time == 0 and signal != "clk":
                    initial[signal] = level
                else:
                    changes[signal].append((time, level))
                current[signal] = level

        for signal, edges in changes.items():
            for (first, _), (second, _) in zip(edges, edges[1:]):
                if second - first < EDGE_PS:
                    raise MeasureError(f"{signal} changes again before its edge ends at {first} ps")
        return initial, changes

    def points(self, signal):
        """PWL breakpoints of one signal as (seconds, fraction of vdd)."""
        if signal not in SIGNALS:
            raise MeasureError(f"no signal {signal!r} in the stimulus")
        initial, changes = self.transitions()
        return [(_seconds(time), float(level))
                for time, level in _breakpoints(initial[signal], changes[signal])]

    def level(self, signal, time):
        """Source level at an instant as a fraction of vdd."""
        times, values = zip(*self.points(signal))
        if not 0 <= time <= self.stop_time:
            raise MeasureError(f"{time:.6g} s is outside the sequence")
        return float(np.interp(time, times, values))

    def spice(self):
        """Text of the include file: one PWL source per signal and the stop time."""
        initial, changes = self.transitions()
        lines = [
            f"* generated by {GENERATOR} ({self.name}); do not edit, run the script instead",
            f".param stimulus_stop = {_format_time(self.cycles * CYCLE_PS)}",
        ]
        for signal in SIGNALS:
            source = f"V_{signal} src_{signal} 0"
            if not changes[signal]:
                lines.append(f"{source} {_format_level(initial[signal])}")
                continue

            pairs = _breakpoints(initial[signal], changes[signal])
            words = [f"{_format_time(time)} {_format_level(level)}" for time, level in pairs]
            lines.append(f"{source} PWL(")
            for first in range(0, len(words), 6):
                lines.append("+ " + "  ".join(words[first:first + 6]))
            lines.append("+ )")
        lines += self._test_current_sources()
        return "\n".join(lines) + "\n"

    def test_currents(self):
        """(start in ps, current in uA) changes of the signed test current, 0 uA at first.

        The current flows in the word-line window of its cycle, with the SAE edges.
        """
        changes = []
        for index, operation in enumerate(self.operations):
            if operation.itest_ua:
                base = index * CYCLE_PS
                changes += [(base + PULSE_START_PS, operation.itest_ua), (base + PULSE_END_PS, 0.0)]
        return changes

    def _test_current_sources(self):
        changes = self.test_currents()
        if not changes:
            return []
        lines = []
        # a positive current is drawn from DLB and reads as a one, a negative one from DL
        for node, sign in zip(self.test_nodes, (-1.0, 1.0)):
            drawn, level = [], 0.0
            for time, value in changes:
                value = max(sign * value, 0.0) + 0.0
                if value != level:
                    drawn.append((time, value))
                    level = value
            if not drawn:
                continue
            pairs = _breakpoints(0.0, drawn)
            words = [f"{_format_time(time)} {value:.6g}u" for time, value in pairs]
            lines.append(f"I_test_{node.split('.')[-1]} {node} 0 PWL(")
            for first in range(0, len(words), 6):
                lines.append("+ " + "  ".join(words[first:first + 6]))
            lines.append("+ )")
        return lines


def _breakpoints(initial, changes):
    """(ps, level) corners of a signal whose edges start at the change times."""
    level = initial
    pairs = [(0, level)]
    for time, new in changes:
        if time > 0:
            pairs.append((time, level))
        pairs.append((time + EDGE_PS, new))
        level = new
    return pairs


def _format_time(ps):
    if ps == 0:
        return "0"
    return f"{ps / 1000:.3f}".rstrip("0").rstrip(".") + "n"


def _format_level(level):
    return "{vdd}" if level else "0"


# sequences

def checkerboard(row, column):
    return (row + column) % 2


def _cells():
    return [(row, column) for row in range(ROWS) for column in range(COLUMNS)]


def _chain(first_row):
    """Cells of one row parity in an order that alternates column and state."""
    cells = []
    for row in range(first_row, ROWS, 2):
        order = (0, 1) if first_row == 0 else (1, 0)
        cells += [(row, column) for column in order]
    return cells


def column_sequence(calibration_cycles=CALIBRATION_CYCLES, hold_cycles=IDLE_HOLD_CYCLES):
    """Calibration, an idle period, then every cell written and read once in a checkerboard.

    Each read expects the opposite of the one before it, so DOUT must move,
    and nearly every read follows a write of the opposite state in the other
    column. The cells of even rows and of odd rows each form such a chain.
    """
    def put(cell):
        return write(*cell, checkerboard(*cell))

    even, odd = _chain(0), _chain(1)
    operations = [cal() for _ in range(calibration_cycles)]

    # DOUT is set to zero before the idle period, so the first read after it must move DOUT
    operations += [put(even[0]), put(even[1]), read(*even[0])]
    operations += [hold() for _ in range(hold_cycles)]
    operations += [read(*even[1])]

    operations += [put(even[2])]
    for index in range(3, len(even)):
        operations += [put(even[index]), read(*even[index - 1])]
    operations += [put(even[-2]), read(*even[-1])]

    operations += [put(odd[0])]
    for index in range(1, len(odd)):
        operations += [put(odd[index]), read(*odd[index - 1])]
    operations += [put(odd[-2]), read(*odd[-1])]

    # the first cell again, now after a read of the opposite state
    operations += [put(even[1]), read(*even[0])]
    return Stimulus("column", tuple(operations))


def access_sequence(calibration_cycles=CALIBRATION_CYCLES):
    # nearest and farthest rows, both states, both columns; every read but
    # the first moves DOUT, so each gives an access time
    first = [((0, 0), 0), ((15, 0), 1), ((0, 1), 1), ((15, 1), 0)]
    operations = [cal() for _ in range(calibration_cycles)]
    operations += [write(row, column, bit) for (row, column), bit in first]
    operations += [read(15, 0), read(0, 0), read(0, 1), read(15, 1)]
    operations += [write(row, column, 1 - bit) for (row, column), bit in first]
    operations += [read(0, 0), read(15, 0), read(15, 1), read(0, 1)]
    operations += [write(15, 0, 1), read(15, 0)]
    return Stimulus("access", tuple(operations))


def calibration_sequence(calibration_cycles=CALIBRATION_CYCLES + 1):
    """One SAR search from reset for each calibration test current.

    The code is final at the rising CLK edge after the last decision, so a
    search that the next reset follows needs one cycle more than the column's
    calibration to carry that edge.
    """
    operations = []
    for current in CALIBRATION_TEST_UA:
        operations += [cal(reset=True, itest_ua=current)]
        operations += [cal(itest_ua=current) for _ in range(calibration_cycles - 1)]
    return Stimulus("calibration", tuple(operations))


def sweep_sequence():
    """Every trim code from the bench, once for each calibration test current."""
    operations = [sweep(code, itest_ua=current)
                  for current in CALIBRATION_TEST_UA for code in range(2 ** TRIM_BITS)]
    return Stimulus("sweep", tuple(operations))


def supply_sequence(calibration_cycles=CALIBRATION_CYCLES, reads=12, averaged=10):
    if not 0 < averaged <= reads:
        raise MeasureError(f"cannot average {averaged} of {reads} reads")
    operations = [cal() for _ in range(calibration_cycles)]
    operations += [write(0, 0, 1), write(1, 0, 0)]
    operations += [read(number % 2, 0) for number in range(reads)]

    first = len(operations) - averaged
    window = (_seconds(first * CYCLE_PS), _seconds(len(operations) * CYCLE_PS))
    return Stimulus("supply", tuple(operations), windows={"average": window})


def weak_cell_sequence(row, bit, trim, column=0):
    """One cycle of settling, a read of the complement, then the read of the weak cell.

    The bench sets the state of every cell, with the weak cell holding ``bit``
    and every other cell its complement, and holds TRIM at ``trim``.
    """
    if bit not in (0, 1):
        raise MeasureError(f"cell state {bit!r} is not 0 or 1")
    other = (row + ROWS // 2) % ROWS
    operations = (hold(trim), read(other, column, trim), read(row, column, trim))
    name = f"weak_cell_row{row}" + (f"_column{column}" if column else "")
    return Stimulus(name, operations,
                    initial_cells={(row, column): bit, (other, column): 1 - bit})


SEQUENCES = {
    "column": column_sequence,
    "access": access_sequence,
    "calibration": calibration_sequence,
    "sweep": sweep_sequence,
    "supply": supply_sequence,
    "weak_cell": weak_cell_sequence,
}


def build(name, **arguments):
    """Stimulus of a named sequence, rebuilt from its arguments every time."""
    if name not in SEQUENCES:
        raise MeasureError(f"no sequence {name!r} (there are {', '.join(SEQUENCES)})")
    return SEQUENCES[name](**arguments)


def default_set():
    """Every stimulus that the benches include."""
    return [build(name) for name in ("column", "access", "supply")]
