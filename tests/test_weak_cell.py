from pathlib import Path

import numpy as np
import pytest

from benches.weak_cell import (CELLS, Mismatch, alter_lines, cell_currents, check_applied, check_reads,
                               current_figures, current_ratio, data_line_level, operating_point_names,
                               printed_values, read_mismatch, weak_shift)
from measure import MeasureError
from measure import stimulus
from measure.wrdata import Waveforms

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
NS = 1e-9

# sg13_lv_nmos in the kit's ngspice mismatch library
KIT = Mismatch(threshold_v_um=0.0039, mobility_um=0.005, width_m=4e-9, length_m=2e-9)
KIT_TEXT = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9

.param sg13g2_lv_pmos_delvto_mm  = 0.0022
"""

# recorded at tt from the bitcell's access (0.15 x 0.8 um) and pull-down (0.36 x 0.13 um) devices
ACCESS = (0.15, 0.8)
PULL_DOWN = (0.36, 0.13)


def shifts():
    return {"xax_q": weak_shift(*ACCESS, KIT), "xax_qb": weak_shift(*ACCESS, KIT),
            "xpd_q": weak_shift(*PULL_DOWN, KIT), "xpd_qb": weak_shift(*PULL_DOWN, KIT)}


# kit mismatch

def test_kit_mismatch_is_read(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(KIT_TEXT)
    assert read_mismatch(path) == KIT


@pytest.mark.parametrize("text, message", [
    (KIT_TEXT.replace(".param sg13g2_lv_nmos_dl_mm      = 2e-9\n", ""), "sg13g2_lv_nmos_dl_mm, found 0"),
    (KIT_TEXT.replace("= 0.005", "= 0.005x"), "not a number"),
    (KIT_TEXT.replace("= 4e-9", "= -4e-9"), "not positive"),
    (KIT_TEXT + ".param sg13g2_lv_nmos_delvto_mm = 0.004\n", "delvto_mm, found 2"),
])
def test_garbled_kit_mismatch_fails(tmp_path, text, message):
    path = tmp_path / "mismatch.lib"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_mismatch(path)


def test_missing_kit_mismatch_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_mismatch(tmp_path / "nokit" / "mismatch.lib")


# shift values

def test_shift_of_the_access_device():
    # 3 x 3.9 mV um over the root of 0.12 um2, 3 x 0.005 um over it, 12 nm narrower, 6 nm longer
    shift = weak_shift(*ACCESS, KIT)
    assert shift["delvto"] == pytest.approx(0.0337750, rel=1e-5)
    assert shift["factuo"] == pytest.approx(0.9566987, rel=1e-6)
    assert shift["w"] == pytest.approx(0.138e-6, rel=1e-9)
    assert shift["l"] == pytest.approx(0.806e-6, rel=1e-9)


def test_shift_of_the_pull_down_device():
    shift = weak_shift(*PULL_DOWN, KIT)
    assert shift["delvto"] == pytest.approx(0.0540833, rel=1e-5)
    assert shift["factuo"] == pytest.approx(0.9306625, rel=1e-6)
    assert shift["w"] == pytest.approx(0.348e-6, rel=1e-9)
    assert shift["l"] == pytest.approx(0.136e-6, rel=1e-9)


def test_shift_scales_with_sigma_and_area():
    single = weak_shift(*ACCESS, KIT, sigmas=1)
    assert single["delvto"] == pytest.approx(0.0337750 / 3, rel=1e-5)
    assert single["w"] == pytest.approx(0.146e-6, rel=1e-9)
    # four times the area halves the threshold and mobility terms
    larger = weak_shift(0.3, 1.6, KIT)
    assert larger["delvto"] == pytest.approx(0.0337750 / 2, rel=1e-5)
    assert 1 - larger["factuo"] == pytest.approx((1 - 0.9566987) / 2, rel=1e-5)
    with pytest.raises(MeasureError, match="no area"):
        weak_shift(0.0, 0.8, KIT)


def test_alter_lines_name_the_kit_device():
    lines = alter_lines("xdut.xcell_c0_r5", {"xax_q": weak_shift(*ACCESS, KIT)})
    assert lines == ["alter n.xdut.xcell_c0_r5.xax_q.nsg13_lv_nmos delvto=0.0337749907",
                     "alter n.xdut.xcell_c0_r5.xax_q.nsg13_lv_nmos factuo=0.95669873",
                     "alter n.xdut.xcell_c0_r5.xax_q.nsg13_lv_nmos w=1.38e-07",
                     "alter n.xdut.xcell_c0_r5.xax_q.nsg13_lv_nmos l=8.06e-07"]
    assert alter_lines("xwidth", {"xpd_q": weak_shift(*PULL_DOWN, KIT)}, ("w",)) == [
        "alter n.xwidth.xpd_q.nsg13_lv_nmos w=3.48e-07"]


# the shift in a recorded run

def test_recorded_row_run_applied_every_term():
    text = (CASES / "weak_cell_row5.log").read_text()
    check_applied(text, "xdut.xcell_c0_r5", shifts(), "row 5")


def test_recorded_row_run_against_twice_the_shift_fails():
    text = (CASES / "weak_cell_row5.log").read_text()
    doubled = shifts()
    doubled["xpd_qb"] = weak_shift(*PULL_DOWN, KIT, sigmas=6)
    with pytest.raises(MeasureError, match=r"xpd_qb.nsg13_lv_nmos\[delvto\] is 0.0540832691"):
        check_applied(text, "xdut.xcell_c0_r5", doubled, "row 5")


def test_run_that_printed_no_parameters_fails():
    text = (CASES / "weak_cell_row5.log").read_text()
    with pytest.raises(MeasureError, match="found 0"):
        check_applied(text, "xdut.xcell_c0_r6", shifts(), "row 6")


# read current

def recorded_currents():
    text = (CASES / "weak_cell_operating_point.log").read_text()
    return cell_currents(printed_values(text, operating_point_names(), "recorded"), VDD)


def test_recorded_read_currents():
    currents = recorded_currents()
    assert currents["nominal"] == pytest.approx(20.77947, rel=1e-6)
    assert currents["weak"] == pytest.approx(17.36263, rel=1e-6)
    # the cell holding a one draws through BLB, through its other access and pull-down pair
    assert currents["weak_one"] == pytest.approx(17.36263, rel=1e-6)
    assert currents["threshold"] == pytest.approx(19.55781, rel=1e-6)

    figures, notes = current_figures(currents)
    assert figures["cell_current_ua"] == pytest.approx(20.77947, rel=1e-6)
    assert figures["weak_cell_current_ua"] == pytest.approx(17.36263, rel=1e-6)
    assert figures["current_ratio"] == pytest.approx(0.835566, rel=1e-5)
    assert notes[0] == "threshold shift alone: 0.9412 of the nominal read current"
    assert [note.split()[0] for note in notes] == ["threshold", "mobility", "width", "length"]


def test_current_ratio_known_answers():
    assert current_ratio(20.0, 17.0) == pytest.approx(0.85)
    assert current_ratio(10.0, 17.0) == pytest.approx(1.7)
    with pytest.raises(MeasureError, match="nominal cell draws"):
        current_ratio(-20.0, 17.0)
    with pytest.raises(MeasureError, match="weak cell draws"):
        current_ratio(20.0, 0.0)


@pytest.mark.parametrize("zero, one", [(17.0, 18.0), (18.0, 17.0)])
def test_weak_current_is_the_lower_state_in_either_order(zero, one):
    currents = {"nominal": 20.0, "weak": zero, "weak_one": one,
                "threshold": 19.0, "mobility": 19.1, "width": 18.7, "length": 19.9}
    figures, _ = current_figures(currents)
    assert figures["weak_cell_current_ua"] == 17.0
    assert figures["current_ratio"] == pytest.approx(0.85)


def test_term_without_effect_fails():
    currents = {"nominal": 20.0, "weak": 17.0, "weak_one": 17.0,
                "threshold": 19.0, "mobility": 19.1, "width": 20.0, "length": 19.9}
    with pytest.raises(MeasureError, match="width shift alone .* did not take effect"):
        current_figures(currents)


def test_cell_in_the_wrong_state_fails():
    text = (CASES / "weak_cell_operating_point.log").read_text()
    values = printed_values(text, operating_point_names(), "recorded")
    values["v(xweak_one.q)"] = 0.05
    with pytest.raises(MeasureError, match="weak_one does not hold 1"):
        cell_currents(values, VDD)


def test_missing_or_garbled_operating_point_fails():
    text = (CASES / "weak_cell_operating_point.log").read_text()
    with pytest.raises(MeasureError, match=r"i\(vbl_width\), found 0"):
        printed_values(text.replace("i(vbl_width) =", "i(vbl_wide) ="), operating_point_names(), "recorded")
    with pytest.raises(MeasureError, match="not a number"):
        printed_values(text.replace("-1.939711657e-05", "-1.93971e-0x"), operating_point_names(), "recorded")
    with pytest.raises(MeasureError, match="found 2"):
        printed_values(text + "i(vbl_weak) = 1e-6\n", operating_point_names(), "recorded")
    assert len(operating_point_names()) == 3 * len(CELLS)


# bit check

def dout_trace(sequence, levels, initial):
    """DOUT that moves to each level 4 ns into its read's cycle."""
    t, v, level = [0.0], [initial], initial
    for item, new in zip(sequence.reads, levels):
        edge = item.start + 4 * NS
        t += [edge, edge + 50e-12]
        v += [level, new]
        level = new
    t.append(sequence.stop_time)
    v.append(level)
    return np.array(t), np.array(v)


