import numpy as np
import pytest

from conftest import truncate, write_raw

from elerin import MeasurementError
from elerin.rawfile import RawFileError, read
from elerin.selftest import count_failures, sequencer_result

VDD = 1.2
PERIOD = 10e-9
EDGE = 50e-12


def square(t, start, high, period):
    phase = np.mod(t - start, period)
    return np.where((t >= start) & (phase < high), VDD, 0.0)


def record(failing, cycles=12):
    """Test-mode record: phase 1 in the first half of each cycle, strobe high from 0.2 ns to
    5.2 ns of each cycle, tinj high through the even cycles.

    `failing` lists the inject cycles whose decision, shown in the next cycle, is high on win_hi.
    """
    t = np.arange(0, cycles * PERIOD, 10e-12)
    strobe = square(t, 0.2e-9, 5e-9, PERIOD)
    tinj = square(t, 0.1e-9, PERIOD, 2 * PERIOD)
    win_hi = np.zeros_like(t)
    win_lo = np.zeros_like(t)
    for cycle in failing:
        rise = (cycle + 1) * PERIOD + 0.2e-9
        win_hi[(t > rise + 0.3e-9) & (t < rise + 4.98e-9)] = VDD
    return t, strobe, tinj, win_hi, win_lo


def test_healthy_record_has_no_failure():
    t, strobe, tinj, hi, lo = record([])
    assert count_failures(t, strobe, tinj, hi, lo, vdd=VDD) == (6, 0)


def test_failures_are_counted_on_inject_cycles_only():
    t, strobe, tinj, hi, lo = record([0, 4, 5, 8])
    injections, failures = count_failures(t, strobe, tinj, hi, lo, vdd=VDD)
    assert injections == 6
    assert failures == 3


def test_low_window_output_counts_too():
    t, strobe, tinj, hi, lo = record([])
    rise = 3 * PERIOD + 0.2e-9
    lo[(t > rise + 0.3e-9) & (t < rise + 4.98e-9)] = VDD
    assert count_failures(t, strobe, tinj, hi, lo, vdd=VDD) == (6, 1)


def test_swapped_strobe_raises():
    t, strobe, tinj, hi, lo = record([2, 6])
    with pytest.raises(MeasurementError, match="reset"):
        count_failures(t, VDD - strobe, tinj, hi, lo, vdd=VDD)


def test_no_injection_raises():
    t, strobe, tinj, hi, lo = record([])
    with pytest.raises(MeasurementError, match="inject"):
        count_failures(t, strobe, np.zeros_like(t), hi, lo, vdd=VDD)


def test_output_between_levels_raises():
    t, strobe, tinj, hi, lo = record([])
    rise = 5 * PERIOD + 0.2e-9
    hi[(t > rise + 0.3e-9) & (t < rise + 4.98e-9)] = VDD / 2
    with pytest.raises(MeasurementError, match="logic level"):
        count_failures(t, strobe, tinj, hi, lo, vdd=VDD)


def test_garbled_input_raises():
    t, strobe, tinj, hi, lo = record([])
    hi[100] = np.nan
    with pytest.raises(MeasurementError):
        count_failures(t, strobe, tinj, hi, lo, vdd=VDD)
    with pytest.raises(MeasurementError):
        count_failures(t, strobe[:-1], tinj, hi, lo, vdd=VDD)


def test_truncated_raw_file_raises(tmp_path):
    t, strobe, tinj, hi, lo = record([2])
    path = write_raw(tmp_path / "test_mode.raw",
                     {"time": t, "v(strobe)": strobe, "v(tinj)": tinj, "v(win_hi)": hi, "v(win_lo)": lo})
    data = read(path)
    assert count_failures(data["time"], data["v(strobe)"], data["v(tinj)"], data["v(win_hi)"],
                          data["v(win_lo)"], vdd=VDD) == (6, 1)
    with pytest.raises(RawFileError):
        read(truncate(path, 0.5))


def sequencer_record(count, passed, done_at=690e-9, stop=700e-9, vdd=1.2):
    t = np.linspace(0, stop, 7001)
    step = lambda level: np.where(t > done_at, level, 0.0)
    done = step(vdd)
    pins = [step(vdd * ((count >> bit) & 1)) for bit in range(6)]
    return t, done, step(vdd * passed), pins


def test_sequencer_result_reads_count_and_pass():
    t, done, passed, pins = sequencer_record(5, 0)
    at, ok, failures = sequencer_result(t, done, passed, pins, vdd=1.2)
    assert abs(at - 690e-9) < 0.2e-9
    assert (ok, failures) == (False, 5)


def test_sequencer_result_bit_order():
    t, done, passed, pins = sequencer_record(0b000110, 0)
    assert sequencer_result(t, done, passed, pins, vdd=1.2)[2] == 6
    assert sequencer_result(t, done, passed, pins[::-1], vdd=1.2)[2] == 24


def test_sequencer_result_pass():
    t, done, passed, pins = sequencer_record(0, 1)
    assert sequencer_result(t, done, passed, pins, vdd=1.2)[1:] == (True, 0)


def test_sequencer_result_needs_done():
    t, done, passed, pins = sequencer_record(0, 1, done_at=800e-9)
    with pytest.raises(MeasurementError, match="test_done"):
        sequencer_result(t, done, passed, pins, vdd=1.2)


def test_sequencer_result_done_too_late_to_read():
    t, done, passed, pins = sequencer_record(0, 1, done_at=699e-9)
    with pytest.raises(MeasurementError, match="ends before"):
        sequencer_result(t, done, passed, pins, vdd=1.2)


def test_sequencer_result_rejects_mid_level():
    t, done, passed, pins = sequencer_record(0, 1)
    pins[3] = np.full_like(t, 0.6)
    with pytest.raises(MeasurementError, match="logic level"):
        sequencer_result(t, done, passed, pins, vdd=1.2)
