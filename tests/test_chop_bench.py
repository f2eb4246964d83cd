import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("chop", ROOT / "benches" / "chop.py")
chop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(chop)

STEP = 1e-6
STOP = chop.SETTLE + chop.RECORD
GAIN = 50.0
# 20 nV/rtHz at the input
INPUT_DENSITY = 4e-16
CURRENT = 20e-6


def record(gain=GAIN, density=INPUT_DENSITY, current=CURRENT, seed=1, stop=STOP, extra=None):
    time = np.arange(0.0, stop + STEP / 2, STEP)
    rng = np.random.default_rng(seed)
    source = chop.PILOT_AMPLITUDE * np.sin(2 * np.pi * chop.PILOT_FREQUENCY * time)
    # white samples of variance S/(2 dt) have the one-sided density S
    noise = rng.normal(0.0, math.sqrt(density * gain**2 / (2 * STEP)), time.size)
    output = gain * source + noise
    columns = {"time": time, "srcp": 1.65 + source / 2, "srcn": 1.65 - source / 2,
               "outp": 1.6 + output / 2, "outn": 1.6 - output / 2,
               "xdut.amplified_p": np.full(time.size, 1.6), "xdut.amplified_n": np.full(time.size, 1.6),
               "xdut.xpreamp_xp": np.full(time.size, 2.5), "xdut.xpreamp_xn": np.full(time.size, 2.5),
               "xdut.xpreamp_cm": np.full(time.size, 1.6),
               "i(vdd)": np.full(time.size, -0.9 * current), "i(vddl)": np.full(time.size, -0.1 * current)}
    columns.update(extra or {})
    return columns


