import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from elerin import MeasurementError
from elerin.model import Integrator
from elerin.noise import read_subckt, spice_number
from elerin.rawfile import read
from elerin.residue import crossings, delay_ratios, level_at, locks, slowest, spread, worst
from elerin.ringamp import characteristic, fine_slope, loop_delay, trajectories

# V-I sweep and fast ramps, output held
RESET = 5e-9
SWEEP = 80e-3
SWEEP_TIME = 300e-9
SWEEP_START = RESET + 7e-9
RAMP = 120e-3
THRESHOLD = 1e-6

# bench clock, 50% instants of the ideal sources ahead of the phase drivers
EDGE = 50e-12
NONOVERLAP = 0.25e-9
EARLY = 0.2e-9
SETTLE = (5e-9, 20e-9)
CLOCK = (5e-9, 5e-9)
MAX_STEP = 50e-12

# kicks at the virtual ground
STEPS = [("p10", 10e-3), ("m10", -10e-3), ("p30", 30e-3), ("m30", -30e-3),
         ("p100", 100e-3), ("m100", -100e-3), ("pfs", 1.0), ("mfs", -1.0)]
FULL_SCALE = ("pfs", "mfs")
FINE_STEP = 0.2e-3
FINE_COUNT = 10
INPUT_SWING = 0.25
OUTPUT_SWING = 0.3
SAMPLER = 0.4e-12

SHARED = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb", "vcm", "vcmx", "vbp", "vbn", "vdd")
PHASES = SHARED[:8]
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIGNAL = {"elerin_tgate": (0, 1), "sg13_lv_nmos": (0, 2), "sg13_lv_pmos": (0, 2), "cap_cmim": (0, 1), "c": (0, 1)}
GATES = {"elerin_tgate": (2, 3), "sg13_lv_nmos": (1,), "sg13_lv_pmos": (1,), "cap_cmim": (), "c": ()}
RINGAMP = "elerin_ringamp"
FINE = "xf"
FINE_SPAN = 0.5e-3


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    name: str
    subckt: str
    reset: str
    active: str
    sample: str
    ports: dict
    swings: dict


# the other side is at rest, its output at vcm and its virtual ground held at the level of a
# second bias, which also stands for the held virtual grounds of the next stages
INT1 = Stage("int1", "elerin_int1", "p1", "p2", "p2e",
             {"inp": "in", "fbp": "fb", "outp": "out", "vgp": "vg", "outn": "vcm", "vgn": "vcmxq",
              "test_en": "0", "tinj": "0", "tpol": "0", "vss": "0"},
             {"in": INPUT_SWING, "fb": OUTPUT_SWING})
INT2 = Stage("int2", "elerin_int2", "p2", "p1", "p1e",
             {"inp": "in", "outp": "out", "vgp": "vg", "outn": "vcm", "vgn": "vcmxq", "vss": "0"},
             {"in": OUTPUT_SWING})


@dataclass(frozen=True)
class Part:
    name: str
    model: str
    nodes: tuple
    params: dict

    def line(self):
        if self.model == "c":
            return f"{self.name} {' '.join(self.nodes)} {self.params['value']}"
        values = (f"{key}={value}" for key, value in self.params.items() if key != "value")
        return " ".join([self.name, *self.nodes, self.model, *values])

    def size(self):
        return spice_number(self.params["w"]), spice_number(self.params["l"])


@dataclass(frozen=True)
class Loading(Integrator):
    inputs: dict


# netlist to fixture

def reach(subckt, start):
    """Elements joined to the start nets through capacitors and switch channels, up to the
    ports and the ring amplifier inputs."""
    ports = set(subckt.ports) | {element.nodes[0] for element in subckt.elements if element.model == RINGAMP}
    ports -= set(start)
    nets, found = set(start), []
    grew = True
    while grew:
        grew = False
        for element in subckt.elements:
            if element in found or element.model == RINGAMP:
                continue
            if element.model not in SIGNAL:
                raise MeasurementError(f"{subckt.name}: {element.name} is a {element.model}, unknown to the fixture")
            signal = {element.nodes[k] for k in SIGNAL[element.model]}
            if nets & signal:
                found.append(element)
                nets |= signal - ports
                grew = True
    return found


