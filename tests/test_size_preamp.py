import json
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from vitrik import cells, corners, ngspice, noise, spec as specification
from vitrik.size import preamp

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = specification.load(ROOT / "specs" / "sensor_3v3.yaml")
CORNERS = corners.load(ROOT / SPEC.limits)
NAMES = [corner.name for corner in CORNERS]
BUILD = ROOT / "build"
ZETA3 = 1.2020569031595942

def fail_without_models():
    for path in (BUILD / "tables" / "tt.npz", BUILD / "noise" / "tt.json"):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make tables models first")


def models(names=("tt",)):
    fail_without_models()
    return preamp.models_at(SPEC, [corner for corner in CORNERS if corner.name in names], BUILD)


# folded chopped density

def test_folded_pure_flicker_matches_hand_figure():
    # sum over odd k of 8/(pi k)^2 * A/(k fchop) = 7 zeta(3) A / (pi^2 fchop)
    coefficient, chopper = 3e-12, 20e3
    hand = 7 * ZETA3 * coefficient / (math.pi**2 * chopper)
    assert preamp.chopped_density(0.0, coefficient, 1.0, chopper) == pytest.approx(hand, rel=1e-4)


def test_folded_white_stays_white():
    assert preamp.chopped_density(2e-16, 0.0, 1.0, 20e3) == pytest.approx(2e-16)


def test_folded_flicker_falls_with_the_chopper_frequency():
    low = preamp.chopped_density(0.0, 1e-12, 0.9, 20e3)
    high = preamp.chopped_density(0.0, 1e-12, 0.9, 40e3)
    assert low / high == pytest.approx(2**0.9, rel=1e-9)


# targets at the worst corner

def results(**figures):
    base = {"gain_error_db": 0.1, "least_margin": 0.3, "chopped_rms": 0.7e-6, "nef": 3.5, "total_current": 20e-6,
            "cmfb_span": 0.1, "cmfb_imbalance": 0.1, "settle_time": 3e-6}
    return {**base, **figures}


@pytest.mark.parametrize("margin, fails", [(0.0999, True), (0.1001, False)])
def test_headroom_just_past_the_target(margin, fails):
    found = {"a": results(least_margin=margin), "b": results()}
    worst, failed, _ = preamp.assess(found, SPEC, ["a", "b"], 20000.0)
    assert ("least_margin" in failed) is fails
    assert worst["least_margin"]["corner"] == "a"


@pytest.mark.parametrize("noisy", ["a", "b"])
def test_noise_held_at_the_noisier_corner_in_either_order(noisy):
    found = {name: results(chopped_rms=1.3e-6 if name == noisy else 0.8e-6) for name in ("a", "b")}
    worst, failed, _ = preamp.assess(found, SPEC, ["a", "b"], 20000.0)
    assert worst["chopped_rms"]["corner"] == noisy
    assert failed == ["chopped_rms"]


@pytest.mark.parametrize("tight", ["a", "b"])
def test_margin_held_at_the_tighter_corner_in_either_order(tight):
    found = {name: results(least_margin=0.12 if name == tight else 0.4) for name in ("a", "b")}
    worst, failed, _ = preamp.assess(found, SPEC, ["a", "b"], 20000.0)
    assert worst["least_margin"]["corner"] == tight
    assert not failed


# missing or garbled inputs

def test_missing_tables_fail(tmp_path):
    with pytest.raises(preamp.SizingError, match="no table"):
        preamp.models_at(SPEC, CORNERS, tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "tables").mkdir()
    for name in NAMES:
        (tmp_path / "tables" / f"{name}.npz").write_bytes(b"not a table")
    with pytest.raises(preamp.SizingError, match="garbled table"):
        preamp.models_at(SPEC, CORNERS, tmp_path)


def test_missing_noise_extraction_fails(tmp_path):
    fail_without_models()
    (tmp_path / "tables").symlink_to(BUILD / "tables")
    with pytest.raises(preamp.SizingError, match="no noise extraction"):
        preamp.models_at(SPEC, CORNERS, tmp_path)


