import numpy as np
import pytest

from elerin import MeasurementError
from elerin.common_mode import decay_factor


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
