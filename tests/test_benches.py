import numpy as np
import pytest

from measure import MeasureError
from measure import stimulus
from measure.benches import (STARTUP_BAND_V, dac_gating_figures, matching, settled_since, startup_figures,
                             trim_code)
from measure.wrdata import Waveforms

VDD = 1.2


def table(time, **vectors):
    names = ["time"] + list(vectors)
    columns = {name: np.asarray(values, dtype=float) for name, values in vectors.items()}
    return Waveforms("synthetic.txt", names, np.asarray(time, dtype=float), columns)


def test_trim_code_reads_msb_first():
    high, low = VDD, 0.0
    # 10110 is 22; 01001 would be 9 if the bit order were swapped
    waves = table([0.0, 1.0], **{
        "v(trim4)": [high, high], "v(trim3)": [low, low], "v(trim2)": [high, high],
        "v(trim1)": [high, high], "v(trim0)": [low, low]})
    assert trim_code(waves, 0.5, VDD) == 22


def test_trim_code_undecided_bit_fails():
    waves = table([0.0, 1.0], **{f"v(trim{bit})": [0.0, 0.0] for bit in range(5)})
    waves._columns["v(trim2)"] = np.array([0.6, 0.6])
    with pytest.raises(MeasureError, match="TRIM2 is undecided"):
        trim_code(waves, 0.5, VDD)


def test_settled_since_finds_the_last_excursion():
    t = np.linspace(0.0, 10.0, 1001)
    v = np.where(t < 3.0, 1.0, 0.5)
    v = np.where((t > 6.0) & (t < 6.5), 0.6, v)
    # 0.6 is outside a 50 mV band about 0.5, so settling ends after 6.5, not at 3
    assert settled_since(t, v, 9.0, 0.05, 0.0) == pytest.approx(6.5, abs=0.011)
    assert settled_since(t, v, 9.0, 0.2, 0.0) == pytest.approx(3.0, abs=0.011)


def test_settled_since_interpolates_between_coarse_samples():
    # the band is entered halfway between the samples at 1 and 2, from above or from below
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert settled_since(t, np.array([1.0, 0.6, 0.5, 0.5]), 3.0, 0.05, 0.0) == pytest.approx(1.5)
    assert settled_since(t, np.array([0.0, 0.4, 0.5, 0.5]), 3.0, 0.05, 0.0) == pytest.approx(1.5)
    assert settled_since(t, np.array([1.0, 0.7, 0.5, 0.5]), 3.0, 0.05, 0.0) == pytest.approx(1.75)


def test_settled_since_starts_between_samples():
    # the value at start is interpolated, so the segment up to the first sample counts
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([1.0, 0.5, 0.5])
    assert settled_since(t, v, 2.0, 0.05, 0.5) == pytest.approx(0.9)
    with pytest.raises(MeasureError, match="before it starts"):
        settled_since(t, v, 0.5, 0.05, 1.0)


def test_settled_since_already_settled():
    t = np.linspace(0.0, 1.0, 11)
    assert settled_since(t, np.ones_like(t), 0.9, 0.01, 0.2) == pytest.approx(0.2)


def test_run_must_end_with_its_sequence():
    sequence = stimulus.build("supply")
    short = table([0.0, sequence.stop_time / 2], **{"v(dout)": [0.0, 0.0]})
    with pytest.raises(MeasureError, match="ends at"):
        matching(short, sequence)
    whole = table([0.0, sequence.stop_time], **{"v(dout)": [0.0, 0.0]})
    assert matching(whole, sequence) is whole


def write_table(path, time, columns):
    rows = [" ".join(["time", *columns])]
    rows += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns.values())]
    path.write_text("\n".join(rows) + "\n")


def write_startup(folder, vbd_final=0.66, vbp_tau=1e-6, vbd_tau=0.2e-6, zero_tau=0.1e-6, stop=30e-6,
                  scales=(1.0, 2.0), supply_top=1.0, drop=()):
    # the ramped copies see the same ramp here and the fast copy's VBP settles
    # twice as slowly, so the worst comes from it; the zero-current copy has
    # full VDD from the start and its gate line settles from t = 0
    t = np.linspace(0.0, stop, 3001)
    vdd = np.minimum(t / 10e-6, 1.0) * VDD * supply_top
    after = np.clip(t - 10e-6, 0.0, None)
    columns = {}
    for ramp, scale in zip(("slow", "fast"), scales):
        columns[f"v(vdd_{ramp})"] = vdd
        columns[f"v(x{ramp}.vbp)"] = 0.68 - 0.3 * np.exp(-after / (vbp_tau * scale))
        columns[f"v(x{ramp}.xfe.vclamp)"] = np.full_like(t, 0.16)
        columns[f"v(x{ramp}.xdac.vbd)"] = vbd_final + 0.2 * np.exp(-after / vbd_tau)
    columns["v(vdd_zero)"] = np.full_like(t, VDD)
    columns["v(xzero.vbp)"] = np.full_like(t, 0.68)
    columns["v(xzero.xfe.vclamp)"] = np.full_like(t, 0.16)
    columns["v(xzero.xdac.vbd)"] = vbd_final + (VDD - vbd_final) * np.exp(-t / zero_tau)
    for name in drop:
        del columns[name]
    write_table(folder / "startup.txt", t, columns)


