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

from vitrik import cells, corners, ngspice, noise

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
                                         ("hierarchical.spice", "no kit device")])
def test_netlist_without_a_kit_resistor_fails(case, words):
    module = bench()
    with pytest.raises(module.BenchError, match=words):
        module.resistors(CASES / case)


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST="preamp.spice", SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="3.3")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER not set" in result.stderr
    assert "density_pred_err_db" not in result.stdout


# end to end at tt

@pytest.fixture(scope="module")
def preamp(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = tmp_path_factory.mktemp("noise_static")
    cell = cells.preamp(json.loads((ROOT / "tests" / "cases" / "cells" / "preamp_sized.json").read_text()))
    netlist = folder / "preamp.spice"
    netlist.write_text(f"* preamp\n{cells.spice_subckt(cell)}\n")
    header = folder / "header.spice"
    header.write_text(f"* tt\n{ngspice.corner_header(tt())}\n")

    def run(name, densities):
        (folder / name).mkdir()
        environment = dict(os.environ, SIGNOFF_DIR=str(folder / name), SIGNOFF_HEADER=str(header),
                           SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3")
        result = subprocess.run([sys.executable, str(SCRIPT), "--sized", str(sized(folder / f"{name}.json", densities))],
                                capture_output=True, text=True, env=environment, cwd=ROOT)
        assert result.returncode == 0, result.stderr
        checks = {label: (float(simulated), float(error)) for label, simulated, error in
                  re.findall(r"^check (.+): simulated (\S+), predicted \S+ V2/Hz, error (\S+) dB$", result.stdout, re.M)}
        figure = float(re.search(r"^density_pred_err_db = (\S+)$", result.stdout, re.M).group(1))
        return result.stdout, checks, figure

    first = run("first", {label: 1e-16 for label in FREQUENCIES})
    simulated = {label: value for label, (value, _) in first[1].items()}
    doubled = dict(simulated, **{"1 kHz": 2 * simulated["1 kHz"]})
    return {"netlist": netlist, "first": first, "exact": run("exact", simulated), "doubled": run("doubled", doubled)}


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
