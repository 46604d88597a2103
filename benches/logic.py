import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.logic import model_checks, reset_unknown  # noqa: E402
from measure.run import environment  # noqa: E402

RESET_SOURCES = [ROOT / "logic/cal_fsm.sv", ROOT / "logic/tb/cal_fsm_reset_tb.sv"]
MODEL_SOURCES = [ROOT / "model" / name for name in
                 ("column_array.sv", "trim_dac.sv", "sense_frontend.sv", "strongarm_latch.sv", "read_column.sv")]
MODEL_SOURCES += [ROOT / "logic/cal_fsm.sv", ROOT / "logic/tb/cal_fsm_model_tb.sv"]

# failed checks printed as notes; the rest are in the log
SHOWN_FAILURES = 20


def run(command, log):
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode} (see {log})")
    return result


def simulate(folder, name, top, sources):
    """Build one testbench with iverilog and run it, returning what vvp printed."""
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    built = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, *sources], folder / f"{name}_compile.log")
    # a warning can hide a port or width slip, so the build must be clean
    if (built.stdout + built.stderr).strip():
        raise MeasureError(f"iverilog warned while building {top} (see {folder / f'{name}_compile.log'})")
    ran = run(["vvp", "-n", image], folder / f"{name}.log")
    if ran.stderr.strip():
        raise MeasureError(f"vvp wrote errors while running {top} (see {folder / f'{name}.log'})")
    return ran.stdout


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)

    text = simulate(folder, "cal_fsm_reset", "cal_fsm_reset_tb", RESET_SOURCES)
    for line in text.splitlines():
        if line.startswith("unknown at "):
            print(f"note: {line}")
    unknown = reset_unknown(text)

    result = model_checks(simulate(folder, "cal_fsm_model", "cal_fsm_model_tb", MODEL_SOURCES))
    for message in result.messages[:SHOWN_FAILURES]:
        print(f"note: failed check: {message}")
    if result.failures > SHOWN_FAILURES:
        print(f"note: {result.failures - SHOWN_FAILURES} more failed checks in {folder / 'cal_fsm_model.log'}")

    print(f"reset_unknown = {unknown}")
    print(f"failures = {result.failures}")
    print(f"checks = {result.checks}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