def test_startup_settling_is_timed_from_the_supply(tmp_path):
    # a 0.3 V step decaying with tau from the ramp's end enters a 5 mV band
    # after tau ln(60); VDD reaches 99% 0.1 us before the ramp ends
    write_startup(tmp_path)
    figures, _ = startup_figures(tmp_path, VDD)
    assert figures["vbp_settle_us_slow"] == pytest.approx(np.log(60) + 0.1, abs=0.02)
    assert figures["vbp_settle_us_fast"] == pytest.approx(2 * np.log(60) + 0.1, abs=0.02)
    assert figures["vbd_settle_us_slow"] == pytest.approx(0.2 * np.log(40) + 0.1, abs=0.02)
    assert figures["vclamp_settle_us_fast"] == pytest.approx(0.0)
    assert figures["settle_us"] == figures["vbp_settle_us_fast"]
    # 0.54 V decaying with 0.1 us from t = 0 enters the band after 0.1 ln(108) us
    assert figures["vbd_settle_us_zero"] == pytest.approx(0.1 * np.log(108), abs=0.02)


def test_startup_slow_start_from_zero_is_the_worst(tmp_path):
    write_startup(tmp_path, zero_tau=2e-6)
    figures, _ = startup_figures(tmp_path, VDD)
    assert figures["settle_us"] == figures["vbd_settle_us_zero"]
    assert figures["settle_us"] == pytest.approx(2 * np.log(108), abs=0.05)


def test_startup_stuck_reference_fails_the_row(tmp_path):
    # a gate line held at VDD looks settled; it must read as the whole run
    write_startup(tmp_path, vbd_final=1.0)
    figures, notes = startup_figures(tmp_path, VDD)
    assert any("did not start in the slow case" in note for note in notes)
    assert figures["vbd_settle_us_slow"] == pytest.approx(30.0 - 9.9, abs=0.02)
    assert figures["settle_us"] >= 20.0


def test_startup_still_moving_fails_the_row(tmp_path):
    write_startup(tmp_path, vbp_tau=4e-6)
    figures, notes = startup_figures(tmp_path, VDD)
    assert any("v(xfast.vbp) is still moving" in note for note in notes)
    assert figures["vbp_settle_us_fast"] == pytest.approx(30.0 - 9.9, abs=0.02)
    assert figures["settle_us"] == figures["vbp_settle_us_fast"]


def test_startup_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        startup_figures(tmp_path, VDD)


def ramped_vbp_settle_us(tau_us):
    # the band is taken about the level at 30 us, 20 us after the ramp ends
    return 0.1 - tau_us * np.log(STARTUP_BAND_V / 0.3 + np.exp(-20.0 / tau_us))


def test_startup_worst_of_either_ramp(tmp_path):
    write_startup(tmp_path, scales=(2.0, 1.0))
    figures, _ = startup_figures(tmp_path, VDD)
    assert figures["vbp_settle_us_slow"] == pytest.approx(ramped_vbp_settle_us(2.0), abs=1e-3)
    assert figures["vbp_settle_us_fast"] == pytest.approx(ramped_vbp_settle_us(1.0), abs=1e-3)
    assert figures["settle_us"] == figures["vbp_settle_us_slow"]


@pytest.mark.parametrize("tau_us", [0.5, 1.0])
def test_startup_settling_scales_with_the_time_constant(tmp_path, tau_us):
    write_startup(tmp_path, vbp_tau=tau_us * 1e-6)
    figures, _ = startup_figures(tmp_path, VDD)
    assert figures["vbp_settle_us_slow"] == pytest.approx(ramped_vbp_settle_us(tau_us), abs=1e-3)
    assert figures["vbp_settle_us_fast"] == pytest.approx(ramped_vbp_settle_us(2 * tau_us), abs=1e-3)


