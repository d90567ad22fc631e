import numpy as np

from elerin import MeasurementError, check_record, edges, pulses, value_at

READ_BEFORE_FALL = 100e-12
TINJ_BEFORE_FALL = 1e-9


def count_failures(t, strobe, tinj, win_hi, win_lo, *, vdd):
    """Injections and window failures of a test-mode record.

    Each strobe pulse judges the cycle whose phase 2 ended at its rising edge. The phase 1
    of that cycle lies inside the strobe pulse before, so the cycle was an inject cycle
    when tinj is high just before that earlier pulse falls. The decisions are read just
    before the strobe falls, and either output high counts as one failure. While the
    strobe is low the latches are in reset, so both outputs must be low there.
    """
    t, strobe, tinj, win_hi, win_lo = check_record(t, strobe, tinj, win_hi, win_lo)
    starts, ends = pulses(*edges(t, strobe, vdd))
    if len(starts) < 2:
        raise MeasurementError("fewer than two strobe pulses in the record")

    reset = (ends[:-1] + starts[1:]) / 2
    for name, output in (("win_hi", win_hi), ("win_lo", win_lo)):
        if np.any(value_at(t, output, reset) > vdd / 2):
            raise MeasurementError(f"{name} is high while the latches are in reset: swapped strobe?")

    inject = value_at(t, tinj, ends[:-1] - TINJ_BEFORE_FALL) > vdd / 2
    if not inject.any():
        raise MeasurementError("no inject cycle in the record")
    read = ends[1:][inject] - READ_BEFORE_FALL
    decisions = []
    for name, output in (("win_hi", win_hi), ("win_lo", win_lo)):
        level = value_at(t, output, read)
        if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
            raise MeasurementError(f"{name} is not at a logic level when it is read")
        decisions.append(level > vdd / 2)
    failures = np.count_nonzero(decisions[0] | decisions[1])
    return int(inject.sum()), int(failures)


READ_AFTER_DONE = 2e-9


def sequencer_result(t, done, passed, count, *, vdd):
    """Time of test_done, test_pass and fail_count, read just after test_done rises.

    count holds the fail_count pins with bit 0 first.
    """
    t, done, passed, *count = check_record(t, done, passed, *count)
    rising, falling = edges(t, done, vdd)
    if len(rising) != 1 or len(falling):
        raise MeasurementError(f"test_done rises {len(rising)} times and falls {len(falling)} times, expected one rise")
    read = rising[0] + READ_AFTER_DONE
    if read > t[-1]:
        raise MeasurementError("the record ends before the result can be read")

    levels = [value_at(t, pin, np.array([read]))[0] for pin in (passed, *count)]
    if any(0.2 * vdd < level < 0.8 * vdd for level in levels):
        raise MeasurementError("a result pin is not at a logic level when it is read")
    bits = [level > vdd / 2 for level in levels]
    failures = sum(1 << n for n, bit in enumerate(bits[1:]) if bit)
    return rising[0], bits[0], failures
