import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from vitrik import cells
from vitrik.layout import capm, cell, devices, lef, preamp
from vitrik.size import preamp as sizer

CASES = Path(__file__).parent / "cases"
SIZED = CASES / "cells" / "preamp_sized.json"


def described(**changes):
    sized = json.loads(SIZED.read_text())
    sized["compensation"] = sizer.mim_units(2e-12)
    sized.update(changes)
    return cells.preamp(sized)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("preamp_layout")
    description = described()
    devices.build([description], out)
    cell.build([description], out)
    lef.build([description], out)
    return out, description


def read(out):
    layout = db.Layout()
    layout.read(str(out / "gds" / "preamp.gds"))
    return layout, layout.cell("preamp")


def test_mim_units():
    units = sizer.mim_units(2e-12)
    assert units["units"] == 2 and units["w"] == units["l"] == 22.21
    assert sizer.mim_units(0.5e-12)["units"] == 1
    # one unit of 30 um holds about 1.81 pF, so a little more needs two
    one = sizer.mim_side(1.81e-12)
    assert one <= sizer.MIM_SIDE_MOST and sizer.mim_units(1.81e-12)["units"] == 1
    assert sizer.mim_side(1.83e-12) > sizer.MIM_SIDE_MOST and sizer.mim_units(1.83e-12)["units"] == 2


def test_plan_places_every_transistor_once():
    description = described()
    chosen = preamp.plan(description)
    by_name = {device["name"]: device for block in chosen.blocks for device in block["devices"]}
    names = [name for block in chosen.blocks for row in block["rows"] for name in row["devices"]]
    assert len(names) == len(set(names)) == len(by_name)
    placed = [unit for name in names for unit in by_name[name].get("members", [name])]
    assert len(placed) == len(set(placed))
    transistors = [device for device in description["devices"] if device["type"] not in devices.PASSIVES]
    expected = {device["name"] for device in transistors if not device["name"].startswith("M1")}
    expected |= {f"{name}_{index}" for name in ("M1P", "M1N") for index in (1, 2)}
    assert set(placed) == expected
    for block in chosen.blocks:
        assert "vss" in block["ports"]
        devices.check_cell(block)


def test_quad_is_common_centroid():
    chosen = preamp.plan(described())
    quad = next(block for block in chosen.blocks if block["name"] == "preamp_quad")
    assert [row["devices"] for row in quad["rows"]] == [["M1P_1", "M1N_1"], ["M1N_2", "M1P_2"]]
    halves = {device["name"]: device for device in quad["devices"]}
    source = next(device for device in described()["devices"] if device["name"] == "M1P")
    assert halves["M1P_1"]["w"] + halves["M1P_2"]["w"] == source["w"]
    assert halves["M1P_1"]["nf"] + halves["M1P_2"]["nf"] == source["nf"]
    assert halves["M1P_1"]["b"] == halves["M1P_1"]["s"] == "xp"


def test_stack_is_one_device_of_abutted_units():
    chosen = preamp.plan(described())
    by_name = {device["name"]: device for block in chosen.blocks for device in block["devices"]}
    stack = by_name["MREF"]
    units = [device for device in described()["devices"] if re.fullmatch(r"MREF\d+", device["name"])]
    assert stack["members"] == [device["name"] for device in units]
    assert stack["nf"] == len(units) and stack["w"] == pytest.approx(sum(device["w"] for device in units))
    # each unit lies between the two stripes of its own drain and source, and only the ends leave the device
    for unit, left, right in zip(units, stack["stripes"], stack["stripes"][1:]):
        assert {left, right} == {unit["d"], unit["s"]}
    assert stack["stripes"][0] == "ibias" and stack["stripes"][-1] == "vss"
    assert stack["inner"] == sorted(stack["stripes"][1:-1])
    # the fold sink shares its source stripe with the output stack, and its drain leaves the device
    sink = by_name["MSINKP"]
    assert sink["stripes"][-2:] == ["vss", "yp"] and "yp" not in sink["inner"]


def test_units_of_other_gates_do_not_abut():
    description = described()
    units = [device for device in description["devices"] if device["name"] in ("MKP", "MBP")]
    with pytest.raises(devices.DescriptionError, match="differs"):
        preamp.abut("mixed", units, "zp", {}, description["ports"])
    stray = [dict(unit, d="stray") for unit in units if unit["name"] == "MBP"]
    with pytest.raises(devices.DescriptionError, match="does not meet"):
        preamp.abut("stray", stray, "yp", {}, description["ports"])


