import argparse
import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vitrik import cells, corners, ngspice, noise, trnoise

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "noise_static.py"
CASES = ROOT / "tests" / "cases" / "noise_static"
LIMITS = ROOT / "signoff" / "chopamp.limits.toml"
FREQUENCIES = {"100 Hz": 100.0, "1 kHz": 1e3, "20 kHz": 20e3, "white floor": 100e3}
KT4_27 = 4 * noise.BOLTZMANN * noise.kelvin(27.0)
UNIT = 2000.0 * (4.9 - 0.0592) / 1.354 + 2 * 188.2 / 2.82


def bench():
    spec = importlib.util.spec_from_file_location("noise_static_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sized(path, densities, corner="tt"):
    checks = [{"label": label, "frequency": FREQUENCIES[label], "density": density}
              for label, density in densities.items()]
    path.write_text(json.dumps({"preamp": {"prediction": {corner: {"noise_checks": checks}}}}))
    return path


def tt():
    return next(corner for corner in corners.load(LIMITS) if corner.name == "tt")


# the figure

@pytest.mark.parametrize("errors, label", [((0.4, 1.7, 0.9), "1 kHz"), ((1.7, 0.4, 0.9), "100 Hz")])
def test_worst_check_is_the_largest_error(errors, label):
    rows = [(name, 1.0, 1.0, error) for name, error in zip(("100 Hz", "1 kHz", "20 kHz"), errors)]
    assert bench().worst(rows)[0] == label
    assert bench().worst(rows)[3] == 1.7


@pytest.mark.parametrize("ratio, expected", [(10**0.2001, 2.001), (10**-0.2001, 2.001), (10**0.1999, 1.999)])
def test_check_near_2_db(ratio, expected):
    rows = bench().compare([("1 kHz", 1e3, 1e-16 / ratio)], np.array([10.0, 1e6]), np.array([1e-16, 1e-16]))
    assert rows[0][3] == pytest.approx(expected, abs=1e-9)


def test_density_is_read_in_log_log():
    module = bench()
    frequencies, densities = np.array([100.0, 1e3]), np.array([1e-14, 1e-15])
    assert module.density_at(frequencies, densities, 10**2.5) == pytest.approx(10**-14.5, rel=1e-9)
    with pytest.raises(module.BenchError, match="outside"):
        module.density_at(frequencies, densities, 2e3)


# bad inputs

@pytest.mark.parametrize("case, words", [("absent.txt", "missing"), ("garbled.txt", "unparsed"),
                                         ("negative.txt", "negative")])
def test_bad_noise_file_fails(case, words):
    module = bench()
    with pytest.raises(module.BenchError, match=words):
        module.simulated_densities(CASES / case)


def test_sized_file_without_the_corner_fails(tmp_path):
    module = bench()
    path = sized(tmp_path / "sized.json", {label: 1e-16 for label in FREQUENCIES})
    with pytest.raises(module.BenchError, match="corner ss_hot"):
        module.predictions(path, "ss_hot")


def test_sized_file_without_a_check_fails(tmp_path):
    module = bench()
    path = sized(tmp_path / "sized.json", {label: 1e-16 for label in ("100 Hz", "1 kHz", "20 kHz")})
    with pytest.raises(module.BenchError, match="no noise check white floor"):
        module.predictions(path, "tt")


def test_sized_file_with_a_check_twice_fails(tmp_path):
    module = bench()
    path = sized(tmp_path / "sized.json", {label: 1e-16 for label in FREQUENCIES})
    document = json.loads(path.read_text())
    document["preamp"]["prediction"]["tt"]["noise_checks"].append({"label": "1 kHz", "frequency": 1e3, "density": 2e-16})
    path.write_text(json.dumps(document))
    with pytest.raises(module.BenchError, match="given twice"):
        module.predictions(path, "tt")


@pytest.mark.parametrize("case, words", [("no_resistor.spice", "no kit resistor"),
                                         ("only_dummies.spice", "no kit resistor"),
                                         ("hierarchical.spice", "no kit device")])
def test_netlist_without_a_kit_resistor_fails(case, words):
    module = bench()
    with pytest.raises(module.BenchError, match=words):
        module.resistors(CASES / case)


def test_shorted_dummy_segments_take_no_noise_element():
    _, found = bench().resistors(CASES / "dummy_segments.spice")
    assert [item["nodes"][:2] for item in found] == [["xp", "xn"]]


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST="preamp.spice", SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="3.3")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER not set" in result.stderr
    assert "density_pred_err_db" not in result.stdout


# end to end at tt

# the high band alone over the shortest record that still gives it ten bins, so the transient half runs in
# seconds; the low band takes the same path at 40 us
SHORT_RECORD = 0.001


