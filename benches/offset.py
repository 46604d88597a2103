import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, find_threshold, logic_level, read_wrdata, value_at  # noqa: E402
from measure import stimulus  # noqa: E402
from measure.benches import trim_code  # noqa: E402
from measure.run import ROOT, environment, ngspice, standard_cells  # noqa: E402

CALIBRATION_CYCLES = 8
LSB_UA = 0.5
TOLERANCE_UA = 0.05
DECISION_MARGIN = 0.1e-9

# per bitline: 8.9 fF of Metal2 from the column's wire estimate and about
# 9 fF of 16 access-device drains and the precharge devices
BITLINE_FARAD = "18f"


def circuit(header, netlist, stimulus_file, itest_ua):
    lines = [f".include {header}",
             f".include {netlist}",
             f".include {standard_cells()}",
             f'.model cal_fsm_logic d_cosim simulation="ivlng" sim_args=["{ROOT}/build/logic/cal_fsm.vvp"] delay=10p',
             f".include {ROOT}/benches/include/cal_fsm_cosim.spice",
             f".include {stimulus_file}",
             f".include {ROOT}/benches/include/trim_from_logic.spice",
             "vdd vdd 0 {vdd}",
             "vddb vddb 0 {vdd}",
             "",
             "* drivers",
             "xdrv_pre_b pre_b src_pre_b vddb 0 sg13g2_buf_4",
             "xdrv_eq_b eq_b src_eq_b vddb 0 sg13g2_buf_4",
             "xdrv_sae sae src_sae vddb 0 sg13g2_buf_4",
             "xdrv_sel0 sel0 src_sel0 vddb 0 sg13g2_buf_2",
             "xdrv_sel1 sel1 src_sel1 vddb 0 sg13g2_buf_2",
             "xdrv_we we src_we vddb 0 sg13g2_buf_2",
             "xdrv_clk clk src_clk vddb 0 sg13g2_buf_1",
             "xdrv_rst_n rst_n src_rst_n vddb 0 sg13g2_buf_1",
             "xload dout_b dout vddb 0 sg13g2_inv_1",
             "",
             "* amplifier and DAC on the mux and the bitline capacitance",
             "xpre0 bl0 blb0 pre_b eq_b sel0 vdd 0 precharge",
             "xpre1 bl1 blb1 pre_b eq_b sel1 vdd 0 precharge",
             f"cbl0 bl0 0 {BITLINE_FARAD}",
             f"cblb0 blb0 0 {BITLINE_FARAD}",
             f"cbl1 bl1 0 {BITLINE_FARAD}",
             f"cblb1 blb1 0 {BITLINE_FARAD}",
             "xmux bl0 blb0 bl1 blb1 dl dlb sel0 sel1 we vdd 0 column_mux",
             "xfe dl dlb sn snb sae pre_b eq_b vbp vdd 0 sense_frontend",
             "xdac sn snb sae trim4 trim3 trim2 trim1 trim0 vdd 0 trim_dac",
             "xsa sn snb sae dout vdd 0 strongarm_latch",
             "",
             "* test current while a word line would be high; positive draws from DLB and reads as a one",
             f"i_test_dlb dlb 0 pulse(0 {max(itest_ua, 0.0):.4f}u 1.5n 50p 50p 2.95n 10n)",
             f"i_test_dl dl 0 pulse(0 {max(-itest_ua, 0.0):.4f}u 1.5n 50p 50p 2.95n 10n)"]
    return lines


class Sample:
    def __init__(self):
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.runs = 0

    def simulate(self, name, sequence, itest_ua, vectors, stop="{stimulus_stop}"):
        stimulus_file = self.folder / f"{name}.stimulus.spice"
        stimulus_file.write_text(sequence.spice())
        deck = self.folder / f"{name}.sp"
        lines = [f"offset {name}"] + circuit(self.header, self.netlist, stimulus_file, itest_ua)
        lines += [f".tran 200p {stop}", ".control", "run",
                  "set wr_singlescale", "set wr_vecnames",
                  f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end", ""]
        deck.write_text("\n".join(lines))
        ngspice(deck, self.folder)
        self.runs += 1
        return read_wrdata(self.folder / f"{name}.txt", required=vectors)

    def calibrate(self):
        sequence = stimulus.Stimulus("offset_calibration", tuple(stimulus.cal() for _ in range(CALIBRATION_CYCLES)))
        vectors = [f"v(trim{bit})" for bit in range(4, -1, -1)] + ["v(cal_done)"]
        waves = self.simulate("calibration", sequence, 0.0, vectors)
        end = sequence.stop_time
        if logic_level(value_at(waves.time, waves["v(cal_done)"], end), self.vdd) != 1:
            raise MeasureError("CAL_DONE is not high after the calibration cycles")
        return trim_code(waves, end, self.vdd)

    def decide(self, code, itest_ua):
        # the first comparison sets up the history of a calibration cycle; the
        # run stops once the second has latched, before the sense enable falls
        sequence = stimulus.Stimulus("offset_decision", (stimulus.sweep(code), stimulus.sweep(code)))
        last = sequence.comparisons[-1]
        sample = last.sae_fall_50 - DECISION_MARGIN
        waves = self.simulate(f"decision{self.runs}", sequence, itest_ua, ["v(dout)"],
                              stop=f"{sample * 1e9 + 0.05:.3f}n")
        level = logic_level(value_at(waves.time, waves["v(dout)"], sample), self.vdd)
        if level is None:
            raise MeasureError(f"DOUT is undecided at {itest_ua:+.3f} uA, code {code}")
        return bool(level)


def main():
    sample = Sample()
    code = sample.calibrate()
    balance_ua = (code - 16) * LSB_UA

    raw = find_threshold(lambda current: sample.decide(16, current),
                         start_ua=balance_ua, step_ua=LSB_UA, tolerance_ua=TOLERANCE_UA)
    residual = find_threshold(lambda current: sample.decide(code, current),
                              start_ua=0.0, step_ua=LSB_UA, tolerance_ua=TOLERANCE_UA)

    print(f"sar_code = {code}")
    print(f"raw_signed_ua = {raw.current_ua:.4f}")
    print(f"residual_signed_ua = {residual.current_ua:.4f}")
    print(f"raw_ua = {abs(raw.current_ua):.4f}")
    print(f"residual_ua = {abs(residual.current_ua):.4f}")
    print(f"simulations = {sample.runs}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
