import math
from pathlib import Path

import numpy as np

from .errors import MeasureError


class Waveforms:
    """Vectors of one ngspice wrdata table, sharing one time column (seconds)."""

    def __init__(self, path, names, time, columns):
        self.path = Path(path)
        self.names = tuple(names)
        self.time = time
        self._columns = columns

    def __contains__(self, name):
        return self._find(name) is not None

    def __getitem__(self, name):
        key = self._find(name)
        if key is None:
            raise MeasureError(
                f"{self.path}: no vector {name!r} in the file "
                f"(it has {', '.join(self.names)})")
        return self._columns[key]

    def _find(self, name):
        if name in self._columns:
            return name

        # header names are unique without case, so at most one key matches
        for candidate in (name.lower(), f"v({name.lower()})"):
            for key in self._columns:
                if key.lower() == candidate:
                    return key
        return None


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_wrdata(path, required=(), scale="time"):
    """Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    The first line names the vectors and the first column must be the scale
    (time, or v-sweep for a DC sweep). Every row must hold one finite number
    per name, the scale column must rise
    strictly, and the file must end with a newline, because ngspice ends every
    row with one and a run killed mid-write does not. Names in ``required`` are
    looked up at once, so a bench that saved the wrong nodes fails here.
    A vector can be asked for by its full name (``v(dout)``), case-insensitively,
    or by a bare node name (``dout``).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    if not text.strip():
        raise MeasureError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last row is not terminated, so the file is truncated")

    lines = text.splitlines()
    names = lines[0].split()
    if not names or all(_number(field) is not None for field in names):
        raise MeasureError(
            f"{path}: line 1 holds no vector names (was wr_vecnames set?)")
    if names[0].lower() != scale:
        raise MeasureError(f"{path}: first column is {names[0]!r}, not {scale}")
    if len(set(name.lower() for name in names)) != len(names):
        raise MeasureError(
            f"{path}: repeated vector names in the header (was wr_singlescale set?)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}: line {number} is blank")
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, expected {len(names)}")
        values = [_number(field) for field in fields]
        for field, value in zip(fields, values):
            if value is None:
                raise MeasureError(
                    f"{path}: line {number} has a field {field!r} that is not a finite number")
        rows.append(values)

    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")

    table = np.array(rows, dtype=float)
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}: {scale} does not increase at line {row}")

    columns = {name: table[:, index] for index, name in enumerate(names)}
    waveforms = Waveforms(path, names, time, columns)
    missing = [name for name in required if name not in waveforms]
    if missing:
        raise MeasureError(
            f"{path}: no vector {', '.join(map(repr, missing))} in the file "
            f"(it has {', '.join(names)})")
    return waveforms
