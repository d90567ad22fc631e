import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from elerin import MeasurementError, cpu_line
from elerin.rawfile import read
from elerin.spectrum import delay_samples, gain_db, response, sample_phase_ends

RECORD = 100
BIN_1MHZ = 1
BIN_10MHZ = 10

# The ideal filter delays 1 MHz by 2.40 samples and 10 MHz by 2.64. An inverted output
# reads 50 and 5 samples away, outside either window.
DELAY_1MHZ = (0.5, 6.0)
DELAY_10MHZ = (0.5, 4.5)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        data = read(folder / "filter_gain.raw")
        t = data["time"]
        phase = data["v(xdut.p1)"]

        # the output is valid at the end of phase 1, where the next stage samples it
        out = sample_phase_ends(t, data["v(outp)"] - data["v(outn)"], phase, vdd=vdd)
        inp = sample_phase_ends(t, data["v(inp)"] - data["v(inn)"], phase, vdd=vdd,
                                hold_check=False)
        if len(out) < RECORD:
            raise MeasurementError(f"only {len(out)} samples, {RECORD} needed")
        out, inp = out[-RECORD:], inp[-RECORD:]
        gain_1m = gain_db(out, inp, BIN_1MHZ, DELAY_1MHZ)
    except (MeasurementError, KeyError, ValueError, OSError) as error:
        print(f"filter_gain: no passband gain: {error}", file=sys.stderr)
        return 1

    print(f"passband_gain_db = {gain_1m:.4f}")
    print(f"delay_1m_samples = {delay_samples(response(out, inp, BIN_1MHZ), BIN_1MHZ, RECORD):.3f}")

    # Each tone is judged on its own bin, so a record that is not coherent at 10 MHz leaves
    # that figure unmeasured (and its row failing) without voiding the passband figure.
    try:
        gain_10m = gain_db(out, inp, BIN_10MHZ, DELAY_10MHZ)
    except MeasurementError as error:
        print(f"gain_10m_rel_db not measured: {error}")
    else:
        print(f"gain_10m_rel_db = {gain_10m - gain_1m:.4f}")
        lag = delay_samples(response(out, inp, BIN_10MHZ), BIN_10MHZ, RECORD)
        print(f"delay_10m_samples = {lag:.3f}")
    print(cpu_line(folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
