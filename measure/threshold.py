"""Thresholds of a successive-approximation search, measured from the decisions of one run.

A search run applies a test current in each comparison cycle and reads DOUT
after it. The threshold of a phase is found from what the run applied and
read, never from the state of the controller that chose the currents: it is
the middle of the tightest bracket between the largest current that read
zero and the smallest current that read one.
"""
import math
from dataclasses import dataclass

import numpy as np

from .bits import logic_level
from .errors import MeasureError
from .waveform import value_at

# a bracket may come out this much wider than the search's resolution, from
# the integration error of the controller's steps
WIDTH_SLACK = 0.1


@dataclass(frozen=True)
class Decision:
    """One comparison: the signed test current applied (uA) and DOUT read after it (0 or 1)."""
    current_ua: float
    reads: int


@dataclass(frozen=True)
class PhaseThreshold:
    """Threshold of one phase.

    ``bound`` is None for a bracketed threshold. When every decision read one,
    the threshold lies below every current tried, ``bound`` is "below" and
    ``current_ua`` is the window's low edge; when every decision read zero,
    ``bound`` is "above" and ``current_ua`` is the window's high edge.
    """
    phase: str
    current_ua: float
    low_ua: object
    high_ua: object
    bound: object
    decisions: int
    window: tuple

    @property
    def width_ua(self):
        if self.bound is not None:
            return math.inf
        return self.high_ua - self.low_ua

    def note(self):
        """A sentence for a 'note:' line when the figure is only a bound, else None."""
        if self.bound is None:
            return None
        side, read, edge = (("below", "one", self.window[0]) if self.bound == "below"
                            else ("above", "zero", self.window[1]))
        return (f"{self.phase}: all {self.decisions} comparisons read {read}, so the threshold lies "
                f"{side} the window {self.window[0]:+.4f} to {self.window[1]:+.4f} uA; the figure "
                f"{edge:+.4f} uA is its window edge, a bound")


def _decision(item, index):
    if isinstance(item, Decision):
        item = (item.current_ua, item.reads)
    try:
        current, reads = item
    except (TypeError, ValueError):
        raise MeasureError(f"decision {index} is {item!r}, not a (current, DOUT) pair") from None
    if isinstance(reads, (bool, np.bool_)):
        reads = int(reads)
    if isinstance(current, (bool, np.bool_)) or not isinstance(current, (int, float, np.number)):
        raise MeasureError(f"decision {index} has current {current!r}, not a number")
    if not math.isfinite(current):
        raise MeasureError(f"decision {index} has current {current!r}, not a finite number")
    if not isinstance(reads, (int, np.integer)) or reads not in (0, 1):
        raise MeasureError(f"decision {index} read {reads!r}, not 0 or 1")
    return Decision(float(current), int(reads))


def measure_threshold(decisions, window, phase="phase", resolution_ua=None):
    """Threshold of one phase from its (current in uA, DOUT) decisions.

    ``window`` is (low, high), the currents that the phase's search could
    reach, used for the bound when every decision reads alike. A phase in
    which a current that read one lies at or below one that read zero is not
    consistent and fails. With ``resolution_ua``, a bracket wider than the
    search's resolution fails too, because then the search did not run as
    planned (a step of the wrong size, or decisions that moved), and so does a
    phase whose decisions all read alike but whose nearest current to the
    window's edge lies more than the resolution from it.
    """
    try:
        items = list(decisions)
    except TypeError:
        raise MeasureError(f"{phase}: the decisions {decisions!r} are not a list") from None
    if not items:
        raise MeasureError(f"{phase}: no decisions to measure")
    found = [_decision(item, index) for index, item in enumerate(items)]

    try:
        low_edge, high_edge = (float(value) for value in window)
    except (TypeError, ValueError):
        raise MeasureError(f"{phase}: window {window!r} is not a pair of currents") from None
    if not (math.isfinite(low_edge) and math.isfinite(high_edge)) or not low_edge < high_edge:
        raise MeasureError(f"{phase}: window {window!r} does not run from low to high")

    zeros = [item.current_ua for item in found if item.reads == 0]
    ones = [item.current_ua for item in found if item.reads == 1]
    if zeros and ones and min(ones) <= max(zeros):
        raise MeasureError(
            f"{phase}: the decisions are not consistent: {min(ones):+.4f} uA read one but "
            f"{max(zeros):+.4f} uA read zero, so DOUT does not rise with the current")

    if not zeros or not ones:
        # every decision alike: a search that ran as planned ends one resolution step from the edge
        if zeros:
            result = PhaseThreshold(phase, high_edge, max(zeros), None, "above", len(found), (low_edge, high_edge))
            gap, edge = high_edge - max(zeros), "high"
        else:
            result = PhaseThreshold(phase, low_edge, None, min(ones), "below", len(found), (low_edge, high_edge))
            gap, edge = min(ones) - low_edge, "low"
        if resolution_ua is not None and gap > resolution_ua * (1 + WIDTH_SLACK):
            raise MeasureError(
                f"{phase}: all {len(found)} comparisons read alike, but the search did not reach the window's "
                f"{edge} edge ({gap:.4f} uA short of it), so it did not run as planned")
        return result

    low, high = max(zeros), min(ones)
    result = PhaseThreshold(phase, 0.5 * (low + high), low, high, None, len(found), (low_edge, high_edge))
    if resolution_ua is not None and result.width_ua > resolution_ua * (1 + WIDTH_SLACK):
        raise MeasureError(
            f"{phase}: the tightest bracket {low:+.4f} to {high:+.4f} uA is {result.width_ua:.4f} uA wide, "
            f"wider than the search's {resolution_ua:.4f} uA, so the search did not run as planned")
    return result


@dataclass(frozen=True)
class Window:
    """Where one comparison applies its current and where DOUT is read, in seconds."""
    cycle: int
    start: float
    end: float
    sample: float


# the current must stand still across its window to within this, in uA
STEADY_UA = 1e-3


def read_decisions(time, current_ua, dout, windows, vdd, level_ua=None):
    """Decisions of a run: the current applied in each window and DOUT at its sample time.

    ``current_ua`` is the signed test current that the run applied (uA), read
    in the middle of each window. ``level_ua``, when given, is the
    controller's held level (uA), which must not move from the start of a
    window to its end, or the comparison saw a current that was not one value.
    """
    found = []
    for window in windows:
        middle = 0.5 * (window.start + window.end)
        applied = value_at(time, current_ua, middle)
        if level_ua is not None:
            first = value_at(time, level_ua, window.start)
            last = value_at(time, level_ua, window.end)
            if abs(last - first) > STEADY_UA:
                raise MeasureError(
                    f"the test current of cycle {window.cycle} moved from {first:+.4f} to {last:+.4f} uA "
                    f"within its window")
            if abs(applied - first) > STEADY_UA:
                raise MeasureError(
                    f"cycle {window.cycle} applied {applied:+.4f} uA, but the controller held {first:+.4f} uA")
        level = value_at(time, dout, window.sample)
        reads = logic_level(level, vdd)
        if reads is None:
            raise MeasureError(
                f"DOUT is undecided ({level:.3f} V) at {window.sample:.6g} s in cycle {window.cycle}, "
                f"at {applied:+.4f} uA")
        found.append(Decision(applied, reads))
    return found
