import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError

CODES = 32
ZERO_CODE = 16
STEP_UA = 0.5


def code_current_ua(code):
    """Differential trim current of a code, offset binary with 16 as zero."""
    if int(code) != code or not 0 <= code < CODES:
        raise MeasureError(f"trim code {code!r} is not in 0 to {CODES - 1}")
    return (int(code) - ZERO_CODE) * STEP_UA


@dataclass(frozen=True)
class Sweep:
    decisions: tuple
    flip_point: int
    best_codes: tuple
    monotonic: bool
    flips: int

    def code_error(self, code):
        """Distance in LSB from code to the nearer best code."""
        code_current_ua(code)
        return min(abs(int(code) - best) for best in self.best_codes)


def analyse_sweep(decisions):
    """Best trim codes from DOUT at every code 0 to 31.

    A higher code reads more as a one, so a monotonic sweep is a run of zeros
    followed by ones. Its flip point k is the number of codes that read zero,
    and the best codes are k - 1 and k, the last zero and the first one (only
    code 0 when every code reads one, only code 31 when none does).

    For the flip point of any sweep, a zero is assumed below code 0 and a one
    above code 31, and every boundary where a zero is followed by a one is a
    candidate. The flip point is the median of those boundaries, rounded down
    when it falls halfway between two codes. A monotonic sweep has exactly one
    boundary, so the rule agrees with the count of zeros. A sweep that is not
    monotonic (some one followed by a zero) is flagged, and ``flips`` counts
    the neighbouring codes that read differently.
    """
    decisions = tuple(decisions)
    if len(decisions) != CODES:
        raise MeasureError(f"a sweep needs {CODES} decisions, got {len(decisions)}")
    for code, bit in enumerate(decisions):
        if bit not in (0, 1):
            raise MeasureError(f"decision at code {code} is {bit!r}, not 0 or 1")
    decisions = tuple(int(bit) for bit in decisions)

    padded = (0,) + decisions + (1,)
    boundaries = [code for code in range(CODES + 1)
                  if padded[code] == 0 and padded[code + 1] == 1]
    flip_point = math.floor(float(np.median(boundaries)))

    best = (max(flip_point - 1, 0), min(flip_point, CODES - 1))
    best_codes = tuple(sorted(set(best)))

    flips = sum(1 for low, high in zip(decisions, decisions[1:]) if low != high)
    monotonic = all(low <= high for low, high in zip(decisions, decisions[1:]))
    return Sweep(decisions, flip_point, best_codes, monotonic, flips)


def code_error(sar_code, decisions):
    """LSB from the SAR's code to the nearer best code of an exhaustive sweep."""
    return analyse_sweep(decisions).code_error(sar_code)
