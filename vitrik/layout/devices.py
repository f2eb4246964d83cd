import argparse
import json
import os
import shutil
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

GRID = 0.005
WIDTH_MIN = 0.42
LENGTH_MIN = {"nfet_g5v0d10v5": 0.5, "pfet_g5v0d10v5": 0.5, "nfet_01v8": 0.15, "pfet_01v8": 0.15}
TERMINALS = ("d", "g", "s", "b")
PASSIVES = {"res_xhigh_po_1p41": ("p", "m", "b"), "cap_mim_m3_1": ("c0", "c1")}
ROW_SPLIT = 8
DONE = "vitrik: devices written"

# Generator options shared by every variant. One gate contact row faces away from the routing
# channel (the generator still alternates rows for thin devices under 0.26 um with several
# fingers), and the guard ring gets metal 1 on its right side only, which the body riser uses.
# The ring's top and left sides stay on li1, so source, drain and gate wiring can cross them.
OPTIONS = {"m": 1, "guard": 1, "topc": 0, "botc": 1, "full_metal": 1, "doverlap": 1, "poverlap": 0,
           "diffcov": 100, "polycov": 100, "rlcov": 100, "tbcov": 100, "viasrc": 100, "viadrn": 100,
           "viagate": 100, "viagr": 100, "viagl": 0, "viagt": 0, "viagb": 0}


class DescriptionError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Variant:
    type: str
    finger: float
    length: float
    fingers: int
    coverage: int = 100
    guard: int = 1

    @property
    def name(self):
        ring = "" if self.coverage == 100 else f"_ring{self.coverage}"
        bare = "" if self.guard else "_bare"
        return f"{self.type}_w{number(self.finger)}_l{number(self.length)}_nf{self.fingers}{ring}{bare}"

    @property
    def nmos(self):
        return self.type.startswith("nfet")


def number(value):
    return f"{value:g}".replace(".", "p")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def variant(device):
    return Variant(device["type"], snap(device["w"] / device["nf"]), snap(device["l"]), int(device["nf"]),
                   int(device.get("ring", 100)), int(device.get("guard", 1)))


def check_cell(cell):
    if "instances" in cell:
        return check_top(cell)
    for key in ("name", "ports", "devices"):
        if key not in cell:
            raise DescriptionError(f"cell description lacks '{key}'")
    name = cell["name"]
    if "vss" not in cell["ports"]:
        raise DescriptionError(f"{name}: vss must be a port, because the substrate ring is tied to it")
    if not cell["devices"]:
        raise DescriptionError(f"{name}: no devices")
    seen = set()
    for device in cell["devices"]:
        label = f"{name}/{device.get('name', '?')}"
        if device.get("type") in PASSIVES:
            check_passive(device, label)
        missing = [key for key in ("name", "type", "w", "l", "nf", *TERMINALS) if key not in device]
        if device.get("type") in PASSIVES:
            missing = []
        if missing:
            raise DescriptionError(f"{label}: missing {', '.join(missing)}")
        if device["name"] in seen:
            raise DescriptionError(f"{label}: device name used twice")
        seen.add(device["name"])
        if device["type"] in PASSIVES:
            continue
        if device["type"] not in LENGTH_MIN:
            raise DescriptionError(f"{label}: unknown device type {device['type']!r}; known are {', '.join(LENGTH_MIN)}")
        if int(device["nf"]) != device["nf"] or device["nf"] < 1:
            raise DescriptionError(f"{label}: nf must be a positive whole number")
        if device["l"] < LENGTH_MIN[device["type"]] - 1e-9:
            raise DescriptionError(f"{label}: l {device['l']} is under {LENGTH_MIN[device['type']]}")
        finger = device["w"] / device["nf"]
        if finger < WIDTH_MIN - 1e-9:
            raise DescriptionError(f"{label}: finger width {finger:g} is under {WIDTH_MIN}")
        if abs(snap(finger) * device["nf"] - device["w"]) > 0.005 * device["w"]:
            raise DescriptionError(f"{label}: w {device['w']} over {device['nf']} fingers is off the {GRID} um grid by more than 0.5 %")
        if device["type"].startswith("nfet") and device["b"] != "vss":
            raise DescriptionError(f"{label}: an nfet body must be vss, the substrate")
        if any(not isinstance(device[key], str) or not device[key] for key in TERMINALS):
            raise DescriptionError(f"{label}: every terminal needs a net name")
    return cell


