import numpy as np
import pytest

from benches import dac_threshold
from measure import MeasureError
from measure.benches import dac_codes_figures
from measure.dac import Transfer, ends_from_thresholds, search_shift_lsb, transfer

STEP = 0.5


def ideal(step=STEP, offset=0.0):
    return Transfer(tuple(offset + (code - 16) * step for code in range(32)))


def write_sweep(path, sn_ua, snb_ua, scale="v-sweep"):
    rows = [f"{scale} i(vsn) i(vsnb)"]
    rows += [f"{code} {sn * 1e-6:.9e} {snb * 1e-6:.9e}" for code, (sn, snb) in enumerate(zip(sn_ua, snb_ua))]
    path.write_text("\n".join(rows) + "\n")


def units(extra_snb=0, unit=0.25):
    """Currents of the code units into SN and of the rest, the fixed unit and extra_snb into SNB."""
    sn = [code * unit for code in range(32)]
    snb = [(31 - code + 1 + extra_snb) * unit for code in range(32)]
    return sn, snb


# the transfer

def test_ideal_transfer_has_its_step_and_ends():
    result = ideal()
    assert result.step_ua == pytest.approx(0.5)
    assert result.low_ua == pytest.approx(-8.0)
    assert result.high_ua == pytest.approx(7.5)
    assert result.dnl_lsb == pytest.approx(0.0, abs=1e-12)
    assert result.inl_lsb == pytest.approx(0.0, abs=1e-12)
    assert result.monotonic


def test_offset_moves_no_figure_and_gain_doubles_the_step():
    assert ideal(offset=3.0).step_ua == pytest.approx(0.5)
    assert ideal(offset=3.0).low_ua == pytest.approx(-8.0)
    assert ideal(step=1.0).step_ua == pytest.approx(1.0)
    assert ideal(step=1.0).high_ua == pytest.approx(15.0)


def test_one_short_step_shows_in_dnl_and_inl():
    currents = [(code - 16) * STEP for code in range(32)]
    # code 10 sits 0.25 uA high: the step into it is 1.5 steps and out of it 0.5
    currents[10] += 0.25
    result = Transfer(tuple(currents))
    assert result.dnl_lsb == pytest.approx(0.5)
    assert result.inl_lsb == pytest.approx(0.5)
    assert result.monotonic


def test_a_dip_is_not_monotonic():
    currents = [(code - 16) * STEP for code in range(32)]
    currents[20] -= 0.75
    assert not Transfer(tuple(currents)).monotonic


def test_falling_transfer_fails_dnl():
    result = Transfer(tuple((16 - code) * STEP for code in range(32)))
    assert result.step_ua == pytest.approx(-0.5)
    with pytest.raises(MeasureError, match="falls"):
        result.dnl_lsb


def test_transfer_needs_32_finite_codes():
    with pytest.raises(MeasureError, match="32 codes"):
        Transfer(tuple(range(31)))
    with pytest.raises(MeasureError, match="not a number"):
        Transfer(tuple([float("nan")] + list(range(31))))


def test_transfer_is_sn_less_snb_in_microamps():
    sn, snb = units()
    result = transfer(np.array(sn) * 1e-6, np.array(snb) * 1e-6)
    assert result.step_ua == pytest.approx(0.5)
    assert result.currents_ua[16] == pytest.approx(0.0)
    # swapped sides give a falling transfer
    assert transfer(np.array(snb) * 1e-6, np.array(sn) * 1e-6).step_ua == pytest.approx(-0.5)


def test_search_shift_of_one_unit_is_half_a_step():
    sn, snb = units()
    codes = transfer(np.array(sn) * 1e-6, np.array(snb) * 1e-6)
    search_sn, search_snb = units(extra_snb=1)
    search = transfer(np.array(search_sn) * 1e-6, np.array(search_snb) * 1e-6)
    assert search_shift_lsb(codes, search.currents_ua[16]) == pytest.approx(-0.5)


# the bench's files

def test_dac_codes_figures_from_files(tmp_path):
    write_sweep(tmp_path / "dac_codes.txt", *units())
    write_sweep(tmp_path / "dac_search.txt", *units(extra_snb=1))
    figures, notes = dac_codes_figures(tmp_path, 1.2)
    assert figures["step_ua"] == pytest.approx(0.5)
    assert figures["low_ua"] == pytest.approx(-8.0)
    assert figures["high_ua"] == pytest.approx(7.5)
    assert figures["search_shift_lsb"] == pytest.approx(-0.5)
    assert figures["search_shift_spread_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert notes == []


def test_dac_codes_figures_need_every_code(tmp_path):
    sn, snb = units()
    write_sweep(tmp_path / "dac_codes.txt", sn[:31], snb[:31])
    write_sweep(tmp_path / "dac_search.txt", *units(extra_snb=1))
    with pytest.raises(MeasureError, match="codes 0 to 31"):
        dac_codes_figures(tmp_path, 1.2)


def test_dac_codes_figures_fail_on_a_time_scale_or_a_missing_file(tmp_path):
    write_sweep(tmp_path / "dac_codes.txt", *units(), scale="time")
    write_sweep(tmp_path / "dac_search.txt", *units(extra_snb=1))
    with pytest.raises(MeasureError, match="not v-sweep"):
        dac_codes_figures(tmp_path, 1.2)
    (tmp_path / "dac_codes.txt").unlink()
    with pytest.raises(MeasureError, match="not found"):
        dac_codes_figures(tmp_path, 1.2)


# ends from the flip currents

def test_ends_from_ideal_flip_currents():
    ends = ends_from_thresholds({0: 8.3, 16: 0.3, 31: -7.2})
    assert ends.step_ua == pytest.approx(0.5)
    assert ends.low_ua == pytest.approx(-8.0)
    assert ends.high_ua == pytest.approx(7.5)


def test_ends_scale_with_a_doubled_step():
    ends = ends_from_thresholds({0: 16.0, 16: 0.0, 31: -15.0})
    assert ends.step_ua == pytest.approx(1.0)
    assert ends.low_ua == pytest.approx(-16.0)


def test_ends_with_rising_flip_currents_fail():
    with pytest.raises(MeasureError, match="do not fall"):
        ends_from_thresholds({0: -8.0, 16: 0.0, 31: 7.5})


def test_ends_need_codes_0_16_and_31():
    with pytest.raises(MeasureError, match="codes"):
        ends_from_thresholds({0: 8.0, 15: 0.5, 31: -7.5})


def test_threshold_phases_centre_on_an_ideal_dac_at_a_hundredth():
    phases = dac_threshold.phases()
    assert [(phase.code, phase.centre_ua) for phase in phases] == [(0, 8.0), (16, 0.0), (31, -7.5)]
    assert [phase.lead_in for phase in phases] == [True, False, False]
    for phase in phases:
        assert 2 * phase.half_ua / 2 ** phase.comparisons <= 0.01
        assert 2 * phase.half_ua / 2 ** (phase.comparisons - 1) > 0.01
