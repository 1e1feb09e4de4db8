"""Figures of the stock OpenROAD flow (ORFS) on the calibration logic, read from its logs and reports.

Every function raises FlowFiguresError when its input can't give a figure, so the flow bench fails
instead of printing a default.
"""

import json
import math
import re

# OpenSTA reports a slack this large (1e30) when no constrained path exists
NO_PATH_NS = 1e6

ROUTE_MARK = "DRT-0199"
ROUTE_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\d+)\.?\s*$")
SLACK_LINE = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$", re.MULTILINE)


class FlowFiguresError(RuntimeError):
    pass


def _finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FlowFiguresError("%s is not a number: %r" % (what, value))
    if not math.isfinite(number):
        raise FlowFiguresError("%s is not finite: %r" % (what, value))
    return number


def _count(value, what):
    number = _finite(value, what)
    if number < 0 or number != int(number):
        raise FlowFiguresError("%s is no count: %r" % (what, value))
    return int(number)


def route_violations(log_text):
    """The detailed router's violation count: its last DRT-0199 line, after the last iteration."""
    lines = [line for line in log_text.splitlines() if ROUTE_MARK in line]
    if not lines:
        raise FlowFiguresError("no %s line in the route log" % ROUTE_MARK)
    found = ROUTE_LINE.match(lines[-1].strip())
    if not found:
        raise FlowFiguresError("last %s line unread: %r" % (ROUTE_MARK, lines[-1]))
    return int(found.group(1))


def json_metric(text, key):
    """The number under key in an ORFS metrics file (a flat JSON object)."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowFiguresError("metrics are no JSON: %s" % error)
    if not isinstance(metrics, dict):
        raise FlowFiguresError("metrics are no JSON object")
    if key not in metrics:
        raise FlowFiguresError("no metric %s" % key)
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowFiguresError("metric %s is no number: %r" % (key, value))
    return _finite(value, key)


def violations(log_text, metrics_text):
    """The route violation count, where the route log and its metrics agree."""
    from_log = route_violations(log_text)
    from_metrics = _count(json_metric(metrics_text, "detailedroute__route__drc_errors"),
                          "detailedroute__route__drc_errors")
    if from_log != from_metrics:
        raise FlowFiguresError("route log says %d violations, its metrics %d" % (from_log, from_metrics))
    return from_log


def count_metric(metrics_text, key):
    """A count (instances, say) from an ORFS metrics file."""
    return _count(json_metric(metrics_text, key), key)


def worst_slacks(report_text):
    """Setup and hold slack in ns from OpenSTA's `report_worst_slack -max` and `-min` lines.

    Each must be printed once; a slack past NO_PATH_NS means nothing was timed.
    """
    slacks = {}
    for side, value in SLACK_LINE.findall(report_text):
        kind = "setup" if side == "max" else "hold"
        if kind in slacks:
            raise FlowFiguresError("worst %s slack printed twice" % kind)
        slacks[kind] = _finite(value, "worst %s slack" % kind)
        if abs(slacks[kind]) >= NO_PATH_NS:
            raise FlowFiguresError("worst %s slack %g: no constrained path" % (kind, slacks[kind]))
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise FlowFiguresError("no worst %s slack printed" % kind)
    return slacks


def worst(by_corner):
    """The least value over the corners of a dict corner -> slack."""
    if not by_corner:
        raise FlowFiguresError("no corners")
    return min(_finite(value, "slack at %s" % corner) for corner, value in by_corner.items())


def make_variable(text, name):
    """The value that ORFS's `make print-NAME` printed as `NAME: value`."""
    found = re.findall(r"^%s: (.+)$" % re.escape(name), text, re.MULTILINE)
    if len(found) != 1 or not found[0].strip():
        raise FlowFiguresError("make printed no single value for %s" % name)
    return found[0].strip()
