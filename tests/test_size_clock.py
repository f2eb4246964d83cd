import json
from pathlib import Path

import pytest

from vitrik import corners, ngspice, spec as specification
from vitrik.size import clock

ROOT = Path(__file__).resolve().parents[1]
SPEC = specification.load(ROOT / "specs" / "sensor_3v3.yaml")
SIZED = ROOT / "build" / "sized" / "sensor_3v3.json"
CORNERS = corners.load(ROOT / SPEC.limits)
NAMES = [corner.name for corner in CORNERS]


def sized():
    if not SIZED.is_file():
        pytest.fail(f"{SIZED.relative_to(ROOT)} is missing: run make size first")
    return json.loads(SIZED.read_text())["clock_driver"]


def units(pulldown, load, conductance=1e-4):
    return {"pulldown": pulldown, "load": load, "conductance_in": conductance, "conductance_out": conductance}


def test_shifter_held_at_fs_cold():
    shifter = clock.size_shifter(SPEC, sized()["units"], NAMES)
    assert shifter["worst_corner"] == "fs_cold", \
        f"level shifter held at {shifter['worst_corner']}, expected fs_cold"
    assert shifter["best_corner"] == "sf_hot"
    assert shifter["worst_ratio"] >= 3.0


@pytest.mark.parametrize("weak", ["a", "b"])
def test_shifter_picks_the_weaker_corner_in_either_order(weak):
    figures = {name: units(60e-6 if name == weak else 90e-6, 100e-6) for name in ("a", "b")}
    shifter = clock.size_shifter(SPEC, figures, ["a", "b"])
    assert shifter["worst_corner"] == weak
    assert shifter["ratio"][weak] == pytest.approx(3.0, abs=0.02)
    assert shifter["wn"] == pytest.approx(3 * 0.42 / 0.6, abs=0.01)


@pytest.mark.parametrize("slow", ["a", "b"])
def test_switch_held_at_the_highest_resistance_in_either_order(slow):
    figures = {name: units(1, 1, 1e-4 if name == slow else 3e-4) for name in ("a", "b")}
    switch = clock.size_switch(SPEC, figures, ["a", "b"], "switch_in")
    assert switch["worst_corner"] == slow
    assert switch["wp"] == pytest.approx(1e4 / 600, abs=0.01)
    assert switch["wn"] == pytest.approx(2 * switch["wp"], abs=0.01)
    assert switch["worst_resistance"] <= 600


def test_shifter_missing_corner_fails():
    figures = {name: units(80e-6, 100e-6) for name in NAMES[:-1]}
    with pytest.raises(KeyError):
        clock.size_shifter(SPEC, figures, NAMES)


def test_garbled_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("pulldown = 1e-5\nError: unknown subckt xload\n")
    with pytest.raises(ngspice.SimulationError):
        clock.printed(tmp_path)


def sized_devices_deck(corner, shifter, switch):
    return f"""* sized shifter and input switch at {corner.name}
{ngspice.corner_header(corner)}
vdd vdd 0 {corner.vdd}
vddl vddl 0 {corner.params['vddl']}
vmid mid 0 {corner.vdd / 2}
vpulldown vdd pulldown 0
xpulldown pulldown vddl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={shifter['wn']} l={shifter['l']}
vload load mid 0
xload load 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={shifter['wp']} l={shifter['l']}
va a 0 1.65
vb b 0 1.66
vsense b bs 0
xswitchn bs vdd a 0 sky130_fd_pr__nfet_g5v0d10v5 w={switch['wn']} l={switch['l']}
xswitchp bs 0 a vdd sky130_fd_pr__pfet_g5v0d10v5 w={switch['wp']} l={switch['l']}
.control
op
let ratio = abs(i(vpulldown)) / abs(i(vload))
let resistance = 0.01 / abs(i(vsense))
print ratio
print resistance
quit
.endc
.end
"""


def test_sized_devices_against_a_second_simulation(tmp_path):
    figures = sized()
    runs = []
    for name in ("fs_cold", figures["switch_in"]["worst_corner"]):
        corner = next(item for item in CORNERS if item.name == name)
        deck = sized_devices_deck(corner, figures["shifter"], figures["switch_in"])
        runs.append(ngspice.Run(name, deck, tmp_path / name))
    folders = ngspice.simulate_all(runs)
    at_fs_cold = clock.printed(folders["fs_cold"])
    assert at_fs_cold["ratio"] == pytest.approx(figures["shifter"]["ratio"]["fs_cold"], rel=0.02)
    worst = clock.printed(folders[figures["switch_in"]["worst_corner"]])
    assert worst["resistance"] == pytest.approx(figures["switch_in"]["worst_resistance"], rel=0.02)
    assert worst["resistance"] <= 600
