"""ngspice CPU time of a sign-off, summed over its runs.

Every deck ends by printing the CPU time of its own ngspice process (benches/ngspice_cpu.sh),
and every command bench prints the CPU time of the ngspice runs it started, as the figure
ngspice_cpu_s. A run folder holds run.log for a deck or command.log for a command.
"""
import re
import sys
from pathlib import Path

BUDGET_MINUTES = 150.0
FIGURE = re.compile(r"^ngspice_cpu_s = ([0-9.]+)\s*$", re.MULTILINE)
LOGS = ("run.log", "command.log")


def run_folders(root):
    """Each folder under root in which signoff started a deck in ngspice or a command.

    A planted fault's folder also holds a run.log, of the sign-off run on the patched copy,
    whose own bench folders lie below it.
    """
    decks = {log.parent for log in Path(root).rglob("run.log.cmd") if "ngspice" in log.read_text()}
    commands = {log.parent for log in Path(root).rglob("command.log.cmd")}
    return sorted(decks | commands)


def run_seconds(folder):
    """The run's ngspice CPU time, or None where the run printed none."""
    for name in LOGS:
        log = folder / name
        if log.exists():
            found = FIGURE.findall(log.read_text(errors="replace"))
            return float(found[-1]) if found else None
    return None


def summary(root):
    folders = run_folders(root)
    seconds = {folder: run_seconds(folder) for folder in folders}
    measured = [value for value in seconds.values() if value is not None]
    missing = [folder for folder, value in seconds.items() if value is None]
    return len(folders), sum(measured), missing


def pending_keys(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path("build/signoff")
    pending = Path(argv[2]) if len(argv) > 2 else Path("signoff/pending")
    count, total, missing = summary(root)
    if not count:
        print(f"ngspice CPU time: no runs under {root}")
        return 1
    minutes = total / 60
    print(f"ngspice CPU time of the sign-off: {total:.0f} s = {minutes:.1f} min summed over "
          f"{count} runs (budget {BUDGET_MINUTES:g} min)")
    if missing:
        print(f"ngspice CPU time not measured in {len(missing)} runs, so the sum is incomplete:")
        for folder in missing:
            print(f"  {folder}")
        return 1
    if minutes > BUDGET_MINUTES:
        if "cpu_budget" in pending_keys(pending):
            print("over budget: the sum stands on the pending list as cpu_budget")
            return 0
        print("over budget")
        return 1
    if "cpu_budget" in pending_keys(pending):
        print("within budget, so the pending row cpu_budget no longer holds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