def check_top(cell):
    """A cell of instances of other cells, which the device step leaves to them."""
    for key in ("name", "ports", "instances"):
        if key not in cell:
            raise DescriptionError(f"cell description lacks '{key}'")
    if "vss" not in cell["ports"]:
        raise DescriptionError(f"{cell['name']}: vss must be a port")
    for instance in cell["instances"]:
        if not all(key in instance for key in ("name", "cell", "nets")):
            raise DescriptionError(f"{cell['name']}: an instance needs a name, a cell and its nets")
    return cell


def leaves(cells):
    return [cell for cell in cells if "instances" not in cell]


def check_passive(device, label):
    missing = [key for key in ("w", "l", *PASSIVES[device["type"]]) if key not in device]
    if missing:
        raise DescriptionError(f"{label}: missing {', '.join(missing)}")
    if not (device["w"] > 0 and device["l"] > 0):
        raise DescriptionError(f"{label}: w and l must be positive")
    if any(not isinstance(device[key], str) or not device[key] for key in PASSIVES[device["type"]]):
        raise DescriptionError(f"{label}: every terminal needs a net name")


def read_cells(paths):
    cells = []
    for path in paths:
        data = json.loads(Path(path).read_text())
        if isinstance(data, dict) and "cells" in data:
            data = data["cells"]
        cells += data if isinstance(data, list) else [data]
    names = [cell.get("name") for cell in cells]
    if len(set(names)) != len(names):
        raise DescriptionError(f"cell names repeat: {names}")
    return [check_cell(cell) for cell in cells]


def dummy(device, label):
    body = device["b"]
    return {"name": label, "type": device["type"], "w": variant(device).finger, "l": device["l"], "nf": 1,
            "d": body, "g": body, "s": body, "b": body, "dummy": True, "ring": device.get("ring", 100),
            "guard": device.get("guard", 1)}


def facing(upper, lower):
    """The upper row sorted by where its signal nets sit in the lower row, so that their risers meet the channel in step."""
    bodies = {device["b"] for device in upper + lower}
    where = defaultdict(list)
    for place, device in enumerate(lower):
        for key in TERMINALS:
            where[device[key]].append(place / max(len(lower) - 1, 1))

    def centre(item):
        place, device = item
        found = [spot for key in TERMINALS if device[key] not in bodies for spot in where[device[key]]]
        return sum(found) / len(found) if found else place / max(len(upper) - 1, 1)

    return [device for _, device in sorted(enumerate(upper), key=centre)]


def given_rows(cell):
    """Rows named in the description, each {"devices": [names], "dummies": bool}, from the bottom up."""
    by_name = {device["name"]: dict(device, dummy=False) for device in cell["devices"]}
    placed = [name for row in cell["rows"] for name in row["devices"]]
    if sorted(placed) != sorted(by_name):
        raise DescriptionError(f"{cell['name']}: the rows do not hold every device exactly once")
    if not 1 <= len(cell["rows"]) <= 2:
        raise DescriptionError(f"{cell['name']}: one or two rows around the channel, not {len(cell['rows'])}")
    found = []
    for index, row in enumerate(cell["rows"]):
        group = [by_name[name] for name in row["devices"]]
        if not group:
            raise DescriptionError(f"{cell['name']}: row {index} is empty")
        if row.get("dummies", True):
            group = [dummy(group[0], f"DUMMY{index}L"), *group, dummy(group[-1], f"DUMMY{index}R")]
        found.append(group)
    return found


def rows(cell):
    """Rows from the bottom up, each with a shorted dummy at both ends. The nfets take the bottom row."""
    if "rows" in check_cell(cell):
        return given_rows(cell)
    devices = [dict(device, dummy=False) for device in cell["devices"]]
    nmos = [device for device in devices if device["type"].startswith("nfet")]
    pmos = [device for device in devices if device["type"].startswith("pfet")]
    if nmos and pmos:
        groups = [nmos, facing(pmos, nmos)]
    elif len(devices) > ROW_SPLIT:
        half = (len(devices) + 1) // 2
        groups = [devices[:half], devices[half:]]
    else:
        groups = [devices]
    return [[dummy(group[0], f"DUMMY{index}L"), *group, dummy(group[-1], f"DUMMY{index}R")]
            for index, group in enumerate(groups)]


