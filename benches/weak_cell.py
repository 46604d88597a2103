import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, bit_errors, crossings, logic_level, read_wrdata, value_at  # noqa: E402
from measure import stimulus  # noqa: E402
from measure.benches import matching, trim_code  # noqa: E402
from measure.run import ROOT, column_deck, device_sizes, environment, ngspice, printed_values  # noqa: E402

SIGMAS = 3
WEAK_DEVICES = ("xax_q", "xax_qb", "xpd_q", "xpd_qb")
COLUMN = 0
MISMATCH_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
TERMS = ("delvto", "factuo", "w", "l")
SINGLE_TERMS = {"threshold": "delvto", "mobility": "factuo", "width": "w", "length": "l"}

# state and shifted terms of each cell of the operating point
CELLS = {"nominal": (0, ()), "weak": (0, TERMS), "weak_one": (1, TERMS)}
CELLS.update({name: (0, (term,)) for name, term in SINGLE_TERMS.items()})


@dataclass(frozen=True)
class Mismatch:
    """One-sigma mismatch of sg13_lv_nmos as the kit's library gives it."""
    threshold_v_um: float
    mobility_um: float
    width_m: float
    length_m: float


def single_number(found, name, source, what="value"):
    """The one number that a search of a text found for name."""
    if len(found) != 1:
        raise MeasureError(f"{source}: expected one {what} of {name}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{source}: {name} is {found[0]!r}, not a number") from None


def read_mismatch(path):
    try:
        text = Path(path).read_text()
    except OSError:
        raise MeasureError(f"cannot read the kit's mismatch parameters at {path}") from None
    values = {}
    for term in ("delvto", "factuo", "dw", "dl"):
        name = f"sg13g2_lv_nmos_{term}_mm"
        found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        value = single_number(found, name, path)
        if not value > 0:
            raise MeasureError(f"{path}: {name} is {value}, not positive")
        values[term] = value
    return Mismatch(values["delvto"], values["factuo"], values["dw"], values["dl"])


def weak_shift(width_um, length_um, mismatch, sigmas=SIGMAS):
    """Instance values of one device moved by sigmas in every term that lowers its current.

    The kit scales threshold and mobility by the root of the drawn gate area
    in um and adds width and length as absolute terms.
    """
    if not (width_um > 0 and length_um > 0):
        raise MeasureError(f"device of {width_um} by {length_um} um has no area")
    root_area = math.sqrt(width_um * length_um)
    return {
        "delvto": sigmas * mismatch.threshold_v_um / root_area,
        "factuo": 1 - sigmas * mismatch.mobility_um / root_area,
        "w": width_um * 1e-6 - sigmas * mismatch.width_m,
        "l": length_um * 1e-6 + sigmas * mismatch.length_m,
    }


def cell_shifts(mismatch):
    cell = ROOT / "circuits" / "bitcell.spice"
    return {instance: weak_shift(*device_sizes(cell, instance), mismatch) for instance in WEAK_DEVICES}


def device(cell, instance):
    return f"n.{cell}.{instance}.nsg13_lv_nmos"


def alter_lines(cell, shifts, terms=TERMS):
    # the junction areas stay those of the drawn width, since the kit computes them at expansion
    return [f"alter {device(cell, instance)} {term}={shift[term]:.9g}"
            for instance, shift in shifts.items() for term in terms]


def parameter_name(cell, instance, term):
    return f"@{device(cell, instance)}[{term}]"


def check_applied(text, cell, shifts, source):
    names = {parameter_name(cell, instance, term): shift[term]
             for instance, shift in shifts.items() for term in TERMS}
    for name, value in printed_values(text, names, source).items():
        if not math.isclose(value, names[name], rel_tol=1e-6, abs_tol=1e-12):
            raise MeasureError(f"{source}: {name} is {value:.9g} after the alter, not {names[name]:.9g}")


def check_reads(t, dout, reads, vdd):
    """Number of failed reads and a line for each failure.

    A read passes when DOUT holds the complement of its bit before the strobe
    and the bit at the sample, so a read that leaves DOUT where it was never passes.
    """
    held = bit_errors(t, dout, [item.sae_rise_50 for item in reads], [1 - item.expected for item in reads], vdd)
    read = bit_errors(t, dout, [item.sample for item in reads], [item.expected for item in reads], vdd)
    failed = {}
    for error in held.errors:
        failed.setdefault(error.index, []).append(f"DOUT did not hold {error.expected} before the strobe")
    for error in read.errors:
        seen = "undecided" if error.read is None else str(error.read)
        failed.setdefault(error.index, []).append(f"read {seen} where {error.expected} was expected")
    lines = [f"row {reads[index].row} at {reads[index].sample:.4g} s: " + ", ".join(failed[index])
             for index in sorted(failed)]
    return len(failed), lines


