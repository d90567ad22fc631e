import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from elerin import MeasurementError
from elerin.rawfile import read
from elerin.selftest import count_failures

# the first four cycles settle the filter and are not judged
JUDGED_FROM = 40e-9

# inject cycles that benches/test_mode.sp runs
INJECTIONS = 8


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        data = read(Path(os.environ["SIGNOFF_DIR"]) / "test_mode.raw")
        keep = data["time"] >= JUDGED_FROM
        injections, failures = count_failures(
            data["time"][keep], data["v(xdut.strobe)"][keep], data["v(tinj)"][keep],
            data["v(win_hi)"][keep], data["v(win_lo)"][keep], vdd=vdd)
    except (MeasurementError, KeyError, ValueError, OSError) as error:
        print(f"test_mode: no failure count: {error!r}", file=sys.stderr)
        return 1

    print(f"injections = {injections}")
    if injections != INJECTIONS:
        print(f"test_mode: {injections} injections judged, {INJECTIONS} expected", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
