import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# signoff runs this script by its path, so the package is taken from the project root
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vitrik import benches, chopped, waveform  # noqa: E402

DATA = "tone.txt"
SIGNALS = ("source_p", "source_n", "output_p", "output_n")
# nodes held within the rails, as in every chopped bench
BOUNDED = chopped.BOUNDED
# an output without an in-phase part above this reads as this, so the gain row fails instead of the run
LEAST_GAIN_DB = -60.0


class BenchError(RuntimeError):
    pass


def prediction(path, corner):
    try:
        return benches.finite_prediction(path, corner, "chopped_gain_db")
    except benches.PredictionError as error:
        raise BenchError(str(error)) from None


def measure(path):
    columns = waveform.read_wrdata(path, SIGNALS + BOUNDED + ("vdd",))
    time = columns["time"]
    waveform.within_rails(time, {name: columns[name] for name in BOUNDED}, 0.0, float(np.max(columns["vdd"])),
                          benches.RAIL_MARGIN)
    source = columns["source_p"] - columns["source_n"]
    output = columns["output_p"] - columns["output_n"]
    period = 1 / benches.TONE_FREQUENCY
    return {amplitude: waveform.tone(time, source, output, start, period, amplitude / 2)
            for amplitude, start in benches.tone_windows().items()}


def in_phase_db(reading, amplitude):
    # the part of the output in phase with the source, so an inverted or unrelated output cannot pass
    part = reading.gain * math.cos(math.radians(reading.phase))
    if part < 10 ** (LEAST_GAIN_DB / 20):
        print(f"no in-phase output above {LEAST_GAIN_DB:g} dB at {amplitude * 1e3:g} mVpp "
              f"({reading.phase:.1f} degrees from the source), so {LEAST_GAIN_DB:g} dB is printed")
        return LEAST_GAIN_DB
    return 20 * math.log10(part)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Chopped gain and distortion of one period of each tone.")
    parser.add_argument("file", nargs="?", help=f"wrdata output, default $SIGNOFF_DIR/{DATA}")
    parser.add_argument("--sized", default=str(ROOT / "build" / "sized" / "sensor_3v3.json"))
    parser.add_argument("--corner", help="corner of the prediction, default $SIGNOFF_CORNER")
    arguments = parser.parse_args(argv)
    corner = arguments.corner or os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if corner is None or (arguments.file is None and folder is None):
        print("tone: give a file and --corner, or set SIGNOFF_DIR and SIGNOFF_CORNER", file=sys.stderr)
        return 1
    path = Path(arguments.file) if arguments.file else Path(folder) / DATA

    try:
        predicted = prediction(arguments.sized, corner)
        readings = measure(path)
    except (BenchError, waveform.WaveformError) as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1

    small, large = (readings[amplitude] for amplitude in benches.TONE_AMPLITUDES)
    gain = in_phase_db(small, benches.TONE_AMPLITUDES[0])
    print(f"predicted chopped gain at {corner}: {predicted:.4f} dB")
    print(f"gain_db = {gain:.4f}")
    print(f"gain_pred_err_db = {abs(gain - predicted):.4f}")
    print(f"phase_deg = {small.phase:.3f}")
    print(f"gain_large_db = {in_phase_db(large, benches.TONE_AMPLITUDES[1]):.4f}")
    print(f"thd_pct = {100 * large.thd:.5f}")
    print(f"thd_small_pct = {100 * small.thd:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
