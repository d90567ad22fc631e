import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import VDD, logic, truncate, write_raw
from elerin import MeasurementError
from elerin.rawfile import RawFileError, read
from elerin.window import decisions, search_thresholds

PAIR = 20e-9
STEP = 0.5e-3
SEARCH = dict(step=STEP, upper_first=-12e-3, lower_first=-52e-3, steps=128)
POST = Path(__file__).resolve().parents[1] / "benches" / "window.py"


def trial_record(levels, high, low):
    """One trial as the bench clocks it, with ideal latches: a pair of an auto-zero cycle and
    a test cycle for each level.

    The input takes a 0.7 mV kick from the latches while the strobe is high, and the
    latches give a mid-rail output in auto-zero cycles, so judging one of them fails.
    """
    pairs = len(levels)
    t = np.arange(0, PAIR * pairs + 1e-9, 5e-12)
    rises = 5e-9 + 10e-9 * np.arange(2 * pairs)
    falls = rises + 5.5e-9
    az_rises, az_falls = PAIR * np.arange(pairs) + 0.1e-9, PAIR * np.arange(pairs) + 7.5e-9

    level_starts = PAIR * np.arange(pairs) + 5.5e-9
    vin = np.zeros_like(t)
    for start, level in zip(level_starts, levels):
        vin[(t >= start) & (t < start + 10e-9)] = level
    vin += 0.7e-3 / VDD * logic(t, rises + 150e-12, falls)

    tests, zeros = rises[1::2], rises[0::2]
    outputs = []
    for decided in (np.array(levels) > high, np.array(levels) < low):
        out = logic(t, tests[decided] + 150e-12, tests[decided] + 5.55e-9)
        out += 0.5 * logic(t, zeros + 150e-12, zeros + 5.55e-9)
        outputs.append(out)
    return t, vin, logic(t, rises, falls), logic(t, az_rises, az_falls), outputs[0], outputs[1]


def search_records(high=20.1e-3, low=-19.6e-3, deck_step=STEP):
    """Records of the bench's bisection, one a trial, each a warm-up at zero input, then the
    upper test, then the lower test."""
    upper, lower = [0, 128], [0, 128]
    records = []
    for _ in range(7):
        upper_index, lower_index = sum(upper) // 2, sum(lower) // 2
        upper_level = SEARCH["upper_first"] + deck_step * upper_index
        lower_level = SEARCH["lower_first"] + deck_step * lower_index
        records.append(trial_record([0.0, upper_level, lower_level], high, low))
        upper[1 if upper_level > high else 0] = upper_index
        lower[0 if lower_level < low else 1] = lower_index
    return records


def measure(records, **changes):
    return search_thresholds(records, vdd=VDD, **(SEARCH | changes))


def replace(records, trial, position, signal):
    records = list(records)
    record = list(records[trial])
    record[position] = signal
    records[trial] = tuple(record)
    return records


def test_decisions_of_one_trial():
    level, high, low = decisions(*trial_record([0.0, 21e-3, -25e-3], 20.1e-3, -19.6e-3), vdd=VDD)
    assert level == pytest.approx([0.0, 21e-3, -25e-3], abs=1e-9)
    assert list(high) == [False, True, False]
    assert list(low) == [False, False, True]


@pytest.mark.parametrize("high, low, expected", [
    (20.1e-3, -19.6e-3, (20.25e-3, -19.75e-3)),
    (10.3e-3, -27.9e-3, (10.25e-3, -27.75e-3)),
    (31.7e-3, -8.4e-3, (31.75e-3, -8.25e-3)),
])
def test_thresholds(high, low, expected):
    assert measure(search_records(high, low)) == pytest.approx(expected, abs=1e-9)


def test_threshold_on_a_grid_level():
    assert measure(search_records(20e-3, -20e-3)) == pytest.approx((20.25e-3, -20.25e-3), abs=1e-9)


def test_bracket_from_the_other_search():
    # the lower test at -12 mV gives the tightest bracket of win_hi
    assert measure(search_records(-11.9e-3, -19.6e-3)) == pytest.approx((-11.75e-3, -19.75e-3),
                                                                        abs=1e-9)


def test_halved_step():
    with pytest.raises(MeasurementError, match="trial 1 tests the upper threshold at 4.000 mV, "
                                               "the search sets 20.000 mV"):
        measure(search_records(deck_step=STEP / 2))


def test_doubled_step():
    with pytest.raises(MeasurementError, match="trial 1 tests the upper threshold at 52.000 mV"):
        measure(search_records(deck_step=2 * STEP))


def test_step_of_the_extractor_halved():
    with pytest.raises(MeasurementError, match="trial 1 tests the upper threshold at 20.000 mV, "
                                               "the search sets 4.000 mV"):
        measure(search_records(), step=STEP / 2)


def test_swapped_input_sign():
    records = [(t, -vin, *rest) for t, vin, *rest in search_records()]
    with pytest.raises(MeasurementError, match="trial 1 tests the upper threshold at -20.000 mV"):
        measure(records)


def test_swapped_outputs():
    records = [(t, vin, strobe, az, win_lo, win_hi)
               for t, vin, strobe, az, win_hi, win_lo in search_records()]
    with pytest.raises(MeasurementError, match="trial 2 tests the lower threshold at -4.000 mV, "
                                               "the search sets -36.000 mV"):
        measure(records)


def test_strobe_and_auto_zero_swapped():
    records = [(t, vin, az, strobe, win_hi, win_lo)
               for t, vin, strobe, az, win_hi, win_lo in search_records()]
    with pytest.raises(MeasurementError, match="win_hi reads 600 mV at 7.400 ns"):
        measure(records)


