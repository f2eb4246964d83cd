from dataclasses import dataclass, field

import numpy as np

from vitrik import waveform

SIGNALS = ("phi1", "phi1b", "phi2", "phi2b")

# phase and turn-on sense of each switch gate
GATES = {
    "phi1": (1, "rise"),
    "phi1b": (1, "fall"),
    "phi2": (2, "rise"),
    "phi2b": (2, "fall"),
}


class GapError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    signal: str
    sense: str
    time: float

    @property
    def phase(self):
        return GATES[self.signal][0]

    @property
    def turns_on(self):
        return self.sense == GATES[self.signal][1]

    # phase handing over at this edge
    @property
    def source(self):
        return 3 - self.phase if self.turns_on else self.phase


@dataclass(frozen=True)
class Handover:
    number: int
    source: int
    target: int
    edges: tuple
    missing: tuple

    @property
    def start(self):
        return min(edge.time for edge in self.edges)

    @property
    def off_time(self):
        return max(edge.time for edge in self.edges if not edge.turns_on)

    @property
    def on_time(self):
        return min(edge.time for edge in self.edges if edge.turns_on)

    @property
    def gap(self):
        if self.missing:
            return 0.0
        return self.on_time - self.off_time


@dataclass
class GapResult:
    handovers: list
    settled: int
    expected: int | None = None
    silent: list = field(default_factory=list)

    @property
    def short(self):
        if self.expected is None:
            return 0
        return max(0, self.expected - len(self.handovers))

    @property
    def least(self):
        if not self.handovers:
            return None
        return min(self.handovers, key=lambda handover: handover.gap)

    @property
    def gap(self):
        if not self.handovers or self.short:
            return 0.0
        return self.least.gap

    def missing_lines(self):
        lines = []
        for handover in self.handovers:
            for signal, sense in handover.missing:
                lines.append(
                    f"{signal} {sense} in hand-over {handover.number} "
                    f"(phase {handover.source} to {handover.target} "
                    f"from {handover.start * 1e6:.4f} us)"
                )

        if not self.handovers:
            for signal in self.silent:
                lines.append(f"{signal} rise and fall, never crosses half the supply")
            if len(self.silent) < len(SIGNALS):
                lines.append(f"every signal, no hand-over after the first {self.settled} settling ones")

        if self.short:
            lines.append(
                f"every signal, {len(self.handovers)} hand-overs after settling "
                f"where {self.expected} are expected"
            )
        return lines


def crossings(time, value, level):
    above = value > level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    return _interpolate(time, value, level, rising), _interpolate(time, value, level, falling)


def _interpolate(time, value, level, index):
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def edges(time, signals, vdd):
    found = []
    for name in SIGNALS:
        rises, falls = crossings(time, signals[name], vdd / 2)
        found += [Edge(name, "rise", t) for t in rises]
        found += [Edge(name, "fall", t) for t in falls]
    order = {name: position for position, name in enumerate(SIGNALS)}
    found.sort(key=lambda edge: (edge.time, order[edge.signal]))
    return found


def expected_edges(source):
    target = 3 - source
    wanted = []
    for name, (phase, on_sense) in GATES.items():
        off_sense = "fall" if on_sense == "rise" else "rise"
        if phase == source:
            wanted.append((name, off_sense))
        elif phase == target:
            wanted.append((name, on_sense))
    return wanted


def group(found):
    # A glitch is kept as edges of its own. Its two crossings form two short hand-overs
    # that lack the other edges, so the glitch reads as a gap of 0 and is named.
    runs = []
    for edge in found:
        if runs and runs[-1][0].source == edge.source:
            runs[-1].append(edge)
        else:
            runs.append([edge])

    handovers = []
    for number, run in enumerate(runs, start=1):
        source = run[0].source
        present = {(edge.signal, edge.sense) for edge in run}
        missing = tuple(pair for pair in expected_edges(source) if pair not in present)
        handovers.append(Handover(number, source, 3 - source, tuple(run), missing))
    return handovers


def check(time, signals, vdd, settle, expected):
    if not np.isfinite(vdd) or vdd <= 0:
        raise GapError(f"supply must be a positive voltage, got {vdd}")
    if settle < 0:
        raise GapError(f"settling count must not be negative, got {settle}")
    if expected is not None and expected < 1:
        raise GapError(f"expected hand-over count must be at least 1, got {expected}")

    if time.ndim != 1 or len(time) < 2:
        raise GapError("time needs at least two points")
    if not np.all(np.isfinite(time)):
        raise GapError("time column holds a value that is not finite")
    step = np.diff(time)
    if np.any(step < 0):
        where = int(np.flatnonzero(step < 0)[0]) + 1
        raise GapError(f"time is not monotonic at point {where} ({time[where]:.6e} s)")

    for name in SIGNALS:
        if name not in signals:
            raise GapError(f"signal {name} is missing")
        value = signals[name]
        if value.shape != time.shape:
            raise GapError(f"signal {name} has {value.size} points where time has {time.size}")
        if not np.all(np.isfinite(value)):
            raise GapError(f"signal {name} holds a value that is not finite")


def measure(time, signals, vdd, settle=0, expected=None):
    time = np.asarray(time, dtype=float)
    signals = {name: np.asarray(value, dtype=float) for name, value in signals.items()}
    check(time, signals, vdd, settle, expected)

    found = edges(time, signals, vdd)
    silent = [name for name in SIGNALS if not any(edge.signal == name for edge in found)]
    handovers = group(found)[settle:]
    return GapResult(handovers, settle, expected, silent)


def duty_error(result):
    handovers = result.handovers
    if result.short or any(handover.missing for handover in handovers):
        raise GapError("the duty error needs every edge of every hand-over")
    if len(handovers) < 5:
        raise GapError(f"the duty error needs at least 5 hand-overs, got {len(handovers)}")

    conducting = {1: [], 2: []}
    for entering, leaving in zip(handovers, handovers[1:]):
        if leaving.source != entering.target:
            raise GapError(f"hand-over {leaving.number} leaves phase {leaving.source}, "
                           f"which hand-over {entering.number} did not enter")
        conducting[entering.target].append(leaving.off_time - entering.on_time)

    # whole periods only, so a record that ends inside one phase does not tilt the mean
    count = min(len(conducting[1]), len(conducting[2]))
    period = np.mean([later.on_time - earlier.on_time for earlier, later in zip(handovers, handovers[2:])])
    difference = np.mean(conducting[1][:count]) - np.mean(conducting[2][:count])
    return abs(difference) / (2 * period) * 100


def read_wrdata(path, prefix="", bounded=()):
    """The four phases, read as prefix + name, and the nodes that the rail bound holds, by their own names."""
    try:
        columns = waveform.read_wrdata(path, tuple(prefix + name for name in SIGNALS) + tuple(bounded))
    except waveform.WaveformError as error:
        raise GapError(str(error)) from None
    phases = {"time": columns["time"], **{name: columns[prefix + name] for name in SIGNALS}}
    return phases, {name: columns[name] for name in bounded}
