import re
import sys
from pathlib import Path

import klayout.db as db

from . import devices

METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
DRAWING, PIN = 20, 16
BOUNDARY = (235, 4)
POWER = re.compile(r"vdd\w*|vcc\w*|vpwr")
GROUND = re.compile(r"vss\w*|gnd|vgnd")


class AbstractError(RuntimeError):
    pass


def um(value):
    return f"{value / 1000:.3f}"


def rect(shape):
    return f"RECT {um(shape.left)} {um(shape.bottom)} {um(shape.right)} {um(shape.top)} ;"


def pieces(region):
    """Rectangles of a Manhattan region, which is all that the cells hold."""
    found = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise AbstractError(f"a shape at {polygon.bbox()} is not Manhattan")
        found.append(polygon.bbox())
    return sorted(found, key=lambda one: (one.bottom, one.left))


def use(port):
    if GROUND.fullmatch(port):
        return "GROUND"
    if POWER.fullmatch(port):
        return "POWER"
    return "SIGNAL"


def abstract(gds, name, ports):
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(name):
        raise AbstractError(f"{gds} has no cell {name}")
    top = layout.cell(name)
    scale = db.ICplxTrans(layout.dbu / 0.001)

    boundary_layer = layout.find_layer(*BOUNDARY)
    outline = db.Region(top.shapes(boundary_layer)) if boundary_layer is not None else db.Region()
    if outline.count() != 1:
        raise AbstractError(f"{name} needs exactly one boundary shape on {BOUNDARY[0]}/{BOUNDARY[1]} in its top cell")
    outline = outline.transformed(scale).bbox()

    pins = {port: {} for port in ports}
    for metal, number in METALS.items():
        index = layout.find_layer(number, PIN)
        if index is None:
            continue
        shapes = db.Region(top.shapes(index)).transformed(scale)
        for text in db.Texts(top.shapes(index)).transformed(scale).each():
            if text.string not in pins:
                raise AbstractError(f"{name}: pin label {text.string} is no port")
            found = shapes.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1, 1)))
            if found.is_empty():
                raise AbstractError(f"{name}: the label {text.string} on {metal} has no pin shape under it")
            pins[text.string][metal] = pins[text.string].get(metal, db.Region()) + found
    if missing := [port for port, shapes in pins.items() if not shapes]:
        raise AbstractError(f"{name}: no pin shape for {', '.join(missing)}")

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {name}", "  CLASS BLOCK ;",
             f"  FOREIGN {name} {um(outline.left)} {um(outline.bottom)} ;", f"  ORIGIN {um(-outline.left)} {um(-outline.bottom)} ;",
             f"  SIZE {um(outline.width())} BY {um(outline.height())} ;"]
    for port in ports:
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {use(port)} ;", "    PORT"]
        for metal, region in pins[port].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {rect(shape)}" for shape in pieces(region)]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal, number in METALS.items():
        index = layout.find_layer(number, DRAWING)
        if index is None:
            continue
        covered = db.Region(top.begin_shapes_rec(index)).transformed(scale)
        for shapes in pins.values():
            covered -= shapes.get(metal, db.Region())
        if not covered.is_empty():
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {rect(shape)}" for shape in pieces(covered)]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def build(cells, out):
    out = Path(out)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    written = {}
    for cell in cells:
        name = cell["name"]
        gds = out / "gds" / f"{name}.gds"
        if not gds.is_file():
            raise AbstractError(f"{gds} is missing; build the cell first")
        path = out / "lef" / f"{name}.lef"
        path.write_text(abstract(gds, name, cell["ports"]))
        written[name] = path
    return written


def main(argv=None):
    return devices.command(argv, "python3 -m vitrik.layout.lef", "write the LEF abstract of each cell", build, (AbstractError,))


if __name__ == "__main__":
    sys.exit(main())
