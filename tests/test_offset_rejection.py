import json
import math
from pathlib import Path

import numpy as np
import pytest

from vitrik import benches, spec, waveform

from bench_records import script, write

ROOT = Path(__file__).resolve().parents[1]


OFFSET = script("offset")
REJECTION = script("rejection")

CLOCK = 25e-6
CHOPPER = 2 * CLOCK
GAIN_DB = 34.0
GAIN = 10 ** (GAIN_DB / 20)
OFFSET_STOP = benches.offset_window(CHOPPER)[1]
REJECTION_STOP = benches.rejection_windows(CHOPPER)["common"][1]
STEPS = benches.rejection_steps(CHOPPER)
NODES = ("xdut.amplified_p", "xdut.amplified_n", "xdut.xpreamp_xp", "xdut.xpreamp_xn", "xdut.xpreamp_cm")


def ramps(time, start, changes, rise):
    # start plus each (time, change) reached linearly over the rise
    value = np.full(time.size, float(start))
    for when, change in changes:
        value += change * np.clip((time - when) / rise, 0.0, 1.0)
    return value


def record(path, stop=OFFSET_STOP, duty=0.3, period=CLOCK, offset=12.5e-6, ripple=300e-6, changes=(), steps=None,
           nodes=None):
    """A chopped record: the input-referred offset and the changes in it (time, volts) times the gain, and a
    square ripple of the given amplitude that turns at every rising clk edge."""
    edges = benches.edges(period, duty, stop)
    rising = edges[0::2]
    steps = steps or {}
    corners = [time + shift for time in edges for shift in (0, 1e-9)]
    corners += [time + shift for time, _ in changes for shift in (0, 100e-9)]
    corners += [STEPS[name] + shift for name in steps for shift in (0, benches.REJECTION_RISE)]
    time = np.union1d(np.linspace(0, stop, int(round(stop / 100e-9)) + 1), [corner for corner in corners if corner < stop])

    clock = ramps(time, 0.0, [(edge, 1.8 if index % 2 == 0 else -1.8) for index, edge in enumerate(edges)], 1e-9)
    square = ramps(time, 1.0, [(edge, -2.0 if index % 2 == 0 else 2.0) for index, edge in enumerate(rising)], 1e-9)
    difference = GAIN * (ramps(time, offset, changes, 100e-9) + ripple * square)
    vdd = ramps(time, 3.3, [(STEPS["supply"], steps["supply"])] if "supply" in steps else [], benches.REJECTION_RISE)
    common = ramps(time, 1.65, [(STEPS["common"], steps["common"])] if "common" in steps else [],
                   benches.REJECTION_RISE)
    columns = {"clk": clock, "common": common, "output_p": 1.65 + difference / 2, "output_n": 1.65 - difference / 2,
               "xdut.amplified_p": 1.65 + square * 0.02, "xdut.amplified_n": 1.65 - square * 0.02,
               "xdut.xpreamp_xp": np.full(time.size, 2.56), "xdut.xpreamp_xn": np.full(time.size, 2.56),
               "xdut.xpreamp_cm": np.full(time.size, 1.65), "vdd": vdd}
    for name, (start, value) in (nodes or {}).items():
        columns[name] = np.where(time >= start, value, columns[name])

    return write(path, time, columns)


def rejection_record(path, **options):
    options.setdefault("steps", {"supply": 10e-3, "common": 10e-3})
    return record(path, stop=REJECTION_STOP, duty=0.5, **options)


def sized(path, corners=None):
    corners = {"tt": GAIN_DB} if corners is None else corners
    path.write_text(json.dumps({"preamp": {"prediction": {corner: {"chopped_gain_db": gain}
                                                          for corner, gain in corners.items()}}}))
    return path


def judged(outcome, passes, message, figure):
    code, figures, _, error = outcome
    if passes:
        assert code == 0, error
    else:
        assert code == 1
        assert message in error
        assert figure not in figures


def run(module, capsys, path, *extra, prediction=None):
    prediction = prediction or sized(path.parent / "sized.json")
    code = module.main([str(path), "--corner", "tt", "--sized", str(prediction), *extra])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, captured.out, captured.err


# decks

