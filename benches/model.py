import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, read_wrdata, stimulus  # noqa: E402
from measure.benches import matching, trim_code  # noqa: E402
from measure.dac import transfer  # noqa: E402
from measure.model import (PARAMETER_FILE, PARAMETERS, access_error_pct, access_sequence,  # noqa: E402
                           cell_current_ua, development, front_end, front_end_run, latch_delays,
                           latch_parameters, model_access, model_bench, parameters_include,
                           read_model_log, transistor_access)
from measure.run import END_OF_RUN, ROOT, column_deck, environment, ngspice, printed_values, standard_cells  # noqa: E402
from measure.search_run import Phase, Sample, plan, thresholds  # noqa: E402
from measure.trim import CODES, STEP_UA, ZERO_CODE  # noqa: E402

# latch inputs as in the latch's own bench: the read common mode at tt, through a sink's resistance
LATCH_COMMON_MODE_V = 0.16
LATCH_SINK_OHM = 3.7e3
# 3 mV lies inside the latch's own offset of about -4 mV, so the smaller difference is 10 mV
LATCH_DIFFERENCES_MV = (30.0, -30.0, 10.0, -10.0)
LATCH_CYCLE_NS = 10
LATCH_EDGE_NS = 0.05

# The front end's test current is the cell's with both bitlines at this fraction
# of VDD, near their clamped level; 50 mV there moves the cell's current by
# about 5% at tt.
CELL_LEVEL_GUESS = 0.6
# name, code and sign of the test current of each cycle
FRONT_END_CYCLES = (("code16", ZERO_CODE, 0), ("read_zero", ZERO_CODE, -1), ("read_one", ZERO_CODE, 1))

# The flip searches start about the flips of an ideal DAC with the swept step,
# referred to the data lines by a typical k_dac (0.96 to 1.08 at the locked
# corners in the CI run of commit daff6ed) and shifted by a typical raw offset
# at code 16. There the window holds every flip of dac_threshold at the locked
# corners (commit ad4643b) with 0.67 uA to spare, least at code 0 at ss_hot. It
# widens with the step, so that a DAC far from its design, as in the fault
# dac_unit_length, still ends in a figure rather than a crash.
FLIP_CODES = (0, ZERO_CODE, CODES - 1)
FLIP_K_DAC = 1.15
FLIP_CENTRE_UA = 0.5
FLIP_HALF_UA = 2.0
# four comparisons a code
FLIP_BRACKETS = 16

MODEL_SOURCES = ("column_array.sv", "trim_dac.sv", "sense_frontend.sv", "strongarm_latch.sv", "read_column.sv")


