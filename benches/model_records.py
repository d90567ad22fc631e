import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from elerin import MeasurementError
from elerin import noise
from elerin.model import Integrator, PhaseMap, Ringamp, Loop, Timing, ktc_charges, record, with_fine_path

CONFIG = "signoff/elerin.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
AMPLITUDES = (0.1, 0.25, 0.5, 0.75, 1.0)
COUNT = 4096
CYCLES = 80
SETTLE_COUNT = 512
HARMONICS = range(2, 6)
BAND = 10e6
SEED = 7
EDGE_CURRENT = 1e-6

# the next stage samples as its early phase falls, 0.25 ns non-overlap and 0.2 ns lead
ACTIVE = 5e-9 - 0.25e-9 - 0.2e-9
SPAN = 0.6


def figures(log):
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def bench(corner, out):
    """Parameters of the model at one corner, from a fresh run of the model bench."""
    run = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0", "-j", "1",
                          "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits non-zero on a missed row too, so the bench's own figures decide
    folder = out / "spec" / "model" / corner
    found = figures(folder / "command.log") if (folder / "command.log").exists() else {}
    if "ngspice_cpu_s" not in found:
        raise MeasurementError(f"model bench at {corner} gave no figures: {run.stdout[-500:]}{run.stderr[-500:]}")
    return folder, found


def model_of(found):
    try:
        source, sink = (Timing(*(found[f"{half}_{name}_ps"] * 1e-12 for name in ("on", "off", "lag")))
                        for half in ("source", "sink"))
        pair = Ringamp(found["vdz_low_mv"] * 1e-3, found["vdz_high_mv"] * 1e-3, found["k_source_ms"] * 1e-3,
                       found["k_sink_ms"] * 1e-3, found["isource_ua"] * 1e-6, found["isink_ua"] * 1e-6,
                       EDGE_CURRENT, found["tail_mv"] * 1e-3, found["floor_na"] * 1e-9, source, sink)
        ringamp = with_fine_path(pair, found["k_fine_ms"] * 1e-3, found["fine_zero_mv"] * 1e-3,
                                 found["t_fine_ps"] * 1e-12, found["fine_source_ua"] * 1e-6,
                                 found["fine_sink_ua"] * 1e-6)
        first = Integrator(found["cvg_ff"] * 1e-15, found["cfb_ff"] * 1e-15, found["cload_ff"] * 1e-15)
        second = Integrator(found["cvg_int2_ff"] * 1e-15, found["cfb_int2_ff"] * 1e-15,
                            found["cload_int2_ff"] * 1e-15)
    except KeyError as error:
        raise MeasurementError(f"the model bench printed no {error}") from None
    return ringamp, first, second


def sides(folder, temp):
    """Capacitors of both integrators at the corner, from the run's header and netlist."""
    header, netlist = folder / "header.spice", folder / "cells.spice"
    model = noise.cap_model(header)
    sources = [netlist, ROOT / "spice/elerin_int1.spice", ROOT / "spice/elerin_int2.spice"]
    first = noise.side(noise.read_subckt("elerin_int1", *sources),
                       noise.capacitors(noise.read_subckt("elerin_int1", *sources), model, temp),
                       noise.INT1_ROLES["p"])
    second = noise.side(noise.read_subckt("elerin_int2", *sources),
                        noise.capacitors(noise.read_subckt("elerin_int2", *sources), model, temp),
                        noise.INT2_ROLES["p"])
    return first, second


def sampled_noise(side, temp, shape, rng):
    """Input-referred step error (V) of each sample from kT/C on the virtual ground."""
    capacitance = (1 + noise.PHASE2_SHARE) * side.switched + side.parasitic
    return ktc_charges(capacitance, temp, shape, rng) / side.integrate


def spectrum(y):
    y = y[SETTLE_COUNT:]
    if len(y) != COUNT:
        raise MeasurementError(f"record holds {len(y)} judged samples, not {COUNT}")
    power = np.abs(np.fft.rfft(y)) ** 2
    band = int(BAND * COUNT / 100e6)
    signal = power[CYCLES]
    harmonic = sum(power[CYCLES * h] for h in HARMONICS)
    rest = power[1:band + 1].sum() - signal
    if not (signal > 0 and harmonic > 0 and rest > 0):
        raise MeasurementError("record has no tone, no harmonic or no residue to judge")
    return 10 * np.log10(harmonic / signal), 10 * np.log10(signal / rest)


