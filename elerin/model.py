import math
from dataclasses import dataclass, replace

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from elerin import MeasurementError, check_record
from elerin.noise import BOLTZMANN, kelvin
from elerin.ringamp import END_SPAN, Characteristic, _sweep

SAMPLE_RATE = 100e6
TIME_STEP = 1e-12


@dataclass(frozen=True)
class Timing:
    """Delays and lag of one half of the output stage (source or sink).

    The half's current follows its share of the V-I characteristic through a first-order
    lag of time constant `lag`. A rise of that share reaches the lag `on` after the input
    called for it, and a fall reaches it `off` after.
    """

    on: float = 0.0
    off: float = 0.0
    lag: float = 0.0

    def __post_init__(self):
        if not (self.on >= 0 and self.off >= 0 and self.lag >= 0):
            raise MeasurementError(f"delays and lag must not be negative, got {self!r}")


@dataclass(frozen=True)
class Ringamp(Characteristic):
    """Ring amplifier as two delayed, lagging voltage-controlled current sources of the
    output pair and a delayed fine path beside them, linear about its zero.

    Voltages are at the input, from its auto-zero level, and the current is sourced into
    the output. Outside the dead zone (low to high) the current leaves edge_current with
    slope k_source or k_sink and clips at i_source or i_sink. Inside it the output pair is
    in weak inversion, so each side's current falls from edge_current by e every `tail`
    volts, and a constant `floor` flows as well. source and sink hold the timing of each
    half of the output stage.

    The fine path sources k_fine (fine_zero - v), with v the input fine_delay earlier, and
    clips at fine_source and fine_sink. fine_zero is the path's own zero, where its current
    alone vanishes.
    """

    edge_current: float = 0.0
    tail: float = 1e-3
    floor: float = 0.0
    source: Timing = Timing()
    sink: Timing = Timing()
    k_fine: float = 0.0
    fine_zero: float = 0.0
    fine_delay: float = 0.0
    fine_source: float = math.inf
    fine_sink: float = math.inf

    def __post_init__(self):
        for name in ("k_source", "k_sink", "i_source", "i_sink", "tail"):
            if not getattr(self, name) > 0:
                raise MeasurementError(f"ring amplifier {name} must be positive, got {getattr(self, name)!r}")
        if not self.high >= self.low:
            raise MeasurementError(f"dead zone runs backwards: {self.low * 1e3:.3f} to {self.high * 1e3:.3f} mV")
        if not self.edge_current >= 0:
            raise MeasurementError("edge current must not be negative")
        if not (self.k_fine >= 0 and self.fine_delay >= 0):
            raise MeasurementError(f"fine path slope and delay must not be negative, got {self.k_fine!r} "
                                   f"and {self.fine_delay!r}")
        if not math.isfinite(self.fine_zero):
            raise MeasurementError(f"fine path zero must be finite, got {self.fine_zero!r}")
        if not (self.fine_source > 0 and self.fine_sink > 0):
            raise MeasurementError(f"fine path currents must be positive, got {self.fine_source!r} "
                                   f"and {self.fine_sink!r}")

    def source_current(self, v):
        below = self.low - np.asarray(v, dtype=float)
        return np.where(below > 0, np.minimum(self.edge_current + self.k_source * below, self.i_source),
                        self.edge_current * np.exp(np.minimum(below, 0) / self.tail))

    def sink_current(self, v):
        above = np.asarray(v, dtype=float) - self.high
        return np.where(above > 0, np.minimum(self.edge_current + self.k_sink * above, self.i_sink),
                        self.edge_current * np.exp(np.minimum(above, 0) / self.tail))

    def fine_current(self, v):
        return np.clip(self.k_fine * (self.fine_zero - np.asarray(v, dtype=float)), -self.fine_sink, self.fine_source)

    def current(self, v):
        return self.source_current(v) - self.sink_current(v) + self.floor + self.fine_current(v)

    def halves(self):
        """(static current, rises with v, timing) of the source and the sink half."""
        return (self.source_current, False, self.source), (self.sink_current, True, self.sink)


