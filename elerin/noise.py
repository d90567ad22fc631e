import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from elerin import MeasurementError

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 100e6
BAND = 10e6
LOW_EDGE = 1e3

# the phase-2 sample of every switched capacitor, as a share of its phase-1 sample
PHASE2_SHARE = 1.0

# auto-zero to lock, the interval over which the auto-zero double-samples stage one
CDS_INTERVAL = 0.5 / SAMPLE_RATE

COUPLING = "xcc"

INT1_ROLES = {
    "p": {"sample": "xcsp", "feedback": "xcfbp", "test": "xctp", "leak": "xcap", "cross": "xcbp",
          "integrate": "xcip"},
    "n": {"sample": "xcsn", "feedback": "xcfbn", "test": "xctn", "leak": "xcan", "cross": "xcbn",
          "integrate": "xcin"},
}
INT2_ROLES = {
    "p": {"sample": "xc12p", "damp": "xcdp", "cross": "xcbp", "integrate": "xcip"},
    "n": {"sample": "xc12n", "damp": "xcdn", "cross": "xcbn", "integrate": "xcin"},
}

_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*")
_SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}


def spice_number(text):
    """Value of a SPICE number with its scale suffix (17.27u, 20f, 1.5e-15)."""
    match = _NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise MeasurementError(f"not a number: {text!r}")
    return float(match.group(1)) * _SCALE[match.group(2)]


def kelvin(temp):
    return temp + 273.15


# netlist

@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    params: dict


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    elements: tuple
    source: str


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def _element(line, source):
    tokens = line.replace(" =", "=").replace("= ", "=").split()
    positional = [token for token in tokens if "=" not in token]
    params = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise MeasurementError(f"{source}: parameter does not parse: {line!r}")
            params[key] = value
    name = positional[0]
    if name.startswith("c"):
        if len(positional) != 4:
            raise MeasurementError(f"{source}: capacitor line does not parse: {line!r}")
        return Element(name, tuple(positional[1:3]), "c", {"value": positional[3], **params})
    if len(positional) < 3:
        raise MeasurementError(f"{source}: element line does not parse: {line!r}")
    return Element(name, tuple(positional[1:-1]), positional[-1], params)


def read_subckt(name, *paths):
    """The first definition of subcircuit `name` in the given netlist files."""
    name = name.lower()
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError:
            continue
        lines = _logical_lines(text)
        for i, line in enumerate(lines):
            tokens = line.split()
            if tokens[0] != ".subckt" or len(tokens) < 2 or tokens[1] != name:
                continue
            ports = tuple(token for token in tokens[2:] if "=" not in token)
            elements = []
            for body in lines[i + 1:]:
                if body.split()[0] == ".ends":
                    return Subckt(name, ports, tuple(elements), str(path))
                if body.startswith("."):
                    continue
                elements.append(_element(body, path))
            raise MeasurementError(f"{path}: subcircuit {name} has no .ends")
    raise MeasurementError(f"no subcircuit {name} in {', '.join(map(str, paths))}")


# capacitors

@dataclass(frozen=True)
class CapModel:
    """cap_cmim density per um^2 and per um of perimeter, with the model's temperature terms."""
    area: float
    perimeter: float
    tc1: float = 0.0
    tc2: float = 0.0
    tnom: float = 27.0

    def capacitance(self, w_um, l_um, temp):
        dt = temp - self.tnom
        return (self.area * w_um * l_um + self.perimeter * 2 * (w_um + l_um)) * (
            1 + self.tc1 * dt + self.tc2 * dt * dt)


def _product(text):
    value = 1.0
    for factor in text.split("*"):
        value *= spice_number(factor)
    return value


