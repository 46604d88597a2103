import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, read_wrdata  # noqa: E402
from measure import stimulus  # noqa: E402
from measure.benches import matching, print_figures  # noqa: E402
from measure.calibration import (SEARCH_VECTORS, SWEEP_VECTORS, calibration_figures,  # noqa: E402
                                 searches, sweep_decisions)
from measure.run import column_deck, environment, ngspice  # noqa: E402


def deck_text(title, sequence_file, vectors, header, netlist, logic):
    lines = column_deck(title, header, netlist, sequence_file, logic) + [""]
    if logic:
        lines += ["* the first search starts from a low SR latch",
                  ".ic v(xdut.xsa.q)=0 v(xdut.xsa.qb)={vdd}",
                  ""]
    # decisions within a few tens of nA of balance read out of code order at
    # reltol 1e-3 (tt sweep), and 3e-4 gives the same flip points as 1e-4
    lines += [".option reltol=3e-4",
              ".tran 200p {stimulus_stop}",
              ".control",
              "save " + " ".join(vectors),
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {Path(sequence_file).stem}.txt " + " ".join(vectors),
              "echo end of run",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def simulate(folder, sequence, vectors, logic):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    sequence_file = folder / f"{sequence.name}.spice"
    sequence_file.write_text(sequence.spice())
    deck = folder / f"{sequence.name}.sp"
    title = f"calibration: {sequence.name} run"
    deck.write_text(deck_text(title, sequence_file, vectors, header, netlist, logic))
    ngspice(deck, folder)
    return matching(read_wrdata(folder / f"{sequence.name}.txt", required=vectors), sequence)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))

    search_sequence = stimulus.build("calibration")
    found = searches(simulate(folder, search_sequence, SEARCH_VECTORS, logic=True), search_sequence, vdd)

    sweep_sequence = stimulus.build("sweep")
    decisions = sweep_decisions(simulate(folder, sweep_sequence, SWEEP_VECTORS, logic=False),
                                sweep_sequence, vdd)

    figures, notes = calibration_figures(found, decisions)
    print_figures(figures, notes)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
