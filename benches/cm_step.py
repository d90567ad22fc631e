import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from elerin import MeasurementError
from elerin.common_mode import decay_factor
from elerin.rawfile import read
from elerin.spectrum import sample_phase_ends

STEP_TIME = 100.3e-9

# integrator outputs and the phase at whose end each is valid
OUTPUTS = (("v1", "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.p2)"),
           ("v2", "v(outp)", "v(outn)", "v(xdut.p1)"))


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        data = read(Path(os.environ["SIGNOFF_DIR"]) / "cm_step.raw")
        t = data["time"]
        factors = {}
        for name, p, n, phase in OUTPUTS:
            common = (data[p] + data[n]) / 2
            samples = sample_phase_ends(t, common, data[phase], vdd=vdd, hold_check=False)
            ends = sample_phase_ends(t, t, data[phase], vdd=vdd, hold_check=False)
            start = int(np.argmax(ends > STEP_TIME))
            factors[name] = decay_factor(samples, start)
            print(f"cm_samples_after_step_{name} = {len(samples) - start}")
    except (MeasurementError, KeyError, ValueError, OSError) as error:
        print(f"cm_step: no decay factor: {error!r}", file=sys.stderr)
        return 1

    for name, factor in factors.items():
        print(f"cm_decay_{name} = {factor:.4f}")
    print(f"cm_decay = {max(factors.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
