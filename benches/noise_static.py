import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# signoff runs this script by its path, so the package is taken from the project root
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vitrik import benches, corners, ngspice, noise, trnoise, waveform  # noqa: E402

CELL = "preamp"
TOP_NETS = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "ibias": "ibias"}
LOW, HIGH = 10.0, 1e6
LEAST_POINTS = 10
LABELS = ("100 Hz", "1 kHz", "20 kHz", "white floor")
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
PRINTED = re.compile(r"^(r_probe_\d+|@rnoise_\w+\[resistance\])\s*=\s*(\S+)\s*$", re.IGNORECASE)

# the trnoise current sits across RS, between the two X nodes
X_NODES = ("xp", "xn")
FIT_BAND = (50.0, 1e5)
LOW_STEP = 40e-6
LEAST_LOW_RECORD = 0.2
LOW_RECORD = 0.2
# 5 ms spread the high band by 0.30 dB (0.21 dB at 10 ms), within a fifth of the row's 2 dB
HIGH_RECORD = 0.005
# the follower and both common-mode loops settle within tens of microseconds
SETTLE_STEPS = 50


class BenchError(RuntimeError):
    pass


def resistors(netlist, cell=CELL, nets=TOP_NETS):
    try:
        ports, instances = ngspice.kit_instances(netlist, cell)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    if sorted(ports) != sorted(nets):
        raise BenchError(f"{netlist}: {cell} has ports {' '.join(ports)}, expected {' '.join(nets)}")
    # a dummy segment with both ends on one net carries no current, so its noise reaches nothing
    found = [item for item in instances if item["group"] == "resistor" and item["nodes"][0] != item["nodes"][1]]
    if not found:
        raise BenchError(f"{netlist}: no kit resistor in {cell}, so no 4kT/R element can be placed")
    return ports, found


def top_net(node, ports, nets=TOP_NETS):
    if node in ports:
        return nets[node]
    return "0" if node == "0" else f"xdut.{node}"


def geometry(item):
    return (item["kind"], tuple(sorted(item["sizes"].items())))


def sizes_text(sizes):
    return " ".join(f"{key}={value:.12g}" for key, value in sizes)


# the kit's body drops its temperature coefficient, so every element takes the resistance that a probe
# of its geometry shows at the corner
def resistor_cards(found, ports, nets=TOP_NETS):
    shapes = list(dict.fromkeys(geometry(item) for item in found))
    probes, elements, control = [], [], []
    for index, (kind, sizes) in enumerate(shapes, 1):
        probes += [f"vprobe_{index} probe_{index} 0 dc 1",
                   f"xprobe_{index} probe_{index} 0 0 {ngspice.KIT_PREFIX}{kind} {sizes_text(sizes)}"]
        control += [f"let r_probe_{index} = 1/abs(i(vprobe_{index}))", f"print r_probe_{index}"]
    for item in found:
        index = shapes.index(geometry(item)) + 1
        first, second = (top_net(node, ports, nets) for node in item["nodes"][:2])
        # placeholder of 1 Ohm until alter, so an element that alter missed shows as a gross error
        elements.append(noise.noise_only(item["name"], first, second, 1.0))
        control += [f"alter rnoise_{item['name']} = r_probe_{index}", f"print @rnoise_{item['name']}[resistance]"]
    return shapes, probes, elements, control


def circuit(header, netlist, ports, vdd, drive, noise=False):
    instance = " ".join(TOP_NETS[port] for port in ports)
    return [
        f".include {header}",
        # ngspice runs .noise only with its Sparse solver, while the sign-off header asks for KLU
        *([".option sparse"] if noise else []),
        f".include {netlist}",
        f"vdd vdd 0 dc {vdd}",
        "iref vdd ibias dc 1u",
        "vcm common 0 dc 1.65",
        f"vdiff drive 0 {drive}",
        "ep srcp common drive 0 0.5",
        "en srcn common drive 0 -0.5",
        "rsp srcp inp 1k noisy=0",
        "rsn srcn inn 1k noisy=0",
        "cloadp outp 0 2p",
        "cloadn outn 0 2p",
        f"xdut {instance} {CELL}",
        # the resistive extraction's first operating-point guess overflows in a body of RL without this
        ".nodeset v(outp)=1.65 v(outn)=1.65 v(xdut.cm)=1.65",
    ]


def noise_lines(probes, elements, control, source, points, written):
    """The resistor probes and noise elements, then .noise of the differential output over the sweep."""
    return [*probes, *elements, ".control", "pre_set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
            *control, f"noise v(outp,outn) {source} dec {points} {LOW:g} {HIGH:g}", "setplot noise1",
            f"wrdata {written}", "quit", ".endc", ".end", ""]


