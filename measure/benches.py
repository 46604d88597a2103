import os
from pathlib import Path

import numpy as np

from . import stimulus
from .bits import bit_errors, logic_level
from .dac import search_shift_lsb, transfer
from .trim import CODES, ZERO_CODE
from .waveform import average, crossing, crossings, difference_at, value_at, worst
from .errors import MeasureError
from .noise import noise_figures
from .wrdata import read_wrdata


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def supply_voltage():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {value!r}, not a number") from None


def matching(waves, sequence):
    """The run must have played this sequence to its end, or its samples mean nothing."""
    end = float(waves.time[-1])
    if abs(end - sequence.stop_time) > 1e-12:
        raise MeasureError(f"{waves.path} ends at {end:.6g} s, but sequence {sequence.name} "
                           f"ends at {sequence.stop_time:.6g} s")
    return waves


def trim_code(waves, instant, vdd):
    """TRIM[4:0] at an instant, from v(trim4) .. v(trim0)."""
    code = 0
    for bit in range(4, -1, -1):
        level = logic_level(float(_at(waves, f"v(trim{bit})", instant)), vdd)
        if level is None:
            raise MeasureError(f"TRIM{bit} is undecided at {instant:.4g} s")
        code = code * 2 + level
    return code


def _at(waves, name, instant):
    return value_at(waves.time, waves[name], instant)


def column_figures(folder, vdd):
    sequence = stimulus.build("column")
    waves = matching(read_wrdata(folder / "column.txt", required=("v(dout)",)), sequence)
    reads = sequence.reads
    check = bit_errors(waves.time, waves["v(dout)"], [item.sample for item in reads],
                       [item.expected for item in reads], vdd)
    first = reads[0]
    figures = {
        "bit_errors": check.count,
        "reads": check.samples,
        "trim_code": trim_code(waves, first.start, vdd),
    }
    return figures, check.describe()


def print_figures(figures, notes=()):
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value}")


def _smallest(figures):
    name, value = worst({key: -number for key, number in figures.items()})
    return name, -value


def settled_since(t, v, instant, band, start):
    """Earliest time after start from which v stays within band of its value at instant.

    The entry into the band is interpolated between the last sample outside it
    and the next one, because the simulator's steps in a slow tail can be as
    long as the settling time that is measured.
    """
    if not start <= instant:
        raise MeasureError(f"settling from {start:.6g} s is judged at {instant:.6g} s, before it starts")
    final = value_at(t, v, instant)
    inside = (t > start) & (t < instant)
    times = np.concatenate(([start], t[inside], [instant]))
    deviation = np.concatenate(([value_at(t, v, start)], v[inside], [final])) - final
    outside = np.abs(deviation) > band
    if not outside.any():
        return float(start)
    last = np.nonzero(outside)[0][-1]
    before, after = deviation[last], deviation[last + 1]
    fraction = (before - np.copysign(band, before)) / (before - after)
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def _edge_between(t, v, level, edge, start, stop, what):
    instant = crossing(t, v, level, edge, after=start)
    if instant > stop:
        raise MeasureError(f"{what} has no {edge} crossing of {level:.3g} V "
                           f"between {start:.6g} and {stop:.6g} s")
    return instant


