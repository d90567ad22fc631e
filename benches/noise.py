import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from elerin import MeasurementError
from elerin import noise
from elerin.rawfile import read

DECK = """\
* noise estimate, stage one of elerin_ringamp at its trip point in the active state
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
xbias {bias_nets} elerin_bias
vrst rst 0 0
vrstb rstb 0 {{vdd}}
vout out 0 {{vdd/2}}
vin vg 0 dc {{vdd/2}} ac 1
xra {ringamp_nets} elerin_ringamp

.control
set num_threads=1
dc vin {low:.4f} {high:.4f} 0.5m
let offset = v(xra.{a1}) - v(vg)
meas dc vtrip find v(vg) when offset=0
echo "trip_v = $&vtrip"
alter vin dc = vtrip
op
let a1trip = v(xra.{a1})
echo "a1_v = $&a1trip"
noise v(xra.{a1}) vin dec 20 100 100g
setplot noise1
write ringamp_noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
"""

RINGAMP_NETS = {"vg": "vg", "out": "out", "rst": "rst", "rstb": "rstb", "vbp": "vbp", "vbn": "vbn",
                "vdd": "vdd", "vss": "0", "shift": "0"}
BIAS_NETS = {"vcm": "vcm", "vcmx": "vcmx", "vbp": "vbp", "vbn": "vbn", "vdd": "vdd", "vss": "0"}


def connect(subckt, nets):
    unknown = [port for port in subckt.ports if port not in nets]
    if unknown:
        raise MeasurementError(f"{subckt.name}: no fixture net for ports {unknown}")
    return " ".join(nets[port] for port in subckt.ports)


def simulate_ringamp(folder, header, netlist, ringamp, bias, a1, vdd):
    deck = folder / "ringamp_noise.sp"
    log = folder / "ringamp_noise.log"
    raw = folder / "ringamp_noise.raw"
    raw.unlink(missing_ok=True)
    deck.write_text(DECK.format(header=header, netlist=netlist, a1=a1, low=0.2 * vdd, high=0.8 * vdd,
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
        if equals and name.strip() in ("trip_v", "a1_v"):
            values[name.strip()] = value.strip()
    try:
        trip, a1_level = float(values["trip_v"]), float(values["a1_v"])
    except (KeyError, ValueError):
        raise MeasurementError(f"no trip point of stage one, see {log}") from None
    if not 0.2 * vdd < trip < 0.8 * vdd or abs(a1_level - trip) > 2e-3:
        raise MeasurementError(f"stage one is not at its trip point: vg {trip:.4f} V, drain {a1_level:.4f} V")
    return read(raw), trip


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

    # capacitors at the corner
    model = noise.cap_model(header)
    ringamp = noise.read_subckt("elerin_ringamp", netlist)
    bias = noise.read_subckt("elerin_bias", netlist)
    ringamp_caps = noise.capacitors(ringamp, model, temp)
    a1 = noise.stage_one_output(ringamp)
    on_a1 = [cap for cap in ringamp_caps.values() if a1 in (cap.plus, cap.minus)]
    offset_caps = [cap.farads for cap in on_a1 if cap.name.startswith("x")]
    if not offset_caps:
        raise MeasurementError(f"elerin_ringamp: no offset capacitor on {a1}")
    on_vg = sum(cap.farads for cap in ringamp_caps.values() if "vg" in (cap.plus, cap.minus))

    first = integrator("elerin_int1", noise.INT1_ROLES, [netlist, ROOT / "spice/elerin_int1.spice"],
                       model, temp, on_vg)
    second = integrator("elerin_int2", noise.INT2_ROLES, [netlist, ROOT / "spice/elerin_int2.spice"],
                        model, temp, on_vg)

    # stage one at its trip point, active state
    spectra, trip = simulate_ringamp(folder, header, netlist, ringamp, bias, a1, vdd)
    missing = {"frequency", "inoise_spectrum", "onoise_spectrum"} - set(spectra)
    if missing:
        raise MeasurementError(f"ringamp_noise.raw lacks {sorted(missing)}")
    frequency = spectra["frequency"]
    ring = noise.ringamp_noise(frequency, spectra["inoise_spectrum"], spectra["onoise_spectrum"],
                               sum(cap.farads for cap in on_a1), min(offset_caps), temp)
    counted = np.where(frequency >= noise.LOW_EDGE, ring.density, 0)
    lock = np.sqrt(np.trapezoid(counted, frequency) + ring.reset)

    # in-band noise, both sides
    parts = {name: np.sqrt(value) * 1e6 for name, value in noise.estimate(first, second, ring, temp).items()}
    flat = noise.estimate(first, second, ring, temp, shaped=False)
    ringamp_total = np.hypot(parts["ringamp_int1"], parts["ringamp_int2"])
    total = np.sqrt(sum(value**2 for value in parts.values()))

    print("input noise is an estimate from .noise of stage one and sampled kT/C on the schematic, "
          "since ngspice has no periodic noise analysis")
    print("the in-band noise is weighted by the signal transfer of the filter, "
          "and the flat figure integrates the input-referred density unweighted")
    print(f"input_noise_uvrms = {total:.2f}")
    print(f"input_noise_flat_uvrms = {np.sqrt(sum(flat.values())) * 1e6:.2f}")
    print(f"ringamp_noise_uvrms = {ringamp_total:.2f}")
    for name in ("ringamp_int1", "ringamp_int2", "ktc_int1", "ktc_int2"):
        print(f"{name}_uvrms = {parts[name]:.2f}")
    print(f"ringamp_lock_uvrms = {lock * 1e6:.2f}")
    print(f"ringamp_bandwidth_mhz = {ring.bandwidth / 1e6:.1f}")
    print(f"stage_one_gain = {ring.gain:.2f}")
    print(f"trip_v = {trip:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
