import numpy as np

from elerin import MeasurementError


def decay_factor(samples, start, *, skip=2, settled=8, least=0.05, smallest_step=1e-3):
    """Per-cycle decay factor of a step response sampled once a cycle.

    samples[start] is the first sample after the step. The final value is the mean of
    the last `settled` samples. The first `skip` samples after the step are left out so
    that faster modes have died, and the factor is fitted to log |deviation| over the
    samples whose deviation is still above `least` of the first one fitted.
    """
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or not np.isfinite(x).all():
        raise MeasurementError("samples must be a finite one-dimensional record")
    if not 0 < start < len(x) - settled - 3:
        raise MeasurementError(f"start {start} leaves too few samples in a record of {len(x)}")

    final = x[-settled:].mean()
    before = x[start - 1]
    if abs(final - before) < smallest_step:
        raise MeasurementError(
            f"the step moves the output by {abs(final - before) * 1e3:.3g} mV only")

    deviation = np.abs(x[start + skip:-settled] - final)
    keep = deviation > least * deviation[0]
    last = np.argmin(keep) if not keep.all() else len(keep)
    if last < 3:
        raise MeasurementError("the deviation falls too fast to fit a decay")
    n = np.arange(last)
    slope = np.polyfit(n, np.log(deviation[:last]), 1)[0]
    return float(np.exp(slope))