def test_startup_final_levels(tmp_path):
    write_startup(tmp_path, vbd_final=0.5)
    figures, _ = startup_figures(tmp_path, VDD)
    assert figures["vbp_v_slow"] == pytest.approx(0.68, abs=1e-5)
    assert figures["vclamp_v_fast"] == pytest.approx(0.16, abs=1e-9)
    assert figures["vbd_v_slow"] == pytest.approx(0.5, abs=1e-9)
    assert figures["vbd_v_zero"] == pytest.approx(0.5, abs=1e-9)


def test_startup_supply_that_never_reaches_99_percent_fails(tmp_path):
    write_startup(tmp_path, supply_top=0.98)
    with pytest.raises(MeasureError, match="no rise crossing"):
        startup_figures(tmp_path, VDD)


def test_startup_run_too_short_after_the_ramp_fails(tmp_path):
    # a line flagged as still moving would get only 0.6 us as its lower bound
    write_startup(tmp_path, stop=10.5e-6)
    with pytest.raises(MeasureError, match="too soon"):
        startup_figures(tmp_path, VDD)


def test_startup_missing_vector_fails(tmp_path):
    write_startup(tmp_path, drop=["v(xfast.xdac.vbd)"])
    with pytest.raises(MeasureError, match=r"no vector 'v\(xfast.xdac.vbd\)'"):
        startup_figures(tmp_path, VDD)


def test_startup_truncated_file_fails(tmp_path):
    write_startup(tmp_path)
    path = tmp_path / "startup.txt"
    text = path.read_text()
    path.write_text(text[:len(text) - 40])
    with pytest.raises(MeasureError, match="truncated"):
        startup_figures(tmp_path, VDD)


def test_startup_garbled_row_fails(tmp_path):
    write_startup(tmp_path)
    path = tmp_path / "startup.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "e+-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 101 has a field"):
        startup_figures(tmp_path, VDD)


def write_gating(folder, low_ua=(0.0, 0.0), high_ua=(3.4, 3.4), stop=60e-9, sae_rises=True):
    t = np.linspace(0.0, stop, 601)
    sense = t > 30.05e-9
    sae = np.where(sense, VDD, 0.0) if sae_rises else np.zeros_like(t)
    columns = {
        "i(v.xdut.vprobe_sn)": np.where(sense, high_ua[0], low_ua[0]) * 1e-6,
        "i(v.xdut.vprobe_snb)": np.where(sense, high_ua[1], low_ua[1]) * 1e-6,
        "v(xdut.sn)": np.where(sense, 0.18, 0.0),
        "v(xdut.snb)": np.where(sense, 0.17, 0.004),
        "v(sae)": sae,
    }
    write_table(folder / "dac_gating.txt", t, columns)


def test_gating_adds_the_magnitudes_of_both_sides(tmp_path):
    write_gating(tmp_path, low_ua=(0.02, -0.01))
    figures, _ = dac_gating_figures(tmp_path, VDD)
    assert figures["sae_low_ua"] == pytest.approx(0.03)
    assert figures["sae_low_sn_ua"] == pytest.approx(0.02)
    assert figures["sae_low_snb_ua"] == pytest.approx(-0.01)
    assert figures["sae_low_sn_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["sae_low_snb_mv"] == pytest.approx(4.0)
    assert figures["sae_high_ua"] == pytest.approx(6.8)
    assert figures["sae_high_sn_ua"] == pytest.approx(3.4)
    assert figures["sae_high_snb_ua"] == pytest.approx(3.4)
    assert figures["sae_high_sn_mv"] == pytest.approx(180.0)
    assert figures["sae_high_snb_mv"] == pytest.approx(170.0)


def test_gating_ungated_dac_shows_its_current(tmp_path):
    write_gating(tmp_path, low_ua=(3.41, 3.41))
    figures, _ = dac_gating_figures(tmp_path, VDD)
    assert figures["sae_low_ua"] == pytest.approx(6.82)


@pytest.mark.parametrize("options, match", [({"sae_rises": False}, "SAE is not high"),
                                            ({"stop": 50e-9}, "ends at")])
def test_gating_run_of_another_sequence_fails(tmp_path, options, match):
    write_gating(tmp_path, **options)
    with pytest.raises(MeasureError, match=match):
        dac_gating_figures(tmp_path, VDD)


def test_gating_missing_vector_fails(tmp_path):
    write_gating(tmp_path)
    text = (tmp_path / "dac_gating.txt").read_text().replace("i(v.xdut.vprobe_snb)", "i(vother)")
    (tmp_path / "dac_gating.txt").write_text(text)
    with pytest.raises(MeasureError):
        dac_gating_figures(tmp_path, VDD)
