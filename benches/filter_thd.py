import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from elerin import MeasurementError
from elerin.rawfile import read
from elerin.spectrum import sample_phase_ends, thd_dbc

RECORD = 256
TONE_BIN = 5
PERIOD = 10e-9

vdd = float(os.environ["SIGNOFF_VDD"])
data = read(Path(os.environ["SIGNOFF_DIR"]) / "filter_thd.raw")
t = data["time"]
phase = data["v(xdut.p1)"]

out = sample_phase_ends(t, data["v(outp)"] - data["v(outn)"], phase, vdd=vdd)
if len(out) < RECORD:
    sys.exit(f"filter_thd: only {len(out)} samples, {RECORD} needed")
print(f"thd_dbc = {thd_dbc(out[-RECORD:], TONE_BIN):.3f}")

# supply power over the record, whole cycles only
start = t[-1] - RECORD * PERIOD
window = t >= start
if np.count_nonzero(window) < 100:
    raise MeasurementError("too few points in the power window")
current = -np.trapezoid(data["i(vdd)"][window], t[window]) / (t[window][-1] - t[window][0])
print(f"power_mw = {vdd * current * 1e3:.4f}")

# ngspice's own analysis time for this run, from its rusage report
log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
if not found:
    raise MeasurementError("run.log has no analysis time in its rusage report")
print(f"cpu_s = {float(found[-1]):.1f}")

# swing of each integrator output per side, about mid-rail
for name, node in (("v1", "xdut.v1"), ("v2", "")):
    sides = [data[f"v({node or 'out'}{side})"][window] for side in "pn"]
    print(f"{name}_swing_v = {max(np.max(np.abs(s - vdd / 2)) for s in sides):.4f}")