def test_mim_edges_fall_in_the_gaps():
    # segments of 1.81 um at a pitch of 3.11 um, MIM units of 22.21 um
    places = preamp.mim_places(3110, 905, 4, 22210, 31)
    for left in places:
        for edge in (left, left + 22210):
            offset = (edge - 905) % 3110
            assert preamp.EDGE_MARGIN <= offset <= 1300 - preamp.EDGE_MARGIN
    assert all(other - one >= 22210 + 1540 for one, other in zip(places, places[1:]))
    with pytest.raises(cell.LayoutError, match="holds 3 MIM units"):
        preamp.mim_places(3110, 905, 4, 22210, 25)
    # gaps too narrow for the margin on both sides
    with pytest.raises(cell.LayoutError, match="no MIM edge"):
        preamp.mim_places(2400, 905, 4, 22210, 31)


def test_odd_input_fingers_fail():
    description = described()
    for device in description["devices"]:
        if device["name"] == "M1P":
            device["nf"], device["w"] = 15, 375.0
    with pytest.raises(devices.DescriptionError, match="even finger count"):
        preamp.plan(description)


def test_resistor_array_strings():
    segments = preamp.resistor_array(described())
    assert segments[0]["heads"] == segments[-1]["heads"] == ("vss", "vss")
    names = [segment["name"] for segment in segments[1:-1]]
    degeneration = [name for name in names if name.startswith("RS")]
    # the degeneration units sit in the middle, between the two load halves
    first = names.index(degeneration[0])
    assert names[first:first + len(degeneration)] == degeneration
    assert all(name.startswith("RLP") for name in names[:first])
    assert all(name.startswith("RLN") for name in names[first + len(degeneration):])
    for segment in segments:
        if segment["name"].startswith("RS"):
            assert segment["heads"] == ("xn", "xp")
    # neighbours in a string share exactly one head, bottom and top in turn
    for one, other in zip(segments[1:first + 1], segments[2:first + 1]):
        shared = [side for side in (0, 1) if one["heads"][side] == other["heads"][side]]
        assert len(shared) == 1
    nets = {net for segment in segments[1:first + 1] for net in segment["heads"]}
    assert {"outp", "cm"} <= nets


def test_broken_string_fails():
    description = described()
    for device in description["devices"]:
        if device["name"] == "RLP3":
            device["p"] = "stray"
    with pytest.raises(devices.DescriptionError, match="series string"):
        preamp.resistor_array(description)


def test_mixed_units_fail():
    description = described()
    for device in description["devices"]:
        if device["name"] == "RS1":
            device["l"] = 2 * device["l"]
    with pytest.raises(devices.DescriptionError, match="one unit segment"):
        preamp.resistor_array(description)


def test_ports_on_metal_edge_to_edge(built):
    out, description = built
    layout, top = read(out)
    pins = layout.layer(70, 16)
    texts = {text.string: text for text in db.Texts(top.shapes(pins)).each()}
    assert set(texts) == set(description["ports"])
    width = top.bbox().width()
    for text in texts.values():
        shapes = db.Region(top.shapes(pins)).interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1, 1)))
        assert shapes.count() == 1
        assert shapes.bbox().left == 0 and shapes.bbox().right == width
    assert top.bbox().p1 == db.Point(0, 0)


def test_each_quarter_in_its_own_well(built):
    out, _ = built
    layout, top = read(out)
    quad = layout.cell("preamp_quad")
    wells = db.Region(quad.begin_shapes_rec(layout.layer(64, 20))).merged()
    quarters = [instance for instance in quad.each_inst() if "_nf1_" not in instance.cell.name]
    assert len(quarters) == 4
    for instance in quarters:
        assert wells.interacting(db.Region(instance.bbox())).count() == 1
    assert wells.count() == 4 + 4
    # the quarters of one device sit on a diagonal, so both devices share one centroid
    centres = sorted((instance.bbox().center().y, instance.bbox().center().x, instance.cell.name) for instance in quarters)
    assert centres[0][1] < centres[1][1] and centres[2][1] < centres[3][1]
    assert (centres[0][1] + centres[3][1]) == (centres[1][1] + centres[2][1])
    # the upper row moves as a whole
    assert centres[2][1] - centres[0][1] == centres[3][1] - centres[1][1]


def test_substrate_ring_ties_only(built):
    out, _ = built
    layout, top = read(out)
    metal = db.Region(top.shapes(layout.layer(68, 20)))
    ring = db.Region(top.shapes(layout.layer(65, 44)))
    # metal 1 meets the outer tap ring only at the two ties of vss
    assert metal.interacting(ring).count() == 2
    contacts = db.Region(top.shapes(layout.layer(67, 44)))
    assert contacts.count() == 2


