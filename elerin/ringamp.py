from dataclasses import astuple, dataclass

import numpy as np

from elerin import MeasurementError, check_record, edges, pulses, value_at

SLOPE_BAND = (0.2, 0.8)
END_SPAN = 0.1
END_SLOPE_LIMIT = 0.25
RISE_TOLERANCE = 0.02
FINE_MISFIT = 0.1


@dataclass(frozen=True)
class Characteristic:
    """Piecewise-linear V-I fit; voltages at the input, current sourced into the output."""

    low: float
    high: float
    k_source: float
    k_sink: float
    i_source: float
    i_sink: float

    @property
    def width(self):
        return self.high - self.low

    @property
    def k(self):
        return max(self.k_source, self.k_sink)

    @property
    def i_ramp(self):
        return min(self.i_source, self.i_sink)


@dataclass(frozen=True)
class Phase:
    start: float
    end: float
    pp: float
    residue: float
    kick: float


def characteristic(sweeps, threshold=1e-6):
    """Fit the output current against the input voltage over one or more slow sweeps.

    Each sweep is a pair (v, i) that runs one way in v, either way. The current must fall
    as v rises, since an inverting amplifier sources at low input. The dead-zone edges are
    where the current crosses +threshold and -threshold, and each slope is fitted between
    20% and 80% of its peak. Sweeps are fitted one by one and their parameters averaged,
    so that an up and a down sweep cancel the lag of a finite ramp rate.
    """
    if not threshold > 0:
        raise MeasurementError(f"threshold must be positive, got {threshold}")
    try:
        fits = [_fit(*_sweep(sweep), threshold) for sweep in sweeps]
    except TypeError:
        raise MeasurementError("sweeps must be a list of (v, i) pairs") from None
    if not fits:
        raise MeasurementError("no sweep given")
    return Characteristic(*map(float, np.mean([astuple(fit) for fit in fits], axis=0)))


def _fit(v, i, threshold):
    # shape
    i_source, i_sink = i.max(), -i.min()
    if i_source < threshold or i_sink < threshold:
        raise MeasurementError(
            f"current stays within {i.min() * 1e6:.3g} to {i.max() * 1e6:.3g} uA, "
            f"one side never passes {threshold * 1e6:g} uA: flat curve or sweep too narrow"
        )
    if i[-1] > i[0]:
        raise MeasurementError("current rises with the input voltage: swapped sign?")
    rise = np.max(i - np.minimum.accumulate(i))
    if rise > max(threshold, RISE_TOLERANCE * max(i_source, i_sink)):
        raise MeasurementError(f"curve is not monotonic, it rises by {rise * 1e6:.3g} uA")

    # dead-zone edges
    j = np.flatnonzero(i >= threshold)[-1]
    m = np.flatnonzero(i <= -threshold)[0]
    if j + 1 >= len(i) or m < 1:
        raise MeasurementError("sweep ends inside the dead zone")
    low = np.interp(threshold, [i[j + 1], i[j]], [v[j + 1], v[j]])
    high = np.interp(-threshold, [i[m], i[m - 1]], [v[m], v[m - 1]])
    if not high > low:
        raise MeasurementError("no dead zone between the sourcing and sinking edges")

    k_source = _slope(v, i, (v < low) & (i > 0), i_source, "sourcing")
    k_sink = _slope(v, -i, (v > high) & (i < 0), i_sink, "sinking")
    _plateau(v[v < low], i[v < low], k_source, "sourcing", first=True)
    _plateau(v[v > high], i[v > high], k_sink, "sinking", first=False)
    return Characteristic(low, high, k_source, k_sink, i_source, i_sink)


def _sweep(sweep):
    try:
        v, i = sweep
        v = np.asarray(v, dtype=float)
        i = np.asarray(i, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"sweep is not a pair of numeric arrays: {error}") from None
    if v.ndim == 1 and len(v) > 1 and v[-1] < v[0]:
        v, i = v[::-1], i[::-1]
    try:
        return check_record(v, i)
    except MeasurementError as error:
        raise MeasurementError(f"sweep: {error} (voltage must run one way)") from None


def _slope(v, i, side, peak, name):
    low, high = SLOPE_BAND
    band = side & (i >= low * peak) & (i <= high * peak)
    if np.count_nonzero(band) < 3:
        raise MeasurementError(f"fewer than three points on the {name} slope")
    return abs(np.polyfit(v[band], i[band], 1)[0])


def _plateau(v, i, k, name, first):
    """The sweep must reach the slewing current, so the outer tenth of each side is flat."""
    span = END_SPAN * (v[-1] - v[0])
    outer = v <= v[0] + span if first else v >= v[-1] - span
    if np.count_nonzero(outer) < 3:
        raise MeasurementError(f"too few points at the {name} end of the sweep")
    slope = abs(np.polyfit(v[outer], i[outer], 1)[0])
    if slope > END_SLOPE_LIMIT * k:
        raise MeasurementError(
            f"{name} current is still rising at the end of the sweep "
            f"({slope * 1e3:.3g} mS against a slope of {k * 1e3:.3g} mS): widen the sweep"
        )


