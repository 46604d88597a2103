from dataclasses import dataclass

from . import stimulus
from .benches import trim_code
from .bits import logic_level
from .errors import MeasureError
from .trim import CODES, ZERO_CODE, analyse_sweep
from .waveform import crossings, value_at, worst

SEARCH_VECTORS = ("v(dout)", "v(clk)", "v(rst_n)", "v(cal_done)") + tuple(
    f"v(trim{bit})" for bit in range(4, -1, -1))
SWEEP_VECTORS = ("v(dout)",) + tuple(f"v(trim{bit})" for bit in range(4, -1, -1))


@dataclass(frozen=True)
class Search:
    itest_ua: float
    cycles: int
    code: int


def _label(current):
    if current > 0:
        return "plus"
    if current < 0:
        return "minus"
    raise MeasureError("a calibration test current of 0 uA gives no flip point")


def _blocks(sequence, kind):
    """(test current, cycle indices) of each search or sweep of a sequence, in order."""
    blocks = []
    for index, operation in enumerate(sequence.operations):
        if operation.kind != kind:
            raise MeasureError(f"sequence {sequence.name!r} has a {operation.kind} cycle at {index}, "
                               f"not only {kind} cycles")
        if kind == "cal":
            fresh = operation.reset or not blocks
            if not fresh and operation.itest_ua != blocks[-1][0]:
                raise MeasureError(f"the test current changes within a search at cycle {index}")
        else:
            fresh = not blocks or operation.itest_ua != blocks[-1][0]
        if fresh:
            blocks.append((operation.itest_ua, []))
        blocks[-1][1].append(index)
    return blocks


def search_cycles(t, clk, reset_n, done, start, stop, vdd):
    """Rising CLK edges after RST_N is released at or after start, up to and with the one that raises CAL_DONE."""
    half = vdd / 2
    releases = crossings(t, reset_n, half, "rise")
    releases = releases[(releases >= start) & (releases <= stop)]
    if not releases.size:
        raise MeasureError(f"RST_N is not released between {start:.6g} and {stop:.6g} s")
    release = float(releases[0])
    if logic_level(value_at(t, done, release), vdd) != 0:
        raise MeasureError(f"CAL_DONE is not low when RST_N is released at {release:.6g} s")
    finished = crossings(t, done, half, "rise")
    finished = finished[(finished > release) & (finished <= stop)]
    if not finished.size:
        raise MeasureError(f"CAL_DONE does not rise between {release:.6g} and {stop:.6g} s")
    edges = crossings(t, clk, half, "rise")
    return int(((edges > release) & (edges <= finished[0])).sum())


def searches(waves, sequence, vdd):
    """Length and final code of every SAR search of a run of cal cycles."""
    found = []
    for current, cycles in _blocks(sequence, "cal"):
        start = sequence.cycle_start(cycles[0])
        stop = sequence.cycle_start(cycles[-1]) + stimulus.CYCLE_PS * 1e-12
        length = search_cycles(waves.time, waves["v(clk)"], waves["v(rst_n)"], waves["v(cal_done)"],
                               start, stop, vdd)
        sample = [item for item in sequence.comparisons if item.cycle == cycles[-1]][0].sample
        if logic_level(value_at(waves.time, waves["v(cal_done)"], sample), vdd) != 1:
            raise MeasureError(f"CAL_DONE is not high at {sample:.6g} s, the end of the search at {current:+g} uA")
        found.append(Search(current, length, trim_code(waves, sample, vdd)))
    return found


def sweep_decisions(waves, sequence, vdd):
    """DOUT at every code of each test current's sweep, by current.

    TRIM is read back at each sample, so a code that the bench failed to apply fails here.
    """
    comparisons = {item.cycle: item for item in sequence.comparisons}
    found = {}
    for current, cycles in _blocks(sequence, "sweep"):
        codes = [sequence.operations[index].trim for index in cycles]
        if codes != list(range(CODES)):
            raise MeasureError(f"the sweep at {current:+g} uA does not step through codes 0 to {CODES - 1} in order")
        if current in found:
            raise MeasureError(f"the sweep at {current:+g} uA appears twice")
        decisions = []
        for index, code in zip(cycles, codes):
            sample = comparisons[index].sample
            applied = trim_code(waves, sample, vdd)
            if applied != code:
                raise MeasureError(f"TRIM reads {applied} at {sample:.6g} s, where the sweep applies {code}")
            level = logic_level(value_at(waves.time, waves["v(dout)"], sample), vdd)
            if level is None:
                raise MeasureError(f"DOUT is undecided in the sweep at {current:+g} uA, code {code}")
            decisions.append(level)
        found[current] = tuple(decisions)
    return found


def dac_step(flips):
    """Step in uA from the flip points (by test current) of two sweeps of opposite current.

    A higher code reads more as a one and a positive current reads as a one,
    so the flip point falls as the current rises, by one code a step.
    """
    if len(flips) != 2:
        raise MeasureError(f"the DAC step needs sweeps at two test currents, got {len(flips)}")
    (high_ua, high_flip), (low_ua, low_flip) = sorted(flips.items(), reverse=True)
    for current, flip in flips.items():
        if flip in (0, CODES):
            reads = "one" if flip == 0 else "zero"
            raise MeasureError(f"every code of the sweep at {current:+g} uA reads {reads}, "
                               f"so the DAC cannot reach that test current")
    if not low_flip > high_flip:
        raise MeasureError(f"the sweep at {low_ua:+g} uA flips at code {low_flip}, not above the one at "
                           f"{high_ua:+g} uA ({high_flip}), so the DAC works against its code")
    return (high_ua - low_ua) / (low_flip - high_flip)


def calibration_figures(found_searches, decisions):
    """Figures of the SAR searches against the sweeps at the same test currents."""
    currents = sorted(search.itest_ua for search in found_searches)
    if len(currents) != 2 or len(set(currents)) != 2:
        raise MeasureError(f"two searches at different test currents are needed, got {currents}")
    if not currents[0] < 0 < currents[1]:
        raise MeasureError(f"the searches need one positive and one negative test current, got {currents}")
    if sorted(decisions) != currents:
        raise MeasureError(f"the searches run at {currents} uA but the sweeps at {sorted(decisions)} uA")

    notes, codes, flips = [], {}, {}
    cycles, errors = {}, {}
    for search in found_searches:
        label = _label(search.itest_ua)
        sweep = analyse_sweep(decisions[search.itest_ua])
        if not sweep.monotonic:
            notes.append(f"the sweep at {search.itest_ua:+g} uA is not monotonic ({sweep.flips} flips)")
        cycles[label] = search.cycles
        errors[label] = sweep.code_error(search.code)
        codes[f"sar_code_{label}"] = search.code
        flips[search.itest_ua] = sweep.flip_point

    step = dac_step(flips)
    figures = {
        "cycles": int(worst(cycles)[1]),
        "code_error_lsb": int(worst(errors)[1]),
        "sar_code_plus": codes["sar_code_plus"],
        "sar_code_minus": codes["sar_code_minus"],
        "flip_point_plus": flips[currents[1]],
        "flip_point_minus": flips[currents[0]],
        "dac_step_ua": step,
        "dac_low_ua": -ZERO_CODE * step,
        "dac_high_ua": (CODES - 1 - ZERO_CODE) * step,
    }
    return figures, notes
