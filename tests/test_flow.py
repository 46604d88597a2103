import json

import pytest

from measure import MeasureError
from measure.flow import ROUTE_KEY, flow_figures, route_violations, worst_slacks

STA = """OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
slack slow setup 0.7197979638287108
slack slow hold 0.43796595367771934
slack fast setup 1.1744119342761274
slack fast hold 0.18250862449025496
"""

ROUTE = json.dumps({"detailedroute__route__drc_errors__iter:0": 14,
                    "detailedroute__route__drc_errors__iter:1": 0,
                    ROUTE_KEY: 0})


def test_known_answer():
    assert flow_figures(ROUTE, STA) == {"setup_slack_ns": 0.7198, "hold_slack_ns": 0.1825,
                                        "route_violations": 0}


def test_worst_corner_is_taken():
    text = STA.replace("slow setup 0.7197979638287108", "slow setup -0.25")
    assert worst_slacks(text) == (-0.25, 0.18250862449025496)


def test_violations_are_counted():
    assert route_violations(json.dumps({ROUTE_KEY: 3})) == 3


@pytest.mark.parametrize("text", [
    "{}",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 14}),
    json.dumps({ROUTE_KEY: "none"}),
    json.dumps({ROUTE_KEY: -1}),
    json.dumps({ROUTE_KEY: 1.5}),
    json.dumps([0]),
])
def test_missing_route_count_fails(text):
    with pytest.raises(MeasureError, match=ROUTE_KEY):
        route_violations(text)


def test_garbled_route_report_fails():
    with pytest.raises(MeasureError, match="not JSON"):
        route_violations('{"detailedroute__route__drc_errors": ')


@pytest.mark.parametrize("line, meaning", [
    ("slack fast hold 0.18250862449025496\n", "no fast hold slack"),
    ("slack slow setup 0.7197979638287108\n", "no slow setup slack"),
])
def test_missing_slack_fails(line, meaning):
    with pytest.raises(MeasureError, match=meaning):
        worst_slacks(STA.replace(line, ""))


@pytest.mark.parametrize("value, meaning", [
    ("1e+30", "no path was timed"),
    ("-1e+30", "no path was timed"),
    ("nan", "no path was timed"),
    ("INF", "no path was timed"),
    ("0.7x", "not a number"),
])
def test_unusable_slack_fails(value, meaning):
    with pytest.raises(MeasureError, match=meaning):
        worst_slacks(STA.replace("0.7197979638287108", value))


def test_repeated_slack_fails():
    with pytest.raises(MeasureError, match="twice"):
        worst_slacks(STA + "slack slow setup 0.5\n")
