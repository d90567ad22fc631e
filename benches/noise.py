import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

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
    ring = noise.ringamp_noise(frequency, spectra["inoise_spectrum"], spectra["onoise_spectrum"],
                               cc, cg1, min(offset_caps), temp)
    lock_grid = np.linspace(0, noise.SAMPLE_RATE / 2, 4001)
    lock = np.sqrt(np.trapezoid(ring.sampled(lock_grid), lock_grid))

    # the virtual ground sees Cc in series with the stage-one input
    extra = wiring + noise.series(cc, cg1)
    first = integrator("elerin_int1", noise.INT1_ROLES, [netlist, ROOT / "spice/elerin_int1.spice"],
                       model, temp, extra)
    second = integrator("elerin_int2", noise.INT2_ROLES, [netlist, ROOT / "spice/elerin_int2.spice"],
                        model, temp, extra)

    # in-band noise, both sides
    variances = noise.estimate(first, second, ring, temp)
    parts = {name: np.sqrt(value) * 1e6 for name, value in variances.items()}
    flat = noise.estimate(first, second, ring, temp, shaped=False)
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
    print(f"input_noise_uvrms = {total:.2f}")
    print(f"input_noise_flat_uvrms = {np.sqrt(sum(flat.values())) * 1e6:.2f}")
    ringamp_terms = ("ringamp_int1", "ringamp_int2", "ktc_cc_int1", "ktc_cc_int2")
    print(f"ringamp_noise_uvrms = {np.sqrt(sum(variances[name] for name in ringamp_terms)) * 1e6:.2f}")
    print(f"ktc_cmfb_uvrms = {np.hypot(parts['ktc_cmfb_int1'], parts['ktc_cmfb_int2']):.2f}")
    for name in noise.TERMS:
        print(f"{name}_uvrms = {parts[name]:.2f}")
    print(f"ringamp_lock_uvrms = {lock * 1e6:.2f}")
    print(f"cc_lock_uvrms = {np.sqrt(ring.coupling) * 1e6:.2f}")
    print(f"ringamp_bandwidth_mhz = {ring.bandwidth / 1e6:.1f}")
    print(f"stage_one_gain = {ring.gain:.2f}")
    print(f"cc_ff = {cc * 1e15:.1f}")
    print(f"cg1_ff = {cg1 * 1e15:.2f}")
    print(f"trip_v = {trip:.4f}")
    # the one child process is the ngspice run
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
