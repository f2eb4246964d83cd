import argparse
import math
import os
import sys
from pathlib import Path

# signoff runs this script by its path, so the package is taken from the project root
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vitrik import benches, corners, waveform  # noqa: E402

DATA = "step.txt"
SIGNALS = ("xpreamp.xp", "xpreamp.xn", "xpreamp.cm", "output_p", "output_n", "source_p", "source_n")
# the recorded input step must hold the deck's nominal size within this share
INPUT_TOLERANCE = 0.01


def readings(columns):
    time = columns["time"]
    x_difference = columns["xpreamp.xp"] - columns["xpreamp.xn"]
    x_common = (columns["xpreamp.xp"] + columns["xpreamp.xn"]) / 2
    output_difference = columns["output_p"] - columns["output_n"]
    output_common = columns["xpreamp.cm"]
    times = benches.STEP_TIMES

    def read(value, name):
        start = times[name]
        return waveform.step(time, value, start, start + benches.STEP_WINDOW)

    output = read(output_common, "output")
    return {
        "input": read(columns["source_p"] - columns["source_n"], "differential"),
        "overshoot": {
            "differential": read(x_difference, "differential"),
            "common": read(x_common, "common"),
            "output": output,
        },
        "settle": {
            "differential": read(output_difference, "differential"),
            "output": output,
        },
    }


# signed, so an inverted output reads as such instead of passing by its magnitude
def static_gain(found):
    source, output = found["input"], found["settle"]["differential"]
    nominal = benches.STEP_VOLTAGE
    if not source.settled or abs(source.change - nominal) > INPUT_TOLERANCE * nominal:
        raise waveform.WaveformError(f"the recorded input step is {source.change * 1e3:.6g} mV where "
                                     f"{nominal * 1e3:g} mV is expected")
    if not output.settled:
        raise waveform.WaveformError(f"the differential output has not settled within "
                                     f"{benches.STEP_WINDOW * 1e6:g} us of the step, so it gives no static gain")
    return output.change / source.change


def main(argv=None):
    parser = argparse.ArgumentParser(description="Overshoot and settling of the three steps.")
    parser.add_argument("file", nargs="?", help=f"wrdata output, default $SIGNOFF_DIR/{DATA}")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if arguments.file is None and folder is None:
        print("step: give a file or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    path = Path(arguments.file) if arguments.file else Path(folder) / DATA

    try:
        found = readings(waveform.read_wrdata(path, SIGNALS))
    except waveform.WaveformError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1

    for name, reading in found["overshoot"].items():
        print(f"overshoot_{name}_pct = {100 * reading.overshoot:.4f}")
    for name, reading in found["settle"].items():
        state = "" if reading.settled else f" (not settled, the whole {benches.STEP_WINDOW * 1e6:g} us window)"
        print(f"settle_{name}_us = {reading.settle * 1e6:.4f}{state}")
    overshoot = corners.worst({name: reading.overshoot for name, reading in found["overshoot"].items()}, "largest")
    settle = corners.worst({name: reading.settle for name, reading in found["settle"].items()}, "largest")
    print(f"worst overshoot: {overshoot.corner} step")
    print(f"worst settling: {settle.corner} step")
    print(f"overshoot_pct = {100 * overshoot.value:.4f}")
    print(f"settle_us = {settle.value * 1e6:.4f}")

    try:
        gain = static_gain(found)
    except waveform.WaveformError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    print(f"static_gain_sign = {1 if gain > 0 else -1}")
    if gain <= 0:
        print(f"step: the differential output moves against the input step (gain {gain:.4g}), so the output "
              f"is inverted", file=sys.stderr)
        return 1
    print(f"static_gain_db = {20 * math.log10(gain):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