def drivers(subckt, elements):
    """Logic inside the subcircuit that drives the inner gate nets of the given switches."""
    ports = set(subckt.ports)
    needed = {element.nodes[k] for element in elements for k in GATES[element.model]} - ports
    done, logic = set(), []
    while needed - done:
        net = sorted(needed - done)[0]
        done.add(net)
        driven = [element for element in subckt.elements
                  if element.model in MOS and net in (element.nodes[0], element.nodes[2])
                  and element not in elements]
        if not driven:
            raise MeasurementError(f"{subckt.name}: nothing drives gate net {net}")
        for element in driven:
            if element not in logic:
                logic.append(element)
                needed |= set(element.nodes[:3]) - ports
    return logic


def place(elements, subckt, ports, prefix):
    parts = []
    for element in elements:
        nodes = []
        for net in element.nodes:
            if net in ports:
                nodes.append(ports[net])
            elif net in subckt.ports and net in SHARED:
                nodes.append(net)
            elif net in subckt.ports:
                raise MeasurementError(f"{subckt.name}: the fixture has no net for port {net}")
            else:
                nodes.append(prefix + net)
        name = element.name[0] + prefix + element.name[1:]
        parts.append(Part(name, element.model, tuple(nodes), dict(element.params)))
    return parts


def ringamp_of(subckt, vg, ports):
    found = [element for element in subckt.elements if element.model == RINGAMP and element.nodes[0] == vg]
    if len(found) != 1:
        raise MeasurementError(f"{subckt.name}: {len(found)} ring amplifiers on {vg}")
    part = place(found, subckt, ports, "")[0]
    return Part("x1", RINGAMP, part.nodes, part.params)


def half(stage, netlist):
    """One side of an integrator with its ring amplifier first, and the logic that gates it."""
    subckt = read_subckt(stage.subckt, ROOT / f"spice/{stage.subckt}.spice")
    vg, out = "vgp", "outp"
    side = reach(subckt, {vg, out})
    if not any(element.model == "cap_cmim" and set(element.nodes) == {vg, out} for element in side):
        raise MeasurementError(f"{stage.subckt}: no integrating capacitor between {vg} and {out}")
    if not any(element.model in MOS and vg in (element.nodes[0], element.nodes[2]) for element in side):
        raise MeasurementError(f"{stage.subckt}: no reset switch on {vg}")
    ringamp = ringamp_of(subckt, vg, stage.ports)
    return [ringamp, *place(side + drivers(subckt, side), subckt, stage.ports, "a")]


def sampling_branch():
    """The second integrator's input switch, C12 and reset, loading the first integrator."""
    subckt = read_subckt("elerin_int2", ROOT / "spice/elerin_int2.spice")
    branch = reach(subckt, {"inp"})
    reset = [element for element in subckt.elements
             if element.model in MOS and "vgp" in (element.nodes[0], element.nodes[2])]
    if len(reset) != 1:
        raise MeasurementError(f"elerin_int2: {len(reset)} reset switches on vgp")
    return place(branch + reset, subckt, {"inp": "out", "vgp": "vg2", "vcmx": "vcmxq", "vss": "0"}, "b")


def sampler(side):
    """A 0.4 pF bottom-plate sampler on the second integrator's output, switched as the first
    integrator's input branch, sampling in phase 1."""
    subckt = read_subckt("elerin_int1", ROOT / "spice/elerin_int1.spice")
    switch = [element for element in subckt.elements
              if element.model == "elerin_tgate" and "inp" in element.nodes[:2]]
    reset = [element for element in subckt.elements
             if element.model in MOS and "vgp" in (element.nodes[0], element.nodes[2])]
    if len(switch) != 1 or len(reset) != 1:
        raise MeasurementError("elerin_int1: no single input switch and reset on the p side")
    bottom = (set(switch[0].nodes[:2]) - {"inp"}).pop()
    common = [element for element in subckt.elements
              if element.model == "elerin_tgate" and set(element.nodes[:2]) == {"vcm", bottom}
              and element.nodes[2] == "p2"]
    if len(common) != 1:
        raise MeasurementError(f"elerin_int1: no single phase-2 switch from vcm to {bottom}")
    size = f"{side * 1e6:.3f}u"
    return [
        Part("xsamplein", "elerin_tgate", ("out", "sb", "p1", "p1b", "vdd", "0"), switch[0].params),
        Part("xsamplecm", "elerin_tgate", ("vcm", "sb", "p2", "p2b", "vdd", "0"), common[0].params),
        Part("xsamplec", "cap_cmim", ("st", "sb"), {"w": size, "l": size}),
        Part("xsamplerst", reset[0].model, ("st", "p1e", "vcmxq", "0"), reset[0].params),
    ]


