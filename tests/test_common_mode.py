import numpy as np
import pytest

from elerin import MeasurementError
from elerin.common_mode import decay_factor, pair_levels


def step_response(factor, cycles=60, start=10, size=0.05, fast=0.2):
    n = np.arange(cycles)
    after = np.clip(n - start, 0, None)
    x = 0.6 + size * (1 - 0.7 * factor**after - 0.3 * fast**after)
    x[:start] = 0.6
    return x


@pytest.mark.parametrize("factor", [0.5, 0.81, 0.9])
def test_known_factor(factor):
    assert decay_factor(step_response(factor), 10) == pytest.approx(factor, abs=0.02)


# the bench records 500 ns at 100 MS/s with the step at 100.3 ns, so 39 samples follow it
BENCH_AFTER = 39
BENCH_BEFORE = 10


@pytest.mark.parametrize("factor", [0.85, 0.92, 0.95])
def test_known_factor_at_the_bench_record_length(factor):
    x = step_response(factor, cycles=BENCH_BEFORE + BENCH_AFTER, start=BENCH_BEFORE, fast=0.0)
    assert decay_factor(x, BENCH_BEFORE) == pytest.approx(factor, abs=0.005)


@pytest.mark.parametrize("factor", [0.85, 0.92, 0.95])
def test_known_factor_with_a_fast_mode_at_the_bench_record_length(factor):
    x = step_response(factor, cycles=BENCH_BEFORE + BENCH_AFTER, start=BENCH_BEFORE)
    assert decay_factor(x, BENCH_BEFORE) == pytest.approx(factor, abs=0.005)


# two real modes of comparable size
@pytest.mark.parametrize("slow_share", [0.3, 0.5, 0.7])
def test_slower_of_two_modes_at_the_bench_record_length(slow_share):
    n = np.arange(BENCH_BEFORE + BENCH_AFTER)
    after = np.clip(n - BENCH_BEFORE + 1, 0, None)
    x = 0.6 + 0.1 * (1 - slow_share * 0.93**after - (1 - slow_share) * 0.74**after)
    x[:BENCH_BEFORE] = 0.6
    assert decay_factor(x, BENCH_BEFORE) == pytest.approx(0.93, abs=0.005)


def test_two_modes_read_the_same_with_noise():
    n = np.arange(BENCH_BEFORE + BENCH_AFTER)
    after = np.clip(n - BENCH_BEFORE + 1, 0, None)
    x = 0.6 + 0.1 * (1 - 0.4 * 0.93**after - 0.6 * 0.74**after)
    x[:BENCH_BEFORE] = 0.6
    x += 0.5e-3 * np.random.default_rng(7).standard_normal(len(x))
    assert decay_factor(x, BENCH_BEFORE) == pytest.approx(0.93, abs=0.02)


def test_factor_of_an_unsettled_record():
    # a third of a time constant after the step, far from the final value
    x = step_response(0.97, cycles=BENCH_BEFORE + 16, start=BENCH_BEFORE, fast=0.0)
    assert decay_factor(x, BENCH_BEFORE) == pytest.approx(0.97, abs=1e-4)


def test_negative_step():
    x = 1.2 - step_response(0.7)
    assert decay_factor(x, 10) == pytest.approx(0.7, abs=0.02)


def test_factor_of_two_apart():
    slow = decay_factor(step_response(0.8), 10)
    quick = decay_factor(step_response(0.4), 10)
    assert slow > 1.8 * quick


def test_no_step_raises():
    with pytest.raises(MeasurementError):
        decay_factor(np.full(60, 0.6), 10)


def test_record_that_is_no_decay_raises():
    x = step_response(0.8)
    x[30:] += 0.02 * (-1) ** np.arange(30)
    with pytest.raises(MeasurementError, match="two decays"):
        decay_factor(x, 10)


def test_step_that_settles_at_once_raises():
    x = np.where(np.arange(60) < 10, 0.6, 0.65)
    with pytest.raises(MeasurementError, match="too fast"):
        decay_factor(x, 10)


def test_garbled_record_raises():
    x = step_response(0.8)
    x[20] = np.nan
    with pytest.raises(MeasurementError):
        decay_factor(x, 10)


def test_truncated_record_raises():
    with pytest.raises(MeasurementError):
        decay_factor(step_response(0.8)[:15], 10)


def test_start_outside_record_raises():
    with pytest.raises(MeasurementError):
        decay_factor(step_response(0.8), 0)


# common mode and extremes of a pair

MID = 0.6
WINDOW = 2.56e-6


def pair(common, swing=0.2, cycles=300, points=40):
    """Two sides about a common mode with a 1.953125 MHz tone, on a grid that is dense at every clock edge."""
    edges = 10e-9 * np.arange(cycles)
    dense = (edges[:, None] + np.linspace(0, 0.2e-9, points)).ravel()
    t = np.union1d(dense, np.arange(0, 10e-9 * cycles, 0.5e-9))
    tone = swing * np.sin(2 * np.pi * 1.953125e6 * t)
    return t, common + tone, common - tone


def levels(t, positive, negative):
    return pair_levels(t, positive, negative, vdd=2 * MID, start=t[-1] - WINDOW)


def test_known_common_mode_and_extremes():
    found = levels(*pair(MID + 0.05))
    assert found["offset"] == pytest.approx(0.05, abs=1e-6)
    assert found["offset_magnitude"] == pytest.approx(0.05, abs=1e-6)
    assert found["positive_max"] == pytest.approx(0.85, abs=1e-4)
    assert found["positive_min"] == pytest.approx(0.45, abs=1e-4)
    assert found["negative_max"] == pytest.approx(0.85, abs=1e-4)
    assert found["negative_min"] == pytest.approx(0.45, abs=1e-4)


def test_common_mode_is_averaged_over_time_not_points():
    # a triangular kick of 0.1 V and 0.2 ns at every edge, where the grid is dense
    t, positive, negative = pair(MID)
    kick = 0.1 * np.clip(1 - np.abs(t % 10e-9 - 0.1e-9) / 0.1e-9, 0, None)
    found = levels(t, positive + kick, negative + kick)
    assert found["offset"] == pytest.approx(0.1 * 0.1 / 10, abs=0.05e-3)


def test_common_mode_offset_twice_as_large():
    once = levels(*pair(MID + 0.03))["offset"]
    twice = levels(*pair(MID + 0.06))["offset"]
    assert twice == pytest.approx(2 * once, rel=1e-4)


def test_common_mode_below_mid_rail_is_negative():
    above = levels(*pair(MID + 0.04))
    below = levels(*pair(MID - 0.04))
    assert below["offset"] == pytest.approx(-above["offset"], abs=1e-6)
    assert below["offset"] < 0
    assert below["offset_magnitude"] == pytest.approx(above["offset_magnitude"], abs=1e-6)


def test_record_shorter_than_the_window_raises():
    t, positive, negative = pair(MID, cycles=200)
    with pytest.raises(MeasurementError, match="outside the record"):
        levels(t, positive, negative)


def test_missing_side_raises():
    t, positive, negative = pair(MID)
    with pytest.raises(MeasurementError):
        levels(t, positive, None)
    with pytest.raises(MeasurementError):
        levels(t, positive, negative[:-10])