def test_abstract(built):
    out, description = built
    text = (out / "lef" / "preamp.lef").read_text()
    assert [line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")] == description["ports"]
    assert "LAYER met4 ;" in text


def test_bare_nfets_inside_a_tied_ring(built):
    out, _ = built
    layout, top = read(out)
    tap, contact, metal = (layout.layer(65, 44), layout.layer(67, 44), layout.layer(68, 20))
    found = 0
    for instance in top.each_inst():
        block = instance.cell
        bare = [one for one in block.each_inst() if one.cell.name.endswith("_bare")]
        if not bare:
            continue
        ring = db.Region(block.shapes(tap))
        assert ring.count() == 1 and all(one.cell.name.startswith("nfet") for one in bare)
        hole = db.Region(ring.bbox()) - ring
        for one in bare:
            assert db.Region(one.bbox()).inside(hole).count() == 1
            assert db.Region(one.cell.begin_shapes_rec(tap)).is_empty()
        # metal 1 ties the ring to vss on both sides
        ties = db.Region(block.shapes(metal)).interacting(ring) & db.Region(block.shapes(contact)).interacting(ring)
        assert ties.count() == 2
        found += len(bare)
    assert found


def test_every_well_holds_a_tap(built):
    out, _ = built
    layout, top = read(out)
    for instance in top.each_inst():
        block = instance.cell
        wells = db.Region(block.begin_shapes_rec(layout.layer(64, 20))).merged()
        taps = db.Region(block.begin_shapes_rec(layout.layer(65, 44))) & wells
        for well in wells.each():
            assert not taps.interacting(db.Region(well)).is_empty(), f"{block.name}: well at {well.bbox()} has no tap"
    # joined wells of one body net: the fold sources and their dummies share one well
    sources = layout.cell("preamp_sources")
    wells = db.Region(sources.begin_shapes_rec(layout.layer(64, 20))).merged()
    row = [one.bbox() for one in sources.each_inst() if one.cell.name.startswith("pfet_g5v0d10v5_w3_l20")]
    lowest = min(one.bottom for one in row)
    assert wells.interacting(db.Region([one for one in row if one.bottom == lowest])).count() == 1


def test_capacitors_over_the_resistor_row(built):
    out, description = built
    name, count, found = capm.straddles(out / "gds" / "preamp.gds")
    assert (name, count, found) == ("preamp", 4, [])
    layout, top = read(out)
    plates = db.Region(top.begin_shapes_rec(layout.layer(*capm.CAPM))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20))).merged()
    segments = poly.inside(db.Region(layout.cell("preamp_passives").bbox()).transformed(
        next(instance.trans for instance in top.each_inst() if instance.cell.name == "preamp_passives")))
    assert segments.count() == len(preamp.resistor_array(description))
    # every plate covers whole segments, and the plates cover more than half of the row
    assert (segments.interacting(plates) - segments.inside(plates)).is_empty()
    assert segments.inside(plates).count() > 16


def test_well_estimate_against_the_drawn_wells(built):
    out, description = built
    layout, _ = read(out)
    quad = layout.cell("preamp_quad")
    source = next(device for device in description["devices"] if device["name"] == "M1P")
    drawn = 0
    for instance in quad.each_inst():
        if "_nf1_" not in instance.cell.name:
            wells = db.Region(instance.cell.begin_shapes_rec(layout.layer(64, 20))).merged()
            drawn += wells.area() * 1e-6 / 2
    estimate = sizer.well_capacitance(source, cells.PREAMP_FINGER)
    assert estimate == pytest.approx(sizer.WELL_DENSITY * drawn, rel=0.01)


