import numpy as np
import pytest

from conftest import VDD, logic
from elerin import MeasurementError
from elerin.ringamp import characteristic, fine_slope, loop_delay, trajectories

THRESHOLD = 1e-6
LOW, HIGH = 2e-3, 12e-3
K_SOURCE, K_SINK = 30e-3, 20e-3
V = np.linspace(-40e-3, 40e-3, 8001)


def curve(v, i_source=170e-6, i_sink=230e-6, shift=0.0, k_source=K_SOURCE, k_sink=K_SINK):
    """Piecewise-linear V-I characteristic: sourcing below LOW, sinking above HIGH."""
    v = np.asarray(v) - shift
    source = np.minimum(k_source * (LOW - v), i_source)
    sink = np.minimum(k_sink * (v - HIGH), i_sink)
    return np.where(v < LOW, source, 0.0) - np.where(v > HIGH, sink, 0.0)


# edges of the fit sit where the current passes the threshold
FIT_LOW = LOW - THRESHOLD / K_SOURCE
FIT_HIGH = HIGH + THRESHOLD / K_SINK


def test_piecewise_linear_curve():
    fit = characteristic([(V, curve(V))], THRESHOLD)
    assert fit.low == pytest.approx(FIT_LOW, abs=1e-9)
    assert fit.high == pytest.approx(FIT_HIGH, abs=1e-9)
    assert fit.width == pytest.approx(FIT_HIGH - FIT_LOW, abs=1e-9)
    assert fit.k_source == pytest.approx(K_SOURCE, rel=1e-6)
    assert fit.k_sink == pytest.approx(K_SINK, rel=1e-6)
    assert fit.k == pytest.approx(K_SOURCE, rel=1e-6)
    assert fit.i_source == pytest.approx(170e-6, rel=1e-9)
    assert fit.i_sink == pytest.approx(230e-6, rel=1e-9)


@pytest.mark.parametrize("i_source, i_sink", [(170e-6, 230e-6), (230e-6, 170e-6)])
def test_smaller_current_is_i_ramp(i_source, i_sink):
    fit = characteristic([(V, curve(V, i_source, i_sink))], THRESHOLD)
    assert fit.i_source == pytest.approx(i_source, rel=1e-9)
    assert fit.i_sink == pytest.approx(i_sink, rel=1e-9)
    assert fit.i_ramp == pytest.approx(170e-6, rel=1e-9)


@pytest.mark.parametrize("k_source, k_sink", [(30e-3, 20e-3), (20e-3, 30e-3)])
def test_steeper_slope_is_k(k_source, k_sink):
    fit = characteristic([(V, curve(V, k_source=k_source, k_sink=k_sink))], THRESHOLD)
    assert fit.k_source == pytest.approx(k_source, rel=1e-6)
    assert fit.k_sink == pytest.approx(k_sink, rel=1e-6)
    assert fit.k == pytest.approx(30e-3, rel=1e-6)


def test_falling_sweep_and_lag_cancel():
    up = (V, curve(V, shift=0.4e-3))
    down = (V[::-1], curve(V[::-1], shift=-0.4e-3))
    fit = characteristic([up, down], THRESHOLD)
    assert fit.low == pytest.approx(FIT_LOW, abs=1e-9)
    assert fit.high == pytest.approx(FIT_HIGH, abs=1e-9)
    assert fit.k_source == pytest.approx(K_SOURCE, rel=1e-6)
    assert characteristic([up], THRESHOLD).low == pytest.approx(FIT_LOW + 0.4e-3, abs=1e-9)


def test_swapped_sign():
    with pytest.raises(MeasurementError, match="swapped sign"):
        characteristic([(V, -curve(V))], THRESHOLD)


def test_non_monotonic_curve():
    bump = 30e-6 * np.exp(-(((V - 25e-3) / 1e-3) ** 2))
    with pytest.raises(MeasurementError, match="not monotonic"):
        characteristic([(V, curve(V) + bump)], THRESHOLD)


@pytest.mark.parametrize("i", [np.zeros_like(V), np.clip(curve(V), 0, None), np.full_like(V, 1e-4)])
def test_flat_or_one_sided_curve(i):
    with pytest.raises(MeasurementError):
        characteristic([(V, i)], THRESHOLD)


def test_sweep_that_stops_on_the_slope():
    v = np.linspace(-40e-3, 16e-3, 5601)
    with pytest.raises(MeasurementError, match="still rising"):
        characteristic([(v, curve(v))], THRESHOLD)


def test_sweep_that_stops_in_the_dead_zone():
    v = np.linspace(-40e-3, 8e-3, 4801)
    with pytest.raises(MeasurementError):
        characteristic([(v, curve(v))], THRESHOLD)


@pytest.mark.parametrize("sweeps", [
    [],
    None,
    [(V, curve(V)[:-10])],
    [(V, ["x"] * len(V))],
    [(V, np.where(V > 0.03, np.nan, curve(V)))],
    [(np.random.default_rng(1).permutation(V), curve(V))],
    [(V[:1], curve(V)[:1])],
    [V],
])
def test_missing_or_garbled_input(sweeps):
    with pytest.raises(MeasurementError):
        characteristic(sweeps, THRESHOLD)