@pytest.fixture(scope="module")
def preamp(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    module = bench()
    folder = tmp_path_factory.mktemp("noise_static")
    cell = cells.preamp(json.loads((ROOT / "tests" / "cases" / "cells" / "preamp_sized.json").read_text()))
    netlist = folder / "preamp.spice"
    netlist.write_text(f"* preamp\n{cells.spice_subckt(cell)}\n")
    header = folder / "header.spice"
    # the sign-off header asks for KLU, which ngspice's .noise refuses
    header.write_text(f"* tt\n{ngspice.corner_header(tt())}\n.option klu\n")

    def environment(name):
        (folder / name).mkdir()
        return {"SIGNOFF_DIR": str(folder / name), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3"}

    def run(name, densities):
        arguments = argparse.Namespace(sized=str(sized(folder / f"{name}.json", densities)), points=20)
        text = "\n".join(module.density_report(*module.run(arguments, environment(name))))
        checks = {label: (float(simulated), float(error)) for label, simulated, error in
                  re.findall(r"^check (.+): simulated (\S+), predicted \S+ V2/Hz, error (\S+) dB$", text, re.M)}
        figure = float(re.search(r"^density_pred_err_db = (\S+)$", text, re.M).group(1))
        return text, checks, figure

    first = run("first", {label: 1e-16 for label in FREQUENCIES})
    simulated = {label: value for label, (value, _) in first[1].items()}
    doubled = dict(simulated, **{"1 kHz": 2 * simulated["1 kHz"]})
    fit, readings = module.transients(20, module.bands(high_record=SHORT_RECORD)[1:], environment("trnoise"))
    return {"netlist": netlist, "first": first, "exact": run("exact", simulated), "doubled": run("doubled", doubled),
            "trnoise": (fit, readings, module.trnoise_report(fit, readings), folder / "trnoise")}


def test_prediction_from_the_simulation_reads_near_0_db(preamp):
    _, checks, figure = preamp["exact"]
    assert list(checks) == list(FREQUENCIES)
    assert figure < 0.001


def test_doubled_prediction_reads_3_db(preamp):
    _, checks, figure = preamp["doubled"]
    assert figure == pytest.approx(10 * math.log10(2), abs=0.001)
    assert checks["1 kHz"][1] == pytest.approx(3.0103, abs=0.001)
    assert max(error for label, (_, error) in checks.items() if label != "1 kHz") < 0.001


def test_one_noise_element_a_kit_resistor(preamp):
    resistors = [line for line in preamp["netlist"].read_text().splitlines() if "res_xhigh_po" in line]
    assert len(resistors) == 52
    assert "noise elements: 52," in preamp["first"][0]


# a lone unit with its element, by hand

def test_element_across_a_lone_unit_gives_4ktr(tmp_path):
    module = bench()
    netlist = tmp_path / "lone.spice"
    netlist.write_text(".subckt lone outp vss\nXR1 outp vss vss sky130_fd_pr__res_xhigh_po_1p41 l=4.9\n.ends lone\n")
    ports, found = ngspice.kit_instances(netlist, "lone")
    shapes, probes, elements, control = module.resistor_cards(found, ports)
    deck = "\n".join([
        "* one kit unit with its noise-only element",
        ngspice.corner_header(tt()),
        f".include {netlist}",
        "iin 0 outp dc 0 ac 1",
        "xdut outp 0 lone",
        *probes, *elements,
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "op", *control,
        "noise v(outp) iin dec 1 100 10k",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        "quit", ".endc", ".end", "",
    ])
    folder = ngspice.simulate(ngspice.Run("lone", deck, tmp_path / "run"))
    assert len(shapes) == 1 and len(elements) == 1
    density = noise.read_densities(folder / "noise.txt", ["onoise_spectrum"])["onoise_spectrum"]
    assert UNIT == pytest.approx(7.28e3, rel=0.001)
    assert np.all(np.abs(10 * np.log10(density / (KT4_27 * UNIT))) < 0.5)


# the transient half, short records at tt

def test_short_transient_reads_the_high_band(preamp):
    fit, readings, report, _ = preamp["trnoise"]
    assert [reading.band.label for reading in readings] == ["10 kHz to 60 kHz"]
    assert 0.5 < fit.exponent < 1.5 and fit.white > 0 and fit.rms_misfit < 0.05
    # a fresh draw every run, so the error is held to five of its own sigma
    for reading in readings:
        assert reading.sigma < 2.0
        assert abs(reading.error) < 5 * reading.sigma, reading.band.label
    figures = dict(re.findall(r"^(\w+) = (\S+)$", "\n".join(report), re.M))
    pick = max(readings, key=lambda reading: abs(reading.error))
    assert float(figures["trnoise_err_db"]) == pytest.approx(abs(pick.error), abs=1e-4)
    assert float(figures["trnoise_err_sigma_db"]) == pytest.approx(pick.sigma, abs=1e-4)


def test_transient_decks_hold_one_source_across_rs_and_no_noise_element(preamp):
    module = bench()
    fit, _, _, folder = preamp["trnoise"]
    ports, _ = module.resistors(preamp["netlist"])
    low = module.bands()[0]
    stop = low.settle + low.record + low.step
    decks = {low.step: module.transient_deck("header.spice", preamp["netlist"], ports, "3.3", fit, low.step, stop,
                                             "a.txt"),
             trnoise.CHOP_STEP: (folder / "trnoise_high.spice").read_text()}
    for step, text in decks.items():
        lines = text.lower().splitlines()
        sources = [line for line in lines if "trnoise(" in line]
        assert len(sources) == 1
        assert sources[0].split()[1:3] == ["xdut.xp", "xdut.xn"]
        values = [float(word) for word in sources[0].split("trnoise(")[1].rstrip(")").split()]
        assert values == pytest.approx([trnoise.white_amplitude(fit.white, step), step, fit.exponent,
                                        trnoise.flicker_amplitude(fit.coefficient, fit.exponent, step)], rel=1e-6)
        assert not [line for line in lines if line.startswith(("fnoise_", "rnoise_", "vnoise_", "iacross"))]
        assert f"tran {step:g} " in text


def test_bands_and_their_steps():
    low, high = bench().bands()
    assert (low.low, low.high, low.step, low.record) == (100.0, 1e3, 40e-6, 0.2)
    # 5000 source samples over the record, read after the loops have settled
    assert low.record / low.step == pytest.approx(5000)
    assert low.settle == pytest.approx(2e-3)
    assert (high.low, high.high, high.step) == (1e4, 6e4, 2e-6)
    assert trnoise.CHOP_STEP == 2e-6


@pytest.mark.parametrize("errors, label", [((-0.4, 1.7), "10 kHz to 60 kHz"), ((1.7, -0.4), "100 Hz to 1 kHz"),
                                           ((-2.3, 1.0), "100 Hz to 1 kHz"), ((1.0, -2.3), "10 kHz to 60 kHz")])
def test_worse_band_is_the_larger_error(errors, label):
    module = bench()
    readings = [module.Reading(band, 1.0, 1.0, error, 0.3, 100.0, None) for band, error in zip(module.bands(), errors)]
    pick = module.worse(readings)
    assert pick.band.label == label
    assert abs(pick.error) == max(abs(error) for error in errors)


def white_record(amplitude, seed=3):
    generator = np.random.default_rng(seed)
    time = np.arange(10201) * 1e-6
    return time, amplitude * generator.standard_normal(time.size)


# white samples of rms s every 1 us have the density 2*s^2*1e-6, so doubling them reads 6.02 dB
@pytest.mark.parametrize("amplitude, error", [(1e-3, 0.0), (2e-3, 10 * math.log10(4))])
def test_band_of_a_white_record_against_a_flat_density(amplitude, error):
    module = bench()
    band = module.Band("high", "10 kHz to 60 kHz", 1e4, 6e4, 2e-6, 0.01)
    output = trnoise.LogLog([10.0, 1e6], [2e-6 * 1e-6, 2e-6 * 1e-6])
    reading = module.measure(band, *white_record(amplitude), output)
    assert reading.expected == pytest.approx(2e-12 * 5e4, rel=0.01)
    assert abs(reading.error - error) < 4 * reading.sigma


# spread of a flat density by hand: squared correlations of Hann bins d apart are 1, 4/9 and 1/36 in one
# segment, and 1/36, (4/(9*pi))^2, 1/144 and (4/(45*pi))^2 between segments that overlap by half, so K
# segments of M bins give var/P^2 = sum over d of (M - |d|)*(K*same + 2*(K - 1)*overlap)/(K*M)^2 = 2/n
def flat_freedom(bins, segments=7):
    same = {0: 1.0, 1: 4 / 9, 2: 1 / 36}
    overlap = {0: 1 / 36, 1: (4 / (9 * math.pi)) ** 2, 2: 1 / 144, 3: (4 / (45 * math.pi)) ** 2}
    total = 0.0
    for offset in range(-3, 4):
        distance = abs(offset)
        total += (bins - distance) * (segments * same.get(distance, 0.0) + 2 * (segments - 1) * overlap[distance])
    return 2 * (segments * bins) ** 2 / total


def flat_sigma(freedom):
    return 10 / math.log(10) * math.sqrt(2 / freedom)


def band_record(band, amplitude, seed):
    # white samples of rms s every NT/2 have the flat density 2*s^2*NT/2
    step = band.step / 2
    time = np.arange(int(round((band.settle + band.record) / step)) + 1) * step
    generator = np.random.default_rng(seed)
    output = trnoise.LogLog([10.0, 1e6], [2e-6 * step, 2e-6 * step])
    return time, amplitude * generator.standard_normal(time.size), output


# 46 bins of 20 Hz from 100 Hz to 1 kHz give 312 degrees of freedom (0.348 dB), and 63 bins of 800 Hz from
# 10 kHz to 60 kHz give 426 (0.297 dB)
@pytest.mark.parametrize("index, bins, freedom, sigma", [(0, 46, 312.2, 0.3476), (1, 63, 426.2, 0.2975)])
def test_spread_of_a_flat_band_by_hand(index, bins, freedom, sigma):
    module = bench()
    band = module.bands()[index]
    reading = module.measure(band, *band_record(band, 1e-3, 5))
    spectrum = reading.spectrum
    assert int(np.sum((spectrum.frequency >= band.low) & (spectrum.frequency <= band.high))) == bins
    assert flat_freedom(bins) == pytest.approx(freedom, rel=1e-3)
    assert flat_sigma(flat_freedom(bins)) == pytest.approx(sigma, abs=1e-3)
    assert reading.freedom == pytest.approx(flat_freedom(bins), rel=0.005)
    assert reading.sigma == pytest.approx(sigma, abs=0.002)


# one band 1.5 dB high and the other at its density, in both orders: the printed sigma is the worse band's
@pytest.mark.parametrize("high_band, label, sigma", [(0, "100 Hz to 1 kHz", 0.3476), (1, "10 kHz to 60 kHz", 0.2975)])
def test_printed_sigma_is_the_worse_bands(high_band, label, sigma):
    module = bench()
    readings = []
    for index, band in enumerate(module.bands()):
        amplitude = 1e-3 * 10 ** (1.5 / 20) if index == high_band else 1e-3
        readings.append(module.measure(band, *band_record(band, amplitude, 7 + index)))
    fit = trnoise.Fit(2e-23, 5e-20, 0.89, 50.0, 1e5, 0.0, 0.0, 1e5)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", "\n".join(module.trnoise_report(fit, readings)), re.M))
    pick = readings[high_band]
    assert pick.band.label == label
    assert float(figures["trnoise_err_db"]) == pytest.approx(abs(pick.error), abs=1e-4)
    assert float(figures["trnoise_err_db"]) > 0.5
    assert float(figures["trnoise_err_sigma_db"]) == pytest.approx(sigma, abs=0.002)
    assert float(figures["trnoise_err_sigma_db"]) == pytest.approx(flat_sigma(pick.freedom), abs=1e-4)


def test_record_shorter_than_the_band_fails():
    module = bench()
    band = module.Band("high", "10 kHz to 60 kHz", 1e4, 6e4, 2e-6, 0.02)
    with pytest.raises(module.BenchError, match="outside the record"):
        module.measure(band, *white_record(1e-3), trnoise.LogLog([10.0, 1e6], [1e-12, 1e-12]))


@pytest.mark.parametrize("case, words", [("absent.txt", "missing"), ("current_garbled.txt", "unparsed"),
                                         ("current_no_onoise.txt", "onoise_spectrum")])
def test_bad_current_noise_file_fails(case, words):
    module = bench()
    with pytest.raises(module.BenchError, match=words):
        module.current_densities(CASES / case)


@pytest.mark.parametrize("case, words", [("absent.txt", "cannot read"), ("trnoise_garbled.txt", "not a number"),
                                         ("trnoise_no_outn.txt", "outn is missing")])
def test_bad_transient_record_fails(case, words):
    module = bench()
    with pytest.raises(module.BenchError, match=words):
        module.record(CASES / case)


def test_netlist_without_x_nodes_fails():
    module = bench()
    with pytest.raises(module.BenchError, match="no net xp or xn"):
        module.x_nodes(CASES / "no_x_nodes.spice")


def test_x_nodes_on_wiring_of_a_resistive_extraction_are_found(tmp_path):
    module = bench()
    module.x_nodes(CASES / "wired_x_nodes.spice")
    text = (CASES / "wired_x_nodes.spice").read_text()
    # the same netlist with the capacitor alone naming xp still lacks xn
    lacking = tmp_path / "lacking.spice"
    lacking.write_text("\n".join(line for line in text.splitlines() if not line.startswith(("R2", "R3"))) + "\n")
    with pytest.raises(module.BenchError, match="no net xn"):
        module.x_nodes(lacking)


def test_short_low_record_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="header.spice",
                       SIGNOFF_NETLIST="preamp.spice", SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3")
    result = subprocess.run([sys.executable, str(SCRIPT), "--low-record", "0.1999"], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode == 1
    assert "at least 0.2 s" in result.stderr
    assert "_db =" not in result.stdout