def test_inverted_strobe():
    records = [(t, vin, VDD - strobe, *rest) for t, vin, strobe, *rest in search_records()]
    with pytest.raises(MeasurementError, match="trial 1 tests the upper threshold at 20.350 mV"):
        measure(records)


def test_auto_zero_cycles_are_skipped():
    records = [(t, vin, strobe, np.zeros_like(az), *rest)
               for t, vin, strobe, az, *rest in search_records()]
    with pytest.raises(MeasurementError, match="win_hi reads 600 mV at 10.400 ns, near neither rail"):
        measure(records)


def test_trials_out_of_order():
    records = search_records()
    with pytest.raises(MeasurementError, match="trial 1 tests the upper threshold at 20.500 mV"):
        measure(records[::-1])


def test_missing_trial():
    with pytest.raises(MeasurementError, match="6 trial records, the search takes 7"):
        measure(search_records()[:-1])


@pytest.mark.parametrize("end, message", [
    (59e-9, "trial 4 tests the upper threshold at 0.000 mV"),
    (40.5e-9, "trial 4 holds 1 judged strobe, fewer than its two tests"),
])
def test_trial_cut_short(end, message):
    records = search_records()
    t = records[3][0]
    records[3] = tuple(x[t < end] for x in records[3])
    with pytest.raises(MeasurementError, match=message):
        measure(records)


def test_decision_not_monotonic():
    # win_hi set at the warm-up of trial 3, at zero input
    records = search_records()
    t, vin, strobe, az, win_hi, win_lo = records[2]
    glitch = win_hi + logic(t, [15e-9 + 150e-12], [20.55e-9])
    with pytest.raises(MeasurementError, match="win_hi is not monotonic in level: 0.00 mV is judged "
                                               "above the threshold and 20.00 mV below it"):
        measure(replace(records, 2, 4, glitch))


def test_lower_decision_not_monotonic():
    # win_lo set at the upper test of trial 1, at 20 mV
    records = search_records()
    t, vin, strobe, az, win_hi, win_lo = records[0]
    glitch = win_lo + logic(t, [35e-9 + 150e-12], [40.55e-9])
    with pytest.raises(MeasurementError, match="win_lo is not monotonic in level: -19.50 mV is "
                                               "judged above the threshold and 20.00 mV below it"):
        measure(replace(records, 0, 5, glitch))


@pytest.mark.parametrize("high, low, message", [
    (60e-3, -19.6e-3, "win_hi never changes"),
    (20.1e-3, -60e-3, "win_lo never changes"),
    (-13.9e-3, -19.6e-3, "win_hi bracket is 4.000 mV wide, more than the 0.5 mV step"),
    (20.1e-3, 11.9e-3, "win_lo bracket is 8.500 mV wide"),
])
def test_threshold_outside_the_search(high, low, message):
    with pytest.raises(MeasurementError, match=message):
        measure(search_records(high, low))


def test_both_outputs_set():
    with pytest.raises(MeasurementError, match="both set at 12.00 mV"):
        measure(search_records(10.1e-3, 14.1e-3))


def test_output_between_rails():
    records = search_records()
    t, vin, strobe, az, win_hi, win_lo = records[4]
    half = win_lo + 0.5 * logic(t, [55e-9 + 150e-12], [60.55e-9])
    with pytest.raises(MeasurementError, match="win_lo reads 600 mV at 60.400 ns"):
        measure(replace(records, 4, 5, half))


@pytest.mark.parametrize("damage", ["short", "nan", "time"])
def test_garbled_waveforms(damage):
    records = search_records()
    t, vin, strobe, az, win_hi, win_lo = records[1]
    if damage == "short":
        records = replace(records, 1, 3, az[:-10])
    elif damage == "nan":
        win_hi = win_hi.copy()
        win_hi[300] = np.nan
        records = replace(records, 1, 4, win_hi)
    else:
        records = replace(records, 1, 0, t[::-1])
    with pytest.raises(MeasurementError):
        measure(records)


@pytest.mark.parametrize("changes, message", [
    (dict(step=-STEP), "positive"),
    (dict(steps=1), "at least two steps"),
])
def test_bad_search_arguments(changes, message):
    with pytest.raises(MeasurementError, match=message):
        measure(search_records(), **changes)


NAMES = ["time", "vin", "v(strobe)", "v(az)", "v(win_hi)", "v(win_lo)"]


def write_trials(folder, records):
    return [write_raw(folder / f"window_{number}.raw", dict(zip(NAMES, record)))
            for number, record in enumerate(records, 1)]


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, str(POST)], env=env, cwd=folder, capture_output=True,
                          text=True, timeout=120)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


def test_post_script(tmp_path):
    write_trials(tmp_path, search_records(10.3e-3, -27.9e-3))
    code, figures, _ = post(tmp_path)
    assert code == 0
    assert figures == pytest.approx({"threshold_high_mv": 10.25, "threshold_low_mv": -27.75},
                                    abs=1e-6)


@pytest.mark.parametrize("keep", [0.999, 0.3])
def test_truncated_raw_file(tmp_path, keep):
    paths = write_trials(tmp_path, search_records())
    truncate(paths[4], keep)
    with pytest.raises(RawFileError, match="truncated"):
        read(paths[4])
    code, figures, error = post(tmp_path)
    assert code != 0 and not figures
    assert "truncated" in error


def test_post_script_with_a_trial_missing(tmp_path):
    paths = write_trials(tmp_path, search_records())
    paths[2].unlink()
    code, figures, error = post(tmp_path)
    assert code != 0 and not figures
    assert "not numbered from 1 without a gap" in error


def test_post_script_without_records(tmp_path):
    code, figures, error = post(tmp_path)
    assert code != 0 and not figures
    assert "0 trial records, the search takes 7" in error