@pytest.mark.parametrize("bit", [0, 1])
def test_reads_that_move_dout_pass(bit):
    sequence = stimulus.build("weak_cell", row=3, bit=bit, trim=16)
    t, dout = dout_trace(sequence, [VDD * (1 - bit), VDD * bit], VDD * bit)
    assert check_reads(t, dout, sequence.reads, VDD) == (0, [])


@pytest.mark.parametrize("bit", [0, 1])
@pytest.mark.parametrize("level", [0.0, VDD])
def test_dout_stuck_at_its_power_up_level_fails(bit, level):
    sequence = stimulus.build("weak_cell", row=3, bit=bit, trim=16)
    t = np.array([0.0, sequence.stop_time])
    dout = np.array([level, level])
    failures, lines = check_reads(t, dout, sequence.reads, VDD)
    assert failures == 2
    assert len(lines) == 2


def test_weak_read_that_leaves_dout_fails_once():
    sequence = stimulus.build("weak_cell", row=4, bit=0, trim=16)
    t, dout = dout_trace(sequence, [VDD, VDD], 0.0)
    failures, lines = check_reads(t, dout, sequence.reads, VDD)
    assert failures == 1
    assert lines == [f"row 4 at {sequence.reads[1].sample:.4g} s: read 1 where 0 was expected"]