def variants(cells):
    found = {variant(device) for cell in cells for row in rows(cell) for device in row}
    return sorted(found)


def tcl_dict(values):
    return " ".join(f"{key} {value}" for key, value in values.items())


def script(items, gds_folder, run_folder):
    """Magic Tcl that draws each (name, generator, parameters) item and writes its GDS."""
    lines = [
        "drc off",
        "proc vitrik_device {name type parameters target} {",
        "    load $name -silent",
        "    box values 0 0 0 0",
        "    set merged [dict merge [sky130::sky130_fd_pr__${type}_defaults] $parameters]",
        "    sky130::sky130_fd_pr__${type}_draw $merged",
        "    gds write $target",
        "}",
        "if {[catch {",
    ]
    for name, kind, parameters in items:
        target = os.path.relpath(gds_folder / f"{name}.gds", run_folder)
        lines.append(f"    vitrik_device {name} {kind} {{{tcl_dict(parameters)}}} {target}")
    lines += [
        "} problem]} {",
        '    puts "vitrik: device generation failed: $problem"',
        "} else {",
        f'    puts "{DONE}"',
        "}",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def transistor_items(chosen):
    return [(one.name, one.type, {"w": one.finger, "l": one.length, "nf": one.fingers, **OPTIONS,
                                  "rlcov": one.coverage, "tbcov": one.coverage, "guard": one.guard}) for one in chosen]


def magic_rc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise RuntimeError(f"no Magic start file at {path}")
    return path


def run_magic(script, run_folder, done, failure, what):
    """Magic in batch on a Tcl script, from run_folder, with its output in run_folder/magic.log."""
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(script)]
    try:
        result = subprocess.run(command, cwd=run_folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise RuntimeError(f"cannot run Magic: {error}") from None
    log = Path(run_folder) / "magic.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or done not in result.stdout.splitlines():
        failed = [line for line in result.stdout.splitlines() if failure in line]
        raise RuntimeError(f"Magic did not finish {what} ({failed[0] if failed else f'exit {result.returncode}'}); "
                           f"see {log}")


def read_gds(path, error):
    """The layout of a GDS file; a missing, empty or unreadable file raises error."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise error(f"{path} is missing or empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path} cannot be read: {problem}") from None
    return layout


def check_gds(path, name):
    if not path.is_file() or path.stat().st_size == 0:
        raise RuntimeError(f"Magic wrote no GDS for {name} ({path})")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(name) or layout.cell(name).bbox().empty():
        raise RuntimeError(f"{path} holds no drawn cell {name}")


def build(cells, out):
    from . import preamp

    out = Path(out)
    cells = leaves(cells)
    items = transistor_items(variants(preamp.placed_cells(cells))) + preamp.passive_items(cells)
    folder, gds_folder = out / "devices", out / "gds" / "devices"
    run_folder = folder / "run"
    shutil.rmtree(run_folder, ignore_errors=True)
    run_folder.mkdir(parents=True)
    gds_folder.mkdir(parents=True, exist_ok=True)
    for name, _, _ in items:
        (gds_folder / f"{name}.gds").unlink(missing_ok=True)
    tcl = folder / "devices.tcl"
    tcl.write_text(script(items, gds_folder, run_folder))
    run_magic(os.path.relpath(tcl, run_folder), run_folder, DONE, "device generation failed", "the device script")
    for name, _, _ in items:
        check_gds(gds_folder / f"{name}.gds", name)
    return {name: gds_folder / f"{name}.gds" for name, _, _ in items}


def command(argv, prog, description, build_step, failures):
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("cells", nargs="+", help="cell description JSON files")
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)
    try:
        written = build_step(read_cells(args.cells), args.out)
    except (DescriptionError, OSError, json.JSONDecodeError, *failures) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, path in written.items():
        print(f"{name}: {path}")
    return 0


def main(argv=None):
    return command(argv, "python3 -m vitrik.layout.devices", "draw every device variant of the cells with Magic",
                   build, (RuntimeError,))


if __name__ == "__main__":
    sys.exit(main())
