import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from elerin import MeasurementError
from elerin.rawfile import read
from elerin.spectrum import gain_db, sample_phase_ends

RECORD = 200
BIN_1MHZ = 2
BIN_10MHZ = 20

vdd = float(os.environ["SIGNOFF_VDD"])
data = read(Path(os.environ["SIGNOFF_DIR"]) / "filter_gain.raw")
t = data["time"]
phase = data["v(xdut.p1)"]

# the output is valid at the end of phase 1, where the next stage samples it
out = sample_phase_ends(t, data["v(outp)"] - data["v(outn)"], phase, vdd=vdd)
inp = sample_phase_ends(t, data["v(inp)"] - data["v(inn)"], phase, vdd=vdd, hold_check=False)
if len(out) < RECORD:
    sys.exit(f"filter_gain: only {len(out)} samples, {RECORD} needed")
out, inp = out[-RECORD:], inp[-RECORD:]

# Each tone is judged on its own bin, so a record that is not coherent at 10 MHz leaves
# that figure unmeasured (and its row failing) without voiding the passband figure.
gain_1m = gain_db(out, inp, BIN_1MHZ)
print(f"passband_gain_db = {gain_1m:.4f}")
try:
    gain_10m = gain_db(out, inp, BIN_10MHZ)
except MeasurementError as error:
    print(f"gain_10m_rel_db not measured: {error}")
else:
    print(f"gain_10m_rel_db = {gain_10m - gain_1m:.4f}")
