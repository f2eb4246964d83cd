import copy
import json
import math
import os
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from vitrik import cells, cli, spec as specification
from vitrik.layout import cell, devices, pitches, preamp as drawn
from vitrik.size import area, preamp

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
SPEC = specification.load(ROOT / "specs" / "sensor_3v3.yaml")
CASE = Path(__file__).parent / "cases" / "cells" / "preamp_sized.json"
GRID = 0.006


def case_sizes():
    sized = json.loads(CASE.read_text())
    sized["compensation"] = preamp.mim_units(2e-12)
    return sized


def drawn_outlines(path):
    """Width and height (um) of the drawn cell and of each of its blocks, by block name."""
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make all first")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("preamp")
    found = {"preamp": (top.bbox().width() * layout.dbu, top.bbox().height() * layout.dbu)}
    for instance in top.each_inst():
        box = instance.bbox()
        found[instance.cell.name.removeprefix("preamp_")] = (box.width() * layout.dbu, box.height() * layout.dbu)
    return found


def compare(estimate, drawn):
    width, height = drawn["preamp"]
    assert abs(estimate["area_um2"] / (width * height) - 1) <= 0.10, (estimate["area_um2"], width * height)
    assert set(estimate["blocks"]) == set(drawn) - {"preamp"}
    for name, outline in estimate["blocks"].items():
        for side, found in zip(("width_um", "height_um"), drawn[name]):
            assert abs(outline[side] / found - 1) <= 0.10, (name, side, outline[side], found)


# pitches against Magic's generators

def test_pitches_match_every_generated_device():
    folder = BUILD / "gds" / "devices"
    if not folder.is_dir():
        pytest.fail(f"{folder} is missing: run make devices first")
    held = set()
    for path in sorted(folder.glob("*.gds")):
        try:
            expected = pitches.predicted(path.stem)
        except pitches.PitchError:
            assert path.stem.startswith(("nfet_01v8", "pfet_01v8")), path.stem
            continue
        found = pitches.measure(path)
        assert found == pytest.approx(expected, abs=GRID), path.stem
        held.add(path.stem.split("_w")[0].split("_l")[0] + ("_bare" if path.stem.endswith("_bare") else ""))
    # every kind the preamplifier draws
    assert {"nfet_g5v0d10v5_bare", "pfet_g5v0d10v5", "res_xhigh_po_1p41", "cap_mim_m3_1"} <= held, held


def test_missing_device_gds_fails(tmp_path):
    with pytest.raises(pitches.PitchError, match="is missing or empty"):
        pitches.measure(tmp_path / "nfet_g5v0d10v5_w3_l20_nf1_ring20_bare.gds")


def test_garbled_device_gds_fails(tmp_path):
    path = tmp_path / "nfet_g5v0d10v5_w3_l20_nf1_ring20_bare.gds"
    path.write_text("not a stream file\n")
    with pytest.raises(pitches.PitchError, match="cannot be read"):
        pitches.measure(path)


def test_device_without_pitches_fails():
    with pytest.raises(pitches.PitchError, match="no pitches"):
        pitches.predicted("nokit_nfet_w3_l20_nf1")


# the estimate against the drawn cell

def test_estimate_of_the_sized_point_against_the_drawn_cell():
    path = BUILD / "sized" / f"{SPEC.point}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make size first")
    sized = json.loads(path.read_text())["preamp"]
    estimate = area.estimate(sized["cell"])["area_um2"]
    assert sized["met"] and estimate <= sized["area_target_um2"], estimate
    assert sized["area_um2"] == pytest.approx(estimate, rel=1e-12)
    assert sized["area_target_um2"] == SPEC.value("preamp.area_target") == 22000
    compare(area.estimate(sized["cell"]), drawn_outlines(BUILD / "gds" / "preamp.gds"))


def test_estimate_of_a_second_point_against_its_drawn_cell(tmp_path):
    if shutil.which("magic") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("Magic and PDK_ROOT are needed")
    sized = case_sizes()
    description = cells.preamp(sized)
    devices.build([description], tmp_path)
    cell.build([description], tmp_path)
    compare(area.estimate(sized), drawn_outlines(tmp_path / "gds" / "preamp.gds"))


# hand figures of single blocks

