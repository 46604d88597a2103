import os
import re
import subprocess
from pathlib import Path

from .errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this bench through signoff")
    return value


def ngspice(deck, folder):
    """Run one batch deck in folder; any ngspice error fails the bench."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = folder / (deck.stem + ".log")
    log.write_text(result.stdout + result.stderr)
    text = (result.stdout + result.stderr).lower()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.MULTILINE):
        raise MeasureError(f"ngspice failed on {deck} (see {log})")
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