def corner_records(corner, out, noisy):
    folder, found = bench(corner, out)
    temp = {"tt": 27.0, "ss_hot": 85.0, "ss_cold": -20.0, "ff_cold": -20.0}[corner]
    ringamp, first, second = model_of(found)
    one, two = sides(folder, temp)
    loop = Loop(one.sample / one.integrate, one.feedback / one.integrate,
                two.integrate / (two.integrate + two.damp), two.sample / (two.integrate + two.damp))
    maps = PhaseMap.build(first, ringamp, SPAN, ACTIVE), PhaseMap.build(second, ringamp, SPAN, ACTIVE)

    # samples after the first SETTLE_COUNT are judged, a whole number of cycles of the tone
    total = COUNT + SETTLE_COUNT
    n = np.arange(total)
    tone = np.sin(2 * np.pi * CYCLES * n / COUNT)
    inputs = np.array([amplitude / 2 * tone for amplitude in AMPLITUDES])
    rng = np.random.default_rng(SEED)
    shape = (2, len(AMPLITUDES), total)
    noise1 = sampled_noise(one, temp, shape, rng) if noisy else None
    noise2 = sampled_noise(two, temp, shape, rng) if noisy else None
    output = record(loop, *maps, inputs, noise1, noise2)
    rows = []
    for amplitude, y in zip(AMPLITUDES, output):
        thd, sndr = spectrum(y)
        rows.append((corner, amplitude, thd, sndr))
    return rows, found


def table(header, rows):
    """An RST grid table."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[n]) for row in cells) for n in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    line = lambda row: "| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |"
    lines = [rule, line(header), rule.replace("-", "=")]
    for row in cells[1:]:
        lines += [line(row), rule]
    return lines


def write(rows, params, run_name, path):
    lines = [
        "Model records",
        "=============",
        "",
        "These figures come from the Python model of errors and noise, not from transistors. The",
        "model takes the V-I fit and dead-zone current of the ring amplifier's dead-zone pair, the",
        "timing of its output stage, its fine path and the capacitors of both integrators from the",
        "model bench at each corner. It integrates each active phase in the charge balance of its",
        "virtual ground, with each half of the output stage following its share of the V-I",
        "characteristic after a turn-on or turn-off delay and through a first-order lag, all three",
        "fitted to a fast ramp of the ring amplifier at the corner. The fine path adds a current",
        "proportional to the distance of the virtual ground from the path's own zero, seen through",
        "the lag of the amplifier's first stage and clipped at the path's source and sink currents.",
        "Its slope and zero come from a V-I sweep of the whole amplifier, and its clipping currents",
        "from that sweep against the pair's own.",
        f"Each active phase lasts {ACTIVE * 1e9:.2f} ns, from the rise of the integrator's transfer phase,",
        "which brings the step, to the fall of the next stage's early phase, which freezes the",
        "charge that stage has taken. kT/C of every switched capacitor is added to each sample",
        f"with a fixed seed ({SEED}).",
        "",
        f"Each record holds {COUNT} samples at 100 MS/s after {SETTLE_COUNT} samples of start-up, with a",
        f"coherent tone of {CYCLES} cycles ({CYCLES * 100e6 / COUNT / 1e6:.3f} MHz). THD counts harmonics 2 to 5",
        "and SNDR everything else from the first bin to 10 MHz. Amplitudes are differential peak to peak.",
        f"The figures are from the run `{run_name}`, and benches/model_records.py writes this page.",
        "",
    ]
    lines += table(["Corner", "Amplitude (Vpp)", "THD (dBc)", "SNDR (dB)"],
                   [(corner, f"{amplitude:.2f}", f"{thd:.1f}", f"{sndr:.1f}") for corner, amplitude, thd, sndr in rows])
    lines += ["", "The model bench of the same run gave these parameters and settled errors at 4.0 ns.", ""]
    summary = []
    for corner, found in params.items():
        timing = lambda half: "/".join(f"{found[f'{half}_{name}_ps']:.0f}" for name in ("on", "off", "lag"))
        summary.append((corner, timing("source"), timing("sink"), f"{found['vdz_mv']:.2f}",
                        f"{min(found['isource_ua'], found['isink_ua']):.0f}", f"{found['k_fine_ms']:.2f}",
                        f"{found['t_fine_ps']:.0f}", f"{found['fine_source_ua']:.1f}/{found['fine_sink_ua']:.1f}",
                        f"{found['settle_error_model_mv']:.2f}", f"{found['settle_error_transistors_mv']:.2f}"))
    lines += table(["Corner", "Source on/off/lag (ps)", "Sink on/off/lag (ps)", "V_dz (mV)", "I_ramp (uA)",
                    "k_fine (mS)", "t_fine (ps)", "Fine source/sink (uA)", "Model (mV)", "Transistors (mV)"],
                   summary)
    missed = [corner for corner, found in params.items() if not found["settle_agreement"] <= 1.0]
    if missed:
        lines += ["", f"The model misses the transistors' settled error by more than the specification allows at "
                  f"{', '.join(missed)}, so the records at those corners do not stand for the filter."]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/model_records")
    parser.add_argument("--doc", default="doc/model_records.rst")
    parser.add_argument("--run", required=True, help="name of the run, written into the document")
    parser.add_argument("--noiseless", action="store_true")
    arguments = parser.parse_args()
    rows, params = [], {}
    try:
        for corner in arguments.corners.split(","):
            found_rows, found = corner_records(corner, ROOT / arguments.out / corner, not arguments.noiseless)
            rows += found_rows
            params[corner] = found
            for row in found_rows:
                print(f"{row[0]} {row[1]:.2f} Vpp: thd_dbc = {row[2]:.2f}, sndr_db = {row[3]:.2f}")
    except (MeasurementError, OSError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    write(rows, params, arguments.run, ROOT / arguments.doc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