def test_sinks_block_against_a_hand_figure():
    nfet, plan = pitches.TRANSISTORS[("nfet_g5v0d10v5", 0)], pitches.FLOORPLAN
    sized = case_sizes()
    # a stack of three sink units and the fold sink, 3/20 um, with a one-finger dummy at each end
    unit = 20 + nfet["stripe"]
    devices_width = 2 * (unit + nfet["side"]) + 4 * unit + nfet["side"]
    width = 2 * plan["block_ring"] + plan["strap"] + devices_width + 2 * (plan["clearance"] + plan["strap"])
    height = 2 * plan["block_ring"] + 2 * (3 + nfet["end"]) + 2 * plan["channel_margin"] + 5 * plan["channel_pitch"]
    assert sized["sink_fixed_stack"] == 3 and sized["sink_unit"] == {"w": 3.0, "l": 20.0}
    assert width == pytest.approx(128.70, abs=1e-9) and height == pytest.approx(13.27, abs=1e-9)
    found = area.estimate(sized)["blocks"]["sinks"]
    assert found["width_um"] == pytest.approx(width, abs=1e-9)
    assert found["height_um"] == pytest.approx(height, abs=1e-9)


def test_passive_block_against_a_hand_figure():
    plan, sized = pitches.FLOORPLAN, case_sizes()
    segments = sized["rs_parallel"] + 2 * sized["rl_half_series"] + 2
    pitch = 1.41 + pitches.RESISTOR["side"] + plan["segment_space"]
    side = sized["compensation"]["w"]
    # four MIM units of 22.21 um, each over eight segments, fit over the row
    assert 4 * 8 - 1 <= segments and math.floor((0.3 + side) / pitch) == 7
    overhang = plan["segment_space"] - plan["mim_margin"] + 0.2
    width = 2 * plan["block_ring"] + overhang + (segments - 1) * pitch + 1.41 + pitches.RESISTOR["side"]
    tracks = 10
    # the channel below keeps the wide-metal space from the bottom plates, whose contact strips face it, and
    # the one above keeps the MIM clearance from the plate 0.2 um inside the bottom plate's top edge
    assert plan["plate_clearance"] - (pitches.MIM["along"] - 0.2) < plan["wide_space"]
    below, above = plan["wide_space"], plan["plate_clearance"] - 0.2
    height = 2 * plan["block_ring"] + side + pitches.MIM["along"] + below + above + 3 * plan["track_width"] \
        + (tracks - 2) * plan["channel_pitch"]
    assert width == pytest.approx(170.12, abs=1e-9) and height == pytest.approx(34.75, abs=1e-9)
    found = area.estimate(sized)["blocks"]["passives"]
    assert found["width_um"] == pytest.approx(width, abs=1e-9)
    assert found["height_um"] == pytest.approx(height, abs=1e-9)


def test_steer_block_against_a_hand_figure():
    nfet, plan = pitches.TRANSISTORS[("nfet_g5v0d10v5", 0)], pitches.FLOORPLAN
    sized = case_sizes()
    # three steer units and one load from outp, three dumps, two loads, then three steer units to cmfb, the
    # last run broken where a load leaves the shared stripe; 3/4 um units with a dummy at each end
    assert sized["cmfb"]["load"] == {"w": 3.0, "l": 4.0}
    assert (sized["cmfb"]["load_units"], sized["cmfb"]["steer_units"]) == (3, 3)
    runs = [1, 4, 3, 2, 3, 1]
    devices_width = sum(runs) * (4 + nfet["stripe"]) + len(runs) * nfet["side"]
    step = max(plan["nfet_gap"], plan["clearance"] + plan["strap"])
    width = 2 * plan["block_ring"] + plan["strap"] + devices_width + (len(runs) - 1) * step
    # one row below its channel of five tracks, the riser of the top track standing out of it
    height = 2 * plan["block_ring"] + 3 + nfet["end"] + 2 * plan["channel_margin"] + 4 * plan["channel_pitch"] \
        + plan["track_width"] / 2 - plan["channel_margin"]
    assert width == pytest.approx(72.0, abs=1e-9) and height == pytest.approx(9.025, abs=1e-9)
    found = area.estimate(sized)["blocks"]["steer"]
    assert found["width_um"] == pytest.approx(width, abs=1e-9)
    assert found["height_um"] == pytest.approx(height, abs=1e-9)


