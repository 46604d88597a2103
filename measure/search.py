from dataclasses import dataclass

import numpy as np

from .errors import MeasureError


@dataclass(frozen=True)
class Threshold:
    current_ua: float
    simulations: int
    low_ua: float
    high_ua: float
    widenings: int


def _count(value, name):
    if int(value) != value or value < 0:
        raise MeasureError(f"{name} must be a whole number of at least 0, not {value!r}")
    return int(value)


def find_threshold(decide, start_ua, step_ua, tolerance_ua=0.05, max_widen=6, max_steps=30):
    """Test current at which DOUT flips, found by bracketing and bisection.

    ``decide(current_ua)`` runs one simulation and returns DOUT as a bool, and
    must rise from False to True as the current grows. Both ends of the window
    start_ua - step_ua and start_ua + step_ua are simulated first. While they
    agree, the window's half-width doubles about start_ua and only the end on
    the threshold's side is simulated again, because the old end already
    bounds the threshold on its other side. After ``max_widen`` doublings
    without a bracket the search fails, as it does when the low end reads one
    and the high end zero. Bisection then runs until the bracket is no wider
    than tolerance_ua, in at most ``max_steps`` simulations.

    Returns the middle of the final bracket and the number of simulations.
    """
    if not step_ua > 0 or not tolerance_ua > 0:
        raise MeasureError("step and tolerance must be positive")
    max_widen = _count(max_widen, "max_widen")
    max_steps = _count(max_steps, "max_steps")

    simulations = 0

    def run(current):
        nonlocal simulations
        simulations += 1
        result = decide(current)
        if not isinstance(result, (bool, np.bool_)):
            raise MeasureError(
                f"decision at {current:.4g} uA is {result!r}, not a bool")
        return bool(result)

    # first window
    half = step_ua
    low, high = start_ua - half, start_ua + half
    low_reads, high_reads = run(low), run(high)
    if low_reads and not high_reads:
        raise MeasureError(
            f"DOUT reads one at {low:.4g} uA and zero at {high:.4g} uA, "
            f"so it does not rise with the current")

    # widen until the ends differ
    widenings = 0
    while low_reads == high_reads:
        if widenings == max_widen:
            side = "one" if low_reads else "zero"
            raise MeasureError(
                f"DOUT reads {side} from {low:.4g} to {high:.4g} uA after "
                f"{widenings} widenings of the window about {start_ua:.4g} uA")
        widenings += 1
        half *= 2
        if low_reads:
            high = low
            low = start_ua - half
            low_reads = run(low)
        else:
            low = high
            high = start_ua + half
            high_reads = run(high)

    # bisect
    steps = 0
    while high - low > tolerance_ua:
        if steps == max_steps:
            raise MeasureError(
                f"bracket {low:.4g} to {high:.4g} uA is still wider than "
                f"{tolerance_ua:.4g} uA after {steps} bisection steps")
        steps += 1
        middle = 0.5 * (low + high)
        if run(middle):
            high = middle
        else:
            low = middle

    return Threshold(0.5 * (low + high), simulations, low, high, widenings)