def fine_slope(sweeps, span=1e-3):
    """Small-signal slope of the output current about its zero inside the dead zone.

    Each sweep is a pair (v, i) running one way in v. The zero is where the current
    changes sign; the slope is fitted over `span` on either side of it, and the sweeps'
    slopes and zeros are averaged. The current must fall as v rises.
    """
    if not span > 0:
        raise MeasurementError(f"span must be positive, got {span}")
    slopes, zeros = [], []
    try:
        pairs = [_sweep(sweep) for sweep in sweeps]
    except TypeError:
        raise MeasurementError("sweeps must be a list of (v, i) pairs") from None
    if not pairs:
        raise MeasurementError("no sweep given")
    for v, i in pairs:
        below = np.flatnonzero((i[:-1] > 0) & (i[1:] <= 0))
        if len(below) != 1:
            raise MeasurementError(f"current changes sign {len(below)} times, expected once: swapped sign?")
        j = below[0]
        zero = np.interp(0.0, [i[j + 1], i[j]], [v[j + 1], v[j]])
        band = np.abs(v - zero) <= span
        if np.count_nonzero(band) < 5:
            raise MeasurementError("fewer than five points about the zero of the current")
        slope, offset = np.polyfit(v[band], i[band], 1)
        misfit = np.max(np.abs(i[band] - (slope * v[band] + offset)))
        if misfit > FINE_MISFIT * np.ptp(i[band]):
            raise MeasurementError(f"current is not linear about its zero (misfit {misfit * 1e9:.3g} nA): "
                                   "no fine path, or a dead-zone edge inside the span")
        if not slope < 0:
            raise MeasurementError("current rises with the input voltage about its zero: swapped sign?")
        slopes.append(-slope)
        zeros.append(zero)
    return float(np.mean(slopes)), float(np.mean(zeros))


@dataclass(frozen=True)
class EdgePass:
    side: str
    sign: int
    j: int
    k: int
    t_edge: float
    t_half: float


def edge_passes(t, v, i, fit):
    """Each crossing of a dead-zone edge by the input, with the instant the output current
    then passes half of I_ramp. The sink edge comes first. j is the sample before the
    crossing and k the first at or past half of I_ramp."""
    half = 0.5 * fit.i_ramp
    for side, edge, sign in (("sink", fit.high, 1), ("source", fit.low, -1)):
        outside = sign * (v - edge) > 0
        drive = -sign * i
        for j in np.flatnonzero(~outside[:-1] & outside[1:]):
            t_edge = t[j] + (edge - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])
            if drive[j] >= half:
                raise MeasurementError(
                    f"{side} current is past half of I_ramp before the edge at "
                    f"{t_edge * 1e9:.3f} ns"
                )
            back = np.flatnonzero(~outside[j + 1:])
            stop = j + 1 + back[0] if len(back) else len(t)
            driven = np.flatnonzero(drive[j:stop] >= half)
            if not len(driven):
                raise MeasurementError(
                    f"{side} current never reaches half of I_ramp while the input stays "
                    f"beyond the edge crossed at {t_edge * 1e9:.3f} ns"
                )
            k = j + driven[0]
            t_half = t[k - 1] + (half - drive[k - 1]) * (t[k] - t[k - 1]) / (drive[k] - drive[k - 1])
            yield EdgePass(side, sign, int(j), int(k), float(t_edge), float(t_half))


def loop_delay(t, v, i, fit):
    """Delays from a dead-zone edge crossing to the current passing half of I_ramp.

    The record holds a fast ramp of the input through the dead zone. A rising input that
    crosses the high edge must make the amplifier sink, a falling one that crosses the low
    edge must make it source. Returns the delays (source, sink), each the largest over its
    crossings.
    """
    t, v, i = check_record(t, v, i)
    delays = {"source": [], "sink": []}
    for edge_pass in edge_passes(t, v, i, fit):
        delays[edge_pass.side].append(edge_pass.t_half - edge_pass.t_edge)
    for name, found in delays.items():
        if not found:
            raise MeasurementError(f"the input never crosses the {name} edge of the dead zone")
    return float(max(delays["source"])), float(max(delays["sink"]))


def trajectories(t, out, vg, active, *, vdd, window=10e-9, guard=50e-12, kick_time=3e-9):
    """Output ringing and input residue of every complete active phase in the record.

    pp is the output peak-to-peak over the last `window` of the phase. residue is the input
    at the end of the phase against its auto-zero level at the end of the reset before it,
    and kick the largest departure from that level in the first `kick_time`.
    """
    t, out, vg, active = check_record(t, out, vg, active)
    starts, ends = pulses(*edges(t, active, vdd))
    keep = starts - guard >= t[0]
    starts, ends = starts[keep], ends[keep]
    if not len(starts):
        raise MeasurementError("no complete active phase after a reset in the record")

    phases = []
    for start, end in zip(starts, ends):
        if end - start < window + kick_time:
            raise MeasurementError(
                f"active phase at {start * 1e9:.2f} ns lasts {(end - start) * 1e9:.2f} ns, "
                f"shorter than the {window * 1e9:g} ns window"
            )
        level, last = value_at(t, vg, [start - guard, end - guard])

        late = (t > end - window) & (t < end - guard)
        bounds = value_at(t, out, [end - window, end - guard])
        swing = np.concatenate([bounds, out[late]])

        early = (t > start) & (t < start + kick_time)
        departures = np.concatenate([value_at(t, vg, [start + kick_time]), vg[early]]) - level
        kick = departures[np.argmax(np.abs(departures))]

        phases.append(Phase(float(start), float(end), float(np.ptp(swing)),
                            float(last - level), float(kick)))
    return phases