def loading(parts, capacitance, active):
    """Capacitance on the virtual ground, across it to the output, and on the output alone,
    as the ring amplifier sees them in its active phase."""
    group = {"out"}
    grew = True
    while grew:
        grew = False
        for part in parts:
            if part.model == "elerin_tgate" and part.nodes[2] == active:
                a, b = part.nodes[:2]
                if (a in group) != (b in group):
                    group |= {a, b}
                    grew = True
    quiet = group & {"vg", "vcm", "vcmx", "vcmxq", "vdd", "0", "in", "fb"}
    if quiet:
        raise MeasurementError(f"the output is switched onto {sorted(quiet)} in its active phase")

    vg = feedback = load = 0.0
    inputs = {}
    for part in parts:
        if part.model not in ("cap_cmim", "c"):
            continue
        farads = capacitance(part)
        plates = set(part.nodes)
        if "vg" in plates:
            other = (plates - {"vg"}).pop()
            if other in group:
                feedback += farads
            else:
                vg += farads
                for net in ("in", "fb"):
                    if any(switch.model == "elerin_tgate" and set(switch.nodes[:2]) == {net, other}
                           for switch in parts):
                        inputs[net] = inputs.get(net, 0.0) + farads
        elif plates & group:
            load += farads
    if not (vg > 0 and feedback > 0 and load > 0 and inputs):
        raise MeasurementError(
            f"fixture capacitance incomplete: vg {vg:.3g}, feedback {feedback:.3g}, load {load:.3g} F, "
            f"inputs {sorted(inputs)}"
        )
    return Loading(vg, feedback, load, inputs)


# simulation

