import math
from dataclasses import replace

import numpy as np
import pytest

from elerin import MeasurementError
from elerin.model import (Integrator, Loop, PhaseMap, Ringamp, Timing, dead_zone, fine_limits, fit_timing, ktc_charges,
                          record, response, ringing_period, settle, settled_error, with_fine_path)
from elerin.noise import BOLTZMANN, kelvin
from elerin.ringamp import characteristic

SIDE = Integrator(vg=1.5e-12, feedback=1.35e-12, load=0.95e-12)
RINGAMP = Ringamp(low=-5.7e-3, high=7.9e-3, k_source=46e-3, k_sink=51e-3, i_source=490e-6, i_sink=810e-6,
                  edge_current=1e-6, tail=0.6e-3, floor=1e-9, source=Timing(on=200e-12, off=170e-12, lag=50e-12),
                  sink=Timing(on=180e-12, off=170e-12, lag=40e-12))
STEP = 0.33
PHASE = 20e-9
INSTANT = 4e-9
# short delays, so the pair locks at its first return, and a fine path as the bench measures it at tt
QUICK = replace(RINGAMP, source=Timing(on=60e-12, off=50e-12, lag=20e-12), sink=Timing(on=50e-12, off=50e-12, lag=20e-12))
FINE = replace(QUICK, k_fine=3.5e-3, fine_zero=0.3e-3, fine_delay=210e-12, fine_source=180e-6, fine_sink=13e-6)


def ideal_ringamp():
    return Ringamp(low=0.0, high=0.0, k_source=1.0, k_sink=1.0, i_source=1.0, i_sink=1.0)


# ideal loop

