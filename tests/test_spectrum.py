import numpy as np
import pytest

from conftest import VDD, integrator, logic, truncate, write_raw
from elerin import MeasurementError
from elerin.rawfile import RawFileError, read
from elerin import spectrum
from elerin.spectrum import delay_samples, gain_db, sample_phase_ends, thd_dbc, tone

PERIOD = 10e-9
WIDTH = 4.5e-9


def cosine(n, k, amplitude=1.0, phase=0.0, harmonics=()):
    """n samples of a coherent tone at bin k with (order, amplitude, phase) harmonics."""
    angle = 2 * np.pi * k * np.arange(n) / n
    x = amplitude * np.cos(angle + phase)
    for order, size, shift in harmonics:
        x += size * np.cos(order * angle + shift)
    return x


def held_record(targets, tau=0.3e-9):
    """Output active in p1 (settling to one target each phase) and held in p2."""
    rises = 1e-9 + PERIOD * np.arange(len(targets))
    falls = rises + WIDTH
    t = np.arange(0, rises[-1] + PERIOD, 10e-12)
    v = integrator(t, rises, falls, targets, 0.0, tau)
    p1 = logic(t, rises, falls)
    p2 = logic(t, falls + 0.5e-9, rises + PERIOD - 0.5e-9)
    return t, v, p1, p2


THD_TONE = cosine(256, 5, 0.5, 0.3, harmonics=[(3, 0.005, 1.0), (2, 0.0015, -0.4)])
THD_DBC = 10 * np.log10((0.005**2 + 0.0015**2) / 0.5**2)


def test_samples_at_phase_ends():
    t, v, p1, p2 = held_record(THD_TONE)
    samples = sample_phase_ends(t, v, p1, vdd=VDD)
    assert len(samples) == 256
    np.testing.assert_allclose(samples, THD_TONE, atol=1e-6)
    assert thd_dbc(samples, 5) == pytest.approx(THD_DBC, abs=0.01)


def test_guard_sets_sample_instant():
    targets = np.arange(1, 9) * 0.1
    t, v, p1, p2 = held_record(targets, tau=1e-9)
    late = sample_phase_ends(t, v, p1, vdd=VDD, guard=50e-12)
    early = sample_phase_ends(t, v, p1, vdd=VDD, guard=1.5e-9)

    # each phase starts from the residue that the one before left
    steps, held = [], 0.0
    for target in targets:
        steps.append(target - held)
        held = target - steps[-1] * np.exp(-4.5)
    np.testing.assert_allclose(targets - early, np.array(steps) * np.exp(-3.0), rtol=1e-3)
    np.testing.assert_allclose(targets - late, np.array(steps) * np.exp(-4.45), rtol=1e-3)


def test_swapped_clock_phase():
    t, v, p1, p2 = held_record(THD_TONE)
    with pytest.raises(MeasurementError, match="swapped clock phase"):
        sample_phase_ends(t, v, p2, vdd=VDD)

    # the held values repeat the right ones, so only the hold check can tell
    np.testing.assert_allclose(sample_phase_ends(t, v, p2, vdd=VDD, hold_check=False),
                               THD_TONE, atol=1e-6)


@pytest.mark.parametrize("share, fails", [(0.05, False), (0.4, True)])
def test_movement_in_hold(share, fails):
    t, v, p1, p2 = held_record(THD_TONE)
    active = np.mean(np.abs(np.diff(THD_TONE)))
    falls = 1e-9 + WIDTH + PERIOD * np.arange(256)
    since = t - falls[np.clip(np.searchsorted(falls, t) - 1, 0, None)]
    held = (p1 < 0.5 * VDD) & (t > falls[0])
    v = v + np.where(held, share * active * since / (0.6 * (PERIOD - WIDTH)), 0)
    if fails:
        with pytest.raises(MeasurementError, match="held"):
            sample_phase_ends(t, v, p1, vdd=VDD)
    else:
        assert len(sample_phase_ends(t, v, p1, vdd=VDD)) == 256


def test_no_complete_phase():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasurementError, match="no complete"):
        sample_phase_ends(t, np.sin(t * 1e9), np.full_like(t, VDD), vdd=VDD)
    p1 = logic(t, [1e-9], [5.5e-9])
    with pytest.raises(MeasurementError, match="too few"):
        sample_phase_ends(t, np.sin(t * 1e9), p1, vdd=VDD)


@pytest.mark.parametrize("damage", ["short", "nan", "time", "text"])
def test_garbled_waveforms(damage):
    t, v, p1, p2 = held_record(THD_TONE[:16])
    if damage == "short":
        p1 = p1[1:]
    elif damage == "nan":
        v[500] = np.nan
    elif damage == "time":
        t[[10, 11]] = t[[11, 10]]
    else:
        v = None
    with pytest.raises(MeasurementError):
        sample_phase_ends(t, v, p1, vdd=VDD)


