import json
from pathlib import Path

import klayout.db as db
import pytest

from vitrik.layout import cell, devices, lef

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "cells" / "levelshift_example.json"
FINGERS = CASES / "layout" / "fingers.json"
UNKNOWN = CASES / "layout" / "unknown_type.json"
STACK = [("li", 67, 20), ("mcon", 67, 44), ("met1", 68, 20), ("via1", 68, 44), ("met2", 69, 20), ("via2", 69, 44), ("met3", 70, 20)]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    cells = devices.read_cells([EXAMPLE, FINGERS])
    devices.build(cells, out)
    cell.build(cells, out)
    lef.build(cells, out)
    return out, {one["name"]: one for one in cells}


def read(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def test_unknown_device_type_fails(tmp_path):
    with pytest.raises(devices.DescriptionError, match="unknown device type"):
        devices.read_cells([UNKNOWN])
    assert devices.main([str(UNKNOWN), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "devices" / "devices.tcl").exists()


def test_missing_device_gds_fails(tmp_path):
    example = devices.read_cells([EXAMPLE])[0]
    with pytest.raises(cell.LayoutError, match="missing"):
        cell.build_cell(example, tmp_path / "gds" / "devices")
    assert cell.main([str(EXAMPLE), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "gds" / "levelshift.gds").exists()


def test_empty_device_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(RuntimeError, match="no GDS"):
        devices.check_gds(path, "empty")


def test_rows_end_in_shorted_dummies():
    example = json.loads(EXAMPLE.read_text())
    rows = devices.rows(example)
    assert [device["type"].startswith("nfet") for device in rows[0][1:-1]] == [True] * 5
    for row in rows:
        for end in (row[0], row[-1]):
            assert end["dummy"] and end["nf"] == 1
            assert end["d"] == end["g"] == end["s"] == end["b"]
    assert sorted(device["name"] for row in rows for device in row if not device["dummy"]) == sorted(
        device["name"] for device in example["devices"])


def test_generator_terminals(built):
    out, _ = built
    thick = cell.read_footprint(out / "gds/devices/nfet_g5v0d10v5_w1p5_l0p5_nf2.gds", "nfet_g5v0d10v5_w1p5_l0p5_nf2", 2)
    assert len(thick.stripes) == 3
    assert {side for _, side in thick.pads} == {-1}
    assert thick.ring_metal.left > thick.stripes[-1].right
    # under 0.26 um the generator alternates the gate contacts whatever topc and botc say
    short = cell.read_footprint(out / "gds/devices/nfet_01v8_w1_l0p15_nf2.gds", "nfet_01v8_w1_l0p15_nf2", 2)
    assert len(short.stripes) == 3
    assert {side for _, side in short.pads} == {-1, 1}


def test_every_port_is_labelled_at_the_edges(built):
    out, cells = built
    for name, description in cells.items():
        layout, top = read(out / "gds" / f"{name}.gds", name)
        pins = layout.layer(70, 16)
        texts = {text.string: text for text in db.Texts(top.shapes(pins)).each()}
        assert set(texts) == set(description["ports"])
        width = top.bbox().width()
        for text in texts.values():
            shapes = db.Region(top.shapes(pins)).interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1, 1)))
            assert shapes.count() == 1
            assert shapes.bbox().left == 0 and shapes.bbox().right == width


def test_grid_and_origin(built):
    out, _ = built
    layout, top = read(out / "gds" / "levelshift.gds", "levelshift")
    assert top.bbox().p1 == db.Point(0, 0)
    boundary = db.Region(top.shapes(layout.layer(235, 4)))
    assert boundary.count() == 1 and boundary.bbox() == top.bbox()
    for instance in top.each_inst():
        assert instance.trans.disp.x % 5 == 0 and instance.trans.disp.y % 5 == 0
    for index in layout.layer_indexes():
        for shape in top.begin_shapes_rec(index).each():
            polygon = shape.shape().polygon
            if polygon:
                assert all(point.x % 5 == 0 and point.y % 5 == 0 for point in (shape.trans() * polygon).each_point_hull())


def test_tracks_on_their_own_nets(built):
    out, cells = built
    for name in cells:
        layout, top = read(out / "gds" / f"{name}.gds", name)
        tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {key: tracer.make_layer(layout.layer(number, datatype), key) for key, number, datatype in STACK}
        for key in layers:
            tracer.connect(layers[key])
        for (lower, _, _), (upper, _, _) in zip(STACK, STACK[1:]):
            tracer.connect(layers[lower], layers[upper])
        tracer.extract_netlist()
        tracks = db.Region(top.shapes(layout.layer(70, 20))).merged()
        nets = [tracer.probe_net(layers["met3"], track.bbox().center()).cluster_id for track in tracks.each()]
        assert len(set(nets)) == len(nets) == tracks.count()
        metal2 = db.Region(top.begin_shapes_rec(layout.layer(69, 20))).merged()
        for piece in metal2.each():
            net = tracer.probe_net(layers["met2"], next(piece.each_point_hull()))
            assert net.cluster_id in nets
        assert metal2.space_check(140).is_empty()


def test_abstract(built):
    out, cells = built
    text = (out / "lef" / "levelshift.lef").read_text()
    layout, top = read(out / "gds" / "levelshift.gds", "levelshift")
    box = top.bbox().to_dtype(0.001)
    assert f"SIZE {box.width():.3f} BY {box.height():.3f} ;" in text
    assert [line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")] == cells["levelshift"]["ports"]
    assert "USE GROUND ;" in text and "CLASS BLOCK ;" in text


def test_reads_a_cells_list(tmp_path):
    path = tmp_path / "cells.json"
    path.write_text(json.dumps({"generator": "test", "cells": [json.loads(EXAMPLE.read_text()), json.loads(FINGERS.read_text())]}))
    assert [one["name"] for one in devices.read_cells([path])] == ["levelshift", "fingers"]
