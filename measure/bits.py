from dataclasses import dataclass

from .errors import MeasureError
from .waveform import value_at

LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8


def logic_level(level, vdd):
    """1 at or above 80% of vdd, 0 at or below 20%, None in between."""
    if not vdd > 0:
        raise MeasureError(f"supply must be positive, not {vdd!r}")
    if level >= HIGH_FRACTION * vdd:
        return 1
    if level <= LOW_FRACTION * vdd:
        return 0
    return None


def sample_bits(t, dout, times, vdd):
    """DOUT as 0, 1 or None (undecided) at each sample time."""
    return [logic_level(value_at(t, dout, instant), vdd) for instant in times]


@dataclass(frozen=True)
class BitError:
    index: int
    time: float
    level: float
    expected: int
    read: object

    def describe(self):
        seen = "undecided" if self.read is None else f"read {self.read}"
        return (f"sample {self.index} at {self.time:.4g} s: expected {self.expected}, "
                f"DOUT {self.level:.3f} V {seen}")


@dataclass(frozen=True)
class BitCheck:
    samples: int
    errors: tuple

    @property
    def count(self):
        return len(self.errors)

    def describe(self):
        return [error.describe() for error in self.errors]


def bit_errors(t, dout, times, expected, vdd):
    """Compare DOUT at the sample times with the expected bits.

    A level between 20% and 80% of vdd is an error whatever was expected,
    because the next stage may take it either way.
    """
    times = list(times)
    expected = list(expected)
    if len(times) != len(expected):
        raise MeasureError(
            f"{len(times)} sample times but {len(expected)} expected bits")
    if not times:
        raise MeasureError("no samples to check")

    errors = []
    for index, (instant, bit) in enumerate(zip(times, expected)):
        if bit not in (0, 1):
            raise MeasureError(f"expected bit {index} is {bit!r}, not 0 or 1")
        level = value_at(t, dout, instant)
        read = logic_level(level, vdd)
        if read != bit:
            errors.append(BitError(index, float(instant), level, int(bit), read))
    return BitCheck(len(times), tuple(errors))
