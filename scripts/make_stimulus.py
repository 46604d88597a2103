#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# run from a clone without installing the package
sys.path.insert(0, str(ROOT))

from measure.stimulus import default_set  # noqa: E402


def main():
    parser = argparse.ArgumentParser(
        description="Write the column benches' control sources as SPICE include files.")
    parser.add_argument("--output", type=Path, default=ROOT / "benches" / "stimulus",
                        help="folder for NAME.spice (default: benches/stimulus)")
    parser.add_argument("--check", action="store_true",
                        help="write nothing, and fail if a file is missing, stale or unknown")
    options = parser.parse_args()

    wanted = {f"{stimulus.name}.spice": stimulus.spice() for stimulus in default_set()}

    if options.check:
        problems = []
        for name, text in sorted(wanted.items()):
            path = options.output / name
            if not path.is_file():
                problems.append(f"{path}: missing")
            elif path.read_text() != text:
                problems.append(f"{path}: differs from what the script writes")
        for path in sorted(options.output.glob("*.spice")):
            if path.name not in wanted:
                problems.append(f"{path}: not written by the script")
        for problem in problems:
            print(problem, file=sys.stderr)
        print(f"{len(wanted)} stimulus files checked, {len(problems)} problems")
        return 1 if problems else 0

    options.output.mkdir(parents=True, exist_ok=True)
    for name, text in sorted(wanted.items()):
        (options.output / name).write_text(text)
    print(f"{len(wanted)} stimulus files written to {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
