import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import VDD, integrator, logic, write_raw

BENCHES = Path(__file__).resolve().parents[1] / "benches"
PERIOD = 10e-9
MID = VDD / 2


def run(script, folder, seed=""):
    """Run a post script on the records in folder; return its exit code and figures."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), SIGNOFF_SEED=seed)
    done = subprocess.run([sys.executable, str(BENCHES / script)], env=env, cwd=folder,
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return done.returncode, figures


def phases(cycles, step=20e-12):
    """Time with phase 1 in the first half of every cycle and phase 2 in the second."""
    t = np.arange(0, cycles * PERIOD + 1e-9, step)
    starts = PERIOD * np.arange(cycles)
    p1 = logic(t, starts + 0.25e-9, starts + 4.75e-9)
    p2 = logic(t, starts + 5.25e-9, starts + 9.75e-9)
    return t, starts, p1, p2


# common-mode step

def common_mode_samples(factor, cycles=50, first=10, size=0.04):
    n = np.arange(cycles)
    return np.where(n < first, MID, MID + size * (1 - factor ** (n - first + 1.0)))


def write_cm_step(folder, factor_v1, factor_v2, size=0.04):
    t, starts, p1, p2 = phases(50)
    v2 = integrator(t, starts + 0.25e-9, starts + 4.75e-9, common_mode_samples(factor_v2, size=size),
                    MID, 0.3e-9)
    v1 = integrator(t, starts + 5.25e-9, starts + 9.75e-9, common_mode_samples(factor_v1, size=size),
                    MID, 0.3e-9)
    write_raw(folder / "cm_step.raw", {
        "time": t, "v(outp)": v2 + 0.01, "v(outn)": v2 - 0.01, "v(xdut.v1p)": v1 - 0.02,
        "v(xdut.v1n)": v1 + 0.02, "v(xdut.p1)": p1, "v(xdut.p2)": p2})


@pytest.mark.parametrize("factor_v1, factor_v2", [(0.85, 0.92), (0.92, 0.85)])
def test_cm_step_reports_the_slower_decay(tmp_path, factor_v1, factor_v2):
    write_cm_step(tmp_path, factor_v1, factor_v2)
    code, figures = run("cm_step.py", tmp_path)
    assert code == 0
    assert figures["cm_decay_v1"] == pytest.approx(factor_v1, abs=0.005)
    assert figures["cm_decay_v2"] == pytest.approx(factor_v2, abs=0.005)
    assert figures["cm_decay"] == pytest.approx(0.92, abs=0.005)
    assert figures["cm_samples_after_step_v2"] == 40


def test_cm_step_without_a_step_fails(tmp_path):
    write_cm_step(tmp_path, 0.9, 0.9, size=0.0)
    code, figures = run("cm_step.py", tmp_path)
    assert code != 0
    assert "cm_decay" not in figures


# integrator step

def write_integrator_step(folder, name, step=0.4, period=10e-9, width=4.5e-9, stretched=25e-9):
    """First integrator output that holds through three phases and takes `step` in a stretched fourth."""
    rises = 1e-9 + period * np.arange(5)
    rises[4] += stretched - width
    falls = rises + np.array([width] * 3 + [stretched, width])
    t = np.arange(0, falls[-1] + 2e-9, 10e-12)
    v = integrator(t, rises, falls, [-0.2] * 3 + [step - 0.2] * 2, -0.2, 0.3e-9)
    write_raw(folder / name, {"time": t, "v(xdut.v1p)": MID + v / 2, "v(xdut.v1n)": MID - v / 2,
                              "v(xdut.p2)": logic(t, rises, falls)})


@pytest.mark.parametrize("step, deviation", [(0.4, 0.0), (0.402, 0.5), (0.396, -1.0)])
def test_integrator_step_gain_against_k_in(tmp_path, step, deviation):
    write_integrator_step(tmp_path, "integrator_step.raw", step=step)
    write_integrator_step(tmp_path, "integrator_step_150m.raw", period=6.667e-9, width=2.9e-9)
    code, figures = run("integrator_step.py", tmp_path)
    assert code == 0
    assert figures["step_gain_deviation_pct"] == pytest.approx(deviation, abs=0.01)
    assert figures["step_gain_error_pct"] == pytest.approx(abs(deviation), abs=0.01)
    assert figures["settle_error_mv"] < 0.01
    assert figures["settle_error_150m_mv"] < 0.1


def test_integrator_step_sample_leaves_the_stretch_figure_out(tmp_path):
    write_integrator_step(tmp_path, "integrator_step.raw")
    code, figures = run("integrator_step.py", tmp_path, seed="3")
    assert code == 0
    assert "settle_error_mv" in figures
    assert "settle_error_150m_mv" not in figures


def test_integrator_step_sample_with_a_stretch_record_fails(tmp_path):
    write_integrator_step(tmp_path, "integrator_step.raw")
    write_integrator_step(tmp_path, "integrator_step_150m.raw", period=6.667e-9, width=2.9e-9)
    code, _ = run("integrator_step.py", tmp_path, seed="3")
    assert code != 0


def test_integrator_step_nominal_run_without_a_stretch_record(tmp_path):
    write_integrator_step(tmp_path, "integrator_step.raw")
    code, figures = run("integrator_step.py", tmp_path)
    assert code == 0
    assert "settle_error_mv" in figures
    assert "settle_error_150m_mv" not in figures


# gain

K_IN, K1, K2, RHO = 0.4, 0.4, 0.605, 0.42


def biquad(u):
    """Output samples of the damped LDI loop, valid at the end of phase 1."""
    x1 = x2 = 0.0
    out = []
    for sample in u:
        out.append(x2)
        x1 = x1 + K_IN * sample - K1 * x2
        x2 = RHO * x2 + K2 * x1
    return np.array(out)


def write_filter_gain(folder, cycles=140, swap=False):
    t, starts, p1, p2 = phases(cycles)
    sample_at = starts + 4.75e-9 - 50e-12

    def tones(x):
        return 0.1 * np.sin(2 * np.pi * 1e6 * x) + 0.1 * np.sin(2 * np.pi * 10e6 * x)

    out = integrator(t, starts + 0.25e-9, starts + 4.75e-9, biquad(2 * tones(sample_at)), 0.0, 0.3e-9)
    sign = -1 if swap else 1
    write_raw(folder / "filter_gain.raw", {
        "time": t, "v(outp)": MID + sign * out / 2, "v(outn)": MID - sign * out / 2,
        "v(inp)": MID + tones(t), "v(inn)": MID - tones(t), "v(xdut.p1)": p1})


def test_filter_gain_of_the_ideal_filter(tmp_path):
    write_filter_gain(tmp_path)
    code, figures = run("filter_gain.py", tmp_path)
    assert code == 0
    assert figures["passband_gain_db"] == pytest.approx(0.0016, abs=2e-3)
    assert figures["gain_10m_rel_db"] == pytest.approx(-3.010, abs=5e-3)
    assert figures["delay_1m_samples"] == pytest.approx(2.40, abs=0.02)


def test_filter_gain_with_swapped_outputs_fails(tmp_path):
    write_filter_gain(tmp_path, swap=True)
    code, figures = run("filter_gain.py", tmp_path)
    assert code != 0
    assert "passband_gain_db" not in figures


def test_filter_gain_with_a_short_record_fails(tmp_path):
    write_filter_gain(tmp_path, cycles=90)
    code, figures = run("filter_gain.py", tmp_path)
    assert code != 0
    assert not figures


# distortion, power and swing

def write_filter_thd(folder, v1_sides, v2_sides, out_shift=0.0):
    cycles = 260
    t, starts, p1, p2 = phases(cycles, step=25e-12)
    angle = 2 * np.pi * 5 * np.arange(cycles) / 256
    out = integrator(t, starts + 0.25e-9, starts + 4.75e-9, 0.5 * np.cos(angle), 0.0, 0.3e-9)
    swing = np.sin(2 * np.pi * t / (7 * PERIOD))
    write_raw(folder / "filter_thd.raw", {
        "time": t, "v(outp)": MID + out_shift + out / 2 + v2_sides[0] * swing,
        "v(outn)": MID + out_shift - out / 2 - v2_sides[1] * swing, "v(xdut.p1)": p1,
        "v(xdut.v1p)": MID + v1_sides[0] * swing, "v(xdut.v1n)": MID - v1_sides[1] * swing,
        "i(vdd)": np.full_like(t, -1e-3)})
    (folder / "run.log").write_text("Total analysis time (seconds) = 12.5\n")


@pytest.mark.parametrize("v1_sides, v2_sides", [((0.2, 0.25), (0.0, 0.0)), ((0.25, 0.2), (0.0, 0.0))])
def test_filter_thd_swing_is_the_larger_side(tmp_path, v1_sides, v2_sides):
    write_filter_thd(tmp_path, v1_sides, v2_sides)
    code, figures = run("filter_thd.py", tmp_path)
    assert code == 0
    assert figures["v1_swing_v"] == pytest.approx(0.25, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-6)
    assert figures["cpu_s"] == 12.5


@pytest.mark.parametrize("shift", [0.04, -0.04])
def test_filter_thd_output_common_mode(tmp_path, shift):
    write_filter_thd(tmp_path, (0.2, 0.25), (0.0, 0.0), out_shift=shift)
    code, figures = run("filter_thd.py", tmp_path)
    assert code == 0
    assert figures["output_cm_offset_mv"] == pytest.approx(shift * 1e3, abs=0.5)
    assert figures["output_cm_error_mv"] == pytest.approx(abs(shift) * 1e3, abs=0.5)
    assert figures["v1_cm_offset_mv"] == pytest.approx(0.0, abs=0.5)
    assert figures["v1p_max_v"] == pytest.approx(MID + 0.2, abs=1e-3)
    assert figures["v1n_min_v"] == pytest.approx(MID - 0.25, abs=1e-3)
    assert figures["outp_max_v"] == pytest.approx(MID + shift + 0.25, abs=2e-3)
    assert figures["outn_min_v"] == pytest.approx(MID + shift - 0.25, abs=2e-3)


def test_filter_thd_without_rusage_leaves_only_the_cpu_time_unmeasured(tmp_path):
    write_filter_thd(tmp_path, (0.2, 0.2), (0.0, 0.0))
    (tmp_path / "run.log").write_text("No. of Data Rows : 3476\n")
    code, figures = run("filter_thd.py", tmp_path)
    assert code == 0
    assert "cpu_s" not in figures
    assert figures["thd_dbc"] < -100


@pytest.mark.parametrize("report, seconds", [
    ("Total analysis time (seconds) = 7.25\n", 7.2),
    ("Total CPU time (seconds) = 3.0\nTotal analysis time (seconds) = 0.5\n", 0.5),
    ("Total analysis time (seconds) = 1\nTotal CPU time (seconds) = 31.04\n", 31.0),
])
def test_cpu_time_is_the_last_report(tmp_path, report, seconds):
    write_filter_gain(tmp_path)
    (tmp_path / "run.log").write_text(report)
    code, figures = run("filter_gain.py", tmp_path)
    assert code == 0
    assert figures["cpu_s"] == seconds


def test_filter_thd_with_a_broken_record_fails(tmp_path):
    write_filter_thd(tmp_path, (0.2, 0.2), (0.0, 0.0))
    (tmp_path / "filter_thd.raw").write_bytes((tmp_path / "filter_thd.raw").read_bytes()[:5000])
    code, figures = run("filter_thd.py", tmp_path)
    assert code != 0
    assert not figures
