# ---------------------------------------------------------------------------
# flow_reports.py   figures read from the controller's OpenROAD reports
# ---------------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

CHECK_KINDS = ("gating", "latch", "other")

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(Exception):
    pass


def _text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{what}: {path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowReportError(f"{what}: {path} is empty")
    return text


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: '{text}' is not finite")
    return value


def _one(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def worst(values, what):
    """Smallest of the slacks given, ignoring None (a kind with no path end)."""
    present = [value for value in values if value is not None]
    if not present:
        raise FlowReportError(f"{what}: no slack to compare")
    return min(present)


# ---------------------------------------------------------------------------
# Timing at one corner
# ---------------------------------------------------------------------------
def read_timing(path):
    """Worst setup and hold slack (ns) and the clock gate's check counts.

    The report holds OpenSTA's worst slack for each side and one line for
    each kind of path end, 'check SIDE KIND COUNT SLACK', SLACK being '-'
    where COUNT is 0. The worst over the kinds must agree with OpenSTA's
    own figure, and the clock gate must have a check on each side.
    """
    text = _text(path, "timing report")
    result = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        reported = _number(_one(rf"^worst slack {side} (\S+)\s*$", text,
                                f"worst {side} slack"), f"worst {side} slack")

        slacks = {}
        counts = {}
        for kind in CHECK_KINDS:
            count, slack = _one(rf"^check {side} {kind} (\S+) (\S+)\s*$", text,
                                f"{side} {kind} checks")
            if not count.isdigit():
                raise FlowReportError(f"{side} {kind} checks: '{count}' is not a count")
            counts[kind] = int(count)
            if counts[kind] == 0:
                if slack != "-":
                    raise FlowReportError(f"{side} {kind} checks: a slack without a path end")
                slacks[kind] = None
            else:
                slacks[kind] = _number(slack, f"{side} {kind} slack")

        if counts["gating"] == 0:
            raise FlowReportError(f"no {name} check found at the clock gate")

        value = worst(slacks.values(), f"{name} slack")
        if abs(value - reported) > 1e-3:
            raise FlowReportError(
                f"{name} slack: worst path end {value:g} ns differs from OpenSTA's {reported:g} ns")

        result[f"{name}_slack_ns"] = value
        result[f"{name}_gating_checks"] = counts["gating"]
        result[f"{name}_gating_slack_ns"] = slacks["gating"]
    return result


# ---------------------------------------------------------------------------
# Power at the typical corner
# ---------------------------------------------------------------------------
def read_power_w(path):
    """Total power in watts from the Total row of OpenSTA's report_power."""
    text = _text(path, "power report")
    row = _one(r"^Total\s+(.*)$", text, "power total")
    fields = row.split()
    if len(fields) != 5 or not fields[4].endswith("%"):
        raise FlowReportError(f"power total: cannot read '{row.strip()}'")
    internal, switching, leakage, total = (_number(field, "power total") for field in fields[:4])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowReportError(f"power total: {total:g} W is not the sum of its parts")
    return total


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
def read_route_violations(metrics_path, drc_path):
    """DRC violations after detailed routing, from the metrics and the DRC report."""
    metrics_path = Path(metrics_path)
    if not metrics_path.is_file():
        raise FlowReportError(f"route metrics: {metrics_path} is missing")
    try:
        metrics = json.loads(metrics_path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"route metrics: {metrics_path} is not JSON ({error})") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowReportError(f"route metrics: {key} is missing")
    count = metrics[key]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowReportError(f"route metrics: {key} is '{count}'")

    drc_path = Path(drc_path)
    if not drc_path.is_file():
        raise FlowReportError(f"DRC report: {drc_path} is missing")
    listed = len(re.findall(r"^\s*violation type:", drc_path.read_text(errors="replace"),
                            flags=re.MULTILINE))
    if listed != count:
        raise FlowReportError(f"DRC report lists {listed} violations, the metrics {count}")
    return count


# ---------------------------------------------------------------------------
# Size
# ---------------------------------------------------------------------------
def read_size(path):
    """Cell count without fill and tap cells, and the design area in um^2."""
    text = _text(path, "final report")
    area = _number(_one(rf"^Design area ({_NUMBER}) um\^2", text, "design area"), "design area")

    rows = {}
    for label in ("Fill cell", "Tap cell", "Total"):
        count = _one(rf"^\s*{label}\s+(\d+)\s+{_NUMBER}\s*$", text, f"cell report {label}")
        rows[label] = int(count)
    cells = rows["Total"] - rows["Fill cell"] - rows["Tap cell"]
    if cells <= 0:
        raise FlowReportError(f"cell report: {cells} cells besides fill and taps")
    return cells, area
