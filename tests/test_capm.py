import klayout.db as db
import pytest

from vitrik.layout import capm

# a MIM plate of 20 um at the origin, in nm
PLATE = db.Box(0, 0, 20000, 20000)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sample")
    top.shapes(layout.layer(*capm.CAPM)).insert(PLATE)
    for layer, box in shapes:
        top.shapes(layout.layer(*capm.BELOW[layer])).insert(box)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("layer", sorted(capm.BELOW))
def test_straddle_fails(tmp_path, capsys, layer):
    # a device whose shape runs from under the plate to 1 um past its right edge
    path = write(tmp_path / "straddle.gds", [(layer, db.Box(18000, 5000, 21000, 8000))])
    name, count, found = capm.straddles(path)
    assert (name, count) == ("sample", 1)
    assert [one for one, _ in found] == [layer]
    assert capm.main([str(path)]) == 1
    assert f"{layer} crosses a MIM edge" in capsys.readouterr().err


@pytest.mark.parametrize("gap", [5, 1000])
def test_just_clear_passes(tmp_path, gap):
    # diffusion and metal 1 of a device beside the plate, the nearest 5 nm from its edge
    shapes = [("diff", db.Box(20000 + gap, 5000, 23000, 8000)), ("met1", db.Box(20000 + gap, 5000, 22000, 6000))]
    path = write(tmp_path / "clear.gds", shapes)
    assert capm.straddles(path)[2] == []
    assert capm.main([str(path)]) == 0


def test_device_wholly_under_the_plate_passes(tmp_path):
    shapes = [(layer, db.Box(2000, 2000, 18000, 18000)) for layer in capm.BELOW]
    assert capm.straddles(write(tmp_path / "under.gds", shapes))[2] == []


def test_touching_edge_fails(tmp_path):
    # a shape that only abuts the plate's edge from outside is not clear of it
    path = write(tmp_path / "touch.gds", [("poly", db.Box(20000, 5000, 21000, 6000))])
    assert [one for one, _ in capm.straddles(path)[2]] == ["poly"]


def test_well_around_the_plate_fails(tmp_path):
    # the plate's edge lies over the well, which the rule allows only where the edge crosses nothing
    path = write(tmp_path / "well.gds", [("nwell", db.Box(-1000, -1000, 21000, 21000))])
    assert [one for one, _ in capm.straddles(path)[2]] == ["nwell"]


def test_one_straddle_among_clean_files(tmp_path, capsys):
    clean = write(tmp_path / "clean.gds", [("diff", db.Box(21000, 0, 22000, 1000))])
    bad = write(tmp_path / "bad.gds", [("li1", db.Box(-500, 100, 500, 900))])
    for order in ([clean, bad], [bad, clean]):
        assert capm.main([str(path) for path in order]) == 1
    assert "li1 crosses" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert capm.main([str(tmp_path / "none.gds")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07not a stream")
    assert capm.main([str(path)]) == 1
    assert "cannot be read" in capsys.readouterr().err
