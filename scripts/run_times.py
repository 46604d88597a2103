#!/usr/bin/env python3
"""Core-minutes of each bench of a sign-off run, from the times of its run folders' files.

Every run is one single-threaded ngspice process (or a command that runs them
one after another), so the span from a run folder's first file to its last is
close to the CPU time of that run.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_spans(spec):
    """(bench, run folder, seconds) of every run folder under a sign-off run's spec/ folder."""
    spans = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.rglob("*") if path.is_dir()):
            files = [path for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
            if not any(path.suffix == ".log" for path in files):
                continue
            times = [path.stat().st_mtime for path in files]
            spans.append((bench.name, folder, max(times) - min(times)))
    return spans


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="a run's spec folder, for example build/signoff/read_column/spec")
    options = parser.parse_args()
    if not options.spec.is_dir():
        sys.exit(f"error: {options.spec} is not a folder")

    spans = run_spans(options.spec)
    if not spans:
        sys.exit(f"error: no run folder with a log under {options.spec}")
    totals, counts = defaultdict(float), defaultdict(int)
    for bench, _, seconds in spans:
        totals[bench] += seconds
        counts[bench] += 1

    print("| Bench | Runs | Core-minutes |")
    print("|---|---|---|")
    for bench in sorted(totals):
        print(f"| {bench} | {counts[bench]} | {totals[bench] / 60:.1f} |")
    print(f"| all | {len(spans)} | {sum(totals.values()) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
