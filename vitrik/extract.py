import heapq
import itertools
import re
import shlex
import shutil
import sys
from collections import defaultdict
from pathlib import Path

import jinja2
import klayout.db as db
import numpy as np

from .layout import devices

SUPPLIES = ("vss", "vdd", "vddl")
# capacitors smaller than this after the reduction are left out
LEAST_CAPACITANCE = 1e-21
DONE = "vitrik: extraction written"
TEMPLATES = Path(__file__).resolve().parents[1] / "templates" / "magic"
SUBNODE = re.compile(r"(.+)\.[tn]\d+")
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?", re.IGNORECASE)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class ExtractionError(RuntimeError):
    pass


def number(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise ExtractionError(f"{where}: {text!r} is not a number")
    unit = match.group(2)
    return float(match.group(1)) * (SCALE[unit.lower()] if unit else 1.0)


def cards(text):
    """Numbered lines of a SPICE text with continuations joined and comments dropped."""
    joined = []
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:]}")
        else:
            joined.append((line_number, line))
    return joined


def read_subckt(path, name):
    """Ports and the split cards of subcircuit `name` in a SPICE file."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ExtractionError(f"{path} is missing or empty")
    ports, body = None, []
    for line_number, line in cards(path.read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise ExtractionError(f"{path}:{line_number}: a subcircuit starts inside {name}")
            if len(fields) > 1 and fields[1] == name:
                ports = [field for field in fields[2:] if "=" not in field]
        elif keyword == ".ends":
            if ports is not None:
                return ports, body
        elif ports is not None:
            body.append((f"{path}:{line_number}", fields))
    if ports is None:
        raise ExtractionError(f"{path} holds no subcircuit {name}")
    raise ExtractionError(f"{path}: subcircuit {name} has no .ends")


def read_netlist(path, name):
    """Ports, devices (name, nodes, model and parameters), resistors and capacitors of a Magic netlist."""
    ports, body = read_subckt(path, name)
    parts, resistors, capacitors = [], [], []
    for where, fields in body:
        kind = fields[0][0].upper()
        if kind == "X":
            model = max((index for index, field in enumerate(fields) if "=" not in field), default=0)
            if model < 2:
                raise ExtractionError(f"{where}: a device without nodes or model: {' '.join(fields)}")
            parts.append((fields[0], fields[1:model], fields[model:]))
        elif kind in "RC" and len(fields) == 4:
            value = number(fields[3], where)
            if kind == "R" and value <= 0:
                raise ExtractionError(f"{where}: resistance {value:g} Ohm is not positive")
            if kind == "C" and value < 0:
                raise ExtractionError(f"{where}: capacitance {value:g} F is negative")
            (resistors if kind == "R" else capacitors).append((fields[1], fields[2], value))
        else:
            raise ExtractionError(f"{where}: unparsed line: {' '.join(fields)}")
    if not parts:
        raise ExtractionError(f"{path}: subcircuit {name} holds no devices")
    return ports, parts, resistors, capacitors


def read_subnodes(path):
    """Subnodes of each net that extresist split: net -> [(subnode, capacitance, x, y)]."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"Magic wrote no {path.name}")
    killed, found = set(), []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            fields = shlex.split(line)
            if not fields or fields[0] in ("scale", "resist", "device"):
                continue
            if fields[0] == "killnode" and len(fields) == 2:
                killed.add(fields[1])
            elif fields[0] == "rnode" and len(fields) >= 6:
                found.append((fields[1], float(fields[3]), float(fields[4]), float(fields[5])))
            else:
                raise ValueError
        except ValueError:
            raise ExtractionError(f"{path}:{line_number}: unparsed line: {line}") from None
    originals = killed | {name for name, *_ in found if not SUBNODE.fullmatch(name)}
    nets = defaultdict(list)
    for node in found:
        match = SUBNODE.fullmatch(node[0])
        base = match.group(1) if match else node[0]
        if base in originals:
            nets[base].append(node)
        elif base + "#" in originals:
            nets[base + "#"].append(node)
        else:
            raise ExtractionError(f"{path}: subnode {node[0]} belongs to no net")
    return dict(nets)