@dataclass(frozen=True)
class Integrator:
    """Capacitors of one side, as its ring amplifier sees them in the active phase (F).

    vg is every capacitor from the virtual ground to a driven net, feedback the one across
    to the output, and load the one on the output alone.
    """

    vg: float
    feedback: float
    load: float

    def __post_init__(self):
        for name in ("vg", "feedback", "load"):
            if not getattr(self, name) > 0:
                raise MeasurementError(f"integrator {name} capacitance must be positive, got {getattr(self, name)!r}")

    @property
    def beta(self):
        return self.feedback / (self.feedback + self.vg)

    @property
    def psi(self):
        series = self.feedback * self.vg / (self.feedback + self.vg)
        return self.load / (self.load + series)

    @property
    def kick(self):
        """Capacitance at the virtual ground while the output floats on its load."""
        return self.vg + self.feedback * self.load / (self.feedback + self.load)

    @property
    def follow(self):
        """Output step per volt of virtual-ground step with the amplifier off."""
        return self.feedback / (self.feedback + self.load)


@dataclass(frozen=True)
class Trajectory:
    time: np.ndarray
    vg: np.ndarray
    out: np.ndarray


def _at(history, place):
    whole = int(math.floor(place))
    part = place - whole
    if part:
        return (1 - part) * history[whole] + part * history[whole + 1]
    return history[whole]


def called(curve, rising, history, n, timing, time_step):
    """Static current of one half that its delays present to the lag at sample n.

    Before its on-delay has run from t = 0 the half drives nothing, because the amplifier
    leaves reset then. Later the current looks back over the input from t - on to t - off.
    When on exceeds off it takes the least current over that span, so a rise shows after
    the on-delay and a fall after the off-delay, and the greatest when off exceeds on.
    """
    if n < timing.on / time_step:
        return np.zeros(history.shape[1:])
    first = max(round(n - max(timing.on, timing.off) / time_step, 6), 0.0)
    last = round(n - min(timing.on, timing.off) / time_step, 6)
    span = np.concatenate([np.stack([_at(history, first), _at(history, last)]),
                           history[int(math.ceil(first)):int(math.floor(last)) + 1]])
    least = (timing.on >= timing.off) == rising
    return curve(span.min(axis=0) if least else span.max(axis=0))


def _keep(lag, time_step):
    """Share of the lagging current kept over one step; the call is held over the step."""
    return math.exp(-time_step / lag) if lag > 0 else 0.0


def response(ringamp, half, v, time_step):
    """Current of one half ("source" or "sink") for an input record v on a uniform grid,
    settled to the record's first sample beforehand."""
    curve, rising, timing = dict(zip(("source", "sink"), ringamp.halves()))[half]
    v = np.asarray(v, dtype=float)
    history = np.concatenate([np.full(int(math.ceil(max(timing.on, timing.off) / time_step)) + 1, v[0]), v])
    offset = len(history) - len(v)
    keep = _keep(timing.lag, time_step)
    current = float(curve(v[0]))
    out = np.empty(len(v))
    for n in range(len(v)):
        current += (1 - keep) * (called(curve, rising, history, n + offset, timing, time_step) - current)
        out[n] = current
    return out


