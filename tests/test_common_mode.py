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