def sized_point():
    path = BUILD / "sized" / f"{SPEC.point}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make size first")
    return json.loads(path.read_text())["preamp"]["cell"]


@pytest.mark.parametrize("point", ["sized", "case"])
def test_channel_nets_are_those_of_the_layout_plan(point):
    sized = sized_point() if point == "sized" else case_sizes()
    for block in drawn.plan(cells.preamp(sized)).blocks:
        rows = devices.rows(block)
        name = block["name"].removeprefix("preamp_")
        assert pitches.FLOORPLAN["channel_nets"][name] == len(cell.usage(rows).keys() | set(block["ports"])), name
        assert (len(rows) == 1) == (name in pitches.FLOORPLAN["edge_riser"]), name


# the estimate follows the sizes

@pytest.mark.parametrize("change, block, side", [
    ({"sink_unit": {"w": 4.0, "l": 20.0}}, "sinks", "height_um"),
    ({"reference_stack": 7}, "bias1", "width_um"),
    ({"replica_stack": 14}, "bias2", "width_um"),
    ({"diode_units": 4}, "sources", "width_um"),
    ({"input": {"w": 800.0, "l": 2.0}}, "quad", "width_um"),
    ({"input": {"w": 600.0, "l": 4.0}}, "quad", "width_um"),
    ({"shunt": {"w": 100.0, "l": 4.0}, "output": {"w": 50.0, "l": 4.0}}, "output", "width_um"),
    ({"rl_half_series": 40}, "passives", "width_um"),
    ({"resistor": {"type": "res_xhigh_po_1p41", "w": 1.41, "l": 30.0}}, "passives", "height_um"),
    ({"compensation": {"type": "cap_mim_m3_1", "w": 30.0, "l": 30.0, "units": 2}}, "passives", "height_um"),
])
def test_estimate_grows_with_the_sizes(change, block, side):
    before = area.estimate(case_sizes())
    after = area.estimate({**case_sizes(), **change})
    assert after["blocks"][block][side] > before["blocks"][block][side] + 1
    assert after["area_um2"] >= before["area_um2"]


def test_shorter_sink_unit_shortens_its_rows():
    before = area.estimate(case_sizes())
    after = area.estimate({**case_sizes(), "sink_unit": {"w": 3.0, "l": 12.0}})
    for block in ("sinks", "bias1", "bias2"):
        assert after["blocks"][block]["width_um"] < before["blocks"][block]["width_um"] - 20


def test_odd_input_fingers_are_undrawable():
    with pytest.raises(area.Undrawable, match="cannot halve"):
        area.estimate({**case_sizes(), "input": {"w": 75.0, "l": 1.0}})


def test_unlike_shunt_and_output_fingers_are_undrawable():
    with pytest.raises(area.Undrawable, match="cannot abut"):
        area.estimate({**case_sizes(), "shunt": {"w": 25.0, "l": 4.0}, "output": {"w": 12.5, "l": 4.0}})


# missing or garbled inputs

def broken(path, value):
    table = copy.deepcopy(pitches.PITCHES)
    place = table
    for key in path[:-1]:
        place = place[key]
    if value is None:
        del place[path[-1]]
    else:
        place[path[-1]] = value
    return table


@pytest.mark.parametrize("path, value", [
    (("transistors", ("nfet_g5v0d10v5", 0), "stripe"), None),
    (("transistors", ("nfet_g5v0d10v5", 0), "stripe"), "0.29 um"),
    (("transistors", ("pfet_g5v0d10v5", 1), "end"), float("nan")),
    (("transistors", ("pfet_g5v0d10v5", 1)), None),
    (("resistor", "end"), None),
    (("mim", "along"), "1.86"),
    (("floorplan", "channel_nets", "quad"), None),
    (("floorplan", "channel_nets", "steer"), None),
    (("floorplan", "edge_riser", "output"), None),
    (("floorplan", "edge_riser"), None),
    (("floorplan", "bus_nets"), "twenty"),
    (("floorplan", "bus_width"), None),
    (("floorplan", "wide_space"), float("inf")),
    (("floorplan", "block_ring"), None),
    (("floorplan",), None),
    (("transistors",), None),
])
def test_missing_or_garbled_pitch_fails(path, value):
    with pytest.raises(pitches.PitchError):
        area.estimate(case_sizes(), broken(path, value))


