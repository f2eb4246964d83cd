import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from vitrik.cells import terminals

KIT_TYPES = {
    "nfet_g5v0d10v5": "nmos",
    "pfet_g5v0d10v5": "pmos",
    "nfet_01v8": "nmos",
    "pfet_01v8": "pmos",
    "res_xhigh_po_1p41": "resistor",
    "cap_mim_m3_1": "capacitor",
}
SIZES = {"nmos": ("w", "l"), "pmos": ("w", "l"), "resistor": ("l",), "capacitor": ("w", "l")}
FIXED_WIDTH = {"res_xhigh_po_1p41": 1.41}
DIRECTIONS = ("in", "out", "inout")
MODEL_PREFIX = "sky130_fd_pr__"
KIT = "sky130A"
TEMPLATES = Path(__file__).resolve().parents[1] / "templates"
DRAWN = {"preamp": "xschem/preamp.sch.j2", "chopamp": "xschem/chopamp.sch.j2"}
SUPPLY = re.compile(r"vdd\w*|vss\w*")

# a hung xschem fails the run rather than stalling the build
XSCHEM_TIMEOUT_S = 300

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
PARAMETER = re.compile(r"""(\w+)=('[^']*'|"[^"]*"|\S+)""")
UNIT = re.compile(r"(.*\D)(\d+)\Z")

# xschem names every net that no label or pin names netN
AUTOMATIC_NET = re.compile(r"net\d+\Z", re.IGNORECASE)


class NetlistError(Exception):
    pass


def check_outside(cell):
    """Name, ports and directions of a cell description: (name, ports, directions, fail)."""
    if not isinstance(cell, dict):
        raise NetlistError(f"a cell description must be a mapping, not {type(cell).__name__}")
    name = cell.get("name")
    if not isinstance(name, str) or not NAME.match(name):
        raise NetlistError(f"cell name {name!r} is missing or not a plain identifier")

    def fail(message):
        raise NetlistError(f"cell {name}: {message}")

    ports = cell.get("ports")
    if not isinstance(ports, list) or not ports:
        fail("has no list of ports")
    for port in ports:
        if not isinstance(port, str) or not NAME.match(port):
            fail(f"port {port!r} is not a plain identifier")
    if len({port.lower() for port in ports}) != len(ports):
        fail("has a port listed twice (ngspice ignores case)")

    directions = cell.get("directions", {})
    if not isinstance(directions, dict):
        fail("directions must map ports to in, out or inout")
    for port, direction in directions.items():
        if port not in ports:
            fail(f"direction given for {port!r}, which is no port")
        if direction not in DIRECTIONS:
            fail(f"port {port} has direction {direction!r}, not one of {', '.join(DIRECTIONS)}")
    return name, ports, directions, fail


