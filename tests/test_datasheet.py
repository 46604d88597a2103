import numpy as np
import pytest

from measure import MeasureError
from measure import stimulus
from measure.datasheet import (ACCESS_VECTORS, access_time, conditions, dac_transfers, offset_samples, read_access,
                               read_figures, slowest_read)
from measure.wrdata import Waveforms

VDD = 1.2
ACCESS = stimulus.build("access")


def by_cycle(cycle):
    return next(read for read in ACCESS.reads if read.cycle == cycle)


# run conditions

def test_conditions_from_the_deck_header(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at ss, 1.08 V, 100 C, res wcs, cap wcs, hbt wcs\n.lib models\n")
    found = conditions(deck, "ss_hot")
    assert (found.process, found.vdd, found.temp) == ("ss", 1.08, 100.0)
    assert str(found) == "ss_hot (ss, 1.08 V, 100 C)"
    deck.write_text("* run at tt, 1.2 V, 27 C\n")
    assert str(conditions(deck, "tt")) == "tt (1.20 V, 27 C)"
    deck.write_text("* run at fs, 1.32 V, -20 C\n")
    assert conditions(deck, "fs_cold").temp == -20.0


def test_conditions_need_the_header(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("access: calibration, then reads\n* run at tt, 1.2 V, 27 C\n")
    with pytest.raises(MeasureError, match="does not give"):
        conditions(deck, "tt")
    with pytest.raises(MeasureError, match="not found"):
        conditions(tmp_path / "absent.sp", "tt")


# printed figures

def test_read_figures_takes_whole_names(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("note: CPU time\nsar_code = 16\nraw_signed_ua = -1.3125\nraw_ua = 1.3125\n"
                   "residual_signed_ua = 0.0625\n")
    assert read_figures(log, ("raw_signed_ua", "residual_signed_ua")) == {
        "raw_signed_ua": -1.3125, "residual_signed_ua": 0.0625}


def test_read_figures_fails_on_a_missing_garbled_or_repeated_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("error: the search run stopped\n")
    with pytest.raises(MeasureError, match="no raw_signed_ua"):
        read_figures(log, ("raw_signed_ua",))
    log.write_text("raw_signed_ua = 1.2.3\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_figures(log, ("raw_signed_ua",))
    log.write_text("raw_signed_ua = 0.5\nraw_signed_ua = 0.5\n")
    with pytest.raises(MeasureError, match="printed twice"):
        read_figures(log, ("raw_signed_ua",))
    with pytest.raises(MeasureError, match="not found"):
        read_figures(tmp_path / "absent.log", ("raw_signed_ua",))


# access

def test_slowest_read_is_the_one_named(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("note: worst access row0_col0_bit0_cycle11\ntime_ns = 1.35\n")
    read = slowest_read(log, ACCESS)
    assert (read.cycle, read.row, read.column, read.expected) == (11, 0, 0, 0)


def test_slowest_read_must_match_the_sequence(tmp_path):
    log = tmp_path / "post.log"
    # cycle 11 reads row 0; row 15 is the read before it
    log.write_text("note: worst access row15_col0_bit0_cycle11\n")
    with pytest.raises(MeasureError, match="not row 15"):
        slowest_read(log, ACCESS)
    log.write_text("note: worst access row0_col0_bit0_cycle14\n")
    with pytest.raises(MeasureError, match="no read in cycle 14"):
        slowest_read(log, ACCESS)
    log.write_text("time_ns = 1.35\n")
    with pytest.raises(MeasureError, match="0 lines"):
        slowest_read(log, ACCESS)


def access_table(read=None, dout_fall_ns=2.85, glitch=False, stop=ACCESS.stop_time):
    """Waveforms that hold every saved vector, with one read's WL and DOUT drawn in."""
    read = read or by_cycle(11)
    base = read.start * 1e9
    edges = [1.5, 1.55, dout_fall_ns, dout_fall_ns + 0.05, 4.5, 4.55]
    times = np.array(sorted({0.0, base - 1.0} | {base + edge for edge in edges} | {stop * 1e9})) * 1e-9
    word = np.where((times >= (base + 1.55) * 1e-9) & (times <= (base + 4.5) * 1e-9), VDD, 0.0)
    dout = np.where(times >= (base + dout_fall_ns + 0.05) * 1e-9, 0.0, VDD)
    if glitch:
        # a second fall after a bounce moves the access time to the last crossing
        late = (base + dout_fall_ns + 0.5) * 1e-9
        times = np.sort(np.concatenate((times, [late, late + 0.05e-9, late + 0.1e-9])))
        word = np.where((times >= (base + 1.55) * 1e-9) & (times <= (base + 4.5) * 1e-9), VDD, 0.0)
        dout = np.where(times >= (base + dout_fall_ns + 0.05) * 1e-9, 0.0, VDD)
        dout[np.isclose(times, late + 0.05e-9, rtol=0, atol=1e-15)] = VDD
    columns = {name: np.zeros_like(times) for name in ACCESS_VECTORS}
    columns[f"v(wl{read.row})"] = word
    columns["v(dout)"] = dout
    return Waveforms("access.txt", ["time"] + list(columns), times, columns)


def test_access_time_from_word_line_to_dout():
    read = by_cycle(11)
    word, dout = access_time(access_table(read), read, VDD)
    assert (dout - word) * 1e9 == pytest.approx(1.35, abs=1e-6)
    assert (word - read.start) * 1e9 == pytest.approx(1.525, abs=1e-6)


def test_access_time_takes_the_last_crossing():
    read = by_cycle(11)
    word, dout = access_time(access_table(read, glitch=True), read, VDD)
    # the bounce returns to 0 at 0.55 ns after the first fall
    assert (dout - word) * 1e9 == pytest.approx(1.35 + 0.55, abs=1e-6)


def test_access_time_of_a_read_that_does_not_move_fails():
    read = by_cycle(11)
    waves = access_table(read, dout_fall_ns=20.0)
    with pytest.raises(MeasureError, match="does not move"):
        access_time(waves, read, VDD)


def write_access_run(folder, corner="tt", label="row0_col0_bit0_cycle11", stop=ACCESS.stop_time):
    run = folder / "spec" / "access" / corner
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n")
    (run / "post.log").write_text(f"note: worst access {label}\ntime_ns = 1.35\n")
    waves = access_table(stop=stop)
    rows = [" ".join(waves.names)]
    rows += [" ".join(f"{value:.10e}" for value in [instant] + [waves[name][index] for name in waves.names[1:]])
             for index, instant in enumerate(waves.time)]
    (run / "access.txt").write_text("\n".join(rows) + "\n")
    return folder


def test_read_access_of_a_run(tmp_path):
    found = read_access(write_access_run(tmp_path), "tt")
    assert found.read.cycle == 11
    assert found.conditions.vdd == 1.2
    assert (found.dout_s - found.word_line_s) * 1e9 == pytest.approx(1.35, abs=1e-6)


def test_read_access_of_a_short_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="ends at"):
        read_access(write_access_run(tmp_path, stop=ACCESS.stop_time / 2 + 5e-9), "tt")


def test_read_access_of_a_missing_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_access(write_access_run(tmp_path), "ss_hot")


# offset

def write_samples(folder, corner, raws, residuals, skip=()):
    for number, (raw, residual) in enumerate(zip(raws, residuals), start=1):
        if number in skip:
            continue
        sample = folder / "spec" / "offset" / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(
            f"sar_code = 16\nraw_signed_ua = {raw}\nresidual_signed_ua = {residual}\nraw_ua = {abs(raw)}\n")
    return folder


def test_offset_samples_in_sample_order(tmp_path):
    # eleven samples, so that sample 10 sorts after 9 and not after 1
    raws = [0.0625 * number for number in range(1, 12)]
    residuals = [-0.0625 * number for number in range(1, 12)]
    write_samples(tmp_path, "tt", raws, residuals)
    write_samples(tmp_path, "ss_hot", [1.0], [0.5])
    found = offset_samples(tmp_path, "tt")
    assert list(found["raw_signed_ua"]) == raws
    assert list(found["residual_signed_ua"]) == residuals
    assert list(offset_samples(tmp_path, "ss_hot")["raw_signed_ua"]) == [1.0]


def test_offset_samples_with_a_gap_fail(tmp_path):
    write_samples(tmp_path, "tt", [0.1, 0.2, 0.3], [0.0, 0.0, 0.0], skip=(2,))
    with pytest.raises(MeasureError, match="samples 2 of 3 are missing"):
        offset_samples(tmp_path, "tt")


def test_offset_samples_of_a_failed_sample_fail(tmp_path):
    write_samples(tmp_path, "tt", [0.1, 0.2], [0.0, 0.0])
    (tmp_path / "spec" / "offset" / "tt_sample_2" / "command.log").write_text("error: timestep too small\n")
    with pytest.raises(MeasureError, match="no raw_signed_ua, residual_signed_ua"):
        offset_samples(tmp_path, "tt")


def test_offset_samples_of_a_missing_corner_fail(tmp_path):
    write_samples(tmp_path, "tt", [0.1], [0.0])
    with pytest.raises(MeasureError, match="no samples of the offset bench at ss_hot"):
        offset_samples(tmp_path, "ss_hot")


# trim DAC

def write_dac_run(folder, corner, sn_ua, snb_ua, header="* run at tt, 1.2 V, 27 C", codes=None):
    run = folder / "spec" / "dac_codes" / corner
    run.mkdir(parents=True)
    (run / "run.sp").write_text(header + "\n")
    codes = range(32) if codes is None else codes
    rows = [" v-sweep i(vsn) i(vsnb)"]
    rows += [f" {code:.10e} {sn * 1e-6:.10e} {snb * 1e-6:.10e}" for code, sn, snb in zip(codes, sn_ua, snb_ua)]
    (run / "dac_codes.txt").write_text("\n".join(rows) + "\n")


def test_dac_transfers_with_tt_first(tmp_path):
    sn = [0.25 * code for code in range(32)]
    snb = [0.25 * (32 - code) for code in range(32)]
    write_dac_run(tmp_path, "ss_hot", sn, snb, header="* run at ss, 1.08 V, 100 C")
    write_dac_run(tmp_path, "tt", sn, snb)
    found = dac_transfers(tmp_path)
    assert list(found) == ["tt", "ss_hot"]
    assert found["ss_hot"].conditions.vdd == 1.08
    # SN less SNB rises with the code; the reverse would fall
    difference = found["tt"].difference_ua
    assert difference[0] == pytest.approx(-8.0)
    assert difference[16] == pytest.approx(0.0, abs=1e-9)
    assert difference[31] == pytest.approx(7.5)


def test_dac_transfers_need_every_code_in_order(tmp_path):
    codes = list(range(32))
    codes[3], codes[4] = 4, 3
    write_dac_run(tmp_path, "tt", [0.0] * 32, [0.0] * 32, codes=codes)
    with pytest.raises(MeasureError):
        dac_transfers(tmp_path)


def test_dac_transfers_of_a_short_sweep_fail(tmp_path):
    write_dac_run(tmp_path, "tt", [0.0] * 31, [0.0] * 31)
    with pytest.raises(MeasureError, match="codes 0 to 31"):
        dac_transfers(tmp_path)


def test_dac_transfers_refuse_mismatch_samples_and_empty_runs(tmp_path):
    with pytest.raises(MeasureError, match="no dac_codes runs"):
        dac_transfers(tmp_path)
    write_dac_run(tmp_path, "tt_sample_1", [0.0] * 32, [0.0] * 32)
    with pytest.raises(MeasureError, match="mismatch sample"):
        dac_transfers(tmp_path)
