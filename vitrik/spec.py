import math
import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path
from types import MappingProxyType
from typing import Mapping

import yaml

KIT = "sky130"

PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "M": 6}

# base unit of every key, None for a bare number
SCHEMA = {
    "supplies": {
        "vdd": "V",
        "vddl": "V",
    },
    "operating": {
        "chopper_frequency": "Hz",
        "clock_frequency": "Hz",
        "input_common_mode": "V",
        "source_resistance": "Ohm",
        "load_capacitance": "F",
        "reference_current": "A",
    },
    "preamp": {
        "gain": "dB",
        "noise": "Vrms",
        "noise_band_low": "Hz",
        "noise_band_high": "Hz",
        "gain_window": "dB",
        "headroom": "V",
        "noise_target": "Vrms",
        "nef_target": None,
        "current_target": "A",
        "settle_target": "s",
        "area_target": "um2",
    },
    "clock_driver": {
        "shifter_ratio": None,
        "shifter_length": "m",
        "gap_target": "s",
        "gap_min": "s",
        "input_switch_resistance": "Ohm",
        "output_switch_resistance": "Ohm",
        "switch_length": "m",
        "logic_length": "m",
        "current_budget": "A",
    },
}

TOP_KEYS = ("point", "kit", "limits", *SCHEMA)

# decibels and areas in um2 take no prefix
UNPREFIXED = {"dB", "um2"}

NUMBER = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"
QUANTITY = re.compile(rf"\s*({NUMBER})\s*([A-Za-z]+2?)\s*")
POINT_NAME = re.compile(r"[A-Za-z0-9_]+")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    path: Path
    point: str
    kit: str
    limits: Path
    values: Mapping[str, float] = field(repr=False, hash=False)

    def value(self, key: str) -> float:
        try:
            return self.values[key]
        except KeyError:
            raise SpecError(f"{self.path}: {key}: no such key") from None


def quantity(text: str, unit: str) -> float:
    if not isinstance(text, str):
        raise ValueError(text)
    match = QUANTITY.fullmatch(text)
    if not match:
        raise ValueError(text)
    number, written = match.groups()
    if written == unit:
        exponent = 0
    elif written[0] in PREFIXES and written[1:] == unit and unit not in UNPREFIXED:
        exponent = PREFIXES[written[0]]
    else:
        raise ValueError(text)
    return float(Decimal(number).scaleb(exponent))


class _UniqueKeyLoader(yaml.SafeLoader):
    pass


def _mapping_without_duplicates(loader, node, deep=False):
    # safe_load keeps the last of two equal keys without a word, so reject them
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in seen:
            raise yaml.constructor.ConstructorError(
                None, None, f"duplicate key {key!r}", key_node.start_mark
            )
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


_UniqueKeyLoader.add_constructor(
    yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping_without_duplicates
)


def _read(path: Path):
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise SpecError(f"{path}: cannot read: {error.strerror or error}") from None
    try:
        return yaml.load(text, Loader=_UniqueKeyLoader)
    except yaml.YAMLError as error:
        where = getattr(error, "problem_mark", None)
        line = f" at line {where.line + 1}" if where else ""
        problem = getattr(error, "problem", None) or str(error)
        raise SpecError(f"{path}: garbled YAML{line}: {problem}") from None


def _check_keys(path, where, table, expected):
    prefix = f"{where}." if where else ""
    for key in table:
        if key not in expected:
            raise SpecError(f"{path}: {prefix}{key}: unknown key")
    for key in expected:
        if key not in table:
            raise SpecError(f"{path}: {prefix}{key}: missing key")


def _number(path, key, raw, unit):
    if unit is None:
        if isinstance(raw, bool) or not isinstance(raw, (int, float)):
            raise SpecError(f"{path}: {key}: expected a bare number, got {raw!r}")
        value = float(raw)
    else:
        try:
            value = quantity(raw, unit)
        except ValueError:
            raise SpecError(f"{path}: {key}: expected a value in {unit}, got {raw!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise SpecError(f"{path}: {key}: expected a positive finite value, got {raw!r}")
    return value


def _text(path, key, raw):
    if not isinstance(raw, str) or not raw.strip():
        raise SpecError(f"{path}: {key}: expected a name, got {raw!r}")
    return raw


def load(path) -> Spec:
    path = Path(path)
    document = _read(path)
    if not isinstance(document, dict):
        raise SpecError(f"{path}: expected a mapping of sections, got {type(document).__name__}")
    _check_keys(path, "", document, TOP_KEYS)

    point = _text(path, "point", document["point"])
    if not POINT_NAME.fullmatch(point):
        raise SpecError(f"{path}: point: expected letters, digits and underscores, got {point!r}")

    kit = _text(path, "kit", document["kit"])
    if kit != KIT:
        raise SpecError(f"{path}: kit: expected {KIT}, got {kit!r}")

    limits = Path(_text(path, "limits", document["limits"]))
    if limits.is_absolute() or ".." in limits.parts:
        raise SpecError(f"{path}: limits: expected a path inside the project, got {str(limits)!r}")

    # values by dotted key
    values = {}
    for section, keys in SCHEMA.items():
        table = document[section]
        if not isinstance(table, dict):
            raise SpecError(f"{path}: {section}: expected a mapping of keys, got {table!r}")
        _check_keys(path, section, table, keys)
        for key, unit in keys.items():
            dotted = f"{section}.{key}"
            values[dotted] = _number(path, dotted, table[key], unit)

    # agreement between keys
    chopper = values["operating.chopper_frequency"]
    clock = values["operating.clock_frequency"]
    if clock != 2 * chopper:
        raise SpecError(
            f"{path}: operating.clock_frequency: expected twice "
            f"operating.chopper_frequency ({2 * chopper:.15g} Hz), got {clock:.15g} Hz"
        )
    low = values["preamp.noise_band_low"]
    high = values["preamp.noise_band_high"]
    if not low < high:
        raise SpecError(
            f"{path}: preamp.noise_band_low: expected below "
            f"preamp.noise_band_high ({high:.15g} Hz), got {low:.15g} Hz"
        )

    return Spec(path, point, kit, limits, MappingProxyType(values))
