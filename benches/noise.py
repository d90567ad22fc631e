import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.ringamp import FINE, MOS, Runner, SimulationError, corner_loads, fine_path
from elerin import MeasurementError
from elerin import noise
from elerin.rawfile import read

# stage-one input capacitance is read well inside its flat gain, so the Miller part counts
CAPACITANCE_FREQUENCY = 1e6

DECK = """\
* noise estimate, stage one of elerin_ringamp at its trip point in the active state
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
xbias {bias_nets} elerin_bias
vrst rst 0 0
vrstb rstb 0 {{vdd}}
vout out 0 {{vdd/2}}
vvg vg 0 dc {{vdd/2}} ac 1
xra {ringamp_nets} elerin_ringamp

* the stage-one input is driven directly, in phase with vg so that no current flows in Cc
vgate xra.{gate} 0 dc {{vdd/2}} ac 1

.control
set num_threads=1
dc vgate {low:.4f} {high:.4f} 0.5m
let offset = v(xra.{a1}) - v(xra.{gate})
meas dc vtrip find v(xra.{gate}) when offset=0
echo "trip_v = $&vtrip"
alter vgate dc = vtrip
op
let a1trip = v(xra.{a1})
echo "a1_v = $&a1trip"
ac lin 1 {frequency:g} {frequency:g}
let cg1 = abs(imag(i(vgate))) / (2 * pi * {frequency:g})
echo "cg1_f = $&cg1"
noise v(xra.{a1}) vgate dec 20 100 100g
setplot noise1
write ringamp_noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
"""

LOOP_DECK = """\
* noise estimate, fine loop of {stage} locked at its equilibrium
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
xbias {bias_nets} elerin_bias
vrst rst 0 0
vrstb rstb 0 {{vdd}}
xra {ringamp_nets} elerin_ringamp

* integrator capacitors as the half fixture sees them in the active phase
cvg vg 0 {vg:.6g}
cfb vg out {feedback:.6g}
cload out 0 {load:.6g}

* floating nets keep their stored levels through inductors, which are open in the noise band
vhold hold 0 dc {{vdd/2}} ac 1
lhold out hold {inductance:g}
lvg vg vcmx {inductance:g}
{held}
vshift shift {fine_level} dc 0

.control
set num_threads=1
dc vshift {shift_low:g} {shift_high:g} 0.1m
let current = i(vhold)
let offset = v(shift) - v({fine_level})
meas dc vzero find offset when current=0
echo "shift_v = $&vzero"
alter vshift dc = vzero
op
let residual = i(vhold)
echo "residual_a = $&residual"
noise v(vg) vhold dec 20 100 100g 1
setplot noise1
let stage = sqrt({stage_sum})
write {raw} frequency onoise_spectrum stage
.endc
.end
"""

# 1e9 H holds a net below a few hertz, far under the band that the double sampling keeps
INDUCTANCE = 1e9
SHIFT_SPAN = 50e-3
RESIDUAL_LIMIT = 10e-9
RESET_GATES = ("rst", "rstb")

RINGAMP_NETS = {"vg": "vg", "out": "out", "rst": "rst", "rstb": "rstb", "vbp": "vbp", "vbn": "vbn",
                "vdd": "vdd", "vss": "0", "shift": "0"}
BIAS_NETS = {"vcm": "vcm", "vcmx": "vcmx", "vbp": "vbp", "vbn": "vbn", "vdd": "vdd", "vss": "0"}
LOGGED = ("trip_v", "a1_v", "cg1_f")


def connect(subckt, nets):
    unknown = [port for port in subckt.ports if port not in nets]
    if unknown:
        raise MeasurementError(f"{subckt.name}: no fixture net for ports {unknown}")
    return " ".join(nets[port] for port in subckt.ports)


