import numpy as np
import pytest

from conftest import VDD, logic, truncate, write_raw
from elerin import MeasurementError
from elerin.rawfile import RawFileError, read
from elerin.window import thresholds

PERIOD = 10e-9
STEP = 2e-3
LEVELS = -31e-3 + STEP * np.arange(32)


def window_record(levels=LEVELS, high=20.5e-3, low=-17.5e-3, az_every=4):
    """Staircase at the window with ideal latches, one auto-zero cycle in every az_every.

    The input takes a 0.7 mV kick from the latches while the strobe is high, and the
    latches give a mid-rail output in auto-zero cycles, so judging one of them fails.
    """
    judged, az_cycles, stair = [], [], []
    level = iter(levels)
    cycle = 0
    while len(judged) < len(levels):
        if cycle % az_every == az_every - 1:
            az_cycles.append(cycle)
            stair.append(stair[-1] if stair else levels[0])
        else:
            judged.append(cycle)
            stair.append(next(level))
        cycle += 1

    t = np.arange(0, PERIOD * cycle + 2e-9, 5e-12)
    rises = 2e-9 + PERIOD * np.arange(cycle)
    falls = rises + 4e-9
    vin = np.array(stair)[np.clip(np.searchsorted(rises - 3e-9, t) - 1, 0, None)]
    vin += 0.7e-3 / VDD * logic(t, rises + 150e-12, falls)
    az = logic(t, rises[az_cycles] - 1e-9, falls[az_cycles] + 1e-9)

    stair = np.array(stair)
    outputs = []
    for decided in (stair > high, stair < low):
        on = np.zeros(cycle, bool)
        on[judged] = decided[judged]
        out = logic(t, rises[on] + 150e-12, falls[on] + 50e-12)
        out += 0.5 * logic(t, rises[az_cycles] + 150e-12, falls[az_cycles] + 50e-12)
        outputs.append(out)
    return t, vin, logic(t, rises, falls), az, outputs[0], outputs[1]


def measure(t, vin, strobe, az, win_hi, win_lo, step=STEP):
    return thresholds(t, vin, strobe, az, win_hi, win_lo, vdd=VDD, step=step)


@pytest.mark.parametrize("levels", [LEVELS, LEVELS[::-1]])
def test_thresholds(levels):
    high, low = measure(*window_record(levels))
    assert high == pytest.approx(20e-3, abs=1e-9)
    assert low == pytest.approx(-18e-3, abs=1e-9)


def test_thresholds_move_with_the_latches():
    high, low = measure(*window_record(high=10.5e-3, low=-23.5e-3))
    assert high == pytest.approx(10e-3, abs=1e-9)
    assert low == pytest.approx(-24e-3, abs=1e-9)


def test_auto_zero_cycles_are_skipped():
    t, vin, strobe, az, win_hi, win_lo = window_record()
    with pytest.raises(MeasurementError, match="near neither rail"):
        measure(t, vin, strobe, np.zeros_like(az), win_hi, win_lo)


def test_inverted_strobe():
    t, vin, strobe, az, win_hi, win_lo = window_record()
    with pytest.raises(MeasurementError, match="never changes"):
        measure(t, vin, VDD - strobe, az, win_hi, win_lo)


def test_strobe_and_auto_zero_swapped():
    t, vin, strobe, az, win_hi, win_lo = window_record()
    with pytest.raises(MeasurementError):
        measure(t, vin, az, strobe, win_hi, win_lo)


def test_swapped_input_sign():
    t, vin, strobe, az, win_hi, win_lo = window_record()
    with pytest.raises(MeasurementError, match="wrong way"):
        measure(t, -vin, strobe, az, win_hi, win_lo)


def test_swapped_outputs():
    t, vin, strobe, az, win_hi, win_lo = window_record()
    with pytest.raises(MeasurementError, match="wrong way"):
        measure(t, vin, strobe, az, win_lo, win_hi)


def test_halved_step():
    with pytest.raises(MeasurementError, match="staircase steps"):
        measure(*window_record(-15.5e-3 + STEP / 2 * np.arange(64)))


def test_missing_level():
    with pytest.raises(MeasurementError, match="staircase steps"):
        measure(*window_record(np.delete(LEVELS, 5)))


def test_repeated_levels_count_once():
    high, low = measure(*window_record(np.repeat(LEVELS, 2)))
    assert (high, low) == pytest.approx((20e-3, -18e-3), abs=1e-9)


def strobe_rise(index):
    """Rising edge of the strobe that judges LEVELS[index] in the default record."""
    return 2e-9 + PERIOD * (index + index // 3)


def test_decision_not_monotonic():
    t, vin, strobe, az, win_hi, win_lo = window_record()
    rise = strobe_rise(16)
    win_hi += logic(t, [rise + 150e-12], [rise + 4.05e-9])
    with pytest.raises(MeasurementError, match="not monotonic"):
        measure(t, vin, strobe, az, win_hi, win_lo)


def test_no_transition():
    with pytest.raises(MeasurementError, match="win_hi never changes"):
        measure(*window_record(high=40e-3))
    with pytest.raises(MeasurementError, match="win_lo never changes"):
        measure(*window_record(low=-40e-3))


def test_both_outputs_set():
    with pytest.raises(MeasurementError, match="both set"):
        measure(*window_record(high=10.5e-3, low=14.5e-3))


def test_output_between_rails():
    t, vin, strobe, az, win_hi, win_lo = window_record()
    rise = strobe_rise(16)
    win_lo += 0.5 * logic(t, [rise + 150e-12], [rise + 4.05e-9])
    with pytest.raises(MeasurementError, match="win_lo reads 600 mV at 215.900 ns"):
        measure(t, vin, strobe, az, win_hi, win_lo)


@pytest.mark.parametrize("damage", ["short", "nan", "time"])
def test_garbled_waveforms(damage):
    t, vin, strobe, az, win_hi, win_lo = window_record()
    if damage == "short":
        az = az[:-10]
    elif damage == "nan":
        win_hi[300] = np.nan
    else:
        t = t[::-1]
    with pytest.raises(MeasurementError):
        measure(t, vin, strobe, az, win_hi, win_lo)


def test_bad_step_argument():
    with pytest.raises(MeasurementError, match="positive"):
        measure(*window_record(), step=-STEP)


NAMES = ["time", "v(vgp)", "v(vgn)", "v(strobe)", "v(az)", "v(win_hi)", "v(win_lo)"]


def window_raw(path, record):
    t, vin, strobe, az, win_hi, win_lo = record
    columns = [t, 0.45 + vin / 2, 0.45 - vin / 2, strobe, az, win_hi, win_lo]
    return write_raw(path, dict(zip(NAMES, columns)))


def from_raw(path):
    record = read(path)
    t, vgp, vgn, strobe, az, win_hi, win_lo = (record[name] for name in NAMES)
    return measure(t, vgp - vgn, strobe, az, win_hi, win_lo)


def test_through_raw_file(tmp_path):
    high, low = from_raw(window_raw(tmp_path / "window.raw", window_record()))
    assert (high, low) == pytest.approx((20e-3, -18e-3), abs=1e-9)


@pytest.mark.parametrize("keep", [0.999, 0.3])
def test_truncated_raw_file(tmp_path, keep):
    path = truncate(window_raw(tmp_path / "window.raw", window_record()), keep)
    with pytest.raises(RawFileError, match="truncated"):
        from_raw(path)