def test_garbled_noise_extraction_fails(tmp_path):
    fail_without_models()
    (tmp_path / "tables").symlink_to(BUILD / "tables")
    (tmp_path / "noise").mkdir()
    for name in NAMES:
        (tmp_path / "noise" / f"{name}.json").write_text('{"points": [{"device": ')
    with pytest.raises(preamp.SizingError, match="garbled noise extraction"):
        preamp.models_at(SPEC, CORNERS, tmp_path)


# the chopper frequency is the specification's

def test_prediction_follows_the_chopper_frequency(tmp_path, monkeypatch):
    fail_without_models()
    monkeypatch.chdir(ROOT)
    text = (ROOT / "specs" / "sensor_3v3.yaml").read_text()
    copy = tmp_path / "sensor_40k.yaml"
    copy.write_text(text.replace("chopper_frequency: 20 kHz", "chopper_frequency: 40 kHz")
                        .replace("clock_frequency: 40 kHz", "clock_frequency: 80 kHz"))
    faster = specification.load(copy)
    only = {"reference_stack": (preamp.STARTING_POINT["reference_stack"],)}
    slow = preamp.size(SPEC, BUILD, options=only)
    fast = preamp.size(faster, BUILD, options=only)
    assert "chopper_frequency" not in preamp.SEARCH
    for name in NAMES:
        at_20k, at_40k = slow["prediction"][name], fast["prediction"][name]
        assert at_40k["chopped_density"] < at_20k["chopped_density"]
        flicker_20k = at_20k["chopped_density"] - at_20k["white_density"]
        flicker_40k = at_40k["chopped_density"] - at_40k["white_density"]
        assert flicker_20k / flicker_40k == pytest.approx(2**0.885, rel=0.02)


# the noise expression against .noise of the starting point

def driven_deck(title, cell, corner, extra, control):
    # the preamplifier driven differentially from vdiff, both outputs loaded with 2 pF
    return f"""* {title}
{ngspice.corner_header(corner)}
{cells.spice_subckt(cell)}
vdd vdd 0 {corner.vdd}
ib vdd ibias 1u
vcommon common 0 1.65
vdiff inp common dc 0 ac 1
vtie inn common 0
x1 vdd 0 inp inn outp outn ibias preamp
cload_p outp 0 2p
cload_n outn 0 2p
{extra}
.control
{control}
.endc
.end
"""


def noise_deck(cell, corner, probe_length, probe_resistance=None):
    resistors = [item for item in cell["devices"] if item["type"].startswith("res_")]
    elements = ""
    def node(net):
        return net if net in cell["ports"] else f"x1.{net}"

    if probe_resistance:
        elements = "\n".join(noise.noise_only(f"r{index}", node(item["p"]), node(item["m"]), probe_resistance)
                             for index, item in enumerate(resistors))
    extra = f"""xprobe probe 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={probe_length}
vprobe probe 0 1
{elements}"""
    control = """op
echo probe $&i(vprobe)
noise v(outp,outn) vdiff dec 10 10 1meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata density.txt inoise_spectrum
quit"""
    return driven_deck("starting point against the noise expression", cell, corner, extra, control)


def test_noise_expression_against_dot_noise(tmp_path):
    fail_without_models()
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT are needed")
    tt = next(corner for corner in CORNERS if corner.name == "tt")
    design = preamp.Design(**preamp.STARTING_POINT)
    judged = preamp.judge(design, SPEC, ["tt"], models(), SPEC.value("clock_driver.current_budget"))
    assert not judged.reason, judged.reason
    cell = cells.preamp(preamp.cell_sizes(judged.design, SPEC, judged.corners["tt"]["compensation"]))
    length = preamp.unit_length(design.rs * design.rs_parallel)

    # the kit's resistor body is noiseless, so a first run measures it and a second adds 4kT/R
    first = ngspice.simulate(ngspice.Run("probe", noise_deck(cell, tt, length), tmp_path / "probe"))
    current = next(float(line.split()[1]) for line in (first / "run.log").read_text().splitlines()
                   if line.startswith("probe "))
    folder = ngspice.simulate(ngspice.Run("noise", noise_deck(cell, tt, length, 1 / abs(current)), tmp_path / "noise"))
    simulated = noise.read_densities(folder / "density.txt", ["inoise_spectrum"])

    prediction = judged.corners["tt"]
    checks = {check["frequency"]: check["density"] for check in prediction["noise_checks"]}
    errors = {}
    for frequency, predicted in checks.items():
        value = float(np.exp(np.interp(math.log(frequency), np.log(simulated["frequency"]),
                                       np.log(simulated["inoise_spectrum"]))))
        errors[frequency] = 10 * math.log10(predicted / value)
    assert max(abs(error) for error in errors.values()) < 1.0, errors

    # without the sink MB the prediction at 20 kHz reads low by more than the tolerance
    near_chopper = next(check for check in prediction["noise_checks"] if check["frequency"] == 20e3)
    without = near_chopper["density"] - near_chopper["parts"]["MB"]
    value = float(np.exp(np.interp(math.log(20e3), np.log(simulated["frequency"]), np.log(simulated["inoise_spectrum"]))))
    assert 10 * math.log10(without / value) < -1.0


