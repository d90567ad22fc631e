import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from elerin import MeasurementError
from elerin.rawfile import read
from elerin.selftest import count_failures, sequencer_result

# normal mode and the auto-zero cycle come first, so the window is judged from the first
# inject cycle on
JUDGED_FROM = 45e-9

# inject cycles of the sequencer's 64
INJECTIONS = 32


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        data = read(Path(os.environ["SIGNOFF_DIR"]) / "test_mode.raw")
        keep = data["time"] >= JUDGED_FROM
        injections, window_failures = count_failures(
            data["time"][keep], data["v(xdut.strobe)"][keep], data["v(tinj)"][keep],
            data["v(win_hi)"][keep], data["v(win_lo)"][keep], vdd=vdd)
        count = [data[f"v(fail{bit})"] for bit in range(6)]
        done, passed, failures = sequencer_result(data["time"], data["v(test_done)"], data["v(test_pass)"],
                                                  count, vdd=vdd)
    except (MeasurementError, KeyError, ValueError, OSError) as error:
        print(f"test_mode: no failure count: {error!r}", file=sys.stderr)
        return 1

    print(f"injections = {injections}")
    if injections != INJECTIONS:
        print(f"test_mode: {injections} injections judged, {INJECTIONS} expected", file=sys.stderr)
        return 1
    print(f"test_done_ns = {done * 1e9:.2f}")
    print(f"window_failures = {window_failures}")
    print(f"failures = {failures}")
    print(f"test_pass = {int(passed)}")
    print(f"count_mismatch = {abs(failures - window_failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
