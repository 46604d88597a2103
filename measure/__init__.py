from .errors import MeasureError
from .wrdata import Waveforms, read_wrdata
from .waveform import average, crossing, crossings, delay, difference_at, value_at, worst
from .bits import BitCheck, BitError, bit_errors, logic_level, sample_bits
from .trim import Sweep, analyse_sweep, code_current_ua, code_error

__all__ = [
    "MeasureError",
    "Waveforms", "read_wrdata",
    "average", "crossing", "crossings", "delay", "difference_at", "value_at", "worst",
    "BitCheck", "BitError", "bit_errors", "logic_level", "sample_bits",
    "Sweep", "analyse_sweep", "code_current_ua", "code_error",
]
