"""Figures read from a run of the stock OpenROAD flow on the port logic."""

import json
import math
import re

CORNERS = ("slow", "fast")
ORDER_OUTPUTS = 13
UNCONSTRAINED_NS = 1e3
SLACK_LINE = re.compile(r"^slack (\w+) (setup|hold) (\S+)$")
PERIOD_LINE = re.compile(r"^period (\S+)$")


class FlowError(ValueError):
    """A report that a figure needs is missing, garbled or incomplete."""


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def route_violations(metrics_text, drc_text):
    """Violations left after detailed routing, from the route step's metrics.

    The count in the metrics must agree with the entries of the router's own
    report, which is empty when the routing is clean.
    """
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError("route metrics hold no count of violations")
    listed = sum(1 for line in drc_text.splitlines() if line.strip().startswith("violation type:"))
    if listed != count:
        raise FlowError(f"route metrics count {count} violations and the report lists {listed}")
    return count


def worst_slacks(log_text, corners=CORNERS):
    """Worst setup and hold slack in ns over the corners, from the report script's lines."""
    found = {}
    for line in log_text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        corner, check, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"unreadable slack in '{line.strip()}'") from None
        # OpenSTA gives a huge slack where no path is constrained
        if not math.isfinite(value) or abs(value) > UNCONSTRAINED_NS:
            raise FlowError(f"no constrained path in '{line.strip()}'")
        if (corner, check) in found:
            raise FlowError(f"{check} slack at {corner} is given twice")
        found[(corner, check)] = value
    missing = [f"{check} at {corner}" for corner in corners for check in ("setup", "hold")
               if (corner, check) not in found]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    setup = min(found[(corner, "setup")] for corner in corners)
    hold = min(found[(corner, "hold")] for corner in corners)
    return setup, hold, found


def clock_period(log_text):
    """The clock period in ns that the report script printed."""
    periods = [match.group(1) for match in map(PERIOD_LINE.match, log_text.splitlines()) if match]
    if len(periods) != 1:
        raise FlowError(f"{len(periods)} clock periods in the timing log, not one")
    try:
        period = float(periods[0])
    except ValueError:
        raise FlowError(f"unreadable clock period '{periods[0]}'") from None
    if not math.isfinite(period) or period <= 0:
        raise FlowError(f"clock period {period} is not positive")
    return period


def order_checks(json_text, period, outputs=ORDER_OUTPUTS):
    """Hold checks of go against the access outputs, the worst edge of each, in ns.

    The checks are taken against the next edge of go, so the margin carries one
    period. Gives slack, lag (how long after go the output settles, with the
    common clock path credited) and allowed for each register behind an
    output. Every output must have its check, so a constraint that went
    missing fails here rather than reading as met.
    """
    try:
        report = json.loads(json_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"timing report is not JSON: {error}") from None
    paths = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(paths, list):
        raise FlowError("timing report holds no paths")
    worst = {}
    for path in paths:
        if not isinstance(path, dict) or path.get("type") != "data_check":
            continue
        related = path.get("target_clock_path")
        register = related[-1].get("pin") if isinstance(related, list) and related and isinstance(related[-1], dict) else None
        slack, margin = path.get("slack"), path.get("margin")
        if path.get("endpoint") != "go" or not isinstance(register, str) or not _number(slack) or not _number(margin):
            raise FlowError("a data check is not against go or lacks its register or times")
        slack, allowed = 1e9 * slack, period - 1e9 * margin
        if register not in worst or slack < worst[register]["slack"]:
            worst[register] = {"slack": slack, "lag": allowed - slack, "allowed": allowed}
    if len(worst) != outputs:
        raise FlowError(f"data checks of go against {len(worst)} registers, not {outputs}")
    return worst


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
