from pathlib import Path

import pytest

from elerin import MeasurementError
from elerin.flow_reports import (antenna_violations, check_against_metrics, corner_slack,
                                 metrics_slack, route_violations, worst_slack)

CASES = Path(__file__).parent / "cases"


def test_corner_slack_reads_every_corner():
    slack = corner_slack(CASES / "flow_slack_slow_worst.rpt")
    assert slack == {("slow", "setup"): 2.6215, ("slow", "hold"): 0.0412,
                     ("fast", "setup"): 2.8063, ("fast", "hold"): 0.0847}


@pytest.mark.parametrize("name, worst, where", [
    ("flow_slack_slow_worst.rpt", 0.0412, ("slow", "hold")),
    ("flow_slack_fast_worst.rpt", -0.0230, ("fast", "hold")),
])
def test_worst_slack_in_either_corner(name, worst, where):
    assert worst_slack(corner_slack(CASES / name)) == (worst, where)


@pytest.mark.parametrize("garble", [
    lambda t: "",
    lambda t: t.replace("fast hold 0.0847\n", ""),
    lambda t: t.replace("0.0847", "n/a"),
    lambda t: t.replace("fast hold", "typical hold"),
    lambda t: t + "slow setup 1.0\n",
    lambda t: t.replace("slow setup 2.6215", "slow setup 2.6215 ns"),
])
def test_garbled_slack_report_fails(tmp_path, garble):
    report = tmp_path / "slack.rpt"
    report.write_text(garble((CASES / "flow_slack_slow_worst.rpt").read_text()))
    with pytest.raises(MeasurementError):
        corner_slack(report)


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(MeasurementError):
        corner_slack(tmp_path / "none.rpt")


def test_route_violations_counted():
    assert route_violations(CASES / "flow_route_drc_two.rpt", CASES / "flow_route_two.log") == 2
    assert route_violations(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_clean.log") == 0


def test_route_report_that_disagrees_with_the_log_fails():
    with pytest.raises(MeasurementError):
        route_violations(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_two.log")
    with pytest.raises(MeasurementError):
        route_violations(CASES / "flow_route_drc_two.rpt", CASES / "flow_route_clean.log")


def test_route_log_without_a_count_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(MeasurementError):
        route_violations(CASES / "flow_route_drc_clean.rpt", log)
    with pytest.raises(MeasurementError):
        route_violations(tmp_path / "none.rpt", CASES / "flow_route_clean.log")


def test_antenna_violations_from_the_last_check():
    assert antenna_violations(CASES / "flow_route_two.log") == (3, 4)
    assert antenna_violations(CASES / "flow_route_clean.log") == (0, 0)


def test_route_log_without_an_antenna_check_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text((CASES / "flow_route_clean.log").read_text().replace("ANT-0002", "ANT-9999"))
    with pytest.raises(MeasurementError):
        antenna_violations(log)
    with pytest.raises(MeasurementError):
        antenna_violations(tmp_path / "none.log")


def test_metrics_slack_read():
    assert metrics_slack(CASES / "flow_metrics.json") == {"setup": 2.62146, "hold": 0.0412}


def test_slack_report_agrees_with_the_metrics():
    check_against_metrics(corner_slack(CASES / "flow_slack_slow_worst.rpt"),
                          metrics_slack(CASES / "flow_metrics.json"))


def test_slack_report_that_disagrees_with_the_metrics_fails():
    with pytest.raises(MeasurementError):
        check_against_metrics(corner_slack(CASES / "flow_slack_fast_worst.rpt"),
                              metrics_slack(CASES / "flow_metrics.json"))


@pytest.mark.parametrize("garble", [
    lambda t: "",
    lambda t: t.replace('"finish__timing__hold__ws": 0.0412,', ""),
    lambda t: t.replace("0.0412", '"none"'),
    lambda t: t[: len(t) // 2],
])
def test_garbled_metrics_fail(tmp_path, garble):
    metrics = tmp_path / "6_report.json"
    metrics.write_text(garble((CASES / "flow_metrics.json").read_text()))
    with pytest.raises(MeasurementError):
        metrics_slack(metrics)
