import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "devices"
SCRIPT = ROOT / "benches" / "devices.py"


def bench():
    spec = importlib.util.spec_from_file_location("devices_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def point(vds, vdsat, vgs, vth, current=1e-6):
    return {"id": current, "gm": 2e-5, "vds": vds, "vdsat": vdsat, "vgs": vgs, "vth": vth}


def test_reads_every_device_with_its_size():
    devices = bench().read_devices(CASES / "levelshift_extracted.spice", "levelshift")
    assert len(devices) == 12
    first = devices[2]
    assert (first["name"], first["type"], first["w"], first["l"]) == ("x2", "nfet_g5v0d10v5", 2.09, 0.5)
    assert (first["d"], first["g"], first["s"], first["b"]) == ("b", "inb", "vss", "vss")


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "unparsed device line"),
    ("unknown_kind.spice", "nfet_05v0_nvt"),
])
def test_bad_netlist_fails(case, message):
    module = bench()
    with pytest.raises(module.BenchError, match=message):
        module.read_devices(CASES / case, "levelshift")


def test_passives_are_read_and_skipped():
    # w of a fingered device is the width of its fingers together, as the kit's models take it
    devices = bench().read_devices(CASES / "with_passives.spice", "half")
    assert [(device["name"], device["type"], device["w"], device["l"]) for device in devices] == \
        [("x1", "nfet_g5v0d10v5", 3.0, 20.0), ("x4", "pfet_g5v0d10v5", 2.0, 4.0)]


def test_short_resistor_line_fails():
    module = bench()
    with pytest.raises(module.BenchError, match="unparsed device line"):
        module.read_devices(CASES / "short_resistor.spice", "half")


def test_missing_cell_fails():
    module = bench()
    with pytest.raises(module.BenchError, match="no subcircuit chopper_in"):
        module.read_devices(CASES / "levelshift_extracted.spice", "chopper_in")


@pytest.mark.parametrize("vds, expected", [(0.30 + 0.049, False), (0.30 + 0.051, True)])
def test_saturation_margin(vds, expected):
    device = {"d": "a", "s": "vss"}
    assert bench().biased(device, point(vds, 0.30, 1.0, 0.8)) is expected


@pytest.mark.parametrize("vgs, expected", [(0.8 - 0.21, False), (0.8 - 0.19, True)])
def test_off_device_is_not_biased(vgs, expected):
    device = {"d": "a", "s": "vss"}
    assert bench().biased(device, point(1.0, 0.05, vgs, 0.8)) is expected


@pytest.mark.parametrize("vgs, expected", [(0.09, False), (0.11, True)])
def test_gate_at_its_source_is_off_whatever_the_threshold(vgs, expected):
    device = {"d": "a", "s": "vss"}
    assert bench().biased(device, point(1.8, 0.08, vgs, 0.05)) is expected


def test_shorted_dummy_is_not_biased():
    assert not bench().biased({"d": "vss", "s": "vss"}, point(1.0, 0.05, 1.0, 0.8))


def test_pmos_senses_by_magnitude():
    assert bench().biased({"d": "a", "s": "vdd"}, point(-1.0, -0.2, -1.0, -0.9))


def test_missing_quantity_fails():
    module = bench()
    devices = [{"name": "x2"}]
    log = "@m.xdut.x2.msky130_fd_pr__nfet_g5v0d10v5[id] = 1e-6\n"
    with pytest.raises(module.BenchError, match="no gm"):
        module.operating_points(log, devices)


def test_clock_driver_has_nothing_to_hold(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(CASES / "levelshift_extracted.spice"), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="3.3", SIGNOFF_VDDL="1.8")
    result = subprocess.run([sys.executable, str(SCRIPT), "--cell", "levelshift",
                             "--fixture", str(ROOT / "benches" / "fixtures" / "levelshift.spice"),
                             "--models", str(tmp_path / "no_models")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode == 1
    assert "no device of levelshift is biased in saturation at tt" in result.stderr
    assert "gmid_pred_err_pct" not in result.stdout