def spread(capacitors, split):
    """Place the lumped extraction's capacitors on the subnodes of the split nets.

    A capacitor to a lumped net goes to the split net's subnodes in proportion to the capacitance
    that extresist gave them, which follows their area. A coupling between two split nets goes
    between their nearest subnodes. Spread out, it would multiply the capacitors many times over,
    while the cells' wiring time constants stay under a nanosecond. Returns {(node, node): farads}.
    """
    shares = {}
    for net, nodes in split.items():
        # Magic can give a subnode a negative area; it takes no share
        weights = np.array([max(node[1], 0.0) for node in nodes])
        weights = weights / weights.sum() if weights.sum() > 0 else np.full(len(nodes), 1 / len(nodes))
        shares[net] = ([node[0] for node in nodes], weights, np.array([node[2:] for node in nodes]))
    pieces = defaultdict(float)

    def add(one, other, value):
        if value > 0:
            pieces[tuple(sorted((one, other)))] += value

    for one, other, value in capacitors:
        if one == other:
            raise ExtractionError(f"a capacitor joins {one} to itself")
        if one in shares and other in shares:
            (names, _, places), (far_names, _, far_places) = shares[one], shares[other]
            distance = ((places[:, None, :] - far_places[None, :, :]) ** 2).sum(axis=2)
            near, far = np.unravel_index(distance.argmin(), distance.shape)
            add(names[near], far_names[far], value)
        elif one in shares or other in shares:
            net, lumped = (one, other) if one in shares else (other, one)
            names, weights, _ = shares[net]
            for name, weight in zip(names, weights):
                add(name, lumped, value * weight)
        else:
            add(one, other, value)
    return dict(pieces)


def reduce_network(resistors, pieces, kept):
    """Eliminate the wiring subnodes that no device, port or label uses, wherever that adds no resistor.

    Each subnode is taken out by the star-mesh transform, which is exact at DC, fewest neighbours
    first, as long as the resistors between its neighbours are no more than those that it takes away,
    so that the network stays as sparse as Magic wrote it. Its capacitors move whole to the neighbour
    that it is most strongly joined to. Returns the resistors and the capacitors {(node, node): farads}.
    """
    links = defaultdict(dict)
    for one, other, value in resistors:
        if one == other:
            raise ExtractionError(f"a resistor joins {one} to itself")
        conductance = links[one].get(other, 0.0) + 1.0 / value
        links[one][other] = links[other][one] = conductance

    target = {}
    waiting = [(len(links[node]), node) for node in sorted(links) if node not in kept]
    heapq.heapify(waiting)
    while waiting:
        degree, node = heapq.heappop(waiting)
        if node in target or degree != len(links[node]):
            continue
        neighbours = links[node]
        if not neighbours:
            raise ExtractionError(f"a piece of wire reaches no device or port ({node})")
        pairs = list(itertools.combinations(sorted(neighbours), 2))
        if sum(other not in links[one] for one, other in pairs) > degree:
            continue
        total = sum(neighbours.values())
        for one, other in pairs:
            conductance = links[one].get(other, 0.0) + neighbours[one] * neighbours[other] / total
            links[one][other] = links[other][one] = conductance
        for one in neighbours:
            del links[one][node]
            if one not in kept:
                heapq.heappush(waiting, (len(links[one]), one))
        target[node] = max(sorted(neighbours), key=neighbours.get)
        del links[node]

    # every piece of wire that is left must reach a kept node
    reached, frontier = set(), [node for node in links if node in kept]
    while frontier:
        node = frontier.pop()
        if node not in reached:
            reached.add(node)
            frontier.extend(links[node])
    if stranded := sorted(set(links) - reached):
        raise ExtractionError(f"a piece of wire reaches no device or port ({stranded[0]})")

    def home(node):
        while node in target:
            node = target[node]
        return node

    reduced = [(one, other, 1.0 / conductance) for one in sorted(links)
               for other, conductance in sorted(links[one].items()) if one < other]
    moved = defaultdict(float)
    for (one, other), value in pieces.items():
        near, far = home(one), home(other)
        if near != far:
            moved[tuple(sorted((near, far)))] += value
    return reduced, {pair: value for pair, value in moved.items() if value >= LEAST_CAPACITANCE}


def spice_names(nodes):
    """Magic's node names made plain: a_12_34# becomes a_12_34 and out.n3 becomes out_n3."""
    renamed, taken = {}, set()
    for node in sorted(nodes):
        plain = node.replace("#", "").replace(".", "_").replace("/", "_")
        if plain in taken:
            raise ExtractionError(f"two nodes would both be called {plain}")
        renamed[node] = plain
        taken.add(plain)
    return renamed


def check_ports(cell, found, wanted):
    if set(found) != set(wanted):
        missing = sorted(set(wanted) - set(found))
        extra = sorted(set(found) - set(wanted))
        raise ExtractionError(f"{cell}: the layout's ports differ from the schematic's "
                              f"(missing {', '.join(missing) or 'none'}; extra {', '.join(extra) or 'none'})")