def deck(header, netlist, ports, found, vdd, points):
    shapes, probes, elements, control = resistor_cards(found, ports)
    text = "\n".join([
        "* noise_static: .noise of the unchopped preamplifier",
        *circuit(header, netlist, ports, vdd, "dc 0 ac 1", noise=True),
        *noise_lines(probes, elements, control, "vdiff", points, "noise.txt inoise_spectrum"),
    ])
    return shapes, text


# the same circuit and noise elements with an ac current across RS as the input, so that inoise is the
# density of the one current source that stands for the whole preamplifier in a transient
def current_deck(header, netlist, ports, found, vdd, points):
    shapes, probes, elements, control = resistor_cards(found, ports)
    first, second = (top_net(node, ports) for node in X_NODES)
    text = "\n".join([
        "* noise_static: .noise of the unchopped preamplifier, current across RS as the input",
        *circuit(header, netlist, ports, vdd, "dc 0", noise=True),
        f"iacross {first} {second} dc 0 ac 1",
        *noise_lines(probes, elements, control, "iacross", points,
                     "noise_current.txt inoise_spectrum onoise_spectrum"),
    ])
    return shapes, text


# no noise element and no other noise source, so resistor noise enters only through the lumped source
def transient_deck(header, netlist, ports, vdd, fit, step, stop, data):
    first, second = (top_net(node, ports) for node in X_NODES)
    return "\n".join([
        f"* noise_static: trnoise across RS at a time step of {step:g} s",
        *circuit(header, netlist, ports, vdd, "dc 0"),
        f"itrnoise {first} {second} dc 0 {fit.source(step)}",
        ".control",
        "pre_set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(outp) v(outn)",
        f"tran {step:g} {stop:.9g} 0 {step:g}",
        f"wrdata {data} v(outp) v(outn)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def simulated_resistances(log, shapes, found):
    printed = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            printed[match.group(1).lower()] = match.group(2)
    values = []
    for index in range(1, len(shapes) + 1):
        value = float(printed.get(f"r_probe_{index}", "nan"))
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"probe {index} of {ngspice.KIT_PREFIX}{shapes[index - 1][0]} gave no resistance")
        values.append(value)
    for item in found:
        expected = values[shapes.index(geometry(item))]
        value = float(printed.get(f"@rnoise_{item['name']}[resistance]", "nan"))
        if not math.isclose(value, expected, rel_tol=1e-6):
            raise BenchError(f"noise element of {item['name']} holds {value:g} Ohm, not its probe's {expected:g}")
    return values


def simulated_densities(path):
    try:
        densities = noise.read_densities(path, ["inoise_spectrum"])
    except (noise.NoiseError, ngspice.SimulationError) as error:
        raise BenchError(str(error)) from None
    return densities["frequency"], densities["inoise_spectrum"]


def density_at(frequencies, densities, frequency):
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise BenchError(f"{frequency:g} Hz lies outside the .noise sweep")
    if np.any(densities <= 0):
        raise BenchError("the simulated density is zero at some frequency, so it has no log")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(densities))))


def predictions(path, corner):
    try:
        checks = benches.prediction(path, corner, "noise_checks")
    except benches.PredictionError as error:
        raise BenchError(str(error)) from None
    found = {}
    for check in checks if isinstance(checks, list) else []:
        try:
            label, frequency, density = check["label"], float(check["frequency"]), float(check["density"])
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{path}: corner {corner}: garbled noise check {check!r}") from None
        if not (frequency > 0 and density > 0 and math.isfinite(frequency) and math.isfinite(density)):
            raise BenchError(f"{path}: corner {corner}: check {label} needs a positive frequency and density")
        if label in found:
            raise BenchError(f"{path}: corner {corner}: noise check {label} is given twice")
        found[label] = (frequency, density)
    missing = [label for label in LABELS if label not in found]
    if missing:
        raise BenchError(f"{path}: corner {corner}: no noise check {', '.join(missing)}")
    return [(label, *found[label]) for label in LABELS]


def compare(checks, frequencies, densities):
    rows = []
    for label, frequency, predicted in checks:
        simulated = density_at(frequencies, densities, frequency)
        rows.append((label, simulated, predicted, abs(10 * math.log10(simulated / predicted))))
    return rows


def worst(rows):
    if not rows:
        raise BenchError("no noise check to judge")
    pick = corners.worst({row[0]: row[3] for row in rows}, "largest")
    return next(row for row in rows if row[0] == pick.corner)


