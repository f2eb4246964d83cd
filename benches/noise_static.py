import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# signoff runs this script by its path, so the package is taken from the project root
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vitrik import benches, corners, ngspice, noise  # noqa: E402

CELL = "preamp"
TOP_NETS = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "ibias": "ibias"}
LOW, HIGH = 10.0, 1e6
LEAST_POINTS = 10
LABELS = ("100 Hz", "1 kHz", "20 kHz", "white floor")
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
PRINTED = re.compile(r"^(r_probe_\d+|@rnoise_\w+\[resistance\])\s*=\s*(\S+)\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def resistors(netlist, cell=CELL):
    try:
        ports, instances = ngspice.kit_instances(netlist, cell)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    if sorted(ports) != sorted(TOP_NETS):
        raise BenchError(f"{netlist}: {cell} has ports {' '.join(ports)}, expected {' '.join(TOP_NETS)}")
    found = [item for item in instances if item["group"] == "resistor"]
    if not found:
        raise BenchError(f"{netlist}: no kit resistor in {cell}, so no 4kT/R element can be placed")
    return ports, found


def top_net(node, ports):
    if node in ports:
        return TOP_NETS[node]
    return "0" if node == "0" else f"xdut.{node}"


def geometry(item):
    return (item["kind"], tuple(sorted(item["sizes"].items())))


def sizes_text(sizes):
    return " ".join(f"{key}={value:.12g}" for key, value in sizes)


# the kit's body drops its temperature coefficient, so every element takes the resistance that a probe
# of its geometry shows at the corner
def resistor_cards(found, ports):
    shapes = list(dict.fromkeys(geometry(item) for item in found))
    probes, elements, control = [], [], []
    for index, (kind, sizes) in enumerate(shapes, 1):
        probes += [f"vprobe_{index} probe_{index} 0 dc 1",
                   f"xprobe_{index} probe_{index} 0 0 {ngspice.KIT_PREFIX}{kind} {sizes_text(sizes)}"]
        control += [f"let r_probe_{index} = 1/abs(i(vprobe_{index}))", f"print r_probe_{index}"]
    for item in found:
        index = shapes.index(geometry(item)) + 1
        first, second = (top_net(node, ports) for node in item["nodes"][:2])
        # placeholder of 1 Ohm until alter, so an element that alter missed shows as a gross error
        elements.append(noise.noise_only(item["name"], first, second, 1.0))
        control += [f"alter rnoise_{item['name']} = r_probe_{index}", f"print @rnoise_{item['name']}[resistance]"]
    return shapes, probes, elements, control


def deck(header, netlist, ports, found, vdd, points):
    shapes, probes, elements, control = resistor_cards(found, ports)
    instance = " ".join(TOP_NETS[port] for port in ports)
    text = "\n".join([
        "* noise_static: .noise of the unchopped preamplifier",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 dc {vdd}",
        "iref vdd ibias dc 1u",
        "vcm common 0 dc 1.65",
        "vdiff drive 0 dc 0 ac 1",
        "ep srcp common drive 0 0.5",
        "en srcn common drive 0 -0.5",
        "rsp srcp inp 1k noisy=0",
        "rsn srcn inn 1k noisy=0",
        "cloadp outp 0 2p",
        "cloadn outn 0 2p",
        f"xdut {instance} {CELL}",
        *probes,
        *elements,
        ".control",
        "pre_set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        *control,
        f"noise v(outp,outn) vdiff dec {points} {LOW:g} {HIGH:g}",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    return shapes, text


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


def run(arguments, environment):
    folder = Path(environment["SIGNOFF_DIR"])
    corner = environment["SIGNOFF_CORNER"]
    checks = predictions(arguments.sized, corner)
    ports, found = resistors(environment["SIGNOFF_NETLIST"])
    shapes, text = deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], ports, found,
                        environment["SIGNOFF_VDD"], arguments.points)
    (folder / "noise_static.spice").write_text(text)
    spice_init(folder)
    noise_file = folder / "noise.txt"
    if noise_file.exists():
        noise_file.unlink()
    result = subprocess.run(["ngspice", "-b", "-o", "noise_static.log", "noise_static.spice"], cwd=folder,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f".noise of {CELL} failed, see {folder / 'noise_static.log'}")
    log = ngspice.check_log(folder / "noise_static.log")
    values = simulated_resistances(log, shapes, found)
    frequencies, densities = simulated_densities(noise_file)
    return shapes, values, found, compare(checks, frequencies, densities)


def main(argv=None):
    parser = argparse.ArgumentParser(description=".noise of the unchopped preamplifier against the sizer")
    parser.add_argument("--sized", default=str(ROOT / "build" / "sized" / "sensor_3v3.json"))
    parser.add_argument("--points", type=int, default=20, help="points per decade")
    arguments = parser.parse_args(argv)
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"noise_static: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    if arguments.points < LEAST_POINTS:
        print(f"noise_static: {arguments.points} points a decade, at least {LEAST_POINTS} needed", file=sys.stderr)
        return 1

    try:
        shapes, values, found, rows = run(arguments, os.environ)
        label, _, _, figure = worst(rows)
    except (BenchError, ngspice.SimulationError, noise.NoiseError, OSError) as error:
        print(f"noise_static: {error}", file=sys.stderr)
        return 1

    for (kind, sizes), value in zip(shapes, values):
        count = sum(geometry(item) == (kind, sizes) for item in found)
        print(f"resistor {ngspice.KIT_PREFIX}{kind} {sizes_text(sizes)}: {value:.1f} Ohm simulated, {count} instances")
    print(f"noise elements: {len(found)}, 4kT/R across every kit resistor")
    for row in rows:
        print(f"check {row[0]}: simulated {row[1]:.6e}, predicted {row[2]:.6e} V2/Hz, error {row[3]:.4f} dB")
    print(f"worst check: {label}")
    print(f"density_pred_err_db = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
