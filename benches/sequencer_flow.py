import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from elerin import MeasurementError
from elerin.flow_reports import (CHECKS, CORNERS, antenna_violations, check_against_metrics,
                                 corner_slack, metrics_slack, route_violations, worst_slack)

DESIGN = "ihp-sg13g2/elerin_selftest/base"
TIMEOUT = 1800


def main():
    own = os.environ.get("SIGNOFF_DIR")
    work = Path(own) / "flow" if own else ROOT / "build" / "flow"
    log = work.parent / "sequencer_flow.log" if own else ROOT / "build" / "sequencer_flow.log"
    # make would take a stale folder's results as up to date
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    start = time.monotonic()
    try:
        with open(log, "w") as output:
            done = subprocess.run(["sh", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                  stdout=output, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        print(f"sequencer_flow: the flow exited with {done.returncode}, see {log}", file=sys.stderr)
        return 1

    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    try:
        slack = corner_slack(reports / "6_corner_slack.rpt")
        check_against_metrics(slack, metrics_slack(logs / "6_report.json"))
        worst, (worst_corner, worst_check) = worst_slack(slack)
        drc = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        antenna_nets, antenna_pins = antenna_violations(logs / "5_2_route.log")
    except MeasurementError as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slack[corner, check]:.4f}")
    print(f"slack_ns = {worst:.4f}")
    print(f"sequencer_flow: worst slack is {worst_check} at the {worst_corner} corner", file=sys.stderr)
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"violations = {drc + antenna_nets}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    # the sign-off sums ngspice time over every run, and this one starts none
    print("ngspice_cpu_s = 0.00")
    return 0


if __name__ == "__main__":
    sys.exit(main())
