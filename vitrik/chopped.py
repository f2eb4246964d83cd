import argparse
import os
import sys
from pathlib import Path

import numpy as np

from vitrik import benches, spec, waveform

ROOT = Path(__file__).resolve().parents[1]
BOUNDED = benches.BOUNDED
# every clk period of the record must lie this close to the specified one
CLOCK_TOLERANCE = 1e-4


class BenchError(RuntimeError):
    pass


def record(path, signals=()):
    columns = waveform.read_wrdata(path, ("clk",) + tuple(signals) + BOUNDED + ("vdd",))
    waveform.within_rails(columns["time"], {name: columns[name] for name in BOUNDED}, 0.0,
                          float(np.max(columns["vdd"])), benches.RAIL_MARGIN)
    return columns


def clocked(columns, clock_period, start, stop):
    # the record's own clk must run at the specified period, so that a read spans whole chopper periods
    time, clock = columns["time"], columns["clk"]
    edges = waveform.rising_edges(time, clock, (float(np.max(clock)) + float(np.min(clock))) / 2)
    if edges.size < 2:
        raise BenchError(f"clk rises {edges.size} times in the record, so it gives no chopper period")
    worst = float(np.max(np.abs(np.diff(edges) - clock_period)))
    if worst > CLOCK_TOLERANCE * clock_period:
        raise BenchError(f"a clk period of the record is {worst * 1e9:.4g} ns off the specified "
                         f"{clock_period * 1e6:g} us")
    inside = int(np.count_nonzero((edges >= start) & (edges < stop)))
    expected = round((stop - start) / clock_period)
    if inside != expected:
        raise BenchError(f"clk rises {inside} times from {start * 1e6:g} to {stop * 1e6:g} us where "
                         f"{expected} rises are due")


def main(name, description, data, measure, argv=None):
    # measure(path, clock_period, gain) returns the lines to print
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("file", nargs="?", help=f"wrdata output, default $SIGNOFF_DIR/{data}")
    parser.add_argument("--sized", default=str(ROOT / "build" / "sized" / "sensor_3v3.json"))
    parser.add_argument("--spec", default=str(ROOT / "specs" / "sensor_3v3.yaml"))
    parser.add_argument("--corner", help="corner of the predicted gain, default $SIGNOFF_CORNER")
    arguments = parser.parse_args(argv)
    corner = arguments.corner or os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if corner is None or (arguments.file is None and folder is None):
        print(f"{name}: give a file and --corner, or set SIGNOFF_DIR and SIGNOFF_CORNER", file=sys.stderr)
        return 1
    path = Path(arguments.file) if arguments.file else Path(folder) / data

    try:
        gain_db = benches.finite_prediction(arguments.sized, corner, "chopped_gain_db")
        clock_period = benches.values(spec.load(arguments.spec))["clock_period"]
        lines = measure(path, clock_period, 10 ** (gain_db / 20))
    except (benches.PredictionError, spec.SpecError, OSError, waveform.WaveformError, BenchError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    print(f"the output is referred to the input by the predicted chopped gain at {corner}")
    print(f"gain_used_db = {gain_db:.4f}")
    print("\n".join(lines))
    return 0
