import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# signoff runs this script by its path, so the package and the static bench are taken from the project root
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import noise_static  # noqa: E402
from vitrik import benches, ngspice, noise, spec, trnoise, waveform  # noqa: E402

CELL = "chopamp"
NETS = {"vdd": "vdd", "vddl": "vddl", "vss": "0", "inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn",
        "clk": "clk", "ibias": "ibias"}
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
               "SIGNOFF_TEMP", "SIGNOFF_VDDL")
# the flat extracted block names xpreamp/xp as xpreamp_xp
X_NODES = ("xpreamp_xp", "xpreamp_xn")
# this bench's names of the bench nodes
START_NAMES = {"output_p": "outp", "output_n": "outn", "input_p": "inp", "input_n": "inn"}
# the rail-bound nodes of every chopped bench, as this bench and the flat block name them
BOUNDED = tuple(START_NAMES.get(node, benches.flat(node)) for node in benches.BOUNDED)

OPERATING_POINT = "chop_op.raw"
PRINTED_NODE = re.compile(r"^v\(([a-z0-9_.]+)\)\s*=\s*(\S+)$", re.IGNORECASE)
OPERATING_POINT_TOLERANCE = 1e-3
# both solves converge far inside that tolerance: at the default reltol the direct start from tt stopped
# 1.2 mV short of the point at ss_hot (X at 2.4188 V, where reltol=1e-5 and the .noise run found 2.4176 V)
OPERATING_POINT_RELTOL = 1e-5

# the clock held for .noise: every NMOS switch off and the PMOS of phase 1 on, so each input gate conducts
# through its PMOS alone, since the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise
HELD_PHASES = {"phi1": "0", "phi1b": "0", "phi2": "0", "phi2b": "{vdd}"}

SETTLE = 250e-6
RECORD = 4e-3
# the mean density over this band, where chopping leaves it flat, stands for the band of the row
READ_BAND = (500.0, 4000.0)
BAND = (100.0, 1000.0)
# a differential pilot tone of 1 mVpp, away from the read band and from every fold of the chopper, gives the gain
PILOT_FREQUENCY = 5000.0
PILOT_AMPLITUDE = 0.5e-3
TIME_STEP = 1e-6


class BenchError(RuntimeError):
    pass


def circuit(environment, values, clock, noise_run=False):
    instance = " ".join(NETS[port] for port in NETS)
    common = values["common_mode"]
    return [
        f".include {environment['SIGNOFF_HEADER']}",
        # ngspice runs .noise only with its Sparse solver, while the sign-off header asks for KLU
        *([".option sparse"] if noise_run else []),
        f".include {environment['SIGNOFF_NETLIST']}",
        f"vdd vdd 0 dc {environment['SIGNOFF_VDD']}",
        f"vddl vddl 0 dc {environment['SIGNOFF_VDDL']}",
        f"iref vdd ibias dc {values['reference_current']:g}",
        f"vcm common 0 dc {common:g}",
        "ep srcp common drive 0 0.5",
        "en srcn common drive 0 -0.5",
        f"rsp srcp inp {values['source_resistance']:g} noisy=0",
        f"rsn srcn inn {values['source_resistance']:g} noisy=0",
        f"cloadp outp 0 {values['load_capacitance']:g}",
        f"cloadn outn 0 {values['load_capacitance']:g}",
        *clock,
        f"xdut {instance} {CELL}",
    ]


def started(values, held=()):
    """The block's operating point at tt as the chopped decks start, with this bench's names of its ports and
    without the nodes that sources hold, and node damping, since a resistor body of RL thrown far out of range
    is an error that voids the run."""
    start = {node: value for node, value in values["start"].items() if node not in held}
    return [".option nodedamping", benches.starting_nodeset(start, START_NAMES)]


def held_clock(vdd):
    lines = ["vclk clk 0 dc 0"]
    for phase, level in HELD_PHASES.items():
        lines.append(f"vheld_{phase} xdut.{phase} 0 dc {level.replace('{vdd}', str(vdd))}")
    return lines


def running_clock(vddl, period, stop):
    return [f"vclk clk 0 pulse(0 {vddl} {period / 4:.9g} 1n 1n {period / 2 - 1e-9:.9g} {period:.9g})",
            benches.ahead_source(period, 0.5, stop)]


