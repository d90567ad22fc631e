import math

import numpy as np
import pytest

from conftest import VDD, logic
from elerin import MeasurementError
from elerin.residue import Crossing, crossings, delay_ratios, level_at, locks, slowest, spread, worst
from elerin.ringamp import Characteristic

STEP = 5e-12
PERIOD = 10e-9
LEVEL = 0.25
KICK_TIME = 0.5e-9


# records of a half integrator, reset in the first half of each cycle

def half_integrator(residues, kicks, cycles=None):
    cycles = cycles or len(residues)
    t = np.arange(0, cycles * PERIOD + 1e-9, STEP)
    starts = PERIOD * np.arange(cycles)
    reset = logic(t, starts + 0.1e-9, starts + 4.55e-9)
    active = logic(t, starts + 5e-9, starts + 9.75e-9)
    sample = logic(t, starts + 5e-9, starts + 9.55e-9)
    vg = np.full_like(t, LEVEL)
    for start, kick, residue in zip(starts + 5e-9, kicks, residues):
        inside = (t >= start) & (t < start + 4.9e-9)
        # a step that decays to the residue
        vg[inside] = LEVEL + residue + (kick - residue) * np.exp(-(t[inside] - start) / 1e-9) * math.exp(
            KICK_TIME / 1e-9)
    return t, vg, active, sample, reset


def test_locks_known_residues_and_kicks():
    residues = [0.4e-3, -1.2e-3, 2.5e-3]
    kicks = [-20e-3, 5e-3, 60e-3]
    found = locks(*half_integrator(residues, kicks), vdd=VDD, kick_time=KICK_TIME)
    assert len(found) == 3
    for lock, residue, kick in zip(found, residues, kicks):
        assert lock.kick == pytest.approx(kick, abs=2e-5)
        assert lock.residue == pytest.approx(residue + (kick - residue) * math.exp(-(4.5e-9 - KICK_TIME) / 1e-9),
                                             abs=2e-6)
    assert [lock.start for lock in found] == pytest.approx([5e-9, 15e-9, 25e-9], abs=STEP)
    assert [lock.sample for lock in found] == pytest.approx([9.55e-9, 19.55e-9, 29.55e-9], abs=STEP)


def test_locks_reference_is_the_reset_level():
    t, vg, active, sample, reset = half_integrator([1e-3], [10e-3])
    found = locks(t, vg + 0.1, active, sample, reset, vdd=VDD, kick_time=KICK_TIME)
    plain = locks(t, vg, active, sample, reset, vdd=VDD, kick_time=KICK_TIME)
    assert found[0].residue == pytest.approx(plain[0].residue, abs=1e-9)

    # a residue of twice the size reads twice as large
    double = locks(*half_integrator([2e-3], [10e-3]), vdd=VDD, kick_time=KICK_TIME)
    once = locks(*half_integrator([1e-3], [10e-3]), vdd=VDD, kick_time=KICK_TIME)
    tail = 10e-3 * math.exp(-(4.5e-9 - KICK_TIME) / 1e-9)
    assert double[0].residue - tail == pytest.approx(2 * (once[0].residue - tail), rel=1e-3)


def test_locks_sign_of_residue():
    up = locks(*half_integrator([1e-3], [0.0]), vdd=VDD, kick_time=KICK_TIME)
    down = locks(*half_integrator([-1e-3], [0.0]), vdd=VDD, kick_time=KICK_TIME)
    assert up[0].residue > 0 > down[0].residue


def test_locks_swapped_phases_fail():
    t, vg, active, sample, reset = half_integrator([1e-3, 1e-3], [0.0, 0.0])
    # the sampling edge then falls in no active phase
    with pytest.raises(MeasurementError, match="sampling edges"):
        locks(t, vg, reset, sample, active, vdd=VDD, kick_time=KICK_TIME)


def test_locks_without_reset_fail():
    t, vg, active, sample, _ = half_integrator([1e-3], [0.0])
    with pytest.raises(MeasurementError, match="after a reset"):
        locks(t, vg, active, sample, np.zeros_like(t), vdd=VDD, kick_time=KICK_TIME)