RATE = 50e-3 / 1e-9
AMPLITUDE = 120e-3
DELAY = 300e-12


def ramp_record(delay=DELAY, i_scale=1.0, **slopes):
    """Input ramps from -A to +A and back at RATE, current follows the curve after `delay`."""
    travel = 2 * AMPLITUDE / RATE
    times = [0, 2e-9, 2e-9 + travel, 10e-9 + travel, 10e-9 + 2 * travel, 20e-9 + 2 * travel]
    levels = [-AMPLITUDE, -AMPLITUDE, AMPLITUDE, AMPLITUDE, -AMPLITUDE, -AMPLITUDE]
    t = np.arange(0, times[-1], 1e-12)
    v = np.interp(t, times, levels)
    i = i_scale * curve(np.interp(t - delay, times, levels), **slopes)
    return t, v, i


def ramp_records(*delays, **slopes):
    """Ramp records one after the other, each with its own delay."""
    parts = [ramp_record(delay, **slopes) for delay in delays]
    offsets = np.cumsum([0.0] + [part[0][-1] + 1e-12 for part in parts[:-1]])
    return tuple(np.concatenate([part[n] + (offset if n == 0 else 0) for part, offset in zip(parts, offsets)])
                 for n in range(3))


def test_loop_delay():
    fit = characteristic([(V, curve(V))], THRESHOLD)
    source, sink = loop_delay(*ramp_record(), fit)

    # a ramp passes the slope between the threshold and half of I_ramp before the delay
    half = 0.5 * fit.i_ramp
    assert source == pytest.approx(DELAY + (half - THRESHOLD) / (K_SOURCE * RATE), abs=0.5e-12)
    assert sink == pytest.approx(DELAY + (half - THRESHOLD) / (K_SINK * RATE), abs=0.5e-12)


@pytest.mark.parametrize("delays", [(300e-12, 500e-12), (500e-12, 300e-12)])
def test_loop_delay_is_the_longest_crossing(delays):
    fit = characteristic([(V, curve(V))], THRESHOLD)
    source, sink = loop_delay(*ramp_records(*delays), fit)
    half = 0.5 * fit.i_ramp
    assert source == pytest.approx(500e-12 + (half - THRESHOLD) / (K_SOURCE * RATE), abs=0.5e-12)
    assert sink == pytest.approx(500e-12 + (half - THRESHOLD) / (K_SINK * RATE), abs=0.5e-12)


@pytest.mark.parametrize("k_source, k_sink", [(30e-3, 20e-3), (20e-3, 30e-3)])
def test_loop_delay_keeps_source_and_sink_apart(k_source, k_sink):
    slopes = {"k_source": k_source, "k_sink": k_sink}
    fit = characteristic([(V, curve(V, **slopes))], THRESHOLD)
    source, sink = loop_delay(*ramp_record(**slopes), fit)
    half = 0.5 * fit.i_ramp
    assert source == pytest.approx(DELAY + (half - THRESHOLD) / (k_source * RATE), abs=0.5e-12)
    assert sink == pytest.approx(DELAY + (half - THRESHOLD) / (k_sink * RATE), abs=0.5e-12)
    assert (source > sink) == (k_source < k_sink)


def test_loop_delay_longer_than_the_excursion():
    fit = characteristic([(V, curve(V))], THRESHOLD)
    with pytest.raises(MeasurementError, match="never reaches"):
        loop_delay(*ramp_record(delay=13e-9), fit)


def test_loop_delay_with_swapped_current():
    fit = characteristic([(V, curve(V))], THRESHOLD)
    with pytest.raises(MeasurementError):
        loop_delay(*ramp_record(i_scale=-1.0), fit)


def test_loop_delay_without_crossing():
    fit = characteristic([(V, curve(V))], THRESHOLD)
    t = np.arange(0, 5e-9, 1e-12)
    v = np.full_like(t, 0.5 * (LOW + HIGH))
    with pytest.raises(MeasurementError, match="never crosses"):
        loop_delay(t, v, np.zeros_like(t), fit)


PERIOD = 25e-9
RISES = 5e-9 + PERIOD * np.arange(3)
FALLS = RISES + 20e-9
LEVELS = [0.570, 0.571, 0.569]
KICKS = [30e-3, -80e-3, 8e-3]
RESIDUES = [4e-3, -0.5e-3, 8e-3]
RINGING = [0.2e-3, 1.5e-3, 0.0]


