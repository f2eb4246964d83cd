import json
import math
import re
from pathlib import Path

import jinja2

from vitrik import corners, ngspice
from vitrik.size import preamp

TEMPLATES = Path(__file__).resolve().parents[1] / "templates" / "benches"
# the post script leaves out the first two hand-overs, which can glitch after the operating point (sf_hot
# at 30 % duty), so five periods leave at least eight to judge
CHOPPER_PERIODS = 5
MEASURED_EDGES = 4
# the divider takes its timing from the rising edges of clk alone, so one run at 30 % duty gives both the gap
# and the proof that the phases stay even
CLOCK_DUTY = {"clock": 0.3}

TONE_FREQUENCY = 1000.0
TONE_AMPLITUDES = (1e-3, 4e-3)
# bias, clock and output settle within tens of microseconds, so five chopper periods pass before the first read
TONE_SETTLE = 250e-6
# a node of a chopped run beyond a rail by more than this holds a false solution
RAIL_MARGIN = 0.3
# nodes held within the rails: both outputs of each stage, the X nodes and the midpoint of RL
BOUNDED = ("output_p", "output_n", "xdut.amplified_p", "xdut.amplified_n", "xdut.xpreamp.xp", "xdut.xpreamp.xn",
           "xdut.xpreamp.cm")
# a time point is forced this far ahead of every clk edge, so that no long step runs into an edge
EDGE_LEAD = 20e-9
# trtol=5 held every corner within the rails over 8.25 ms of the tone deck on the block and moved the gain by
# under 0.001 dB from trtol=3 at fs_cold; trtol=7 had left the rails at fs_hot 2.46 ms into such a record
# on the separate cells
TONE_TRTOL = 5
CLOCK_TRTOL = 5

# a differential step, an input common-mode step and a current into both outputs, each with 20 us to settle
STEP_TIMES = {"differential": 5e-6, "common": 25e-6, "output": 45e-6}
STEP_WINDOW = 20e-6
STEP_VOLTAGE = 1e-3
STEP_CURRENT = 100e-9
STEP_RISE = 1e-9

# offset and rejection: the block chopped with its inputs at the common mode, read over whole chopper periods
READ_PERIODS = 2
# clk at 30 % duty shows that no duty error of clk reaches the offset
OFFSET_DUTY = 0.3
OFFSET_PERIODS = 7
# trtol=5 moved the offset of six mismatch samples by under 0.1 uV from trtol=3 for 14 % less CPU
OFFSET_TRTOL = 5
# starts of the reads in chopper periods; each step comes one period before the read after it
REJECTION_READS = {"before": 4, "supply": 7, "common": 10}
# the two periods ahead of the first read enter no figure, they only show how far the period means of a still
# record wander
REJECTION_QUIET = 2
REJECTION_STEP = 10e-3
REJECTION_RISE = 100e-9
REJECTION_TRTOL = 3
# at the default reltol the period means of a still record jump by up to 0.12 uV at the input, so the figures
# were bounds of 88 to 103 dB whose three sigma over ten samples fell below 80 dB on one machine and above it on
# another; 3e-4 lifted the bounds of three samples to 110 to 121 dB for 1.1 times the CPU, where 1e-4 resolved
# 115 to 129 dB for 1.8 times
REJECTION_RELTOL = 3e-4


# The chopped decks start from the block's own operating point at tt, solved once after extraction with clk
# low as at the start of every bench. From partial first guesses the direct Newton start failed in every run,
# and gmin stepping then threw a resistor body of RL out of range (its resistance turns negative beyond about
# 70 V across it) in 7 of 507 hand-run operating points of the CI decks, which ngspice prints as an error that
# voids the run. From the whole start none of 594 printed it, and 542 converged without stepping. Node damping
# holds each Newton step of an operating point under 10 V where the start is far, at the cold corners.
START_CORNER = "tt"
START_FILE = "start.json"
# gmin stepping threw a resistor body out of range in about one solve in 300 even with node damping, so a
# failed start is solved once more by source stepping
START_OPTIONS = ("klu nodedamping", "klu nodedamping noopiter gminsteps=0")
START_NODES = {"output_p": "output_p", "output_n": "output_n", "input_p": "input_p", "input_n": "input_n"}
# extraction splits a net into pieces named after it, net_t0 and net_n3
PIECE = re.compile(r"(.+)_[tn]\d+")


class StartError(ValueError):
    pass


class PredictionError(ValueError):
    pass