def deck(title, body, saves, tran, raw, netlist=None):
    lines = [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {netlist or os.environ['SIGNOFF_NETLIST']}",
        "vdd vdd 0 {vdd}",
        *body,
        ".control",
        "set num_threads=1",
        *(["save " + " ".join(saves)] if saves else []),
        tran,
        *([f"write {raw}"] if raw else []),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.cpu = 0.0

    def run(self, name, text):
        """Run one deck and return its log. ngspice can exit 0 after an error."""
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        path.write_text(text)
        (self.folder / f"{name}.raw").unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with log.open("w") as stream:
            run = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=stream,
                                 stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        text = log.read_text(errors="replace")
        for line in text.splitlines():
            lower = line.lower()
            if lower.startswith("error") or "aborted" in lower or "too small" in lower:
                raise SimulationError(f"{name}: {line.strip()}")
        if run.returncode:
            raise SimulationError(f"{name}: ngspice exited with {run.returncode}, see {log}")
        return text

    def wave(self, name, text, saves, stop):
        self.run(name, text)
        wave = read(self.folder / f"{name}.raw")
        missing = [vector for vector in saves if vector not in wave]
        if missing:
            raise SimulationError(f"{name}.raw lacks {missing}")
        if wave["time"][-1] < stop * (1 - 1e-6):
            raise SimulationError(f"{name}: record ends at {wave['time'][-1] * 1e9:.3f} ns")
        return wave


def measure_capacitors(runner, sizes):
    """Capacitance of each cap_cmim size at the corner, from the kit's own model at 1 MHz."""
    sizes = sorted(sizes)
    body = []
    for n, (w, l) in enumerate(sizes):
        body += [f"vq{n} q{n} 0 dc 0 ac 1", f"xq{n} q{n} 0 cap_cmim w={w * 1e6:.4f}u l={l * 1e6:.4f}u"]
    lines = ["ac lin 1 1meg 1meg"]
    for n in range(len(sizes)):
        lines += [f"let cap{n} = abs(imag(i(vq{n}))) / (2 * pi * 1e6)", f'echo "cap{n} = $&cap{n}"']
    log = runner.run("caps", deck("cap_cmim values at the corner", body, [], "\n".join(lines), None))

    found = {}
    for line in log.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.startswith("cap") and name[3:].isdigit():
            found[int(name[3:])] = spice_number(value)
    result = {}
    for n, size in enumerate(sizes):
        if n not in found or not 0 < found[n] < 100e-12:
            raise MeasurementError(f"no plausible capacitance for cap_cmim {size}, see caps.log")
        result[size] = found[n]
    return result


def sampler_side(values):
    """Side of a square cap_cmim of SAMPLER farads, from an area and perimeter fit."""
    sizes = np.array(list(values))
    farads = np.array(list(values.values()))
    basis = np.column_stack([sizes[:, 0] * sizes[:, 1], 2 * (sizes[:, 0] + sizes[:, 1])])
    (area, edge), *_ = np.linalg.lstsq(basis, farads, rcond=None)
    if np.max(np.abs(basis @ [area, edge] - farads) / farads) > 0.01:
        raise MeasurementError("cap_cmim values do not follow area and perimeter")
    return (-4 * edge + np.sqrt(16 * edge**2 + 4 * area * SAMPLER)) / (2 * area)


# V-I characteristic and loop delay

def stage_one_output(netlist):
    ringamp = read_subckt(RINGAMP, netlist)
    coupled = [element for element in ringamp.elements if element.model == "cap_cmim" and "vg" in element.nodes]
    gates = {(set(element.nodes) - {"vg"}).pop() for element in coupled}
    if len(gates) != 1:
        raise MeasurementError(f"{RINGAMP}: capacitors on vg reach {sorted(gates)}, expected the coupling alone")
    gate = gates.pop()
    outputs = {element.nodes[0] for element in ringamp.elements if element.model in MOS and element.nodes[1] == gate}
    if len(outputs) != 1:
        raise MeasurementError(f"{RINGAMP}: stage one on {gate} drives {sorted(outputs)}")
    return outputs.pop()


def pair_netlist(folder, netlist):
    """The netlist with the ring amplifier's fine path left out, so that a sweep sees the
    dead-zone pair alone. The fine path's elements are named xf."""
    kept, dropped, inside, skipping = [], 0, False, False
    for line in Path(netlist).read_text().splitlines():
        tokens = line.split()
        lower = tokens[0].lower() if tokens else ""
        if lower == ".subckt" and len(tokens) > 1 and tokens[1].lower() == RINGAMP:
            inside = True
        elif lower == ".ends":
            inside = False
        if inside and lower.startswith("+") and skipping:
            continue
        skipping = inside and lower.startswith(FINE)
        if skipping:
            dropped += 1
            continue
        kept.append(line)
    if not dropped:
        raise MeasurementError(f"{RINGAMP}: no fine-path element (named {FINE}...) in {netlist}")
    path = Path(folder) / "pair.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e9:.4f}n {v:.6g}" for t, v in points) + ")"


def vi_fixture(ramp):
    # the ring amplifier goes first in every deck, so it draws the same mismatch
    return [
        "x1 vg out rst rstb vbp vbn vdd 0 elerin_ringamp",
        "xb vcm vcmx vbp vbn vdd 0 elerin_bias",
        f"vrst rst 0 pwl(0 {{vdd}} {RESET * 1e9:g}n {{vdd}} {(RESET + EDGE) * 1e9:g}n 0)",
        f"vrstb rstb 0 pwl(0 0 {RESET * 1e9:g}n 0 {(RESET + EDGE) * 1e9:g}n {{vdd}})",
        f"vramp ramp 0 {pwl(ramp)}",
        "cc ramp vg 10p",
        "vout out 0 {vdd/2}",
    ]


