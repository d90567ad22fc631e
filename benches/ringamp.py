import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from elerin import MeasurementError
from elerin.rawfile import read
from elerin.ringamp import characteristic, loop_delay, trajectories

# cap_cmim sides in um, as drawn in the first integrator
CS_SIDE = 17.27
CA_SIDE = 12.6
CI_SIDE = 27.33
CL_SIDE = 25.8

RESET = 5e-9
SWEEP = 80e-3
SWEEP_TIME = 300e-9
RAMP = 120e-3
THRESHOLD = 1e-6

PERIOD = 25e-9
EDGE = 50e-12
GAP = 0.3e-9
EARLY = 0.15e-9
STEPS = [("p10", 10e-3), ("m10", -10e-3), ("p30", 30e-3), ("m30", -30e-3),
         ("p100", 100e-3), ("m100", -100e-3), ("fs", None)]
FULL_SCALE = 0.2
RESIDUE_STEPS = [name for name, kick in STEPS if kick is not None]


def cmim(side):
    return 1.5e-15 * side**2 + 40e-18 * 4 * side


# fixture capacitance
C_SAMPLE = 2 * cmim(CS_SIDE)
C_VG = C_SAMPLE + 2 * cmim(CA_SIDE)
C_I = cmim(CI_SIDE)
C_L = cmim(CL_SIDE)
C_KICK = C_VG + C_I * C_L / (C_I + C_L)

# C_load is the next-stage load on the output. psi keeps the form of the thesis, with the
# series pair of Ci and the virtual-ground capacitance in place of its 0.5 C_in (the same
# thing in its MDAC, where both are C_in). Both bounds assume a feedback factor of 1/2,
# and beta is 0.45 here, so the dead-zone ratio reads about 10% high. The linear bound
# leaves psi out, as the thesis does, so its ratio reads about 1.8 times high.
C_LOAD = C_L
PSI = C_L / (C_L + C_I * C_VG / (C_I + C_VG))
BETA = C_I / (C_I + C_VG)


class SimulationError(Exception):
    pass


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e9:.4f}n {v:.6g}" for t, v in points) + ")"


def clock(rise, fall):
    """Pulse source from the 50% instants of one period, high at zero when fall < rise."""
    edge = f"{EDGE * 1e12:g}p {EDGE * 1e12:g}p"
    if fall < rise:
        return (f"pulse({{vdd}} 0 {(fall - EDGE / 2) * 1e9:.4f}n {edge} "
                f"{(rise - fall - EDGE) * 1e9:.4f}n {PERIOD * 1e9:g}n)")
    return (f"pulse(0 {{vdd}} {(rise - EDGE / 2) * 1e9:.4f}n {edge} "
            f"{(fall - rise - EDGE) * 1e9:.4f}n {PERIOD * 1e9:g}n)")


def deck(title, body, saves, tran, raw):
    lines = [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".option method=gear reltol=1e-4",
        "vdd vdd 0 {vdd}",
        *body,
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        tran,
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """Run one deck and return its raw record. ngspice can exit 0 after an error."""
    path = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    path.write_text(text)
    raw.unlink(missing_ok=True)
    with log.open("w") as stream:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                             stderr=subprocess.STDOUT)
    for line in log.read_text(errors="replace").splitlines():
        lower = line.lower()
        if lower.startswith("error") or "aborted" in lower or "too small" in lower:
            raise SimulationError(f"{name}: {line.strip()}")
    if run.returncode:
        raise SimulationError(f"{name}: ngspice exited with {run.returncode}, see {log}")
    return read(raw)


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


def static_sweeps(folder):
    start = RESET + 7e-9
    middle = start + SWEEP_TIME
    stop = middle + SWEEP_TIME
    ramp = [(0, 0), (RESET + 1e-9, 0), (RESET + 3e-9, -SWEEP), (start, -SWEEP),
            (middle, SWEEP), (stop, -SWEEP)]
    text = deck("ring amplifier, V-I sweep with the output held", vi_fixture(ramp),
                ["v(vg)", "i(vout)", "v(vcmx)"], f"tran 50p {stop * 1e9:g}n", "vi.raw")
    wave = simulate(folder, "vi", text)

    t, vg, current = wave["time"], wave["v(vg)"], wave["i(vout)"]
    level = np.interp(RESET - EDGE, t, vg)
    vcmx = np.interp(RESET - EDGE, t, wave["v(vcmx)"])
    up = (t >= start) & (t <= middle)
    down = (t >= middle) & (t <= stop)
    # i(vout) flows into the held node's source, so it is the current the amplifier sources
    fit = characteristic([(vg[up] - level, current[up]), (vg[down] - level, current[down])],
                         THRESHOLD)
    return fit, level, vcmx


def fast_ramps(folder, rate):
    hold = 8e-9
    travel = 2 * RAMP / rate
    start = RESET + 8e-9
    ramp = [(0, 0), (RESET + 1e-9, 0), (RESET + 3e-9, -RAMP), (start, -RAMP),
            (start + travel, RAMP), (start + travel + hold, RAMP),
            (start + 2 * travel + hold, -RAMP), (start + 2 * travel + 2 * hold, -RAMP)]
    stop = ramp[-1][0]
    text = deck("ring amplifier, fast ramps through the dead zone with the output held",
                vi_fixture(ramp), ["v(vg)", "i(vout)"], f"tran 2p {stop * 1e9:g}n", "td.raw")
    wave = simulate(folder, "td", text)

    t, vg = wave["time"], wave["v(vg)"]
    level = np.interp(RESET - EDGE, t, vg)
    late = t >= start - 1e-9
    return t[late], vg[late] - level, wave["i(vout)"][late]


