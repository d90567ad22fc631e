import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elerin import MeasurementError
from elerin.rawfile import read
from elerin.window import search_thresholds

# search grids of benches/window.sp
SEARCH = dict(step=0.5e-3, upper_first=-12e-3, lower_first=-52e-3, steps=128)
TRIAL = re.compile(r"window_(\d+)\.raw")


def trial_files(folder):
    found = {}
    for path in folder.iterdir():
        match = TRIAL.fullmatch(path.name)
        if match:
            found[int(match[1])] = path
    numbers = sorted(found)
    if numbers != list(range(1, len(numbers) + 1)):
        raise MeasurementError(f"trial records {numbers} are not numbered from 1 without a gap")
    return [found[number] for number in numbers]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        trials = []
        for path in trial_files(folder):
            wave = read(path)
            trials.append((wave["time"], wave["vin"], wave["v(strobe)"], wave["v(az)"],
                           wave["v(win_hi)"], wave["v(win_lo)"]))
        high, low = search_thresholds(trials, vdd=vdd, **SEARCH)
    except (MeasurementError, KeyError, ValueError, OSError) as error:
        print(f"window: no thresholds: {error!r}", file=sys.stderr)
        return 1

    print(f"threshold_high_mv = {high * 1e3:.3f}")
    print(f"threshold_low_mv = {low * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
