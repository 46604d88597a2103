import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model import Bench, block_parameters  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.model import PARAMETERS  # noqa: E402
from measure.records import (BENCH_TOP, OFFSET_FILE, Thresholds, dac_figures, draw_offsets,  # noqa: E402
                             offsets_text, read_records_log, records_bench, sweep_figures, sweep_rows,
                             yield_figures)
from measure.run import environment  # noqa: E402
from measure.trim import CODES  # noqa: E402

RECORDS = ("sweep", "dac", "yield")

# sigma of the raw offset over the 30 mismatch samples of each corner, CI run of commit daff6ed
RAW_SIGMA_DAFF6ED_UA = {"tt": 1.378, "ss_hot": 0.823}
DRAWS = 10_000
SEED = 1
SWEEP_MARGIN_LSB = 2
# the residual_offset row's limit, and the 1 uA of its stretch
RESIDUAL_LIMITS_UA = (2.0, 1.0)


def write_table(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main(record):
    corner = environment("SIGNOFF_CORNER")
    if record == "yield" and corner not in RAW_SIGMA_DAFF6ED_UA:
        raise MeasureError(f"no mismatch samples gave a sigma of the raw offset at {corner}, only at "
                           + " and ".join(RAW_SIGMA_DAFF6ED_UA))
    bench = Bench()
    blocks = block_parameters(bench)
    parameters = blocks.figures

    draws = None
    if record == "yield":
        draws = draw_offsets(parameters["i_offset_ua"], RAW_SIGMA_DAFF6ED_UA[corner], DRAWS, SEED)
        (bench.folder / OFFSET_FILE).write_text(offsets_text(draws))
    margin = SWEEP_MARGIN_LSB if record == "sweep" else None
    text, log = bench.icarus(BENCH_TOP, records_bench(margin, offsets=draws is not None), parameters)
    run = read_records_log(text, str(log))
    thresholds = Thresholds(run.thresholds_ua)

    if record == "sweep":
        rows = sweep_rows(thresholds, run.sweep, SWEEP_MARGIN_LSB)
        write_table(bench.folder / "sweep.csv",
                    ("offset_ua", "code", "best_codes", "code_error_lsb", "residual_ua", "within_ends"),
                    [(f"{row.offset_ua:.6f}", row.code, " ".join(map(str, row.best_codes)), row.code_error_lsb,
                      f"{row.residual_ua:.6f}", int(row.within_ends)) for row in rows])
        figures = sweep_figures(rows, thresholds.lsb_ua)
    elif record == "dac":
        figures = dac_figures(run, thresholds)
        line = thresholds.transfer.currents_ua
        write_table(bench.folder / "model_dac.csv", ("code", "sense_ua", "search_ua", "data_line_ua"),
                    [(code, f"{run.dac_ua[code]:.6f}", f"{run.search_dac_ua[code]:.6f}", f"{line[code]:.6f}")
                     for code in range(CODES)])
    else:
        figures = yield_figures(thresholds, run.draws, draws, RESIDUAL_LIMITS_UA)
        print(f"note: {DRAWS} draws with seed {SEED}, sigma {RAW_SIGMA_DAFF6ED_UA[corner]} uA about the model's "
              f"own raw offset")

    for note in bench.notes:
        print(f"note: {note}")
    print("note: CPU time: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in bench.cpu_s.items()))
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    for code, current in blocks.flips_ua.items():
        print(f"flip_code{code}_ua = {current:.4f}")
    print(f"dac_referred_step_ua = {blocks.front_end.referred_step_ua:.4f}")
    for _, name in PARAMETERS:
        print(f"{name} = {parameters[name]:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in RECORDS:
        sys.exit(f"usage: records.py {'|'.join(RECORDS)}")
    try:
        main(sys.argv[1])
    except MeasureError as error:
        sys.exit(f"error: {error}")