def simulate_ringamp(folder, header, netlist, ringamp, bias, gate, a1, vdd):
    deck = folder / "ringamp_noise.sp"
    log = folder / "ringamp_noise.log"
    raw = folder / "ringamp_noise.raw"
    raw.unlink(missing_ok=True)
    deck.write_text(DECK.format(header=header, netlist=netlist, gate=gate, a1=a1, low=0.2 * vdd,
                                high=0.8 * vdd, frequency=CAPACITANCE_FREQUENCY,
                                bias_nets=connect(bias, BIAS_NETS),
                                ringamp_nets=connect(ringamp, RINGAMP_NETS)))
    with open(log, "w") as out:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                             stderr=subprocess.STDOUT, timeout=300)
    if run.returncode != 0:
        raise MeasurementError(f"ngspice exited with {run.returncode}, see {log}")

    values = {}
    for line in log.read_text(errors="replace").splitlines():
        if line.lower().startswith("error"):
            raise MeasurementError(f"ngspice: {line.strip()}, see {log}")
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in LOGGED:
            values[name.strip()] = value.strip()
    try:
        trip, a1_level, cg1 = (float(values[name]) for name in LOGGED)
    except (KeyError, ValueError):
        raise MeasurementError(f"no trip point or input capacitance of stage one, see {log}") from None
    if not 0.2 * vdd < trip < 0.8 * vdd or abs(a1_level - trip) > 2e-3:
        raise MeasurementError(f"stage one is not at its trip point: gate {trip:.4f} V, drain {a1_level:.4f} V")
    if not 0 < cg1 < 10e-12:
        raise MeasurementError(f"stage-one input capacitance of {cg1:.3g} F is not plausible")
    return read(raw), trip, cg1


def held_nets(ringamp):
    """Inner nets that only the reset switches set, each with the net it is tied to in reset
    and the names of its switches. These float on their capacitors in the active phase."""
    transistors = [element for element in ringamp.elements if element.model in MOS]
    driven = {element.nodes[k] for element in transistors if element.nodes[1] not in RESET_GATES
              for k in (0, 2)}
    held = {}
    for switch in transistors:
        if switch.nodes[1] not in RESET_GATES:
            continue
        for net, level in ((switch.nodes[0], switch.nodes[2]), (switch.nodes[2], switch.nodes[0])):
            if net in ringamp.ports or net in driven:
                continue
            found = held.setdefault(net, (level, []))
            if found[0] != level:
                raise MeasurementError(f"{ringamp.name}: {net} is reset to both {found[0]} and {level}")
            found[1].append(switch.name)
    if not held:
        raise MeasurementError(f"{ringamp.name}: no net is set by a reset switch alone")
    return held


def simulate_loop(runner, stage, load, header, netlist, ringamp, bias, gate, a1):
    """.noise of one ring amplifier in its active state, locked around the loading of one
    integrator, at the point where its output current is zero.

    The floating nets take the levels that the reset switches give them, so the stage-one
    input sits at its own output. The fine path's input takes the small offset that nulls the output current, which
    leaves stage one at its trip point, since a few millivolts at a1 do not change its gain.
    Returns the frequencies, the output density at the virtual ground, stage one's part of it
    and the offset.
    """
    held = held_nets(ringamp)
    if held.get(gate, (None,))[0] != a1:
        raise MeasurementError(f"{ringamp.name}: {gate} is not auto-zeroed to {a1}")
    fine = [net for net, (_, switches) in held.items() if all(name.startswith(FINE) for name in switches)]
    if len(fine) != 1:
        raise MeasurementError(f"{ringamp.name}: {len(fine)} fine-path inputs set in reset, expected one")

    def net(name):
        return RINGAMP_NETS[name] if name in ringamp.ports else f"xra.{name}"

    lines = []
    for number, (node, (level, _)) in enumerate(sorted(held.items())):
        target = "shift" if node == fine[0] else net(level)
        lines.append(f"lheld{number} xra.{node} {target} {INDUCTANCE:g}")

    # the kit wraps each transistor around one device named after its model, which names
    # its noise vector
    stage_one = [element for element in ringamp.elements
                 if element.model in MOS and element.nodes[1] == gate and element.nodes[0] == a1]
    if len(stage_one) != 2:
        raise MeasurementError(f"{ringamp.name}: {len(stage_one)} stage-one transistors on {gate}")
    stage_sum = " + ".join(f"onoise_n.xra.{element.name}.n{element.model}^2" for element in stage_one)

    name = f"loop_{stage}"
    text = LOOP_DECK.format(stage=stage, header=header, netlist=netlist, vg=load.vg, feedback=load.feedback,
                            load=load.load, inductance=INDUCTANCE, held="\n".join(lines),
                            fine_level=net(held[fine[0]][0]), shift_low=-SHIFT_SPAN, shift_high=SHIFT_SPAN,
                            stage_sum=stage_sum, raw=f"{name}.raw", bias_nets=connect(bias, BIAS_NETS),
                            ringamp_nets=connect(ringamp, RINGAMP_NETS))
    log = runner.run(name, text)

    values = {}
    for line in log.splitlines():
        key, equals, value = line.partition(" = ")
        if equals and key.strip() in ("shift_v", "residual_a"):
            values[key.strip()] = value.strip()
    try:
        shift, residual = float(values["shift_v"]), float(values["residual_a"])
    except (KeyError, ValueError):
        raise MeasurementError(
            f"{name}: no output-current zero within {SHIFT_SPAN * 1e3:g} mV, see {name}.log") from None
    if abs(residual) > RESIDUAL_LIMIT:
        raise MeasurementError(f"{name}: {residual * 1e9:.1f} nA left at the output after the offset")

    spectra = read(runner.folder / f"{name}.raw")
    missing = {"frequency", "onoise_spectrum", "stage"} - set(spectra)
    if missing:
        raise MeasurementError(f"{name}.raw lacks {sorted(missing)}")
    return spectra["frequency"], spectra["onoise_spectrum"], spectra["stage"], shift


