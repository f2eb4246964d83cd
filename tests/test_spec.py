from pathlib import Path

import pytest

from vitrik import spec
from vitrik.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
POINT = ROOT / "specs" / "sensor_3v3.yaml"
CASES = ROOT / "tests" / "cases" / "spec"


def failure(case):
    path = CASES / case
    with pytest.raises(SpecError) as caught:
        spec.load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ")
    return message


# first point

def test_point_loads():
    point = spec.load(POINT)
    assert point.point == "sensor_3v3"
    assert point.kit == "sky130"
    assert point.path == POINT
    assert point.limits == Path("signoff/chopamp.limits.toml")
    assert (ROOT / point.limits).is_file()


@pytest.mark.parametrize(
    "key, expected",
    [
        ("supplies.vdd", 3.3),
        ("supplies.vddl", 1.8),
        ("operating.chopper_frequency", 20e3),
        ("operating.clock_frequency", 40e3),
        ("operating.input_common_mode", 1.65),
        ("operating.source_resistance", 1e3),
        ("operating.load_capacitance", 2e-12),
        ("operating.reference_current", 1e-6),
        ("preamp.gain", 34.0),
        ("preamp.noise", 2e-6),
        ("preamp.noise_band_low", 100.0),
        ("preamp.noise_band_high", 1e3),
        ("preamp.area_target", 22000.0),
        ("clock_driver.shifter_ratio", 3.0),
        ("clock_driver.shifter_length", 0.5e-6),
        ("clock_driver.gap_target", 10e-9),
        ("clock_driver.gap_min", 2e-9),
        ("clock_driver.input_switch_resistance", 600.0),
        ("clock_driver.output_switch_resistance", 5e3),
        ("clock_driver.switch_length", 0.5e-6),
        ("clock_driver.logic_length", 0.15e-6),
    ],
)
def test_point_values(key, expected):
    assert spec.load(POINT).value(key) == expected


def test_unknown_key_access():
    with pytest.raises(SpecError, match="supplies.vcc"):
        spec.load(POINT).value("supplies.vcc")


# value parser

@pytest.mark.parametrize(
    "text, unit, expected",
    [
        ("20 kHz", "Hz", 20e3),
        ("0.5 um", "m", 0.5e-6),
        ("1 mm", "m", 1e-3),
        ("3.3 mV", "V", 3.3e-3),
        ("2 uVrms", "Vrms", 2e-6),
        ("1 MOhm", "Ohm", 1e6),
        ("2 fF", "F", 2e-15),
        ("34 dB", "dB", 34.0),
        ("1.65V", "V", 1.65),
        ("22000 um2", "um2", 22000.0),
    ],
)
def test_quantity(text, unit, expected):
    assert spec.quantity(text, unit) == expected


@pytest.mark.parametrize(
    "text, unit",
    [
        ("3.3 mA", "V"),
        ("2 uV", "Vrms"),
        ("3.3", "V"),
        ("V", "V"),
        ("3.3 xV", "V"),
        ("1 kohm", "Ohm"),
        ("34 kdB", "dB"),
        ("nan V", "V"),
        ("inf V", "V"),
        ("3.3 V V", "V"),
        (3.3, "V"),
        ("22000 um", "um2"),
        ("22 mm2", "um2"),
        ("22000 uum2", "um2"),
        ("3.3 V2", "V"),
    ],
)
def test_quantity_rejects(text, unit):
    with pytest.raises(ValueError):
        spec.quantity(text, unit)


# rejected files

def test_missing_file():
    failure("no_such_point.yaml")


def test_missing_key():
    assert failure("missing_key.yaml").endswith("supplies.vddl: missing key")


def test_wrong_unit():
    path = CASES / "wrong_unit.yaml"
    assert failure("wrong_unit.yaml") == f"{path}: supplies.vdd: expected a value in V, got '3.3 mA'"


def test_bare_number_for_voltage():
    assert "supplies.vdd: expected a value in V, got 3.3" in failure("bare_number.yaml")


def test_quoted_ratio():
    assert "clock_driver.shifter_ratio: expected a bare number" in failure("quoted_ratio.yaml")


def test_unknown_key():
    assert "operating.output_common_mode: unknown key" in failure("unknown_key.yaml")


def test_kit_nokit():
    assert "kit: expected sky130, got 'nokit'" in failure("kit_nokit.yaml")


def test_garbled_yaml():
    assert "garbled YAML" in failure("garbled.yaml")


def test_duplicate_key():
    assert "duplicate key 'vdd'" in failure("duplicate_key.yaml")


def test_unparsed_value():
    assert "operating.load_capacitance: expected a value in F, got '2,0 pF'" in failure("unparsed_value.yaml")


def test_zero_value():
    assert "operating.reference_current: expected a positive" in failure("zero_value.yaml")


def test_frequency_mismatch():
    message = failure("frequency_mismatch.yaml")
    assert "operating.clock_frequency" in message
    assert "operating.chopper_frequency" in message


def test_empty_noise_band():
    message = failure("band_empty.yaml")
    assert "preamp.noise_band_low" in message
    assert "preamp.noise_band_high" in message