def step_record():
    """Half-integrator record with known ringing, kick and residue in every active phase."""
    t = np.arange(0, 3 * PERIOD + 2e-9, 5e-12)
    active = logic(t, RISES, FALLS)
    out = np.full_like(t, 0.6)
    vg = np.full_like(t, LEVELS[0])
    for n, (rise, fall) in enumerate(zip(RISES, FALLS)):
        inside = (t >= rise) & (t < fall)
        since = t[inside] - rise
        out[inside] = 0.6 + 0.05 * (since < 8e-9) + RINGING[n] / 2 * np.sin(2 * np.pi * since / 2e-9)
        peak = np.interp(since, [0, 0.3e-9, 2e-9], [0, 1, 0]) * KICKS[n]
        vg[inside] = LEVELS[n] + peak + RESIDUES[n] * np.clip(since / 1e-9 - 2, 0, 1)
        after = t >= fall + 0.2e-9
        vg[after] = LEVELS[n + 1] if n + 1 < len(LEVELS) else LEVELS[n]
    return t, out, vg, active


def test_trajectories():
    phases = trajectories(*step_record(), vdd=VDD)
    assert len(phases) == 3
    for phase, rise, fall, kick, residue, ringing in zip(phases, RISES, FALLS, KICKS, RESIDUES, RINGING):
        assert phase.start == pytest.approx(rise, abs=1e-13)
        assert phase.end == pytest.approx(fall, abs=1e-13)
        assert phase.kick == pytest.approx(kick, abs=1e-9)
        assert phase.residue == pytest.approx(residue, abs=1e-9)
        assert phase.pp == pytest.approx(ringing, abs=1e-9)


@pytest.mark.parametrize("first, second", [(30e-3, -50e-3), (50e-3, -30e-3), (-30e-3, 50e-3)])
def test_kick_is_the_largest_departure_with_its_sign(first, second):
    t, out, vg, active = step_record()
    since = t - RISES[0]
    inside = (since > 0) & (since < 2.5e-9)
    shape = np.interp(since[inside], [0, 0.3e-9, 0.9e-9, 1.5e-9, 2.5e-9], [0, first, 0, second, 0])
    vg[inside] = LEVELS[0] + shape
    kick = trajectories(t, out, vg, active, vdd=VDD)[0].kick
    assert kick == pytest.approx(max(first, second, key=abs), abs=1e-9)


def test_trajectories_skip_an_unfinished_phase():
    t, out, vg, active = step_record()
    keep = t < 70e-9
    assert len(trajectories(t[keep], out[keep], vg[keep], active[keep], vdd=VDD)) == 2


def test_trajectories_with_swapped_phase():
    t, out, vg, active = step_record()
    with pytest.raises(MeasurementError, match="shorter than"):
        trajectories(t, out, vg, VDD - active, vdd=VDD)


def test_trajectories_without_phase():
    t, out, vg, active = step_record()
    with pytest.raises(MeasurementError, match="no complete active phase"):
        trajectories(t, out, vg, np.zeros_like(t), vdd=VDD)


def test_trajectories_with_garbled_record():
    t, out, vg, active = step_record()
    out[100] = np.nan
    with pytest.raises(MeasurementError):
        trajectories(t, out, vg, active, vdd=VDD)
    with pytest.raises(MeasurementError):
        trajectories(t, out[:-1], vg, active, vdd=VDD)


# fine path: a linear slope through a zero inside the dead zone, on top of the pair
K_FINE, ZERO_FINE = 5e-3, 4e-3


def fine_curve(v, k_fine=K_FINE, zero=ZERO_FINE):
    return curve(v) - k_fine * (np.asarray(v) - zero)


def test_fine_slope_known_answer():
    k_fine, zero = fine_slope([(V, fine_curve(V))], 1e-3)
    assert k_fine == pytest.approx(K_FINE, rel=1e-6)
    assert zero == pytest.approx(ZERO_FINE, abs=1e-9)


@pytest.mark.parametrize("k_fine", [2.5e-3, 10e-3])
def test_fine_slope_follows_a_factor_of_two(k_fine):
    assert fine_slope([(V, fine_curve(V, k_fine))], 1e-3)[0] == pytest.approx(k_fine, rel=1e-6)


def test_fine_slope_averages_both_sweep_directions():
    up = (V, fine_curve(V, zero=ZERO_FINE + 0.2e-3))
    down = (V[::-1], fine_curve(V[::-1], zero=ZERO_FINE - 0.2e-3))
    k_fine, zero = fine_slope([up, down], 1e-3)
    assert k_fine == pytest.approx(K_FINE, rel=1e-6)
    assert zero == pytest.approx(ZERO_FINE, abs=1e-9)


def test_fine_slope_with_swapped_sign_fails():
    with pytest.raises(MeasurementError):
        fine_slope([(V, -fine_curve(V))], 1e-3)


def test_fine_slope_of_a_pair_alone_fails():
    # inside the dead zone the pair gives no current, so there is no single zero
    with pytest.raises(MeasurementError):
        fine_slope([(V, curve(V))], 1e-3)


def test_fine_slope_of_a_truncated_sweep_fails():
    short = V < 0
    with pytest.raises(MeasurementError):
        fine_slope([(V[short], fine_curve(V[short]))], 1e-3)
