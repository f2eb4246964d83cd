import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def column_name(header):
    name = header.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    # a flat extracted netlist names xdut.x1.n as xdut.x1_n
    top, dot, inner = name.partition(".")
    return top + dot + inner.replace(".", "_")


def read_wrdata(path, signals):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path} is empty")

    _, header = lines[0]
    names = [column_name(field) for field in header]
    wanted = {name: column_name(name) for name in ("time",) + tuple(signals)}
    for name in wanted.values():
        if names.count(name) != 1:
            state = "missing" if name not in names else "repeated"
            raise WaveformError(f"{path}: column {name} is {state} in the header {' '.join(header)}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number}: {len(fields)} values where the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path} line {number}: not a number in {' '.join(fields)}")
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path} line {number}: value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path} holds {len(rows)} data lines, at least 2 are needed")

    data = np.array(rows)
    return {name: data[:, names.index(column)] for name, column in wanted.items()}


def window(time, value, start, stop):
    # the samples inside [start, stop], with both ends interpolated
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    # wrdata prints eleven digits, so two time points a femtosecond apart can share a stamp
    if np.any(np.diff(time) < 0):
        raise WaveformError("time does not increase monotonically")
    # the simulator's last time point can fall a rounding error short of the stop time
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise WaveformError(f"window {start:.6g} to {stop:.6g} s lies outside the record "
                            f"{time[0]:.6g} to {time[-1]:.6g} s")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], value[inside], [ends[1]])))


# fourier series over one whole period

def harmonics(time, value, start, period, count):
    # complex amplitudes of harmonics 0 to count, by the trapezoid rule on the simulator's own time points
    time, value = window(time, value, start, start + period)
    phase = 2 * math.pi * (time - start) / period
    result = []
    for order in range(count + 1):
        integrand = value * np.exp(-1j * order * phase)
        coefficient = np.sum((integrand[1:] + integrand[:-1]) * np.diff(time)) / 2 / period
        result.append(coefficient if order == 0 else 2 * coefficient)
    return np.array(result)


@dataclass
class Tone:
    gain: float
    phase: float
    thd: float


def tone(time, source, output, start, period, amplitude, count=10):
    # gain and distortion of one whole period, with the source's own fundamental as the reference
    driven = harmonics(time, source, start, period, count)
    if abs(abs(driven[1]) - amplitude) > 0.01 * amplitude:
        raise WaveformError(f"the source holds {abs(driven[1]):.4g} V at the fundamental where {amplitude:.4g} V "
                            f"is expected, so the window is not one whole period of the tone")
    # a pure sine leaks into no other bin only over a whole period
    leaked = math.sqrt(float(np.sum(np.abs(driven[2:]) ** 2) + abs(driven[0]) ** 2))
    if leaked > 0.01 * amplitude:
        raise WaveformError(f"the source leaks {leaked / amplitude:.2%} of its amplitude out of the fundamental, "
                            f"so the window is not one whole period of the tone")
    driven = driven[1]
    answer = harmonics(time, output, start, period, count)
    if abs(answer[1]) == 0:
        raise WaveformError("the output holds nothing at the fundamental")
    gain = abs(answer[1]) / abs(driven)
    phase = math.degrees(np.angle(answer[1] / driven))
    thd = math.sqrt(float(np.sum(np.abs(answer[2:]) ** 2))) / abs(answer[1])
    return Tone(gain, phase, thd)


# whole periods of a chopped record

@dataclass
class Periods:
    mean: float
    fundamental: float
    means: list


def whole_periods(time, value, start, stop, period):
    # mean and fundamental amplitude over the window, and the mean of each period in it
    count = (stop - start) / period
    if not count > 0.5 or abs(count - round(count)) > 1e-6:
        raise WaveformError(f"window {start * 1e6:.6g} to {stop * 1e6:.6g} us holds {count:.6g} periods of "
                            f"{period * 1e6:.6g} us, not a whole number")
    count = round(count)
    whole = harmonics(time, value, start, stop - start, count)
    means = [float(harmonics(time, value, start + index * period, period, 0)[0].real) for index in range(count)]
    return Periods(float(whole[0].real), float(abs(whole[count])), means)


def rising_edges(time, value, level):
    # crossings of the level upwards, interpolated between samples
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    index = np.nonzero((value[:-1] <= level) & (value[1:] > level))[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


# step response

@dataclass
class Step:
    change: float
    overshoot: float
    settle: float
    settled: bool


def step(time, value, start, stop, accuracy=1e-3, tail=0.1):
    # overshoot past the final value, and the time after start at which the value last leaves the band
    time, value = window(time, value, time[0], stop)
    before = time < start
    if not before.any():
        raise WaveformError(f"no sample before the step at {start:.6g} s")
    initial = value[before][-1]
    span = stop - start
    final = float(np.mean(value[time >= stop - tail * span]))
    change = final - initial
    if change == 0:
        raise WaveformError(f"the step at {start:.6g} s moves nothing")
    after = time >= start
    relative = (value[after] - initial) / change
    overshoot = max(float(np.max(relative)) - 1, 0.0)
    offset = np.abs(value[after] - final)
    band = accuracy * abs(change)
    # a tail that still moves by more than the band drags its own mean along, so it is not settled
    if np.ptp(value[time >= stop - tail * span]) > band:
        return Step(change, overshoot, span, False)
    outside = np.nonzero(offset > band)[0]
    if outside.size == 0:
        return Step(change, overshoot, 0.0, True)
    last = outside[-1]
    if last == offset.size - 1:
        return Step(change, overshoot, span, False)
    # where the last excursion re-enters the band, between its last sample and the next
    times = time[after]
    share = (offset[last] - band) / (offset[last] - offset[last + 1])
    return Step(change, overshoot, float(times[last] + share * (times[last + 1] - times[last]) - start), True)


# rail bound of a chopped run

def within_rails(time, nodes, low, high, margin):
    # a reading beyond a rail by more than the margin is a false solution of the simulator, never a figure
    time = np.asarray(time, dtype=float)
    if not high > low or not margin >= 0:
        raise WaveformError(f"rails {low:g} to {high:g} V with a margin of {margin:g} V are not a bound")
    worst = None
    for name, value in nodes.items():
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise WaveformError(f"node {name} holds {value.size} samples where the record has {time.size}")
        outside = np.nonzero(np.maximum(low - value, value - high) > margin)[0]
        if outside.size and (worst is None or time[outside[0]] < worst[1]):
            worst = (name, float(time[outside[0]]), float(value[outside[0]]))
    if worst is not None:
        name, when, value = worst
        raise WaveformError(f"{name} reads {value:.4g} V at {when * 1e6:.4f} us, beyond the rails {low:g} to "
                            f"{high:g} V by more than {margin:g} V, so the run holds a false solution")
