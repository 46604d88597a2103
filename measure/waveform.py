import math

import numpy as np
from scipy.integrate import trapezoid

from .errors import MeasureError

EDGES = ("rise", "fall")


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and signal differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasureError("a signal needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("time or signal holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def _within(t, instant, what):
    if not math.isfinite(instant) or instant < t[0] or instant > t[-1]:
        raise MeasureError(
            f"{what} at {instant:.6g} s lies outside the simulated {t[0]:.6g} to {t[-1]:.6g} s")


def crossings(t, v, level, edge="rise"):
    """Every instant at which v crosses level on the given edge, in order.

    A rising crossing lies between samples where v goes from below the level
    to at or above it, and its time is interpolated linearly between the two.
    A signal that only touches the level from below counts as rising there.
    """
    t, v = _trace(t, v)
    if edge not in EDGES:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def crossing(t, v, level, edge="rise", after=None, nth=1):
    """Time of the nth crossing of level on the given edge at or after ``after``."""
    if int(nth) != nth or nth < 1:
        raise MeasureError(f"nth must be a whole number of at least 1, not {nth!r}")
    found = crossings(t, v, level, edge)
    if after is not None:
        found = found[found >= after]
    if len(found) < nth:
        since = "" if after is None else f" after {after:.6g} s"
        raise MeasureError(
            f"no {edge} crossing number {nth} of {level:.6g}{since} "
            f"(found {len(found)})")
    return float(found[nth - 1])


def delay(t, source, source_level, target, target_level,
          source_edge="rise", target_edge="rise", after=None):
    """Time from a crossing of source to the first crossing of target that follows it."""
    start = crossing(t, source, source_level, source_edge, after=after)
    stop = crossing(t, target, target_level, target_edge, after=start)
    return stop - start


def value_at(t, v, instant):
    """Signal at an instant, interpolated linearly between samples."""
    t, v = _trace(t, v)
    _within(t, instant, "instant")
    return float(np.interp(instant, t, v))


def difference_at(t, first, second, instant):
    """first minus second at an instant."""
    return value_at(t, first, instant) - value_at(t, second, instant)


def average(t, v, start, stop):
    """Mean of v from start to stop by the trapezoidal rule.

    The window ends are interpolated, so they need not fall on samples. For a
    supply current read through a voltage source the mean is negative while
    the source delivers current, so flip its sign before judging it.
    """
    t, v = _trace(t, v)
    if not stop > start:
        raise MeasureError(f"averaging window {start:.6g} to {stop:.6g} s is empty")
    _within(t, start, "window start")
    _within(t, stop, "window end")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(trapezoid(values, times) / (stop - start))


def worst(figures, magnitude=False):
    """Name and value of the largest of several named figures.

    ``figures`` is a mapping or a sequence of (name, value) pairs. With
    ``magnitude`` the comparison uses absolute values, and the value returned
    keeps its sign. Of equal values the first one wins.
    """
    pairs = list(figures.items()) if hasattr(figures, "items") else list(figures)
    if not pairs:
        raise MeasureError("no figures to choose the worst from")

    chosen = None
    for name, value in pairs:
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"figure {name!r} is not a finite number ({value})")
        size = abs(value) if magnitude else value
        if chosen is None or size > chosen[2]:
            chosen = (name, value, size)
    return chosen[0], chosen[1]
