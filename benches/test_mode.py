import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.ringamp import Runner, SimulationError
from elerin import MeasurementError
from elerin.liberty import clock_arc
from elerin.rawfile import read
from elerin.selftest import count_failures, sequencer_result

DECK = ROOT / "benches/test_mode.sp"

# the sequencer's output flops
# The kit has its libraries at 1.08 V and 125 C (slow) and 1.32 V and -40 C (fast) only, so
# the delays run long at both slow corners and short at ff_cold.
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
LIBRARIES = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C", "ff": "fast_1p32V_m40C"}
FLOP = ("sg13g2_dfrbp_1", "Q", "CLK")
CLOCK_EDGE = 50e-12   # the bench clock's edge
PIN_LOAD = 20e-15   # the core's gates on tinj and a route from the sequencer

# normal mode and the auto-zero cycle come first, so the window is judged from the first
# inject cycle on
JUDGED_FROM = 45e-9

# inject cycles of the sequencer's 64
INJECTIONS = 32


def flop_timing(process):
    """Parameters of the deck's flop outputs: delay to the start of a linear edge, and the edge.

    The Liberty gives delays between 50% points and transitions between its slew thresholds,
    so a linear edge of the full swing takes the transition over the threshold span and
    reaches 50% halfway.
    """
    if process not in LIBRARIES:
        raise MeasurementError(f"no library of the kit's flops for process {process}")
    path = Path(os.environ["PDK_ROOT"]) / LIBERTY.format(LIBRARIES[process])
    text = path.read_text()
    thresholds = {}
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        found = re.search(rf"\b{key}\s*:\s*([0-9.]+)\s*;", text)
        if not found:
            raise MeasurementError(f"{path.name} has no {key}")
        thresholds[key] = float(found[1])
    if any(thresholds[f"{kind}_threshold_pct_{edge}"] != 50 for kind in ("input", "output") for edge in ("rise", "fall")):
        raise MeasurementError(f"{path.name} measures delays at other than 50%")
    span = {edge: (thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"])
            / 100 / thresholds["slew_derate_from_library"] for edge in ("rise", "fall")}

    arc = clock_arc(text, *FLOP, CLOCK_EDGE * span["rise"], PIN_LOAD)
    timing = {}
    for edge in ("rise", "fall"):
        ramp = arc[f"{edge}_transition"] / span[edge]
        timing[f"flop_{edge}_ramp"] = ramp
        timing[f"flop_{edge}_delay"] = arc[f"cell_{edge}"] - ramp / 2
        if timing[f"flop_{edge}_delay"] <= 0:
            raise MeasurementError(f"{FLOP[0]} has a {edge} edge longer than twice its delay")
    return timing, arc


def deck(timing):
    """The test-mode deck on the corner's header and netlist.

    A cell that the netlist defines, the extracted first integrator among them, is not
    included again from spice/, and the flop parameters come first.
    """
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}
    lines = DECK.read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise MeasurementError(f"{DECK.name} has no title line")
    body = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}",
            ".param " + " ".join(f"{name}={value:.4g}" for name, value in timing.items())]
    for line in lines[1:]:
        include = re.fullmatch(r"\.include\s+(\S+)", line.strip(), re.IGNORECASE)
        if include:
            cell = re.fullmatch(r"spice/(\w+)\.spice", include[1])
            if not (cell and cell[1].lower() in defined):
                body.append(f".include {ROOT / include[1]}")
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(body) + "\n"


def judge(path, vdd):
    """Figures of a test-mode record: the sequencer's result against the window's decisions."""
    data = read(path)
    keep = data["time"] >= JUDGED_FROM
    injections, window_failures = count_failures(
        data["time"][keep], data["v(xdut.strobe)"][keep], data["v(tinj)"][keep],
        data["v(win_hi)"][keep], data["v(win_lo)"][keep], vdd=vdd)
    if injections != INJECTIONS:
        raise MeasurementError(f"{injections} injections judged, {INJECTIONS} expected")
    count = [data[f"v(fail{bit})"] for bit in range(6)]
    done, passed, failures = sequencer_result(data["time"], data["v(test_done)"], data["v(test_pass)"],
                                              count, vdd=vdd)
    return {"injections": injections, "test_done_ns": done * 1e9, "window_failures": window_failures,
            "failures": failures, "test_pass": int(passed), "count_mismatch": abs(failures - window_failures)}


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        timing, arc = flop_timing(os.environ["SIGNOFF_PROCESS"])
        runner = Runner(Path(os.environ["SIGNOFF_DIR"]))
        runner.run("test_mode", deck(timing))
        figures = judge(runner.folder / "test_mode.raw", vdd)
    except (MeasurementError, SimulationError, KeyError, ValueError, OSError) as error:
        print(f"test_mode: no failure count: {error!r}", file=sys.stderr)
        return 1

    figures = {"flop_rise_ps": arc["cell_rise"] * 1e12, "flop_fall_ps": arc["cell_fall"] * 1e12,
               **figures, "ngspice_cpu_s": runner.cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
