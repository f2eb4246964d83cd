import json
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from vitrik import cells, netlist
from vitrik.layout import cell, chopamp, devices
from vitrik.size import clock
from vitrik.spec import load

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
SPEC = load(ROOT / "specs" / "sensor_3v3.yaml")


def described():
    path = BUILD / "sized" / f"{SPEC.point}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make size first")
    sized = json.loads(path.read_text())
    return clock.describe(sized["clock_driver"]) + [cells.preamp(sized["preamp"]["cell"]), cells.chopamp()]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("chopamp")
    found = described()
    devices.build(found, out)
    cell.build(found[:-1], out)
    return out, found[-1], chopamp.build_top(found[-1], out)


def test_every_port_is_labelled_on_metal_at_the_edge(built):
    _, top, result = built
    found = chopamp.port_labels(result["path"], "chopamp", top["ports"])
    assert set(found) == set(top["ports"])
    assert found["vss"] == "met5" and found["inp"] == "met3"


def pin_shapes(result, metal):
    layout = db.Layout()
    layout.read(str(result["path"]))
    return layout, layout.cell("chopamp").shapes(layout.find_layer(*chopamp.PINS[metal]))


def test_missing_port_label_fails(built, tmp_path):
    _, top, result = built
    layout, shapes = pin_shapes(result, "met2")
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text.string == "ibias":
            shapes.erase(shape)
    path = tmp_path / "chopamp.gds"
    layout.write(str(path))
    with pytest.raises(chopamp.TopError, match="no label on metal for ibias"):
        chopamp.port_labels(path, "chopamp", top["ports"])


def test_label_away_from_the_edge_fails(built, tmp_path):
    _, top, result = built
    layout, shapes = pin_shapes(result, "met3")
    label = next(shape for shape in shapes.each() if shape.is_text() and shape.text.string == "inp")
    spot = label.text.trans.disp
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text.string == "inp" or not shape.is_text() and shape.bbox().contains(spot):
            shapes.erase(shape)
    # a pin box that stops 1 nm short of the edge
    shapes.insert(db.Box(1, spot.y - 200, 801, spot.y + 200))
    shapes.insert(db.Text("inp", db.Trans(401, spot.y)))
    path = tmp_path / "chopamp.gds"
    layout.write(str(path))
    with pytest.raises(chopamp.TopError, match="inp on met3 does not reach the edge"):
        chopamp.port_labels(path, "chopamp", top["ports"])


@pytest.mark.parametrize("check", [lambda path: chopamp.port_labels(path, "chopamp", ["vss"]),
                                   lambda path: chopamp.slot_contents(path, "chopamp", db.Box(0, 0, 10, 10))])
def test_missing_or_empty_layout_fails(tmp_path, check):
    with pytest.raises(chopamp.TopError, match="missing or empty"):
        check(tmp_path / "none.gds")
    (tmp_path / "empty.gds").write_bytes(b"")
    with pytest.raises(chopamp.TopError, match="missing or empty"):
        check(tmp_path / "empty.gds")


def test_inner_nets_are_labelled(built):
    _, _, result = built
    layout, top = result["layout"], result["top"]
    labels = {text.string for index in layout.layer_indexes() if layout.get_info(index).datatype == 5
              for text in db.Texts(top.shapes(index)).each()}
    assert labels == {"gate_p", "gate_n", "amplified_p", "amplified_n", "phi1", "phi1b", "phi2", "phi2b",
                      "phase1", "phase2"}


def test_slot_is_kept_empty(built):
    _, _, result = built
    slot = result["slot"]
    assert slot.width() * slot.height() >= chopamp.SLOT_AREA
    assert slot.width() * slot.height() < chopamp.SLOT_AREA * 1.001
    assert chopamp.slot_contents(result["path"], "chopamp", slot) == []


@pytest.mark.parametrize("offset, inside", [(-10, True), (10, False)])
def test_shape_at_the_slot_edge(built, tmp_path, offset, inside):
    _, _, result = built
    slot = result["slot"]
    layout = db.Layout()
    layout.read(str(result["path"]))
    # a metal 1 box whose right edge lies just past or just short of the slot's left edge
    right = slot.left - offset
    layout.cell("chopamp").shapes(layout.layer(68, 20)).insert(db.Box(right - 1000, slot.bottom + 5000, right, slot.bottom + 6000))
    path = tmp_path / "chopamp.gds"
    layout.write(str(path))
    found = chopamp.slot_contents(path, "chopamp", slot)
    assert bool(found) == inside, found


def test_drawing_is_the_top_cell(built):
    _, _, result = built
    layout, top = result["layout"], result["top"]
    for layer, by_net in result["drawing"].shapes.items():
        drawn = db.Region()
        for shapes in by_net.values():
            drawn += db.Region(shapes)
        written = db.Region(top.shapes(layout.find_layer(*chopamp.LAYERS[layer])))
        assert (drawn.merged() ^ written.merged()).is_empty(), layer


def test_clock_wires_keep_away_from_inputs(built):
    _, _, result = built
    drawing = result["drawing"]
    assert chopamp.shield_gaps(drawing) == []
    # both modulators are reached, and the inputs do cross clock columns
    assert not drawing.region("met2", "vss").is_empty()
    crossed = drawing.region("met1", "phi1") & drawing.region("met3", "inp").sized(chopamp.CLOCK_DISTANCE)
    assert not crossed.is_empty()


def test_removed_shield_is_found(built):
    _, _, result = built
    drawing = chopamp.Drawing()
    for layer, by_net in result["drawing"].shapes.items():
        for net, shapes in by_net.items():
            if (layer, net) != ("met2", "vss"):
                for shape in shapes:
                    drawing.add(layer, net, shape)
    found = {(clock, signal) for clock, _, signal, _, _ in chopamp.shield_gaps(drawing)}
    assert {("phi1", "inp"), ("phi1", "inn"), ("phi2", "inp"), ("phi2", "inn")} <= found