# Sparse, which .noise needs, found a false operating point at ff_hot (cm at -469 V) where KLU found the
# true one, so KLU solves it first and every node of the .noise run starts from that solution.
def operating_point_deck(environment, values):
    vdd = environment["SIGNOFF_VDD"]
    first, second = (f"xdut.{node}" for node in X_NODES)
    return "\n".join([
        "* chop: operating point of the block with the clock held, by the sign-off header's solver",
        *circuit(environment, values, held_clock(vdd)),
        *started(values, held=[f"xdut.{phase}" for phase in HELD_PHASES]),
        f".option reltol={OPERATING_POINT_RELTOL:g}",
        "vdrive drive 0 dc 0",
        f"iacross {first} {second} dc 0",
        ".control",
        "pre_set num_threads=1",
        "op",
        "set filetype=ascii",
        f"write {OPERATING_POINT} all",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def check_operating_point(voltages, vdd, margin=benches.RAIL_MARGIN):
    try:
        benches.point_within_rails(voltages, BOUNDED, vdd, margin)
    except benches.StartError as error:
        raise BenchError(f"the operating point with the clock held {error}") from None


def noise_deck(environment, values, ports, found, points, voltages):
    vdd = environment["SIGNOFF_VDD"]
    shapes, probes, elements, control = noise_static.resistor_cards(found, ports, NETS)
    first, second = (f"xdut.{node}" for node in X_NODES)
    start = benches.wrapped([".nodeset"] + [f"v({node})={value:.9g}" for node, value in voltages.items()], 100)
    printed = [f"print {' '.join(f'v({node})' for node in BOUNDED)}"]
    text = "\n".join([
        "* chop: .noise of the block with the clock held, current across RS as the input",
        *circuit(environment, values, held_clock(vdd), noise_run=True),
        start,
        f".option reltol={OPERATING_POINT_RELTOL:g}",
        "vdrive drive 0 dc 0",
        f"iacross {first} {second} dc 0 ac 1",
        *noise_static.noise_lines(probes, elements, printed + control, "iacross", points,
                                  "chop_noise.txt inoise_spectrum onoise_spectrum"),
    ])
    return shapes, text


def same_operating_point(log, voltages, tolerance=OPERATING_POINT_TOLERANCE):
    """The bounded nodes as the .noise run printed them, held to the checked operating point."""
    printed = {}
    for line in log.splitlines():
        match = PRINTED_NODE.match(line.strip())
        if match:
            printed[match.group(1).lower()] = float(match.group(2))
    for node in BOUNDED:
        if node not in printed:
            raise BenchError(f"the .noise run printed no operating point of {node}")
        if abs(printed[node] - voltages[node]) > tolerance:
            raise BenchError(f"the .noise run found {node} at {printed[node]:.4g} V, not at the checked "
                             f"{voltages[node]:.4g} V")


def transient_deck(environment, values, fit, stop):
    first, second = (f"xdut.{node}" for node in X_NODES)
    saved = " ".join(f"v({node})" for node in ("srcp", "srcn") + BOUNDED)
    return "\n".join([
        "* chop: chopped block with the fitted trnoise current across RS and a pilot tone for the gain",
        f".option trtol={benches.TONE_TRTOL}",
        *circuit(environment, values,
                 running_clock(environment["SIGNOFF_VDDL"], values["clock_period"], stop)),
        *started(values),
        f"vdrive drive 0 dc 0 sin(0 {PILOT_AMPLITUDE:g} {PILOT_FREQUENCY:g})",
        f"itrnoise {first} {second} dc 0 {fit.source(trnoise.CHOP_STEP)}",
        ".control",
        "pre_set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved} i(vdd) i(vddl)",
        f"tran {TIME_STEP:g} {stop:.9g}",
        f"wrdata chop.txt {saved} i(vdd) i(vddl)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


@dataclass
class Reading:
    gain: float
    phase: float
    density: float
    rms: float
    sigma_db: float
    freedom: float
    current: float
    nef: float
    direct_rms: object = None


def read_record(path, vdd):
    try:
        columns = waveform.read_wrdata(path, ("srcp", "srcn") + BOUNDED + ("i(vdd)", "i(vddl)"))
        waveform.within_rails(columns["time"], {node: columns[node] for node in BOUNDED}, 0.0, vdd,
                              benches.RAIL_MARGIN)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None
    return columns


def mean_current(time, current, start, stop):
    # time-weighted mean over whole chopper periods of the simulator's uneven points
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or time[inside][0] - start > 1e-3 * (stop - start) or stop - time[inside][-1] > 1e-3 * (stop - start):
        raise BenchError(f"the record does not reach over {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def pilot(grid, samples):
    # least-squares in-phase and quadrature parts at the pilot frequency
    angle = 2 * np.pi * PILOT_FREQUENCY * grid
    # the mean and a slow drift go too, since a plain window would leak the drift into the band
    drift = (grid - grid.mean()) / (grid[-1] - grid[0])
    basis = np.stack([np.sin(angle), np.cos(angle), np.ones_like(grid), drift], axis=1)
    (sine, cosine, *_), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(sine), float(cosine), basis


def mean_density(spectrum, low, high):
    # bins from low up to but not including high, so the bins add up to exactly the band; a plain window
    # leaves them independent, two degrees of freedom each
    inside = (spectrum.frequency >= low) & (spectrum.frequency < high)
    count = int(inside.sum())
    if count < trnoise.LEAST_BINS:
        raise BenchError(f"{count} bins of {spectrum.resolution:g} Hz from {low:g} to {high:g} Hz, "
                         f"at least {trnoise.LEAST_BINS} needed")
    if abs(count * spectrum.resolution - (high - low)) > 1e-6 * (high - low):
        raise BenchError(f"the bins of {spectrum.resolution:g} Hz do not tile {low:g} to {high:g} Hz")
    return float(np.mean(spectrum.density[inside])), 2.0 * count


def measure(columns, temp, start=SETTLE, record=RECORD, direct=False):
    time = columns["time"]
    stop = start + record
    periods = record * PILOT_FREQUENCY
    if abs(periods - round(periods)) > 1e-6:
        raise BenchError(f"the record of {record * 1e3:g} ms holds no whole number of pilot periods")
    try:
        grid_source = trnoise.uniform(time, columns["srcp"] - columns["srcn"], TIME_STEP, start, stop)
        grid_output = trnoise.uniform(time, columns["outp"] - columns["outn"], TIME_STEP, start, stop)
    except trnoise.TrnoiseError as error:
        raise BenchError(str(error)) from None
    grid = start + TIME_STEP * np.arange(grid_output.size)

    # gain from the pilot, in phase with the source
    source_sine, source_cosine, _ = pilot(grid, grid_source)
    output_sine, output_cosine, basis = pilot(grid, grid_output)
    source = complex(source_sine, source_cosine)
    if abs(source) < 0.5 * PILOT_AMPLITUDE:
        raise BenchError(f"the pilot reads {abs(source) * 1e3:.4g} mV at the inputs, not {1e3 * PILOT_AMPLITUDE:g} mV")
    ratio = complex(output_sine, output_cosine) / source
    gain = ratio.real
    if not gain > 0:
        raise BenchError(f"the output holds no part in phase with the pilot (gain {ratio.real:.4g}, "
                         f"quadrature {ratio.imag:.4g})")

    # noise left after the pilot, the mean and the drift are taken out
    fitted, *_ = np.linalg.lstsq(basis, grid_output, rcond=None)
    residual = grid_output - basis @ fitted
    try:
        spectrum = trnoise.welch(residual, TIME_STEP, segments=1, window=np.ones)
    except trnoise.TrnoiseError as error:
        raise BenchError(str(error)) from None
    density, freedom = mean_density(spectrum, *READ_BAND)
    density /= gain**2
    rms = math.sqrt(density * (BAND[1] - BAND[0]))
    direct_rms = None
    if direct:
        power, _ = mean_density(spectrum, *BAND)
        direct_rms = math.sqrt(power / gain**2 * (BAND[1] - BAND[0]))

    current = -mean_current(time, columns["i(vdd)"] + columns["i(vddl)"], start, stop)
    if not current > 0:
        raise BenchError(f"the block draws {current * 1e6:.4g} uA, no positive supply current")
    try:
        efficiency = noise.nef(rms, current, temp, BAND[1] - BAND[0])
    except noise.NoiseError as error:
        raise BenchError(str(error)) from None
    sigma = 10 / math.log(10) * math.sqrt(2 / freedom) / 2
    return Reading(gain, math.degrees(math.atan2(ratio.imag, ratio.real)), density, rms, sigma, freedom,
                   current, efficiency, direct_rms)


def environment_of(source=os.environ):
    missing = [name for name in ENVIRONMENT if name not in source]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff sets them for a command bench")
    return {name: source[name] for name in ENVIRONMENT}


def run(arguments, environment):
    folder = Path(environment["SIGNOFF_DIR"])
    try:
        values = benches.values(spec.load(arguments.spec))
        values["start"] = benches.read_start(arguments.start)
    except benches.StartError as error:
        raise BenchError(str(error)) from None
    except (OSError, spec.SpecError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{arguments.spec}: {error}") from None
    netlist = environment["SIGNOFF_NETLIST"]
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
        float(environment["SIGNOFF_VDDL"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_VDDL must be numbers") from None
    try:
        ports, found = noise_static.resistors(netlist, CELL, NETS)
        noise_static.x_nodes(netlist, CELL, X_NODES)
        noise_static.spice_init(folder)
        (folder / "chop_op.spice").write_text(operating_point_deck(environment, values))
        noise_static.spice(folder, "chop_op", OPERATING_POINT, CELL)
        voltages = ngspice.read_operating_point(folder / OPERATING_POINT)
        check_operating_point(voltages, vdd)
        shapes, text = noise_deck(environment, values, ports, found, arguments.points, voltages)
        (folder / "chop_noise.spice").write_text(text)
        log = noise_static.spice(folder, "chop_noise", "chop_noise.txt", CELL)
        same_operating_point(log, voltages)
        noise_static.simulated_resistances(log, shapes, found)
        fit, _ = noise_static.current_densities(folder / "chop_noise.txt")
    except (noise_static.BenchError, ngspice.SimulationError) as error:
        raise BenchError(str(error)) from None

    (folder / "chop.spice").write_text(transient_deck(environment, values, fit, SETTLE + arguments.record))
    try:
        noise_static.spice(folder, "chop", "chop.txt", CELL)
    except (noise_static.BenchError, ngspice.SimulationError) as error:
        raise BenchError(str(error)) from None
    return fit, measure(read_record(folder / "chop.txt", vdd), temp, SETTLE, arguments.record, arguments.direct)


def report(fit, reading, record):
    return [
        f"fit {fit.low:g} to {fit.high:g} Hz of the current across RS with the clock held: white "
        f"{fit.white:.4e} A2/Hz, flicker {fit.coefficient:.4e} A2/Hz at 1 Hz, exponent {fit.exponent:.4f}",
        f"record {record * 1e3:g} ms after {SETTLE * 1e3:g} ms, gain from the {PILOT_FREQUENCY:g} Hz pilot "
        f"{20 * math.log10(reading.gain):.3f} dB at {reading.phase:.2f} degrees",
        f"mean input density {READ_BAND[0]:g} to {READ_BAND[1]:g} Hz: {math.sqrt(reading.density) * 1e9:.3f} "
        f"nV/rtHz, {reading.freedom:.1f} degrees of freedom",
        f"vn_uvrms = {reading.rms * 1e6:.5f}",
        f"vn_sigma_db = {reading.sigma_db:.4f}",
        f"itotal_ua = {reading.current * 1e6:.4f}",
        f"nef = {reading.nef:.4f}",
    ] + ([] if reading.direct_rms is None else [
        f"vn_direct_uvrms = {reading.direct_rms * 1e6:.5f}",
        f"flat_to_direct = {reading.rms / reading.direct_rms:.5f}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Chopped input-referred noise, supply current and NEF of the block.")
    parser.add_argument("--spec", default=str(ROOT / "specs" / "sensor_3v3.yaml"))
    parser.add_argument("--start", default=str(ROOT / "build" / "benches" / benches.START_FILE),
                        help="the block's operating point at tt, which make benches writes")
    parser.add_argument("--points", type=int, default=20, help=".noise points per decade")
    parser.add_argument("--record", type=float, default=RECORD, help="record after settling, in seconds")
    parser.add_argument("--direct", action="store_true",
                        help="also integrate the band itself, which a long record resolves")
    arguments = parser.parse_args(argv)
    try:
        environment = environment_of()
        fit, reading = run(arguments, environment)
    except BenchError as error:
        print(f"chop: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(fit, reading, arguments.record)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
