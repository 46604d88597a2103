import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, logic_level, value_at  # noqa: E402
from measure import stimulus  # noqa: E402
from measure.benches import trim_code  # noqa: E402
from measure.search_run import (  # noqa: E402
    OPERATING_POINT_NODES, TEST_NODES, Phase, Sample, _control, _seconds, _time, circuit, compare_operating_points,
    operating_point, thresholds)
from measure.search_run import plan as search_plan  # noqa: E402

LSB_UA = 0.5
CODE_ZERO = 16
# an eighth of a microampere is a quarter of a trim step, fine enough for every
# offset row, and each halving of it costs three comparisons a sample
RESOLUTION_UA = 1 / 8

# half-widths of the search windows
RAW_HALF_UA = 2.0
RAW_HALF_AT_END_CODE_UA = 8.0
RESIDUAL_HALF_UA = 4.0
IDLE_HALF_UA = 0.5

# the calibration run stops this long after the clock edge that ends the search
CALIBRATION_TAIL_PS = 1_000

CALIBRATION_VECTORS = tuple(f"v(trim{bit})" for bit in range(4, -1, -1)) + ("v(cal_done)",) + OPERATING_POINT_NODES


def phases(code):
    """The three phases in run order.

    The residual and first-read-after-idle phases come first, at the SAR's
    code from the operating point, so that the idle phase centres on the
    residual threshold where the residual phase leaves the controller. The
    residual phase starts with a lead-in comparison, because the first
    comparison after the operating point is itself a first read after idle.
    The raw phase, at code 16, comes last; its first comparison follows the
    change of code as each comparison of the SAR does.
    """
    raw_half = RAW_HALF_AT_END_CODE_UA if code in (0, 2 ** stimulus.TRIM_BITS - 1) else RAW_HALF_UA
    return (
        Phase("residual", code, 0.0, RESIDUAL_HALF_UA, RESOLUTION_UA, lead_in=True),
        Phase("idle_first_read", code, None, IDLE_HALF_UA, RESOLUTION_UA, hold_cycles=stimulus.IDLE_HOLD_CYCLES),
        Phase("raw", CODE_ZERO, (code - CODE_ZERO) * LSB_UA, raw_half, RESOLUTION_UA),
    )


def plan(code, name="offset_search"):
    return search_plan(phases(code), name)


# the calibration run

def calibration_sequence():
    """Six cal() cycles and a clock cycle after them, whose edge makes the code final.

    cal_fsm takes its sixth decision at the first clock edge after the sixth
    comparison, so the run goes on past that edge by CALIBRATION_TAIL_PS.
    """
    operations = tuple(stimulus.cal() for _ in range(stimulus.CALIBRATION_CYCLES)) + (stimulus.idle(),)
    return stimulus.Stimulus("offset_calibration", operations, test_nodes=TEST_NODES)


def calibration_end(sequence):
    """Where the calibration run stops and reads TRIM and CAL_DONE, in ps."""
    return (sequence.cycles - 1) * stimulus.CYCLE_PS + CALIBRATION_TAIL_PS


def calibration_deck(header, netlist, stimulus_file, end_ps):
    lines = ["offset calibration"] + circuit(header, netlist, stimulus_file, "cosim")
    return "\n".join(lines + _control("calibration", CALIBRATION_VECTORS, f".tran 200p {_time(end_ps)}"))



def calibrate(sample):
    sequence = calibration_sequence()
    end_ps = calibration_end(sequence)
    waves = sample.simulate("calibration", sequence,
                          lambda path: calibration_deck(sample.header, sample.netlist, path, end_ps),
                          CALIBRATION_VECTORS, stop=_seconds(end_ps))
    end = _seconds(end_ps)
    if logic_level(value_at(waves.time, waves["v(cal_done)"], end), sample.vdd) != 1:
        raise MeasureError(f"CAL_DONE is not high {CALIBRATION_TAIL_PS} ps after the clock edge "
                           f"that follows {stimulus.CALIBRATION_CYCLES} calibration cycles")
    return trim_code(waves, end, sample.vdd), operating_point(waves)


def main():
    sample = Sample()
    code, calibration_point = calibrate(sample)
    plan_ = plan(code)
    waves, search_point = sample.search(plan_)
    difference = compare_operating_points(calibration_point, search_point)
    found = thresholds(plan_, waves, sample.vdd)

    raw, residual, idle = found["raw"], found["residual"], found["idle_first_read"]
    for note in sample.notes:
        print(f"note: {note}")
    for result in (raw, residual, idle):
        if result.note():
            print(f"note: {result.note()}")
    if idle.bound or residual.bound:
        print("note: idle_shift_ua rests on a bound, so it is a bound too")
    print(f"note: CPU time: calibration run {sample.cpu_s['calibration']:.1f} s, "
          f"search run {sample.cpu_s['search']:.1f} s")

    print(f"sar_code = {code}")
    print(f"raw_signed_ua = {raw.current_ua:.4f}")
    print(f"residual_signed_ua = {residual.current_ua:.4f}")
    print(f"raw_ua = {abs(raw.current_ua):.4f}")
    print(f"residual_ua = {abs(residual.current_ua):.4f}")
    print(f"idle_signed_ua = {idle.current_ua:.4f}")
    print(f"idle_residual_ua = {abs(idle.current_ua):.4f}")
    print(f"idle_shift_ua = {idle.current_ua - residual.current_ua:.4f}")
    print(f"vclamp_v = {calibration_point['v(xfe.vclamp)']:.6f}")
    print(f"vbd_v = {calibration_point['v(xdac.vbd)']:.6f}")
    print(f"operating_point_difference_uv = {difference * 1e6:.4f}")
    # the comparisons measured; the lead-in comparison adds one to the run
    print(f"comparisons = {sum(1 for slot in plan_.slots if slot.phase is not None)}")
    print(f"simulations = {sample.runs}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