def prediction(path, corner, key):
    # one figure of the sizer's preamplifier prediction at a corner
    try:
        document = json.loads(Path(path).read_text())
    except OSError as error:
        raise PredictionError(f"{path}: cannot read: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise PredictionError(f"{path}: garbled JSON: {error}") from None
    try:
        return document["preamp"]["prediction"][corner][key]
    except (KeyError, TypeError):
        raise PredictionError(f"{path}: no preamp prediction of {key} at corner {corner}") from None


def finite_prediction(path, corner, key):
    value = prediction(path, corner, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PredictionError(f"{path}: corner {corner}: {key} is {value!r}, not a finite number")
    return float(value)


def tone_windows():
    period = 1 / TONE_FREQUENCY
    return {amplitude: TONE_SETTLE + index * period for index, amplitude in enumerate(TONE_AMPLITUDES)}


def offset_window(chopper_period):
    stop = OFFSET_PERIODS * chopper_period
    return stop - READ_PERIODS * chopper_period, stop


def rejection_windows(chopper_period):
    return {name: (start * chopper_period, (start + READ_PERIODS) * chopper_period)
            for name, start in REJECTION_READS.items()}


def rejection_steps(chopper_period):
    windows = rejection_windows(chopper_period)
    return {name: windows[name][0] - chopper_period for name in ("supply", "common")}


def edges(clock_period, duty, stop, first=None):
    """Times of the clk edges up to stop, rising at a quarter period and falling duty periods later."""
    first = clock_period / 4 if first is None else first
    times, start = [], first
    while start <= stop:
        times += [start, start + duty * clock_period]
        start += clock_period
    return [time for time in times if time <= stop]


# A pulse source puts its breakpoints only where its own chain of corners lands, and where a corner fell on a
# clk breakpoint the chain broke and most edges went without a point ahead (fs_cold left the rails). A
# triangle through a point just ahead of each edge gives one breakpoint there and nowhere else.
def ahead_source(clock_period, duty, stop, lead=EDGE_LEAD, width=100):
    points = [(0.0, 0)] + [(time - lead, index % 2 ^ 1) for index, time in enumerate(edges(clock_period, duty, stop))]
    words = ["vahead", "ahead", "0", "pwl("] + [f"{time:.12g} {level}" for time, level in points]
    return "\n".join([wrapped(words, width) + ")", "rahead ahead 0 1k"])


def wrapped(words, width):
    """One SPICE card of words, continued on lines of at most width characters."""
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    return "\n".join(lines + [line])


def held_taps(half_series, common_mode, width=100, separator="."):
    """A .nodeset of every tap of RL at the common mode, without which the first guess of the operating point
    can throw a resistor body of RL out of range (chop at tt)."""
    if isinstance(half_series, bool) or not isinstance(half_series, int) or half_series < 2:
        raise ValueError(f"RL needs at least two units a half, got {half_series!r}")
    words = [".nodeset"] + [f"v(xdut.xpreamp{separator}rl{side}_{index})={common_mode:g}"
                            for side in "pn" for index in range(1, half_series)]
    return wrapped(words, width)


def flat(node):
    """A bench's name of an inner net as the flat extracted block names it: xdut.xpreamp.cm is xdut.xpreamp_cm."""
    head, _, rest = node.partition(".")
    return f"{head}.{rest.replace('.', '_')}" if rest else node


def point_within_rails(voltages, nodes, vdd, margin=RAIL_MARGIN):
    missing = [node for node in nodes if node not in voltages]
    if missing:
        raise StartError(f"has no {', '.join(missing)}")
    outside = [f"{node} at {voltages[node]:.4g} V" for node in nodes if not -margin <= voltages[node] <= vdd + margin]
    if outside:
        raise StartError(f"is false: {', '.join(outside)}")


def schematic_nets(voltages):
    """The bench nodes and the block's own nets of an operating point, without the pieces of wire that
    extraction splits a net into and without the nodes inside kit devices."""
    nets = {name: value for name, value in voltages.items() if name.startswith("xdut.") and name.count(".") == 1}
    pieces = {name for name in nets if (match := PIECE.fullmatch(name)) and match.group(1) in nets}
    kept = {name: value for name, value in nets.items() if name not in pieces}
    return {node: voltages[node] for node in START_NODES if node in voltages} | kept


def finite_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def checked_start(start):
    if not isinstance(start, dict):
        raise StartError("the start is no table of node voltages")
    missing = [node for node in START_NODES if node not in start]
    if missing:
        raise StartError(f"the start has no {', '.join(missing)}")
    if not any(node.startswith("xdut.") for node in start):
        raise StartError("the start holds no net of the block")
    foreign = [node for node in start if node not in START_NODES and not node.startswith("xdut.")]
    if foreign:
        raise StartError(f"the start names {', '.join(map(str, foreign[:3]))}, which is no bench node or block net")
    wrong = [node for node, value in start.items() if not finite_number(value)]
    if wrong:
        raise StartError(f"the start holds no finite voltage for {', '.join(wrong[:3])}")
    return start


def starting_nodeset(start, names=START_NODES, width=100):
    """One .nodeset card of the start. It opens with a bench node, so that a block whose nets are renamed
    leaves ngspice a card with a known node, which it takes with a warning for the rest (a card of unknown
    nodes alone is a syntax error)."""
    start = checked_start(start)
    words = [".nodeset"] + [f"v({names[node]})={start[node]:.6g}" for node in START_NODES]
    words += [f"v({node})={value:.6g}" for node, value in sorted(start.items()) if node not in START_NODES]
    return wrapped(words, width)


def read_start(path):
    path = Path(path)
    try:
        start = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise StartError(f"{path}: no start can be read ({error}); make benches writes it") from None
    try:
        return checked_start(start.get("voltages") if isinstance(start, dict) else None)
    except StartError as error:
        raise StartError(f"{path}: {error}") from None


def templates():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def start_corner(limits):
    found = [corner for corner in corners.load(limits) if corner.name == START_CORNER]
    if not found:
        raise StartError(f"{limits}: no corner {START_CORNER} to solve the start at")
    return found[0]


def starting_point(spec, half_series, netlist, folder):
    """The block's operating point at tt as every chopped bench starts, from the extracted netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StartError(f"{netlist} is missing; make extract writes it")
    corner = start_corner(spec.limits)
    if "vddl" not in corner.params:
        raise StartError(f"{spec.limits}: corner {corner.name} sets no vddl")
    common = values(spec)
    environment = templates()
    failures = []
    for options in START_OPTIONS:
        deck = environment.get_template("start.spice.j2").render(
            common, header=ngspice.corner_header(corner), options=options, vdd=corner.vdd,
            vddl=corner.params["vddl"], netlist=netlist.resolve(),
            taps=held_taps(half_series, common["common_mode"], separator="_"))
        try:
            solved = ngspice.simulate(ngspice.Run("start", deck, Path(folder)))
            voltages = ngspice.read_operating_point(solved / "start.raw")
            point_within_rails(voltages, [flat(node) for node in BOUNDED], corner.vdd)
        except (ngspice.SimulationError, StartError) as error:
            failures.append(f"{options}: {error}")
            continue
        return schematic_nets(voltages)
    raise StartError(f"no start of the block at {corner.name}: {'; '.join(failures)}")


def rl_half_series(sized):
    return json.loads(Path(sized).read_text())["preamp"]["cell"]["rl_half_series"]


def values(spec):
    return {
        "clock_period": 1 / spec.value("operating.clock_frequency"),
        "common_mode": spec.value("operating.input_common_mode"),
        "source_resistance": spec.value("operating.source_resistance"),
        "load_capacitance": spec.value("operating.load_capacitance"),
        "reference_current": spec.value("operating.reference_current"),
    }


def render(spec, start):
    environment = templates()
    common = values(spec)
    common["start"] = starting_nodeset(start)
    chopper_period = 2 * common["clock_period"]
    decks = {}
    clock_stop = chopper_period * (CHOPPER_PERIODS + 0.25)
    for name, duty in CLOCK_DUTY.items():
        decks[name] = environment.get_template("clock.spice.j2").render(
            common, name=name, duty=duty, step=1e-6, stop=clock_stop, edges=MEASURED_EDGES, trtol=CLOCK_TRTOL,
            ahead=ahead_source(common["clock_period"], duty, clock_stop))
    period = 1 / TONE_FREQUENCY
    windows = tone_windows()
    decks["tone"] = environment.get_template("tone.spice.j2").render(
        common, frequency=TONE_FREQUENCY, small=TONE_AMPLITUDES[0], large=TONE_AMPLITUDES[1],
        small_start=windows[TONE_AMPLITUDES[0]], large_start=windows[TONE_AMPLITUDES[1]], step=1e-6,
        stop=windows[TONE_AMPLITUDES[1]] + period, trtol=TONE_TRTOL,
        ahead=ahead_source(common["clock_period"], 0.5, windows[TONE_AMPLITUDES[1]] + period))
    decks["step"] = environment.get_template("step.spice.j2").render(
        common, times=STEP_TIMES, voltage=STEP_VOLTAGE, current=STEP_CURRENT, rise=STEP_RISE, step=10e-9,
        stop=max(STEP_TIMES.values()) + STEP_WINDOW)

    offset_stop = offset_window(chopper_period)[1]
    decks["offset"] = environment.get_template("offset.spice.j2").render(
        common, name="offset", duty=OFFSET_DUTY, steps=None, step=1e-6, stop=offset_stop, trtol=OFFSET_TRTOL,
        reltol=None, ahead=ahead_source(common["clock_period"], OFFSET_DUTY, offset_stop))
    rejection_stop = max(stop for _, stop in rejection_windows(chopper_period).values())
    steps = dict(rejection_steps(chopper_period), size=REJECTION_STEP, rise=REJECTION_RISE)
    decks["rejection"] = environment.get_template("offset.spice.j2").render(
        common, name="rejection", duty=0.5, steps=steps, step=1e-6, stop=rejection_stop, trtol=REJECTION_TRTOL,
        reltol=REJECTION_RELTOL, ahead=ahead_source(common["clock_period"], 0.5, rejection_stop))
    return decks


def write(spec, folder, start):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / START_FILE
    path.write_text(json.dumps({"generator": "vitrik benches", "corner": START_CORNER,
                                "voltages": checked_start(start)}, indent=1) + "\n")
    paths = [path]
    for name, text in render(spec, start).items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return paths
