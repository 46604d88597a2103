import math

import numpy as np
import pytest

from measure import MeasureError
from measure.benches import POST
from measure.noise import BAND_HZ, band_rms, corner_frequency, noise_figures, read_operating_point, value_at_frequency

VDD = 1.2
FREQUENCY = np.logspace(3, 10, 141)


# band integration

def test_white_noise_over_a_band():
    density = np.full_like(FREQUENCY, 10e-9)
    assert band_rms(FREQUENCY, density, 1e3, 1e9) == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-9)


def test_flicker_noise_gives_the_logarithm():
    # 1/f power: K ln(f2/f1), here over exactly three decades
    density = np.sqrt(1e-12 / FREQUENCY)
    assert band_rms(FREQUENCY, density, 1e4, 1e7) == pytest.approx(math.sqrt(1e-12 * math.log(1e3)), rel=1e-9)


def test_band_edges_between_sweep_points():
    # edges off the grid must be interpolated, not moved to the nearest point
    density = np.full_like(FREQUENCY, 1e-9)
    low, high = 1.5e3, 2e9
    assert band_rms(FREQUENCY, density, low, high) == pytest.approx(1e-9 * math.sqrt(high - low), rel=1e-9)


def test_single_pole_skirt():
    # S^2 = S0^2 / (1 + (f/fp)^2); from fp to 1000 fp its integral is fp (atan(1000) - pi/4)
    pole = 1e6
    frequency = np.logspace(6, 9, 3001)
    density = 1e-8 / np.sqrt(1 + (frequency / pole) ** 2)
    expected = 1e-8 * math.sqrt(pole * (math.atan(1000) - math.pi / 4))
    assert band_rms(frequency, density, 1e6, 1e9) == pytest.approx(expected, rel=1e-4)


def test_density_is_squared_not_summed():
    # twice the density is twice the rms, not four times and not the square root of two
    density = np.full_like(FREQUENCY, 1e-9)
    once = band_rms(FREQUENCY, density, 1e3, 1e9)
    assert band_rms(FREQUENCY, 2 * density, 1e3, 1e9) == pytest.approx(2 * once, rel=1e-12)


def test_band_outside_the_sweep_fails():
    density = np.full_like(FREQUENCY, 1e-9)
    with pytest.raises(MeasureError, match="not within the sweep"):
        band_rms(FREQUENCY, density, 100.0, 1e9)
    with pytest.raises(MeasureError, match="not within the sweep"):
        band_rms(FREQUENCY, density, 1e3, 2e10)
    with pytest.raises(MeasureError, match="not within the sweep"):
        band_rms(FREQUENCY, density, 1e9, 1e3)


def test_negative_or_missing_density_fails():
    density = np.full_like(FREQUENCY, 1e-9)
    density[5] = -1e-9
    with pytest.raises(MeasureError, match="negative"):
        band_rms(FREQUENCY, density, 1e3, 1e9)
    density[5] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        band_rms(FREQUENCY, density, 1e3, 1e9)


def test_falling_frequencies_fail():
    with pytest.raises(MeasureError, match="rising"):
        band_rms(FREQUENCY[::-1], np.ones_like(FREQUENCY), 1e3, 1e9)


# the response

def pole_response(dc, pole, frequency=FREQUENCY):
    return dc / np.sqrt(1 + (frequency / pole) ** 2)


def test_corner_frequency_of_a_single_pole():
    # 20 points a decade, interpolated on log axes, lands within 0.5%
    assert corner_frequency(FREQUENCY, pole_response(4e3, 3e8), 1e3) == pytest.approx(3e8, rel=5e-3)
    fine = np.logspace(3, 10, 7001)
    assert corner_frequency(fine, pole_response(4e3, 3e8, fine), 1e3) == pytest.approx(3e8, rel=1e-5)


def test_corner_frequency_beyond_the_sweep_fails():
    with pytest.raises(MeasureError, match="does not fall 3 dB"):
        corner_frequency(FREQUENCY, pole_response(4e3, 1e12), 1e3)


def test_value_at_frequency_interpolates_on_log_axes():
    frequency = np.array([1e3, 1e5])
    values = np.array([1.0, 100.0])
    assert value_at_frequency(frequency, values, 1e4) == pytest.approx(10.0)
    with pytest.raises(MeasureError, match="outside the sweep"):
        value_at_frequency(frequency, values, 1e6)


# the bench's files

def write_table(path, scale, name, frequency, values):
    rows = [f" {scale} {name}"] + [f" {f:.10e} {v:.10e}" for f, v in zip(frequency, values)]
    path.write_text("\n".join(rows) + "\n")


