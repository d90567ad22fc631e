import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from elerin.rawfile import read
from elerin.settling import settle_error

# k_in times the 1 V differential input step
EXPECTED_STEP = 0.4

vdd = float(os.environ["SIGNOFF_VDD"])
folder = Path(os.environ["SIGNOFF_DIR"])

for raw, t_settle, name in (("integrator_step.raw", 4.0e-9, "settle_error_mv"),
                            ("integrator_step_150m.raw", 2.6e-9, "settle_error_150m_mv")):
    data = read(folder / raw)
    v1 = data["v(xdut.v1p)"] - data["v(xdut.v1n)"]
    result = settle_error(data["time"], v1, data["v(xdut.p2)"], vdd=vdd, t_settle=t_settle,
                          expected_step=EXPECTED_STEP)
    print(f"{name} = {result['error_abs'] * 1e3:.4f}")
    if name == "settle_error_mv":
        print(f"step_v = {result['step']:.4f}")
