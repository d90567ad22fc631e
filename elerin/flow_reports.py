import json
import re
from pathlib import Path

from elerin import MeasurementError

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"missing report: {error}") from None


def corner_slack(path):
    """{(corner, check): slack in ns} from the flow's per-corner slack report.

    Every line must read 'CORNER CHECK SLACK', and each of the slow and fast corners must
    give its setup and hold slack exactly once.
    """
    slack = {}
    for line in _text(path).splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\w+) (\w+) ({NUMBER})", line.strip())
        if not match:
            raise MeasurementError(f"unreadable slack line: {line!r}")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise MeasurementError(f"unknown corner or check: {line!r}")
        if (corner, check) in slack:
            raise MeasurementError(f"{corner} {check} given twice")
        slack[corner, check] = float(value)

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise MeasurementError(f"no slack for {', '.join(missing)}")
    return slack


def route_violations(drc_report, route_log):
    """Violations left by the detailed router.

    The router's last count in its log must equal the violations listed in its DRC report,
    so that a report cut short or a log of an unfinished run cannot pass.
    """
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", _text(route_log))
    if not counts:
        raise MeasurementError(f"{route_log} has no violation count of the detailed router")
    listed = len(re.findall(r"^\s*violation type:", _text(drc_report), flags=re.MULTILINE))
    if listed != int(counts[-1]):
        raise MeasurementError(
            f"detailed router counted {counts[-1]} violations, its report lists {listed}")
    return listed


def antenna_violations(route_log):
    """Nets and pins that break the antenna rule in the last check after detailed routing."""
    text = _text(route_log)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not nets or not pins:
        raise MeasurementError(f"{route_log} has no antenna check")
    return int(nets[-1]), int(pins[-1])


def worst_slack(slack):
    """Smallest slack over every corner and check, with where it falls."""
    if not slack:
        raise MeasurementError("no slack to judge")
    where = min(slack, key=slack.get)
    return slack[where], where


def metrics_slack(path):
    """Worst setup and hold slack over all corners (ns) from the flow's final metrics."""
    try:
        metrics = json.loads(_text(path))
        setup = float(metrics["finish__timing__setup__ws"])
        hold = float(metrics["finish__timing__hold__ws"])
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: no worst slack in the metrics: {error!r}") from None
    return {"setup": setup, "hold": hold}


def check_against_metrics(slack, metrics, tolerance=0.001):
    """Fail unless each check's worst over the corners equals the flow's own figure."""
    for check in CHECKS:
        worst = min(value for (corner, kind), value in slack.items() if kind == check)
        if abs(worst - metrics[check]) > tolerance:
            raise MeasurementError(
                f"worst {check} slack {worst:.4f} ns per corner, {metrics[check]:.4f} ns in the metrics")
