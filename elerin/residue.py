import math
from dataclasses import dataclass

import numpy as np

from elerin import MeasurementError, check_record, edges, pulses, value_at
from elerin.ringamp import edge_passes


@dataclass(frozen=True)
class Lock:
    start: float
    sample: float
    kick: float
    residue: float


@dataclass(frozen=True)
class Crossing:
    """One pass of a fast input ramp over a dead-zone edge, with its stage timing."""

    side: str
    edge: float
    stage_one: float
    half: float

    @property
    def total(self):
        return self.half - self.edge

    @property
    def lag_one(self):
        return self.stage_one - self.edge

    @property
    def lag_two(self):
        return self.half - self.stage_one


def locks(t, vg, active, sample, reset, *, vdd, kick_time, guard=0.2e-9, lead=50e-12):
    """Virtual-ground residue of every complete active phase, `lead` before `sample` falls.

    The reference is vg `guard` before `reset` last fell ahead of the phase, the level that
    the top plates were reset to, so the residue is the charge error that the next stage
    samples. kick is the departure from the reference `kick_time` after the start, which
    is the step the ring amplifier answers when kick_time is its loop delay. The residue is
    read `lead` ahead of the sampling edge, because the next stage's own switch disturbs
    the virtual ground as it opens.
    """
    t, vg, active, sample, reset = check_record(t, vg, active, sample, reset)
    starts, ends = pulses(*edges(t, active, vdd))
    _, falls = edges(t, sample, vdd)
    _, releases = edges(t, reset, vdd)
    keep = np.searchsorted(releases, starts) > 0
    starts, ends = starts[keep], ends[keep]
    if not len(starts):
        raise MeasurementError("no complete active phase after a reset in the record")

    found = []
    for start, end in zip(starts, ends):
        release = releases[np.searchsorted(releases, start) - 1]
        if release - guard < t[0]:
            raise MeasurementError(f"reset before the phase at {start * 1e9:.2f} ns starts too early to read")
        inside = falls[(falls > start) & (falls <= end)]
        if len(inside) != 1:
            raise MeasurementError(
                f"active phase at {start * 1e9:.2f} ns holds {len(inside)} sampling edges, not one"
            )
        instant = inside[0]
        if instant - lead - start < kick_time:
            raise MeasurementError(
                f"sampling edge {(instant - start) * 1e9:.3f} ns after the start of the phase at "
                f"{start * 1e9:.2f} ns comes before the end of the kick"
            )
        level, kick, last = value_at(t, vg, [release - guard, start + kick_time, instant - lead])
        found.append(Lock(float(start), float(instant), float(kick - level), float(last - level)))
    return found


def spread(values):
    """Largest minus smallest of at least two finite values."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"values are not numeric: {error}") from None
    if values.ndim != 1 or len(values) < 2:
        raise MeasurementError("a spread needs at least two values")
    if not np.isfinite(values).all():
        raise MeasurementError("values hold NaN or infinite entries")
    return float(values.max() - values.min())


def worst(figures):
    """Name and value of the largest entry of {name: value}."""
    if not figures:
        raise MeasurementError("no figure to pick from")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number: {value!r}")
    name = max(figures, key=figures.get)
    return name, float(figures[name])


def delay_ratios(td, fit, c_load, psi):
    """T_d over pi*C_load/k and over 2*V_dz*C_load/(psi*I_ramp)."""
    for name, value in (("T_d", td), ("C_load", c_load), ("psi", psi), ("k", fit.k),
                        ("dead zone", fit.width), ("I_ramp", fit.i_ramp)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be a positive number, got {value!r}")
    if psi > 1:
        raise MeasurementError(f"psi of {psi:.3g} is above 1")
    linear = td / (math.pi * c_load / fit.k)
    deadzone = td / (2 * fit.width * c_load / (psi * fit.i_ramp))
    return linear, deadzone


def level_at(v, x, v0):
    """x where a monotonic sweep v passes v0."""
    _, v, x = check_record(np.arange(np.size(v), dtype=float), v, x)
    step = np.diff(v)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasurementError("sweep does not run one way")
    if not min(v[0], v[-1]) <= v0 <= max(v[0], v[-1]):
        raise MeasurementError(f"{v0 * 1e3:.3f} mV lies outside the sweep")
    if v[0] > v[-1]:
        v, x = v[::-1], x[::-1]
    return float(np.interp(v0, v, x))


def _time_at(t, x, j, level):
    return t[j] + (level - x[j]) * (t[j + 1] - t[j]) / (x[j + 1] - x[j])


def crossings(t, v, a1, i, fit, a1_low, a1_high):
    """Stage timing of every pass of a fast ramp over a dead-zone edge.

    For each pass, edge is when the input crosses the edge, stage_one when the stage-one
    output reaches the level it has at that edge in a slow sweep (a1_low at the low edge,
    a1_high at the high one), and half when the output current reaches half of I_ramp.
    Stage one inverts, so it rises through a1_low on a sourcing pass and falls through
    a1_high on a sinking one.
    """
    t, v, a1, i = check_record(t, v, a1, i)
    if not a1_low > a1_high:
        raise MeasurementError("stage one does not invert: its level at the low edge is not the higher")
    levels = {"sink": a1_high, "source": a1_low}
    outside = {"sink": v > fit.high, "source": v < fit.low}
    found = []
    for edge_pass in edge_passes(t, v, i, fit):
        side, j, k = edge_pass.side, edge_pass.j, edge_pass.k
        level = levels[side]

        # last pass of stage one through its level, from the input's previous exit
        beyond = np.flatnonzero(outside[side][:j])
        first = beyond[-1] if len(beyond) else 0
        gain = edge_pass.sign * (a1[first:k] - level)
        passes = np.flatnonzero((gain[:-1] > 0) & (gain[1:] <= 0)) + first
        if not len(passes):
            raise MeasurementError(
                f"stage one never passes {level:.4f} V on the {side} pass at "
                f"{edge_pass.t_edge * 1e9:.3f} ns"
            )
        t_one = _time_at(t, a1, passes[-1], level)
        found.append(Crossing(side, edge_pass.t_edge, float(t_one), edge_pass.t_half))
    for side in ("source", "sink"):
        if not any(crossing.side == side for crossing in found):
            raise MeasurementError(f"the input never crosses the {side} edge of the dead zone")
    return found


def slowest(found):
    """The crossing with the longest loop delay."""
    if not found:
        raise MeasurementError("no crossing to pick from")
    return max(found, key=lambda crossing: crossing.total)
