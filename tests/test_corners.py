import math
import re
from pathlib import Path

import pytest

from vitrik import corners
from vitrik.corners import CornerError, Pick

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "chopamp.limits.toml"
CASES = ROOT / "tests" / "cases" / "corners"

NINE = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]


# limits file

def test_locked_corners_in_order():
    assert [corner.name for corner in corners.load(LIMITS)] == NINE


def test_locked_corner_fields():
    tt, ss_cold = corners.load(LIMITS)[:2]
    assert (tt.process, tt.vdd, tt.temp, tt.res, tt.cap) == ("tt", 3.3, 27.0, "nominal", "nominal")
    assert (ss_cold.process, ss_cold.temp, ss_cold.res, ss_cold.cap) == ("ss", -40.0, "high", "high")
    assert ss_cold.params == {"vddl": 1.8}


@pytest.mark.parametrize(
    "case, words",
    [
        ("no_such.limits.toml", "cannot read"),
        ("garbled.limits.toml", "garbled TOML"),
        ("empty.limits.toml", "no [[corner]] tables"),
        ("bad_process.limits.toml", "corner xx_cold: process"),
        ("doubled_name.limits.toml", "corner tt: defined 2 times"),
    ],
)
def test_rejected_limits(case, words):
    with pytest.raises(CornerError, match="^" + re.escape(str(CASES / case))) as caught:
        corners.load(CASES / case)
    assert words in str(caught.value)


# worst corner

def test_largest_either_order():
    assert corners.worst({"a": 1.0, "b": 2.0}, "largest") == Pick("b", 2.0, "largest")
    assert corners.worst({"a": 2.0, "b": 1.0}, "largest") == Pick("a", 2.0, "largest")


def test_smallest_either_order():
    assert corners.worst({"a": 1.0, "b": 2.0}, "smallest") == Pick("a", 1.0, "smallest")
    assert corners.worst({"a": 2.0, "b": 1.0}, "smallest") == Pick("b", 1.0, "smallest")


def test_negative_values():
    values = {"a": -3.0, "b": -1.0, "c": -2.0}
    assert corners.worst(values, "largest").corner == "b"
    assert corners.worst(values, "smallest").corner == "a"


@pytest.mark.parametrize("sense", ["largest", "smallest"])
def test_tie_goes_to_first(sense):
    values = {"a": 1.0, "b": 1.0, "c": 1.0}
    assert corners.worst(values, sense).corner == "a"
    assert corners.worst(values, sense, ["c", "a", "b"]).corner == "c"


def test_corner_order_given():
    values = {"fs_cold": 0.6, "sf_hot": 0.95, "tt": 0.8}
    assert corners.worst(values, "smallest", ["tt", "sf_hot", "fs_cold"]) == Pick("fs_cold", 0.6, "smallest")
    assert corners.worst(values, "largest", ["tt", "sf_hot", "fs_cold"]) == Pick("sf_hot", 0.95, "largest")


@pytest.mark.parametrize(
    "values, sense, order, words",
    [
        ({}, "largest", None, "no corner values"),
        ({"a": 1.0, "b": math.nan}, "largest", None, "corner b"),
        ({"a": 1.0, "b": math.inf}, "smallest", None, "corner b"),
        ({"a": 1.0, "b": "2"}, "largest", None, "corner b"),
        ({"a": 1.0, "b": True}, "largest", None, "corner b"),
        ({"a": 1.0}, "largest", ["a", "b"], "no value at corners: b"),
        ({"a": 1.0, "b": 2.0}, "largest", ["a"], "values at unknown corners: b"),
        ({"a": 1.0}, "largest", ["a", "a"], "more than once: a"),
        ({"a": 1.0}, "worst", None, "unknown sense 'worst'"),
        ({"a": 1.0}, "Largest", None, "unknown sense"),
    ],
)
def test_worst_rejects(values, sense, order, words):
    with pytest.raises(CornerError, match=words):
        corners.worst(values, sense, order)


# limit held at the worst corner

def test_maximum_held_at_limit_and_inside():
    assert corners.holds({"a": 1.0, "b": 2.0}, "largest", 2.0) == Pick("b", 2.0, "largest")
    assert corners.holds({"a": 1.0, "b": math.nextafter(2.0, 0)}, "largest", 2.0).corner == "b"


def test_maximum_just_past():
    with pytest.raises(CornerError, match="corner b: .* above the maximum 2.0"):
        corners.holds({"a": 1.0, "b": math.nextafter(2.0, 3), "c": 1.5}, "largest", 2.0)


def test_minimum_held_at_limit_and_inside():
    assert corners.holds({"a": 3.0, "b": 4.0}, "smallest", 3.0) == Pick("a", 3.0, "smallest")
    assert corners.holds({"a": math.nextafter(3.0, 4), "b": 4.0}, "smallest", 3.0).corner == "a"


def test_minimum_just_past():
    with pytest.raises(CornerError, match="corner fs_cold: .* below the minimum 3.0"):
        corners.holds({"sf_hot": 4.7, "fs_cold": math.nextafter(3.0, 0)}, "smallest", 3.0)


@pytest.mark.parametrize("limit", [math.nan, math.inf, "3"])
def test_bad_limit(limit):
    with pytest.raises(CornerError, match="limit"):
        corners.holds({"a": 1.0}, "smallest", limit)


def test_holds_checks_corners():
    with pytest.raises(CornerError, match="no value at corners: b"):
        corners.holds({"a": 1.0}, "largest", 2.0, ["a", "b"])