def access_figures(folder, vdd):
    sequence = stimulus.build("access")
    names = ["v(dout)", "v(sae)", "v(wl0)", "v(wl15)", "v(xdut.xsa.strobe_b)",
             "v(xdut.bl0)", "v(xdut.blb0)", "v(xdut.bl1)", "v(xdut.blb1)",
             "v(xdut.dl)", "v(xdut.dlb)", "v(xdut.sn)", "v(xdut.snb)",
             "v(xdut.vbp)", "v(xdut.xfe.vclamp)", "v(xdut.xfe.cs)", "v(xdut.xfe.csb)"]
    waves = matching(read_wrdata(folder / "access.txt", required=names), sequence)
    t = waves.time
    half = vdd / 2
    reads = sequence.reads

    check = bit_errors(t, waves["v(dout)"], [item.sample for item in reads],
                       [item.expected for item in reads], vdd)
    if check.count:
        raise MeasureError("the access run read wrong data: " + "; ".join(check.describe()))

    access, swing, skew = {}, {}, {}
    bias_line, clamp_line = {}, {}
    load_vds, clamp_vsg, sense_level = {}, {}, {}
    settling, development, difference = {}, {}, {}
    moves = np.sort(np.concatenate([crossings(t, waves["v(dout)"], half, "rise"),
                                    crossings(t, waves["v(dout)"], half, "fall")]))
    for item in reads:
        label = f"row{item.row}_col{item.column}_bit{item.expected}_cycle{item.cycle}"

        # every edge must belong to this cycle, or a missing one would borrow the next read's
        t_word = _edge_between(t, waves[f"v(wl{item.row})"], half, "rise", item.start, item.sample,
                               f"WL{item.row} in {label}")
        t_sae = _edge_between(t, waves["v(sae)"], half, "rise", item.start, item.sample, f"SAE in {label}")
        t_sae_fall = _edge_between(t, waves["v(sae)"], half, "fall", t_sae, item.sample, f"SAE in {label}")
        t_strobe = _edge_between(t, waves["v(xdut.xsa.strobe_b)"], half, "fall", t_sae, t_sae_fall,
                                 f"the strobe in {label}")
        skew[label] = abs(t_sae - t_word) * 1e12

        # output valid at its last crossing before the sample, so a glitch counts to its end
        early = moves[(moves >= item.start) & (moves < t_word)]
        if early.size:
            raise MeasureError(f"DOUT of {label} crossed 50% at {early[0]:.6g} s, before its word line")
        late = moves[(moves >= t_word) & (moves <= item.sample)]
        if late.size:
            access[label] = (late[-1] - t_word) * 1e9

        swing[label] = 1e3 * max(
            abs(difference_at(t, waves["v(xdut.bl0)"], waves["v(xdut.blb0)"], t_strobe)),
            abs(difference_at(t, waves["v(xdut.bl1)"], waves["v(xdut.blb1)"], t_strobe)))

        idle = t_sae - 0.1e-9
        bias_line[label] = 1e3 * abs(value_at(t, waves["v(xdut.vbp)"], t_strobe)
                                     - value_at(t, waves["v(xdut.vbp)"], idle))
        clamp_line[label] = 1e3 * abs(value_at(t, waves["v(xdut.xfe.vclamp)"], t_strobe)
                                      - value_at(t, waves["v(xdut.xfe.vclamp)"], idle))

        vclamp = value_at(t, waves["v(xdut.xfe.vclamp)"], t_strobe)
        load_vds[label] = vdd - max(value_at(t, waves["v(xdut.dl)"], t_strobe),
                                    value_at(t, waves["v(xdut.dlb)"], t_strobe))
        clamp_vsg[label] = max(value_at(t, waves["v(xdut.xfe.cs)"], t_strobe),
                               value_at(t, waves["v(xdut.xfe.csb)"], t_strobe)) - vclamp
        sense_level[label] = max(value_at(t, waves["v(xdut.sn)"], t_strobe),
                                 value_at(t, waves["v(xdut.snb)"], t_strobe))

        settle = max(settled_since(t, waves[name], t_strobe, 0.02, t_word)
                     for name in ("v(xdut.dl)", "v(xdut.dlb)"))
        settling[label] = (settle - t_word) * 1e9
        development[label] = (t_strobe - settle) * 1e9
        difference[label] = 1e3 * abs(difference_at(t, waves["v(xdut.sn)"], waves["v(xdut.snb)"], t_strobe))

    if not access:
        raise MeasureError("no read in the access run moved DOUT")

    notes = [f"worst access {worst(access)[0]}"]
    figures = {
        "time_ns": worst(access)[1],
        "bitline_swing_mv": worst(swing)[1],
        "reads_timed": len(access),
        "sae_wl_skew_ps": worst(skew)[1],
        "vbp_deviation_mv": worst(bias_line)[1],
        "vclamp_deviation_mv": worst(clamp_line)[1],
        "load_vds_v": _smallest(load_vds)[1],
        "clamp_vsg_v": worst(clamp_vsg)[1],
        "sense_node_v": worst(sense_level)[1],
        "settling_ns": worst(settling)[1],
        "development_ns": _smallest(development)[1],
        "sense_difference_mv": _smallest(difference)[1],
        "trim_code": trim_code(waves, reads[0].start, vdd),
    }
    return figures, notes


def supply_figures(folder, vdd):
    sequence = stimulus.build("supply")
    waves = matching(read_wrdata(folder / "supply.txt", required=("v(dout)", "i(vdd)")), sequence)
    reads = sequence.reads
    check = bit_errors(waves.time, waves["v(dout)"], [item.sample for item in reads],
                       [item.expected for item in reads], vdd)
    if check.count:
        raise MeasureError("the supply run read wrong data: " + "; ".join(check.describe()))
    start, stop = sequence.windows["average"]

    # i(vdd) is negative while the source delivers current
    current = -average(waves.time, waves["i(vdd)"], start, stop)
    if not current > 0:
        raise MeasureError(f"VDD delivers {current * 1e6:.4g} uA on average, so i(vdd) has the wrong sign")
    averaged = sum(start <= item.start < stop for item in reads)
    return {"average_ua": current * 1e6, "reads_averaged": averaged}, []


STARTUP_BAND_V = 5e-3
STARTUP_HELD_S = 5e-6


