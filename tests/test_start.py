import json
import math
from pathlib import Path

import pytest

from vitrik import benches, ngspice, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "sensor_3v3.yaml"
START = {"output_p": 1.655, "output_n": 1.654, "input_p": 1.65, "input_n": 1.65, "xdut.xclkgen_select1": 0.0,
         "xdut.xclkgen_select2": 1.8, "xdut.xpreamp_cm": 1.655}
SOUND = {"output_p": 1.655, "output_n": 1.654, "input_p": 1.65, "input_n": 1.65, "xdut.amplified_p": 1.655,
         "xdut.amplified_n": 1.654, "xdut.xpreamp_xp": 0.95, "xdut.xpreamp_xn": 0.95, "xdut.xpreamp_cm": 1.655,
         "vdd": 3.3}


def raw(path, voltages):
    names = [f"v({name})" for name in voltages]
    lines = ["Title: start", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = list(voltages.values())
    lines += ["Values:", f" 0\t{values[0]:.9e}"] + [f"\t{value:.9e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_flat_names():
    assert benches.flat("xdut.xpreamp.cm") == "xdut.xpreamp_cm"
    assert benches.flat("xdut.amplified_p") == "xdut.amplified_p"
    assert benches.flat("output_p") == "output_p"
    assert [benches.flat(node) for node in benches.BOUNDED][4:] == ["xdut.xpreamp_xp", "xdut.xpreamp_xn",
                                                                    "xdut.xpreamp_cm"]


def test_schematic_nets_drop_pieces_and_device_nodes():
    voltages = {"output_p": 1.6, "output_n": 1.6, "input_p": 1.65, "input_n": 1.65, "vdd": 3.3, "clk": 0.0,
                "xdut.select1": 0.0, "xdut.select1_t0": 0.0, "xdut.select1_n3": 0.0, "xdut.a_12_34_t0": 0.4,
                "xdut.a_12_34_t1": 0.4, "xdut.x110.x0.t1": 1.6, "xdut.rlp_1": 1.65}
    assert benches.schematic_nets(voltages) == {
        "output_p": 1.6, "output_n": 1.6, "input_p": 1.65, "input_n": 1.65, "xdut.select1": 0.0,
        "xdut.a_12_34_t0": 0.4, "xdut.a_12_34_t1": 0.4, "xdut.rlp_1": 1.65}


def test_nodeset_opens_with_a_bench_node():
    text = benches.starting_nodeset(START)
    assert text.startswith(".nodeset v(output_p)=1.655 v(output_n)=1.654 v(input_p)=1.65 v(input_n)=1.65")
    assert "v(xdut.xclkgen_select2)=1.8" in text and "v(xdut.xpreamp_cm)=1.655" in text
    assert all(len(line) <= 100 and (index == 0 or line.startswith("+ "))
               for index, line in enumerate(text.splitlines()))
    renamed = benches.starting_nodeset(START, {"output_p": "outp", "output_n": "outn", "input_p": "inp",
                                               "input_n": "inn"})
    assert renamed.startswith(".nodeset v(outp)=1.655 v(outn)=1.654 v(inp)=1.65 v(inn)=1.65")


@pytest.mark.parametrize("damage, message", [
    (lambda start: {key: value for key, value in start.items() if key != "output_n"}, "has no output_n"),
    (lambda start: {key: value for key, value in start.items() if not key.startswith("xdut.")}, "no net of the block"),
    (lambda start: dict(start, vdd=3.3), "names vdd"),
    (lambda start: dict(start, **{"xdut.xpreamp_cm": math.nan}), "no finite voltage for xdut.xpreamp_cm"),
    (lambda start: dict(start, **{"xdut.xpreamp_cm": "1.65"}), "no finite voltage for xdut.xpreamp_cm"),
    (lambda start: dict(start, **{"xdut.xpreamp_cm": True}), "no finite voltage for xdut.xpreamp_cm"),
    (lambda start: [1.65], "no table"),
])
def test_garbled_start_fails(damage, message):
    with pytest.raises(benches.StartError, match=message):
        benches.starting_nodeset(damage(START))


def test_start_is_written_and_read_back(tmp_path):
    paths = benches.write(spec.load(SPEC), tmp_path, START)
    assert paths[0] == tmp_path / benches.START_FILE
    assert benches.read_start(paths[0]) == START
    for name in ("tone", "clock", "offset"):
        deck = (tmp_path / f"{name}.spice").read_text()
        assert benches.starting_nodeset(START) + "\n" in deck
        assert ".option trtol=5 nodedamping\n" in deck and "noopiter" not in deck


@pytest.mark.parametrize("text, message", [
    (None, "no start can be read"),
    ("{\"voltages\": {\"output_p\": 1.6", "no start can be read"),
    ("{\"corner\": \"tt\"}", "no table"),
    ("[1.65]", "no table"),
])
def test_missing_or_garbled_start_file_fails(tmp_path, text, message):
    path = tmp_path / "start.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(benches.StartError, match=message):
        benches.read_start(path)


def solved(tmp_path, monkeypatch, outcomes):
    """starting_point with each solve replaced by the next outcome: a table of voltages or an error text."""
    netlist = tmp_path / "chopamp.spice"
    netlist.write_text("* block\n")
    decks = []

    def simulate(run):
        decks.append(run.deck)
        outcome = outcomes[len(decks) - 1]
        if isinstance(outcome, str):
            raise ngspice.SimulationError(outcome)
        Path(run.folder).mkdir(parents=True, exist_ok=True)
        raw(Path(run.folder) / "start.raw", outcome)
        return Path(run.folder)

    monkeypatch.setattr(ngspice, "simulate", simulate)
    return decks, lambda: benches.starting_point(spec.load(SPEC), 13, netlist, tmp_path / "start")


def test_start_solved_once(tmp_path, monkeypatch):
    decks, start = solved(tmp_path, monkeypatch, [SOUND])
    assert start() == {node: value for node, value in SOUND.items() if node != "vdd"}
    assert len(decks) == 1 and ".option klu nodedamping\n" in decks[0]
    assert "vclk clk 0 0\n" in decks[0] and ".temp 27" in decks[0]
    assert "v(xdut.xpreamp_rlp_12)=1.65" in decks[0] and "rlp_13" not in decks[0]


def test_failed_start_is_solved_again_by_source_stepping(tmp_path, monkeypatch):
    decks, start = solved(tmp_path, monkeypatch, ["Error: 1.29e+181, 2 out of range for ^", SOUND])
    assert start()["xdut.xpreamp_cm"] == 1.655
    assert ".option klu nodedamping noopiter gminsteps=0\n" in decks[1]


@pytest.mark.parametrize("value, passes", [(3.59, True), (3.61, False), (-0.29, True), (-0.31, False)])
def test_start_held_to_the_rails(tmp_path, monkeypatch, value, passes):
    false = dict(SOUND, **{"xdut.xpreamp_cm": value})
    decks, start = solved(tmp_path, monkeypatch, [false, false])
    if passes:
        assert start()["xdut.xpreamp_cm"] == value
    else:
        with pytest.raises(benches.StartError, match="is false: xdut.xpreamp_cm"):
            start()
        assert len(decks) == 2


def test_start_without_netlist_fails(tmp_path):
    with pytest.raises(benches.StartError, match="make extract"):
        benches.starting_point(spec.load(SPEC), 13, tmp_path / "none.spice", tmp_path / "start")


def test_start_without_the_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    text = (ROOT / "signoff" / "chopamp.limits.toml").read_text()
    limits.write_text(text.replace('name = "tt"', 'name = "typical"', 1))
    with pytest.raises(benches.StartError, match="no corner tt"):
        benches.start_corner(limits)


def test_built_start_holds_the_divider_and_the_outputs():
    path = ROOT / "build" / "benches" / benches.START_FILE
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make all first")
    start = benches.read_start(path)
    assert json.loads(path.read_text())["corner"] == "tt"
    assert start["xdut.xclkgen_select1"] < 0.1 and start["xdut.xclkgen_select2"] > 1.7
    for node in ("output_p", "output_n", "xdut.xpreamp_cm"):
        assert abs(start[node] - 1.65) < 0.1