def test_data_line_level_at_the_strobe():
    sequence = stimulus.build("weak_cell", row=2, bit=0, trim=16)
    item = sequence.reads[1]
    t = np.linspace(0.0, sequence.stop_time, 30001)
    sae = np.zeros_like(t)
    for read in sequence.reads:
        sae = np.where((t > read.start + 1.5 * NS) & (t < read.start + 4.5 * NS), VDD, sae)
    strobe_b = np.where((t > item.start + 1.7 * NS) & (t < item.start + 4.7 * NS), 0.0, VDD)
    dl = np.where(t < item.start + 1.6 * NS, 0.85, 0.80)
    waves = Waveforms("synthetic.txt", ["time", "v(sae)", "v(xdut.xsa.strobe_b)", "v(xdut.dl)", "v(xdut.dlb)"],
                      t, {"v(sae)": sae, "v(xdut.xsa.strobe_b)": strobe_b, "v(xdut.dl)": dl,
                          "v(xdut.dlb)": np.full_like(t, 0.9)})
    # the weak cell holds 0 and draws through DL, which is 0.80 V once the strobe falls
    assert data_line_level(waves, item, VDD) == pytest.approx(0.80, abs=1e-3)
    with pytest.raises(MeasureError, match="no strobe"):
        data_line_level(waves, sequence.reads[0], VDD)
