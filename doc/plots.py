"""Datasheet curves from the run folders of a sign-off (make plots)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.ringamp import EDGE, RESET, SWEEP_START
from elerin import edges, pulses
from elerin.rawfile import read
from elerin.spectrum import sample_phase_ends

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
VDD = {"tt": 1.2, "ss_hot": 1.14, "ss_cold": 1.14, "ff_cold": 1.26}
PERIOD = 10e-9
RECORD = 256


RUN = "the sign-off run in build/signoff"


def footer(figure, source):
    figure.text(0.01, 0.01, f"drawn by doc/plots.py from {RUN}, {source.relative_to(SPEC)}", fontsize=6,
                color="gray")


def save(figure, name):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc" / name, dpi=110)
    plt.close(figure)


# coefficients of the drawn capacitor ratios
K_IN, K1, K2, RHO = 0.4, 0.4, 0.617, 0.43


def gain(spec):
    frequency = np.logspace(5, np.log10(45e6), 400)
    z = np.exp(2j * np.pi * frequency / 100e6)
    ideal = K2 * K_IN * z / ((z - 1) * (z - RHO) + K1 * K2 * z)
    figures = {}
    for line in (spec / "values.csv").read_text().splitlines()[1:]:
        row, where, value = line.split(",")[:3]
        if row in ("function", "gain_10mhz") and where in CORNERS:
            figures[row, where] = float(value)

    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.semilogx(frequency / 1e6, 20 * np.log10(np.abs(ideal)), color="black", linewidth=0.9,
                  label="ideal damped LDI loop (model)")
    for corner in CORNERS:
        passband = figures[("function", corner)]
        axes.plot([1, 10], [passband, passband + figures[("gain_10mhz", corner)]], "o", markersize=4,
                  label=f"transistors, {corner}")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-25, 3)
    axes.set_title("filter gain, ideal loop and whole filter on transistors")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    footer(figure, spec / "values.csv")
    save(figure, "gain.png")


def thd_spectrum(spec):
    data = read(spec / "filter_thd/tt/filter_thd.raw")
    out = sample_phase_ends(data["time"], data["v(outp)"] - data["v(outn)"], data["v(xdut.p1)"], vdd=VDD["tt"])
    record = out[-RECORD:]
    window = np.fft.rfft(record - record.mean())
    power = np.abs(window) ** 2
    db = 10 * np.log10(np.maximum(power / power.max(), 1e-16))
    frequency = np.arange(len(db)) / (RECORD * PERIOD)

    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(frequency / 1e6, db, drawstyle="steps-mid", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power relative to the tone (dB)")
    axes.set_ylim(-120, 5)
    axes.set_title("output spectrum at tt, 1.953 MHz, 1 Vpp differential, 256 samples")
    axes.grid(alpha=0.3)
    footer(figure, spec / "filter_thd/tt")
    save(figure, "thd_spectrum.png")


def settling(spec):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        data = read(spec / f"integrator_step/{corner}/integrator_step.raw")
        t = data["time"]
        v = data["v(xdut.v1p)"] - data["v(xdut.v1n)"]
        # the stretched phase 2 is the longest pulse
        starts, ends = pulses(*edges(t, data["v(xdut.p2)"], VDD[corner]))
        start = starts[np.argmax(ends - starts)]
        shown = (t >= start) & (t <= start + 20e-9)
        final = v[shown][-1]
        axes.plot((t[shown] - start) * 1e9, (v[shown] - final) * 1e3, label=corner, linewidth=0.9)
    axes.axvline(4.0, color="gray", linestyle=":")
    axes.axhspan(-2.5, 2.5, color="gray", alpha=0.15)
    axes.set_ylim(-60, 60)
    axes.set_xlabel("time from the start of phase 2 (ns)")
    axes.set_ylabel("error against the 20 ns value (mV)")
    axes.set_title("first integrator, 1 Vpp differential step, schematic")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    footer(figure, spec / "integrator_step")
    save(figure, "settling.png")


def characteristic(spec):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        data = read(spec / f"ringamp/{corner}/vi.raw")
        t, vg, current = data["time"], data["v(vg)"], data["i(vout)"]
        level = np.interp(RESET - EDGE, t, vg)
        swept = t >= SWEEP_START
        axes.plot((vg[swept] - level) * 1e3, current[swept] * 1e6, label=corner, linewidth=0.8)
    axes.set_xlim(-80, 80)
    axes.set_xlabel("virtual ground from its reset level (mV)")
    axes.set_ylabel("output current sourced (uA)")
    axes.set_title("ring amplifier V-I characteristic, output held, schematic")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    footer(figure, spec / "ringamp")
    save(figure, "vi_characteristic.png")


def main(argv):
    global RUN, SPEC
    spec = SPEC = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/elerin/spec"
    if len(argv) > 2:
        RUN = argv[2]
    if not spec.is_dir():
        sys.exit(f"{spec} holds no sign-off runs; run 'make test' first")
    gain(spec)
    thd_spectrum(spec)
    settling(spec)
    characteristic(spec)


if __name__ == "__main__":
    main(sys.argv)