def cap_model(header):
    """CapModel of the corner that a signoff header selects from the kit's cornerCAP.lib."""
    header = Path(header)
    match = re.search(r"^\.lib\s+(\S*cornercap\.lib)\s+(\S+)", header.read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MeasurementError(f"{header}: no cornerCAP.lib section")
    library, section = Path(match.group(1)), match.group(2).lower()

    text = library.read_text().lower()
    block = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise MeasurementError(f"{library}: no section {section}")
    area = re.search(r"cap_carea\s*=\s*(\S+)", block.group(1))
    include = re.search(r"^\.include\s+(\S+)", block.group(1), re.MULTILINE)
    if not area or not include:
        raise MeasurementError(f"{library}: section {section} lacks cap_carea or its model file")

    models = (library.parent / include.group(1)).read_text().lower()
    card = re.search(r"^\.model\s+cmim_core\s+c\s*\((.*?)\)", models, re.MULTILINE | re.DOTALL)
    if not card:
        raise MeasurementError(f"{include.group(1)}: no cmim_core model")
    fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", card.group(1)))
    if fields.get("cj") != "cap_carea" or "cjsw" not in fields:
        raise MeasurementError(f"cmim_core card not understood: {card.group(1)!r}")
    return CapModel(_product(area.group(1)), spice_number(fields["cjsw"]),
                    spice_number(fields.get("tc1", "0")), spice_number(fields.get("tc2", "0")),
                    spice_number(fields.get("tnom", "27")))


@dataclass(frozen=True)
class Capacitor:
    name: str
    plus: str
    minus: str
    farads: float


def capacitors(subckt, model, temp):
    """Every cap_cmim and plain capacitor of a subcircuit, in farads at the corner.

    The unit instances of one capacitor of an array (xcsp1, xcsp2, ...) are summed under
    their common name (xcsp), which the roles use.
    """
    found = {}
    units = {}
    for element in subckt.elements:
        if element.model in ("cap_cmim", "c") and any("{" in value for value in element.params.values()):
            raise MeasurementError(f"{subckt.source}: {element.name} holds an expression, not a value")
        if element.model == "cap_cmim":
            if len(element.nodes) != 2 or "w" not in element.params or "l" not in element.params:
                raise MeasurementError(f"{subckt.source}: {element.name} needs two nodes, w and l")
            w = spice_number(element.params["w"]) * 1e6
            l = spice_number(element.params["l"]) * 1e6
            farads = model.capacitance(w, l, temp)
        elif element.model == "c":
            farads = spice_number(element.params["value"])
        else:
            continue
        if not farads > 0:
            raise MeasurementError(f"{subckt.source}: {element.name} is not a positive capacitor")
        unit = re.fullmatch(r"(x[a-z_]*[a-z_])\d+", element.name) if element.model == "cap_cmim" else None
        if unit:
            units.setdefault(unit.group(1), []).append(Capacitor(element.name, *element.nodes, farads))
        else:
            found[element.name] = Capacitor(element.name, *element.nodes, farads)
    for name, parts in units.items():
        if name in found or len({(part.plus, part.minus) for part in parts}) != 1:
            raise MeasurementError(f"{subckt.source}: the units of {name} do not share their nodes")
        found[name] = Capacitor(name, parts[0].plus, parts[0].minus, sum(part.farads for part in parts))
    return found


# integrator sides

@dataclass(frozen=True)
class Side:
    """Capacitors of one side of an integrator, as its virtual ground sees them (F).

    branch holds the switched capacitors of the signal path and cmfb those of the
    common-mode leak. parasitic is sampled once a cycle, at the virtual-ground reset.
    """
    sample: float
    integrate: float
    branch: float
    cmfb: float
    parasitic: float
    feedback: float = 0.0
    damp: float = 0.0

    @property
    def switched(self):
        return self.branch + self.cmfb

    @property
    def total(self):
        return self.switched + self.integrate + self.parasitic


def _on(caps, net):
    return [cap for cap in caps.values() if net in (cap.plus, cap.minus)]


def side(subckt, caps, roles, extra_parasitic=0.0):
    """Side of an integrator whose branch capacitors have their top plates on its virtual ground.

    Roles with "damp" describe the second integrator. The part of its Cd that the
    cross-coupled Cb cancels for the difference is counted with the common-mode leak, and
    the rest with the damping. Other roles describe the first integrator.
    """
    for role, name in roles.items():
        if name not in caps:
            raise MeasurementError(f"{subckt.source}: {subckt.name} lacks its {role} capacitor {name}")
    vg = caps[roles["integrate"]].plus
    if not any(element.model == "elerin_ringamp" and element.nodes[0] == vg for element in subckt.elements):
        raise MeasurementError(f"{subckt.name}: {roles['integrate']} does not sit on a ring amplifier input")
    for role, name in roles.items():
        if role != "integrate" and caps[name].plus != vg:
            raise MeasurementError(f"{subckt.name}: the top plate of {name} is not the virtual ground {vg}")

    named = set(roles.values())
    parasitic = extra_parasitic
    for cap in _on(caps, vg):
        if cap.name in named:
            continue
        if cap.name.startswith("x"):
            raise MeasurementError(f"{subckt.name}: {cap.name} on {vg} has no role in the noise estimate")
        parasitic += cap.farads

    def farads(role):
        return caps[roles[role]].farads

    if "damp" in roles:
        damp = farads("damp") - farads("cross")
        if not damp > 0:
            raise MeasurementError(f"{subckt.name}: {roles['damp']} is not larger than {roles['cross']}")
        return Side(farads("sample"), farads("integrate"), farads("sample") + damp, 2 * farads("cross"),
                    parasitic, damp=damp)
    return Side(farads("sample"), farads("integrate"),
                farads("sample") + farads("feedback") + farads("test"),
                farads("leak") + farads("cross"), parasitic, feedback=farads("feedback"))


@dataclass(frozen=True)
class Coefficients:
    k_in: float
    k1: float
    rho: float
    k2: float

    @classmethod
    def from_sides(cls, first, second):
        return cls(first.sample / first.integrate, first.feedback / first.integrate,
                   second.integrate / (second.integrate + second.damp),
                   second.sample / (second.integrate + second.damp))


def _z(f):
    return np.exp(2j * np.pi * np.asarray(f, dtype=float) / SAMPLE_RATE)


def stf(f, co):
    """Signal transfer of the damped LDI loop, input to the output sample."""
    z = _z(f)
    return co.k2 * co.k_in * z / ((z - co.rho) * (z - 1) + co.k1 * co.k2 * z)


# referral, charge at a virtual ground to input error

def vg1_referral(f, first):
    return np.full(np.shape(f), 1 / first.sample, dtype=complex)


def vg2_referral(f, second, k_in):
    return (_z(f) - 1) / (second.sample * k_in)


def ringamp_charge(f, integrator):
    """Charge left at the virtual ground per volt of lock error.

    The switched capacitors are recharged every cycle, but the integrating capacitor keeps
    the previous lock error, since the output floats on it during reset.
    """
    return integrator.total - integrator.integrate / _z(f)


# spectra

def ktc_charge(c, temp):
    """Charge variance (C^2) that one sampling event leaves on capacitor c."""
    return BOLTZMANN * kelvin(temp) * c


def ktc_voltage(c, temp):
    return np.sqrt(BOLTZMANN * kelvin(temp) / c)


def white(variance):
    """One-sided density of a white sample sequence over 0 to half the sample rate."""
    return 2 * variance / SAMPLE_RATE


def band_grid():
    return np.unique(np.concatenate([np.linspace(0, BAND, 2001), np.geomspace(LOW_EDGE, BAND, 2001)]))


def fold(f, frequency, density, interval=None):
    """Density at f of the samples of a continuous noise given one-sided on (frequency, density).

    With interval, each sample is the difference of two samples of the noise that far apart,
    as the auto-zero leaves it. Below LOW_EDGE and beyond the last frequency the density is
    taken as zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("noise spectrum frequencies are not positive and increasing")
    if len(density) != len(frequency) or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasurementError("noise spectrum is not positive and finite")

    log_f, log_s = np.log(frequency), np.log(density)

    def continuous(x):
        x = np.abs(x)
        inside = (x >= max(LOW_EDGE, frequency[0])) & (x <= frequency[-1])
        out = np.zeros_like(x)
        out[inside] = np.exp(np.interp(np.log(x[inside]), log_f, log_s))
        if interval is not None:
            out *= 4 * np.sin(np.pi * x * interval) ** 2
        return out

    f = np.asarray(f, dtype=float)
    coarse = np.linspace(0, SAMPLE_RATE / 2, 201)
    k = np.arange(1, int(frequency[-1] / SAMPLE_RATE) + 2)
    images = (continuous(coarse[:, None] + k * SAMPLE_RATE)
              + continuous(coarse[:, None] - k * SAMPLE_RATE)).sum(axis=1)
    return continuous(f) + np.interp(f, coarse, images)


def inband(f, density, referral, co=None):
    """Input-referred noise power in the band.

    density is the one-sided density of the injected sequence and referral its transfer to an
    input error. With co, the error is weighted by the signal transfer relative to its DC gain,
    so the figure is the output noise in the band over the passband gain squared; without co
    the input-referred density is integrated flat.
    """
    weight = np.abs(referral) ** 2 * density
    if co is not None:
        weight = weight * np.abs(stf(f, co) / stf(0.0, co)) ** 2
    return float(np.trapezoid(weight, f))


@dataclass(frozen=True)
class RingampNoise:
    """Lock error of one ring amplifier, referred to its virtual ground.

    density is the continuous density of stage one's noise at the lock, band-limited by
    stage one itself (ringamp_noise) or by the fine loop that ends the phase (fine_loop,
    closed_loop). coupling is the variance (V^2) that the auto-zero switch leaves on Cc and
    the stage-one input, and offset the one stored on the offset capacitors. gain and
    bandwidth (Hz) are those of stage one.
    """
    frequency: np.ndarray
    density: np.ndarray
    coupling: float
    offset: float
    gain: float
    bandwidth: float

    def sampled(self, f):
        """One-sided density at f of the lock error, with stage one double-sampled."""
        return fold(f, self.frequency, self.density, CDS_INTERVAL) + white(self.offset)


def stage_one_output(ringamp, gate):
    """Drain net of the transistors that gate drives, which must be exactly one net."""
    drains = {element.nodes[0] for element in ringamp.elements
              if len(element.nodes) == 4 and element.nodes[1] == gate
              and gate not in (element.nodes[0], element.nodes[2])}
    drains -= set(ringamp.ports)
    if len(drains) != 1:
        raise MeasurementError(
            f"{ringamp.source}: {gate} does not drive one stage-one inverter (drains {sorted(drains)})")
    return drains.pop()


def coupling(ringamp, caps, vg="vg"):
    """Coupling capacitor Cc (F) from vg to the stage-one input, and that input net."""
    if COUPLING not in caps:
        raise MeasurementError(f"{ringamp.source}: {ringamp.name} has no coupling capacitor {COUPLING}")
    cap = caps[COUPLING]
    if vg not in (cap.plus, cap.minus):
        raise MeasurementError(f"{ringamp.name}: {COUPLING} does not sit on {vg}")
    gate = cap.minus if cap.plus == vg else cap.plus
    if gate in ringamp.ports:
        raise MeasurementError(f"{ringamp.name}: {COUPLING} couples {vg} to the port {gate}")
    return cap.farads, gate


def series(a, b):
    return a * b / (a + b)


def coupling_variance(cc, cg1, temp):
    """Lock-point variance at the virtual ground from the auto-zero switch, kT (Cc+Cg1) / Cc^2."""
    return BOLTZMANN * kelvin(temp) * (cc + cg1) / cc**2


def ringamp_noise(frequency, inoise, onoise, cc, cg1, offset_capacitance, temp):
    """RingampNoise from a .noise run of stage one, its input source at its gate and output at its drain.

    The ring amplifier stops where stage two sees the stage-one output enter the dead zone, so
    the lock samples the output noise of stage one over its own bandwidth, referred to the gate
    by its low-frequency gain and to the virtual ground through Cc, which divides the gate
    voltage by Cc/(Cc+Cg1). The offset capacitors store kT/C, referred the same way.
    """
    frequency = np.asarray(frequency, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    if len(frequency) < 10 or inoise.shape != frequency.shape or onoise.shape != frequency.shape:
        raise MeasurementError("noise spectra are short or differ in length")
    if not (np.all(inoise > 0) and np.all(onoise > 0)):
        raise MeasurementError("noise spectra hold zero or negative densities")
    if not (cc > 0 and cg1 >= 0 and offset_capacitance > 0):
        raise MeasurementError(f"capacitances must be positive: Cc {cc}, Cg1 {cg1}, offset {offset_capacitance}")
    gain = onoise[0] / inoise[0]
    if not 2 < gain < 1e4:
        raise MeasurementError(f"stage-one gain of {gain:.3g} at {frequency[0]:.3g} Hz is not plausible")

    to_vg = ((cc + cg1) / cc) ** 2
    response = (onoise / inoise / gain) ** 2
    bandwidth = float(np.trapezoid(response, frequency))
    offset = ktc_voltage(offset_capacitance, temp) ** 2 / gain**2 * to_vg
    return RingampNoise(frequency, (onoise / gain) ** 2 * to_vg, coupling_variance(cc, cg1, temp),
                        offset, gain, bandwidth)


def fine_loop_bandwidth(psi, beta, k_fine, load):
    """Noise bandwidth (Hz) of the locked fine loop, psi beta k_f / (4 C_load)."""
    if not (0 < psi <= 1 and 0 < beta <= 1 and k_fine > 0 and load > 0):
        raise MeasurementError(f"fine loop not plausible: psi {psi}, beta {beta}, k_f {k_fine} S, C_load {load} F")
    return psi * beta * k_fine / (4 * load)


def fine_loop(ringamp, frequency, inoise, cc, cg1, bandwidth):
    """The ring amplifier's lock noise once its fine loop ends the phase.

    Stage one's input-referred density (inoise at its gate, referred to the virtual ground
    through Cc) passes the closed fine loop, a single pole of the given noise bandwidth (Hz),
    in place of stage one's own bandwidth. The Cc and offset terms stay as they are.
    """
    frequency = np.asarray(frequency, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    if inoise.shape != frequency.shape or not np.all(inoise > 0):
        raise MeasurementError("stage-one input noise is not positive or differs in length")
    if not bandwidth > 0:
        raise MeasurementError(f"fine loop noise bandwidth of {bandwidth} Hz")
    pole = 2 * bandwidth / np.pi
    density = inoise**2 * ((cc + cg1) / cc) ** 2 / (1 + (frequency / pole) ** 2)
    return replace(ringamp, frequency=frequency, density=density)


def closed_loop(ringamp, frequency, density):
    """The ring amplifier's lock noise from the output density (V/sqrt(Hz)) at the virtual
    ground of the closed loop, with the Cc and offset terms kept."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if density.shape != frequency.shape or not np.all(density > 0):
        raise MeasurementError("closed-loop noise is not positive or differs in length")
    return replace(ringamp, frequency=frequency, density=density**2)


