import os
import subprocess
import sys
from pathlib import Path

import pytest

from elerin import MeasurementError
from elerin.logic import bench_cases, reset_failures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_reset_test_passes():
    assert reset_failures(text("reset_test_pass.log")) == 0


def test_reset_test_counts_failed_checks():
    assert reset_failures(text("reset_test_fail.log")) == 3


@pytest.mark.parametrize("garble", [
    lambda t: "",
    lambda t: t.replace("checks = 234", "checks = 0"),
    lambda t: t.replace("failed = 3", "failed = 300"),
    lambda t: t.replace("failed = 3", "failed = three"),
    lambda t: t + t,
])
def test_garbled_reset_test_fails(garble):
    with pytest.raises(MeasurementError):
        reset_failures(garble(text("reset_test_fail.log")))


def test_bench_cases_all_pass():
    cases = bench_cases(text("selftest_bench_pass.log"))
    assert cases == {"healthy": True, "stuck_side": True, "reset_mid_sequence": True}


def test_bench_cases_lists_the_failing_ones():
    cases = bench_cases(text("selftest_bench_fail.log"))
    assert [name for name, passed in cases.items() if not passed] == ["stuck_side",
                                                                     "high_just_outside"]
    assert len(cases) == 4


@pytest.mark.parametrize("garble", [
    lambda t: "",
    lambda t: t.replace("selftest bench: cases = 4, failed = 2", ""),
    lambda t: t.replace("failed = 2", "failed = 1"),
    lambda t: t.replace("cases = 4", "cases = 5"),
    lambda t: t.replace("case stuck_side: FAIL", "case stuck_side: maybe"),
    lambda t: t.replace("case reset_mid_sequence: pass", "case healthy: pass"),
    lambda t: t.splitlines()[0],
    lambda t: t + "selftest bench: cases = 4, failed = 2\n",
])
def test_garbled_bench_output_fails(garble):
    with pytest.raises(MeasurementError):
        bench_cases(garble(text("selftest_bench_fail.log")))


def bench(env):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "sequencer_bench.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


def test_sequencer_bench_runs_clean():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = bench(env)
    assert done.returncode == 0, done.stderr
    assert "failures = 0" in done.stdout.splitlines()
    assert "cases = 8" in done.stdout.splitlines()


def test_sequencer_bench_without_icarus_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["PATH"] = "/nonexistent"
    done = bench(env)
    assert done.returncode != 0
    assert "failures" not in done.stdout