def settle(integrator, ringamp, step, duration, time_step=TIME_STEP):
    """Active phase of one side for an ideal output step `step` (V, scalar or array).

    The input charge step*feedback reaches the virtual ground at t = 0 and the output
    follows it through the feedback capacitor. From then on the charge balance of the
    virtual ground holds vg - beta out constant, and the output moves as
    dout/dt = psi (i_source - i_sink + floor + i_fine) / C_load. Each half's current i obeys
    lag di/dt = I(vg) - i, with I(vg) the half's share of the V-I characteristic as its
    turn-on and turn-off delays present it (see `called`). The fine path's current is
    k_fine (fine_zero - vg(t - fine_delay)), clipped. Its input conducts in reset as well,
    so until the delay has run it still sees the auto-zero level. The output is returned
    from its level before the phase.
    """
    if not (duration > 0 and time_step > 0):
        raise MeasurementError("phase duration and time step must be positive")
    step = np.asarray(step, dtype=float)
    count = int(round(duration / time_step))
    rate = integrator.psi * time_step / integrator.load
    halves = ringamp.halves()
    keeps = [_keep(timing.lag, time_step) for _, _, timing in halves]
    fine_lead = ringamp.fine_delay / time_step

    vg = np.empty((count + 1,) + step.shape)
    out = np.empty_like(vg)
    vg[0] = -step * integrator.feedback / integrator.kick
    out[0] = vg[0] * integrator.follow
    currents = [np.zeros(step.shape), np.zeros(step.shape)]
    for n in range(count):
        for k, ((curve, rising, timing), keep) in enumerate(zip(halves, keeps)):
            currents[k] = currents[k] + (1 - keep) * (called(curve, rising, vg, n, timing, time_step) - currents[k])
        place = round(n - fine_lead, 6)
        fine = ringamp.fine_current(_at(vg, place) if place >= 0 else np.zeros(step.shape))
        drive = rate * (currents[0] - currents[1] + ringamp.floor + fine)
        out[n + 1] = out[n] + drive
        vg[n + 1] = vg[n] + integrator.beta * drive
    return Trajectory(np.arange(count + 1) * time_step, vg, out)


def settled_error(integrator, ringamp, step, instant, end, time_step=TIME_STEP):
    """out(instant) - out(end) of both sides of a differential step `step` (V)."""
    if not 0 < instant < end:
        raise MeasurementError(f"settling instant {instant * 1e9:g} ns lies outside the {end * 1e9:g} ns phase")
    run = settle(integrator, ringamp, np.array([step / 2, -step / 2]), end, time_step)
    difference = run.out[:, 0] - run.out[:, 1]
    return float(np.interp(instant, run.time, difference) - difference[-1])


def ringing_period(trajectory, since=0.0):
    """Mean interval between alternate zero crossings of vg after `since`."""
    t, v = trajectory.time, trajectory.vg
    late = t >= since
    t, v = t[late], v[late]
    sign = np.signbit(v)
    cross = np.flatnonzero(sign[1:] != sign[:-1])
    if len(cross) < 3:
        raise MeasurementError(f"vg crosses zero {len(cross)} times, too few for a period")
    instants = t[cross] - v[cross] * (t[cross + 1] - t[cross]) / (v[cross + 1] - v[cross])
    return float(2 * np.mean(np.diff(instants)))


# sampled noise

def ktc_charges(capacitance, temp, shape, rng):
    """Charge (C) that each sampling event leaves on a capacitor, kT C in variance."""
    if not capacitance >= 0:
        raise MeasurementError(f"capacitance must not be negative, got {capacitance!r}")
    return rng.normal(0.0, math.sqrt(BOLTZMANN * kelvin(temp) * capacitance), shape)


# the filter, one phase map per integrator

@dataclass(frozen=True)
class PhaseMap:
    """Output step and final virtual ground of one active phase against the ideal step, tabulated."""

    steps: np.ndarray
    moved: np.ndarray
    residue: np.ndarray
    follow: float

    @classmethod
    def build(cls, integrator, ringamp, span, duration, points=4001, time_step=2e-12):
        steps = np.linspace(-span, span, points)
        run = settle(integrator, ringamp, steps, duration, time_step)
        return cls(steps, run.out[-1], run.vg[-1], integrator.follow)

    @classmethod
    def ideal(cls, span):
        steps = np.array([-span, span])
        return cls(steps, steps.copy(), np.zeros(2), 0.0)

    def __call__(self, level, residue, step):
        """Output after a phase that starts from `level` with the virtual ground left at
        `residue` by the phase before. Resetting the virtual ground moves the floating
        output by the share of the residue that the feedback capacitor couples."""
        if np.any(np.abs(step) > self.steps[-1]):
            raise MeasurementError(f"a step of {np.max(np.abs(step)):.3f} V leaves the phase map")
        start = level - residue * self.follow
        return start + np.interp(step, self.steps, self.moved), np.interp(step, self.steps, self.residue)