def write_run(folder, density=20e-9, dc_ohm=4e3, pole=3e8, strobe_b=VDD, sn=0.20, snb=0.20,
              gain_frequency=FREQUENCY):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise_op.txt").write_text(
        " vdd v(sn) v(snb) v(dl) v(dlb) v(xfe.vclamp) v(vbp) v(xsa.strobe_b)\n"
        f" {VDD} {sn} {snb} 0.75 0.75 0.16 0.70 {strobe_b}\n")
    write_table(folder / "noise_spectrum.txt", "frequency", "onoise_spectrum", FREQUENCY,
                density * pole_response(1.0, pole))
    write_table(folder / "noise_gain.txt", "frequency", "transimpedance", gain_frequency,
                pole_response(dc_ohm, pole, gain_frequency))
    return folder


def test_figures_of_a_known_front_end(tmp_path):
    pole = 3e8
    figures, notes = noise_figures(write_run(tmp_path, pole=pole), VDD)
    low, high = BAND_HZ
    output = 20e-9 * math.sqrt(pole * (math.atan(high / pole) - math.atan(low / pole)))
    assert figures["output_noise_uv"] == pytest.approx(output * 1e6, rel=1e-3)
    assert figures["transimpedance_kohm"] == pytest.approx(4.0, rel=1e-6)
    assert figures["noise_na"] == pytest.approx(output / 4e3 * 1e9, rel=1e-3)
    assert figures["bandwidth_mhz"] == pytest.approx(300.0, rel=5e-3)
    assert figures["sense_node_v"] == pytest.approx(0.20)
    assert figures["drift_na"] < figures["noise_na"]
    assert notes


def test_figures_follow_the_transimpedance(tmp_path):
    # twice the transimpedance at the same output noise halves the referred figure
    once = noise_figures(write_run(tmp_path / "once"), VDD)[0]["noise_na"]
    twice = noise_figures(write_run(tmp_path / "twice", dc_ohm=8e3), VDD)[0]["noise_na"]
    assert twice == pytest.approx(once / 2, rel=1e-9)


def test_post_knows_the_bench():
    assert POST["noise"] is noise_figures


def test_latch_out_of_reset_fails(tmp_path):
    with pytest.raises(MeasureError, match="not held in reset"):
        noise_figures(write_run(tmp_path, strobe_b=0.0), VDD)


def test_unbalanced_front_end_fails(tmp_path):
    with pytest.raises(MeasureError, match="not balanced"):
        noise_figures(write_run(tmp_path, snb=0.25), VDD)


def test_different_sweeps_fail(tmp_path):
    with pytest.raises(MeasureError, match="same frequencies"):
        noise_figures(write_run(tmp_path, gain_frequency=FREQUENCY * 1.01), VDD)


def test_swapped_files_fail(tmp_path):
    folder = write_run(tmp_path)
    spectrum = (folder / "noise_spectrum.txt").read_text()
    (folder / "noise_spectrum.txt").write_text((folder / "noise_gain.txt").read_text())
    (folder / "noise_gain.txt").write_text(spectrum)
    with pytest.raises(MeasureError, match="no vector 'onoise_spectrum'"):
        noise_figures(folder, VDD)


def test_missing_or_truncated_files_fail(tmp_path):
    folder = write_run(tmp_path)
    text = (folder / "noise_spectrum.txt").read_text()
    (folder / "noise_spectrum.txt").write_text(text[:-20])
    with pytest.raises(MeasureError, match="truncated"):
        noise_figures(folder, VDD)
    (folder / "noise_gain.txt").unlink()
    (folder / "noise_spectrum.txt").write_text(text)
    with pytest.raises(MeasureError, match="not found"):
        noise_figures(folder, VDD)


def test_operating_point_file_is_checked(tmp_path):
    path = tmp_path / "noise_op.txt"
    path.write_text(" vdd v(sn)\n 1.2 0.2\n")
    assert read_operating_point(path, ("v(sn)",)) == {"vdd": 1.2, "v(sn)": 0.2}
    with pytest.raises(MeasureError, match="no v\\(snb\\)"):
        read_operating_point(path, ("v(snb)",))
    path.write_text(" vdd v(sn)\n 1.2\n")
    with pytest.raises(MeasureError, match="1 values for 2 names"):
        read_operating_point(path)
    path.write_text(" vdd v(sn)\n 1.2 nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        read_operating_point(path)
    path.write_text(" vdd v(sn)\n 1.2 0.2\n 1.2 0.2\n")
    with pytest.raises(MeasureError, match="3 lines"):
        read_operating_point(path)
    with pytest.raises(MeasureError, match="not found"):
        read_operating_point(tmp_path / "absent.txt")
