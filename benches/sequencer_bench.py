import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from elerin import MeasurementError
from elerin.logic import bench_cases, reset_failures

RTL = [ROOT / "rtl" / "elerin_selftest.sv"]
RESET_TEST = [ROOT / "tb" / "elerin_selftest_reset_tb.sv"]
BENCH = [ROOT / "tb" / "elerin_window_model.sv", ROOT / "tb" / "elerin_selftest_tb.sv"]
TIMEOUT = 300


class ToolError(RuntimeError):
    """A tool that is missing, failed or ran out of time."""


def run(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ToolError(f"{command[0]}: {error}") from None
    if done.returncode != 0:
        raise ToolError(f"{' '.join(map(str, command))} exited with {done.returncode}:\n"
                        f"{done.stdout}{done.stderr}")
    return done.stdout


def simulate(name, sources, folder):
    """Compile with Icarus and run; return what the simulation printed."""
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)], folder)
    text = run(["vvp", "-n", str(image)], folder)
    (folder / f"{name}.log").write_text(text)
    return text


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"sequencer_bench: {tool} is not installed", file=sys.stderr)
            return 2

    own = os.environ.get("SIGNOFF_DIR")
    folder = Path(own) if own else Path(tempfile.mkdtemp(prefix="sequencer-bench-"))
    try:
        reset = reset_failures(simulate("reset_test", RTL + RESET_TEST, folder))
        cases = bench_cases(simulate("selftest_bench", RTL + BENCH, folder))
    except (ToolError, MeasurementError) as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        return 1
    finally:
        if not own:
            shutil.rmtree(folder, ignore_errors=True)

    failed = [name for name, passed in cases.items() if not passed]
    print(f"reset_failures = {reset}")
    print(f"cases = {len(cases)}")
    print(f"failed_cases = {len(failed)}")
    for name in failed:
        print(f"sequencer_bench: case {name} failed", file=sys.stderr)
    print(f"failures = {reset + len(failed)}")
    # the sign-off sums ngspice time over every run, and this one starts none
    print("ngspice_cpu_s = 0.00")
    return 0


if __name__ == "__main__":
    sys.exit(main())