TERMS = ("ktc_int1", "ktc_cmfb_int1", "ktc_int2", "ktc_cmfb_int2",
         "ringamp_int1", "ringamp_int2", "ktc_cc_int1", "ktc_cc_int2")

GROUPS = {"capacitors": ("ktc", "ktc_cmfb"), "cc": ("ktc_cc",), "stage_one": ("ringamp",)}


def grouped(parts):
    """Variances of the capacitor, Cc and stage-one terms of each integrator."""
    return {f"{group}_{integrator}": sum(parts[f"{name}_{integrator}"] for name in names)
            for integrator in ("int1", "int2") for group, names in GROUPS.items()}


def estimate(first, second, ringamp, temp, shaped=True, phase2_share=PHASE2_SHARE):
    """Input-referred variances (V^2) in the band, each summed over both sides.

    first and second map "p" and "n" to the Side of each integrator. ringamp is the
    RingampNoise of every ring amplifier, or a pair of them, one for each integrator. Every
    switched capacitor takes kT C at the end of phase 1 and phase2_share times that at the
    end of phase 2, and the virtual-ground wiring kT C at its reset only.
    """
    f = band_grid()
    co = Coefficients.from_sides(first["p"], second["p"]) if shaped else None
    twice = 1 + phase2_share
    rings = ringamp if isinstance(ringamp, tuple) else (ringamp, ringamp)
    if len(rings) != 2:
        raise MeasurementError(f"{len(rings)} ring amplifier spectra, expected one for each integrator")
    locks = [ring.sampled(f) for ring in rings]
    coupled = [white(ring.coupling) for ring in rings]
    parts = dict.fromkeys(TERMS, 0.0)
    for name in ("p", "n"):
        one, two = first[name], second[name]
        k_in = one.sample / one.integrate
        to_input1 = vg1_referral(f, one)
        to_input2 = vg2_referral(f, two, k_in)

        parts["ktc_int1"] += inband(f, white(twice * ktc_charge(one.branch, temp)
                                             + ktc_charge(one.parasitic, temp)), to_input1, co)
        parts["ktc_cmfb_int1"] += inband(f, white(twice * ktc_charge(one.cmfb, temp)), to_input1, co)
        parts["ktc_int2"] += inband(f, white(twice * ktc_charge(two.branch, temp)
                                             + ktc_charge(two.parasitic, temp)), to_input2, co)
        parts["ktc_cmfb_int2"] += inband(f, white(twice * ktc_charge(two.cmfb, temp)), to_input2, co)

        lock1 = ringamp_charge(f, one) * to_input1
        lock2 = ringamp_charge(f, two) * to_input2
        parts["ringamp_int1"] += inband(f, locks[0], lock1, co)
        parts["ringamp_int2"] += inband(f, locks[1], lock2, co)
        parts["ktc_cc_int1"] += inband(f, coupled[0], lock1, co)
        parts["ktc_cc_int2"] += inband(f, coupled[1], lock2, co)
    return parts