@dataclass(frozen=True)
class Loop:
    """The damped LDI loop x1[n+1] = x1[n] + k_in u[n] - k1 x2[n], x2[n+1] = rho x2[n] + k2 x1[n+1]."""

    k_in: float
    k1: float
    rho: float
    k2: float


def record(loop, first, second, inputs, noise1=None, noise2=None):
    """Differential output x2 of every sample for differential inputs (rows of samples).

    first and second are the phase maps of each integrator side. noise1 and noise2 hold an
    input-referred error of each side and sample (V), added to the ideal step of that side's
    integrator, with shape (2,) + inputs.shape.
    """
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    shape = (2,) + inputs.shape[:-1]
    sign = np.array([1.0, -1.0]).reshape((2,) + (1,) * (len(shape) - 1))
    x1 = np.zeros(shape)
    x2 = np.zeros(shape)
    r1 = np.zeros(shape)
    r2 = np.zeros(shape)
    output = np.empty(inputs.shape)
    for n in range(inputs.shape[-1]):
        step1 = loop.k_in * sign * inputs[..., n] / 2 - loop.k1 * x2
        if noise1 is not None:
            step1 = step1 + noise1[..., n]
        x1, r1 = first(x1, r1, step1)
        step2 = (loop.rho - 1) * x2 + loop.k2 * x1
        if noise2 is not None:
            step2 = step2 + noise2[..., n]
        x2, r2 = second(x2, r2, step2)
        output[..., n] = x2[0] - x2[1]
    return output


# dead-zone current from the slow V-I sweeps

TAIL_DEPTH = 3.0


def dead_zone(sweeps, fit, edge_current):
    """Tail voltage and floor current of the dead zone from the sweeps that gave `fit`.

    The tail is the distance in from each edge over which the current falls from
    edge_current by e^3, over 3, averaged over both edges and every sweep. The floor is the
    median current over the middle third of the dead zone.
    """
    floor_band = (fit.low + fit.width / 3, fit.high - fit.width / 3)
    tails, floors = [], []
    for v, i in sweeps:
        v = np.asarray(v, dtype=float)
        i = np.asarray(i, dtype=float)
        if v[-1] < v[0]:
            v, i = v[::-1], i[::-1]
        if np.any(np.diff(v) <= 0):
            raise MeasurementError("sweep does not run one way")
        middle = (v > floor_band[0]) & (v < floor_band[1])
        if np.count_nonzero(middle) < 3:
            raise MeasurementError("fewer than three points in the middle of the dead zone")
        floor = float(np.median(i[middle]))
        level = edge_current * math.exp(-TAIL_DEPTH)
        if abs(floor) >= level:
            raise MeasurementError(f"dead-zone current of {floor * 1e9:.1f} nA leaves no tail to fit")
        inside = (v > fit.low) & (v < fit.high)
        source = np.flatnonzero(inside & (i - floor <= level))
        sink = np.flatnonzero(inside & (floor - i <= level))
        if not len(source) or not len(sink):
            raise MeasurementError("the current never falls inside the dead zone")
        tails += [(v[source[0]] - fit.low) / TAIL_DEPTH, (fit.high - v[sink[-1]]) / TAIL_DEPTH]
        floors.append(floor)
    if not all(tail > 0 for tail in tails):
        raise MeasurementError("dead-zone tail does not fall inward from the edges")
    return float(np.mean(tails)), float(np.mean(floors))