@pytest.mark.parametrize("key, value", [("input", None), ("sink_unit", {"w": 3.0}), ("reference_stack", 2.5),
                                        ("rl_half_series", None), ("compensation", {"w": "22"})])
def test_missing_or_garbled_size_fails(key, value):
    sized = case_sizes()
    if value is None:
        del sized[key]
    else:
        sized[key] = value
    with pytest.raises(pitches.PitchError):
        area.estimate(sized)


def test_empty_pitch_table_fails():
    with pytest.raises(pitches.PitchError, match="no entry"):
        area.estimate(case_sizes(), {})


# the sizer holds the target

def results():
    return {"gain_error_db": 0.1, "least_margin": 0.3, "chopped_rms": 0.7e-6, "nef": 3.5, "total_current": 20e-6,
            "cmfb_span": 0.1, "cmfb_imbalance": 0.1, "settle_time": 3e-6}


@pytest.mark.parametrize("outline, fails", [(22022.0, True), (21978.0, False)])
def test_area_just_past_the_target(outline, fails):
    _, failed, violation = preamp.assess({"a": results(), "b": results()}, SPEC, ["a", "b"], outline)
    assert ("area_um2" in failed) is fails
    assert violation == pytest.approx(0.001 if fails else 0.0)


def judged(current, outline):
    found = {"a": {**results(), "total_current": current}}
    worst, failed, violation = preamp.assess(found, SPEC, ["a"], outline)
    return preamp.Judged(None, found, worst, failed, violation, area={"area_um2": outline})


@pytest.mark.parametrize("first", [True, False])
def test_point_over_the_area_ranks_below_one_that_meets_it(first):
    over, inside = judged(15e-6, 22022.0), judged(22e-6, 21978.0)
    if first:
        assert preamp.better(inside, over) and not preamp.better(over, inside)
    else:
        assert not preamp.better(over, inside) and preamp.better(inside, over)
    # below every point that meets it, but above one that misses an electrical target
    noisy = judged(10e-6, 20000.0)
    noisy.failed.append("nef")
    assert preamp.better(over, noisy) and not preamp.better(noisy, over)


# make size fails on the area alone

def clock_figures():
    switch = {"wn": 2.0, "wp": 1.0, "worst_resistance": 600.0, "worst_corner": "tt"}
    return {"shifter": {"wn": 2.0, "wp": 0.42, "worst_ratio": 3.0, "worst_corner": "tt"}, "switch_in": switch,
            "switch_out": switch, "delay": {"cap_w": 3.75, "gap_ns_at_tt": {}}}


@pytest.mark.parametrize("outline, failed, code", [
    (22022.0, ["area_um2"], 1),
    (21978.0, [], 0),
    # a record that lists no miss but holds an outline over the target still fails
    (22022.0, [], 1),
])
def test_size_command_fails_over_the_area_target(tmp_path, monkeypatch, capsys, outline, failed, code):
    amplifier = {"met": not failed, "failed": failed, "area_um2": outline, "area_target_um2": 22000.0}
    monkeypatch.setattr(cli.clock, "size", lambda spec, build: clock_figures())
    monkeypatch.setattr(cli.preamp, "size", lambda spec, build: amplifier)
    monkeypatch.setattr(cli.preamp, "summary", lambda sized: "preamplifier")
    assert cli.main(["--build", str(tmp_path), "size", str(ROOT / "specs" / "sensor_3v3.yaml")]) == code
    recorded = json.loads((tmp_path / "sized" / f"{SPEC.point}.json").read_text())
    assert recorded["preamp"]["area_um2"] == outline
    message = capsys.readouterr().err
    assert ("22022 um2 against a target of at most 22000 um2" in message) is bool(code), message


def test_size_command_fails_without_an_estimate(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli.clock, "size", lambda spec, build: clock_figures())
    monkeypatch.setattr(cli.preamp, "size", lambda spec, build: {"met": True, "failed": [], "area_target_um2": 22000.0})
    monkeypatch.setattr(cli.preamp, "summary", lambda sized: "preamplifier")
    assert cli.main(["--build", str(tmp_path), "size", str(ROOT / "specs" / "sensor_3v3.yaml")]) == 1
    assert "area_um2" in capsys.readouterr().err
