import argparse
import os
import sys
from pathlib import Path


# signoff runs this script by its path, so the package is taken from the project root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vitrik import benches, waveform  # noqa: E402
from vitrik.gap import GapError, duty_error, measure, read_wrdata  # noqa: E402

DATA = "clock_gates.txt"


def supply(argument):
    if argument is not None:
        return argument
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise GapError("no supply: give --vdd or set SIGNOFF_VDD")
    try:
        return float(text)
    except ValueError:
        raise GapError(f"SIGNOFF_VDD is not a number: {text}")


def data_file(argument):
    if argument is not None:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder is None:
        raise GapError("no data file: give one or set SIGNOFF_DIR")
    return Path(folder) / DATA


def main(argv=None):
    parser = argparse.ArgumentParser(description="Least non-overlap gap at the switch gates.")
    parser.add_argument("file", nargs="?", help=f"wrdata output, default $SIGNOFF_DIR/{DATA}")
    parser.add_argument("--vdd", type=float, help="switch-gate supply in volts, default $SIGNOFF_VDD")
    parser.add_argument("--settle", type=int, default=0, help="leading hand-overs left out")
    parser.add_argument("--handovers", type=int, help="least count of hand-overs after settling")
    parser.add_argument("--duty", action="store_true", help="also print the duty error of the two phases")
    parser.add_argument("--prefix", default="", help="instance path of the phase nets, such as xdut.")
    parser.add_argument("--bound", action="append", default=[], metavar="NODE",
                        help="a node held within the rails, as the chopped benches hold it")
    arguments = parser.parse_args(argv)

    try:
        vdd = supply(arguments.vdd)
        columns, bounded = read_wrdata(data_file(arguments.file), arguments.prefix, arguments.bound)
        time = columns.pop("time")
        if bounded:
            waveform.within_rails(time, bounded, 0.0, vdd, benches.RAIL_MARGIN)
        result = measure(time, columns, vdd, arguments.settle, arguments.handovers)
    except (GapError, waveform.WaveformError) as error:
        print(f"clock_gap: {error}", file=sys.stderr)
        return 1
    # a stalled phase leaves the duty error without a value, so its row fails as not measured while the gap
    # of 0 still fails the gap row
    duty = None
    if arguments.duty:
        try:
            duty = duty_error(result)
        except GapError as error:
            if not result.missing_lines():
                print(f"clock_gap: {error}", file=sys.stderr)
                return 1
            print(f"duty error not measured: {error}")

    for line in result.missing_lines():
        print(f"missing edge: {line}")
    print(f"gap_ns = {result.gap * 1e9:.4f}")
    print(f"gap_handovers = {len(result.handovers)}")
    if result.least is not None and not result.short:
        print(f"gap_at_us = {result.least.start * 1e6:.4f}")
    if duty is not None:
        print(f"duty_error_pct = {duty:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