def test_cell_ring_clears_block_rings():
    outline = db.Box(0, 0, 100000, 80000)
    reach = cell.RING_WIDTH + preamp.TAP_SPACE
    # a block ring on the cell ring, or overlapping it by up to a ring width, leaves the outline alone
    for gap in (0, cell.RING_WIDTH):
        assert preamp.clear_of_rings(outline, [db.Box(gap, gap, 100000 - gap, 80000 - gap)]) == outline
        assert preamp.clear_of_rings(outline, [db.Box(reach, reach, 100000 - reach, 80000 - reach)]) == outline
    # just past a ring width and just short of the tap spacing beyond it, each side moves out on its own
    for gap in (cell.RING_WIDTH + 10, reach - 10):
        assert preamp.clear_of_rings(outline, [db.Box(gap, 0, 100000, 80000)]) == db.Box(-reach, 0, 100000, 80000)
        assert preamp.clear_of_rings(outline, [db.Box(0, gap, 100000, 80000)]) == db.Box(0, -reach, 100000, 80000)
        assert preamp.clear_of_rings(outline, [db.Box(0, 0, 100000 - gap, 80000)]) == db.Box(0, 0, 100000 + reach, 80000)
        assert preamp.clear_of_rings(outline, [db.Box(0, 0, 100000, 80000 - gap)]) == db.Box(0, 0, 100000, 80000 + reach)
    # one block on the ring and one just inside it still move the side out
    blocks = [db.Box(0, 0, 50000, 80000), db.Box(60000, 0, 100000, 80000 - reach + 10)]
    assert preamp.clear_of_rings(outline, blocks) == db.Box(0, 0, 100000, 80000 + reach)


def test_bus_parts_the_two_sides():
    # exits of the two columns at heights apart, so that any order of the bus is open
    def column(nets, width, start):
        exits = {net: [start + number * 5000] for number, net in enumerate(nets)}
        return [preamp.Block(None, db.Box(0, 0, width, 5000 * len(nets) + 4000), exits)]

    shared = ["xn", "vss", "zp", "outn", "vdd", "tail", "outp", "zn", "xp"]
    left = column(["vbc", *shared], 100000, 1000)
    right = column([*shared[::-1], "inp"], 50000, 3500)
    order = preamp.exit_order([left, right], 0)
    for first, shield, second in (("xn", "vss", "xp"), ("zn", "vdd", "zp"), ("outn", "tail", "outp")):
        assert order[order.index(first) + 1] == shield and order[order.index(shield) + 1] == second
    assert order[0] == "vbc" and order[-1] == "inp"


def test_top_plate_tracks_parted_by_vss(built):
    out, description = built
    chosen = preamp.plan(description)
    layout = db.Layout()
    layout.dbu = 0.001
    ports = ["cm", "outn", "outp", "vss", "xn", "xp"]
    block = preamp.passive_block(layout, "parted", chosen.segments, chosen.capacitors, ports, out / "gds" / "devices")
    zn, zp, vss = block.exits["zn"][0], block.exits["zp"][0], max(block.exits["vss"])
    assert zn + preamp.CHANNEL_PITCH == vss == zp - preamp.CHANNEL_PITCH
    # without a top head on vss the two top-plate tracks would lie side by side
    with pytest.raises(cell.LayoutError, match="no top head on vss"):
        preamp.passive_block(db.Layout(), "unparted", chosen.segments[1:-1], chosen.capacitors, ports,
                             out / "gds" / "devices")


def test_output_block_faces_the_quad(built):
    out, description = built
    chosen = preamp.plan(description)
    by_name = {block["name"]: block for block in chosen.blocks}
    output, steer = by_name["preamp_output"], by_name["preamp_steer"]
    assert len(output["rows"]) == 1 and output["flipped"] and output["column"] == 1
    assert len(steer["rows"]) == 1 and steer["rows"][0]["dummies"] and steer["column"] == 0 and steer["last"]
    layout, top = read(out)
    placed = {instance.cell.name: instance for instance in top.each_inst()}
    # the shunt row lies above its channel, which meets the quad's upper row
    assert placed["preamp_output"].trans.is_mirror() and not placed["preamp_quad"].trans.is_mirror()
    assert placed["preamp_output"].bbox().bottom > placed["preamp_quad"].bbox().center().y
    left = [instance.bbox() for instance in top.each_inst() if instance.bbox().left == 0]
    assert placed["preamp_steer"].bbox().top == max(one.top for one in left)


def test_steer_tracks_parted_by_vss(built):
    out, description = built
    steer = next(block for block in preamp.plan(description).blocks if block["name"] == "preamp_steer")
    tracks = cell.build_cell(steer, out / "gds" / "devices", pins=False, sparse_ring=True, ring_gap=preamp.RING_GAP,
                             margin=preamp.CHANNEL_MARGIN, pitch=preamp.CHANNEL_PITCH).tracks
    order = sorted(tracks, key=tracks.get)
    assert order.index("vss") == order.index("outn") + 1 == order.index("outp") - 1
    # without the keys the channel orders its tracks by name, and the outputs lie side by side
    plain = cell.build_cell(dict(steer, keys={}), out / "gds" / "devices", pins=False).tracks
    assert abs(sorted(plain, key=plain.get).index("outn") - sorted(plain, key=plain.get).index("outp")) == 1