# fine-path currents from the slow V-I sweeps

def fine_limits(whole, pair):
    """Currents (source, sink) at which the fine path clips, from sweeps of the whole
    amplifier and of the pair alone over the same input range.

    The pair's current is taken from the whole amplifier's at the whole sweep's inputs, and
    what is left is averaged over the outer tenth of the common range at each end.
    """
    if not whole or len(whole) != len(pair):
        raise MeasurementError(f"{len(whole)} sweeps of the whole amplifier against {len(pair)} of the pair")
    sources, sinks = [], []
    for whole_sweep, pair_sweep in zip(whole, pair):
        v, i = _sweep(whole_sweep)
        v_pair, i_pair = _sweep(pair_sweep)
        first, last = max(v[0], v_pair[0]), min(v[-1], v_pair[-1])
        span = END_SPAN * (last - first)
        if not span > 0:
            raise MeasurementError("the sweeps of the whole amplifier and of the pair do not overlap")
        fine = i - np.interp(v, v_pair, i_pair)
        low = (v >= first) & (v <= first + span)
        high = (v >= last - span) & (v <= last)
        if np.count_nonzero(low) < 3 or np.count_nonzero(high) < 3:
            raise MeasurementError("fewer than three points at an end of the common sweep range")
        sources.append(float(np.mean(fine[low])))
        sinks.append(float(-np.mean(fine[high])))
    source, sink = float(np.mean(sources)), float(np.mean(sinks))
    if not (source > 0 and sink > 0):
        raise MeasurementError(f"the fine path does not source at low input and sink at high input "
                               f"({source * 1e6:.2f} and {-sink * 1e6:.2f} uA)")
    return source, sink


def with_fine_path(pair, k_fine, sweep_zero, delay, source, sink):
    """The pair's model with its fine path added.

    sweep_zero is where the whole amplifier's swept current vanishes, pair and fine path
    together, so the pair's own current there is taken out of the path's zero.
    """
    if not k_fine > 0:
        raise MeasurementError(f"fine path slope must be positive, got {k_fine!r}")
    own_zero = float(sweep_zero - pair.current(sweep_zero) / k_fine)
    return replace(pair, k_fine=k_fine, fine_zero=own_zero, fine_delay=delay, fine_source=source, fine_sink=sink)


# output-stage timing from the fast ramp

FIT_STEP = 1e-12
FIT_BEFORE = 1e-9
FIT_AFTER = 2e-9
DELAY_SPAN = 800e-12
LAG_SPAN = 300e-12
COARSE = 20e-12
FINE = 5e-12
MISFIT_LIMIT = 0.1
PASSES = 3