def vi_sweeps(runner, name, a1, netlist):
    """The two slow V-I sweeps with the output held, and the stage-one output along them."""
    middle = SWEEP_START + SWEEP_TIME
    stop = middle + SWEEP_TIME
    ramp = [(0, 0), (RESET + 1e-9, 0), (RESET + 3e-9, -SWEEP), (SWEEP_START, -SWEEP),
            (middle, SWEEP), (stop, -SWEEP)]
    saves = ["v(vg)", "i(vout)", f"v(x1.{a1})"]
    wave = runner.wave(name, deck("ring amplifier, V-I sweep with the output held", vi_fixture(ramp),
                                  saves, f"tran 50p {stop * 1e9:.6f}n", f"{name}.raw", netlist), saves, stop)

    t, vg, current, stage = wave["time"], wave["v(vg)"], wave["i(vout)"], wave[f"v(x1.{a1})"]
    level = np.interp(RESET - EDGE, t, vg)
    spans = [(t >= SWEEP_START) & (t <= middle), (t >= middle) & (t <= stop)]
    # i(vout) flows into the held node's source, so it is the current the amplifier sources
    return [(vg[s] - level, current[s]) for s in spans], [stage[s] for s in spans]


def static_sweeps(runner, a1, pair):
    """V-I fit of the dead-zone pair, stage-one output at both edges, and the two sweeps."""
    sweeps, stages = vi_sweeps(runner, "vi", a1, pair)
    fit = characteristic(sweeps, THRESHOLD)
    a1_low = np.mean([level_at(v, stage, fit.low) for (v, _), stage in zip(sweeps, stages)])
    a1_high = np.mean([level_at(v, stage, fit.high) for (v, _), stage in zip(sweeps, stages)])
    return fit, a1_low, a1_high, sweeps


def fine_path(runner, a1, netlist):
    """Slope k_f and zero of the whole amplifier's current inside the dead zone, where the
    fine path alone conducts."""
    sweeps, _ = vi_sweeps(runner, "vi_fine", a1, netlist)
    return fine_slope(sweeps, FINE_SPAN)


def fast_ramps(runner, a1, rates, pair):
    """One up and down ramp through the dead zone at each rate; returns a record per rate."""
    hold = 8e-9
    time = RESET + 8e-9
    ramp = [(0, 0), (RESET + 1e-9, 0), (RESET + 3e-9, -RAMP), (time, -RAMP)]
    spans = []
    for rate in rates:
        travel = 2 * RAMP / rate
        begin = time
        ramp += [(time + travel, RAMP), (time + travel + hold, RAMP),
                 (time + 2 * travel + hold, -RAMP), (time + 2 * travel + 2 * hold, -RAMP)]
        time += 2 * travel + 2 * hold
        spans.append((begin - 1e-9, time))
    saves = ["v(vg)", "i(vout)", f"v(x1.{a1})"]
    wave = runner.wave("td", deck("ring amplifier, fast ramps through the dead zone with the output held",
                                  vi_fixture(ramp), saves, f"tran 2p {time * 1e9:.6f}n", "td.raw", pair), saves, time)

    t, vg = wave["time"], wave["v(vg)"]
    level = np.interp(RESET - EDGE, t, vg)
    records = []
    for begin, end in spans:
        span = (t >= begin) & (t <= end)
        records.append((t[span], vg[span] - level, wave[f"v(x1.{a1})"][span], wave["i(vout)"][span]))
    return records


# integrator fixtures

def schedule(stage, cycles):
    """High intervals of every phase net for cycles of (reset, active) durations."""
    high = {name: [] for name in PHASES}
    time = 0.0
    for durations in cycles:
        for phase, duration in zip((stage.reset, stage.active), durations):
            end = time + duration - NONOVERLAP
            high[phase].append((time, end))
            high[phase + "e"].append((time, end - EARLY))
            time += duration
    for phase in ("p1", "p2", "p1e", "p2e"):
        high[phase + "b"] = high[phase]
    return high, time


def drive(net, intervals, stop, vdd):
    """An inverter from the bench clock; its source is the complement of the phase."""
    inverted = not net.endswith("b")
    level = lambda on: 0.0 if on == inverted else vdd
    on = bool(intervals) and intervals[0][0] <= 0
    points = [(0.0, level(on))]
    for rise, fall in intervals:
        for instant, state in ((rise, True), (fall, False)):
            if instant <= 0:
                continue
            points += [(instant - EDGE / 2, level(not state)), (instant + EDGE / 2, level(state))]
    points.append((stop, points[-1][1]))
    area = lambda w: f"as={w * 0.34:.3f}p ad={w * 0.34:.3f}p ps={2 * (w + 0.34):.2f}u pd={2 * (w + 0.34):.2f}u"
    return [
        f"vd{net} d{net} 0 {pwl(points)}",
        f"xdn{net} {net} d{net} 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 {area(8)}",
        f"xdp{net} {net} d{net} vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 {area(16)}",
    ]