def test_tone_amplitude_and_phase():
    assert tone(cosine(256, 5, 0.37, 0.3), 5) == pytest.approx(0.37 * np.exp(0.3j), abs=1e-12)
    assert tone(cosine(256, 5, 0.37, -np.pi / 2), 5) == pytest.approx(-0.37j, abs=1e-12)
    assert tone(cosine(100, 10, 0.25), 10) == pytest.approx(0.25, abs=1e-12)
    assert abs(tone(cosine(100, 10, 0.25), 1)) < 1e-12


@pytest.mark.parametrize("k", [0, 128, 200, 2.5, -3])
def test_tone_bin_out_of_range(k):
    with pytest.raises(MeasurementError, match="bin"):
        tone(cosine(256, 5), k)


def two_tone(n=100, low=(0.25, 0.0), high=(0.25, 0.4)):
    return cosine(n, 1, *low) + cosine(n, 10, *high)


# the ideal filter delays 1 MHz by 2.40 samples and 10 MHz by 2.64
DELAY = (0.5, 4.5)
IDEAL_LOW = (0.25 * 1.0002, -2 * np.pi * 2.40 / 100)
IDEAL_HIGH = (0.25 * 10 ** (-3.01 / 20), 0.4 - 2 * np.pi * 2.64 / 10)


def test_gain_of_two_tone_record():
    record = two_tone()
    response = two_tone(low=(0.25 * 0.98, -0.1), high=(0.25 * 0.98 * 10 ** (-3.1 / 20), -0.5))
    assert gain_db(response, record, 1, DELAY) == pytest.approx(20 * np.log10(0.98), abs=1e-9)
    relative = gain_db(response, record, 10, DELAY) - gain_db(response, record, 1, DELAY)
    assert relative == pytest.approx(-3.1, abs=1e-9)
    assert gain_db(record, response, 10, (-4.5, -0.5)) == pytest.approx(3.1 - 20 * np.log10(0.98), abs=1e-9)


def test_response_keeps_the_phase():
    record = two_tone()
    response = two_tone(low=IDEAL_LOW, high=IDEAL_HIGH)
    assert delay_samples(spectrum.response(response, record, 1), 1, 100) == pytest.approx(2.40, abs=1e-9)
    assert delay_samples(spectrum.response(response, record, 10), 10, 100) == pytest.approx(2.64, abs=1e-9)
    assert spectrum.response(-response, record, 1) == pytest.approx(-spectrum.response(response, record, 1))


@pytest.mark.parametrize("k", [1, 10])
def test_swapped_outputs_raise(k):
    record = two_tone()
    response = two_tone(low=IDEAL_LOW, high=IDEAL_HIGH)
    assert gain_db(response, record, k, DELAY) < 0.01
    with pytest.raises(MeasurementError, match="swapped outputs"):
        gain_db(-response, record, k, DELAY)


@pytest.mark.parametrize("k", [1, 10])
def test_swapped_inputs_raise(k):
    record = two_tone()
    response = two_tone(low=IDEAL_LOW, high=IDEAL_HIGH)
    with pytest.raises(MeasurementError, match="swapped outputs"):
        gain_db(response, -record, k, DELAY)


def test_response_that_leads_raises():
    record = two_tone()
    with pytest.raises(MeasurementError, match="delay"):
        gain_db(two_tone(low=(0.25, 0.2), high=(0.25, 0.4)), record, 1, DELAY)


def test_empty_delay_window_raises():
    record = two_tone()
    with pytest.raises(MeasurementError, match="empty"):
        gain_db(record, record, 1, (2.0, 2.0))


def test_halved_output_is_minus_six_db():
    record = two_tone()
    around_zero = (-0.5, 0.5)
    assert gain_db(record / 2, record, 10, around_zero) == pytest.approx(-6.0206, abs=1e-4)
    assert gain_db(record, record / 2, 1, around_zero) == pytest.approx(6.0206, abs=1e-4)


def test_gain_of_record_sampled_twice_as_fast():
    # 1 MHz and 10 MHz sampled every 5 ns land in bins 0.5 and 5
    n = np.arange(100)
    record = 0.25 * np.cos(2 * np.pi * 1e6 * n * 5e-9) + 0.25 * np.cos(2 * np.pi * 10e6 * n * 5e-9)
    for k in (1, 10):
        with pytest.raises(MeasurementError, match="no tone|not coherent"):
            gain_db(record, record, k, DELAY)


