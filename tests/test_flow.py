import json
import math

import pytest

from twinport.flow import FlowError, clock_period, order_checks, route_violations, worst_slacks

SLACKS = "slack slow setup 0.1323\nslack slow hold 0.0425\nslack fast setup 0.6440\nslack fast hold 0.0560\n"
PERIOD = 10.0


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 12, "detailedroute__route__drc_errors": count})


def violation(kind):
    return f"violation type: {kind}\n\tsrcs: net12 net15\n\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.6 ) on Layer Metal2\n"


def order_path(register, slack_s, endpoint="go", margin_s=9.94e-9):
    return {"type": "data_check", "endpoint": endpoint, "startpoint": "_54_/Q",
            "target_clock_path": [{"pin": "clk"}, {"pin": f"{register}/CLK"}],
            "data_arrival_time": 1.079e-8, "crpr": 1.0e-11, "margin": margin_s,
            "required_time": 1.079e-8 - slack_s, "slack": slack_s}


def order_report(count=13, **changes):
    paths = [order_path(f"_{40 + index}_", (20 + index) * 1e-12) for index in range(count)]
    paths += [order_path(f"_{40 + index}_", (30 + index) * 1e-12) for index in range(count)]
    paths.append({"type": "output_delay", "endpoint": "go", "slack": 7.0e-10})
    for index, path in changes.items():
        paths[int(index.removeprefix("path"))] = path
    return json.dumps({"checks": paths})


# route violations

def test_clean_route_reads_zero():
    assert route_violations(metrics(0), "") == 0


def test_listed_violations_are_counted():
    assert route_violations(metrics(2), violation("Short") + violation("MetSpc")) == 2


def test_count_and_report_must_agree():
    with pytest.raises(FlowError, match="lists 1"):
        route_violations(metrics(0), violation("Short"))


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps({"detailedroute__route__drc_errors": -1}),
                                  json.dumps({"detailedroute__route__drc_errors": True}),
                                  json.dumps({"detailedroute__route__drc_errors": 1.5}),
                                  json.dumps({"detailedroute__route__drc_errors__iter:0": 0})])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(FlowError):
        route_violations(text, "")


# slack

def test_worst_slack_over_corners():
    setup, hold, found = worst_slacks("read_db x.odb\n" + SLACKS)
    assert setup == pytest.approx(0.1323)
    assert hold == pytest.approx(0.0425)
    assert found[("fast", "hold")] == pytest.approx(0.056)


def test_negative_slack_is_kept():
    setup, _, _ = worst_slacks(SLACKS.replace("fast setup 0.6440", "fast setup -0.0300"))
    assert setup == pytest.approx(-0.03)


@pytest.mark.parametrize("text", [
    SLACKS.replace("slack fast hold 0.0560\n", ""),
    SLACKS + "slack slow setup 0.2000\n",
    SLACKS.replace("0.0425", "nan"),
    SLACKS.replace("0.0425", "INF"),
    SLACKS.replace("0.0425", "100000002004087734272.0000"),
    SLACKS.replace("0.0425", "0.04.25"),
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        worst_slacks(text)


def test_clock_period():
    assert clock_period("read_sdc x.sdc\nperiod 10.0000\n" + SLACKS) == pytest.approx(10.0)


@pytest.mark.parametrize("text", ["", "period 10.0\nperiod 10.0\n", "period 0.0000\n", "period ten\n", "period nan\n"])
def test_garbled_clock_period_fails(text):
    with pytest.raises(FlowError):
        clock_period(text)


# access order

def test_order_checks_take_the_worst_edge():
    checks = order_checks(order_report(), PERIOD)
    assert len(checks) == 13
    assert checks["_40_/CLK"]["slack"] == pytest.approx(0.020)
    assert checks["_40_/CLK"]["allowed"] == pytest.approx(0.060)
    assert checks["_40_/CLK"]["lag"] == pytest.approx(0.040)
    assert min(check["slack"] for check in checks.values()) == pytest.approx(0.020)


def test_violated_order_is_negative():
    report = order_report(path0=order_path("_40_", -5e-12))
    assert order_checks(report, PERIOD)["_40_/CLK"]["slack"] == pytest.approx(-0.005)
    assert order_checks(report, PERIOD)["_40_/CLK"]["lag"] == pytest.approx(0.065)


def test_missing_order_check_fails():
    with pytest.raises(FlowError, match="12 registers"):
        order_checks(order_report(count=12), PERIOD)


@pytest.mark.parametrize("path", [
    order_path("_40_", 2e-11, endpoint="row[0]"),
    order_path("_40_", math.nan),
    order_path("_40_", 2e-11, margin_s=None),
    {"type": "data_check", "endpoint": "go", "slack": 2e-11, "margin": 9.94e-9},
])
def test_garbled_order_check_fails(path):
    with pytest.raises(FlowError):
        order_checks(order_report(path0=path), PERIOD)


@pytest.mark.parametrize("text", ["", "{}", json.dumps({"checks": {}}), json.dumps({"checks": []})])
def test_empty_order_report_fails(text):
    with pytest.raises(FlowError):
        order_checks(text, PERIOD)
