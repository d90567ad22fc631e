import numpy as np
import pytest

from conftest import VDD, integrator, logic, truncate, write_raw
from elerin import MeasurementError
from elerin.rawfile import RawFileError, read
from elerin.settling import settle_error, step_gain

PERIOD = 10e-9
WIDTH = 4.5e-9
TAU = 0.6e-9
T_SETTLE = 4e-9
GUARD = 50e-12


def phases(long_widths):
    """Three normal active phases, the stretched ones, then one more normal phase."""
    rises, falls = [], []
    start = 1e-9
    for width in [WIDTH] * 3 + list(long_widths) + [WIDTH]:
        rises.append(start)
        falls.append(start + width)
        start += width + PERIOD - WIDTH
    return np.array(rises), np.array(falls), start


def record(steps=(0.4,), long_widths=(25e-9,), start=-0.2):
    """Integrator output that takes 10 mV in every normal phase and `steps` in the stretched ones."""
    rises, falls, stop = phases(long_widths)
    t = np.arange(0, stop, 2e-12)
    moves = np.array([0.01] * 3 + list(steps) + [0.01])
    targets = start + np.cumsum(moves)
    return t, integrator(t, rises, falls, targets, start, TAU), logic(t, rises, falls)


def expected(step, width):
    """Error and measured step of an exponential approach to a step, seen 50 ps before the end."""
    late = np.exp(-(width - GUARD) / TAU)
    return -step * (np.exp(-T_SETTLE / TAU) - late), step * (1 - late)


def measure(t, v, phase, expected_step=0.4, **options):
    return settle_error(t, v, phase, vdd=VDD, t_settle=T_SETTLE, expected_step=expected_step,
                        **options)


@pytest.mark.parametrize("step", [0.4, -0.4])
def test_step(step):
    t, v, phase = record(steps=(step,))
    result = measure(t, v, phase, expected_step=step)

    error, measured = expected(step, 25e-9)
    assert result["error"] == pytest.approx(error, rel=1e-3)
    assert np.sign(result["error"]) == -np.sign(step)
    assert result["error_abs"] == pytest.approx(abs(error), rel=1e-3)
    assert result["step"] == pytest.approx(measured, rel=1e-3)
    assert result["t_rise"] == pytest.approx(31e-9, abs=1e-13)
    assert result["t_fall"] == pytest.approx(56e-9, abs=1e-13)


@pytest.mark.parametrize("long_widths, steps", [
    ((22e-9, 30e-9), (0.2, -0.3)),
    ((30e-9, 22e-9), (-0.3, 0.2)),
])
def test_longest_stretched_phase_counts(long_widths, steps):
    t, v, phase = record(steps=steps, long_widths=long_widths)
    result = measure(t, v, phase, expected_step=-0.3)

    error, measured = expected(-0.3, 30e-9)
    assert result["t_fall"] - result["t_rise"] == pytest.approx(30e-9, abs=1e-13)
    assert result["error"] == pytest.approx(error, rel=1e-3)
    assert result["step"] == pytest.approx(measured, rel=1e-3)


def test_glitch_inside_phase_is_ignored():
    t, v, phase = record()
    clean = measure(t, v, phase)
    dip = (t > 40e-9) & (t < 40.02e-9)
    phase[dip] = 0.4 * VDD
    assert measure(t, v, phase) == clean


def test_phase_shorter_than_t_long():
    t, v, phase = record(long_widths=(15e-9,))
    with pytest.raises(MeasurementError, match="no active phase"):
        measure(t, v, phase)
    assert measure(t, v, phase, t_long=10e-9)["t_fall"] == pytest.approx(46e-9, abs=1e-13)


def test_swapped_phase_has_no_long_phase():
    t, v, phase = record()
    with pytest.raises(MeasurementError, match="swapped clock phase"):
        measure(t, v, VDD - phase)


def test_output_active_in_the_other_phase():
    rises, falls, stop = phases([25e-9])
    t = np.arange(0, stop, 2e-12)
    targets = -0.2 + np.cumsum([0.01, 0.01, 0.4, 0.01])
    v = integrator(t, falls[:-1], rises[1:], targets, -0.2, TAU)
    with pytest.raises(MeasurementError, match="moves .* in the reset phase"):
        measure(t, v, logic(t, rises, falls))


@pytest.mark.parametrize("drift, fails", [(0.05, False), (0.15, True)])
def test_drift_in_reset_phase(drift, fails):
    t, v, phase = record()
    ramp = np.clip((t - 27e-9) / 2e-9, 0, 1)
    v = v + drift * 0.4 * ramp
    if fails:
        with pytest.raises(MeasurementError, match="reset phase"):
            measure(t, v, phase)
    else:
        assert measure(t, v, phase)["step"] == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("at, fails", [(0.3e-9, False), (4.0e-9, True)])
def test_kick_in_reset_phase(at, fails):
    """A 0.2 V kick that dies in 0.2 ns is allowed as the reset phase starts, not later."""
    t, v, phase = record()
    rises, falls, _ = phases((25e-9,))
    start = falls[2] + at
    v = v + np.where(t >= start, 0.2 * np.exp(-(t - start) / 0.2e-9), 0.0)
    if fails:
        with pytest.raises(MeasurementError, match="reset phase"):
            measure(t, v, phase)
    else:
        assert measure(t, v, phase)["step"] == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("step", [0.2, -0.4, 0.55])
def test_wrong_step(step):
    t, v, phase = record(steps=(step,))
    with pytest.raises(MeasurementError, match="step is"):
        measure(t, v, phase)


def test_step_within_tolerance():
    t, v, phase = record(steps=(0.35,))
    assert measure(t, v, phase)["step"] == pytest.approx(0.35, rel=1e-3)


