import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.logic import reset_unknown  # noqa: E402
from measure.run import environment  # noqa: E402

SOURCES = [ROOT / "logic/cal_fsm.sv", ROOT / "logic/tb/cal_fsm_reset_tb.sv"]


def run(command, log):
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode} (see {log})")
    return result.stdout


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)

    image = folder / "cal_fsm_reset.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-s", "cal_fsm_reset_tb", "-o", image, *SOURCES],
        folder / "cal_fsm_reset_compile.log")
    text = run(["vvp", "-n", image], folder / "cal_fsm_reset.log")

    for line in text.splitlines():
        if line.startswith("unknown at "):
            print(f"note: {line}")
    print(f"reset_unknown = {reset_unknown(text)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
