import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elerin import MeasurementError
from elerin.rawfile import read
from elerin.window import thresholds

# staircase step of benches/window.sp
STEP = 0.5e-3


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        wave = read(folder / "window.raw")
        high, low = thresholds(wave["time"], wave["vin"], wave["v(strobe)"], wave["v(az)"],
                               wave["v(win_hi)"], wave["v(win_lo)"], vdd=vdd, step=STEP)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"window: no thresholds: {error!r}", file=sys.stderr)
        return 1

    print(f"threshold_high_mv = {high * 1e3:.3f}")
    print(f"threshold_low_mv = {low * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