START = {"output_p": 1.655, "output_n": 1.654, "input_p": 1.65, "input_n": 1.65, "xdut.xclkgen_select1": 0.0,
         "xdut.xclkgen_select2": 1.8}

def test_decks():
    decks = benches.render(spec.load(ROOT / "specs" / "sensor_3v3.yaml"), START)
    offset, rejection = decks["offset"], decks["rejection"]
    assert offset.splitlines()[0].startswith("* offset: ")
    assert "vclk clk 0 pulse(0 {vddl} 6.25e-06 1n 1n 7.499" in offset
    assert benches.ahead_source(CLOCK, 0.3, OFFSET_STOP) in offset
    assert "vdd vdd 0 {vdd}\n" in offset and "vcommon common 0 1.65\n" in offset
    assert f".tran 1e-06 {OFFSET_STOP}\n" in offset

    assert "vclk clk 0 pulse(0 {vddl} 6.25e-06 1n 1n 1.2499e-05 2.5e-05)" in rejection
    assert benches.ahead_source(CLOCK, 0.5, REJECTION_STOP) in rejection
    assert "vdd vdd 0 pwl(0 {vdd} 0.0003 {vdd} 0.0003001 {vdd+0.01})" in rejection
    assert "vcommon common 0 pwl(0 1.65 0.00045 1.65 0.0004501 1.66)" in rejection
    assert ".option trtol=5 nodedamping\n" in offset
    assert ".option trtol=3 nodedamping reltol=0.0003\n" in rejection
    for deck in (offset, rejection):
        assert "xdut vdd vddl 0 input_p input_n output_p output_n clk ibias chopamp" in deck
        assert benches.starting_nodeset(START) + "\n" in deck
        assert "v(xdut.xpreamp.cm) v(vdd)" in deck


def test_windows_are_whole_chopper_periods():
    assert benches.offset_window(CHOPPER) == pytest.approx((250e-6, 350e-6))
    windows = benches.rejection_windows(CHOPPER)
    assert [windows[name] for name in ("before", "supply", "common")] == [
        pytest.approx((200e-6, 300e-6)), pytest.approx((350e-6, 450e-6)), pytest.approx((500e-6, 600e-6))]
    assert STEPS == pytest.approx({"supply": 300e-6, "common": 450e-6})


# offset

@pytest.mark.parametrize("offset", [12.5e-6, -7.5e-6])
def test_offset_figures(tmp_path, capsys, offset):
    code, figures, _, error = run(OFFSET, capsys, record(tmp_path / "offset.txt", offset=offset))
    assert code == 0, error
    assert figures["gain_used_db"] == pytest.approx(GAIN_DB)
    assert figures["vos_uv"] == pytest.approx(offset * 1e6, abs=1e-3)
    # a square of amplitude a holds 4a/pi at its fundamental
    assert figures["ripple_uv"] == pytest.approx(4 * 300 / math.pi, rel=1e-4)
    assert figures["vos_drift_uv"] == pytest.approx(0.0, abs=1e-3)


def test_offset_divides_by_the_predicted_gain(tmp_path, capsys):
    prediction = sized(tmp_path / "sized.json", {"tt": GAIN_DB + 6.0})
    code, figures, _, error = run(OFFSET, capsys, record(tmp_path / "offset.txt"), prediction=prediction)
    assert code == 0, error
    assert figures["vos_uv"] == pytest.approx(12.5 * 10 ** (-6 / 20), abs=1e-3)
    assert figures["ripple_uv"] == pytest.approx(4 * 300 / math.pi * 10 ** (-6 / 20), rel=1e-4)


def test_offset_reads_the_last_two_periods(tmp_path, capsys):
    # 100 uV until 240 us, then 12.5 uV, and 2.5 uV more from 300 us: the read takes 12.5 and 15 uV half each
    changes = [(240e-6, -87.5e-6), (300e-6, 2.5e-6)]
    path = record(tmp_path / "offset.txt", offset=100e-6, changes=changes)
    code, figures, _, error = run(OFFSET, capsys, path)
    assert code == 0, error
    assert figures["vos_uv"] == pytest.approx(13.75, abs=2e-3)
    assert figures["vos_drift_uv"] == pytest.approx(2.5, abs=5e-3)


