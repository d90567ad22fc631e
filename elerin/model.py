import math
from dataclasses import dataclass

import numpy as np

from elerin import MeasurementError
from elerin.noise import BOLTZMANN, kelvin

SAMPLE_RATE = 100e6
TIME_STEP = 1e-12


@dataclass(frozen=True)
class Ringamp:
    """Ring amplifier as a delayed voltage-controlled current source.

    Voltages are at the input, from its auto-zero level, and the current is sourced into
    the output. Outside the dead zone (low to high) the current leaves edge_current with
    slope k_source or k_sink and clips at i_source or i_sink. Inside it the output pair is
    in weak inversion, so each side's current falls from edge_current by e every `tail`
    volts, and a constant `floor` flows as well.
    """

    low: float
    high: float
    k_source: float
    k_sink: float
    i_source: float
    i_sink: float
    delay: float
    edge_current: float = 0.0
    tail: float = 1e-3
    floor: float = 0.0

    def __post_init__(self):
        for name in ("k_source", "k_sink", "i_source", "i_sink", "tail"):
            if not getattr(self, name) > 0:
                raise MeasurementError(f"ring amplifier {name} must be positive, got {getattr(self, name)!r}")
        if not self.high >= self.low:
            raise MeasurementError(f"dead zone runs backwards: {self.low * 1e3:.3f} to {self.high * 1e3:.3f} mV")
        if not (self.delay >= 0 and self.edge_current >= 0):
            raise MeasurementError("loop delay and edge current must not be negative")

    @property
    def width(self):
        return self.high - self.low

    def current(self, v):
        v = np.asarray(v, dtype=float)
        below = self.low - v
        above = v - self.high
        source = np.where(below > 0, np.minimum(self.edge_current + self.k_source * below, self.i_source),
                          self.edge_current * np.exp(np.minimum(below, 0) / self.tail))
        sink = np.where(above > 0, np.minimum(self.edge_current + self.k_sink * above, self.i_sink),
                        self.edge_current * np.exp(np.minimum(above, 0) / self.tail))
        return source - sink + self.floor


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


def settle(integrator, ringamp, step, duration, time_step=TIME_STEP):
    """Active phase of one side for an ideal output step `step` (V, scalar or array).

    The input charge step*feedback reaches the virtual ground at t = 0 and the output
    follows it through the feedback capacitor. From then on the charge balance of the
    virtual ground holds vg - beta out constant, and the output moves as
    dout/dt = psi I(vg(t - T_d)) / C_load, the delay differential equation of the ring
    amplifier. The amplifier leaves reset at t = 0, so it drives no current before T_d.
    The output is returned from its level before the phase.
    """
    if not (duration > 0 and time_step > 0):
        raise MeasurementError("phase duration and time step must be positive")
    step = np.asarray(step, dtype=float)
    count = int(round(duration / time_step))
    lag = ringamp.delay / time_step
    whole = int(math.floor(lag))
    part = lag - whole
    rate = integrator.psi * time_step / integrator.load

    vg = np.empty((count + 1,) + step.shape)
    out = np.empty_like(vg)
    vg[0] = -step * integrator.feedback / integrator.kick
    out[0] = vg[0] * integrator.follow
    for n in range(count):
        if n < lag:
            drive = 0.0
        elif part:
            drive = rate * ringamp.current((1 - part) * vg[n - whole] + part * vg[n - whole - 1])
        else:
            drive = rate * ringamp.current(vg[n - whole])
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