def check_cell(cell):
    name, ports, directions, fail = check_outside(cell)

    devices = cell.get("devices")
    if not isinstance(devices, list) or not devices:
        fail("has no list of devices")
    checked = []
    for index, device in enumerate(devices):
        if not isinstance(device, dict):
            fail(f"device {index} is not a mapping")
        label = device.get("name")
        if not isinstance(label, str) or not NAME.match(label):
            fail(f"device {index} has a missing or garbled name {label!r}")
        kind = KIT_TYPES.get(device.get("type"))
        if kind is None:
            fail(f"device {label} has unknown type {device.get('type')!r} "
                 f"(known: {', '.join(KIT_TYPES)})")
        for size in SIZES[kind]:
            value = device.get(size)
            if not positive(value):
                fail(f"device {label} has {size} = {value!r}, not a positive number of um")
        fixed = FIXED_WIDTH.get(device["type"])
        if fixed is not None and "w" in device and not (
                positive(device["w"]) and math.isclose(device["w"], fixed, rel_tol=1e-9)):
            fail(f"device {label} has w = {device['w']!r}, but {device['type']} is {fixed} um wide")
        fingers = device.get("nf")
        if kind in ("nmos", "pmos"):
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                fail(f"device {label} has nf = {fingers!r}, not a positive integer")
        elif fingers not in (None, 1) or isinstance(fingers, bool):
            fail(f"device {label} has nf = {fingers!r}, but a {kind} has no fingers")
        order = terminals(device)
        for terminal in order:
            if terminal not in device:
                fail(f"device {label} has no terminal {terminal!r} (a {device['type']} has "
                     f"{', '.join(order)})")
            net = device[terminal]
            if not isinstance(net, str) or not NAME.match(net):
                fail(f"device {label} terminal {terminal} is on {net!r}, not a plain net name")
        checked.append({**device, "kind": kind, "terminals": order})
    if len({device["name"].lower() for device in checked}) != len(checked):
        fail("has two devices of the same name (ngspice ignores case)")

    nets = set(ports) | {device[terminal] for device in checked for terminal in device["terminals"]}
    if len({net.lower() for net in nets}) != len(nets):
        fail("has nets whose names differ only in case, which ngspice would join")
    for net in sorted(nets):
        if AUTOMATIC_NET.match(net):
            fail(f"net {net} has the form xschem gives to unnamed nets")

    return {
        "name": name,
        "ports": list(ports),
        "directions": dict(directions),
        "nets": sorted(nets),
        "devices": checked,
    }


def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) \
        and math.isfinite(value) and value > 0


def number(value):
    return format(float(value), ".12g")


def unit_counts(devices):
    counts = {}
    for device in devices:
        match = UNIT.match(device["name"])
        if match:
            counts[match[1]] = max(counts.get(match[1], 0), int(match[2]))
    return counts


def draw(name, template, out_dir, **values):
    """Render one schematic template into out_dir/NAME.sch."""
    try:
        text = environment().get_template(template).render(**values)
    except jinja2.UndefinedError as error:
        raise NetlistError(f"cell {name}: the drawing {template} does not fit the description ({error.message})")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.sch"
    path.write_text(text)
    return path


def write_schematic(cell, out_dir):
    cell = check_cell(cell)
    devices = [{**device, **{size: number(device[size]) for size in ("w", "l") if size in device}}
               for device in cell["devices"]]
    return draw(cell["name"], DRAWN.get(cell["name"], "xschem/cell.sch.j2"), out_dir,
                cell={**cell, "devices": devices}, columns=math.ceil(math.sqrt(len(devices))),
                device={device["name"]: device for device in devices}, count=unit_counts(devices))


def kit_xschemrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's xschemrc cannot be found")
    rcfile = Path(root) / KIT / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"the kit's xschemrc is missing at $PDK_ROOT/{KIT}/libs.tech/xschem/xschemrc")
    return rcfile


def run_xschem(xschem, rcfile, schematic, run_dir, library=None):
    name = schematic.stem
    run_dir = run_dir.resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)

    # xschem keeps its state in HOME/.xschem and some batch runs exit 1 without one,
    # so every run gets a fresh HOME of its own
    (run_dir / ".xschem").mkdir(parents=True)
    environment = {**os.environ, "HOME": str(run_dir), "PDK": KIT}
    # the kit's xschemrc appends this folder, where the symbols of the cells are
    if library is not None:
        environment["XSCHEM_USER_LIBRARY_PATH"] = str(Path(library).resolve())

    # memory undo avoids the failures seen with many runs in the same second, and an
    # empty bespice port keeps parallel runs from competing for the same socket
    settings = "set undo_type memory; set top_is_subckt 1; set bespice_listen_port {}"
    command = [xschem, "-n", "-s", "-q", "-x", "-r",
               "--rcfile", str(rcfile), "--tcl", settings,
               "-o", str(run_dir), "-N", f"{name}.spice", str(schematic.resolve())]
    try:
        result = subprocess.run(command, cwd=run_dir, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=XSCHEM_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"cell {name}: xschem did not finish within {XSCHEM_TIMEOUT_S} s")
    log = result.stdout + result.stderr
    (run_dir / "xschem.log").write_text(log)
    if result.returncode != 0:
        raise NetlistError(f"cell {name}: xschem exited with {result.returncode}\n{tail(log)}")
    missing = re.findall(r"Symbol not found: (\S+)", log)
    if missing:
        raise NetlistError(f"cell {name}: xschem found no symbol {', '.join(sorted(set(missing)))}")
    path = run_dir / f"{name}.spice"
    if not path.is_file() or path.stat().st_size == 0:
        raise NetlistError(f"cell {name}: xschem exited 0 but wrote no netlist\n{tail(log)}")
    return path.read_text()


