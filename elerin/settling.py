import numpy as np

from elerin import MeasurementError, check_record, edges, pulses, value_at

GUARD = 50e-12
HOLD_LIMIT = 0.1
HOLD_DELAY = 1.5e-9
HOLD_END_GUARD = 0.5e-9


def settle_error(t, v, phase, *, vdd, t_settle, expected_step, step_tolerance=0.25,
                 t_long=20e-9):
    """Settled error of an integrator over its stretched active phase.

    v is the differential output and phase the clock phase in which the integrator is
    active. Returns error = v(rise + t_settle) - v(fall - 50 ps), its magnitude, the step
    v(fall - 50 ps) - v(rise - 50 ps), the increment v(fall - 50 ps) - v(previous fall - 50 ps)
    over the whole cycle, and the edge times of the stretched phase.

    The increment is what the next stage samples from one cycle to the next. The step leaves
    out whatever moves the held output between the phases, and that move is part of the
    integration when the virtual ground's charge is fixed before it.
    """
    t, v, phase = check_record(t, v, phase)
    if expected_step == 0:
        raise MeasurementError("expected step must not be zero")

    # stretched phase
    rising, falling = edges(t, phase, vdd)
    starts, ends = pulses(rising, falling)
    lengths = ends - starts
    if not np.any(lengths >= t_long):
        longest = f"{lengths.max() * 1e9:.2f} ns" if len(lengths) else "none"
        raise MeasurementError(
            f"no active phase of at least {t_long * 1e9:g} ns (longest {longest}): "
            "swapped clock phase?"
        )
    chosen = np.argmax(lengths)
    t_rise, t_fall = starts[chosen], ends[chosen]
    if not 0 < t_settle < t_fall - GUARD - t_rise:
        raise MeasurementError(
            f"settling instant {t_settle * 1e9:g} ns lies outside the "
            f"{lengths[chosen] * 1e9:.2f} ns active phase"
        )

    v_start, v_at, v_end = value_at(t, v, [t_rise - GUARD, t_rise + t_settle, t_fall - GUARD])
    step = v_end - v_start

    # hold in the reset phase before it
    earlier = falling[falling < t_rise]
    hold_start = (earlier[-1] if len(earlier) else t[0]) + GUARD
    hold_end = t_rise - GUARD
    if hold_end <= hold_start:
        raise MeasurementError("no reset phase before the stretched phase")
    # The hold is judged from 1.5 ns into the reset phase to 0.5 ns before the active phase,
    # because the virtual-ground reset and the sampling switches kick the held output as the
    # reset phase starts, and the amplifier leaves reset while a slow phase edge rises.
    hold_end = t_rise - HOLD_END_GUARD
    hold_start = min(hold_start + HOLD_DELAY, hold_end - GUARD)
    inside = (t > hold_start) & (t < hold_end)
    held = np.concatenate([value_at(t, v, [hold_start, hold_end]), v[inside]])
    drift = np.ptp(held)
    if drift > HOLD_LIMIT * abs(step):
        raise MeasurementError(
            f"output moves by {drift * 1e3:.3g} mV in the reset phase before a step of "
            f"{step * 1e3:.3g} mV: swapped clock phase?"
        )

    if abs(step - expected_step) > step_tolerance * abs(expected_step):
        raise MeasurementError(
            f"step is {step * 1e3:.1f} mV, expected {expected_step * 1e3:.1f} mV"
        )

    # the active phase before the stretched one, for the increment over the whole cycle
    before = ends[ends < t_rise]
    if not len(before):
        raise MeasurementError("no active phase ends before the stretched phase")
    increment = v_end - value_at(t, v, [before[-1] - GUARD])[0]

    error = v_at - v_end
    return {
        "error": error,
        "error_abs": abs(error),
        "step": step,
        "increment": increment,
        "t_rise": t_rise,
        "t_fall": t_fall,
    }


def step_gain(step, expected_step):
    """Measured over expected step, its deviation from one in percent and that deviation's magnitude."""
    try:
        step, expected_step = float(step), float(expected_step)
    except (TypeError, ValueError):
        raise MeasurementError(f"step {step!r} or expected step {expected_step!r} is no number") from None
    if not (np.isfinite(step) and np.isfinite(expected_step)):
        raise MeasurementError(f"step {step} or expected step {expected_step} is not finite")
    if expected_step == 0:
        raise MeasurementError("expected step must not be zero")
    gain = step / expected_step
    deviation = 100 * (gain - 1)
    return {"gain": gain, "deviation_pct": deviation, "error_pct": abs(deviation)}