@pytest.mark.parametrize("gap, found", [(990, True), (1000, False), (1010, False)])
def test_clock_distance_on_one_metal(gap, found):
    drawing = chopamp.Drawing()
    drawing.add("met3", "inp", db.Box(0, 0, 10000, 400))
    drawing.add("met3", "phi1", db.Box(0, 400 + gap, 10000, 800 + gap))
    assert bool(chopamp.shield_gaps(drawing)) == found


@pytest.mark.parametrize("shield, found", [("met2", False), ("met4", True), (None, True)])
def test_crossing_needs_a_shield_between(shield, found):
    drawing = chopamp.Drawing()
    drawing.add("met3", "gate_n", db.Box(0, 0, 10000, 400))
    drawing.add("met1", "phi2b", db.Box(4800, -5000, 5200, 5000))
    if shield:
        drawing.add(shield, "vss", db.Box(3000, -2000, 7000, 2400))
    assert bool(chopamp.shield_gaps(drawing)) == found


def test_partial_shield_is_found():
    drawing = chopamp.Drawing()
    drawing.add("met3", "inn", db.Box(0, 0, 10000, 400))
    drawing.add("met1", "phase1", db.Box(4800, -5000, 5200, 5000))
    # 10 nm short of the reach of the distance below the input
    drawing.add("met2", "vss", db.Box(3000, -990, 7000, 1400))
    assert chopamp.shield_gaps(drawing)


# the block's connections as the tone bench wired the five cells before the top existed
CONNECTIONS = {
    "xclkgen": ["vddl", "vss", "clk", "phase1", "phase2", "clkgen"],
    "xshift1": ["vdd", "vddl", "vss", "phase1", "phi1", "phi1b", "levelshift"],
    "xshift2": ["vdd", "vddl", "vss", "phase2", "phi2", "phi2b", "levelshift"],
    "xchopper_in": ["vdd", "vss", "inp", "inn", "gate_p", "gate_n", "phi1", "phi1b", "phi2", "phi2b", "chopper_in"],
    "xpreamp": ["vdd", "vss", "gate_p", "gate_n", "amplified_p", "amplified_n", "ibias", "preamp"],
    "xchopper_out": ["vdd", "vss", "amplified_p", "amplified_n", "outp", "outn", "phi1", "phi1b", "phi2", "phi2b",
                     "chopper_out"],
}


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    found = described()
    known = {one["name"]: one for one in found[:-1]}
    for one in found[:-1]:
        netlist.write_schematic(one, folder / "xschem")
        netlist.write_symbol(one, folder / "xschem")
    netlist.write_top(found[-1], known, folder / "xschem")
    paths = netlist.netlist(found, folder / "xschem", folder / "netlist")
    return found, paths["chopamp"].read_text(), folder


def test_schematic_connects_the_cells_as_the_block_is_wired(schematic):
    _, text, _ = schematic
    lines = [line.split() for line in text.splitlines() if line.startswith("x")]
    written = {words[0]: words[1:] for words in lines}
    assert written == CONNECTIONS
    assert ".subckt chopamp vdd vddl vss inp inn outp outn clk ibias" in text.splitlines()


def test_schematic_is_drawn_with_wires_and_symbols(schematic):
    found, _, folder = schematic
    drawing = (folder / "xschem" / "chopamp.sch").read_text().splitlines()
    assert sum(line.startswith("N ") for line in drawing) >= 20
    assert {line.split()[1] for line in drawing if line.startswith("C {") and ".sym}" in line.split()[1]
            and not line.startswith("C {devices/")} == {"{clkgen.sym}", "{levelshift.sym}", "{chopper_in.sym}",
                                                         "{preamp.sym}", "{chopper_out.sym}"}
    # inputs left of the input modulator, outputs right of the output modulator
    places = {re.search(r"name=(\w+)", line).group(1): int(line.split()[2]) for line in drawing
              if line.startswith("C {") and "name=" in line}
    assert places["p_inp"] < places["xchopper_in"] < places["xpreamp"] < places["xchopper_out"] < places["p_outp"]


def test_block_symbol_keeps_the_port_order(tmp_path):
    top = cells.chopamp()
    text = netlist.write_symbol(top, tmp_path).read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}", text, re.MULTILINE)
    assert [name for name, _ in pins] == top["ports"]
    assert dict(pins)["outp"] == "out" and dict(pins)["vss"] == "inout"
    shape = netlist.symbol_pins(top)["pins"]
    assert shape["inp"][2] == "left" and shape["outn"][2] == "right" and shape["vddl"][2] == "top"


def test_swapped_instance_net_fails(schematic):
    found, text, _ = schematic
    known = {one["name"]: netlist.check_cell(one) for one in found[:-1]}
    swapped = text.replace("xshift2 vdd vddl vss phase2", "xshift2 vdd vddl vss phase1")
    assert swapped != text
    with pytest.raises(netlist.NetlistError, match="instance xshift2 is"):
        netlist.check_top_netlist(found[-1], known, swapped + child_subcircuits(found[:-1]))


def test_missing_instance_port_fails(schematic):
    found, _, _ = schematic
    known = {one["name"]: netlist.check_cell(one) for one in found[:-1]}
    top = json.loads(json.dumps(found[-1]))
    del top["instances"][1]["nets"]["outb"]
    with pytest.raises(netlist.NetlistError, match="xshift1 must name a net for exactly the ports"):
        netlist.check_top(top, known)


def child_subcircuits(found):
    return "".join(f".subckt {one['name']} {' '.join(one['ports'])}\n.ends\n" for one in found)
