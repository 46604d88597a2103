import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, bit_errors, read_wrdata  # noqa: E402
from measure import stimulus  # noqa: E402
from measure.run import ROOT, device_sizes, environment, ngspice, standard_cells  # noqa: E402

# kit mismatch coefficients of lv NMOS, per device: threshold in V*um, mobility factor in um
THRESHOLD_COEFFICIENT = 0.0039
MOBILITY_COEFFICIENT = 0.005
SIGMAS = 3
WEAK_DEVICES = ("xax_q", "xax_qb", "xpd_q", "xpd_qb")


def weak_shift(instance):
    width, length = device_sizes(ROOT / "circuits" / "bitcell.spice", instance)
    root_area = math.sqrt(width * length)
    return SIGMAS * THRESHOLD_COEFFICIENT / root_area, 1 - SIGMAS * MOBILITY_COEFFICIENT / root_area


def deck_text(row, bit, header, netlist):
    lines = [f"weak cell in row {row} holding {bit}, every other cell the complement",
             f".include {header}",
             f".include {netlist}",
             f".include {standard_cells()}",
             f".include {ROOT}/benches/stimulus/weak_cell_trim16_row{row}.spice",
             f".include {ROOT}/benches/include/column_drivers.spice",
             f".include {ROOT}/benches/include/trim_fixed.spice",
             f".include {ROOT}/circuits/read_column.spice",
             "vdd vdd 0 {vdd}",
             "vddb vddb 0 {vdd}",
             "xdut vdd 0 " + " ".join(f"wl{number}" for number in range(16))
             + " pre_b eq_b sel0 sel1 we din sae trim4 trim3 trim2 trim1 trim0 dout read_column"]

    for column in range(2):
        for other in range(16):
            state = bit if (other, column) == (row, 0) else 1 - bit
            cell = f"xdut.xcell_c{column}_r{other}"
            lines.append(f".ic v({cell}.q)={{vdd*{state}}} v({cell}.qb)={{vdd*{1 - state}}}")

    lines += [".tran 200p {stimulus_stop}", ".control"]
    for instance in WEAK_DEVICES:
        threshold, mobility = weak_shift(instance)
        device = f"n.xdut.xcell_c0_r{row}.{instance}.nsg13_lv_nmos"
        lines.append(f"alter {device} delvto={threshold:.6f}")
        lines.append(f"alter {device} factuo={mobility:.6f}")
    lines += ["run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata row{row}.txt v(dout)", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))

    errors = 0
    for row in range(16):
        bit = row % 2
        deck = folder / f"row{row}.sp"
        deck.write_text(deck_text(row, bit, header, netlist))
        ngspice(deck, folder)
        waves = read_wrdata(folder / f"row{row}.txt", required=("v(dout)",))
        sequence = stimulus.build("weak_cell", row=row, bit=bit, fixed_trim=True)
        reads = sequence.reads
        check = bit_errors(waves.time, waves["v(dout)"], [item.sample for item in reads],
                           [item.expected for item in reads], vdd)
        for line in check.describe():
            print(f"note: row {row}: {line}")
        errors += check.count

    print(f"bit_errors = {errors}")
    print("reads = 16")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
