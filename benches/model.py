import os
import re
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.ringamp import (FINE_SPAN, INT1, INT2, THRESHOLD, Runner, SimulationError, corner_loads, fast_ramps,
                             pair_netlist, stage_one_output, static_sweeps, vi_sweeps)
from elerin import MeasurementError
from elerin.model import Ringamp, dead_zone, fine_limits, fit_timing, settled_error, with_fine_path
from elerin.rawfile import read
from elerin.residue import crossings, slowest
from elerin.ringamp import fine_slope, loop_delay
from elerin.settling import settle_error

SETTLE_INSTANT = 4.0e-9
GUARD = 50e-12
EXPECTED_STEP = 0.4
INPUT_STEP = 1.0
STEP_DECK = ROOT / "benches/integrator_step.sp"
CELLS_FROM_NETLIST = ("elerin_clkgen", "elerin_bias", "elerin_tgate", "elerin_ringamp")


def step_deck():
    """The first integrator step deck at 100 MS/s alone, on the corner's header and netlist.

    The deck's own cell includes are replaced by the netlist, except the first integrator,
    which the netlist does not hold, and its control lines end with the 100 MS/s record.
    """
    lines = STEP_DECK.read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise MeasurementError(f"{STEP_DECK.name} has no title line")
    body = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    found = set()
    cut = False
    for line in lines[1:]:
        include = re.fullmatch(r"\.include\s+spice/(\w+)\.spice", line.strip(), re.IGNORECASE)
        if include:
            name = include.group(1).lower()
            found.add(name)
            if name not in CELLS_FROM_NETLIST:
                body.append(f".include {ROOT / 'spice' / (name + '.spice')}")
            continue
        if line.strip().lower() == ".endc":
            cut = False
        if not cut:
            body.append(line)
        if line.strip().startswith("write integrator_step.raw"):
            cut = True
    if "elerin_int1" not in found or not any(line.strip().startswith("write integrator_step.raw") for line in body):
        raise MeasurementError(f"{STEP_DECK.name} no longer has the first integrator or its 100 MS/s record")
    return "\n".join(body) + "\n"


def transistor_step(runner, vdd):
    runner.run("integrator_step", step_deck())
    wave = read(runner.folder / "integrator_step.raw")
    v1 = wave["v(xdut.v1p)"] - wave["v(xdut.v1n)"]
    return settle_error(wave["time"], v1, wave["v(xdut.p2)"], vdd=vdd, t_settle=SETTLE_INSTANT,
                        expected_step=EXPECTED_STEP)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        runner = Runner(folder)

        # capacitors of both integrators' sides at the corner
        _, loads = corner_loads(runner, netlist)
        load, load2 = loads[INT1.name], loads[INT2.name]

        # V-I fit, dead-zone current and loop delay of the dead-zone pair
        a1 = stage_one_output(netlist)
        pair = pair_netlist(folder, netlist)
        fit, a1_low, a1_high, sweeps = static_sweeps(runner, a1, pair)
        tail, floor = dead_zone(sweeps, fit, THRESHOLD)
        rate = load.beta * load.psi * fit.i_ramp / load.load
        (t, v, stage, i), = fast_ramps(runner, a1, [rate], pair)
        td_source, td_sink = loop_delay(t, v, i, fit)

        # fine path from the whole amplifier; its loop delay is stage one's lag alone
        whole, _ = vi_sweeps(runner, "vi_fine", a1, netlist)
        k_fine, zero = fine_slope(whole, FINE_SPAN)
        fine_source, fine_sink = fine_limits(whole, sweeps)
        t_fine = slowest(crossings(t, v, stage, i, fit, a1_low, a1_high)).lag_one

        # transistors
        measured = transistor_step(runner, vdd)
    except (KeyError, ValueError, OSError, SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    try:
        static = Ringamp(fit.low, fit.high, fit.k_source, fit.k_sink, fit.i_source, fit.i_sink, THRESHOLD, tail, floor)
        source, sink, misfit = fit_timing(t, v, i, static)
        ringamp = with_fine_path(replace(static, source=source, sink=sink), k_fine, zero, t_fine,
                                 fine_source, fine_sink)
        # each side's input branch takes half of the differential input step
        step = load.inputs["in"] * INPUT_STEP / load.feedback
        end = measured["t_fall"] - measured["t_rise"] - GUARD
        model = abs(settled_error(load, ringamp, step, SETTLE_INSTANT, end))
        transistors = measured["error_abs"]
        agreement = abs(model - transistors) / max(0.3 * transistors, 0.5e-3)
    except (KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("the settled error of the model comes from the model, the other from the transistors of the schematic")
    figures = {
        "settle_agreement": agreement,
        "settle_error_model_mv": model * 1e3,
        "settle_error_transistors_mv": transistors * 1e3,
        "step_model_v": step,
        "step_transistors_v": measured["step"],
        "phase_ns": end * 1e9,
        "vdz_mv": fit.width * 1e3,
        "vdz_low_mv": fit.low * 1e3,
        "vdz_high_mv": fit.high * 1e3,
        "a1_deadzone_mv": (a1_low - a1_high) * 1e3,
        "k_source_ms": fit.k_source * 1e3,
        "k_sink_ms": fit.k_sink * 1e3,
        "isource_ua": fit.i_source * 1e6,
        "isink_ua": fit.i_sink * 1e6,
        "td_source_ps": td_source * 1e12,
        "td_sink_ps": td_sink * 1e12,
        "source_on_ps": source.on * 1e12,
        "source_off_ps": source.off * 1e12,
        "source_lag_ps": source.lag * 1e12,
        "sink_on_ps": sink.on * 1e12,
        "sink_off_ps": sink.off * 1e12,
        "sink_lag_ps": sink.lag * 1e12,
        "ramp_misfit_ua": misfit * 1e6,
        "tail_mv": tail * 1e3,
        "floor_na": floor * 1e9,
        "k_fine_ms": k_fine * 1e3,
        "fine_zero_mv": zero * 1e3,
        "t_fine_ps": t_fine * 1e12,
        "fine_source_ua": fine_source * 1e6,
        "fine_sink_ua": fine_sink * 1e6,
        "cvg_ff": load.vg * 1e15,
        "cfb_ff": load.feedback * 1e15,
        "cload_ff": load.load * 1e15,
        "cvg_int2_ff": load2.vg * 1e15,
        "cfb_int2_ff": load2.feedback * 1e15,
        "cload_int2_ff": load2.load * 1e15,
        "psi": load.psi,
        "beta": load.beta,
        "ngspice_cpu_s": runner.cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
