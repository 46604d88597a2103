"""Readers of a finished sign-off run, for the datasheet's plots."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import stimulus
from .benches import matching
from .errors import MeasureError
from .trim import CODES
from .waveform import crossing, crossings
from .wrdata import read_wrdata

ACCESS_VECTORS = ("v(dout)", "v(sae)", "v(wl0)", "v(wl15)", "v(xdut.xsa.strobe_b)",
                  "v(xdut.dl)", "v(xdut.dlb)", "v(xdut.sn)", "v(xdut.snb)")
OFFSET_FIGURES = ("raw_signed_ua", "residual_signed_ua")


@dataclass(frozen=True)
class Conditions:
    corner: str
    process: str
    vdd: float
    temp: float

    def __str__(self):
        process = "" if self.process == self.corner else f"{self.process}, "
        return f"{self.corner} ({process}{self.vdd:.2f} V, {self.temp:g} C)"


def conditions(deck, corner):
    """Process, supply and temperature from the first line that signoff writes into a run's deck."""
    deck = Path(deck)
    try:
        first = deck.read_text().split("\n", 1)[0]
    except FileNotFoundError:
        raise MeasureError(f"{deck}: file not found") from None
    match = re.match(r"\*\s*run at (\w+), (-?[\d.]+) V, (-?[\d.]+) C\b", first)
    if not match:
        raise MeasureError(f"{deck}: the first line {first!r} does not give the run's process, VDD and temperature")
    return Conditions(corner, match.group(1), float(match.group(2)), float(match.group(3)))


def read_figures(path, names):
    """{name: value} of the named figures that a bench printed as 'name = number'."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        if name in found:
            raise MeasureError(f"{path}: {name} is printed twice")
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{path}: {name} is {field!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


# access

def slowest_read(post_log, sequence):
    """The read that the access bench's post-processing named as the slowest."""
    post_log = Path(post_log)
    try:
        text = post_log.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{post_log}: file not found") from None
    labels = re.findall(r"^note: worst access row(\d+)_col(\d+)_bit([01])_cycle(\d+)\s*$", text, re.MULTILINE)
    if len(labels) != 1:
        raise MeasureError(f"{post_log}: {len(labels)} lines name the slowest read, not one")
    row, column, bit, cycle = (int(field) for field in labels[0])
    for read in sequence.reads:
        if read.cycle == cycle:
            if (read.row, read.column, read.expected) != (row, column, bit):
                raise MeasureError(f"{post_log}: cycle {cycle} reads row {read.row}, column {read.column}, "
                                   f"bit {read.expected} in sequence {sequence.name}, not row {row}, "
                                   f"column {column}, bit {bit}")
            return read
    raise MeasureError(f"{post_log}: sequence {sequence.name} has no read in cycle {cycle}")


def access_time(waves, read, vdd):
    """WL at 50% to DOUT's last 50% crossing before the sample, in seconds, as the access bench takes it."""
    t = waves.time
    half = vdd / 2
    word = crossing(t, waves[f"v(wl{read.row})"], half, "rise", after=read.start)
    if word > read.sample:
        raise MeasureError(f"WL{read.row} does not rise in cycle {read.cycle}")
    moves = np.concatenate([crossings(t, waves["v(dout)"], half, edge) for edge in ("rise", "fall")])
    moves = moves[(moves >= word) & (moves <= read.sample)]
    if not moves.size:
        raise MeasureError(f"DOUT does not move in cycle {read.cycle}, so the read has no access time")
    return word, float(np.max(moves))


@dataclass(frozen=True)
class Access:
    conditions: Conditions
    read: object
    waves: object
    word_line_s: float
    dout_s: float


def read_access(folder, corner):
    """The access bench's waveforms at a corner, with its slowest read and that read's access time."""
    folder = Path(folder) / "spec" / "access" / corner
    where = conditions(folder / "run.sp", corner)
    sequence = stimulus.build("access")
    read = slowest_read(folder / "post.log", sequence)
    names = ACCESS_VECTORS + (f"v(wl{read.row})",)
    waves = matching(read_wrdata(folder / "access.txt", required=names), sequence)
    word, dout = access_time(waves, read, where.vdd)
    return Access(where, read, waves, word, dout)


# offset

def offset_samples(folder, corner):
    """{figure: array over the samples} of the offset bench at a corner, samples 1 to N with none missing."""
    base = Path(folder) / "spec" / "offset"
    numbers = {}
    for path in base.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
        if match and path.is_dir():
            numbers[int(match.group(1))] = path
    if not numbers:
        raise MeasureError(f"{base}: no samples of the offset bench at {corner}")
    missing = sorted(set(range(1, max(numbers) + 1)) - set(numbers))
    if missing:
        raise MeasureError(f"{base}: samples {', '.join(map(str, missing))} of {max(numbers)} are missing at {corner}")
    rows = [read_figures(numbers[number] / "command.log", OFFSET_FIGURES) for number in sorted(numbers)]
    return {name: np.array([row[name] for row in rows]) for name in OFFSET_FIGURES}


# trim DAC

@dataclass(frozen=True)
class Transfer:
    conditions: Conditions
    sn_ua: np.ndarray
    snb_ua: np.ndarray

    @property
    def difference_ua(self):
        return self.sn_ua - self.snb_ua


def dac_transfers(folder):
    """{corner: Transfer} from the DAC configuration's dac_codes runs, tt first."""
    base = Path(folder) / "spec" / "dac_codes"
    corners = sorted((path.name for path in base.glob("*") if path.is_dir()), key=lambda name: (name != "tt", name))
    if not corners:
        raise MeasureError(f"{base}: no dac_codes runs")
    found = {}
    for corner in corners:
        if "_sample_" in corner:
            raise MeasureError(f"{base}: {corner} is a mismatch sample; the transfer plot takes corners only")
        waves = read_wrdata(base / corner / "dac_codes.txt", required=("i(vsn)", "i(vsnb)"), scale="v-sweep")
        codes = np.rint(waves.time)
        if not np.array_equal(codes, np.arange(CODES)) or np.max(np.abs(waves.time - codes)) > 1e-6:
            raise MeasureError(f"{waves.path} does not hold codes 0 to {CODES - 1} in order")
        found[corner] = Transfer(conditions(base / corner / "run.sp", corner),
                                 waves["i(vsn)"] * 1e6, waves["i(vsnb)"] * 1e6)
    return found