def test_locks_garbled_and_missing_fail():
    t, vg, active, sample, reset = half_integrator([1e-3], [0.0])
    bad = vg.copy()
    bad[len(bad) // 2] = np.nan
    with pytest.raises(MeasurementError):
        locks(t, bad, active, sample, reset, vdd=VDD, kick_time=KICK_TIME)
    with pytest.raises(MeasurementError):
        locks(t, vg[:-10], active, sample, reset, vdd=VDD, kick_time=KICK_TIME)
    with pytest.raises(MeasurementError):
        locks(t, ["a"] * len(t), active, sample, reset, vdd=VDD, kick_time=KICK_TIME)
    # a record cut inside the first active phase holds no complete phase
    cut = t < 7e-9
    with pytest.raises(MeasurementError, match="no complete active phase"):
        locks(t[cut], vg[cut], active[cut], sample[cut], reset[cut], vdd=VDD, kick_time=KICK_TIME)


def test_locks_kick_after_sampling_edge_fails():
    with pytest.raises(MeasurementError, match="before the end of the kick"):
        locks(*half_integrator([1e-3], [0.0]), vdd=VDD, kick_time=5e-9)


# spread and worst picks

def test_spread_known_answer():
    assert spread([0.1e-3, -0.2e-3, 0.4e-3]) == pytest.approx(0.6e-3)
    assert spread([-0.2e-3, 0.4e-3, 0.1e-3]) == pytest.approx(0.6e-3)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, np.nan], ["x", "y"], [[1.0, 2.0], [3.0, 4.0]]])
def test_spread_garbled_or_missing_fails(values):
    with pytest.raises(MeasurementError):
        spread(values)


@pytest.mark.parametrize("figures", [{"int1": 0.7, "int2": 0.3}, {"int2": 0.3, "int1": 0.7}])
def test_worst_is_the_larger_in_either_order(figures):
    assert worst(figures) == ("int1", 0.7)


@pytest.mark.parametrize("figures", [{"int1": 0.3, "int2": 0.7}, {"int2": 0.7, "int1": 0.3}])
def test_worst_follows_the_value_not_the_name(figures):
    assert worst(figures) == ("int2", 0.7)


@pytest.mark.parametrize("figures", [{}, {"int1": float("nan")}, {"int1": "1.0"}, {"int1": None}])
def test_worst_garbled_or_missing_fails(figures):
    with pytest.raises(MeasurementError):
        worst(figures)


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_crossing_in_either_order(order):
    fast = Crossing("source", 10e-9, 10.2e-9, 10.5e-9)
    slow = Crossing("sink", 20e-9, 20.5e-9, 20.9e-9)
    found = [fast, slow] if order else [slow, fast]
    assert slowest(found) is slow
    assert slow.lag_one == pytest.approx(0.5e-9)
    assert slow.lag_two == pytest.approx(0.4e-9)
    assert slow.total == pytest.approx(0.9e-9)


def test_slowest_of_nothing_fails():
    with pytest.raises(MeasurementError):
        slowest([])


# delay ratios

FIT = Characteristic(low=-4e-3, high=6e-3, k_source=20e-3, k_sink=40e-3, i_source=300e-6, i_sink=200e-6)


def test_delay_ratios_known_answer():
    linear, deadzone = delay_ratios(500e-12, FIT, 1e-12, 0.5)
    assert linear == pytest.approx(500e-12 / (math.pi * 1e-12 / 40e-3))
    assert deadzone == pytest.approx(500e-12 / (2 * 10e-3 * 1e-12 / (0.5 * 200e-6)))


def test_delay_ratios_scale():
    base = delay_ratios(500e-12, FIT, 1e-12, 0.5)
    slower = delay_ratios(1000e-12, FIT, 1e-12, 0.5)
    heavier = delay_ratios(500e-12, FIT, 2e-12, 0.5)
    assert slower == pytest.approx([2 * value for value in base])
    assert heavier == pytest.approx([value / 2 for value in base])
    # psi enters the dead-zone bound only
    lower = delay_ratios(500e-12, FIT, 1e-12, 0.25)
    assert lower[0] == pytest.approx(base[0])
    assert lower[1] == pytest.approx(base[1] / 2)


@pytest.mark.parametrize("td, c_load, psi", [(0.0, 1e-12, 0.5), (500e-12, -1e-12, 0.5), (500e-12, 1e-12, 1.5),
                                             (float("nan"), 1e-12, 0.5), (500e-12, None, 0.5)])
def test_delay_ratios_bad_input_fails(td, c_load, psi):
    with pytest.raises(MeasurementError):
        delay_ratios(td, FIT, c_load, psi)


# level on a sweep

def test_level_at_either_direction():
    v = np.linspace(-10e-3, 10e-3, 201)
    x = 0.6 - 20 * v
    assert level_at(v, x, 3e-3) == pytest.approx(0.54)
    assert level_at(v[::-1], x[::-1], 3e-3) == pytest.approx(0.54)


def test_level_at_bad_sweep_fails():
    v = np.linspace(-10e-3, 10e-3, 201)
    with pytest.raises(MeasurementError, match="outside"):
        level_at(v, v, 20e-3)
    with pytest.raises(MeasurementError, match="one way"):
        level_at(np.concatenate([v, v[::-1]]), np.concatenate([v, v]), 0.0)
    with pytest.raises(MeasurementError):
        level_at(v, v[:-1], 0.0)


# stage lags on fast ramps

RATE = 100e-3 / 1e-9
RAMP = 50e-3
LAG_ONE, LAG_TWO = 150e-12, 100e-12
GAIN = 20.0
TRIP = 0.6


