import json
import math
import re
import sys
from pathlib import Path

from .errors import MeasureError

CORNERS = ("slow", "fast")
ROUTE_KEY = "detailedroute__route__drc_errors"
_SLACK = re.compile(r"^slack (\w+) (setup|hold) (\S+)\s*$", re.MULTILINE)

# worst_slack reports about 1e30 where a corner has no timed path
NO_PATH_NS = 1e6


def route_violations(text):
    """Violations left after detailed routing, from the flow's 5_2_route.json."""
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"the routing report is not JSON: {error}") from None
    value = report.get(ROUTE_KEY) if isinstance(report, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasureError(f"the routing report holds no count under {ROUTE_KEY}")
    return value


def worst_slacks(text):
    """(setup, hold) in ns, each the worst over the slow and fast corners, from the lines of sta.tcl."""
    found = {}
    for corner, check, value in _SLACK.findall(text):
        if (corner, check) in found:
            raise MeasureError(f"the timing log gives the {corner} {check} slack twice")
        try:
            found[corner, check] = float(value)
        except ValueError:
            raise MeasureError(f"the {corner} {check} slack is {value!r}, not a number") from None
    worst = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            value = found.get((corner, check))
            if value is None:
                raise MeasureError(f"the timing log gives no {corner} {check} slack")
            if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
                raise MeasureError(f"the {corner} {check} slack is {value:g}, so no path was timed")
        worst[check] = min(found[corner, check] for corner in CORNERS)
    return worst["setup"], worst["hold"]


def flow_figures(route_text, sta_text):
    setup, hold = worst_slacks(sta_text)
    return {"setup_slack_ns": round(setup, 4),
            "hold_slack_ns": round(hold, 4),
            "route_violations": route_violations(route_text)}


def main(arguments):
    if len(arguments) != 2:
        raise MeasureError("usage: python3 -m measure.flow ROUTE_JSON STA_LOG")
    texts = []
    for name in arguments:
        path = Path(name)
        if not path.is_file():
            raise MeasureError(f"no report at {path}")
        texts.append(path.read_text())
    for name, value in flow_figures(*texts).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"error: {error}")