def full_scale(stage, loading):
    return sum(c * stage.swings[net] for net, c in loading.inputs.items()) / loading.kick


def stage_deck(runner, name, stage, parts, loading, cycles, out, vdd):
    """Run the fixture through cycles of (name, kick, durations), the output starting at out."""
    charge = sum(loading.inputs.values())
    levels = []
    for _, kick, _ in cycles:
        offset = -kick * loading.kick / charge
        if abs(offset) > vdd / 2 - 0.05:
            raise MeasurementError(f"{stage.name}: a {kick * 1e3:.1f} mV kick needs the input {offset:+.3f} V off vcm")
        levels.append(vdd / 2 + offset)
    high, stop = schedule(stage, [durations for _, _, durations in cycles])

    # each input level is set in the active phase before the reset phase that samples it
    points = [(0.0, levels[0])]
    time = 0.0
    for n, (_, _, (reset, active)) in enumerate(cycles[:-1]):
        change = time + reset + active / 2
        points += [(change, levels[n]), (change + 0.5e-9, levels[n + 1])]
        time += reset + active
    points.append((stop, levels[-1]))

    # the two sides' bottom plates pump vcm in opposite directions, so the half fixture
    # takes it from a stiff source in place of the divider
    body = [part.line() for part in parts]
    body += ["xb vcmb vcmx vbp vbn vdd 0 elerin_bias", "xbq vcmq vcmxq vbpq vbnq vdd 0 elerin_bias",
             "vvcm vcm0 0 {vdd/2}", "rvcm vcm0 vcm 50"]
    for net in stage.swings:
        body += [f"v{net} {net}0 0 {pwl(points)}", f"r{net} {net}0 {net} 50"]
    used = {node for part in parts for node in part.nodes} & set(PHASES)
    for net in sorted(used):
        body += drive(net, high[net], stop, vdd)
    # the output floats in reset, so the operating point needs its level
    body.append(f".ic v(out)={out:.5f}")

    saves = ["v(vg)", "v(out)", f"v({stage.active})", f"v({stage.sample})", f"v({stage.reset}e)"]
    text = deck(f"ring amplifier in one side of {stage.subckt}, {name}", body, saves,
                f"tran 10p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p", f"{name}.raw")
    wave = runner.wave(name, text, saves, stop)
    return [wave[key] for key in ("time", "v(vg)", "v(out)", f"v({stage.active})", f"v({stage.sample})",
                                  f"v({stage.reset}e)")]


def sweep_locks(record, since, count, kick_time, vdd, name):
    t, vg, out, active, sample, reset = record
    late = t >= since
    found = locks(t[late], vg[late], active[late], sample[late], reset[late], vdd=vdd, kick_time=kick_time)
    if len(found) != count:
        raise MeasurementError(f"{name}: {len(found)} sampled phases, expected {count}")
    return found


