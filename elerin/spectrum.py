import numpy as np

from elerin import MeasurementError, check_record, edges, pulses, value_at

HOLD_RATIO = 0.2
LEAKAGE_LIMIT = 1e-3


def sample_phase_ends(t, v, phase, *, vdd, guard=50e-12, hold_check=True):
    """One sample of v for every complete active phase, taken guard before it falls.

    With hold_check, v must move far less in the middle 60% of each hold interval
    than over each active phase, or MeasurementError is raised.
    """
    t, v, phase = check_record(t, v, phase)
    starts, ends = pulses(*edges(t, phase, vdd))
    if len(starts) == 0:
        raise MeasurementError("no complete active phase in the record")
    if np.any(ends - guard <= starts):
        raise MeasurementError(f"guard of {guard * 1e12:g} ps is longer than an active phase")
    samples = value_at(t, v, ends - guard)

    if hold_check:
        if len(starts) < 2:
            raise MeasurementError("one active phase is too few to check the hold")
        gap = starts[1:] - ends[:-1]
        early = value_at(t, v, ends[:-1] + 0.2 * gap)
        late = value_at(t, v, ends[:-1] + 0.8 * gap)
        hold = np.mean(np.abs(late - early))
        active = np.mean(np.abs(samples - value_at(t, v, starts)))
        if not hold < HOLD_RATIO * active:
            raise MeasurementError(
                f"output moves while it should be held ({hold * 1e3:.3g} mV against "
                f"{active * 1e3:.3g} mV when active): swapped clock phase?"
            )
    return samples


def tone(samples, k):
    """Complex amplitude at bin k: a sine of amplitude A at bin k gives |tone| = A."""
    x = _record(samples)
    k = _bin(k, len(x))
    n = np.arange(len(x))
    return 2 * np.dot(x, np.exp(-2j * np.pi * k * n / len(x))) / len(x)


def response(out_samples, in_samples, k):
    """Complex ratio of output to input at bin k of coherent records of one length."""
    out_samples, in_samples = _record(out_samples), _record(in_samples)
    if len(out_samples) != len(in_samples):
        raise MeasurementError(
            f"records differ in length: {len(out_samples)} and {len(in_samples)}"
        )
    k = _bin(k, len(in_samples))
    for name, x in (("output", out_samples), ("input", in_samples)):
        _check_coherent(_powers(x), k, name)
    return complex(tone(out_samples, k) / tone(in_samples, k))


def delay_samples(ratio, k, n):
    """Delay in samples that the phase of ratio gives at bin k of n, wrapped to +-n/(2k)."""
    return float(-np.angle(ratio) * n / (2 * np.pi * k))


def gain_db(out_samples, in_samples, k, delay):
    """Gain in dB from in_samples to out_samples at bin k of coherent records.

    The phase at bin k must read as a delay between delay[0] and delay[1] samples. An
    inverted response, as from swapped outputs, is half a tone period away from that, so it
    raises rather than passing on its magnitude.
    """
    least, greatest = delay
    if not least < greatest:
        raise MeasurementError(f"delay window {delay} is empty")
    ratio = response(out_samples, in_samples, k)
    lag = delay_samples(ratio, k, len(in_samples))
    if not least <= lag <= greatest:
        raise MeasurementError(
            f"response at bin {k} reads as a delay of {lag:.3g} samples, outside "
            f"{least:g} to {greatest:g}: inverted or swapped outputs?"
        )
    return 20 * np.log10(abs(ratio))


def thd_dbc(samples, k, harmonics=9):
    """Total harmonic distortion in dBc of a coherent tone at bin k.

    Harmonics 2 to `harmonics` are folded into the first Nyquist zone, and a bin that
    several of them share is counted once.
    """
    x = _record(samples)
    n = len(x)
    if int(harmonics) != harmonics or harmonics < 2:
        raise MeasurementError(f"harmonics must be an integer of at least 2, got {harmonics}")
    # the first zone must have room for DC, the fundamental, its neighbours and the harmonics
    if n < 2 * harmonics + 4:
        raise MeasurementError(f"{n} samples are too short a record for {harmonics} harmonics")
    k = _bin(k, n)

    # harmonic bins
    bins = []
    for h in range(2, int(harmonics) + 1):
        b = h * k % n
        b = min(b, n - b)
        if b in (0, k):
            raise MeasurementError(f"harmonic {h} of bin {k} folds onto DC or the fundamental")
        if b in (k - 1, k + 1):
            raise MeasurementError(
                f"harmonic {h} of bin {k} folds next to the fundamental, so leakage "
                "cannot be judged"
            )
        bins.append(b)

    power = _powers(x)
    largest = np.argmax(power[1:]) + 1
    if largest != k:
        raise MeasurementError(f"largest non-DC bin is {largest}, not the fundamental {k}")
    _check_coherent(power, k, "record")
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power[np.unique(bins)].sum() / power[k])


def _record(samples):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or len(x) < 4:
        raise MeasurementError("record must be one-dimensional with at least 4 samples")
    if not np.isfinite(x).all():
        raise MeasurementError("record holds NaN or infinite values")
    return x


def _bin(k, n):
    if int(k) != k or not 0 < k < n / 2:
        raise MeasurementError(f"bin {k} is not an integer between DC and Nyquist for {n} samples")
    return int(k)


def _powers(x):
    """Power in every bin of the first Nyquist zone (a sine of amplitude A gives A**2/2)."""
    n = len(x)
    power = 2 * np.abs(np.fft.rfft(x)) ** 2 / n**2
    power[0] /= 2
    if n % 2 == 0:
        power[-1] /= 2
    return power


def _check_coherent(power, k, name):
    # anything below this is rounding noise of the transform
    if power[k] <= 1e-12 * power[1:].sum():
        raise MeasurementError(f"{name} holds no tone at bin {k}")
    leakage = power[k + 1] + (power[k - 1] if k > 1 else 0)
    if leakage > LEAKAGE_LIMIT * power[k]:
        raise MeasurementError(
            f"{name} is not coherent at bin {k}: bins {k - 1} and {k + 1} hold "
            f"{leakage / power[k]:.3g} of its power"
        )
