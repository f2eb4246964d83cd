import sys
from pathlib import Path

# signoff runs this script by its path, so the package is taken from the project root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vitrik import benches, chopped, waveform  # noqa: E402

DATA = "offset.txt"


def measure(path, clock_period, gain):
    columns = chopped.record(path)
    chopper = 2 * clock_period
    start, stop = benches.offset_window(chopper)
    reading = waveform.whole_periods(columns["time"], columns["output_p"] - columns["output_n"], start, stop, chopper)
    chopped.clocked(columns, clock_period, start, stop)
    return [
        f"read {start * 1e6:g} to {stop * 1e6:g} us, {len(reading.means)} chopper periods of {chopper * 1e6:g} us",
        f"output_mean_uv = {reading.mean * 1e6:.4f}",
        f"vos_uv = {reading.mean / gain * 1e6:.4f}",
        f"vos_drift_uv = {(reading.means[-1] - reading.means[0]) / gain * 1e6:.4f}",
        f"ripple_uv = {reading.fundamental / gain * 1e6:.4f}",
    ]


def main(argv=None):
    return chopped.main("offset", "Residual input-referred offset and chopping ripple of the block.", DATA, measure,
                        argv)


if __name__ == "__main__":
    sys.exit(main())