def ramp_input(t):
    """-RAMP, up to +RAMP, held, back down to -RAMP, held."""
    travel = 2 * RAMP / RATE
    points = [(0, -RAMP), (1e-9, -RAMP), (1e-9 + travel, RAMP), (3e-9 + travel, RAMP),
              (3e-9 + 2 * travel, -RAMP), (10e-9, -RAMP)]
    return np.interp(t, *zip(*points))


def characteristic_current(v, fit):
    source = np.minimum(fit.k_source * (fit.low - v), fit.i_source)
    sink = np.minimum(fit.k_sink * (v - fit.high), fit.i_sink)
    return np.where(v < fit.low, source, 0.0) - np.where(v > fit.high, sink, 0.0)


def ramp_record(lag_one=LAG_ONE, lag_two=LAG_TWO):
    t = np.arange(0, 10e-9, 1e-12)
    v = ramp_input(t)
    a1 = TRIP - GAIN * ramp_input(t - lag_one)
    i = characteristic_current(ramp_input(t - lag_one - lag_two), FIT)
    return t, v, a1, i


def test_crossings_known_lags():
    found = crossings(*ramp_record(), FIT, TRIP - GAIN * FIT.low, TRIP - GAIN * FIT.high)
    assert sorted(crossing.side for crossing in found) == ["sink", "source"]
    half = 0.5 * FIT.i_ramp
    for crossing in found:
        k = FIT.k_source if crossing.side == "source" else FIT.k_sink
        assert crossing.lag_one == pytest.approx(LAG_ONE, abs=2e-12)
        assert crossing.lag_two == pytest.approx(LAG_TWO + half / k / RATE, abs=2e-12)
    source = next(crossing for crossing in found if crossing.side == "source")
    sink = next(crossing for crossing in found if crossing.side == "sink")
    assert slowest(found) is source
    assert source.total > sink.total


@pytest.mark.parametrize("lag_one, lag_two", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_crossings_split_the_delay(lag_one, lag_two):
    found = crossings(*ramp_record(lag_one, lag_two), FIT, TRIP - GAIN * FIT.low, TRIP - GAIN * FIT.high)
    sink = next(crossing for crossing in found if crossing.side == "sink")
    assert sink.lag_one == pytest.approx(lag_one, abs=2e-12)
    assert sink.lag_two == pytest.approx(lag_two + 0.5 * FIT.i_ramp / FIT.k_sink / RATE, abs=2e-12)


def test_crossings_swapped_levels_fail():
    with pytest.raises(MeasurementError, match="does not invert"):
        crossings(*ramp_record(), FIT, TRIP - GAIN * FIT.high, TRIP - GAIN * FIT.low)


def test_crossings_swapped_current_sign_fails():
    t, v, a1, i = ramp_record()
    with pytest.raises(MeasurementError):
        crossings(t, v, a1, -i, FIT, TRIP - GAIN * FIT.low, TRIP - GAIN * FIT.high)


def test_crossings_stage_one_that_never_moves_fails():
    t, v, a1, i = ramp_record()
    with pytest.raises(MeasurementError, match="stage one never passes"):
        crossings(t, v, np.full_like(a1, TRIP), i, FIT, TRIP - GAIN * FIT.low, TRIP - GAIN * FIT.high)


def test_crossings_garbled_and_truncated_fail():
    t, v, a1, i = ramp_record()
    bad = i.copy()
    bad[100] = np.inf
    with pytest.raises(MeasurementError):
        crossings(t, v, a1, bad, FIT, TRIP - GAIN * FIT.low, TRIP - GAIN * FIT.high)
    # cut before the ramp comes back down: no sourcing pass
    cut = t < 3e-9
    with pytest.raises(MeasurementError, match="source"):
        crossings(t[cut], v[cut], a1[cut], i[cut], FIT, TRIP - GAIN * FIT.low, TRIP - GAIN * FIT.high)


def test_locks_read_ahead_of_the_sampling_edge():
    t, vg, active, sample, reset = half_integrator([1e-3], [0.0])
    plain = locks(t, vg, active, sample, reset, vdd=VDD, kick_time=KICK_TIME)
    # the next stage's switch kicks the virtual ground as the sampling edge falls
    kicked = vg + np.where((t > 9.55e-9 - 20e-12) & (t < 9.8e-9), -10e-3, 0.0)
    found = locks(t, kicked, active, sample, reset, vdd=VDD, kick_time=KICK_TIME)
    assert found[0].residue == pytest.approx(plain[0].residue, abs=1e-9)
    late = locks(t, kicked, active, sample, reset, vdd=VDD, kick_time=KICK_TIME, lead=10e-12)
    assert late[0].residue == pytest.approx(plain[0].residue - 10e-3, abs=1e-6)