@pytest.mark.parametrize("t_settle", [0.0, -1e-9, 24.97e-9, 30e-9])
def test_settling_instant_outside_phase(t_settle):
    t, v, phase = record()
    with pytest.raises(MeasurementError, match="outside"):
        settle_error(t, v, phase, vdd=VDD, t_settle=t_settle, expected_step=0.4)


def test_zero_expected_step():
    t, v, phase = record()
    with pytest.raises(MeasurementError):
        measure(t, v, phase, expected_step=0.0)


@pytest.mark.parametrize("damage", ["short", "nan", "time", "matrix", "text"])
def test_garbled_arrays(damage):
    t, v, phase = record()
    if damage == "short":
        v = v[:-1]
    elif damage == "nan":
        v[1000] = np.nan
    elif damage == "time":
        t = t[::-1]
    elif damage == "matrix":
        v = np.vstack([v, v])
    else:
        phase = ["high"] * len(t)
    with pytest.raises(MeasurementError):
        measure(t, v, phase)


def test_empty_record():
    with pytest.raises(MeasurementError):
        measure([], [], [])


def differential_raw(path, t, v, phase, ascii=False):
    return write_raw(path, {"time": t, "v(outp)": 0.6 + v / 2, "v(outn)": 0.6 - v / 2,
                            "v(p2)": phase}, ascii=ascii)


def from_raw(path):
    record = read(path)
    return measure(record["time"], record["v(outp)"] - record["v(outn)"], record["v(p2)"])


@pytest.mark.parametrize("ascii", [False, True])
def test_through_raw_file(tmp_path, ascii):
    t, v, phase = record()
    t, v, phase = t[::5], v[::5], phase[::5]
    direct = measure(t, v, phase)
    result = from_raw(differential_raw(tmp_path / "step.raw", t, v, phase, ascii))
    assert result["error"] == pytest.approx(direct["error"], rel=1e-9, abs=1e-12)
    assert result["t_rise"] == pytest.approx(direct["t_rise"], rel=1e-12)


@pytest.mark.parametrize("keep", [0.99, 0.5, 0.01])
def test_truncated_raw_file(tmp_path, keep):
    t, v, phase = record()
    path = truncate(differential_raw(tmp_path / "step.raw", t, v, phase), keep)
    with pytest.raises(RawFileError):
        from_raw(path)


# integrated step against k_in times the input

def test_increment_keeps_a_move_of_the_held_output():
    """The held output moves up by 20 mV in the last 0.3 ns before the stretched phase, and
    the phase ends where it would have without the move: the step from 50 ps before the
    phase reads 20 mV short, the increment over the cycle does not."""
    rises, falls, stop = phases((25e-9,))
    t = np.arange(0, stop, 2e-12)
    start = -0.2
    targets = start + np.cumsum([0.01, 0.01, 0.01, 0.4, 0.01])
    v = integrator(t, rises, falls, targets, start, TAU)
    kick = rises[3] - 0.3e-9
    moved = (t >= kick) & (t < rises[3])
    v = np.where(moved, v + 0.02, v)
    result = measure(t, v, logic(t, rises, falls))
    late = np.exp(-(25e-9 - GUARD) / TAU)
    assert result["increment"] == pytest.approx(0.4, abs=2e-4)
    assert result["step"] == pytest.approx(0.38 - 0.4 * late, abs=2e-4)


def test_increment_needs_an_earlier_phase():
    t, v, phase = record()
    rises, falls, _ = phases((25e-9,))
    keep = t > falls[2] + 1e-9
    with pytest.raises(MeasurementError, match="no active phase ends before"):
        measure(t[keep] - t[keep][0], v[keep], phase[keep])


def test_step_gain_of_a_known_step():
    t, v, phase = record(steps=(0.398,), long_widths=(40e-9,))
    gain = step_gain(measure(t, v, phase)["step"], 0.4)
    assert gain["gain"] == pytest.approx(0.995, abs=2e-5)
    assert gain["deviation_pct"] == pytest.approx(-0.5, abs=2e-3)
    assert gain["error_pct"] == pytest.approx(0.5, abs=2e-3)


def test_step_gain_of_a_step_twice_as_large():
    gain = step_gain(0.8, 0.4)
    assert gain["deviation_pct"] == pytest.approx(100.0)
    assert gain["error_pct"] == pytest.approx(100.0)


@pytest.mark.parametrize("step, expected_step", [(-0.4, 0.4), (0.4, -0.4)])
def test_step_gain_of_a_swapped_sign_is_far_off(step, expected_step):
    gain = step_gain(step, expected_step)
    assert gain["deviation_pct"] == pytest.approx(-200.0)
    assert gain["error_pct"] == pytest.approx(200.0)


@pytest.mark.parametrize("step", [0.3990, 0.4010, 0.4030, 0.3970])
def test_step_gain_error_is_never_negative(step):
    gain = step_gain(step, 0.4)
    assert gain["error_pct"] >= 0
    assert gain["error_pct"] == pytest.approx(abs(gain["deviation_pct"]))


@pytest.mark.parametrize("step, expected_step", [(None, 0.4), (float("nan"), 0.4), (0.4, 0.0), ("", 0.4)])
def test_step_gain_without_a_number_fails(step, expected_step):
    with pytest.raises(MeasurementError):
        step_gain(step, expected_step)


def test_step_gain_of_a_record_cut_inside_the_stretched_phase_fails():
    t, v, phase = record()
    cut = t < 45e-9
    with pytest.raises(MeasurementError):
        step_gain(measure(t[cut], v[cut], phase[cut])["step"], 0.4)
