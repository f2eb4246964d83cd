import math
import sys
from pathlib import Path

# signoff runs this script by its path, so the package is taken from the project root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vitrik import benches, chopped, waveform  # noqa: E402

DATA = "rejection.txt"
# figure, stepped column, read before the step and read after it
FIGURES = {"psrr": ("vdd", "before", "supply"), "cmrr": ("common", "supply", "common")}
# the recorded step must hold the deck's nominal size within this share, and the other input must stay still
STEP_TOLERANCE = 0.01
# at reltol=1e-4 a change read up to 0.45 nV off a run at reltol=1e-5 where the record itself barely wandered,
# so the resolution is never taken below four times that
LEAST_RESOLUTION = 2e-9


def still_stretches(chopper):
    # each read, the first with the quiet periods ahead of it
    windows = benches.rejection_windows(chopper)
    start, stop = windows["before"]
    return dict(windows, before=(start - benches.REJECTION_QUIET * chopper, stop))


def measure(path, clock_period, gain):
    columns = chopped.record(path, ("common",))
    chopper = 2 * clock_period
    windows = benches.rejection_windows(chopper)
    stretches = still_stretches(chopper)
    time = columns["time"]
    output = columns["output_p"] - columns["output_n"]

    def read(value, spans):
        return {name: waveform.whole_periods(time, value, start, stop, chopper) for name, (start, stop) in spans.items()}

    means = read(output, windows)
    chopped.clocked(columns, clock_period, min(start for start, _ in stretches.values()),
                    max(stop for _, stop in stretches.values()))
    driven = {column: read(columns[column], windows) for column in ("vdd", "common")}
    # a still record's period means wander by discrete jumps that tighter tolerances remove, and a change is
    # the difference of two such means
    wander = {name: max(reading.means) - min(reading.means) for name, reading in read(output, stretches).items()}
    resolution = max(2 * max(wander.values()) / gain, LEAST_RESOLUTION)
    lines = [f"largest wander of the period means over a still stretch: {max(wander.values()) / gain * 1e6:.6f} uV "
             f"at the input, in the {max(wander, key=wander.get)} read",
             f"resolution_uv = {resolution * 1e6:.6f}"]

    for name, (column, before, after) in FIGURES.items():
        step = driven[column][after].mean - driven[column][before].mean
        if abs(step - benches.REJECTION_STEP) > STEP_TOLERANCE * benches.REJECTION_STEP:
            raise chopped.BenchError(f"{column} steps by {step * 1e3:.5g} mV from the {before} read to the {after} "
                                     f"read where {benches.REJECTION_STEP * 1e3:g} mV is due")
        for other in driven:
            moved = driven[other][after].mean - driven[other][before].mean
            if other != column and abs(moved) > STEP_TOLERANCE * benches.REJECTION_STEP:
                raise chopped.BenchError(f"{other} moves by {moved * 1e3:.5g} mV across the {column} step")
        change = (means[after].mean - means[before].mean) / gain
        if abs(change) <= resolution:
            lines.append(f"the {name} change lies within the resolution, so {name}_db is a bound only")
        lines += [f"{name}_change_uv = {change * 1e6:.6f}",
                  f"{name}_db = {20 * math.log10(step / (abs(change) + resolution)):.3f}"]
    return lines


def main(argv=None):
    return chopped.main("rejection", "Supply and common-mode rejection of the block while chopping.", DATA, measure,
                        argv)


if __name__ == "__main__":
    sys.exit(main())
