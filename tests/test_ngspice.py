import os
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from vitrik import corners, ngspice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "chopamp.limits.toml"
UNIT_LENGTH = 4.9


def corner(name):
    return next(item for item in corners.load(LIMITS) if item.name == name)


# one res_xhigh_po_1p41 unit by hand: body of (l - 0.0592)/1.354 squares and two heads
def unit_by_hand(sheet):
    return sheet * (UNIT_LENGTH - 0.0592) / 1.354 + 2 * 188.2 / 2.82


# headers

@pytest.mark.parametrize("name, level", [("ss_hot", "high"), ("ff_cold", "low")])
def test_res_and_cap_corner_names_its_files(name, level):
    header = ngspice.corner_header(corner(name))
    includes = [line.split()[1] for line in header.splitlines() if line.startswith(".include")]
    assert f"continuous/parameters_res_{level}.spice" in header
    assert f"continuous/parameters_cap_{level}.spice" in header
    assert f"rescap/res_{level}__cap_{level}.spice" in header
    assert f"rescap/res_{level}__cap_{level}__lin.spice" in header
    assert "res_nom" not in header and "cap_nom" not in header and "typical" not in header
    assert f"parameters_fet_{name[:2]}.spice" in header
    assert ".lib" not in header
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert header.splitlines()[-2:] == [f".temp {corner(name).temp}", f".option temp={corner(name).temp} seed=1"]


def test_nominal_corner_keeps_the_plain_lib_line():
    assert ngspice.corner_header(corner("sf_hot")) == "\n".join([
        f".lib {ngspice.model_library()} sf", ".temp 125.0", ".option temp=125.0 seed=1"])


@pytest.mark.parametrize("name", ["ss_hot", "sf_hot"])
def test_missing_process_section_fails(tmp_path, name):
    library = tmp_path / "sky130.lib.spice"
    library.write_text("* nokit\n.lib tt\n.param corner_factor=1\n.endl tt\n")
    with pytest.raises(ngspice.SimulationError, match=f"no process section {name[:2]}"):
        ngspice.model_cards(library, corner(name))


def test_unpaired_passives_fail():
    with pytest.raises(ngspice.SimulationError, match="pairs"):
        ngspice.corner_header(replace(corner("tt"), res="high"))


def test_section_without_a_nominal_file_fails(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib ss\n.param corner_factor=1\n.endl ss\n")
    with pytest.raises(ngspice.SimulationError, match="does not include"):
        ngspice.model_cards(library, corner("ss_hot"))


# the res corner reaches a kit resistor

@pytest.fixture(scope="module")
def unit_resistance(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    values = {}
    for name in ("tt", "ss_hot"):
        deck = f"""* one res_xhigh_po_1p41 unit at {name}
{ngspice.corner_header(corner(name))}
vprobe p 0 dc 1
xunit p 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={UNIT_LENGTH}
.control
op
let unit = 1/abs(i(vprobe))
print unit
quit
.endc
.end
"""
        folder = ngspice.simulate(ngspice.Run(name, deck, tmp_path_factory.mktemp(name) / "run"))
        values[name] = float(re.search(r"^unit = (\S+)$", (folder / "run.log").read_text(), re.M).group(1))
    return values


def test_high_corner_raises_the_resistor(unit_resistance):
    assert unit_resistance["ss_hot"] > unit_resistance["tt"]
    assert unit_resistance["tt"] == pytest.approx(unit_by_hand(2000.0), rel=0.02)
    assert unit_resistance["ss_hot"] == pytest.approx(unit_by_hand(2300.0), rel=0.02)


# kit instances

def test_hierarchy_fails():
    with pytest.raises(ngspice.SimulationError, match="no kit device"):
        ngspice.kit_instances(ROOT / "tests" / "cases" / "noise_static" / "hierarchical.spice", "preamp")


def test_suffixed_size_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b\nX1 a b b sky130_fd_pr__res_xhigh_po_1p41 l=4.9u\n.ends\n")
    with pytest.raises(ngspice.SimulationError, match="unparsed parameter"):
        ngspice.kit_instances(netlist, "cell")


XSCHEM_LINE = ("XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 l=20 w=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' "
               "as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
               "ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")


def test_xschem_junction_expressions_are_read(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt cell d g s b\n{XSCHEM_LINE}\n.ends\n")
    _, instances = ngspice.kit_instances(netlist, "cell")
    assert instances[0]["sizes"]["w"] == 3.0 and instances[0]["sizes"]["l"] == 20.0
    assert "ad" not in instances[0]["sizes"]


@pytest.mark.parametrize("garbled", ["w='3'", "ad=big", "w=3 'loose'"])
def test_garbled_parameter_fails(tmp_path, garbled):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt cell d g s b\nXM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 l=20 {garbled}\n.ends\n")
    with pytest.raises(ngspice.SimulationError, match="unparsed"):
        ngspice.kit_instances(netlist, "cell")