def test_gain_of_incoherent_record():
    record = cosine(100, 10.1, 0.25) + cosine(100, 1, 0.25)
    with pytest.raises(MeasurementError, match="not coherent"):
        gain_db(record, two_tone(), 10, DELAY)
    with pytest.raises(MeasurementError, match="not coherent"):
        gain_db(two_tone(), record, 10, DELAY)


def test_gain_of_garbled_records():
    record = two_tone()
    with pytest.raises(MeasurementError, match="length"):
        gain_db(record[:-1], record, 1, DELAY)
    broken = record.copy()
    broken[7] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        gain_db(broken, record, 1, DELAY)
    with pytest.raises(MeasurementError, match="no tone"):
        gain_db(record, np.zeros(100), 1, DELAY)


def test_thd_of_known_record():
    assert thd_dbc(THD_TONE, 5) == pytest.approx(THD_DBC, abs=1e-9)
    shifted = THD_TONE + 0.2
    assert thd_dbc(shifted, 5) == pytest.approx(THD_DBC, abs=1e-9)


def test_thd_counts_harmonics_up_to_the_limit():
    x = cosine(256, 5, 1.0, harmonics=[(3, 0.01, 0.0), (10, 0.01, 0.0)])
    assert thd_dbc(x, 5) == pytest.approx(-40.0, abs=1e-9)
    assert thd_dbc(x, 5, harmonics=10) == pytest.approx(10 * np.log10(2e-4), abs=1e-9)


def test_thd_folds_harmonics():
    # bin 40 of 256: harmonic 4 folds to bin 96 and harmonic 7 to bin 24
    x = cosine(256, 40, 1.0, harmonics=[(4, 0.01, 0.5), (7, 0.002, 0.0)])
    assert thd_dbc(x, 40) == pytest.approx(10 * np.log10(0.01**2 + 0.002**2), abs=1e-9)


@pytest.mark.parametrize("fundamental, second, fails", [(1.0, 0.5, False), (0.5, 1.0, True)])
def test_fundamental_must_be_largest(fundamental, second, fails):
    x = cosine(256, 5, fundamental, harmonics=[(2, second, 0.0)])
    if fails:
        with pytest.raises(MeasurementError, match="largest"):
            thd_dbc(x, 5)
    else:
        assert thd_dbc(x, 5) == pytest.approx(20 * np.log10(0.5), abs=1e-9)


@pytest.mark.parametrize("k, onto", [(64, "fundamental"), (32, "DC"), (85, "next to")])
def test_harmonic_folds_onto_fundamental_or_dc(k, onto):
    with pytest.raises(MeasurementError, match=onto if onto == "next to" else "folds onto"):
        thd_dbc(cosine(256, k), k)


def test_thd_of_incoherent_record():
    with pytest.raises(MeasurementError, match="not coherent"):
        thd_dbc(cosine(256, 5.05), 5)


def test_thd_of_record_sampled_twice_as_fast():
    # 1.953125 MHz sampled every 5 ns sits at bin 2.5 of 256
    x = np.cos(2 * np.pi * 1.953125e6 * np.arange(256) * 5e-9)
    with pytest.raises(MeasurementError):
        thd_dbc(x, 5)


def test_thd_of_short_record():
    with pytest.raises(MeasurementError, match="too short"):
        thd_dbc(cosine(20, 3), 3)


def test_thd_of_garbled_record():
    x = THD_TONE.copy()
    x[3] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        thd_dbc(x, 5)
    with pytest.raises(MeasurementError):
        thd_dbc(np.vstack([THD_TONE, THD_TONE]), 5)
    with pytest.raises(MeasurementError):
        thd_dbc(THD_TONE, 5, harmonics=1)


def filter_raw(path, t, v, p1):
    return write_raw(path, {"time": t, "v(outp)": 0.6 + v / 2, "v(outn)": 0.6 - v / 2,
                            "v(p1)": p1})


def filter_samples(path):
    record = read(path)
    return sample_phase_ends(record["time"], record["v(outp)"] - record["v(outn)"],
                             record["v(p1)"], vdd=VDD)


def test_thd_through_raw_file(tmp_path):
    t, v, p1, p2 = held_record(THD_TONE)
    samples = filter_samples(filter_raw(tmp_path / "thd.raw", t, v, p1))
    assert thd_dbc(samples, 5) == pytest.approx(THD_DBC, abs=0.01)


@pytest.mark.parametrize("keep", [0.999, 0.5])
def test_truncated_raw_file(tmp_path, keep):
    t, v, p1, p2 = held_record(THD_TONE)
    path = truncate(filter_raw(tmp_path / "thd.raw", t, v, p1), keep)
    with pytest.raises(RawFileError, match="truncated"):
        filter_samples(path)
