import re
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A record that cannot give a trustworthy figure."""


def check_record(t, *signals):
    """Return t and the signals as float arrays of one length, finite, with t strictly increasing."""
    arrays = []
    for x in (t, *signals):
        try:
            x = np.asarray(x, dtype=float)
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"waveform is not numeric: {error}") from None
        if x.ndim != 1:
            raise MeasurementError("waveform is not one-dimensional")
        arrays.append(x)

    lengths = [len(x) for x in arrays]
    if len(set(lengths)) > 1:
        raise MeasurementError(f"waveforms differ in length: {lengths}")
    if lengths[0] < 2:
        raise MeasurementError("record holds fewer than two points")
    if not all(np.isfinite(x).all() for x in arrays):
        raise MeasurementError("record holds NaN or infinite values")
    if np.any(np.diff(arrays[0]) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return arrays


def edges(t, x, vdd):
    """Rising and falling 50% crossings of a logic waveform.

    A transition counts once the waveform passes 30% or 70% of vdd, so a glitch inside
    that band is ignored. Its time is the last 50% crossing before it got there.
    """
    if not vdd > 0:
        raise MeasurementError(f"vdd must be positive, got {vdd}")

    mid = 0.5 * vdd
    state = np.zeros(len(x), dtype=int)
    state[x > 0.7 * vdd] = 1
    state[x < 0.3 * vdd] = -1
    settled = np.flatnonzero(state)
    arrivals = settled[np.flatnonzero(np.diff(state[settled])) + 1]

    above = x > mid
    crossings = np.flatnonzero(above[1:] != above[:-1])
    i = crossings[np.searchsorted(crossings, arrivals) - 1]
    times = t[i] + (mid - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])

    rising = state[arrivals] > 0
    return times[rising], times[~rising]


def pulses(rising, falling):
    """Start and end times of the complete high pulses between the given edges."""
    if len(falling) and (not len(rising) or falling[0] < rising[0]):
        falling = falling[1:]
    return rising[: len(falling)], falling


def value_at(t, x, times):
    """Linear interpolation of x at instants that must lie inside the record."""
    times = np.asarray(times, dtype=float)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise MeasurementError(
            f"instant outside the record ({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)"
        )
    return np.interp(times, t, x)


def analysis_seconds(log):
    """ngspice's analysis time (s) from the last rusage report in a run log."""
    try:
        text = open(log, errors="replace").read()
    except OSError as error:
        raise MeasurementError(f"no run log: {error}") from None
    found = re.findall(r"Total (?:analysis|CPU) time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise MeasurementError(
            f"{log} has no analysis time; the deck needs 'rusage time' or 'rusage all'")
    return float(found[-1])


def cpu_line(folder):
    """Figure line of the run's analysis time. A missing report leaves only that figure unmeasured."""
    try:
        return f"cpu_s = {analysis_seconds(Path(folder) / 'run.log'):.1f}"
    except MeasurementError as error:
        return f"cpu_s not measured: {error}"
