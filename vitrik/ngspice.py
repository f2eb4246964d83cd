import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MODEL_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

ERROR_PATTERNS = re.compile(
    r"(^|\W)(error|fatal|could not find|unknown subckt|singular matrix|"
    r"timestep too small|no such file|aborted|not found)(\W|$)",
    re.IGNORECASE,
)


NODE_VOLTAGE = re.compile(r"v\(([a-z0-9_.]+)\)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


@dataclass
class Run:
    name: str
    deck: str
    folder: Path


def model_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(MODEL_LIBRARY.replace("$PDK_ROOT", pdk_root))
    if not path.is_file():
        raise SimulationError(f"model library {path} is missing")
    return path


def process_section(library, process):
    lines, inside = [], False
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
            continue
        if inside and words[:1] == [".endl"]:
            return lines
        if inside and words and not words[0].startswith("*"):
            lines.append(line.strip())
    raise SimulationError(f"{library}: no process section {process}" if not inside
                          else f"{library}: process section {process} has no .endl")


def passive_files(res, cap):
    if res == cap == "nominal":
        return {}
    if "nominal" in (res, cap):
        raise SimulationError(f"res {res} with cap {cap}: the kit pairs low or high resistors only with "
                              f"low or high capacitors")
    return {
        "continuous/parameters_res_nom.spice": f"continuous/parameters_res_{res}.spice",
        "continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{cap}.spice",
        "rescap/res_typical__cap_typical.spice": f"rescap/res_{res}__cap_{cap}.spice",
        "rescap/res_typical__cap_typical__lin.spice": f"rescap/res_{res}__cap_{cap}__lin.spice",
    }


# the process sections hold nominal passives, so a res and cap corner writes its section out with the
# kit's low or high files in place of the nominal ones
def model_cards(library, corner):
    library = Path(library)
    swaps = passive_files(corner.res, corner.cap)
    section = process_section(library, corner.process)
    if not swaps:
        return [f".lib {library} {corner.process}"]
    cards, swapped = [], set()
    for line in section:
        words = line.split()
        if words[0].lower() == ".param":
            cards.append(line)
            continue
        if words[0].lower() != ".include" or len(words) != 2:
            raise SimulationError(f"{library}: process section {corner.process}: unexpected card {line!r}")
        name = words[1].strip("\"'")
        if name in swaps:
            swapped.add(name)
            name = swaps[name]
        path = library.parent / name
        if not path.is_file():
            raise SimulationError(f"{library}: process section {corner.process}: {path} is missing")
        cards.append(f".include {path}")
    missing = sorted(set(swaps) - swapped)
    if missing:
        raise SimulationError(f"{library}: process section {corner.process} does not include "
                              f"{', '.join(missing)}, so res {corner.res} and cap {corner.cap} cannot be applied")
    return cards


def corner_header(corner):
    return "\n".join([
        *model_cards(model_library(), corner),
        f".temp {corner.temp}",
        f".option temp={corner.temp} seed=1",
    ])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: result file is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data rows")
    names = lines[0]
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: nan or infinite value")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_operating_point(path):
    """Node voltages of an ascii raw file of one operating point."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start, values = lines.index("Variables:"), lines.index("Values:")
        names = [lines[start + 1 + index].split()[1] for index in range(count)]
        numbers = [float(lines[values + 1].split()[1])] + [float(lines[values + 1 + index].split()[0])
                                                          for index in range(1, count)]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path}: no operating point can be read ({error})") from None
    voltages = {}
    for name, value in zip(names, numbers):
        match = NODE_VOLTAGE.fullmatch(name)
        if match:
            voltages[match.group(1)] = value
    if not voltages or not all(math.isfinite(value) for value in voltages.values()):
        raise SimulationError(f"{path}: the operating point holds no finite node voltages")
    return voltages


def check_log(path):
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    if not text:
        raise SimulationError(f"{path}: empty or missing ngspice log")
    for line in text.splitlines():
        if ERROR_PATTERNS.search(line) and "warning" not in line.lower():
            raise SimulationError(f"{path}: {line.strip()}")
    return text


def simulate(run, timeout=1800):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(run.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.spice").write_text(run.deck)
    # this ngspice starts a second OpenMP thread for bsim4 whatever OMP_NUM_THREADS says
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", "run.log", "deck.spice"],
            cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{run.name}: ngspice did not finish") from None
    if result.returncode != 0:
        raise SimulationError(f"{run.name}: ngspice exited {result.returncode}, see {folder / 'run.log'}")
    check_log(folder / "run.log")
    return folder


def cores():
    return len(os.sched_getaffinity(0)) or 1


def simulate_all(runs, jobs=None):
    jobs = jobs or cores()
    with ThreadPoolExecutor(max_workers=min(jobs, len(runs) or 1)) as pool:
        folders = list(pool.map(simulate, runs))
    return dict(zip((run.name for run in runs), folders))


def finite(value, what):
    if not math.isfinite(value):
        raise SimulationError(f"{what} is not a number")
    return value


# kit instances of one subcircuit

KIT_PREFIX = "sky130_fd_pr__"
MOS_KINDS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_01v8", "pfet_01v8")
RESISTOR_KIND = re.compile(r"^res_xhigh_po(_\d+p\d+)?$")
CAPACITOR_KINDS = ("cap_mim_m3_1", "cap_mim_m3_2")


def kit_class(kind):
    if kind in MOS_KINDS:
        return "mos", 4
    if RESISTOR_KIND.match(kind):
        return "resistor", 3
    if kind in CAPACITOR_KINDS:
        return "capacitor", 2
    return None, 0


def subckt_lines(netlist, cell):
    lines, ports, inside = [], None, False
    for line in Path(netlist).read_text().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and inside and lines:
            lines[-1] += " " + stripped[1:].strip()
            continue
        words = stripped.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            inside, ports = True, words[2:]
            continue
        if inside and words[0] == ".ends":
            return ports, lines
        if inside:
            lines.append(stripped)
    if ports is None:
        raise SimulationError(f"{netlist}: no subcircuit {cell}")
    raise SimulationError(f"{netlist}: subcircuit {cell} has no .ends")


# every subcircuit instance must be a kit device, so a hierarchy that would hide devices fails
PARAMETER = re.compile(r"""(\w+)=('[^']*'|"[^"]*"|\S+)""")
GEOMETRY = ("ad", "as", "pd", "ps", "nrd", "nrs")


def kit_instances(netlist, cell):
    ports, lines = subckt_lines(netlist, cell)
    instances = []
    for line in lines:
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        if words[0][0] not in "xX":
            continue
        model = next((index for index, word in enumerate(words) if word.lower().startswith(KIT_PREFIX)), None)
        if model is None:
            raise SimulationError(f"{netlist}: {words[0]} is no kit device, so {cell} is not flat: {line}")
        kind = words[model][len(KIT_PREFIX):].lower()
        group, terminals = kit_class(kind)
        if group is None:
            raise SimulationError(f"{netlist}: device {words[0]} has kind {kind}, which no bench here holds")
        if model - 1 != terminals:
            raise SimulationError(f"{netlist}: unparsed device line: {line}")
        sizes = {}
        rest = line.split(words[model], 1)[1]
        if PARAMETER.sub("", rest).strip():
            raise SimulationError(f"{netlist}: device {words[0]}: unparsed parameters in {rest.strip()!r}")
        for key, value in PARAMETER.findall(rest):
            key = key.lower()
            # xschem's kit symbols add junction geometry as quoted expressions of w and nf
            if key in GEOMETRY and value[:1] in "'\"":
                continue
            try:
                sizes[key] = finite(float(value), f"{netlist}: device {words[0]}: {key}")
            except ValueError:
                raise SimulationError(f"{netlist}: device {words[0]}: unparsed parameter {key}={value}") from None
        instances.append({"name": words[0].lower(), "group": group, "kind": kind,
                          "nodes": [node.lower() for node in words[1:model]], "sizes": sizes})
    return ports, instances