def write(path, columns):
    names = list(columns)
    headers = ["time"] + [name if name.startswith("i(") else f"v({name})" for name in names[1:]]
    lines = [" " + " ".join(f"{name:<22}" for name in headers)]
    for row in zip(*columns.values()):
        lines.append(" " + " ".join(f"{value: .12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_hand_figures_of_a_white_record():
    reading = chop.measure(record(), 27.0)
    assert reading.gain == pytest.approx(GAIN, rel=5e-3)
    assert reading.phase == pytest.approx(0.0, abs=0.1)
    hand = math.sqrt(INPUT_DENSITY * 900.0)
    assert hand == pytest.approx(0.6e-6)
    # 28 independent degrees of freedom, 0.58 dB on the rms figure
    assert 20 * abs(math.log10(reading.rms / hand)) < 3 * 2 * reading.sigma_db
    assert reading.freedom == 28.0
    assert reading.sigma_db == pytest.approx(0.5 * 10 / math.log(10) * math.sqrt(2 / reading.freedom), rel=1e-9)
    assert reading.current == pytest.approx(CURRENT, rel=1e-9)


def test_spread_holds_over_seeds():
    readings = [chop.measure(record(seed=seed), 27.0) for seed in range(12)]
    levels = np.array([20 * math.log10(reading.rms / math.sqrt(INPUT_DENSITY * 900.0)) for reading in readings])
    assert abs(np.mean(levels)) < 0.6
    assert np.std(levels) == pytest.approx(readings[0].sigma_db, rel=0.5)


@pytest.mark.parametrize("gain", [25.0, 100.0])
def test_gain_refers_the_noise_to_the_input(gain):
    # the same input density at half or twice the gain reads the same, so a factor of 2 cannot hide
    base = chop.measure(record(), 27.0)
    other = chop.measure(record(gain=gain), 27.0)
    assert other.gain == pytest.approx(gain, rel=5e-3)
    assert other.rms == pytest.approx(base.rms, rel=5e-3)


def test_nef_from_the_same_run():
    reading = chop.measure(record(), 125.0)
    assert reading.nef == pytest.approx(chop.noise.nef(reading.rms, CURRENT, 125.0, 900.0), rel=1e-12)
    assert reading.nef > chop.measure(record(current=CURRENT / 4), 125.0).nef


def test_inverted_output_fails():
    columns = record()
    columns["outp"], columns["outn"] = columns["outn"], columns["outp"]
    with pytest.raises(chop.BenchError, match="in phase"):
        chop.measure(columns, 27.0)


def test_missing_pilot_fails():
    columns = record()
    columns["srcp"] = columns["srcn"] = np.full(columns["time"].size, 1.65)
    with pytest.raises(chop.BenchError, match="pilot reads"):
        chop.measure(columns, 27.0)


def test_record_without_whole_pilot_periods_fails():
    with pytest.raises(chop.BenchError, match="whole number"):
        chop.measure(record(), 27.0, record=chop.RECORD + 1e-4)


def test_short_record_fails():
    with pytest.raises(chop.BenchError, match="outside the record"):
        chop.measure(record(stop=STOP - 1e-4), 27.0)


def test_supply_that_delivers_no_current_fails():
    columns = record(current=-CURRENT)
    with pytest.raises(chop.BenchError, match="no positive supply current"):
        chop.measure(columns, 27.0)


@pytest.mark.parametrize("value, passes", [(3.59, True), (3.61, False), (-0.29, True), (-0.31, False)])
def test_rail_bound(tmp_path, value, passes):
    middle = np.full(record()["time"].size, 1.6)
    middle[1000] = value
    path = write(tmp_path / "chop.txt", record(extra={"xdut.xpreamp_cm": middle}))
    if passes:
        chop.read_record(path, 3.3)
    else:
        with pytest.raises(chop.BenchError, match="false solution"):
            chop.read_record(path, 3.3)


def test_missing_and_garbled_columns_fail(tmp_path):
    columns = record(stop=1e-5)
    del columns["i(vddl)"]
    with pytest.raises(chop.BenchError, match="i\\(vddl\\) is missing"):
        chop.read_record(write(tmp_path / "chop.txt", columns), 3.3)
    path = write(tmp_path / "chop.txt", record(stop=1e-5))
    path.write_text(path.read_text().replace("e-0", "x-0", 1))
    with pytest.raises(chop.BenchError, match="not a number"):
        chop.read_record(path, 3.3)


def test_environment_must_be_complete():
    with pytest.raises(chop.BenchError, match="SIGNOFF_VDDL"):
        chop.environment_of({name: "1" for name in chop.ENVIRONMENT if name != "SIGNOFF_VDDL"})


def test_script_without_environment_fails(monkeypatch, capsys):
    for name in chop.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert chop.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_held_clock_turns_every_nmos_off_and_phase_one_pmos_on():
    lines = chop.held_clock(3.3)
    levels = {line.split()[1]: float(line.split()[-1]) for line in lines[1:]}
    assert levels == {"xdut.phi1": 0.0, "xdut.phi2": 0.0, "xdut.phi1b": 0.0, "xdut.phi2b": 3.3}


def test_decks_put_the_current_across_rs():
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "3.3",
                   "SIGNOFF_VDDL": "1.8"}
    values = {"common_mode": 1.65, "reference_current": 1e-6, "source_resistance": 1e3, "load_capacitance": 2e-12,
              "clock_period": 25e-6, "start": START}
    fit = chop.trnoise.Fit(1e-22, 1e-18, 1.0, 50.0, 1e5, 0.01, 0.02, 100.0)
    text = chop.transient_deck(environment, values, fit, STOP)
    assert "itrnoise xdut.xpreamp_xp xdut.xpreamp_xn dc 0 trnoise(" in text
    assert "2e-06" in text.split("itrnoise")[1].splitlines()[0]
    assert "xdut vdd vddl 0 inp inn outp outn clk ibias chopamp" in text
    assert "vahead ahead 0 pwl( 0 0 6.23e-06 1 1.873e-05 0 3.123e-05 1" in text
    assert ".option nodedamping\n.nodeset v(outp)=1.655 v(outn)=1.654 v(inp)=1.65 v(inn)=1.65 v(xdut.phi1)=1.8" in text


def test_operating_point_deck_starts_without_the_held_phases():
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "3.3",
                   "SIGNOFF_VDDL": "1.8"}
    values = {"common_mode": 1.65, "reference_current": 1e-6, "source_resistance": 1e3, "load_capacitance": 2e-12,
              "clock_period": 25e-6, "start": START}
    text = chop.operating_point_deck(environment, values)
    assert "vheld_phi1 xdut.phi1 0 dc 0" in text
    assert ".nodeset v(outp)=1.655 v(outn)=1.654 v(inp)=1.65 v(inn)=1.65 v(xdut.xpreamp_cm)=1.655" in text
    assert "v(xdut.phi1)" not in text and ".option nodedamping" in text and ".option reltol=1e-05" in text


def test_band_density_by_hand():
    # one sine on every bin from 500 Hz up to 4 kHz: the mean density is one sine's power over one bin
    columns = record(density=1e-30)
    time = columns["time"]
    amplitude = 20e-6
    tones = sum(amplitude * np.sin(2 * np.pi * frequency * time) for frequency in np.arange(500.0, 4000.0, 250.0))
    columns["outp"] = columns["outp"] + tones / 2
    columns["outn"] = columns["outn"] - tones / 2
    reading = chop.measure(columns, 27.0)
    hand = (amplitude**2 / 2) / 250.0 / GAIN**2
    assert reading.density == pytest.approx(hand, rel=2e-3)
    assert reading.rms == pytest.approx(math.sqrt(hand * 900.0), rel=2e-3)
    assert reading.freedom == 28.0


