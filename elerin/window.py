import math

import numpy as np

from elerin import MeasurementError, check_record, edges, pulses, value_at

READ_LEAD = 100e-12
RAIL_BAND = 0.2
LEVEL_TOLERANCE = 0.2


def decisions(t, vin, strobe, az, win_hi, win_lo, *, vdd):
    """Level (V), win_hi and win_lo of every strobe pulse that starts with az low.

    The level is vin at the rising edge, and the decisions are win_hi and win_lo 100 ps
    before the falling edge, as booleans.
    """
    t, vin, strobe, az, win_hi, win_lo = check_record(t, vin, strobe, az, win_hi, win_lo)

    # judged strobes
    starts, ends = pulses(*edges(t, strobe, vdd))
    judged = value_at(t, az, starts) < 0.5 * vdd
    starts, ends = starts[judged], ends[judged]
    if len(starts) == 0:
        raise MeasurementError("no strobe outside auto-zero")
    if np.any(ends - READ_LEAD <= starts):
        raise MeasurementError("strobe pulse is shorter than the read lead")

    level = value_at(t, vin, starts)
    read = ends - READ_LEAD
    outputs = {}
    for name, out in (("win_hi", win_hi), ("win_lo", win_lo)):
        value = value_at(t, out, read)
        undecided = (np.abs(value) > RAIL_BAND * vdd) & (np.abs(value - vdd) > RAIL_BAND * vdd)
        if np.any(undecided):
            i = np.flatnonzero(undecided)[0]
            raise MeasurementError(
                f"{name} reads {value[i] * 1e3:.0f} mV at {read[i] * 1e9:.3f} ns, "
                "near neither rail"
            )
        outputs[name] = value > 0.5 * vdd

    both = outputs["win_hi"] & outputs["win_lo"]
    if np.any(both):
        raise MeasurementError(f"win_hi and win_lo are both set at {level[both][0] * 1e3:.2f} mV")
    return level, outputs["win_hi"], outputs["win_lo"]


def search_thresholds(trials, *, vdd, step, upper_first, lower_first, steps):
    """Upper and lower thresholds (V) from the records of a bisection search, one record a trial.

    Each threshold has a grid of `steps` steps of `step` from its first level, and the search
    starts with the bracket of the whole grid. Every trial tests the middle of each bracket,
    the upper threshold at the second-last judged strobe of its record and the lower one at
    the last. Every judged strobe of every record counts for both thresholds.
    """
    if not step > 0:
        raise MeasurementError(f"search step must be positive, got {step}")
    if not (isinstance(steps, int) and steps >= 2):
        raise MeasurementError(f"search grid needs at least two steps, got {steps}")
    needed = math.ceil(math.log2(steps))
    if len(trials) != needed:
        raise MeasurementError(f"{len(trials)} trial records, the search takes {needed}")

    searches = {"upper": [upper_first, 0, steps], "lower": [lower_first, 0, steps]}
    levels, highs, lows = [], [], []
    for number, record in enumerate(trials, 1):
        level, high, low = decisions(*record, vdd=vdd)
        if len(level) < 2:
            raise MeasurementError(
                f"trial {number} holds {len(level)} judged strobe, fewer than its two tests"
            )

        # replay of the search, from the decisions in the records
        for name, position, above in (("upper", -2, high[-2]), ("lower", -1, not low[-1])):
            first, below_index, above_index = searches[name]
            index = (below_index + above_index) // 2
            expected = first + step * index
            if abs(level[position] - expected) > LEVEL_TOLERANCE * step:
                raise MeasurementError(
                    f"trial {number} tests the {name} threshold at {level[position] * 1e3:.3f} mV, "
                    f"the search sets {expected * 1e3:.3f} mV"
                )
            searches[name][2 if above else 1] = index

        levels.append(level)
        highs.append(high)
        lows.append(low)

    level = np.concatenate(levels)
    high = _threshold(level, np.concatenate(highs), "win_hi", step)
    low = _threshold(level, ~np.concatenate(lows), "win_lo", step)
    return high, low


def _threshold(level, above, name, step):
    """Midpoint of the tightest bracket, between the highest level below and the lowest above."""
    if above.all() or not above.any():
        raise MeasurementError(
            f"{name} never changes from {level.min() * 1e3:.2f} to {level.max() * 1e3:.2f} mV"
        )
    top_below, bottom_above = level[~above].max(), level[above].min()
    if top_below >= bottom_above:
        if level[above].max() < level[~above].min():
            raise MeasurementError(f"{name} changes the wrong way with level: swapped inputs?")
        raise MeasurementError(
            f"{name} is not monotonic in level: {bottom_above * 1e3:.2f} mV is judged above "
            f"the threshold and {top_below * 1e3:.2f} mV below it"
        )
    width = bottom_above - top_below
    if width > (1 + LEVEL_TOLERANCE) * step:
        raise MeasurementError(
            f"{name} bracket is {width * 1e3:.3f} mV wide, more than the {step * 1e3:.3g} mV step"
        )
    return 0.5 * (top_below + bottom_above)