def test_whole_periods_only():
    time = np.linspace(0, 200e-6, 2001)
    value = np.where(np.floor(time / 25e-6) % 2 == 0, 1.0, -1.0)
    reading = waveform.whole_periods(time, value, 50e-6, 150e-6, CHOPPER)
    assert reading.mean == pytest.approx(0.0, abs=1e-12)
    assert reading.means == pytest.approx([0.0, 0.0], abs=1e-12)
    for stop in (125e-6, 150.1e-6, 50e-6):
        with pytest.raises(waveform.WaveformError, match="not a whole number"):
            waveform.whole_periods(time, value, 50e-6, stop, CHOPPER)


@pytest.mark.parametrize("period, message", [(CLOCK * 1.02, "clk period"), (CLOCK * 1.00002, None)])
def test_offset_clock_of_the_record(tmp_path, capsys, period, message):
    judged(run(OFFSET, capsys, record(tmp_path / "offset.txt", period=period)), message is None, message, "vos_uv")


def test_offset_clock_stopped(tmp_path, capsys):
    # clk held low from 260 us
    path = record(tmp_path / "offset.txt", nodes={"clk": (260e-6, 0.0)})
    code, figures, _, error = run(OFFSET, capsys, path)
    assert code == 1
    assert "clk" in error


def test_offset_record_too_short(tmp_path, capsys):
    code, figures, _, error = run(OFFSET, capsys, record(tmp_path / "offset.txt", stop=340e-6))
    assert code == 1
    assert "outside the record" in error
    assert "vos_uv" not in figures


@pytest.mark.parametrize("node", NODES)
@pytest.mark.parametrize("value, passes", [(3.59, True), (3.61, False), (-0.29, True), (-0.31, False)])
def test_offset_rail_bound(tmp_path, capsys, node, value, passes):
    outcome = run(OFFSET, capsys, record(tmp_path / "offset.txt", nodes={node: (120e-6, value)}))
    judged(outcome, passes, f"{node.replace('xpreamp_', 'xpreamp.')} reads {value:g} V at 120.1000 us", "vos_uv")


# the outputs leave the rails through the offset, one above and the other below by the same amount
@pytest.mark.parametrize("value, passes", [(3.59, True), (3.61, False), (-0.29, True), (-0.31, False)])
def test_offset_output_rail_bound(tmp_path, capsys, value, passes):
    path = record(tmp_path / "offset.txt", offset=(value - 1.65) * 2 / GAIN, ripple=0.0)
    judged(run(OFFSET, capsys, path), passes, f"output_p reads {value:g} V", "vos_uv")


@pytest.mark.parametrize("prediction", ["other corner", "no file", "not a number", "number as text", "true", "nan"])
def test_offset_missing_prediction(tmp_path, capsys, prediction):
    path = tmp_path / "sized.json"
    written = {"not a number": "high", "number as text": "34.0", "true": True, "nan": float("nan")}
    if prediction == "other corner":
        sized(path, {"ss_hot": GAIN_DB})
    elif prediction in written:
        sized(path, {"tt": written[prediction]})
    code, figures, _, error = run(OFFSET, capsys, record(tmp_path / "offset.txt"), prediction=path)
    assert code == 1
    assert "sized.json" in error
    assert "vos_uv" not in figures


# rejection

def test_rejection_figures(tmp_path, capsys):
    # +1 uV at the input 10 mV of vdd, -0.1 uV for 10 mV of common mode: 80 dB and 100 dB
    changes = [(STEPS["supply"], 1e-6), (STEPS["common"], -0.1e-6)]
    code, figures, out, error = run(REJECTION, capsys, rejection_record(tmp_path / "rejection.txt", changes=changes))
    assert code == 0, error
    # a record without wander takes the least resolution of 2 nV
    assert figures["resolution_uv"] == pytest.approx(0.002, abs=1e-9)
    assert figures["psrr_change_uv"] == pytest.approx(1.0, abs=1e-5)
    assert figures["cmrr_change_uv"] == pytest.approx(-0.1, abs=1e-5)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(10e-3 / 1.002e-6), abs=1e-3)
    assert figures["cmrr_db"] == pytest.approx(20 * math.log10(10e-3 / 0.102e-6), abs=1e-3)
    assert "bound only" not in out