def test_direct_band_of_a_long_record():
    columns = record(stop=chop.SETTLE + 0.08)
    reading = chop.measure(columns, 27.0, record=0.08, direct=True)
    hand = math.sqrt(INPUT_DENSITY * 900.0)
    # 144 and 140 degrees of freedom, about 0.26 dB each on the rms figure
    assert 20 * abs(math.log10(reading.direct_rms / hand)) < 1.0
    assert 20 * abs(math.log10(reading.rms / hand)) < 1.0
    with pytest.raises(chop.BenchError, match="3 bins of 250 Hz from 100 to 1000 Hz"):
        chop.measure(record(), 27.0, direct=True)


# operating point with the clock held

def raw(path, voltages):
    names = list(voltages) + ["i(vdd)"]
    lines = ["Title: op", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name if name.startswith('i(') else f'v({name})'}\t{'current' if name.startswith('i(') else 'voltage'}"
              for index, name in enumerate(names)]
    values = list(voltages.values()) + [-2e-5]
    lines += ["Values:", f" 0\t{values[0]:.9e}"] + [f"\t{value:.9e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


SANE = {node: 1.65 for node in chop.BOUNDED} | {"vdd": 3.3, "xdut.x0.x0.t1": 1.6}
START = {"output_p": 1.655, "output_n": 1.654, "input_p": 1.65, "input_n": 1.65, "xdut.phi1": 1.8,
         "xdut.xpreamp_cm": 1.655}


def test_operating_point_is_read_and_held_to_the_rails(tmp_path):
    voltages = chop.ngspice.read_operating_point(raw(tmp_path / "op.raw", SANE))
    assert voltages == pytest.approx(SANE)
    chop.check_operating_point(voltages, 3.3)
    for value, passes in ((3.59, True), (3.61, False), (-0.29, True), (-0.31, False), (-469.4, False)):
        trial = dict(voltages, **{"xdut.xpreamp_cm": value})
        if passes:
            chop.check_operating_point(trial, 3.3)
        else:
            with pytest.raises(chop.BenchError, match="false: xdut.xpreamp_cm"):
                chop.check_operating_point(trial, 3.3)
    with pytest.raises(chop.BenchError, match="has no outp"):
        chop.check_operating_point({key: value for key, value in voltages.items() if key != "outp"}, 3.3)


def test_garbled_operating_point_fails(tmp_path):
    path = raw(tmp_path / "op.raw", SANE)
    path.write_text(path.read_text().replace("Values:", "Valeurs:"))
    with pytest.raises(chop.ngspice.SimulationError, match="no operating point"):
        chop.ngspice.read_operating_point(path)
    with pytest.raises(chop.ngspice.SimulationError, match="no operating point"):
        chop.ngspice.read_operating_point(tmp_path / "none.raw")
    path.write_text(raw(tmp_path / "nan.raw", SANE).read_text().replace("1.650000000e+00", "nan"))
    with pytest.raises(chop.ngspice.SimulationError, match="no finite node voltages"):
        chop.ngspice.read_operating_point(path)


def test_noise_run_must_find_the_checked_point():
    log = "\n".join(f"v({node}) = {value:.6e}" for node, value in SANE.items() if node in chop.BOUNDED)
    chop.same_operating_point(log, SANE)
    moved = log.replace("v(outn) = 1.650000e+00", "v(outn) = 1.652000e+00")
    with pytest.raises(chop.BenchError, match="found outn at 1.652"):
        chop.same_operating_point(moved, SANE)
    with pytest.raises(chop.BenchError, match="printed no operating point of outp"):
        chop.same_operating_point("\n".join(line for line in log.splitlines() if "outp" not in line), SANE)


def test_noise_deck_starts_every_node_from_the_checked_point():
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "3.3",
                   "SIGNOFF_VDDL": "1.8"}
    values = {"common_mode": 1.65, "reference_current": 1e-6, "source_resistance": 1e3, "load_capacitance": 2e-12,
              "clock_period": 25e-6, "start": START}
    found = [{"name": "x0", "kind": "res_xhigh_po_1p41", "sizes": {"l": 9.83}, "nodes": ["a", "b", "vss"],
              "group": "resistor"}]
    _, text = chop.noise_deck(environment, values, list(chop.NETS), found, 20, SANE)
    assert "v(xdut.x0.x0.t1)=1.6" in text and ".option sparse" in text and ".option reltol=1e-05" in text
    assert text.index("print v(outp)") > text.index("\nop\n")
