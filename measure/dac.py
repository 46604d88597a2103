from dataclasses import dataclass

import numpy as np

from .errors import MeasureError
from .trim import CODES, ZERO_CODE


@dataclass(frozen=True)
class Transfer:
    """Differential current of every code, SN less SNB, in uA."""
    currents_ua: tuple

    def __post_init__(self):
        if len(self.currents_ua) != CODES:
            raise MeasureError(f"a DAC transfer needs {CODES} codes, got {len(self.currents_ua)}")
        if not np.all(np.isfinite(self.currents_ua)):
            raise MeasureError("a DAC transfer holds a current that is not a number")

    @property
    def step_ua(self):
        """End-point step, so that a gain error shows and an offset does not."""
        return (self.currents_ua[-1] - self.currents_ua[0]) / (CODES - 1)

    @property
    def low_ua(self):
        return self.currents_ua[0] - self.currents_ua[ZERO_CODE]

    @property
    def high_ua(self):
        return self.currents_ua[-1] - self.currents_ua[ZERO_CODE]

    def _checked_step(self):
        step = self.step_ua
        if step <= 0:
            raise MeasureError(f"the DAC's current falls from code 0 to code {CODES - 1} "
                               f"({self.currents_ua[0]:+.4g} to {self.currents_ua[-1]:+.4g} uA)")
        return step

    @property
    def dnl_lsb(self):
        """Largest step error against the end-point step, in steps."""
        step = self._checked_step()
        return float(np.max(np.abs(np.diff(self.currents_ua) / step - 1)))

    @property
    def inl_lsb(self):
        """Largest distance from the line through both ends, in steps."""
        step = self._checked_step()
        line = self.currents_ua[0] + step * np.arange(CODES)
        return float(np.max(np.abs((np.asarray(self.currents_ua) - line) / step)))

    @property
    def monotonic(self):
        return bool(np.all(np.diff(self.currents_ua) > 0))


def transfer(sn_amps, snb_amps):
    """Transfer from the currents that the sense-node sources take, in A, code 0 first.

    A source that takes current from the DAC reads positive, so the
    differential current into the sense nodes is SN less SNB.
    """
    sn, snb = np.asarray(sn_amps, dtype=float), np.asarray(snb_amps, dtype=float)
    if sn.shape != snb.shape:
        raise MeasureError(f"SN has {sn.size} currents and SNB {snb.size}")
    return Transfer(tuple((sn - snb) * 1e6))


def search_shift_lsb(transfer_, search_ua):
    """Shift of the zero code while CAL_DONE is low, in steps."""
    return (search_ua - transfer_.currents_ua[ZERO_CODE]) / transfer_._checked_step()


@dataclass(frozen=True)
class Ends:
    """The DAC referred to the data lines, from the test currents that flip DOUT at codes 0, 16 and 31."""
    step_ua: float
    low_ua: float
    high_ua: float


def ends_from_thresholds(thresholds_ua):
    """Step and ends from {code: flip current in uA} at codes 0, 16 and 31.

    A code adds its trim current to what the test current must overcome, so
    the flip current falls as the code rises, and the DAC's current at a code
    against code 16 is the flip current at 16 less the flip current at that code.
    """
    wanted = (0, ZERO_CODE, CODES - 1)
    if sorted(thresholds_ua) != sorted(wanted):
        raise MeasureError(f"the ends need flip currents at codes {wanted}, got {sorted(thresholds_ua)}")
    low, zero, high = (float(thresholds_ua[code]) for code in wanted)
    if not low > zero > high:
        raise MeasureError(f"the flip currents {low:+.4f}, {zero:+.4f} and {high:+.4f} uA at codes 0, "
                           f"{ZERO_CODE} and {CODES - 1} do not fall with the code")
    return Ends((low - high) / (CODES - 1), zero - low, zero - high)