def test_rejection_ignores_the_ripple_and_the_offset(tmp_path, capsys):
    changes = [(STEPS["supply"], 1e-6), (STEPS["common"], -0.1e-6)]
    path = rejection_record(tmp_path / "rejection.txt", changes=changes, offset=-3e-3, ripple=3e-3)
    code, figures, _, error = run(REJECTION, capsys, path)
    assert code == 0, error
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(10e-3 / 1.002e-6), abs=1e-3)
    assert figures["cmrr_db"] == pytest.approx(20 * math.log10(10e-3 / 0.102e-6), abs=2e-3)


# the larger wander sets the resolution whichever stretch holds it; a jump in a read also moves its mean by half
@pytest.mark.parametrize("early, late", [(5e-9, 3e-9), (3e-9, 5e-9)])
def test_rejection_resolution_from_the_larger_wander(tmp_path, capsys, early, late):
    changes = [(STEPS["supply"], 1e-6), (STEPS["common"], -0.1e-6), (100e-6, early), (150e-6, -early),
               (550e-6, late)]
    code, figures, out, error = run(REJECTION, capsys, rejection_record(tmp_path / "rejection.txt", changes=changes))
    assert code == 0, error
    # each 100 ns ramp takes a thousandth of a period from the jump
    assert figures["resolution_uv"] == pytest.approx(0.010, abs=3e-5)
    assert ("in the before read" in out) == (early > late)
    assert figures["cmrr_change_uv"] == pytest.approx(-0.1 + late / 2 * 1e6, abs=3e-5)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(10e-3 / (1e-6 + 10e-9)), abs=1e-3)
    assert figures["cmrr_db"] == pytest.approx(20 * math.log10(10e-3 / (0.1e-6 - late / 2 + 10e-9)), abs=3e-3)


def test_rejection_unresolved_change_gives_a_bound(tmp_path, capsys):
    # the output does not move across the vdd step, and a still stretch wanders by 20 nV
    changes = [(STEPS["common"], -0.1e-6), (150e-6, 20e-9)]
    code, figures, out, error = run(REJECTION, capsys, rejection_record(tmp_path / "rejection.txt", changes=changes))
    assert code == 0, error
    assert "the psrr change lies within the resolution, so psrr_db is a bound only" in out
    assert figures["psrr_change_uv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["resolution_uv"] == pytest.approx(0.040, abs=1e-4)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(10e-3 / 40e-9), abs=0.01)
    assert math.isfinite(figures["cmrr_db"])


def test_rejection_still_record_gives_the_least_resolution(tmp_path, capsys):
    # no change and no wander: the figure is the bound of the least resolution, never an infinite number
    changes = [(STEPS["common"], -0.1e-6)]
    code, figures, out, error = run(REJECTION, capsys, rejection_record(tmp_path / "rejection.txt", changes=changes))
    assert code == 0, error
    assert "psrr_db is a bound only" in out
    assert figures["resolution_uv"] == pytest.approx(0.002, abs=1e-9)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(10e-3 / 2e-9), abs=0.01)


# twice a wander of 0.95 nV stays at the least resolution, twice 1.05 nV lies above it
@pytest.mark.parametrize("wander, resolution", [(0.95e-9, 2e-9), (1.05e-9, 2.1e-9)])
def test_rejection_least_resolution(tmp_path, capsys, wander, resolution):
    changes = [(STEPS["supply"], 1e-6), (STEPS["common"], -0.1e-6), (150e-6, wander)]
    code, figures, _, error = run(REJECTION, capsys, rejection_record(tmp_path / "rejection.txt", changes=changes))
    assert code == 0, error
    assert figures["resolution_uv"] == pytest.approx(resolution * 1e6, abs=2e-6)


