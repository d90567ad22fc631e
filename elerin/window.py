import numpy as np

from elerin import MeasurementError, check_record, edges, pulses, value_at

READ_LEAD = 100e-12
RAIL_BAND = 0.2
SAME_LEVEL = 0.25
STEP_TOLERANCE = 0.2


def thresholds(t, vin, strobe, az, win_hi, win_lo, *, vdd, step):
    """Upper and lower thresholds (V) of the window comparator from a staircase record.

    Every strobe pulse that starts with az low is judged: its level is vin at the rising
    edge, and its decisions are win_hi and win_lo 100 ps before the falling edge.
    """
    t, vin, strobe, az, win_hi, win_lo = check_record(t, vin, strobe, az, win_hi, win_lo)
    if not step > 0:
        raise MeasurementError(f"staircase step must be positive, got {step}")

    # judged strobes
    starts, ends = pulses(*edges(t, strobe, vdd))
    judged = value_at(t, az, starts) < 0.5 * vdd
    starts, ends = starts[judged], ends[judged]
    if len(starts) < 2:
        raise MeasurementError("fewer than two strobes outside auto-zero")
    if np.any(ends - READ_LEAD <= starts):
        raise MeasurementError("strobe pulse is shorter than the read lead")

    level = value_at(t, vin, starts)
    read = ends - READ_LEAD
    decisions = {}
    for name, out in (("win_hi", win_hi), ("win_lo", win_lo)):
        value = value_at(t, out, read)
        undecided = (np.abs(value) > RAIL_BAND * vdd) & (np.abs(value - vdd) > RAIL_BAND * vdd)
        if np.any(undecided):
            i = np.flatnonzero(undecided)[0]
            raise MeasurementError(
                f"{name} reads {value[i] * 1e3:.0f} mV at {read[i] * 1e9:.3f} ns, "
                "near neither rail"
            )
        decisions[name] = value > 0.5 * vdd

    both = decisions["win_hi"] & decisions["win_lo"]
    if np.any(both):
        raise MeasurementError(
            f"win_hi and win_lo are both set at {level[both][0] * 1e3:.2f} mV"
        )

    _check_staircase(level, step)
    high = _threshold(level, decisions["win_hi"], "win_hi")
    low = _threshold(level, ~decisions["win_lo"], "win_lo")
    return high, low


def _check_staircase(level, step):
    steps = np.diff(np.sort(level))
    steps = steps[steps > SAME_LEVEL * step]
    if len(steps) == 0:
        raise MeasurementError("staircase holds a single level")
    wrong = np.abs(steps - step) > STEP_TOLERANCE * step
    if np.any(wrong):
        raise MeasurementError(
            f"staircase steps of {steps[wrong][0] * 1e3:.3g} mV, expected {step * 1e3:.3g} mV"
        )


def _threshold(level, upper, name):
    """Midpoint between the levels on either side of the one change of `upper` with level."""
    order = np.lexsort((upper, level))
    level, upper = level[order], upper[order]
    changes = np.flatnonzero(np.diff(upper.astype(int)))
    if len(changes) == 0:
        raise MeasurementError(
            f"{name} never changes from {level[0] * 1e3:.2f} to {level[-1] * 1e3:.2f} mV"
        )
    if len(changes) > 1:
        raise MeasurementError(f"{name} is not monotonic in level ({len(changes)} changes)")
    i = changes[0]
    if upper[i]:
        raise MeasurementError(f"{name} changes the wrong way with level: swapped inputs?")
    return 0.5 * (level[i] + level[i + 1])