def stage_runs(runner, stage, parts, loading, kick_time, vdd, sweep_kicks=True):
    """Steps with long active phases, then the kick sweep at the sampling clock.

    The swept kick is the input charge referred to the virtual ground. The departure that
    the ring amplifier answers also carries the charge that the output shares with the
    next stage at the start of the phase, so it is recorded beside it.
    """
    full = full_scale(stage, loading)
    steps = [(name, full * kick if name in FULL_SCALE else kick) for name, kick in STEPS]
    fine = [(f"fine_{'m' if sign < 0 else 'p'}{n}", sign * n * FINE_STEP)
            for n in range(FINE_COUNT, 0, -1) for sign in (-1, 1)]
    fine.append(("fine_0", 0.0))

    cycles = [("warm", 0.0, SETTLE)] + [(name, kick, SETTLE) for name, kick in steps]
    if sweep_kicks:
        cycles += [(name, kick, CLOCK) for name, kick in fine + steps]
    else:
        cycles.append(("rest", 0.0, CLOCK))
    record = stage_deck(runner, stage.name, stage, parts, loading, cycles, vdd / 2, vdd)
    t, vg, out, _, sample = record[:5]
    split = sum(sum(durations) for _, _, durations in cycles[:1 + len(STEPS)])
    early = t <= split
    # the window closes as the next stage samples, since its reset switch kicks the output
    phases = trajectories(t[early], out[early], vg[early], sample[early], vdd=vdd)
    if len(phases) != 1 + len(STEPS):
        raise MeasurementError(f"{stage.name}: {len(phases)} long active phases, expected {1 + len(STEPS)}")
    if not sweep_kicks:
        return dict(zip([name for name, _ in steps], phases[1:])), [], full
    found = sweep_locks(record, split - 1e-9, len(fine) + len(steps), kick_time, vdd, stage.name)
    sweep = [(name, kick, lock) for (name, kick, _), lock in zip(cycles[1 + len(STEPS):], found)]

    with (runner.folder / f"{stage.name}_residue.csv").open("w") as table:
        table.write("name,input_kick_mv,departure_mv,residue_mv,out_v\n")
        for name, kick, lock in sweep:
            level = np.interp(lock.sample, t, out)
            table.write(f"{name},{kick * 1e3:.4f},{lock.kick * 1e3:.4f},{lock.residue * 1e3:.4f},{level:.5f}\n")
    return dict(zip([name for name, _ in steps], phases[1:])), sweep, full