def startup_figures(folder, vdd):
    """Settling of the bias lines after VDD is valid, in each supply case.

    A line still moving near the end of the run, or a DAC reference whose gate
    line ends near VDD (stuck at zero current, which looks settled), gets the
    whole time from VDD valid to the end of the run as a lower bound, with a
    note, so that the row fails rather than the run.
    """
    cases = ("slow", "fast", "zero")
    lines = {"vbp": "vbp", "vclamp": "xfe.vclamp", "vbd": "xdac.vbd"}
    required = [f"v({name})" for case in cases
                for name in [f"vdd_{case}"] + [f"x{case}.{node}" for node in lines.values()]]
    waves = read_wrdata(folder / "startup.txt", required=required)
    t = waves.time
    end = float(t[-1])

    figures, notes = {}, []
    for case in cases:
        supply = waves[f"v(vdd_{case})"]
        supply_valid = float(t[0]) if supply[0] >= 0.99 * vdd else crossing(t, supply, 0.99 * vdd, "rise")
        if end - supply_valid <= STARTUP_HELD_S:
            raise MeasureError(f"the run ends {(end - supply_valid) * 1e6:.3g} us after VDD is valid "
                               f"in the {case} case, too soon to show any line settled")
        for label, node in lines.items():
            name = f"v(x{case}.{node})"
            final = value_at(t, waves[name], end)
            settled = settled_since(t, waves[name], end, STARTUP_BAND_V, supply_valid)
            if settled > end - STARTUP_HELD_S:
                notes.append(f"{name} is still moving {(end - settled) * 1e6:.2f} us before the end of the run; "
                             "its settling time is a lower bound")
                settled = end
            if label == "vbd" and vdd - final < 0.3:
                notes.append(f"the DAC reference did not start in the {case} case: its gate line ends at "
                             f"{final:.3f} V; its settling time is a lower bound")
                settled = end
            figures[f"{label}_settle_us_{case}"] = (settled - supply_valid) * 1e6
            figures[f"{label}_v_{case}"] = final
    settle = max(value for name, value in figures.items() if "_settle_us_" in name)
    return {"settle_us": settle, **figures}, notes


def dac_codes_figures(folder, vdd):
    """Transfer of the trim DAC after calibration, and its shift while CAL_DONE is low."""
    names = ("i(vsn)", "i(vsnb)")
    found = {}
    for run in ("codes", "search"):
        waves = read_wrdata(folder / f"dac_{run}.txt", required=names, scale="v-sweep")
        codes = np.rint(waves.time)
        if not np.array_equal(codes, np.arange(CODES)) or np.max(np.abs(waves.time - codes)) > 1e-6:
            raise MeasureError(f"{waves.path} does not hold codes 0 to {CODES - 1} in order")
        found[run] = transfer(waves["i(vsn)"], waves["i(vsnb)"])
    codes, search = found["codes"], found["search"]
    notes = [] if codes.monotonic else ["the transfer is not monotonic"]
    shifts = np.asarray(search.currents_ua) - np.asarray(codes.currents_ua)
    figures = {
        "step_ua": codes.step_ua,
        "low_ua": codes.low_ua,
        "high_ua": codes.high_ua,
        "dnl_lsb": codes.dnl_lsb,
        "inl_lsb": codes.inl_lsb,
        "search_shift_lsb": search_shift_lsb(codes, search.currents_ua[ZERO_CODE]),
        "search_shift_spread_lsb": float(np.ptp(shifts)) / codes.step_ua,
    }
    return figures, notes


GATING_PHASE_S = 30e-9


def dac_gating_figures(folder, vdd):
    """Current that the trim DAC drives into SN and SNB at the end of each 30 ns phase.

    The bench holds the column idle with SAE, PRE_B and EQ_B low, then raises
    them; the first figure set is taken just before the edge, the second at the
    end of the run.
    """
    names = ("i(v.xdut.vprobe_sn)", "i(v.xdut.vprobe_snb)", "v(xdut.sn)", "v(xdut.snb)", "v(sae)")
    waves = read_wrdata(folder / "dac_gating.txt", required=names)
    t = waves.time
    end = float(t[-1])
    if abs(end - 2 * GATING_PHASE_S) > 1e-12:
        raise MeasureError(f"{waves.path} ends at {end:.6g} s, not at {2 * GATING_PHASE_S:.6g} s")
    figures = {}
    for phase, instant in (("sae_low", GATING_PHASE_S - 0.1e-9), ("sae_high", end)):
        sae = logic_level(float(_at(waves, "v(sae)", instant)), vdd)
        if sae != (phase == "sae_high"):
            raise MeasureError(f"SAE is not {'high' if phase == 'sae_high' else 'low'} at {instant:.4g} s")
        into_sn = float(_at(waves, "i(v.xdut.vprobe_sn)", instant)) * 1e6
        into_snb = float(_at(waves, "i(v.xdut.vprobe_snb)", instant)) * 1e6
        figures[f"{phase}_ua"] = abs(into_sn) + abs(into_snb)
        figures[f"{phase}_sn_ua"] = into_sn
        figures[f"{phase}_snb_ua"] = into_snb
        figures[f"{phase}_sn_mv"] = float(_at(waves, "v(xdut.sn)", instant)) * 1e3
        figures[f"{phase}_snb_mv"] = float(_at(waves, "v(xdut.snb)", instant)) * 1e3
    return figures, []


POST = {
    "column": column_figures,
    "dac_gating": dac_gating_figures,
    "access": access_figures,
    "supply": supply_figures,
    "startup": startup_figures,
    "dac_codes": dac_codes_figures,
    "noise": noise_figures,
}
