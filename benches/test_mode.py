import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from elerin.rawfile import read
from elerin.selftest import count_failures

# the first four cycles settle the filter and are not judged
JUDGED_FROM = 40e-9

vdd = float(os.environ["SIGNOFF_VDD"])
data = read(Path(os.environ["SIGNOFF_DIR"]) / "test_mode.raw")
keep = data["time"] >= JUDGED_FROM
injections, failures = count_failures(
    data["time"][keep], data["v(xdut.strobe)"][keep], data["v(tinj)"][keep],
    data["v(win_hi)"][keep], data["v(win_lo)"][keep], vdd=vdd)
print(f"injections = {injections}")
print(f"failures = {failures}")