def input_levels(vdd, offset):
    """Input per cycle for the wanted kicks at vg, net of the vcmx offset on the top plate."""
    levels = []
    for _, kick in STEPS:
        if kick is None:
            kick = -FULL_SCALE * C_I / C_KICK
        charge = kick * C_KICK - C_VG * offset
        levels.append(vdd / 2 - charge / C_SAMPLE)
    return levels


def integrator_steps(folder, vdd, offset):
    levels = input_levels(vdd, offset)
    points = [(0, levels[0])]
    for cycle, level in enumerate(levels[1:], start=1):
        change = (cycle - 1) * PERIOD + RESET + 10e-9
        points += [(change, levels[cycle - 1]), (change + 1e-9, level)]
    stop = len(levels) * PERIOD + GAP + 1e-9

    sample_end = RESET - GAP
    body = [
        "x1 vg out p2b p2 vbp vbn vdd 0 elerin_ringamp",
        "xb vcmb vcmx vbp vbn vdd 0 elerin_bias",
        "vcm vcm0 0 {vdd/2}",
        "rcm vcm0 vcm 50",
        f"vin vin0 0 {pwl(points)}",
        "rin vin0 vin 50",
        f"vp1 p1 0 {clock(PERIOD + GAP, sample_end)}",
        f"vp1b p1b 0 {clock(sample_end, PERIOD + GAP)}",
        f"vp1e p1e 0 {clock(PERIOD + GAP, sample_end - EARLY)}",
        f"vp1eb p1eb 0 {clock(sample_end - EARLY, PERIOD + GAP)}",
        f"vp2 p2 0 {clock(RESET, PERIOD)}",
        f"vp2b p2b 0 {clock(PERIOD, RESET)}",
        "xsa1 vin sb1 p1 p1b vdd 0 elerin_tgate wn=10u wp=20u",
        "xsm1 vcm sb1 p2 p2b vdd 0 elerin_tgate wn=10u wp=20u",
        f"xcs1 tp sb1 cap_cmim w={CS_SIDE}u l={CS_SIDE}u",
        "xsa2 vin sb2 p1 p1b vdd 0 elerin_tgate wn=10u wp=20u",
        "xsm2 vcm sb2 p2 p2b vdd 0 elerin_tgate wn=10u wp=20u",
        f"xcs2 tp sb2 cap_cmim w={CS_SIDE}u l={CS_SIDE}u",
        f"xca tp vcm cap_cmim w={CA_SIDE}u l={CA_SIDE}u",
        f"xcb tp vcm cap_cmim w={CA_SIDE}u l={CA_SIDE}u",
        "xstx vcmx tp p1e p1eb vdd 0 elerin_tgate wn=10u wp=20u",
        "xstg vg tp p2 p2b vdd 0 elerin_tgate wn=10u wp=20u",
        f"xci vg out cap_cmim w={CI_SIDE}u l={CI_SIDE}u",
        f"xcl out 0 cap_cmim w={CL_SIDE}u l={CL_SIDE}u",
        # the output floats in reset, so the operating point needs its level
        f".ic v(out)={vdd / 2:.4f}",
    ]
    text = deck("ring amplifier in a half integrator, steps of both signs", body,
                ["v(vg)", "v(out)", "v(p2)"], f"tran 10p {stop * 1e9:g}n", "steps.raw")
    wave = simulate(folder, "steps", text)

    phases = trajectories(wave["time"], wave["v(out)"], wave["v(vg)"], wave["v(p2)"], vdd=vdd)
    if len(phases) != len(STEPS):
        raise MeasurementError(f"found {len(phases)} active phases, expected {len(STEPS)}")
    return {name: phase for (name, _), phase in zip(STEPS, phases)}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        fit, level, vcmx = static_sweeps(folder)
        # fast ramps run at the rate a slewing integrator drives its virtual ground
        rate = BETA * PSI * fit.i_ramp / C_LOAD
        td_source, td_sink = loop_delay(*fast_ramps(folder, rate), fit)
        steps = integrator_steps(folder, vdd, vcmx - level)
    except (KeyError, ValueError, OSError, SimulationError) as error:
        print(f"ringamp: {error}", file=sys.stderr)
        return 1

    td = max(td_source, td_sink)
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
        "td_ps": td * 1e12,
        "td_source_ps": td_source * 1e12,
        "td_sink_ps": td_sink * 1e12,
        "ramp_rate_mv_ns": rate * 1e-6,
        "cload_ff": C_LOAD * 1e15,
        "psi": PSI,
        "delay_ratio_linear": td / (math.pi * C_LOAD / fit.k),
        "delay_ratio_deadzone": td / (2 * fit.width * C_LOAD / (PSI * fit.i_ramp)),
        "vcmx_offset_mv": (vcmx - level) * 1e3,
    }
    for name, phase in steps.items():
        figures[f"kick_{name}_mv"] = phase.kick * 1e3
        figures[f"ring_pp_{name}_mv"] = phase.pp * 1e3
        figures[f"vg_residue_{name}_mv"] = phase.residue * 1e3
    figures["ring_pp_mv"] = max(phase.pp for phase in steps.values()) * 1e3
    residues = [steps[name].residue for name in RESIDUE_STEPS]
    figures["vg_residue_spread_mv"] = (max(residues) - min(residues)) * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
