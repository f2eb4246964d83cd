import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from vitrik import corners, ngspice, tables
from vitrik.tables import Family, Grid, TableError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tables"
LIMITS = ROOT / "signoff" / "chopamp.limits.toml"

TINY_FAMILY = Family("nfet_g5v0d10v5", "n", "thick", 6.0, (1.0,), "nhv_model")
TINY_GRID = Grid((0.0, 0.3, 0.6, 0.9, 1.2), (1.65,), (0.0, 0.5))


def typical():
    return corners.load(LIMITS)[0]


def tiny_grid(corner):
    return TINY_GRID


def raw_bytes(names, rows):
    header = [
        "Title: * device tables at tt",
        "Plotname: DC transfer characteristic",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    return ("\n".join(header) + "\nBinary:\n").encode() + data


def tiny_plots(grid=TINY_GRID, value=1e-6, skip=None):
    plots = []
    for body in grid.body:
        for drain in grid.drain:
            names = ["v(v-sweep)"] + [tables.vector(TINY_FAMILY, 1.0, quantity) for quantity in tables.QUANTITIES]
            names += ["v(body)", "v(drain)"]
            if skip:
                names.remove(skip)
            data = np.array([[gate] + [value] * (len(names) - 3) + [body, drain] for gate in grid.gate])
            plots.append({"name": "DC transfer characteristic", "names": names, "data": data})
    return plots


# deck

def test_deck_loads_models_once_and_sweeps_one_gate():
    text = tables.deck(typical())
    assert sum(1 for line in text.splitlines() if line.startswith(".lib ")) == 1
    assert sum(1 for line in text.splitlines() if line.strip().startswith("dc ")) == 1
    assert "dc vgate 0 3.3 0.02" in text
    assert "foreach vsb 0 0.25 0.5 1 1.65" in text
    assert "alter vdrain dc = $vds" in text
    assert "\npre_set num_threads=1\n" in text
    for family in tables.FAMILIES:
        for length in family.lengths:
            assert tables.vector(family, length, "gm") in text


def test_thin_oxide_scaled_to_low_supply():
    text = tables.deck(typical())
    assert "etgate tgate 0 gate 0 0.545454545" in text
    assert "vlow tsupply 0 1.8" in text


def test_gate_step_must_divide_supply():
    with pytest.raises(TableError, match="does not divide"):
        tables.gate_grid(3.3, 0.07)


def test_corner_without_low_supply_fails():
    corner = corners.Corner("tt", "tt", 3.3, 27.0)
    with pytest.raises(TableError, match="no vddl"):
        tables.deck(corner)


# raw files

def test_raw_read_back(tmp_path):
    path = tmp_path / "sweeps.raw"
    path.write_bytes(raw_bytes(["v(v-sweep)", "i(@m.x1.m1[id])"], [(0.0, 1e-9), (0.5, 2e-6)]) * 2)
    plots = tables.read_raw(path)
    assert len(plots) == 2
    assert plots[1]["names"] == ["v(v-sweep)", "@m.x1.m1[id]"]
    assert plots[1]["data"][1].tolist() == [0.5, 2e-6]


@pytest.mark.parametrize(
    "case, words",
    [
        ("missing_raw.txt", "raw file is missing"),
        ("empty_raw.txt", "no plots"),
        ("truncated_raw.txt", "truncated, 8 of 48 bytes"),
        ("no_binary_raw.txt", "no binary section"),
        ("garbled_variable_raw.txt", "unparsed variable line"),
        ("complex_raw.txt", "flags 'complex'"),
        ("short_variables_raw.txt", "2 variables listed, header says 3"),
    ],
)
def test_garbled_raw_fails(case, words):
    with pytest.raises(TableError, match=words):
        tables.read_raw(CASES / case)


def test_trailing_bytes_fail(tmp_path):
    path = tmp_path / "sweeps.raw"
    path.write_bytes(raw_bytes(["v(v-sweep)"], [(0.0,)]) + b"junk")
    with pytest.raises(TableError, match="plot 2 has no binary section"):
        tables.read_raw(path)


# logs

@pytest.mark.parametrize(
    "case, words",
    [
        ("two_loads_log.txt", "loaded 2 times, expected once"),
        ("one_sweep_log.txt", "1 sweeps in the log, expected 2"),
        ("error_log.txt", "unknown subckt"),
        ("missing_log.txt", "empty or missing ngspice log"),
    ],
)
def test_bad_log_fails(case, words):
    with pytest.raises((TableError, ngspice.SimulationError), match=words):
        tables.check_log(CASES / case, TINY_GRID)


def test_good_log_passes():
    assert tables.check_log(CASES / "two_sweeps_log.txt", TINY_GRID) == 1


# sweeps

def test_collect_places_every_sweep():
    plots = tiny_plots()
    plots[1]["data"][:, 1] = 2e-6
    arrays = tables.collect(plots, [TINY_FAMILY], TINY_GRID, "case")
    assert arrays["nfet_g5v0d10v5/id"].shape == (1, 2, 1, 5)
    assert arrays["nfet_g5v0d10v5/id"][0, 1, 0, 0] == 2e-6
    assert arrays["nfet_g5v0d10v5/id"][0, 0, 0, 0] == 1e-6


def test_missing_vector_fails():
    with pytest.raises(TableError, match=r"no vector @m\.xnfet_g5v0d10v5_1\.msky130_fd_pr__nfet_g5v0d10v5\[cgg\]"):
        tables.collect(tiny_plots(skip=tables.vector(TINY_FAMILY, 1.0, "cgg")), [TINY_FAMILY], TINY_GRID, "case")


def test_nan_fails():
    plots = tiny_plots()
    plots[0]["data"][2, 3] = np.nan
    with pytest.raises(TableError, match="sweep 1 .*is nan or infinite"):
        tables.collect(plots, [TINY_FAMILY], TINY_GRID, "case")


def test_sweeps_out_of_order_fail():
    plots = tiny_plots()
    plots.reverse()
    with pytest.raises(TableError, match="body voltage"):
        tables.collect(plots, [TINY_FAMILY], TINY_GRID, "case")


def test_missing_sweep_fails():
    with pytest.raises(TableError, match="1 plots, expected 2"):
        tables.collect(tiny_plots()[:1], [TINY_FAMILY], TINY_GRID, "case")


# kit bins

def test_kit_bins_of_thick_nmos():
    lowest, highest = tables.kit_lengths("nhv_model")
    assert lowest == pytest.approx(0.5)
    assert highest >= 8.0


def test_unknown_kit_model_fails():
    with pytest.raises(TableError, match="no bins of nokit_model"):
        tables.kit_lengths("nokit_model")


# stored tables

def write_tiny_tables(folder, names):
    for name in names:
        corner = corners.Corner(name, "tt", 3.3, 27.0, params={"vddl": 1.8})
        arrays = tables.collect(tiny_plots(), [TINY_FAMILY], TINY_GRID, "case")
        stored = tables.table_arrays(corner, [TINY_FAMILY], TINY_GRID, arrays, {TINY_FAMILY.device: (0.5, 20.2)})
        np.savez_compressed(Path(folder) / f"{name}.npz", **stored)


def test_table_set_round_trip(tmp_path):
    write_tiny_tables(tmp_path, ["tt", "ss_hot"])
    loaded = tables.load(tmp_path, ["tt", "ss_hot"])
    assert loaded["ss_hot"]["nfet_g5v0d10v5/gm"].shape == (1, 2, 1, 5)
    assert loaded["tt"]["nfet_g5v0d10v5/extrapolated"].tolist() == [False]


def test_table_set_missing_corner_fails(tmp_path):
    write_tiny_tables(tmp_path, ["tt"])
    with pytest.raises(TableError, match="no table for corner ss_hot"):
        tables.load(tmp_path, ["tt", "ss_hot"])


def test_garbled_table_fails(tmp_path):
    (tmp_path / "tt.npz").write_text("not a zip archive\n")
    with pytest.raises(TableError, match="garbled table"):
        tables.load(tmp_path, ["tt"])


def test_table_with_nan_fails(tmp_path):
    write_tiny_tables(tmp_path, ["tt"])
    with np.load(tmp_path / "tt.npz") as stored:
        table = dict(stored)
    table["nfet_g5v0d10v5/vth"][0, 0, 0, 0] = np.nan
    np.savez_compressed(tmp_path / "tt.npz", **table)
    with pytest.raises(TableError, match="vth holds nan"):
        tables.load(tmp_path, ["tt"])


def test_table_of_another_corner_fails(tmp_path):
    write_tiny_tables(tmp_path, ["tt"])
    shutil.copy(tmp_path / "tt.npz", tmp_path / "ss_hot.npz")
    with pytest.raises(TableError, match="not a device table of corner ss_hot"):
        tables.load(tmp_path, ["ss_hot"])


# ngspice runs, one device and few points

def test_tiny_deck_runs(tmp_path):
    paths = tables.build(CASES / "one_corner.limits.toml", tmp_path, [TINY_FAMILY], tiny_grid)
    assert [path.name for path in paths] == ["tt.npz"]
    table = tables.load(tmp_path, ["tt"])["tt"]
    current = table["nfet_g5v0d10v5/id"][0, 0, 0]
    assert np.all(np.diff(current) > 0)
    assert table["nfet_g5v0d10v5/vsb"].tolist() == [0.0, 0.5]
    assert tables.check_log(tmp_path / "runs" / "tt" / "run.log", TINY_GRID) == 1


def test_wrong_model_name_fails(tmp_path):
    wrong = Family("nfet_nokit", "n", "thick", 6.0, (1.0,), "nhv_model")
    with pytest.raises(TableError, match=r"ngspice exited 1.*unknown subckt: xnfet_nokit_1"):
        tables.build(CASES / "one_corner.limits.toml", tmp_path, [wrong], tiny_grid)
    assert not (tmp_path / "tt.npz").exists()
