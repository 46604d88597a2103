import math
import os
import re
import subprocess
from pathlib import Path

from .errors import MeasureError
from .loads import ROWS

ROOT = Path(__file__).resolve().parent.parent


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this bench through signoff")
    return value


# ngspice goes on after these, or exits 0 with a run that means nothing
LOG_FAILURES = (
    ("simulation(s) aborted", "the simulation was aborted"),
    ("timestep too small", "the timestep fell too small"),
    ("ic on non-existent node", "an initial condition names a node that does not exist"),
    ("no such vector", "a saved or written vector does not exist"),
)
END_OF_RUN = "end of run"


def check_log(text, source="the ngspice log"):
    """Fail on any error that ngspice reports, or on a log that stops before the deck's last line.

    Every command deck echoes END_OF_RUN after its last measure or write.
    """
    lowered = text.lower()
    found = [meaning for pattern, meaning in LOG_FAILURES if pattern in lowered]
    if re.search(r"^\s*error", lowered, re.MULTILINE):
        found.append("ngspice reported an error")
    if END_OF_RUN not in lowered:
        found.append(f"the log ends before '{END_OF_RUN}'")
    if found:
        raise MeasureError(f"{source}: " + "; ".join(found))


def ngspice(deck, folder):
    """Run one batch deck in folder; any ngspice error fails the bench."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = folder / (deck.stem + ".log")
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {deck} (see {log})")
    check_log(text, str(log))
    return log


def device_sizes(path, instance):
    """(w, l) in um of one device line of a hand-written subcircuit."""
    pattern = re.compile(rf"^{re.escape(instance)}\s.*\bw=([\d.]+)u\s+l=([\d.]+)u", re.MULTILINE)
    match = pattern.search(Path(path).read_text())
    if not match:
        raise MeasureError(f"no sizes for {instance} in {path}")
    return float(match.group(1)), float(match.group(2))


def standard_cells():
    """The kit's standard-cell netlist, for the bench drivers of a command bench."""
    path = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise MeasureError(f"no standard-cell netlist at {path}")
    return path


def column_deck(title, header, netlist, stimulus_file, logic):
    """Lines of a deck of the whole column on its bench drivers, up to its analysis.

    With ``logic`` TRIM comes from cal_fsm in d_cosim, otherwise from the
    bench's code alone.
    """
    lines = [title,
             f".include {header}",
             f".include {netlist}",
             f".include {standard_cells()}"]
    if logic:
        lines += [f'.model cal_fsm_logic d_cosim simulation="ivlng" '
                  f'sim_args=["{ROOT}/build/logic/cal_fsm.vvp"] delay=10p',
                  f".include {ROOT}/benches/include/cal_fsm_cosim.spice"]
    trim = "trim_from_logic" if logic else "trim_fixed"
    word_lines = " ".join(f"wl{row}" for row in range(ROWS))
    lines += [f".include {stimulus_file}",
              f".include {ROOT}/benches/include/column_drivers.spice",
              f".include {ROOT}/benches/include/{trim}.spice",
              f".include {ROOT}/circuits/read_column.spice",
              "",
              "vdd vdd 0 {vdd}",
              "vddb vddb 0 {vdd}",
              f"xdut vdd 0 {word_lines} pre_b eq_b sel0 sel1 we din sae trim4 trim3 trim2 trim1 trim0 column_cal_done dout read_column"]
    return lines


def printed_values(text, names, source):
    """Values of 'name = value' lines that ngspice printed, one for each name."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise MeasureError(f"{source}: expected one printed value of {name}, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"{source}: {name} is {found[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {name} is {value}")
        values[name] = value
    return values
