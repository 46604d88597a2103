#!/usr/bin/env python3
"""Write the datasheet's plots in doc/datasheet from a finished sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# run from a clone without installing the package
sys.path.insert(0, str(ROOT))

from measure.datasheet import dac_transfers, offset_samples, read_access  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.trim import CODES  # noqa: E402

ACCESS_CORNERS = ("tt", "ss_hot")
OFFSET_CORNERS = ("tt", "ss_hot")

WIDTH_IN = 7.0
DPI = 100
LIMIT_BYTES = 100_000

# the window of the read cycle that is plotted, from the precharge release to past the SAE fall
WINDOW_NS = (1.0, 5.5)
# the search's resolution, with the thresholds at odd sixteenths between the bin edges
OFFSET_BIN_UA = 0.125


def footer(figure, name):
    figure.text(0.99, 0.005, f"run {name}", ha="right", va="bottom", fontsize=7, color="0.4")


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        raise MeasureError(f"{path} is {size} bytes, over the {LIMIT_BYTES} that a datasheet plot may take")
    print(f"wrote {path} ({size // 1000} kB)")


def plot_access(access, name, path):
    read, waves = access.read, access.waves
    t = (waves.time - read.start) * 1e9
    shown = (t >= WINDOW_NS[0]) & (t <= WINDOW_NS[1])
    t = t[shown]

    def trace(vector):
        return waves[vector][shown]

    figure, axes = plt.subplots(3, 1, figsize=(WIDTH_IN, 5.6), sharex=True)
    logic, data_lines, sense = axes
    logic.plot(t, trace(f"v(wl{read.row})"), label=f"WL{read.row}")
    logic.plot(t, trace("v(xdut.xsa.strobe_b)"), label="strobe_b")
    logic.plot(t, trace("v(dout)"), label="DOUT")
    data_lines.plot(t, trace("v(xdut.dl)"), label="DL")
    data_lines.plot(t, trace("v(xdut.dlb)"), label="DLB")
    sense.plot(t, trace("v(xdut.sn)"), label="SN")
    sense.plot(t, trace("v(xdut.snb)"), label="SNB")

    word, dout = ((instant - read.start) * 1e9 for instant in (access.word_line_s, access.dout_s))
    for axis in axes:
        axis.axvline(word, color="0.6", linewidth=0.8, linestyle=":")
        axis.axvline(dout, color="0.6", linewidth=0.8, linestyle=":")
        axis.set_ylabel("V")
        axis.legend(loc="best", fontsize=8, frameon=False)
        axis.grid(alpha=0.3)
    logic.annotate("", xy=(dout, 0.5 * access.conditions.vdd), xytext=(word, 0.5 * access.conditions.vdd),
                   arrowprops={"arrowstyle": "<->", "color": "0.3"})
    logic.text(0.5 * (word + dout), 0.58 * access.conditions.vdd, f"{dout - word:.2f} ns",
               ha="center", va="bottom", fontsize=8)
    sense.set_xlabel("time in the read cycle (ns)")
    sense.set_xlim(*WINDOW_NS)
    logic.set_title(f"Slowest read of the access bench at {access.conditions}: "
                    f"row {read.row}, column {read.column}, reading {read.expected}", fontsize=9)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    footer(figure, name)
    save(figure, path)


def plot_offset(samples, name, path):
    figure, axes = plt.subplots(1, len(samples), figsize=(WIDTH_IN, 3.0), sharey=True)
    axes = np.atleast_1d(axes)
    everything = np.concatenate([values for found in samples.values() for values in found.values()])
    low = np.floor(everything.min() / OFFSET_BIN_UA) - 1
    high = np.ceil(everything.max() / OFFSET_BIN_UA) + 1
    edges = np.arange(low, high + 1) * OFFSET_BIN_UA
    for axis, (corner, found) in zip(axes, samples.items()):
        raw, residual = found["raw_signed_ua"], found["residual_signed_ua"]
        axis.hist(raw, bins=edges, alpha=0.6, label=f"before trim, sigma {np.std(raw, ddof=1):.2f} uA")
        axis.hist(residual, bins=edges, alpha=0.6,
                  label=f"after trim, {residual.min():+.2f} to {residual.max():+.2f} uA")
        axis.set_title(f"{corner}, {raw.size} mismatch samples", fontsize=9)
        axis.set_xlabel("offset referred to a data line (uA)")
        axis.legend(fontsize=7, frameon=False, loc="upper left")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("samples")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, name)
    save(figure, path)


def plot_dac(transfers, name, path):
    figure, (currents, difference) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.2))
    codes = np.arange(CODES)
    for corner, transfer in transfers.items():
        line, = currents.plot(codes, transfer.sn_ua, label=f"{corner}")
        currents.plot(codes, transfer.snb_ua, color=line.get_color(), linestyle="--")
        difference.plot(codes, transfer.difference_ua, marker=".", markersize=3, color=line.get_color(),
                        label=str(transfer.conditions))
    currents.set_title("into SN (solid) and SNB (dashed)", fontsize=9)
    currents.set_ylabel("uA")
    difference.set_title("SN less SNB", fontsize=9)
    difference.legend(fontsize=7, frameon=False)
    for axis in (currents, difference):
        axis.set_xlabel("trim code")
        axis.set_xticks(range(0, CODES + 1, 8))
        axis.grid(alpha=0.3)
    figure.suptitle("Trim DAC current at the sense nodes held at their strobe level", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, name)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", help="the run's name for the footer, such as its commit")
    parser.add_argument("--read-column", type=Path, default=ROOT / "build" / "signoff" / "read_column",
                        help="the read column's sign-off run folder")
    parser.add_argument("--trim-dac", type=Path, default=ROOT / "build" / "signoff" / "trim_dac",
                        help="the trim DAC's sign-off run folder")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet")
    args = parser.parse_args()

    # every input is read before anything is written, so a bad run leaves the old plots
    access = {corner: read_access(args.read_column, corner) for corner in ACCESS_CORNERS}
    offsets = {corner: offset_samples(args.read_column, corner) for corner in OFFSET_CORNERS}
    transfers = dac_transfers(args.trim_dac)

    args.output.mkdir(parents=True, exist_ok=True)
    for corner, found in access.items():
        plot_access(found, args.name, args.output / f"access_{corner}.png")
    plot_offset(offsets, args.name, args.output / "offset.png")
    plot_dac(transfers, args.name, args.output / "trim_dac.png")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