def spice_init(folder):
    path = folder / ".spiceinit"
    text = path.read_text() if path.is_file() else ""
    if "set num_threads=1" not in text.splitlines():
        path.write_text(text + ("" if not text or text.endswith("\n") else "\n") + "set num_threads=1\n")


def spice(folder, name, output, cell=CELL):
    stale = folder / output
    if stale.exists():
        stale.unlink()
    result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.spice"], cwd=folder,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{name} of {cell} failed, see {folder / (name + '.log')}")
    return ngspice.check_log(folder / f"{name}.log")


def run(arguments, environment):
    folder = Path(environment["SIGNOFF_DIR"])
    corner = environment["SIGNOFF_CORNER"]
    checks = predictions(arguments.sized, corner)
    ports, found = resistors(environment["SIGNOFF_NETLIST"])
    shapes, text = deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], ports, found,
                        environment["SIGNOFF_VDD"], arguments.points)
    (folder / "noise_static.spice").write_text(text)
    spice_init(folder)
    log = spice(folder, "noise_static", "noise.txt")
    values = simulated_resistances(log, shapes, found)
    frequencies, densities = simulated_densities(folder / "noise.txt")
    return shapes, values, found, compare(checks, frequencies, densities)


# transient half

@dataclass
class Band:
    name: str
    label: str
    low: float
    high: float
    step: float
    record: float

    @property
    def settle(self):
        return SETTLE_STEPS * self.step


@dataclass
class Reading:
    band: Band
    measured: float
    expected: float
    error: float
    sigma: float
    freedom: float
    spectrum: trnoise.Spectrum


def bands(low_record=LOW_RECORD, high_record=HIGH_RECORD):
    return [Band("low", "100 Hz to 1 kHz", 100.0, 1e3, LOW_STEP, low_record),
            Band("high", "10 kHz to 60 kHz", 1e4, 6e4, trnoise.CHOP_STEP, high_record)]


def x_nodes(netlist, cell=CELL, wanted=X_NODES):
    try:
        _, instances = ngspice.kit_instances(netlist, cell)
        _, lines = ngspice.subckt_lines(netlist, cell)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    nets = {node for item in instances for node in item["nodes"]}
    # a resistive extraction leaves the net's own name on a wiring node
    nets |= {node for line in lines if line[0] in "rR" for node in line.split()[1:3]}
    missing = [node for node in wanted if node not in nets]
    if missing:
        raise BenchError(f"{netlist}: {cell} has no net {' or '.join(missing)}, so no current can be put across RS")


def current_densities(path):
    try:
        densities = noise.read_densities(path, ["inoise_spectrum", "onoise_spectrum"])
        fit = trnoise.fit_density(densities["frequency"], densities["inoise_spectrum"], *FIT_BAND)
        output = trnoise.LogLog(densities["frequency"], densities["onoise_spectrum"])
    except (noise.NoiseError, ngspice.SimulationError, trnoise.TrnoiseError) as error:
        raise BenchError(str(error)) from None
    return fit, output


def record(path):
    try:
        columns = waveform.read_wrdata(path, ("outp", "outn"))
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None
    return columns["time"], columns["outp"] - columns["outn"]


# the record is read on a grid of half the source's time step, which puts the band well below the
# resampled Nyquist frequency and the source's own sinc^4 nulls
def measure(band, time, value, output):
    try:
        step = band.step / 2
        samples = trnoise.uniform(time, value, step, band.settle, band.settle + band.record)
        spectrum = trnoise.welch(samples, step)
        measured = trnoise.band_power(spectrum, band.low, band.high)
        expected = trnoise.expected_power(spectrum, band.low, band.high, output)
        freedom, sigma = trnoise.spread(spectrum, band.low, band.high, output)
        error = trnoise.error_db(measured, expected)
    except trnoise.TrnoiseError as error:
        raise BenchError(f"band {band.label}: {error}") from None
    return Reading(band, measured, expected, error, sigma, freedom, spectrum)


def worse(readings):
    if not readings:
        raise BenchError("no band to judge")
    pick = corners.worst({reading.band.label: abs(reading.error) for reading in readings}, "largest")
    return next(reading for reading in readings if reading.band.label == pick.corner)