def assemble(cell, schematic_ports, resistive, lumped_netlist, split, lumped=SUPPLIES):
    """The flat netlist text from Magic's two netlists and extresist's subnodes."""
    ports, parts, resistors, _ = resistive
    lumped_ports, _, _, capacitors = lumped_netlist
    check_ports(cell, ports, schematic_ports)
    check_ports(cell, lumped_ports, schematic_ports)
    meshed = sorted(set(lumped) & set(split))
    if meshed:
        raise ExtractionError(f"{cell}: the supply net {', '.join(meshed)} was given a resistor network")

    subnodes = {node[0] for nodes in split.values() for node in nodes}
    whole = ({one for one, _, _ in capacitors} | {other for _, other, _ in capacitors} | set(ports)) - set(split)
    used = {node for _, nodes, _ in parts for node in nodes} | {node for one, other, _ in resistors for node in (one, other)}
    unknown = sorted(used - subnodes - whole)
    if unknown:
        raise ExtractionError(f"{cell}: the resistive netlist names nodes of no net: {', '.join(unknown[:5])}")
    # a dummy with every terminal on one node carries no current and no charge, and only costs solver time
    parts = [part for part in parts if len(set(part[1])) > 1]
    terminals = {node for _, nodes, _ in parts for node in nodes}
    resistors, pieces = reduce_network(resistors, spread(capacitors, split), terminals | set(ports) | set(split))
    used = terminals | {node for one, other, _ in resistors for node in (one, other)}
    used |= {node for pair in pieces for node in pair}
    loose = sorted(set(ports) - used)
    if loose:
        raise ExtractionError(f"{cell}: the port {', '.join(loose)} reaches nothing")

    names = spice_names(used | set(ports))
    lines = [f"* {cell}, extracted with wiring resistance by Magic, written by vitrik.extract",
             f".subckt {cell} {' '.join(schematic_ports)}"]
    lines += [" ".join([name, *(names[node] for node in nodes), *rest]) for name, nodes, rest in parts]
    lines += [f"R{index} {names[one]} {names[other]} {value:.6g}" for index, (one, other, value) in enumerate(resistors)]
    lines += [f"C{index} {names[one]} {names[other]} {value:.6g}" for index, ((one, other), value) in enumerate(sorted(pieces.items()))]
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)


def magic_script(cell, gds, lumped):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("extract.tcl.j2").render(cell=cell, gds=gds, lumped=lumped, done=DONE)


def flatten(source, target, cell):
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise ExtractionError(f"cannot read {source}: {error}") from None
    if not layout.has_cell(cell):
        raise ExtractionError(f"{source} holds no cell {cell}")
    top = layout.cell(cell)
    if top.bbox().empty():
        raise ExtractionError(f"{source}: cell {cell} is empty")
    top.flatten(-1, True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(target), options)


def extract_cell(cell, gds, schematic, run_folder, target, lumped=SUPPLIES):
    gds, schematic, run_folder, target = Path(gds), Path(schematic), Path(run_folder), Path(target)
    if not gds.is_file():
        raise ExtractionError(f"{gds} is missing; build the layout first")
    schematic_ports, _ = read_subckt(schematic, cell)
    shutil.rmtree(run_folder, ignore_errors=True)
    run_folder.mkdir(parents=True)
    target.unlink(missing_ok=True)
    flatten(gds, run_folder / f"{cell}.gds", cell)
    (run_folder / "extract.tcl").write_text(magic_script(cell, f"{cell}.gds", lumped))

    try:
        devices.run_magic("extract.tcl", run_folder, DONE, "extraction failed", f"the extraction of {cell}")
    except RuntimeError as error:
        raise ExtractionError(str(error)) from None

    text = assemble(cell, schematic_ports, read_netlist(run_folder / f"{cell}.rc.spice", cell),
                    read_netlist(run_folder / f"{cell}.c.spice", cell), read_subnodes(run_folder / f"{cell}.res.ext"),
                    lumped)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def build(cells, out):
    out = Path(out)
    written = {}
    for cell in cells:
        name = cell["name"]
        written[name] = extract_cell(name, out / "gds" / f"{name}.gds", out / "netlist" / f"{name}.spice",
                                     out / "rc" / "run" / name, out / "rc" / f"{name}.spice")
    return written


def main(argv=None):
    return devices.command(argv, "python3 -m vitrik.extract", "extract every cell with wiring resistance by Magic",
                           build, (ExtractionError, RuntimeError))


if __name__ == "__main__":
    sys.exit(main())