def current_line(state):
    # a cell whose Q is low draws its current through BL and DL
    return "v(xdut.dl)" if state == 0 else "v(xdut.dlb)"


def data_line_level(waves, item, vdd):
    """Level of the data line that carries the cell current, at the strobe of a read."""
    half = vdd / 2
    rises = crossings(waves.time, waves["v(sae)"], half, "rise")
    rises = rises[(rises >= item.start) & (rises <= item.sample)]
    if not rises.size:
        raise MeasureError(f"SAE does not rise in the read at {item.start:.6g} s")
    strobes = crossings(waves.time, waves["v(xdut.xsa.strobe_b)"], half, "fall")
    strobes = strobes[(strobes >= rises[0]) & (strobes <= item.sample)]
    if not strobes.size:
        raise MeasureError(f"no strobe in the read at {item.start:.6g} s")
    return value_at(waves.time, waves[current_line(item.expected)], float(strobes[0]))


def current_ratio(nominal_ua, weak_ua):
    if not nominal_ua > 0:
        raise MeasureError(f"the nominal cell draws {nominal_ua:.4g} uA, so it does not read")
    if not weak_ua > 0:
        raise MeasureError(f"the weak cell draws {weak_ua:.4g} uA, so it does not read")
    return weak_ua / nominal_ua


