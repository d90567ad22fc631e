import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from elerin import MeasurementError, cpu_line
from elerin.rawfile import read
from elerin.settling import settle_error, step_gain

# k_in times the 1 V differential input step
EXPECTED_STEP = 0.4

vdd = float(os.environ["SIGNOFF_VDD"])
folder = Path(os.environ["SIGNOFF_DIR"])
sample = os.environ.get("SIGNOFF_SEED", "")


def measure(raw, t_settle):
    data = read(folder / raw)
    v1 = data["v(xdut.v1p)"] - data["v(xdut.v1n)"]
    return settle_error(data["time"], v1, data["v(xdut.p2)"], vdd=vdd, t_settle=t_settle,
                        expected_step=EXPECTED_STEP)


result = measure("integrator_step.raw", 4.0e-9)
# the gain is judged on the increment over the whole cycle, what the next stage samples; the
# step from 50 ps before the stretched phase leaves out the held output's move between phases
gain = step_gain(result["increment"], EXPECTED_STEP)
print(f"settle_error_mv = {result['error_abs'] * 1e3:.4f}")
print(f"step_v = {result['step']:.4f}")
print(f"increment_v = {result['increment']:.4f}")
print(f"step_gain = {gain['gain']:.5f}")
print(f"step_gain_deviation_pct = {gain['deviation_pct']:.3f}")
print(f"step_gain_error_pct = {gain['error_pct']:.3f}")

# The deck runs the 150 MS/s record in nominal runs only. A mismatch sample that holds one
# means the deck's switch has failed, so that sample fails.
stretch = folder / "integrator_step_150m.raw"
if sample and stretch.exists():
    sys.exit(f"integrator_step: mismatch sample {sample} ran the 150 MS/s record")

# The 150 MS/s figure serves a stretch row only, so a record that can't be judged is
# reported as such and leaves the 100 MS/s figure standing.
if not sample:
    try:
        fast = measure(stretch.name, 2.6e-9)
    except MeasurementError as error:
        print(f"settle_error_150m_mv not measured: {error}")
    else:
        print(f"settle_error_150m_mv = {fast['error_abs'] * 1e3:.4f}")

print(cpu_line(folder))