def fit_timing(t, v, i, ringamp):
    """Timing of both halves of the output stage from a fast ramp with the output held.

    ringamp holds the static characteristic. Every crossing of the middle of the dead zone
    by the input opens a window from 1 ns before to 2 ns after it, and both directions must
    be there. Each half is fitted by least squares to the recorded current less the floor,
    with the other half's fitted current added back (three passes, the first against the
    record's own sign alone), on a grid of on-delays and off-delays up to 800 ps and lags up to
    300 ps, in 20 ps steps and then in 5 ps steps around the best point. A half whose rms
    misfit exceeds a tenth of the smaller peak current fails. Returns the timings (source,
    sink) and the rms misfit of the recorded current (A).
    """
    t, v, i = check_record(t, v, i)
    middle = (ringamp.low + ringamp.high) / 2
    above = v > middle
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if not (np.any(above[crossings + 1]) and np.any(~above[crossings + 1])):
        raise MeasurementError("the ramp does not cross the dead zone both ways")
    windows = []
    for j in crossings:
        instant = t[j] + (middle - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])
        if instant - FIT_BEFORE < t[0] or instant + FIT_AFTER > t[-1]:
            raise MeasurementError(f"the ramp record ends within the fit window at {instant * 1e9:.3f} ns")
        grid = np.arange(instant - FIT_BEFORE, instant + FIT_AFTER, FIT_STEP)
        windows.append((np.interp(grid, t, v), np.interp(grid, t, i) - ringamp.floor))

    delays = np.arange(0, DELAY_SPAN + COARSE / 2, COARSE)
    lags = np.arange(0, LAG_SPAN + COARSE / 2, COARSE)
    around = np.arange(-COARSE, COARSE + FINE / 2, FINE)
    near = lambda centre, span: np.unique(np.clip(centre + around, 0, span))
    # while one half turns off the other already turns on, so each half is refitted
    # against the record with the other half's fitted current added back
    names = ("source", "sink")
    signs = (1, -1)
    modelled = [[np.maximum(-sign * i_window, 0) for _, i_window in windows] for sign in (-1, 1)]
    found = [None, None]
    misfits = [None, None]
    for sweep in range(PASSES):
        for k, (curve, rising, _) in enumerate(ringamp.halves()):
            records = [(v_window, signs[k] * i_window + other)
                       for (v_window, i_window), other in zip(windows, modelled[1 - k])]
            if found[k] is None:
                (on, off, lag), _ = _search(records, curve, rising, delays, delays, lags)
            else:
                on, off, lag = found[k].on, found[k].off, found[k].lag
            best, misfits[k] = _search(records, curve, rising, near(on, DELAY_SPAN), near(off, DELAY_SPAN),
                                       near(lag, LAG_SPAN))
            found[k] = Timing(*(round(value, 15) for value in best))
            fitted = replace(ringamp, **{names[k]: found[k]})
            modelled[k] = [response(fitted, names[k], v_window, FIT_STEP) for v_window, _ in windows]

    # the last pass fits the sink against the record with the source taken out, so its misfit is the whole record's
    peak = min(max(np.max(sign * i_window) for _, i_window in windows) for sign in signs)
    if not misfits[1] <= MISFIT_LIMIT * peak:
        raise MeasurementError(f"the fit misses the recorded current by {misfits[1] * 1e6:.1f} uA rms against a "
                               f"peak of {peak * 1e6:.1f} uA: swapped sign or a record off the characteristic?")
    return found[0], found[1], misfits[1]


def _search(records, curve, rising, ons, offs, lags):
    """Best (on, off, lag) on a grid, and its rms misfit, by the same equations as `called`."""
    pairs = [(on, off) for on in ons for off in offs]
    shifts = [(int(round(max(pair) / FIT_STEP)), int(round(min(pair) / FIT_STEP))) for pair in pairs]
    keep = np.array([_keep(lag, FIT_STEP) for lag in lags])
    error = np.zeros((len(pairs), len(lags)))
    count = 0
    for v, measured in records:
        pad = max(early for early, _ in shifts)
        history = np.concatenate([np.full(pad, v[0]), v])
        extremes = {}
        calls = np.empty((len(pairs), len(v)))
        for row, ((on, off), (early, late)) in enumerate(zip(pairs, shifts)):
            width = early - late
            if width not in extremes:
                view = sliding_window_view(history, width + 1)
                extremes[width] = view.min(axis=1), view.max(axis=1)
            least = (on >= off) == rising
            seen = extremes[width][0 if least else 1][pad - early:pad - early + len(v)]
            calls[row] = curve(seen)
        state = np.repeat(calls[:, :1], len(lags), axis=1)
        for n in range(len(v)):
            state += (1 - keep) * (calls[:, n:n + 1] - state)
            error += (state - measured[n]) ** 2
        count += len(v)
    row, column = np.unravel_index(np.argmin(error), error.shape)
    return (float(pairs[row][0]), float(pairs[row][1]), float(lags[column])), float(np.sqrt(error[row, column] / count))
