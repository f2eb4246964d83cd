from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from vitrik import extract

CASES = Path(__file__).parent / "cases"
WIRES = CASES / "extract" / "wires.spice"
EXTRA_PORT = CASES / "extract" / "wires_extra_port.spice"
EXAMPLE = CASES / "cells" / "levelshift_example.json"

# metal 1 sheet resistance that Magic's sky130A tech file extracts with ("resist (allm1)/metal1 125", in mOhm)
METAL1_OHM_PER_SQUARE = 0.125
WIRE_WIDTH = 0.5
LENGTHS = {"short": 100.0, "long": 300.0}


def draw_wires(path):
    """Two nfet_01v8 gates, each fed from a metal 1 pin through a straight wire of its own length.

    Both wires have the same contact stack down to the gate, so the difference of the two port-to-gate
    resistances is metal 1 alone.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wires")

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    width = round(WIRE_WIDTH * 1000)
    for row, (port, length) in enumerate(LENGTHS.items()):
        y = row * 5000
        box((65, 20), -600, y, 750, y + 420)
        box((93, 44), -725, y - 125, 875, y + 545)
        box((66, 20), 0, y - 130, 150, y + 920)
        box((66, 20), -125, y + 920, 275, y + 1320)
        box((66, 44), -10, y + 1035, 160, y + 1205)
        box((67, 20), -45, y + 1000, 195, y + 1240)
        box((67, 44), -10, y + 1035, 160, y + 1205)
        end = round(length * 1000)
        box((68, 20), -70, y + 965, end, y + 965 + width)
        box((68, 16), end - width, y + 965, end, y + 965 + width)
        top.shapes(layout.layer(68, 16)).insert(db.Text(port, db.Trans(end - width // 2, y + 965 + width // 2)))
    layout.write(str(path))
    return path


def resistance(resistors, one, other):
    """Effective resistance between two nodes of a resistor network."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} | {one, other})
    index = {node: number for number, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        i, j = index[a], index[b]
        laplacian[[i, j], [i, j]] += 1 / value
        laplacian[i, j] -= 1 / value
        laplacian[j, i] -= 1 / value
    inverse = np.linalg.pinv(laplacian)
    i, j = index[one], index[other]
    return inverse[i, i] + inverse[j, j] - 2 * inverse[i, j]


def gate_resistances(netlist):
    _, parts, resistors, _ = extract.read_netlist(netlist, "wires")
    gates = {}
    for _, nodes, _ in parts:
        port = next(name for name in LENGTHS if nodes[1] == name or nodes[1].startswith(f"{name}_"))
        gates[port] = resistance(resistors, port, nodes[1])
    return gates


@pytest.fixture(scope="module")
def wires(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    gds = draw_wires(folder / "wires.gds")
    target = extract.extract_cell("wires", gds, WIRES, folder / "run", folder / "wires.spice")
    return gds, target


def test_metal1_wire_reads_its_sheet_resistance_times_squares(wires):
    gates = gate_resistances(wires[1])
    squares = (LENGTHS["long"] - LENGTHS["short"]) / WIRE_WIDTH
    hand = METAL1_OHM_PER_SQUARE * squares
    assert hand == pytest.approx(50.0)
    assert gates["long"] - gates["short"] == pytest.approx(hand, rel=0.02)


def test_netlist_keeps_ports_devices_and_capacitance(wires, tmp_path):
    text = wires[1].read_text()
    assert text.splitlines()[1] == ".subckt wires short long"
    ports, parts, resistors, capacitors = extract.read_netlist(wires[1], "wires")
    assert len(parts) == 2 and resistors
    lumped = extract.read_netlist(wires[0].parent / "run" / "wires.c.spice", "wires")[3]
    assert sum(value for *_, value in capacitors) == pytest.approx(sum(value for *_, value in lumped), rel=1e-5)
    assert ".include" not in text and "#" not in text


def test_lumped_net_gets_no_resistors(wires, tmp_path):
    target = extract.extract_cell("wires", wires[0], WIRES, tmp_path / "run", tmp_path / "wires.spice",
                                  lumped=("short",))
    _, parts, resistors, _ = extract.read_netlist(target, "wires")
    assert not [pair for pair in resistors if any(node.startswith("short") for node in pair[:2])]
    assert "short" in {nodes[1] for _, nodes, _ in parts}
    assert gate_resistances(target)["long"] == pytest.approx(gate_resistances(wires[1])["long"], rel=1e-3)


def test_port_that_the_layout_lacks_fails(wires, tmp_path):
    with pytest.raises(extract.ExtractionError, match="missing vss; extra none"):
        extract.extract_cell("wires", wires[0], EXTRA_PORT, tmp_path / "run", tmp_path / "wires.spice")
    assert not (tmp_path / "wires.spice").exists()


def test_missing_gds_fails(tmp_path):
    with pytest.raises(extract.ExtractionError, match="missing"):
        extract.extract_cell("wires", tmp_path / "none.gds", WIRES, tmp_path / "run", tmp_path / "wires.spice")
    assert extract.main([str(EXAMPLE), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "rc" / "levelshift.spice").exists()


def test_gds_without_the_cell_fails(wires, tmp_path):
    schematic = tmp_path / "other.spice"
    schematic.write_text(WIRES.read_text().replace(".subckt wires", ".subckt other"))
    with pytest.raises(extract.ExtractionError, match="holds no cell other"):
        extract.extract_cell("other", wires[0], schematic, tmp_path / "run", tmp_path / "other.spice")


def test_magic_error_fails(wires, tmp_path, monkeypatch):
    script = extract.magic_script
    monkeypatch.setattr(extract, "magic_script", lambda *args: script(*args).replace("extract all", "no_such_command"))
    with pytest.raises(extract.ExtractionError, match="extraction failed"):
        extract.extract_cell("wires", wires[0], WIRES, tmp_path / "run", tmp_path / "wires.spice")
    assert not (tmp_path / "wires.spice").exists()


def test_missing_magic_fails(wires, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(extract.ExtractionError, match="cannot run Magic"):
        extract.extract_cell("wires", wires[0], WIRES, tmp_path / "run", tmp_path / "wires.spice")


@pytest.mark.parametrize("body, message", [
    ("X0 a b c d nfet w=1\nQ1 a b c\n", "unparsed line"),
    ("X0 a b c d nfet w=1\nR1 a b 0\n", "not positive"),
    ("X0 a b c d nfet w=1\nC1 a b -1f\n", "negative"),
    ("X0 a b c d nfet w=1\nR1 a b ten\n", "not a number"),
    ("C1 a b 1f\n", "no devices"),
    ("w=1 l=2\n", "unparsed line"),
])
def test_garbled_netlist_fails(tmp_path, body, message):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt cell a b\n{body}.ends\n")
    with pytest.raises(extract.ExtractionError, match=message):
        extract.read_netlist(path, "cell")


@pytest.mark.parametrize("text, message", [
    (".subckt cell a b\nX0 a b nfet\n", "no .ends"),
    (".subckt other a b\nX0 a b nfet\n.ends\n", "no subcircuit cell"),
    ("", "missing or empty"),
])
def test_netlist_without_the_subcircuit_fails(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(extract.ExtractionError, match=message):
        extract.read_subckt(path, "cell")


def test_continued_card_and_units_are_read(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt cell a b\nX0 a b nfet\n+ w=1\nC0 a b 2.5f $ **FLOATING\nR0 a b 1.5k\n.ends\n")
    ports, parts, resistors, capacitors = extract.read_netlist(path, "cell")
    assert ports == ["a", "b"] and parts == [("X0", ["a", "b"], ["nfet", "w=1"])]
    assert capacitors == [("a", "b", pytest.approx(2.5e-15))] and resistors == [("a", "b", pytest.approx(1500.0))]


def test_unparsed_subnode_file_fails(tmp_path):
    path = tmp_path / "cell.res.ext"
    path.write_text('rnode "a.t0" 0 1.0 0 0 0\nbogus line\n')
    with pytest.raises(extract.ExtractionError, match="unparsed line"):
        extract.read_subnodes(path)


def test_subnodes_are_given_to_their_nets(tmp_path):
    path = tmp_path / "cell.res.ext"
    path.write_text('scale 1000 1 500000\nkillnode "a_1_2#"\nrnode "a_1_2.t0" 0 3.0 0 0 0\nrnode "a_1_2.n1" 0 1.0 5 0 0\n'
                    'rnode "out" 0 2.0 9 9 0\nrnode "out.n0" 0 2.0 8 8 0\nresist "out" "out.n0" 4.5\n')
    nets = extract.read_subnodes(path)
    assert sorted(nets) == ["a_1_2#", "out"]
    assert [node[0] for node in nets["a_1_2#"]] == ["a_1_2.t0", "a_1_2.n1"]
    path.write_text('rnode "lost.t0" 0 1.0 0 0 0\n')
    with pytest.raises(extract.ExtractionError, match="belongs to no net"):
        extract.read_subnodes(path)


SPLIT = {
    "a": [("a.t0", 1.0, 0.0, 0.0), ("a.t1", 3.0, 10.0, 0.0)],
    "b": [("b.t0", 5.0, 1.0, 0.0), ("b.t1", 5.0, 9.5, 0.0)],
}


@pytest.mark.parametrize("order", [("a", "vss"), ("vss", "a")])
def test_capacitance_to_a_lumped_net_follows_the_subnode_weights(order):
    pieces = extract.spread([(*order, 4e-15)], SPLIT)
    assert pieces == {("a.t0", "vss"): pytest.approx(1e-15), ("a.t1", "vss"): pytest.approx(3e-15)}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_coupling_between_split_nets_sits_at_their_nearest_subnodes(order):
    assert extract.spread([(*order, 2e-15)], SPLIT) == {("a.t1", "b.t1"): pytest.approx(2e-15)}
    mirrored = {"a": SPLIT["a"][::-1], "b": SPLIT["b"][::-1]}
    assert extract.spread([(*order, 2e-15)], mirrored) == {("a.t1", "b.t1"): pytest.approx(2e-15)}


def test_lumped_capacitors_stay_and_pieces_add_up():
    capacitors = [("vdd", "vss", 7e-15), ("a", "vdd", 2e-15), ("b", "vss", 1e-15), ("a", "b", 3e-15)]
    pieces = extract.spread(capacitors, SPLIT)
    assert pieces[("vdd", "vss")] == pytest.approx(7e-15)
    assert sum(pieces.values()) == pytest.approx(13e-15)
    assert sum(value for pair, value in pieces.items() if any(node.startswith("a.") for node in pair)) == pytest.approx(5e-15)


def test_negative_subnode_weight_takes_no_share():
    split = {"a": [("a.t0", -2.0, 0.0, 0.0), ("a.t1", 4.0, 1.0, 0.0)]}
    assert extract.spread([("a", "vss", 1e-15)], split) == {("a.t1", "vss"): pytest.approx(1e-15)}


def test_meshed_supply_and_name_clash_fail():
    netlist = (["a", "vss"], [("X0", ["a", "vss.t0"], ["model"])], [("vss", "vss.t0", 1.0)], [("a", "vss", 1e-15)])
    with pytest.raises(extract.ExtractionError, match="supply net vss"):
        extract.assemble("cell", ["a", "vss"], netlist, netlist, {"vss": [("vss", 1.0, 0, 0), ("vss.t0", 1.0, 1, 0)]})
    with pytest.raises(extract.ExtractionError, match="both be called a_n1"):
        extract.spice_names({"a.n1", "a_n1"})


@pytest.mark.parametrize("first, second", [(100.0, 300.0), (300.0, 100.0)])
def test_series_wire_becomes_one_resistor_and_its_capacitance_moves_to_the_nearer_end(first, second):
    resistors = [("a", "a.n0", first), ("a.n0", "a.t1", second)]
    reduced, pieces = extract.reduce_network(resistors, {("a.n0", "vss"): 2e-15, ("a", "vss"): 1e-15},
                                             {"a", "a.t1", "vss"})
    assert reduced == [("a", "a.t1", pytest.approx(400.0))]
    nearer = "a" if first < second else "a.t1"
    assert pieces[(nearer, "vss")] == pytest.approx(2e-15 + (1e-15 if nearer == "a" else 0))
    assert sum(pieces.values()) == pytest.approx(3e-15)


def test_star_becomes_its_delta():
    # hand figure of the star-delta transform: R_ab = (RaRb + RbRc + RcRa) / Rc
    legs = {"a": 10.0, "b": 20.0, "c": 40.0}
    resistors = [("x.n0", node, value) for node, value in legs.items()]
    reduced, _ = extract.reduce_network(resistors, {}, set(legs))
    total = 10.0 * 20.0 + 20.0 * 40.0 + 40.0 * 10.0
    assert {(one, other): value for one, other, value in reduced} == {
        ("a", "b"): pytest.approx(total / 40.0), ("a", "c"): pytest.approx(total / 20.0),
        ("b", "c"): pytest.approx(total / 10.0)}
    assert resistance(reduced, "a", "c") == pytest.approx(resistance(resistors, "a", "c"))


def test_mesh_keeps_the_resistance_between_its_terminals():
    grid = [(f"m.n{row}_{column}", f"m.n{row}_{column + 1}", 5.0 + row) for row in range(4) for column in range(3)]
    grid += [(f"m.n{row}_{column}", f"m.n{row + 1}_{column}", 7.0 + column) for row in range(3) for column in range(4)]
    kept = {"m.n0_0", "m.n3_3", "m.n1_2"}
    reduced, _ = extract.reduce_network(grid, {}, kept)
    assert {node for pair in reduced for node in pair[:2]} == kept
    for one, other in (("m.n0_0", "m.n3_3"), ("m.n1_2", "m.n3_3")):
        assert resistance(reduced, one, other) == pytest.approx(resistance(grid, one, other), rel=1e-9)


def test_coupling_of_two_inner_nodes_moves_to_their_kept_nodes():
    resistors = [("a", "a.n0", 1.0), ("b", "b.n0", 1.0)]
    _, pieces = extract.reduce_network(resistors, {("a.n0", "b.n0"): 4e-15}, {"a", "b"})
    assert pieces == {("a", "b"): pytest.approx(4e-15)}


def test_wire_that_reaches_nothing_fails():
    with pytest.raises(extract.ExtractionError, match="reaches no device or port"):
        extract.reduce_network([("a", "a.n0", 1.0), ("f.n0", "f.n1", 2.0)], {}, {"a", "a.n0"})


def test_hub_that_would_add_resistors_stays():
    legs = {"a": 10.0, "b": 20.0, "c": 40.0, "d": 80.0}
    resistors = [("x.n0", node, value) for node, value in legs.items()]
    reduced, pieces = extract.reduce_network(resistors, {("x.n0", "vss"): 1e-15}, set(legs) | {"vss"})
    assert sorted(reduced) == sorted((*sorted(pair), value) for *pair, value in resistors)
    assert pieces == {("vss", "x.n0"): pytest.approx(1e-15)}


def test_shorted_dummy_goes_and_a_dummy_across_subnodes_stays():
    parts = [("X0", ["vss", "vss", "vss", "vss"], ["nmos"]), ("X1", ["a", "g", "vss", "vss"], ["nmos"]),
             ("X2", ["a.t1", "a", "a", "a"], ["pmos"])]
    netlist = (["a", "g", "vss"], parts, [("a", "a.t1", 5.0)], [("a", "vss", 1e-15)])
    split = {"a": [("a", 1.0, 0, 0), ("a.t1", 1.0, 1, 0)]}
    text = extract.assemble("cell", ["a", "g", "vss"], netlist, netlist, split)
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert names == ["X1", "X2"]