class Bench:
    def __init__(self):
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.cpu_s = {}
        self.notes = []

    def run(self, name, lines):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            log = ngspice(deck, self.folder)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu_s[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        return log.read_text()

    def head(self, title, drivers=True):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        if drivers:
            lines += [f".include {standard_cells()}", f".include {ROOT}/benches/include/loads.spice"]
        return lines + ["vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}"]

    def latch(self):
        """SAE-to-strobe time and the strobe-to-DOUT delay of each difference."""
        sae = ["0 0"]
        sources = {"sn": [], "snb": []}
        for index, difference in enumerate(LATCH_DIFFERENCES_MV):
            start = index * LATCH_CYCLE_NS
            sae += [f"{start + 2}n 0", f"{start + 2 + LATCH_EDGE_NS:g}n {{vdd}}",
                    f"{start + 5}n {{vdd}}", f"{start + 5 + LATCH_EDGE_NS:g}n 0"]
            # the difference changes while SAE is low
            for node, sign in (("sn", 1), ("snb", -1)):
                level = f"{LATCH_COMMON_MODE_V + sign * difference / 2e3:.6g}"
                points = sources[node]
                if points:
                    points += [f"{start - 3}n {points[-1].split()[1]}", f"{start - 3 + LATCH_EDGE_NS:g}n {level}"]
                else:
                    points.append(f"0 {level}")
        stop = len(LATCH_DIFFERENCES_MV) * LATCH_CYCLE_NS
        vectors = ("v(sae)", "v(xdut.strobe_b)", "v(dout)")
        lines = self.head("model: latch decisions at two differences of each sign") + [
            f"vsrc_sae src_sae 0 pwl({' '.join(sae)})",
            "xdrv_sae sae src_sae vddb 0 sg13g2_buf_4",
            f"vsn src_sn 0 pwl({' '.join(sources['sn'])})",
            f"vsnb src_snb 0 pwl({' '.join(sources['snb'])})",
            f"rsn src_sn sn {LATCH_SINK_OHM:g}",
            f"rsnb src_snb snb {LATCH_SINK_OHM:g}",
            "csn sn 0 {sn_load}",
            "csnb snb 0 {snb_load}",
            "xdut sn snb sae dout vdd 0 strongarm_latch",
            "xload dout_b dout vddb 0 sg13g2_inv_1",
            "* DOUT starts low, so the first decision must move it",
            ".ic v(xdut.q)=0 v(xdut.qb)={vdd}",
            f".tran 20p {stop}n",
            ".control", "save " + " ".join(vectors), "run", "set wr_singlescale", "set wr_vecnames",
            "wrdata latch.txt " + " ".join(vectors),
            f"echo {END_OF_RUN}", ".endc", ".end"]
        self.run("latch", lines)
        waves = read_wrdata(self.folder / "latch.txt", required=vectors)
        if abs(float(waves.time[-1]) - stop * 1e-9) > 1e-12:
            raise MeasureError(f"{waves.path} ends at {float(waves.time[-1]):.6g} s, not at {stop} ns")
        return latch_delays(waves.time, waves["v(sae)"], waves["v(xdut.strobe_b)"], waves["v(dout)"],
                            self.vdd, LATCH_DIFFERENCES_MV, LATCH_CYCLE_NS * 1e-9)

    def front_end(self, current_ua, t_strobe_ns):
        """One cycle of each of FRONT_END_CYCLES, with the latch held in reset."""
        operations = tuple(stimulus.sweep(code, itest_ua=sign * current_ua) for _, code, sign in FRONT_END_CYCLES)
        sequence = stimulus.Stimulus("model_front_end", operations, test_nodes=("bl0", "blb0"))
        sources = self.folder / "front_end.stimulus.spice"
        sources.write_text(sequence.spice())
        vectors = ("v(sae)", "v(sn)", "v(snb)", "v(bl0)", "v(blb0)")
        lines = self.head("model: sense front end reading a known current from each side, and at trim code 16") + [
            f".include {sources}",
            "",
            "* drivers",
            "xdrv_pre_b pre_b src_pre_b vddb 0 sg13g2_buf_4",
            "xdrv_eq_b eq_b src_eq_b vddb 0 sg13g2_buf_4",
            "xdrv_sae sae src_sae vddb 0 sg13g2_buf_4",
            "xdrv_sel0 sel0 src_sel0 vddb 0 sg13g2_buf_2",
            "xdrv_sel1 sel1 src_sel1 vddb 0 sg13g2_buf_2",
            "xdrv_we we src_we vddb 0 sg13g2_buf_2",
            *[f"xdrv_trim{bit} trim{bit} src_trim{bit} vddb 0 sg13g2_buf_1" for bit in range(4, -1, -1)],
            "xdrv_cal_done cal_done vddb vddb 0 sg13g2_buf_1",
            "* the latch stays in reset, so that no kickback disturbs the development",
            "xdrv_latch_sae latch_sae 0 vddb 0 sg13g2_buf_4",
            "",
            "* wire estimates between the blocks",
            "cw_bl0 bl0 0 {bitline_load}",
            "cw_blb0 blb0 0 {bitline_load}",
            "cw_bl1 bl1 0 {bitline_load}",
            "cw_blb1 blb1 0 {bitline_load}",
            "cw_dl dl 0 {dl_load}",
            "cw_dlb dlb 0 {dlb_load}",
            "cw_sn sn 0 {sn_load}",
            "cw_snb snb 0 {snb_load}",
            "",
            "xpre0 bl0 blb0 pre_b eq_b sel0 vdd 0 precharge",
            "xpre1 bl1 blb1 pre_b eq_b sel1 vdd 0 precharge",
            "xmux bl0 blb0 bl1 blb1 dl dlb sel0 sel1 we vdd 0 column_mux",
            "xfe dl dlb sn snb sae pre_b eq_b vbp vdd 0 sense_frontend",
            "xdac sn snb sae trim4 trim3 trim2 trim1 trim0 cal_done vdd 0 trim_dac",
            "xsa sn snb latch_sae dout vdd 0 strongarm_latch",
            "xload dout_b dout vddb 0 sg13g2_inv_1",
            "",
            ".tran 20p {stimulus_stop}",
            ".control", "save " + " ".join(vectors), "run", "set wr_singlescale", "set wr_vecnames",
            "wrdata front_end.txt " + " ".join(vectors),
            f"echo {END_OF_RUN}", ".endc", ".end"]
        self.run("front_end", lines)
        waves = matching(read_wrdata(self.folder / "front_end.txt", required=vectors), sequence)
        cycles = [(name, sign * current_ua, item.start)
                  for (name, _, sign), item in zip(FRONT_END_CYCLES, sequence.comparisons)]
        return front_end_run(waves.time, waves["v(sae)"], waves["v(sn)"], waves["v(snb)"], waves["v(bl0)"],
                             waves["v(blb0)"], cycles, t_strobe_ns, self.vdd)

    def flips(self, dac_step_ua):
        """Test current at the data lines that flips DOUT at each of FLIP_CODES, from a short search."""
        if not dac_step_ua > 0:
            raise MeasureError(f"the DAC step is {dac_step_ua} uA, not positive")
        referred = FLIP_K_DAC * dac_step_ua
        half = FLIP_HALF_UA * max(1.0, referred / STEP_UA)
        phases = []
        for code in FLIP_CODES:
            centre = (ZERO_CODE - code) * referred + FLIP_CENTRE_UA
            phases.append(Phase(f"code{code}", code, centre, half, 2 * half / FLIP_BRACKETS, lead_in=not phases))
        search = plan(phases, "model_flips")
        sample = Sample()
        try:
            waves, _ = sample.search(search, title="model: flip currents of the latch at trim codes 0, 16 and 31")
        finally:
            self.cpu_s.update(sample.cpu_s)
        self.notes += sample.notes
        found = thresholds(search, waves, self.vdd)
        for result in found.values():
            if result.bound:
                raise MeasureError(result.note())
        return {code: found[f"code{code}"].current_ua for code in FLIP_CODES}

    def dac_step(self, level):
        """End-point step of the DAC after calibration, its outputs held at the sense nodes' level."""
        lines = self.head("model: DAC current of every code into sense nodes held at their strobe level",
                          drivers=False)
        lines += ["vcal_done cal_done 0 {vdd}", "vsae sae 0 {vdd}", "vcode code 0 0"]
        for bit in range(4, -1, -1):
            weight = 2 ** bit
            lines.append(f"btrim{bit} trim{bit} 0 v = {{vdd}} * (floor((v(code) + 0.5) / {weight})"
                         f" - 2 * floor((v(code) + 0.5) / {2 * weight}))")
        lines += [f"vsn sn 0 {level:.4f}",
                  f"vsnb snb 0 {level:.4f}",
                  "xdut sn snb sae trim4 trim3 trim2 trim1 trim0 cal_done vdd 0 trim_dac",
                  ".control", "set wr_singlescale", "set wr_vecnames",
                  f"dc vcode 0 {CODES - 1} 1",
                  "wrdata dac.txt i(vsn) i(vsnb)",
                  f"echo {END_OF_RUN}", ".endc", ".end"]
        self.run("dac", lines)
        waves = read_wrdata(self.folder / "dac.txt", required=("i(vsn)", "i(vsnb)"), scale="v-sweep")
        codes = np.rint(waves.time)
        if not np.array_equal(codes, np.arange(CODES)) or np.max(np.abs(waves.time - codes)) > 1e-6:
            raise MeasureError(f"{waves.path} does not hold codes 0 to {CODES - 1} in order")
        return transfer(waves["i(vsn)"], waves["i(vsnb)"]).step_ua

    def cell(self, name, bitline, complement):
        """Read current of a cell holding zero, with BL and BLB held at the given levels."""
        names = ("i(vbl)", "i(vblb)", "v(xcell.q)")
        lines = self.head("model: read current of one cell holding zero, its bitlines at their read levels",
                          drivers=False)
        lines += ["vwl wl 0 {vdd}",
                  "xcell bl blb wl vdd 0 bitcell",
                  f"vbl bl 0 {bitline:.4f}",
                  f"vblb blb 0 {complement:.4f}",
                  ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
                  ".control", "op"]
        lines += [f"print {quantity}" for quantity in names]
        lines += [f"echo {END_OF_RUN}", ".endc", ".end"]
        text = self.run(name, lines)
        return cell_current_ua(printed_values(text, names, f"the run {name}"), self.vdd)

    def transistors(self, sequence):
        """Access time of each timed read on transistors, and the SAR's code."""
        sources = self.folder / "access.stimulus.spice"
        sources.write_text(sequence.spice())
        vectors = ("v(dout)", "v(wl0)", "v(wl15)") + tuple(f"v(trim{bit})" for bit in range(4, -1, -1))
        lines = column_deck("model: calibration, then reads of the nearest and farthest rows on transistors",
                            self.header, self.netlist, sources, logic=True)
        lines += [".tran 200p {stimulus_stop}",
                  ".control", "save " + " ".join(vectors), "run", "set wr_singlescale", "set wr_vecnames",
                  "wrdata access.txt " + " ".join(vectors),
                  f"echo {END_OF_RUN}", ".endc", ".end"]
        self.run("access", lines)
        waves = matching(read_wrdata(self.folder / "access.txt", required=vectors), sequence)
        access = transistor_access(waves.time, waves["v(dout)"], {0: waves["v(wl0)"], 15: waves["v(wl15)"]},
                                   sequence, self.vdd)
        return access, trim_code(waves, sequence.reads[0].start, self.vdd)

    def icarus(self, top, text, figures):
        """Build a testbench of the model and cal_fsm with the corner's parameters, run it, and return its output."""
        (self.folder / PARAMETER_FILE).write_text(parameters_include(figures))
        bench = self.folder / f"{top}.sv"
        bench.write_text(text)
        program = self.folder / f"{top}.vvp"
        sources = [str(ROOT / "model" / name) for name in MODEL_SOURCES] + [str(ROOT / "logic" / "cal_fsm.sv")]
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(self.folder), "-s", top,
                                "-o", str(program), *sources, str(bench)], capture_output=True, text=True)
        log = self.folder / "iverilog.log"
        log.write_text(built.stdout + built.stderr)
        if built.returncode != 0 or (built.stdout + built.stderr).strip():
            raise MeasureError(f"iverilog did not build the model cleanly (see {log})")

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        ran = subprocess.run(["vvp", "-n", str(program)], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s[top] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log = self.folder / "model.log"
        log.write_text(ran.stdout + ran.stderr)
        if ran.returncode != 0 or ran.stderr.strip():
            raise MeasureError(f"vvp exited with {ran.returncode} or wrote errors (see {log})")
        return ran.stdout, log

    def model(self, sequence, figures):
        """Access time of each timed read of the model in Icarus, and its SAR's code."""
        text, log = self.icarus("model_bench", model_bench(sequence), figures)
        run = read_model_log(text, str(log))
        return model_access(sequence, run), run.trim_code


@dataclass(frozen=True)
class BlockRuns:
    figures: dict
    latch: object
    fit: object
    front_end: object
    test_current_ua: float
    flips_ua: dict


def block_parameters(bench):
    """The model's parameters at the bench's corner, from the latch, front-end, DAC and cell runs."""
    t_strobe, delays = bench.latch()
    latch = latch_parameters(delays, 1e3 * bench.vdd)

    guess = CELL_LEVEL_GUESS * bench.vdd
    test_current = bench.cell("cell_guess", guess, guess)
    run = bench.front_end(test_current, t_strobe)
    fit = development({name: run.developments[name] for name in ("read_zero", "read_one")})
    step = bench.dac_step(run.sense_level_v)
    flips = bench.flips(step)
    frontend = front_end(fit, test_current, flips, step, t_strobe, latch.offset_mv)

    figures = {
        "i_cell_ua": bench.cell("cell", *run.bitlines_v),
        "t_settle_ns": frontend.t_settle_ns,
        "tau_sn_ns": frontend.tau_sn_ns,
        "r_t_kohm": frontend.r_t_kohm,
        "k_dac": frontend.k_dac,
        "i_offset_ua": frontend.i_offset_ua,
        "dac_step_ua": step,
        "t_strobe_ns": t_strobe,
        "t_0_ns": latch.t_0_ns,
        "tau_regen_ns": latch.tau_regen_ns,
        "v_ref_mv": 1e3 * bench.vdd,
        "latch_offset_mv": latch.offset_mv,
    }
    return BlockRuns(figures, latch, fit, frontend, test_current, flips)


def main():
    bench = Bench()
    blocks = block_parameters(bench)
    figures, latch, fit, frontend = blocks.figures, blocks.latch, blocks.fit, blocks.front_end

    sequence = access_sequence()
    transistor_ns, transistor_code = bench.transistors(sequence)
    model_ns, model_code = bench.model(sequence, figures)
    error, model_worst, transistor_worst = access_error_pct(model_ns, transistor_ns)

    print(f"note: DOUT falls {latch.edge_skew_ns * 1e3:+.1f} ps after it rises for one difference")
    print(f"note: the development fit lies within {fit.residual_mv:.2f} mV of the sense nodes")
    for note in bench.notes:
        print(f"note: {note}")
    for label in sorted(transistor_ns):
        print(f"note: {label}: {transistor_ns[label]:.4f} ns on transistors, {model_ns[label]:.4f} ns in the model")
    print("note: CPU time: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in bench.cpu_s.items()))
    print(f"access_error_pct = {error:.3f}")
    print(f"model_access_ns = {model_worst:.4f}")
    print(f"transistor_access_ns = {transistor_worst:.4f}")
    print(f"model_trim_code = {model_code}")
    print(f"transistor_trim_code = {transistor_code}")
    print(f"front_end_current_ua = {blocks.test_current_ua:.4f}")
    for code, current in blocks.flips_ua.items():
        print(f"flip_code{code}_ua = {current:.4f}")
    print(f"dac_referred_step_ua = {frontend.referred_step_ua:.4f}")
    print(f"model_strobe_gain_kohm = {frontend.strobe_gain_kohm:.4f}")
    for _, name in PARAMETERS:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
