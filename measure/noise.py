import math
from pathlib import Path

import numpy as np

from .bits import logic_level
from .errors import MeasureError
from .wrdata import read_wrdata

# Integration band of the output noise. The upper end is 1/(2 T) for a
# development time T of 0.25 ns, the architecture's budget at tt; the access
# bench develops for longer at every corner but fs_cold, so the band errs wide.
# Below the lower end the noise moves slower than a long run of reads and acts
# as a drift of the trimmed offset.
BAND_HZ = (1e3, 2e9)

# flicker noise below this is printed on its own, as the slow part of the figure
DRIFT_HZ = 1e6

# the sense nodes of a balanced read must sit this close together
BALANCE_V = 10e-3

SPECTRUM = "onoise_spectrum"
GAIN = "transimpedance"
OPERATING_POINT = ("v(sn)", "v(snb)", "v(xsa.strobe_b)")


def _segment_power(f1, f2, p1, p2):
    """Integral of a power density that follows a power law between two points."""
    if p1 == 0.0 or p2 == 0.0:
        return 0.5 * (p1 + p2) * (f2 - f1)
    slope = math.log(p2 / p1) / math.log(f2 / f1)
    if abs(slope + 1.0) < 1e-9:
        return p1 * f1 * math.log(f2 / f1)
    return p1 * f1 / (slope + 1.0) * ((f2 / f1) ** (slope + 1.0) - 1.0)


def _power_at(frequency, power, f):
    """Power density at f, on the power law through its neighbours."""
    index = int(np.searchsorted(frequency, f))
    if index < len(frequency) and frequency[index] == f:
        return float(power[index])
    f1, f2 = frequency[index - 1], frequency[index]
    p1, p2 = power[index - 1], power[index]
    if p1 == 0.0 or p2 == 0.0:
        return float(p1 + (p2 - p1) * (f - f1) / (f2 - f1))
    return float(p1 * (f / f1) ** (math.log(p2 / p1) / math.log(f2 / f1)))


def _sweep(frequency, values, what):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or values.shape != frequency.shape:
        raise MeasureError(f"{what}: frequency and values differ in shape ({frequency.shape} and {values.shape})")
    if frequency.size < 2:
        raise MeasureError(f"{what}: fewer than two frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: a value is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what}: frequencies are not positive and rising")
    return frequency, values


def band_rms(frequency, density, low, high):
    """RMS of a noise density (unit per root hertz) from low to high hertz.

    Between sweep points the power density is taken as a power law, which is
    exact for white and 1/f noise and for a single pole's skirt.
    """
    frequency, density = _sweep(frequency, density, "noise density")
    if np.any(density < 0):
        raise MeasureError("noise density is negative somewhere, so the models' noise cannot be trusted")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"the band {low:.4g} to {high:.4g} Hz is not within the sweep "
                           f"from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = [_power_at(frequency, power, low), *power[inside], _power_at(frequency, power, high)]
    total = sum(_segment_power(points[index], points[index + 1], values[index], values[index + 1])
                for index in range(len(points) - 1))
    return math.sqrt(total)


def value_at_frequency(frequency, values, f):
    """Magnitude at f, interpolated on logarithmic axes."""
    frequency, values = _sweep(frequency, values, "response")
    if not frequency[0] <= f <= frequency[-1]:
        raise MeasureError(f"{f:.4g} Hz is outside the sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    if np.any(values <= 0):
        raise MeasureError("the response has a magnitude that is not positive")
    return float(np.exp(np.interp(math.log(f), np.log(frequency), np.log(values))))


def corner_frequency(frequency, values, reference):
    """First frequency above ``reference`` at which the magnitude falls 3 dB below its value there."""
    frequency, values = _sweep(frequency, values, "response")
    level = value_at_frequency(frequency, values, reference) / math.sqrt(2.0)
    above = np.nonzero((frequency > reference) & (values < level))[0]
    if not above.size:
        raise MeasureError(f"the response does not fall 3 dB within the sweep up to {frequency[-1]:.4g} Hz")
    index = above[0]
    f1, f2 = frequency[index - 1], frequency[index]
    v1, v2 = values[index - 1], values[index]
    fraction = math.log(level / v1) / math.log(v2 / v1)
    return float(f1 * (f2 / f1) ** fraction)


def read_operating_point(path, required=()):
    """One row of node voltages that ngspice's wrdata wrote after an operating point."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    if len(lines) != 2:
        raise MeasureError(f"{path}: {len(lines)} lines, where a header and one row were expected")
    names, fields = lines[0].split(), lines[1].split()
    if len(fields) != len(names):
        raise MeasureError(f"{path}: {len(fields)} values for {len(names)} names")
    values = {}
    for name, field in zip(names, fields):
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{path}: {name} is {field!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        values[name.lower()] = value
    missing = [name for name in required if name.lower() not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} in the file (it has {', '.join(names)})")
    return values


def noise_figures(folder, vdd):
    """Output noise of SN less SNB in the band, referred to a current drawn from a data line."""
    folder = Path(folder)
    point = read_operating_point(folder / "noise_op.txt", OPERATING_POINT)
    if logic_level(point["v(xsa.strobe_b)"], vdd) != 1:
        raise MeasureError(f"the latch's strobe_b is at {point['v(xsa.strobe_b)']:.3f} V, so the latch "
                           f"is not held in reset and its input pair is not the load of a read")
    imbalance = abs(point["v(sn)"] - point["v(snb)"])
    if imbalance > BALANCE_V:
        raise MeasureError(f"SN and SNB are {imbalance * 1e3:.1f} mV apart, so the front end is not balanced")

    spectrum = read_wrdata(folder / "noise_spectrum.txt", required=(SPECTRUM,), scale="frequency")
    gain = read_wrdata(folder / "noise_gain.txt", required=(GAIN,), scale="frequency")
    if spectrum.time.shape != gain.time.shape or not np.allclose(spectrum.time, gain.time, rtol=1e-9):
        raise MeasureError(f"{spectrum.path} and {gain.path} do not hold the same frequencies")

    low, high = BAND_HZ
    output_v = band_rms(spectrum.time, spectrum[SPECTRUM], low, high)
    drift_v = band_rms(spectrum.time, spectrum[SPECTRUM], low, DRIFT_HZ)
    ohms = value_at_frequency(gain.time, gain[GAIN], low)
    figures = {
        "noise_na": output_v / ohms * 1e9,
        "output_noise_uv": output_v * 1e6,
        "transimpedance_kohm": ohms / 1e3,
        "bandwidth_mhz": corner_frequency(gain.time, gain[GAIN], low) / 1e6,
        "drift_na": drift_v / ohms * 1e9,
        "sense_node_v": point["v(sn)"],
    }
    notes = [f"output noise from {low:.3g} to {high:.3g} Hz, referred through the transimpedance at {low:.3g} Hz"]
    return figures, notes