def integrator(name, roles, sources, model, temp, extra_parasitic):
    subckt = noise.read_subckt(name, *sources)
    caps = noise.capacitors(subckt, model, temp)
    return {side: noise.side(subckt, caps, names, extra_parasitic) for side, names in roles.items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # KLU gives wrong .noise results
    if "klu" in header.read_text().lower():
        raise MeasurementError(f"{header} selects KLU, which breaks .noise")

    # ring amplifier capacitors at the corner
    model = noise.cap_model(header)
    ringamp = noise.read_subckt("elerin_ringamp", netlist)
    bias = noise.read_subckt("elerin_bias", netlist)
    ringamp_caps = noise.capacitors(ringamp, model, temp)
    cc, gate = noise.coupling(ringamp, ringamp_caps)
    a1 = noise.stage_one_output(ringamp, gate)
    offset_caps = [cap.farads for cap in ringamp_caps.values()
                   if a1 in (cap.plus, cap.minus) and cap.name.startswith("x")]
    if not offset_caps:
        raise MeasurementError(f"elerin_ringamp: no offset capacitor on {a1}")
    wiring = sum(cap.farads for cap in ringamp_caps.values()
                 if "vg" in (cap.plus, cap.minus) and cap.name != noise.COUPLING)

    # stage one at its trip point, active state
    spectra, trip, cg1 = simulate_ringamp(folder, header, netlist, ringamp, bias, gate, a1, vdd)
    missing = {"frequency", "inoise_spectrum", "onoise_spectrum"} - set(spectra)
    if missing:
        raise MeasurementError(f"ringamp_noise.raw lacks {sorted(missing)}")
    frequency = spectra["frequency"]
    own = noise.ringamp_noise(frequency, spectra["inoise_spectrum"], spectra["onoise_spectrum"],
                              cc, cg1, min(offset_caps), temp)

    # fine loop of each integrator at this corner, from the ring amplifier bench's own fixtures
    runner = Runner(folder)
    _, loads = corner_loads(runner, netlist)
    k_fine, _ = fine_path(runner, a1, netlist)
    bandwidth, fine, closed, whole, shift = {}, {}, {}, {}, {}
    for name, load in loads.items():
        bandwidth[name] = noise.fine_loop_bandwidth(load.psi, load.beta, k_fine, load.load)
        fine[name] = noise.fine_loop(own, frequency, spectra["inoise_spectrum"], cc, cg1, bandwidth[name])
        loop_frequency, total, stage_one, shift[name] = simulate_loop(runner, name, load, header, netlist,
                                                                      ringamp, bias, gate, a1)
        closed[name] = noise.closed_loop(own, loop_frequency, stage_one)
        whole[name] = noise.closed_loop(own, loop_frequency, total)
    order = ("int1", "int2")
    if set(loads) != set(order):
        raise MeasurementError(f"ring amplifier loads for {sorted(loads)}, expected {list(order)}")

    # the virtual ground sees Cc in series with the stage-one input
    extra = wiring + noise.series(cc, cg1)
    first = integrator("elerin_int1", noise.INT1_ROLES, [netlist, ROOT / "spice/elerin_int1.spice"],
                       model, temp, extra)
    second = integrator("elerin_int2", noise.INT2_ROLES, [netlist, ROOT / "spice/elerin_int2.spice"],
                        model, temp, extra)

    # in-band noise, both sides. The fine path ends every active phase at the loop's linear
    # equilibrium, so the lock sees stage one through the closed fine loop and not over stage
    # one's own bandwidth, and the total takes that figure
    variances = noise.estimate(first, second, tuple(fine[name] for name in order), temp)
    flat = noise.estimate(first, second, tuple(fine[name] for name in order), temp, shaped=False)
    own_variances = noise.estimate(first, second, own, temp)
    closed_variances = noise.estimate(first, second, tuple(closed[name] for name in order), temp)
    whole_variances = noise.estimate(first, second, tuple(whole[name] for name in order), temp)
    groups = noise.grouped(variances)
    parts = {name: np.sqrt(value) * 1e6 for name, value in variances.items()}
    total = np.sqrt(sum(variances.values())) * 1e6

    print("input noise is an estimate from .noise of stage one and sampled kT/C on the schematic, "
          "since ngspice has no periodic noise analysis")
    print("the in-band noise is weighted by the signal transfer of the filter, "
          "and the flat figure integrates the input-referred density unweighted")
    print(f"assumption: every switched capacitor takes a phase-2 kT/C sample of {noise.PHASE2_SHARE:.2f} "
          "times its phase-1 sample, with no correlation between the sides")
    print(f"assumption: stage one is double-sampled {noise.CDS_INTERVAL * 1e9:g} ns apart by the "
          "auto-zero, and its input capacitance is read with the Miller part at "
          f"{CAPACITANCE_FREQUENCY / 1e6:g} MHz")
    print("the total takes stage one over the fine loop's noise bandwidth psi beta k_f / (4 C_load); "
          "the own-bandwidth and closed-loop .noise figures stand beside it")
    figures = {
        "input_noise_uvrms": total,
        "input_noise_flat_uvrms": np.sqrt(sum(flat.values())) * 1e6,
        "input_noise_own_bandwidth_uvrms": np.sqrt(sum(own_variances.values())) * 1e6,
    }
    for name in order:
        figures |= {
            f"capacitors_{name}_uvrms": np.sqrt(groups[f"capacitors_{name}"]) * 1e6,
            f"cc_{name}_uvrms": np.sqrt(groups[f"cc_{name}"]) * 1e6,
            f"stage_one_{name}_uvrms": np.sqrt(groups[f"stage_one_{name}"]) * 1e6,
            f"stage_one_own_{name}_uvrms": np.sqrt(own_variances[f"ringamp_{name}"]) * 1e6,
            f"stage_one_closed_{name}_uvrms": np.sqrt(closed_variances[f"ringamp_{name}"]) * 1e6,
            f"loop_closed_{name}_uvrms": np.sqrt(whole_variances[f"ringamp_{name}"]) * 1e6,
        }
    ringamp_terms = ("ringamp_int1", "ringamp_int2", "ktc_cc_int1", "ktc_cc_int2")
    figures["ringamp_noise_uvrms"] = np.sqrt(sum(variances[name] for name in ringamp_terms)) * 1e6
    figures["ktc_cmfb_uvrms"] = np.hypot(parts["ktc_cmfb_int1"], parts["ktc_cmfb_int2"])
    figures |= {f"{name}_uvrms": parts[name] for name in noise.TERMS}

    # lock noise at the virtual ground
    lock_grid = np.linspace(0, noise.SAMPLE_RATE / 2, 4001)
    figures["ringamp_lock_uvrms"] = np.sqrt(np.trapezoid(own.sampled(lock_grid), lock_grid)) * 1e6
    for name in order:
        for label, ring in (("fine", fine[name]), ("closed", closed[name])):
            figures[f"{label}_lock_{name}_uvrms"] = np.sqrt(np.trapezoid(ring.sampled(lock_grid), lock_grid)) * 1e6
    figures["cc_lock_uvrms"] = np.sqrt(own.coupling) * 1e6
    figures["offset_lock_uvrms"] = np.sqrt(own.offset) * 1e6

    figures["ringamp_bandwidth_mhz"] = own.bandwidth / 1e6
    figures["k_fine_ms"] = k_fine * 1e3
    for name in order:
        load = loads[name]
        figures |= {
            f"fine_bandwidth_{name}_mhz": bandwidth[name] / 1e6,
            f"psi_{name}": load.psi,
            f"beta_{name}": load.beta,
            f"cload_{name}_ff": load.load * 1e15,
            f"fine_shift_{name}_mv": shift[name] * 1e3,
        }
    figures |= {
        "stage_one_gain": own.gain,
        "cc_ff": cc * 1e15,
        "cg1_ff": cg1 * 1e15,
        "trip_v": trip,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if abs(value) >= 1 else f"{name} = {value:.4f}")
    # every child process is an ngspice run
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, SimulationError, OSError, KeyError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