def tail(log, lines=12):
    return "\n".join(log.strip().splitlines()[-lines:])


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def read_subckt(text, name):
    def fail(message):
        raise NetlistError(f"cell {name}: {message}")

    header = None
    body = []
    ended = False
    for line in logical_lines(text):
        if not line or line.startswith("*"):
            if "IS MISSING" in line:
                fail(f"xschem left out a device: {line}")
            if header is not None and not ended and line.startswith("*."):
                body.append(line)
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            if header is not None:
                fail("netlist holds more than one .subckt")
            header = line
        elif word == ".ends":
            if header is None or ended:
                fail("netlist has a stray .ends")
            ended = True
        elif word == ".end":
            continue
        elif header is not None and not ended:
            body.append(line)
        else:
            fail(f"netlist line outside the subcircuit: {line}")
    if header is None:
        fail("netlist holds no .subckt")
    if not ended:
        fail("netlist has no .ends, so it is cut off")
    return header, body


def instance_lines(body, fail, what, least_words=1):
    """Instance lines of a subcircuit body by name; a line of another kind or a name used twice fails."""
    found = {}
    for line in body:
        if line.startswith("*"):
            continue
        words = line.split()
        if not words[0].upper().startswith("X") or len(words) < least_words:
            fail(f"unexpected netlist line: {line}")
        if words[0] in found:
            fail(f"{what} {words[0]} appears twice")
        found[words[0]] = line
    return found


def check_netlist(cell, text):
    cell = check_cell(cell)
    name = cell["name"]

    def fail(message):
        raise NetlistError(f"cell {name}: {message}")

    header, body = read_subckt(text, name)
    words = header.split()
    if words[1] != name:
        fail(f"netlist defines .subckt {words[1]}, not {name}")
    if words[2:] != cell["ports"]:
        fail(f"subcircuit ports are {' '.join(words[2:])}, "
             f"not {' '.join(cell['ports'])} as described")

    found = instance_lines(body, fail, "device", 4)
    if len(found) != len(cell["devices"]):
        fail(f"netlist has {len(found)} devices, the description {len(cell['devices'])}")

    # unnamed nets map one to one onto described nets, whose names are written
    unnamed = {}
    named = set()
    written = {}
    for device in cell["devices"]:
        label = "X" + device["name"]
        line = found.get(label)
        if line is None:
            fail(f"device {device['name']} is missing from the netlist")
        order = device["terminals"]
        words = line.split(None, len(order) + 2)
        if len(words) < len(order) + 2:
            fail(f"device {device['name']} has too few nets and no model in: {line}")
        nets = words[1:1 + len(order)]
        expected = [device[terminal] for terminal in order]
        for net, wanted in zip(nets, expected):
            if AUTOMATIC_NET.match(net):
                if unnamed.setdefault(net, wanted) != wanted:
                    fail(f"the unnamed net {net} joins {unnamed[net]} and {wanted}")
            elif net != wanted:
                fail(f"device {device['name']} is on {' '.join(nets)}, not {' '.join(expected)}")
            else:
                named.add(net)
        model = MODEL_PREFIX + device["type"]
        if words[1 + len(order)] != model:
            fail(f"device {device['name']} has model {words[1 + len(order)]}, not {model}")

        rest = words[2 + len(order)] if len(words) > 2 + len(order) else ""
        parameters = {key.lower(): value for key, value in PARAMETER.findall(rest)}
        if PARAMETER.sub("", rest).strip():
            fail(f"device {device['name']} has an unparsed parameter in: {rest}")
        sizes = SIZES[device["kind"]]
        for key in sizes:
            value = parameters.get(key)
            try:
                matches = value is not None and math.isclose(float(value), float(device[key]),
                                                             rel_tol=1e-9)
            except ValueError:
                matches = False
            if not matches:
                fail(f"device {device['name']} has {key.upper()}={value}, not {number(device[key])}")
        for key in ("w", "l"):
            if key not in sizes and key in parameters:
                fail(f"device {device['name']} has {key.upper()}={parameters[key]}, "
                     f"but {device['type']} takes {' and '.join(size.upper() for size in sizes)} alone")
        for key in ("m", "mult", "mf"):
            if parameters.get(key, "1") != "1":
                fail(f"device {device['name']} has {key}={parameters[key]}, not 1")
        # a schematic gives either the total width in one finger or the described fingers
        fingers = str(device.get("nf", 1))
        if parameters.get("nf", "1") not in ("1", fingers):
            fail(f"device {device['name']} has nf={parameters['nf']}, not 1 or {fingers}")
        written[label] = " ".join([label, *expected, model, rest]).rstrip()

    owner = {}
    for net, wanted in sorted(unnamed.items()):
        if wanted in cell["ports"]:
            fail(f"port {wanted} reaches its devices only as the unnamed net {net}")
        if wanted in named or wanted in owner:
            fail(f"net {wanted} is split, one part is the unnamed net {net}")
        owner[wanted] = net
    body = [line if line.startswith("*") else written[line.split()[0]] for line in body]
    return header, body


