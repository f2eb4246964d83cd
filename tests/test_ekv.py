import json
import math
from pathlib import Path

import numpy as np
import pytest

from vitrik import corners, ekv, tables
from vitrik.ekv import Curve, Fit, FitError, Point, Result
from vitrik.tables import Family, Grid, TableError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tables"
TWO = CASES / "two_corners.limits.toml"
FAMILY = Family("nfet_g5v0d10v5", "n", "thick", 6.0, (1.0, 4.0), "nhv_model")
KNOWN = {"tt": (0.70, 50e-9, 0.80), "ss_hot": (0.62, 120e-9, 0.95)}


def synthetic(kappa, specific, vt0, temp, width, length, ic=None):
    ic = np.logspace(-4, 2.5, 131) if ic is None else ic
    ut = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    root = np.sqrt(1 + 4 * ic)
    vgs = vt0 + ut / kappa * (root - 2 + np.log(root - 1))
    current = specific * width / length * ic
    return Curve(vgs, current, kappa / ut * 2 / (1 + root))


def write_tables(folder, names):
    Path(folder).mkdir(exist_ok=True)
    for name in names:
        corner = next(corner for corner in corners.load(TWO) if corner.name == name)
        kappa, specific, vt0 = KNOWN[name]
        curves = [synthetic(kappa, specific, vt0, corner.temp, FAMILY.width, length) for length in FAMILY.lengths]
        grid = Grid(tuple(curves[0].vgs), (0.2, 1.65, 3.3), (0.0, 1.0))
        shape = (len(FAMILY.lengths), 2, 3, len(grid.gate))
        arrays = {f"{FAMILY.device}/{quantity}": np.ones(shape) for quantity in tables.QUANTITIES}
        for index, curve in enumerate(curves):
            assert np.allclose(curve.vgs, curves[0].vgs)
            arrays[f"{FAMILY.device}/id"][index] = curve.current
            arrays[f"{FAMILY.device}/gm"][index] = curve.current * curve.gm_over_id
        stored = tables.table_arrays(corner, [FAMILY], grid, arrays, {FAMILY.device: (0.5, 20.2)})
        np.savez_compressed(Path(folder) / f"{name}.npz", **stored)


def result(corner, errors, length=1.0):
    fit = Fit("nfet_g5v0d10v5", corner, length, 6.0, 27.0, 0.7, 50e-9, 0.8)
    points = [Point(0.5 + 0.01 * index, 1e-6, 1.0, 10.0, 10.0 * (1 + error / 100))
              for index, error in enumerate(errors)]
    return Result(fit, 1.65, points, False)


# model functions

def test_g_factor_and_gamma():
    assert ekv.g_factor(0.0) == pytest.approx(1.0)
    assert ekv.g_factor(2.0) == pytest.approx(0.5)
    assert ekv.gamma(0.0) == pytest.approx(0.5)
    assert ekv.gamma(1.0) == pytest.approx((0.5 + 2 / 3) / 2)
    assert ekv.gamma(1e6) == pytest.approx(2 / 3, rel=1e-5)


def test_gate_voltage_inverts():
    ic = np.logspace(-4, 3, 50)
    assert np.allclose(ekv.inversion_from_gate(ekv.gate_term(ic)), ic, rtol=1e-9)
    fit = Fit("nfet_g5v0d10v5", "tt", 1.0, 6.0, 27.0, 0.7, 50e-9, 0.8)
    assert fit.current(fit.gate_voltage(3e-7, 6.0), 6.0) == pytest.approx(3e-7, rel=1e-9)
    assert fit.inversion(3e-7, 6.0) == pytest.approx(1.0)
    assert fit.gate_voltage(fit.specific(6.0) * 0.75, 6.0) == pytest.approx(0.8)


# fit

@pytest.mark.parametrize(
    "kappa, specific, vt0, temp",
    [(0.70, 50e-9, 0.80, 27.0), (0.52, 700e-9, 0.87, 125.0), (0.62, 1e-6, 0.60, -40.0)],
)
def test_synthetic_fit_recovers_parameters(kappa, specific, vt0, temp):
    curve = synthetic(kappa, specific, vt0, temp, 6.0, 2.0)
    found = ekv.fit_curve(curve, temp, 6.0, 2.0)
    assert found[0] == pytest.approx(kappa, rel=0.01)
    assert found[1] == pytest.approx(specific, rel=0.01)
    assert found[2] == pytest.approx(vt0, rel=0.01)


def test_too_few_points_fail():
    curve = synthetic(0.7, 50e-9, 0.8, 27.0, 6.0, 1.0, np.logspace(-1, 1, 5))
    with pytest.raises(FitError, match="5 usable points, a fit needs at least 8"):
        ekv.fit_curve(curve, 27.0, 6.0, 1.0, "case")


def test_too_narrow_current_span_fails():
    curve = synthetic(0.7, 50e-9, 0.8, 27.0, 6.0, 1.0, np.logspace(-1, 1, 40))
    with pytest.raises(FitError, match="spans 2.0 decades of current, fewer than the 3 of IC 0.01 to 10 *$"):
        ekv.fit_curve(curve, 27.0, 6.0, 1.0, "case")


def test_sparse_points_fail():
    curve = synthetic(0.7, 50e-9, 0.8, 27.0, 6.0, 1.0, np.logspace(-4, 4, 12))
    with pytest.raises(FitError, match="fewer than 8 table points lie in IC 0.01 to 10 at any"):
        ekv.fit_curve(curve, 27.0, 6.0, 1.0, "case")


