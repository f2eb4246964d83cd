import math
import operator
import tomllib
from dataclasses import dataclass, field
from numbers import Real
from pathlib import Path
from types import MappingProxyType
from typing import Mapping, Sequence

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nominal", "low", "high")
SENSES = ("largest", "smallest")
KEYS = ("name", "process", "vdd", "temp", "res", "cap", "params")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nominal"
    cap: str = "nominal"
    params: Mapping[str, float] = field(default_factory=dict, hash=False)

    def __post_init__(self):
        object.__setattr__(self, "params", MappingProxyType(dict(self.params)))


@dataclass(frozen=True)
class Pick:
    corner: str
    value: float
    sense: str


def _is_number(value):
    return isinstance(value, Real) and not isinstance(value, bool)


def _corner(path, index, table):
    where = f"{path}: corner {index + 1}"
    if not isinstance(table, dict):
        raise CornerError(f"{where}: expected a table, got {table!r}")
    for key in table:
        if key not in KEYS:
            raise CornerError(f"{where}: {key}: unknown key")
    for key in ("name", "process", "vdd", "temp"):
        if key not in table:
            raise CornerError(f"{where}: {key}: missing key")

    name = table["name"]
    if not isinstance(name, str) or not name:
        raise CornerError(f"{where}: name: expected a name, got {name!r}")
    where = f"{path}: corner {name}"
    if table["process"] not in PROCESSES:
        raise CornerError(f"{where}: process: expected one of {', '.join(PROCESSES)}, got {table['process']!r}")
    for key in ("vdd", "temp"):
        if not _is_number(table[key]) or not math.isfinite(table[key]):
            raise CornerError(f"{where}: {key}: expected a number, got {table[key]!r}")
    for key in ("res", "cap"):
        if table.get(key, "nominal") not in PASSIVES:
            raise CornerError(f"{where}: {key}: expected one of {', '.join(PASSIVES)}, got {table[key]!r}")
    params = table.get("params", {})
    if not isinstance(params, dict) or not all(_is_number(value) for value in params.values()):
        raise CornerError(f"{where}: params: expected a table of numbers, got {params!r}")

    return Corner(
        name=name,
        process=table["process"],
        vdd=float(table["vdd"]),
        temp=float(table["temp"]),
        res=table.get("res", "nominal"),
        cap=table.get("cap", "nominal"),
        params={key: float(value) for key, value in params.items()},
    )


def load(limits_path) -> list[Corner]:
    path = Path(limits_path)
    try:
        with path.open("rb") as stream:
            document = tomllib.load(stream)
    except OSError as error:
        raise CornerError(f"{path}: cannot read: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: garbled TOML: {error}") from None

    tables = document.get("corner")
    if tables is None or tables == []:
        raise CornerError(f"{path}: no [[corner]] tables")
    if not isinstance(tables, list):
        raise CornerError(f"{path}: corner: expected [[corner]] tables, got {tables!r}")

    corners = [_corner(path, index, table) for index, table in enumerate(tables)]
    names = [corner.name for corner in corners]
    for name in names:
        if names.count(name) > 1:
            raise CornerError(f"{path}: corner {name}: defined {names.count(name)} times")
    return corners


def worst(values: Mapping[str, float], sense: str, corners: Sequence[str] | None = None) -> Pick:
    if sense == "largest":
        beats = operator.gt
    elif sense == "smallest":
        beats = operator.lt
    else:
        raise CornerError(f"unknown sense {sense!r}, expected one of {', '.join(SENSES)}")

    if not values:
        raise CornerError("no corner values to pick from")
    for name, value in values.items():
        if not _is_number(value) or not math.isfinite(value):
            raise CornerError(f"corner {name}: expected a finite number, got {value!r}")

    if corners is None:
        order = list(values)
    else:
        order = list(corners)
        doubled = sorted({name for name in order if order.count(name) > 1})
        missing = [name for name in order if name not in values]
        extra = [name for name in values if name not in order]
        if doubled:
            raise CornerError(f"corners named more than once: {', '.join(doubled)}")
        if missing:
            raise CornerError(f"no value at corners: {', '.join(missing)}")
        if extra:
            raise CornerError(f"values at unknown corners: {', '.join(extra)}")

    # ties stay with the earlier corner
    chosen = order[0]
    for name in order[1:]:
        if beats(values[name], values[chosen]):
            chosen = name
    return Pick(chosen, float(values[chosen]), sense)


def holds(values: Mapping[str, float], sense: str, limit: float, corners: Sequence[str] | None = None) -> Pick:
    if not _is_number(limit) or not math.isfinite(limit):
        raise CornerError(f"expected a finite limit, got {limit!r}")
    pick = worst(values, sense, corners)
    if sense == "largest" and pick.value > limit:
        raise CornerError(f"corner {pick.corner}: {pick.value} is above the maximum {limit}")
    if sense == "smallest" and pick.value < limit:
        raise CornerError(f"corner {pick.corner}: {pick.value} is below the minimum {limit}")
    return pick