def corner_loads(runner, netlist):
    """Each integrator's half fixture and its loading, with capacitance at the corner."""
    int1 = half(INT1, netlist) + sampling_branch()
    int2 = half(INT2, netlist)
    sizes = {part.size() for part in int1 + int2 if part.model == "cap_cmim"}
    values = measure_capacitors(runner, sizes | {(10e-6, 10e-6), (30e-6, 30e-6)})
    int2 += sampler(sampler_side(values))

    def capacitance(part):
        if part.model == "c":
            return spice_number(part.params["value"])
        if part.name == "xsamplec":
            return SAMPLER
        return values[part.size()]

    fixtures = {INT1.name: int1, INT2.name: int2}
    loads = {stage.name: loading(fixtures[stage.name], capacitance, stage.active) for stage in (INT1, INT2)}
    return fixtures, loads


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        runner = Runner(folder)
        fixtures, loads = corner_loads(runner, netlist)

        # V-I fit and loop delay of the pair, then the fine path's slope
        a1 = stage_one_output(netlist)
        pair = pair_netlist(folder, netlist)
        fit, a1_low, a1_high, _ = static_sweeps(runner, a1, pair)
        k_fine, zero_fine = fine_path(runner, a1, netlist)
        # fast ramps run at the rate a slewing integrator drives its virtual ground
        rates = [load.beta * load.psi * fit.i_ramp / load.load for load in loads.values()]
        records = fast_ramps(runner, a1, rates, pair)
        delays = {name: loop_delay(t, v, i, fit) for name, (t, v, _, i) in zip(loads, records)}
        passes = {name: crossings(t, v, stage, i, fit, a1_low, a1_high)
                  for name, (t, v, stage, i) in zip(loads, records)}

        # trajectories and residues; a mismatch sample skips the kick sweep, because only
        # the lock rows run over mismatch
        sweep_kicks = not os.environ.get("SIGNOFF_SEED")
        runs = {stage.name: stage_runs(runner, stage, fixtures[stage.name], loads[stage.name],
                                       max(delays[stage.name]), vdd, sweep_kicks)
                for stage in (INT1, INT2)}
    except (KeyError, ValueError, OSError, SimulationError) as error:
        print(f"ringamp: {error}", file=sys.stderr)
        return 1

    try:
        figures = {
            "vdz_mv": fit.width * 1e3,
            "vdz_low_mv": fit.low * 1e3,
            "vdz_high_mv": fit.high * 1e3,
            "k_ms": fit.k * 1e3,
            "k_source_ms": fit.k_source * 1e3,
            "k_sink_ms": fit.k_sink * 1e3,
            "iramp_ua": fit.i_ramp * 1e6,
            "isource_ua": fit.i_source * 1e6,
            "isink_ua": fit.i_sink * 1e6,
            "k_fine_ms": k_fine * 1e3,
            "fine_zero_mv": zero_fine * 1e3,
        }
        product = {}
        linear, deadzone, pp, spreads = {}, {}, {}, {}
        worst_pass = None
        for (name, load), rate in zip(loads.items(), rates):
            td_source, td_sink = delays[name]
            td = max(td_source, td_sink)
            linear[name], deadzone[name] = delay_ratios(td, fit, load.load, load.psi)
            longest = slowest(passes[name])
            # the fine loop's delay is stage one's alone
            t_fine = longest.lag_one
            product[name] = load.psi * load.beta * k_fine * t_fine / load.load
            if abs(longest.total - td) > 1e-12:
                raise MeasurementError(f"{name}: stage lags add up to {longest.total * 1e12:.1f} ps, "
                                       f"not the loop delay of {td * 1e12:.1f} ps")
            worst_pass = slowest([longest] + ([worst_pass] if worst_pass else []))
            figures |= {
                f"td_{name}_ps": td * 1e12,
                f"td_source_{name}_ps": td_source * 1e12,
                f"td_sink_{name}_ps": td_sink * 1e12,
                f"ramp_rate_{name}_mv_ns": rate * 1e-6,
                f"cload_{name}_ff": load.load * 1e15,
                f"cfb_{name}_ff": load.feedback * 1e15,
                f"cvg_{name}_ff": load.vg * 1e15,
                f"psi_{name}": load.psi,
                f"beta_{name}": load.beta,
                f"delay_ratio_linear_{name}": linear[name],
                f"delay_ratio_deadzone_{name}": deadzone[name],
                f"delay_ratio_deadzone_larger_{name}": deadzone[name] * max(fit.i_source, fit.i_sink) / fit.i_ramp,
                f"t_fine_{name}_ps": t_fine * 1e12,
                f"fine_loop_product_{name}": product[name],
                f"fine_tau_{name}_ns": t_fine / product[name] * 1e9,
            }

            steps, sweep, full = runs[name]
            figures[f"kick_fs_{name}_mv"] = full * 1e3
            for step, phase in steps.items():
                figures[f"ring_pp_{name}_{step}_mv"] = phase.pp * 1e3
            pp[name] = max(phase.pp for phase in steps.values())
            figures[f"ring_pp_{name}_mv"] = pp[name] * 1e3
            if not sweep:
                continue
            residues = [lock.residue for _, _, lock in sweep]
            spreads[name] = spread(residues)
            low = min(sweep, key=lambda row: row[2].residue)
            high = max(sweep, key=lambda row: row[2].residue)
            figures |= {
                f"vg_residue_spread_{name}_mv": spreads[name] * 1e3,
                f"vg_residue_min_{name}_mv": low[2].residue * 1e3,
                f"vg_residue_min_kick_{name}_mv": low[1] * 1e3,
                f"vg_residue_max_{name}_mv": high[2].residue * 1e3,
                f"vg_residue_max_kick_{name}_mv": high[1] * 1e3,
            }
            for row in sweep:
                if row[0] in (f"fine_m{FINE_COUNT}", f"fine_p{FINE_COUNT}", "fine_0", *FULL_SCALE):
                    figures[f"vg_residue_{name}_{row[0]}_mv"] = row[2].residue * 1e3

        figures["td_ps"] = worst_pass.total * 1e12
        figures["td_stage1_ps"] = worst_pass.lag_one * 1e12
        figures["td_stage2_ps"] = worst_pass.lag_two * 1e12
        figures["delay_ratio_linear"] = worst(linear)[1]
        figures["delay_ratio_deadzone"] = worst(deadzone)[1]
        figures["fine_loop_product"] = worst(product)[1]
        figures["ring_pp_mv"] = worst(pp)[1] * 1e3
        if spreads:
            figures["vg_residue_spread_mv"] = worst(spreads)[1] * 1e3
        figures["ngspice_cpu_s"] = runner.cpu
    except (KeyError, ValueError) as error:
        print(f"ringamp: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