def test_negative_points_are_left_out():
    curve = synthetic(0.7, 50e-9, 0.8, 27.0, 6.0, 1.0)
    curve.current[:5] = -1e-15
    assert ekv.fit_curve(curve, 27.0, 6.0, 1.0)[0] == pytest.approx(0.7, rel=0.01)


# misses and worst picks

def test_miss_threshold():
    found = result("tt", [10.01, 9.99, -10.01, -9.99])
    assert [round(point.error_pct, 2) for point in found.misses] == [10.01, -10.01]


def test_worst_point_either_order():
    assert ekv.worst_point(result("tt", [5.0, -12.0]).points).error_pct == pytest.approx(-12.0)
    assert ekv.worst_point(result("tt", [-12.0, 5.0]).points).error_pct == pytest.approx(-12.0)


def test_no_point_to_judge_fails():
    with pytest.raises(FitError, match="no table point in the IC range"):
        ekv.worst_point([])


def report_of(fitted):
    return ekv.report(corners.load(TWO), fitted, "build/tables")


def test_report_lists_misses_past_the_limit_only():
    fitted = {"tt": {"nfet_g5v0d10v5": [result("tt", [10.01, 9.99])]},
              "ss_hot": {"nfet_g5v0d10v5": [result("ss_hot", [1.0])]}}
    text = report_of(fitted)
    misses = text.split("\nmisses\n")[1].split("\n\n")[0].splitlines()
    assert len(misses) == 3
    assert misses[1].split()[-1] == "10.01"
    assert misses[2] == "1 misses"


@pytest.mark.parametrize("errors", [(3.0, -7.0), (-7.0, 3.0)])
def test_report_worst_corner_either_order(errors):
    fitted = {"tt": {"nfet_g5v0d10v5": [result("tt", [errors[0]])]},
              "ss_hot": {"nfet_g5v0d10v5": [result("ss_hot", [errors[1]])]}}
    line = report_of(fitted).split("worst over corners\n")[1].splitlines()[1].split()
    expected = "tt" if abs(errors[0]) > abs(errors[1]) else "ss_hot"
    assert line[2:4] == ["-7.00", expected]


# whole step

def test_build_writes_models_and_report(tmp_path):
    write_tables(tmp_path / "tables", ["tt", "ss_hot"])
    fitted, drawn = ekv.build(TWO, tmp_path / "tables", tmp_path / "models")
    assert drawn is None
    document = json.loads((tmp_path / "models" / "ss_hot.json").read_text())
    entry = document["devices"]["nfet_g5v0d10v5"]["lengths"][1]
    assert document["devices"]["nfet_g5v0d10v5"]["vds"] == 1.65
    assert entry["length"] == 4.0
    assert entry["kappa"] == pytest.approx(0.62, rel=0.01)
    assert entry["specific_current"] == pytest.approx(120e-9, rel=0.01)
    assert entry["vt0"] == pytest.approx(0.95, rel=0.01)
    assert abs(entry["worst_error_pct"]) < 0.1
    assert "\n0 misses\n" in (tmp_path / "models" / "fit_report.txt").read_text()


def test_build_missing_corner_fails(tmp_path):
    write_tables(tmp_path / "tables", ["tt"])
    with pytest.raises(TableError, match="no table for corner ss_hot"):
        ekv.build(TWO, tmp_path / "tables", tmp_path / "models")


def test_table_without_fit_drain_fails(tmp_path):
    write_tables(tmp_path, ["tt"])
    table = tables.load(tmp_path, ["tt"])["tt"]
    table["nfet_g5v0d10v5/vds"] = np.array([0.2, 1.5, 3.3])
    with pytest.raises(FitError, match="no point at vsb 0 and vds 1.65 V"):
        ekv.fit_table(table, corners.load(TWO)[0])


# stored fits

def test_load_and_interpolate(tmp_path):
    write_tables(tmp_path / "tables", ["tt", "ss_hot"])
    ekv.build(TWO, tmp_path / "tables", tmp_path / "models")
    fits = ekv.load(tmp_path / "models", ["tt", "ss_hot"])
    exact = ekv.fit_at(fits, "nfet_g5v0d10v5", 4.0, "tt")
    assert not exact.interpolated
    assert exact.kappa == pytest.approx(0.70, rel=0.01)
    between = ekv.fit_at(fits, "nfet_g5v0d10v5", 2.0, "tt")
    assert between.interpolated
    assert between.specific_current == pytest.approx(50e-9, rel=0.01)
    current = 2e-7
    ic = current / (exact.specific_current * 6.0 / 4.0)
    assert ekv.inversion(fits, "nfet_g5v0d10v5", 4.0, "tt", current, 6.0) == pytest.approx(ic)
    expected = exact.kappa / exact.ut * 2 / (1 + math.sqrt(1 + 4 * ic))
    assert ekv.gm_over_id(fits, "nfet_g5v0d10v5", 4.0, "tt", current, 6.0) == pytest.approx(expected)
    with pytest.raises(FitError, match="outside the fitted 1 to 4 um"):
        ekv.fit_at(fits, "nfet_g5v0d10v5", 8.0, "tt")
    with pytest.raises(FitError, match="no fit of pfet_01v8 at tt"):
        ekv.fit_at(fits, "pfet_01v8", 1.0, "tt")


def test_missing_or_garbled_fit_fails(tmp_path):
    with pytest.raises(FitError, match="no fit for corner tt"):
        ekv.load(tmp_path, ["tt"])
    (tmp_path / "tt.json").write_text("not a zip archive\n")
    with pytest.raises(FitError, match="garbled fit"):
        ekv.load(tmp_path, ["tt"])
