import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from elerin import MeasurementError, cpu_line
from elerin.common_mode import pair_levels
from elerin.rawfile import read
from elerin.spectrum import sample_phase_ends, thd_dbc

RECORD = 256
TONE_BIN = 5
PERIOD = 10e-9


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        data = read(folder / "filter_thd.raw")
        t = data["time"]

        out = sample_phase_ends(t, data["v(outp)"] - data["v(outn)"], data["v(xdut.p1)"], vdd=vdd)
        if len(out) < RECORD:
            raise MeasurementError(f"only {len(out)} samples, {RECORD} needed")
        thd = thd_dbc(out[-RECORD:], TONE_BIN)

        # supply power over the record, whole cycles only
        window = t >= t[-1] - RECORD * PERIOD
        if np.count_nonzero(window) < 100:
            raise MeasurementError("too few points in the power window")
        current = -np.trapezoid(data["i(vdd)"][window], t[window]) / (t[window][-1] - t[window][0])

        # swing of each integrator output, the larger side about mid-rail
        swings = {}
        for name, node in (("v1", "xdut.v1"), ("v2", "out")):
            sides = [data[f"v({node}{side})"][window] for side in "pn"]
            swings[name] = max(np.max(np.abs(s - vdd / 2)) for s in sides)

        # common mode and extremes of both integrators over the same window
        levels = {name: pair_levels(t, data[f"v({node}p)"], data[f"v({node}n)"], vdd=vdd,
                                    start=t[-1] - RECORD * PERIOD)
                  for name, node in (("v1", "xdut.v1"), ("out", "out"))}
    except (MeasurementError, KeyError, ValueError, OSError) as error:
        print(f"filter_thd: {error!r}", file=sys.stderr)
        return 1

    print(f"thd_dbc = {thd:.3f}")
    print(f"power_mw = {vdd * current * 1e3:.4f}")
    print(cpu_line(folder))
    for name, swing in swings.items():
        print(f"{name}_swing_v = {swing:.4f}")
    print(f"output_cm_offset_mv = {levels['out']['offset'] * 1e3:.3f}")
    print(f"output_cm_error_mv = {levels['out']['offset_magnitude'] * 1e3:.3f}")
    print(f"v1_cm_offset_mv = {levels['v1']['offset'] * 1e3:.3f}")
    for name, found in levels.items():
        for side, word in (("p", "positive"), ("n", "negative")):
            print(f"{name}{side}_max_v = {found[word + '_max']:.4f}")
            print(f"{name}{side}_min_v = {found[word + '_min']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
