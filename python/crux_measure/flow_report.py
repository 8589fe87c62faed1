# ------------------------------------------------------------------------------
# flow_report.py - figures from the OpenROAD flow's reports
# ------------------------------------------------------------------------------

import math
import re

from crux_measure import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: '{text}' is not finite")
    return value


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def route_violations(drc_report, route_log):
    """Violations left by the detailed router.

    The router's report lists each violation under a 'violation type:' line
    and its log closes every pass with 'Number of violations = N'. The count
    is taken from the report and must equal the log's last pass.
    """
    passes = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", route_log, re.M)
    if not passes:
        raise MeasurementError("route log: no 'Number of violations' line, so detailed routing did not finish")
    if "[INFO DRT-0198] Complete detail routing." not in route_log:
        raise MeasurementError("route log: detailed routing did not complete")
    logged = _number(passes[-1], "route log")

    listed = 0
    for number, line in enumerate(drc_report.splitlines(), 1):
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise MeasurementError(f"route report, line {number}: unexpected line '{line.strip()}'")

    if listed != logged:
        raise MeasurementError(f"route report lists {listed} violations where the log's last pass has {logged:g}")
    return listed


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def total_power_w(finish_report, corner):
    """Total power of one corner from the final report's report_power section."""
    block = re.search(r"^\S+ report_power\n-+\n(.*?)(?:^=+$|\Z)", finish_report, re.M | re.S)
    if not block:
        raise MeasurementError("final report: no report_power section")
    sections = re.split(r"^Corner: (\S+)\s*$", block.group(1), flags=re.M)
    found = [text for name, text in zip(sections[1::2], sections[2::2]) if name == corner]
    if len(found) != 1:
        raise MeasurementError(f"final report: {len(found)} power sections for corner {corner}")

    match = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\S+)", found[0], re.M)
    if not match:
        raise MeasurementError(f"final report: no Total row of power at corner {corner}")
    parts = [_number(text, f"power at {corner}") for text in match.groups()]
    internal, switching, leakage, total = parts
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise MeasurementError(f"final report: total power {total:g} W at {corner} is not the sum of its parts")
    return total


# ------------------------------------------------------------------------------
# Timing at one corner
# ------------------------------------------------------------------------------

def corner_slacks(sta_report, corner):
    """Worst setup and hold slack in ns from the routed timing report of one corner."""
    header = re.search(r"^corner (\S+)$", sta_report, re.M)
    if not header or header.group(1) != corner:
        raise MeasurementError(f"timing report: not a report of corner {corner}")

    gaps = re.search(r"^check_setup begin\n(.*?)^check_setup end$", sta_report, re.M | re.S)
    if not gaps:
        raise MeasurementError(f"timing report at {corner}: no check_setup section")
    if gaps.group(1).strip():
        first = gaps.group(1).strip().splitlines()[0]
        raise MeasurementError(f"timing report at {corner}: constraint gap ({first})")

    slacks = []
    for kind in ("setup", "hold"):
        lines = re.findall(rf"^{kind}_slack_ns (\S+)$", sta_report, re.M)
        if len(lines) != 1:
            raise MeasurementError(f"timing report at {corner}: {len(lines)} {kind} slack lines")
        value = _number(lines[0], f"{kind} slack at {corner}")
        if abs(value) > 1e3:
            raise MeasurementError(f"timing report at {corner}: {kind} slack {value:g} ns, so no path was timed")
        slacks.append(value)
    return tuple(slacks)


# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------

def design_size(metrics):
    """Core area in um2 and stdcell count (fill excluded) from the final metrics."""
    figures = []
    for key in ("finish__design__core__area", "finish__design__instance__count__stdcell"):
        if key not in metrics:
            raise MeasurementError(f"final metrics: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"final metrics: {key} is {value!r}")
        figures.append(value)
    return figures[0], int(figures[1])