def transients(points, measured, environment):
    folder = Path(environment["SIGNOFF_DIR"])
    netlist = environment["SIGNOFF_NETLIST"]
    ports, found = resistors(netlist)
    x_nodes(netlist)
    shapes, text = current_deck(environment["SIGNOFF_HEADER"], netlist, ports, found, environment["SIGNOFF_VDD"],
                                points)
    (folder / "noise_current.spice").write_text(text)
    spice_init(folder)
    simulated_resistances(spice(folder, "noise_current", "noise_current.txt"), shapes, found)
    fit, output = current_densities(folder / "noise_current.txt")
    readings = []
    for band in measured:
        name, data = f"trnoise_{band.name}", f"trnoise_{band.name}.txt"
        text = transient_deck(environment["SIGNOFF_HEADER"], netlist, ports, environment["SIGNOFF_VDD"], fit,
                              band.step, band.settle + band.record + band.step, data)
        (folder / f"{name}.spice").write_text(text)
        spice(folder, name, data)
        readings.append(measure(band, *record(folder / data), output))
    return fit, readings


def density_report(shapes, values, found, rows):
    label, _, _, figure = worst(rows)
    lines = []
    for (kind, sizes), value in zip(shapes, values):
        count = sum(geometry(item) == (kind, sizes) for item in found)
        lines.append(f"resistor {ngspice.KIT_PREFIX}{kind} {sizes_text(sizes)}: {value:.1f} Ohm simulated, "
                     f"{count} instances")
    lines.append(f"noise elements: {len(found)}, 4kT/R across every kit resistor")
    for row in rows:
        lines.append(f"check {row[0]}: simulated {row[1]:.6e}, predicted {row[2]:.6e} V2/Hz, error {row[3]:.4f} dB")
    lines.append(f"worst check: {label}")
    lines.append(f"density_pred_err_db = {figure:.4f}")
    return lines


def trnoise_report(fit, readings):
    pick = worse(readings)
    lines = [f"fit {fit.low:g} to {fit.high:g} Hz of the current across RS: white {fit.white:.4e} A2/Hz, "
             f"flicker {fit.coefficient:.4e} A2/Hz at 1 Hz, exponent {fit.exponent:.4f}, misfit "
             f"{fit.rms_misfit:.2%} rms and {fit.worst_misfit:.2%} at {fit.worst_frequency:.0f} Hz"]
    for reading in readings:
        band, spectrum = reading.band, reading.spectrum
        bins = int(np.sum((spectrum.frequency >= band.low) & (spectrum.frequency <= band.high)))
        lines.append(f"band {band.label}: NT {band.step * 1e6:g} us, {fit.source(band.step)}, "
                     f"{band.record * 1e3:g} ms read after {band.settle * 1e3:g} ms, {spectrum.segments} Hann "
                     f"segments of {spectrum.segment * spectrum.step * 1e3:g} ms, {bins} bins")
        lines.append(f"band {band.label}: transient {reading.measured:.4e} V2, .noise {reading.expected:.4e} V2, "
                     f"error {reading.error:+.4f} dB, sigma {reading.sigma:.4f} dB, "
                     f"{reading.freedom:.0f} degrees of freedom")
    lines.append(f"worse band: {pick.band.label}")
    lines.append(f"trnoise_err_db = {abs(pick.error):.4f}")
    lines.append(f"trnoise_err_sigma_db = {pick.sigma:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=".noise of the unchopped preamplifier against the sizer, and "
                                                 "the trnoise source across RS against .noise")
    parser.add_argument("--sized", default=str(ROOT / "build" / "sized" / "sensor_3v3.json"))
    parser.add_argument("--points", type=int, default=20, help="points per decade")
    parser.add_argument("--low-record", type=float, default=LOW_RECORD, help="seconds read from 100 Hz to 1 kHz")
    parser.add_argument("--high-record", type=float, default=HIGH_RECORD, help="seconds read from 10 kHz to 60 kHz")
    arguments = parser.parse_args(argv)
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"noise_static: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    if arguments.points < LEAST_POINTS:
        print(f"noise_static: {arguments.points} points a decade, at least {LEAST_POINTS} needed", file=sys.stderr)
        return 1
    if not arguments.low_record >= LEAST_LOW_RECORD:
        print(f"noise_static: a record of {arguments.low_record:g} s from 100 Hz to 1 kHz, at least "
              f"{LEAST_LOW_RECORD:g} s needed", file=sys.stderr)
        return 1
    if not arguments.high_record > 0:
        print(f"noise_static: a record of {arguments.high_record:g} s from 10 kHz to 60 kHz must be positive",
              file=sys.stderr)
        return 1

    try:
        print("\n".join(density_report(*run(arguments, os.environ))), flush=True)
        measured = bands(arguments.low_record, arguments.high_record)
        print("\n".join(trnoise_report(*transients(arguments.points, measured, os.environ))))
    except (BenchError, ngspice.SimulationError, noise.NoiseError, corners.CornerError, OSError) as error:
        print(f"noise_static: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