class Bench:
    def __init__(self):
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.mismatch = read_mismatch(Path(environment("PDK_ROOT")) / MISMATCH_LIBRARY)
        self.shifts = cell_shifts(self.mismatch)

    def column(self, title, sequence, logic):
        sequence_file = self.folder / f"{sequence.name}.spice"
        sequence_file.write_text(sequence.spice())
        return column_deck(title, self.header, self.netlist, sequence_file, logic)

    def run(self, name, lines, vectors, sequence=None):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines + [".end", ""]))
        log = ngspice(deck, self.folder)
        text = log.read_text()
        if not vectors:
            return text, None
        waves = read_wrdata(self.folder / f"{name}.txt", required=vectors)
        return text, matching(waves, sequence)

    def calibrate(self):
        sequence = stimulus.Stimulus(
            "weak_cell_calibration",
            tuple(stimulus.cal() for _ in range(stimulus.CALIBRATION_CYCLES)) + (stimulus.idle(),))
        vectors = ["v(cal_done)"] + [f"v(trim{bit})" for bit in range(4, -1, -1)]
        lines = self.column("weak cell: calibration at the corner", sequence, logic=True)
        lines += [".tran 200p {stimulus_stop}", ".control", "save " + " ".join(vectors), "run",
                  "set wr_singlescale", "set wr_vecnames",
                  f"wrdata {sequence.name}.txt " + " ".join(vectors), "echo end of run", ".endc"]
        _, waves = self.run(sequence.name, lines, vectors, sequence)
        sample = sequence.stop_time - 0.5e-9
        if logic_level(value_at(waves.time, waves["v(cal_done)"], sample), self.vdd) != 1:
            raise MeasureError("CAL_DONE is not high after the calibration cycles")
        return trim_code(waves, sample, self.vdd)

    def read_row(self, row, code):
        bit = row % 2
        sequence = stimulus.build("weak_cell", row=row, bit=bit, trim=code)
        weak = f"xdut.xcell_c{COLUMN}_r{row}"
        vectors = ["v(dout)", "v(sae)", "v(xdut.xsa.strobe_b)", "v(xdut.dl)", "v(xdut.dlb)"]

        lines = self.column(f"weak cell: row {row} holding {bit}, every other cell the complement",
                            sequence, logic=False)
        lines.append("")
        for column in range(stimulus.COLUMNS):
            for other in range(stimulus.ROWS):
                state = bit if (other, column) == (row, COLUMN) else 1 - bit
                cell = f"xdut.xcell_c{column}_r{other}"
                lines.append(f".ic v({cell}.q)={{vdd*{state}}} v({cell}.qb)={{vdd*{1 - state}}}")
        lines += ["* DOUT starts at the weak cell's bit, so the first read must move it",
                  f".ic v(xdut.xsa.q)={{vdd*{bit}}} v(xdut.xsa.qb)={{vdd*{1 - bit}}}",
                  "",
                  ".tran 200p {stimulus_stop}",
                  ".control",
                  "save " + " ".join(vectors)]
        lines += alter_lines(weak, self.shifts)
        lines += ["run", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata {sequence.name}.txt " + " ".join(vectors)]
        lines += [f"print {parameter_name(weak, instance, term)}"
                  for instance in WEAK_DEVICES for term in TERMS]
        lines += ["echo end of run", ".endc"]

        text, waves = self.run(sequence.name, lines, vectors, sequence)
        check_applied(text, weak, self.shifts, f"the run of row {row}")
        reads = sequence.reads
        failures, notes = check_reads(waves.time, waves["v(dout)"], reads, self.vdd)
        levels = [data_line_level(waves, item, self.vdd) for item in reads if item.row != row]
        return failures, len(reads), notes, levels

    def cell_currents(self, level):
        """Read current in uA of a nominal cell and of weak copies, by name, in one operating point."""
        lines = ["weak cell: read current of one cell with its word line high",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 "vdd vdd 0 {vdd}",
                 "vwl wl 0 {vdd}"]
        for name, (state, _) in CELLS.items():
            lines += [f"x{name} bl_{name} blb_{name} wl vdd 0 bitcell",
                      f"vbl_{name} bl_{name} 0 {level:.4f}",
                      f"vblb_{name} blb_{name} 0 {level:.4f}",
                      f".nodeset v(x{name}.q)={{vdd*{state}}} v(x{name}.qb)={{vdd*{1 - state}}}"]
        lines += [".control"]
        for name, (_, terms) in CELLS.items():
            lines += alter_lines(f"x{name}", self.shifts, terms)
        lines += ["op"]
        lines += [f"print {quantity}" for quantity in operating_point_names()]
        lines += ["echo end of run", ".endc"]
        text, _ = self.run("cell_current", lines, ())
        return cell_currents(printed_values(text, operating_point_names(), "the cell-current run"), self.vdd)


def operating_point_names():
    return [quantity for name in CELLS
            for quantity in (f"i(vbl_{name})", f"i(vblb_{name})", f"v(x{name}.q)")]


def cell_currents(values, vdd):
    """Current in uA that each cell draws from the bitline on its low side."""
    currents = {}
    for name, (state, _) in CELLS.items():
        if logic_level(values[f"v(x{name}.q)"], vdd) != state:
            raise MeasureError(f"cell {name} does not hold {state} in the operating point "
                               f"(Q at {values[f'v(x{name}.q)']:.3f} V)")
        # a source delivering current reads negative
        source = f"i(vbl_{name})" if state == 0 else f"i(vblb_{name})"
        currents[name] = -values[source] * 1e6
    return currents


def current_figures(currents):
    nominal = currents["nominal"]
    weak = min(currents["weak"], currents["weak_one"])
    ratio = current_ratio(nominal, weak)
    notes = []
    for name in SINGLE_TERMS:
        alone = current_ratio(nominal, currents[name])
        if not alone < 1 - 1e-4:
            raise MeasureError(f"the {name} shift alone leaves {alone:.5f} of the nominal read current, "
                               "so it did not take effect")
        notes.append(f"{name} shift alone: {alone:.4f} of the nominal read current")
    figures = {"cell_current_ua": nominal, "weak_cell_current_ua": weak, "current_ratio": ratio}
    return figures, notes


def main():
    bench = Bench()
    code = bench.calibrate()

    failures, reads, notes, levels = 0, 0, [], []
    for row in range(stimulus.ROWS):
        row_failures, row_reads, row_notes, row_levels = bench.read_row(row, code)
        failures += row_failures
        reads += row_reads
        notes += row_notes
        levels += row_levels

    # the nominal reads of every row set the bitline level of the operating point
    level = float(np.mean(levels))
    notes.append(f"data line at the strobe of the nominal reads: {min(levels):.4f} to {max(levels):.4f} V")
    figures, current_notes = current_figures(bench.cell_currents(level))

    for line in notes + current_notes:
        print(f"note: {line}")
    print(f"bit_errors = {failures}")
    print(f"reads = {reads}")
    print(f"trim_code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