# chopped gain

def loop_result(gain_db=34.0):
    return {"gain_db": gain_db, "gm": {"input": 100e-6, "shunt": 60e-6}, "rs": 3640.0, "gates_at_z": 0.5e-12}


def test_chopped_gain_matches_hand_figure():
    # tau = 2.5 pF * (100 uS + 549.5 uS) / (60 uS * 100 uS) = 270.6 ns, and 1 - 2 tau / 25 us = 0.97835
    assert preamp.loop_time_constant(loop_result(), 2e-12) == pytest.approx(270.6e-9, rel=1e-3)
    assert preamp.chopped_gain(loop_result(), 2e-12, 20e3) == pytest.approx(34.0 - 0.1901, abs=2e-4)


def test_chopped_gain_falls_with_the_chopper_frequency():
    slow, fast = (1 - 10 ** ((preamp.chopped_gain(loop_result(), 2e-12, chopper) - 34.0) / 20)
                  for chopper in (20e3, 40e3))
    assert fast == pytest.approx(2 * slow, rel=1e-6)


def test_loop_slower_than_half_a_period_fails():
    with pytest.raises(preamp.SizingError, match="half period"):
        preamp.chopped_gain(loop_result(), 200e-12, 20e3)


def counted(chopped_db, series=13, unit=14.56e3):
    return {"chopped_gain_db": chopped_db, "rl_series": series, "rl": 2 * series * unit, "output_resistance": 1e12}


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_load_count_centred_on_the_worse_corner_in_either_order(order):
    # one unit less takes 20 log(12/13) = -0.695 dB: 34.0 and 34.6 stay at 13 (worst 0.6 dB against 0.7 dB)
    gains = {"low": 34.0, "high": 34.6}
    assert preamp.centred_series({name: counted(gains[name]) for name in order}, 34.0) == 13
    gains = {"low": 34.3, "high": 34.9}
    assert preamp.centred_series({name: counted(gains[name]) for name in order}, 34.0) == 12


# the gain expression against an ac run of the sized point (design review O1)

def gain_deck(cell, corner):
    control = """ac lin 1 100 100
let gain = db(v(outp) - v(outn))
echo gain $&gain"""
    return driven_deck("gain of the sized preamplifier at 100 Hz", cell, corner, "", control)


@pytest.mark.parametrize("name", ["tt", "fs_hot", "ss_cold"])
def test_gain_expression_against_ac(tmp_path, name):
    sized_file = BUILD / "sized" / "sensor_3v3.json"
    if not sized_file.is_file() or shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("build/sized/sensor_3v3.json, ngspice and PDK_ROOT are needed: run make size first")
    sized = json.loads(sized_file.read_text())["preamp"]
    corner = next(corner for corner in CORNERS if corner.name == name)
    folder = ngspice.simulate(ngspice.Run("gain", gain_deck(cells.preamp(sized["cell"]), corner), tmp_path / name))
    simulated = next(float(line.split()[1]) for line in (folder / "run.log").read_text().splitlines()
                     if line.startswith("gain "))
    assert abs(simulated - sized["prediction"][name]["gain_db"]) < 0.3, simulated