def tone_gain(loop, first, second, frequency, count=2000):
    n = np.arange(count)
    # coherent tones, the first quarter left for the start-up
    cycles = round(frequency * count / 100e6)
    u = 0.2 * np.sin(2 * np.pi * cycles * n / count)
    y = record(loop, first, second, u)[0]
    window = slice(count // 4, count)
    basis = np.exp(-2j * np.pi * cycles * n[window] / count)
    return abs(np.sum(y[window] * basis)) / abs(np.sum(u[window] * basis))


def test_ideal_loop_is_the_exact_ldi_response():
    loop = Loop(k_in=0.4, k1=0.4, rho=0.42, k2=0.605)
    first = PhaseMap.build(SIDE, ideal_ringamp(), 0.6, 5e-9, points=201, time_step=5e-12)
    second = PhaseMap.build(SIDE, ideal_ringamp(), 0.6, 5e-9, points=201, time_step=5e-12)
    # count 2000 puts 1 MHz and 10 MHz on whole cycles
    ratio = 20 * math.log10(tone_gain(loop, first, second, 10e6) / tone_gain(loop, first, second, 1e6))
    assert ratio == pytest.approx(-3.01, abs=0.01)


def test_settled_integrator_moves_by_its_step():
    run = settle(SIDE, ideal_ringamp(), np.array([0.2, -0.1]), 5e-9, 5e-12)
    assert run.out[-1] == pytest.approx([0.2, -0.1], abs=1e-9)
    assert run.vg[-1] == pytest.approx([0.0, 0.0], abs=1e-9)


def test_step_kicks_the_virtual_ground_against_its_sign():
    run = settle(SIDE, RINGAMP, np.array([0.2]), 0.1e-9)
    assert run.vg[0, 0] == pytest.approx(-0.2 * SIDE.feedback / SIDE.kick)
    assert run.out[0, 0] == pytest.approx(run.vg[0, 0] * SIDE.follow)


# ringing of the linear delayed loop

def test_delay_and_slope_give_the_known_ringing_period():
    # dvg/dt = -a vg(t - T_d) rings without decay at a T_d = pi/2, with a period of 4 T_d
    delay = 200e-12
    rate = math.pi / 2 / delay
    k = rate * SIDE.load / (SIDE.psi * SIDE.beta)
    linear = Ringamp(low=0.0, high=0.0, k_source=k, k_sink=k, i_source=1.0, i_sink=1.0,
                     source=Timing(delay, delay), sink=Timing(delay, delay))
    run = settle(SIDE, linear, np.array([1e-3]), 8e-9, 0.5e-12)
    assert ringing_period(run, since=1e-9) == pytest.approx(4 * delay, rel=0.01)
    late = run.time > 6e-9
    assert np.ptp(run.vg[late, 0]) == pytest.approx(np.ptp(run.vg[(run.time > 2e-9) & (run.time < 4e-9), 0]),
                                                    rel=0.05)


def test_shorter_delay_rings_faster_and_decays():
    delay = 100e-12
    k = math.pi / 4 / delay * SIDE.load / (SIDE.psi * SIDE.beta)
    linear = Ringamp(low=0.0, high=0.0, k_source=k, k_sink=k, i_source=1.0, i_sink=1.0,
                     source=Timing(delay, delay), sink=Timing(delay, delay))
    run = settle(SIDE, linear, np.array([1e-3]), 4e-9, 0.5e-12)
    assert abs(run.vg[-1, 0]) < 1e-3 * abs(run.vg[0, 0])


# fine path

def fine_alone(k_fine, fine_zero=0.0, fine_delay=0.0, **clips):
    # the pair's dead zone spans the whole record and its edge current is zero, so it never conducts
    return Ringamp(low=-1.0, high=1.0, k_source=1.0, k_sink=1.0, i_source=1.0, i_sink=1.0,
                   k_fine=k_fine, fine_zero=fine_zero, fine_delay=fine_delay, **clips)


def loop_rate(product, delay):
    """k_fine that gives the loop product psi beta k_f T_f / C_load with T_f = delay."""
    return product * SIDE.load / (SIDE.psi * SIDE.beta * delay)


def test_fine_path_alone_settles_exponentially_to_its_zero():
    k_fine, zero = 2e-3, 0.4e-3
    run = settle(SIDE, fine_alone(k_fine, zero), np.array([0.2, -0.1]), 6e-9)
    tau = SIDE.load / (SIDE.psi * SIDE.beta * k_fine)
    expected = zero + (run.vg[0] - zero) * np.exp(-run.time[:, None] / tau)
    assert run.vg - zero == pytest.approx(expected - zero, rel=2e-3, abs=1e-9)
    assert run.out - run.out[0] == pytest.approx((run.vg - run.vg[0]) / SIDE.beta, rel=1e-9)


def test_fine_path_slews_at_its_clipped_current():
    source, sink = 50e-6, 10e-6
    run = settle(SIDE, fine_alone(3e-3, fine_source=source, fine_sink=sink), np.array([0.3, -0.3]), 0.3e-9)
    # the kick of about 200 mV calls for some 600 uA, far past either clip
    slope = SIDE.psi / SIDE.load * np.array([source, -sink])
    assert run.out[-1] - run.out[0] == pytest.approx(slope * 0.3e-9, rel=1e-9)


@pytest.mark.parametrize("product, rings", [(0.25, False), (0.32, False), (0.45, True), (0.6, True)])
def test_fine_loop_rings_above_a_product_of_one_over_e(product, rings):
    delay = 200e-12
    run = settle(SIDE, fine_alone(loop_rate(product, delay), fine_delay=delay), np.array([0.1]), 12e-9)
    crossed = np.any(np.signbit(run.vg[:, 0]) != np.signbit(run.vg[0, 0]))
    assert crossed == rings


def test_fine_loop_rings_at_the_period_of_its_characteristic_root():
    # s T = W(-psi beta k_f T / C_load); the principal branch of Lambert's W at -1 is -0.3181 + 1.3372j
    delay = 200e-12
    run = settle(SIDE, fine_alone(loop_rate(1.0, delay), fine_delay=delay), np.array([0.1]), 8e-9, 0.5e-12)
    assert ringing_period(run, since=0.5e-9) == pytest.approx(2 * math.pi * delay / 1.3372357014, rel=0.01)


def test_fine_path_ends_the_phase_at_its_zero():
    pair = nominal_error(QUICK)
    run = settle(SIDE, QUICK, np.array([STEP / 2, -STEP / 2]), PHASE, 2e-12)
    assert np.all(np.abs(run.vg[-1] - FINE.fine_zero) > 0.5e-3)
    run = settle(SIDE, FINE, np.array([STEP / 2, -STEP / 2]), PHASE, 2e-12)
    assert run.vg[-1] == pytest.approx([FINE.fine_zero, FINE.fine_zero], abs=1e-6)
    assert abs(nominal_error(FINE) - pair) > 0.1e-3


@pytest.mark.parametrize("name", ["k_fine", "fine_delay"])
def test_a_factor_of_two_in_the_fine_path_moves_the_settled_error(name):
    base = nominal_error(FINE)
    changed = nominal_error(replace(FINE, **{name: 2 * getattr(FINE, name)}))
    assert abs(changed - base) > 0.05 * abs(base)


def test_no_fine_path_gives_the_pair_model_exactly():
    inert = replace(RINGAMP, k_fine=0.0, fine_zero=2e-3, fine_delay=150e-12, fine_source=20e-6, fine_sink=5e-6)
    steps = np.array([STEP / 2, -STEP / 2])
    old = settle(SIDE, RINGAMP, steps, 6e-9, 2e-12)
    new = settle(SIDE, inert, steps, 6e-9, 2e-12)
    assert np.array_equal(old.vg, new.vg) and np.array_equal(old.out, new.out)
    # figures of the pair model before the fine path was added
    assert new.out[-1, 0] == pytest.approx(0.156542061073963, rel=1e-12)
    assert new.vg[-1, 1] == pytest.approx(-0.002721424527868081, rel=1e-12)
    assert new.out[1500, 1] == pytest.approx(-0.1742655824980931, rel=1e-12)
    assert nominal_error(inert) == pytest.approx(-0.0004316112551323581, rel=1e-12)


@pytest.mark.parametrize("name, value", [("k_fine", -1e-3), ("fine_delay", -1e-12), ("fine_source", 0.0),
                                         ("fine_sink", -1e-6), ("fine_zero", math.nan)])
def test_bad_fine_path_fails(name, value):
    with pytest.raises(MeasurementError):
        replace(FINE, **{name: value})


def test_current_includes_the_fine_path():
    linear = Ringamp(low=-5e-3, high=5e-3, k_source=10e-3, k_sink=20e-3, i_source=100e-6, i_sink=200e-6,
                     k_fine=2e-3, fine_zero=1e-3, fine_source=30e-6, fine_sink=4e-6)
    assert linear.current([-10e-3, 0.0, 3e-3, 10e-3]) == pytest.approx([72e-6, 2e-6, -4e-6, -104e-6])


def test_fine_path_zero_leaves_the_whole_current_at_zero_where_the_sweep_does():
    pair = replace(QUICK, floor=40e-9)
    ringamp = with_fine_path(pair, 3.5e-3, 0.3e-3, 210e-12, 180e-6, 13e-6)
    assert float(ringamp.current(0.3e-3)) == pytest.approx(0.0, abs=1e-15)
    assert ringamp.fine_zero == pytest.approx(0.3e-3 - float(pair.current(0.3e-3)) / 3.5e-3, rel=1e-12)


def test_fine_path_without_slope_fails():
    with pytest.raises(MeasurementError, match="slope must be positive"):
        with_fine_path(QUICK, 0.0, 0.3e-3, 210e-12, 180e-6, 13e-6)


def fine_sweeps(fine, v):
    pair = replace(fine, k_fine=0.0)
    return [(v, fine.current(v)), (v[::-1], fine.current(v[::-1]))], [(v, pair.current(v)), (v[::-1], pair.current(v[::-1]))]


def test_fine_limits_of_known_sweeps():
    whole, pair = fine_sweeps(FINE, np.linspace(-80e-3, 80e-3, 3201))
    source, sink = fine_limits(whole, pair)
    assert source == pytest.approx(FINE.fine_source, rel=1e-6)
    assert sink == pytest.approx(FINE.fine_sink, rel=1e-6)


def test_fine_limits_of_a_reversed_fine_path_fail():
    whole, pair = fine_sweeps(FINE, np.linspace(-80e-3, 80e-3, 3201))
    reversed_path = [(v, 2 * i_pair - i) for (v, i), (_, i_pair) in zip(whole, pair)]
    with pytest.raises(MeasurementError):
        fine_limits(reversed_path, pair)


def test_fine_limits_of_unmatched_sweeps_fail():
    whole, pair = fine_sweeps(FINE, np.linspace(-80e-3, 80e-3, 3201))
    with pytest.raises(MeasurementError):
        fine_limits(whole, pair[:1])
    v, i = whole[0]
    v = v.copy()
    v[100] = v[99]
    with pytest.raises(MeasurementError):
        fine_limits([(v, i), whole[1]], pair)


# output-stage timing

STATIC = Ringamp(low=-5e-3, high=8e-3, k_source=40e-3, k_sink=50e-3, i_source=400e-6, i_sink=600e-6)


def pulse(start, stop, level, count=1500, step=1e-12):
    v = np.zeros(count)
    v[int(start / step):int(stop / step)] = level
    return v


def test_lag_alone_gives_the_first_order_response():
    lag = 80e-12
    ringamp = replace(STATIC, source=Timing(lag=lag))
    v = pulse(100e-12, 1.5e-9, -0.1)
    current = response(ringamp, "source", v, 1e-12)
    t = np.arange(len(v)) * 1e-12
    late = t >= 100e-12
    # the call is held over each step, so sample n already holds one step of the rise
    expected = 400e-6 * (1 - np.exp(-(t[late] - 100e-12 + 1e-12) / lag))
    assert current[late] == pytest.approx(expected, rel=1e-9)
    assert current[~late] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("on, off", [(300e-12, 100e-12), (100e-12, 300e-12)])
def test_source_turns_on_and_off_after_its_own_delays(on, off):
    ringamp = replace(STATIC, source=Timing(on=on, off=off))
    v = pulse(200e-12, 700e-12, -0.1)
    current = response(ringamp, "source", v, 1e-12)
    driven = np.flatnonzero(current > 200e-6)
    assert driven[0] == pytest.approx((200e-12 + on) / 1e-12, abs=1)
    assert driven[-1] + 1 == pytest.approx((700e-12 + off) / 1e-12, abs=1)


@pytest.mark.parametrize("on, off", [(250e-12, 50e-12), (50e-12, 250e-12)])
def test_sink_turns_on_and_off_after_its_own_delays(on, off):
    ringamp = replace(STATIC, sink=Timing(on=on, off=off))
    v = pulse(200e-12, 700e-12, 0.1)
    current = response(ringamp, "sink", v, 1e-12)
    driven = np.flatnonzero(current > 300e-6)
    assert driven[0] == pytest.approx((200e-12 + on) / 1e-12, abs=1)
    assert driven[-1] + 1 == pytest.approx((700e-12 + off) / 1e-12, abs=1)


def test_slewing_output_follows_the_delayed_lag():
    # the input stays far below the dead zone, so the source clips and out = a (t' - lag (1 - exp(-t'/lag)))
    on, lag = 150e-12, 100e-12
    ringamp = replace(STATIC, source=Timing(on=on, off=20e-12, lag=lag))
    run = settle(SIDE, ringamp, np.array([3.0]), 1e-9, 0.5e-12)
    slope = SIDE.psi * 400e-6 / SIDE.load
    for t in (100e-12, 300e-12, 600e-12, 1e-9):
        rise = max(t - on, 0.0)
        expected = slope * (rise - lag * (1 - math.exp(-rise / lag)))
        assert np.interp(t, run.time, run.out[:, 0]) - run.out[0, 0] == pytest.approx(expected, rel=0.01, abs=1e-6)
    assert run.vg[-1, 0] < STATIC.low


def test_negative_timing_fails():
    with pytest.raises(MeasurementError):
        Timing(on=100e-12, off=-1e-12)


def ramp_record(ringamp, rate=140e-3 / 1e-9, hold=2e-9, step=1e-12):
    travel = 0.24 / rate
    corners = [(0.0, -0.12), (hold, -0.12), (hold + travel, 0.12), (2 * hold + travel, 0.12),
               (2 * hold + 2 * travel, -0.12), (3 * hold + 2 * travel, -0.12)]
    t = np.arange(0, corners[-1][0], step)
    v = np.interp(t, *zip(*corners))
    i = response(ringamp, "source", v, step) - response(ringamp, "sink", v, step) + ringamp.floor
    return t, v, i


FITTED = replace(STATIC, edge_current=1e-6, tail=0.5e-3, floor=2e-9,
                 source=Timing(on=285e-12, off=150e-12, lag=55e-12), sink=Timing(on=120e-12, off=260e-12, lag=90e-12))


def test_timing_fit_of_a_known_ramp():
    source, sink, misfit = fit_timing(*ramp_record(FITTED), replace(FITTED, source=Timing(), sink=Timing()))
    for found, truth in ((source, FITTED.source), (sink, FITTED.sink)):
        assert found.on == pytest.approx(truth.on, abs=1e-15)
        assert found.off == pytest.approx(truth.off, abs=1e-15)
        assert found.lag == pytest.approx(truth.lag, abs=1e-15)
    assert misfit < 10e-9


def test_timing_fit_of_a_one_way_ramp_fails():
    t, v, i = ramp_record(FITTED)
    half = len(t) // 2
    with pytest.raises(MeasurementError):
        fit_timing(t[:half], v[:half], i[:half], FITTED)


def test_timing_fit_of_a_reversed_current_fails():
    t, v, i = ramp_record(FITTED)
    with pytest.raises(MeasurementError):
        fit_timing(t, v, -i, FITTED)


def test_timing_fit_of_a_garbled_record_fails():
    t, v, i = ramp_record(FITTED)
    t[100] = t[99]
    with pytest.raises(MeasurementError):
        fit_timing(t, v, i, FITTED)


# kT/C

def test_ktc_alone_gives_ktc():
    capacitance = 450e-15
    charges = ktc_charges(capacitance, 27.0, 200000, np.random.default_rng(1))
    expected = BOLTZMANN * kelvin(27.0) / capacitance
    assert np.var(charges / capacitance) == pytest.approx(expected, rel=0.02)


def test_ktc_through_an_ideal_integrator_is_ktc():
    # an input-referred charge error of kT/Cs on each sample, one integrator with k1 = 0
    capacitance = 450e-15
    count = 4000
    rng = np.random.default_rng(2)
    noise = ktc_charges(capacitance, 27.0, (2, 1, count), rng) / capacitance
    loop = Loop(k_in=1.0, k1=0.0, rho=0.0, k2=1.0)
    ideal = PhaseMap.ideal(1.0)
    out = record(loop, ideal, ideal, np.zeros((1, count)), noise1=noise)[0]
    steps = np.diff(out)
    expected = 2 * BOLTZMANN * kelvin(27.0) / capacitance
    assert np.var(steps) == pytest.approx(expected, rel=0.06)


def test_ktc_rejects_a_negative_capacitance():
    with pytest.raises(MeasurementError):
        ktc_charges(-1e-15, 27.0, 10, np.random.default_rng(1))


# settled error

def nominal_error(ringamp=RINGAMP, side=SIDE):
    return settled_error(side, ringamp, STEP, INSTANT, PHASE, time_step=2e-12)


def test_nominal_settled_error_is_small_and_nonzero():
    error = nominal_error()
    assert 0.1e-3 < abs(error) < 20e-3


@pytest.mark.parametrize("name", ["low", "high", "k_source", "k_sink", "i_source", "i_sink", "edge_current", "tail"])
def test_a_factor_of_two_moves_the_settled_error(name):
    base = nominal_error()
    changed = nominal_error(replace(RINGAMP, **{name: 2 * getattr(RINGAMP, name)}))
    assert abs(changed - base) > 0.05 * abs(base)


@pytest.mark.parametrize("half", ["source", "sink"])
@pytest.mark.parametrize("name", ["on", "off", "lag"])
def test_a_factor_of_two_in_the_timing_moves_the_settled_error(half, name):
    timing = getattr(RINGAMP, half)
    base = nominal_error()
    changed = nominal_error(replace(RINGAMP, **{half: replace(timing, **{name: 2 * getattr(timing, name)})}))
    assert abs(changed - base) > 0.05 * abs(base)


@pytest.mark.parametrize("name", ["vg", "feedback", "load"])
def test_a_factor_of_two_in_a_capacitor_moves_the_settled_error(name):
    base = nominal_error()
    changed = nominal_error(side=replace(SIDE, **{name: 2 * getattr(SIDE, name)}))
    assert abs(changed - base) > 0.05 * abs(base)


def test_each_side_locks_at_its_own_edge():
    # the characteristic is not symmetric, so a side that sources locks apart from one that sinks
    run = settle(SIDE, RINGAMP, np.array([STEP / 2, -STEP / 2]), PHASE, 2e-12)
    error = np.interp(INSTANT, run.time, run.out[:, 0]) - run.out[-1, 0], \
        np.interp(INSTANT, run.time, run.out[:, 1]) - run.out[-1, 1]
    assert abs(error[0] + error[1]) > 0.05 * max(abs(error[0]), abs(error[1]))
    assert settled_error(SIDE, RINGAMP, -STEP, INSTANT, PHASE, time_step=2e-12) == pytest.approx(
        -settled_error(SIDE, RINGAMP, STEP, INSTANT, PHASE, time_step=2e-12))


def test_settling_instant_outside_the_phase_fails():
    with pytest.raises(MeasurementError):
        settled_error(SIDE, RINGAMP, STEP, 25e-9, PHASE)


# parameters

def test_backwards_dead_zone_fails():
    with pytest.raises(MeasurementError):
        replace(RINGAMP, low=8e-3, high=-5e-3)


def test_zero_slope_fails():
    with pytest.raises(MeasurementError):
        replace(RINGAMP, k_sink=0.0)


def test_current_is_the_piecewise_characteristic():
    linear = Ringamp(low=-5e-3, high=5e-3, k_source=10e-3, k_sink=20e-3, i_source=100e-6, i_sink=200e-6)
    assert linear.current([-10e-3, 0.0, 10e-3]) == pytest.approx([50e-6, 0.0, -100e-6])
    assert linear.current([-1.0, 1.0]) == pytest.approx([100e-6, -200e-6])


def test_dead_zone_tail_of_a_known_curve():
    v = np.linspace(-40e-3, 40e-3, 16001)
    truth = Ringamp(low=-5e-3, high=8e-3, k_source=40e-3, k_sink=50e-3, i_source=400e-6, i_sink=600e-6,
                    edge_current=1e-6, tail=0.5e-3, floor=2e-9)
    i = truth.current(v)
    fit = characteristic([(v, i)], 1e-6)
    tail, floor = dead_zone([(v, i), (v[::-1], i[::-1])], fit, 1e-6)
    assert tail == pytest.approx(0.5e-3, rel=0.02)
    assert floor == pytest.approx(2e-9, rel=0.05)


def test_dead_zone_without_a_tail_fails():
    v = np.linspace(-40e-3, 40e-3, 4001)
    truth = Ringamp(low=-5e-3, high=8e-3, k_source=40e-3, k_sink=50e-3, i_source=400e-6, i_sink=600e-6,
                    edge_current=1e-6, tail=0.5e-3, floor=0.2e-6)
    i = truth.current(v)
    fit = characteristic([(v, i)], 1e-6)
    with pytest.raises(MeasurementError):
        dead_zone([(v, i)], fit, 1e-6)


def test_phase_map_refuses_a_step_beyond_its_table():
    table = PhaseMap.ideal(0.5)
    with pytest.raises(MeasurementError):
        table(np.zeros(2), np.zeros(2), np.array([0.6, 0.0]))


def test_dead_zone_of_a_garbled_sweep_fails():
    v = np.linspace(-40e-3, 40e-3, 4001)
    i = RINGAMP.current(v)
    fit = characteristic([(v, i)], 1e-6)
    v[2000] = v[1990]
    with pytest.raises(MeasurementError):
        dead_zone([(v, i)], fit, 1e-6)
