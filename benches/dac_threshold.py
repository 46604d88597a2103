import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure.dac import ends_from_thresholds  # noqa: E402
from measure.search_run import Phase, Sample, plan, thresholds  # noqa: E402
from measure.trim import CODES, STEP_UA, ZERO_CODE  # noqa: E402

RESOLUTION_UA = 0.01
HALF_UA = 3.0


def phases():
    """A search at codes 0, 16 and 31, each about the flip current of an ideal DAC."""
    found = []
    for code in (0, ZERO_CODE, CODES - 1):
        found.append(Phase(f"code{code}", code, (ZERO_CODE - code) * STEP_UA, HALF_UA, RESOLUTION_UA,
                           lead_in=not found))
    return tuple(found)


def main():
    sample = Sample()
    plan_ = plan(phases(), "dac_threshold")
    waves, _ = sample.search(plan_, title="dac threshold search")
    found = thresholds(plan_, waves, sample.vdd)
    for result in found.values():
        if result.bound:
            raise MeasureError(result.note())
    ends = ends_from_thresholds({phase.code: found[phase.name].current_ua for phase in plan_.phases})

    for note in sample.notes:
        print(f"note: {note}")
    print(f"note: CPU time: search run {sample.cpu_s['search']:.1f} s")
    for phase in plan_.phases:
        print(f"flip_code{phase.code}_ua = {found[phase.name].current_ua:.4f}")
    print(f"step_ua = {ends.step_ua:.4f}")
    print(f"low_ua = {ends.low_ua:.4f}")
    print(f"high_ua = {ends.high_ua:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