def netlist_one(xschem, rcfile, cell, sch_dir, out_dir):
    name = cell["name"]
    schematic = sch_dir / f"{name}.sch"
    if not schematic.is_file():
        raise NetlistError(f"cell {name}: schematic {schematic.name} is missing from {sch_dir}")
    text = run_xschem(xschem, rcfile, schematic, sch_dir / "run" / name)
    header, body = check_netlist(cell, text)
    path = out_dir / f"{name}.spice"
    lines = [f"* generated by vitrik.netlist with xschem from {schematic.name}", header, *body, ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist(cells, sch_dir, out_dir, jobs=None):
    tops = [cell for cell in cells if is_top(cell)]
    cells = [check_cell(cell) for cell in cells if not is_top(cell)]
    known = {cell["name"]: cell for cell in cells}
    tops = [check_top(cell, known) for cell in tops]
    names = [cell["name"] for cell in cells + tops]
    if not cells:
        raise NetlistError("no cells to netlist")
    if len(set(names)) != len(names):
        raise NetlistError(f"cell listed twice among {', '.join(names)}")
    xschem = shutil.which("xschem")
    if xschem is None:
        raise NetlistError("xschem is not on PATH, and it is needed to netlist the schematics")
    rcfile = kit_xschemrc()

    sch_dir = Path(sch_dir)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for cell in cells + tops:
        (out_dir / f"{cell['name']}.spice").unlink(missing_ok=True)

    limit = len(os.sched_getaffinity(0)) or 1
    workers = max(1, min(jobs or limit, limit, len(cells) + len(tops)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {cell["name"]: pool.submit(netlist_one, xschem, rcfile, cell, sch_dir, out_dir)
                   for cell in cells}
        futures.update({cell["name"]: pool.submit(netlist_top, xschem, rcfile, cell, known, sch_dir, out_dir)
                        for cell in tops})
    paths = {}
    errors = []
    for name, future in futures.items():
        try:
            paths[name] = future.result()
        except NetlistError as error:
            errors.append(str(error))
    if errors:
        raise NetlistError("\n".join(errors))
    return paths


def is_top(cell):
    return isinstance(cell, dict) and "instances" in cell


def check_top(cell, known):
    """A cell built from instances of other cells: {name, ports, directions, instances: [{name, cell, nets}]}."""
    name, ports, directions, fail = check_outside(cell)
    instances = cell.get("instances")
    if not isinstance(instances, list) or not instances:
        fail("has no list of instances")
    seen, used = set(), set()
    for instance in instances:
        label = instance.get("name") if isinstance(instance, dict) else None
        if not isinstance(label, str) or not NAME.match(label) or not label.lower().startswith("x"):
            fail(f"instance {label!r} needs a plain name that starts with x")
        if label.lower() in seen:
            fail(f"has two instances named {label}")
        seen.add(label.lower())
        child = known.get(instance.get("cell"))
        if child is None:
            fail(f"instance {label} is of cell {instance.get('cell')!r}, which is not described")
        nets = instance.get("nets")
        if not isinstance(nets, dict) or set(nets) != set(child["ports"]):
            fail(f"instance {label} must name a net for exactly the ports {' '.join(child['ports'])}")
        for port, net in nets.items():
            if not isinstance(net, str) or not NAME.match(net) or AUTOMATIC_NET.match(net):
                fail(f"instance {label} port {port} is on {net!r}, not a plain net name")
            used.add(net)
    if unused := [port for port in ports if port not in used]:
        fail(f"the port {', '.join(unused)} reaches no instance")
    return {"name": name, "ports": list(ports), "directions": dict(directions),
            "instances": [dict(instance, order=list(known[instance["cell"]]["ports"])) for instance in instances]}


def symbol_pins(cell):
    """Pin ends of a cell's symbol: supplies at the top and the bottom, outputs right, the rest left."""
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    for port in cell["ports"]:
        direction = cell.get("directions", {}).get(port)
        if SUPPLY.fullmatch(port):
            sides["bottom" if port.startswith("vss") else "top"].append(port)
        elif direction == "out" or (direction is None and port.startswith(("out", "phase"))):
            sides["right"].append(port)
        else:
            sides["left"].append(port)
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    half_height = 20 * rows + 20
    half_width = max(80, 20 * max(len(sides["top"]), len(sides["bottom"])) + 20)
    pins = {}
    for side, found in sides.items():
        for index, port in enumerate(found):
            if side in ("left", "right"):
                x = -half_width - 20 if side == "left" else half_width + 20
                pins[port] = (x, -half_height + 40 * index + 40, side)
            else:
                y = -half_height - 20 if side == "top" else half_height + 20
                pins[port] = (-20 * (len(found) - 1) + 40 * index, y, side)
    return {"pins": pins, "half_width": half_width, "half_height": half_height}


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def write_symbol(cell, out_dir):
    if is_top(cell):
        name, ports, directions, _ = check_outside(cell)
        cell = {"name": name, "ports": ports, "directions": directions}
    else:
        cell = check_cell(cell)
    text = environment().get_template("xschem/symbol.sym.j2").render(cell=cell, shape=symbol_pins(cell))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell['name']}.sym"
    path.write_text(text)
    return path


def write_top(cell, known, out_dir):
    cell = check_top(cell, known)
    template = DRAWN.get(cell["name"])
    if template is None:
        raise NetlistError(f"cell {cell['name']}: no drawing of its instances")
    shapes = {name: symbol_pins(child) for name, child in known.items()}
    return draw(cell["name"], template, out_dir, cell=cell,
                instance={one["name"]: one for one in cell["instances"]}, shape=shapes)


def subcircuits(text, name):
    """Every subcircuit of a netlist: {name: (header words, body lines)}."""
    found, current = {}, None
    for line in logical_lines(text):
        if "IS MISSING" in line:
            raise NetlistError(f"cell {name}: xschem left out a device: {line}")
        if not line or (line.startswith("*") and not line.startswith("*.")):
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"cell {name}: a subcircuit starts inside {current}")
            current = line.split()[1]
            if current in found:
                raise NetlistError(f"cell {name}: subcircuit {current} is written twice")
            found[current] = (line.split(), [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"cell {name}: netlist has a stray .ends")
            current = None
        elif word == ".end":
            continue
        elif current is None:
            raise NetlistError(f"cell {name}: netlist line outside a subcircuit: {line}")
        else:
            found[current][1].append(line)
    if current is not None:
        raise NetlistError(f"cell {name}: subcircuit {current} has no .ends, so it is cut off")
    return found


def check_top_netlist(cell, known, text):
    """The top subcircuit of a hierarchical netlist, held to the description instance by instance."""
    cell = check_top(cell, known)
    name = cell["name"]

    def fail(message):
        raise NetlistError(f"cell {name}: {message}")

    found = subcircuits(text, name)
    if name not in found:
        fail("netlist holds no subcircuit of the cell")
    header, body = found[name]
    if header[2:] != cell["ports"]:
        fail(f"subcircuit ports are {' '.join(header[2:])}, not {' '.join(cell['ports'])} as described")
    lines = {name: line.split() for name, line in instance_lines(body, fail, "instance").items()}
    if len(lines) != len(cell["instances"]):
        fail(f"netlist has {len(lines)} instances, the description {len(cell['instances'])}")
    written = []
    for instance in cell["instances"]:
        words = lines.get(instance["name"])
        if words is None:
            fail(f"instance {instance['name']} is missing from the netlist")
        expected = [instance["nets"][port] for port in instance["order"]]
        if words[1:] != expected + [instance["cell"]]:
            fail(f"instance {instance['name']} is {' '.join(words[1:])}, not {' '.join(expected)} {instance['cell']}")
        child = found.get(instance["cell"])
        if child is None or child[0][2:] != instance["order"]:
            fail(f"the subcircuit {instance['cell']} that xschem wrote does not have the ports "
                 f"{' '.join(instance['order'])}")
        written.append(" ".join(words))
    comments = [line for line in body if line.startswith("*.")]
    return " ".join(header), comments + written


def netlist_top(xschem, rcfile, cell, known, sch_dir, out_dir):
    """The top cell's subcircuit alone, since every cell that it instantiates has a netlist of its own."""
    name = cell["name"]
    schematic = sch_dir / f"{name}.sch"
    if not schematic.is_file():
        raise NetlistError(f"cell {name}: schematic {schematic.name} is missing from {sch_dir}")
    text = run_xschem(xschem, rcfile, schematic, sch_dir / "run" / name, library=sch_dir)
    header, body = check_top_netlist(cell, known, text)
    path = out_dir / f"{name}.spice"
    lines = [f"* generated by vitrik.netlist with xschem from {schematic.name}", header, *body, ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def load_cells(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise NetlistError(f"cannot read cell description {path}: {error}")
    if isinstance(data, dict) and "cells" in data:
        data = data["cells"]
    cells = data if isinstance(data, list) else [data]
    if not cells:
        raise NetlistError(f"{path} holds no cells")
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m vitrik.netlist",
        description="Write the xschem schematics of cells and netlist them with the kit's xschemrc.")
    parser.add_argument("descriptions", nargs="+", type=Path,
                        help="JSON files, each with one cell, a list of cells or a 'cells' list")
    parser.add_argument("--out", type=Path, default=Path("build"), help="build folder")
    parser.add_argument("--jobs", type=int, default=None, help="xschem runs at once")
    arguments = parser.parse_args(argv)
    try:
        cells = [cell for path in arguments.descriptions for cell in load_cells(path)]
        sch_dir = arguments.out / "xschem"
        known = {cell["name"]: check_cell(cell) for cell in cells if not is_top(cell)}
        for cell in cells:
            if is_top(cell):
                write_top(cell, known, sch_dir)
                write_symbol(cell, sch_dir)
            else:
                write_schematic(cell, sch_dir)
                write_symbol(cell, sch_dir)
        paths = netlist(cells, sch_dir, arguments.out / "netlist", jobs=arguments.jobs)
    except NetlistError as error:
        print(f"vitrik.netlist: {error}", file=sys.stderr)
        return 1
    for name, path in paths.items():
        print(f"{name}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