@pytest.mark.parametrize("steps, message", [
    ({"supply": 10.11e-3, "common": 10e-3}, "vdd steps by 10.11 mV"),
    ({"supply": 9.89e-3, "common": 10e-3}, "vdd steps by 9.89 mV"),
    ({"supply": 10.09e-3, "common": 9.91e-3}, None),
    ({"supply": 10e-3, "common": 10.11e-3}, "common steps by 10.11 mV"),
    ({"supply": 10e-3}, "where 10 mV is due"),
    ({"supply": -10e-3, "common": 10e-3}, "vdd steps by -10 mV"),
])
def test_rejection_recorded_steps(tmp_path, capsys, steps, message):
    changes = [(STEPS["supply"], 1e-6), (STEPS["common"], -0.1e-6)]
    path = rejection_record(tmp_path / "rejection.txt", changes=changes, steps=steps)
    judged(run(REJECTION, capsys, path), message is None, message, "psrr_db")


def test_rejection_common_mode_moving_with_the_supply(tmp_path, capsys):
    path = rejection_record(tmp_path / "rejection.txt", changes=[(STEPS["supply"], 1e-6)],
                            nodes={"common": (STEPS["supply"] + 1e-6, 1.6502)})
    code, _, _, error = run(REJECTION, capsys, path)
    assert code == 1
    assert "common moves by 0.2 mV across the vdd step" in error


def test_rejection_record_too_short(tmp_path, capsys):
    changes = [(STEPS["supply"], 1e-6), (STEPS["common"], -0.1e-6)]
    path = record(tmp_path / "rejection.txt", stop=580e-6, duty=0.5, changes=changes,
                  steps={"supply": 10e-3, "common": 10e-3})
    code, figures, _, error = run(REJECTION, capsys, path)
    assert code == 1
    assert "outside the record" in error
    assert "cmrr_db" not in figures


GARBLED = [("column", "xdut.xpreamp_cm", "v(xdut.xpreamp_cmfb)", "xdut.xpreamp_cm is missing"),
           ("column", "clk", "v(clock)", "clk is missing"),
           ("value", "output_p", "overflow", "not a number"),
           ("value", "vdd", "nan", "not finite"),
           ("truncated", "vdd", "", "values where")]


# the offset bench reads no common-mode column
@pytest.mark.parametrize("bench, damage, column, text, message", [("offset", *case) for case in GARBLED] + [
    ("rejection", *case) for case in GARBLED + [("column", "common", "v(commonmode)", "common is missing"),
                                                ("value", "common", "nan", "not finite")]])
def test_garbled(tmp_path, capsys, bench, damage, column, text, message):
    module, figure = {"offset": (OFFSET, "vos_uv"), "rejection": (REJECTION, "psrr_db")}[bench]
    path = record(tmp_path / f"{bench}.txt") if bench == "offset" else rejection_record(
        tmp_path / f"{bench}.txt", changes=[(STEPS["supply"], 1e-6)])
    lines = path.read_text().splitlines()
    names = [name.lower() for name in lines[0].split()]
    if damage == "column":
        lines[0] = lines[0].replace(f"v({column})", text)
    elif damage == "value":
        fields = lines[2000].split()
        fields[names.index(f"v({column})")] = text
        lines[2000] = " ".join(fields)
    else:
        lines[-1] = lines[-1].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    judged(run(module, capsys, path), False, message, figure)


# after the vdd step the upper rail is 3.31 V
@pytest.mark.parametrize("value, passes", [(3.605, True), (3.615, False), (-0.295, True), (-0.305, False)])
def test_rejection_rail_bound(tmp_path, capsys, value, passes):
    changes = [(STEPS["supply"], 1e-6), (STEPS["common"], -0.1e-6)]
    path = rejection_record(tmp_path / "rejection.txt", changes=changes, nodes={"xdut.xpreamp_cm": (520e-6, value)})
    judged(run(REJECTION, capsys, path), passes, f"xdut.xpreamp.cm reads {value:g} V at 520.0000 us", "psrr_db")


def test_rejection_missing_prediction(tmp_path, capsys):
    path = rejection_record(tmp_path / "rejection.txt", changes=[(STEPS["supply"], 1e-6)])
    code, figures, _, error = run(REJECTION, capsys, path, prediction=sized(tmp_path / "sized.json", {"ff_hot": 34}))
    assert code == 1
    assert "no preamp prediction of chopped_gain_db at corner tt" in error
    assert "psrr_db" not in figures
