import json
import math
from pathlib import Path

import numpy as np
import pytest

from vitrik import benches

from bench_records import script, write
from second_order import damping, hand_settle, response

ROOT = Path(__file__).resolve().parents[1]


TONE = script("tone")
STEP = script("step")


def run(module, capsys, *arguments):
    code = module.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value.split()[0])
    return code, figures, captured.err


# tone record: 34 dB at 1 mVpp and 33.8 dB at 4 mVpp, 3 degrees of lag, 0.3 % 2nd and 0.4 % 3rd at 4 mVpp

def tone_record(path, sign=1.0, lag=3.0, middle=None):
    small, large = benches.TONE_AMPLITUDES
    windows = benches.tone_windows()
    first, last = windows[small], windows[large]
    period = 1 / benches.TONE_FREQUENCY
    time = np.linspace(0, last + period, 8251)
    phase = 2 * math.pi * benches.TONE_FREQUENCY * (time - first)
    lagged = phase - math.radians(lag)
    on, added = time >= first, time > last

    compressed = large * 10 ** (-0.2 / 20)
    source = on * small / 2 * np.sin(phase) + added * (large - small) / 2 * np.sin(phase)
    output = on * small / 2 * np.sin(lagged) + added * (compressed - small) / 2 * np.sin(lagged)
    output += added * compressed / 2 * (0.003 * np.sin(2 * lagged) + 0.004 * np.sin(3 * lagged))
    output *= sign * 10 ** (34.0 / 20)
    # the preamplifier's own outputs carry the chopped output, and the midpoint of RL may be given
    chopped = np.where(np.floor(time / 25e-6) % 2 == 0, 1.0, -1.0) * output
    middle = np.full(time.size, 1.66) if middle is None else middle(time)
    return write(path, time, {"source_p": 1.65 + source / 2, "source_n": 1.65 - source / 2,
                              "output_p": 1.5 + output / 2, "output_n": 1.5 - output / 2,
                              "xdut.amplified_p": 1.5 + chopped / 2, "xdut.amplified_n": 1.5 - chopped / 2,
                              "xdut.xpreamp_xp": np.full(time.size, 2.56), "xdut.xpreamp_xn": np.full(time.size, 2.56),
                              "xdut.xpreamp_cm": middle, "vdd": np.full(time.size, 3.3)})


def sized(path, corners):
    document = {"preamp": {"prediction": {corner: {"chopped_gain_db": gain} for corner, gain in corners.items()}}}
    path.write_text(json.dumps(document))
    return path


@pytest.mark.parametrize("predicted", [33.4, 34.6])
def test_tone_figures(tmp_path, capsys, predicted):
    record = tone_record(tmp_path / "tone.txt")
    code, figures, error = run(TONE, capsys, record, "--corner", "tt", "--sized",
                               sized(tmp_path / "sized.json", {"tt": predicted, "ss_hot": 30.0}))
    assert code == 0, error
    # the gain is the part in phase with the source, 3 degrees of lag take 0.012 dB
    in_phase = 20 * math.log10(math.cos(math.radians(3.0)))
    assert figures["gain_db"] == pytest.approx(34.0 + in_phase, abs=0.005)
    assert figures["gain_large_db"] == pytest.approx(33.8 + in_phase, abs=0.005)
    assert figures["gain_pred_err_db"] == pytest.approx(abs(34.0 + in_phase - predicted), abs=0.005)
    assert figures["phase_deg"] == pytest.approx(-3.0, abs=0.05)
    assert figures["thd_pct"] == pytest.approx(0.5, rel=0.01)
    assert figures["thd_small_pct"] < 0.005


@pytest.mark.parametrize("sign, lag, gain", [(-1.0, 3.0, -60.0), (-1.0, -3.0, -60.0), (1.0, 60.0, 27.979),
                                             (1.0, -60.0, 27.979)])
def test_tone_phase(tmp_path, capsys, sign, lag, gain):
    # an inverted output has no in-phase part and prints the floor, so the gain row fails instead of the run
    record = tone_record(tmp_path / "tone.txt", sign, lag)
    prediction = sized(tmp_path / "sized.json", {"tt": 34.0})
    code, figures, error = run(TONE, capsys, record, "--corner", "tt", "--sized", prediction)
    assert code == 0, error
    assert figures["gain_db"] == pytest.approx(gain, abs=0.005)
    assert figures["gain_db"] < 33.0


@pytest.mark.parametrize("damage, message", [("word", "not a number"), ("truncated", "values where")])
def test_tone_garbled(tmp_path, capsys, damage, message):
    record = tone_record(tmp_path / "tone.txt")
    lines = record.read_text().splitlines()
    if damage == "word":
        fields = lines[4000].split()
        lines[4000] = " ".join(fields[:2] + ["overflow"] + fields[3:])
    else:
        lines[-1] = lines[-1].rsplit(" ", 2)[0]
    record.write_text("\n".join(lines) + "\n")
    prediction = sized(tmp_path / "sized.json", {"tt": 34.0})
    code, _, error = run(TONE, capsys, record, "--corner", "tt", "--sized", prediction)
    assert code == 1
    assert message in error


def false_midpoint(start, value):
    return lambda time: np.where(time >= start, value, 1.66)


@pytest.mark.parametrize("value, passes", [(-35.0, False), (-0.29, True), (-0.31, False), (3.59, True),
                                           (3.61, False)])
def test_tone_rail_bound(tmp_path, capsys, value, passes):
    # from 1.3 ms the midpoint of RL sits at the value, as the fs_cold run did at -35 V
    record = tone_record(tmp_path / "tone.txt", middle=false_midpoint(1.3e-3, value))
    prediction = sized(tmp_path / "sized.json", {"tt": 34.0})
    code, figures, error = run(TONE, capsys, record, "--corner", "tt", "--sized", prediction)
    if passes:
        assert code == 0, error
        assert figures["gain_db"] == pytest.approx(34.0 + 20 * math.log10(math.cos(math.radians(3.0))), abs=0.005)
    else:
        assert code == 1
        assert "gain_db" not in figures
        assert "xdut.xpreamp.cm reads" in error and "1300.0" in error


def test_tone_rail_column_missing(tmp_path, capsys):
    record = tone_record(tmp_path / "tone.txt")
    lines = record.read_text().splitlines()
    lines[0] = lines[0].replace("v(xdut.xpreamp_cm)", "v(xdut.xpreamp_cmfb)")
    record.write_text("\n".join(lines) + "\n")
    code, _, error = run(TONE, capsys, record, "--corner", "tt", "--sized", sized(tmp_path / "sized.json", {"tt": 34.0}))
    assert code == 1
    assert "xdut.xpreamp_cm is missing" in error


@pytest.mark.parametrize("prediction", ["other corner", "no file", "not a number", "number as text", "true"])
def test_tone_missing_prediction(tmp_path, capsys, prediction):
    record = tone_record(tmp_path / "tone.txt")
    path = tmp_path / "sized.json"
    written = {"not a number": "high", "number as text": "34.0", "true": True}
    if prediction == "other corner":
        sized(path, {"ss_hot": 34.0})
    elif prediction in written:
        sized(path, {"tt": written[prediction]})
    code, _, error = run(TONE, capsys, record, "--corner", "tt", "--sized", path)
    assert code == 1
    assert "sized.json" in error


# step record: second-order responses at the three step times

def stepped(time, name, overshoot, settle):
    zeta = damping(overshoot)
    return response(hand_settle(zeta) / settle * (time - benches.STEP_TIMES[name]), zeta)


def step_record(path, overshoot, settle, gain_db=34.0, source_step=1e-3):
    time = np.linspace(0, benches.STEP_TIMES["output"] + benches.STEP_WINDOW, 6501)
    difference = 1e-3 * stepped(time, "differential", overshoot["differential"], 1e-6)
    common = 1.2 + 1e-3 * stepped(time, "common", overshoot["common"], 1e-6)
    source = source_step * (time > benches.STEP_TIMES["differential"])
    output = np.sign(gain_db) * 10 ** (abs(gain_db) / 20) * source_step * stepped(time, "differential", 0.01,
                                                                                   settle["differential"])
    # the current into both outputs pulls the midpoint down
    middle = 1.6 - 5e-3 * stepped(time, "output", overshoot["output"], settle["output"])
    return write(path, time, {"xpreamp.xp": common + difference / 2, "xpreamp.xn": common - difference / 2,
                              "xpreamp.cm": middle, "output_p": 1.6 + output / 2, "output_n": 1.6 - output / 2,
                              "source_p": 1.65 + source / 2, "source_n": 1.65 - source / 2})


SETTLE = {"differential": 3e-6, "output": 2e-6}


def test_common_mode_read_on_both_halves(tmp_path, capsys):
    # xp rings by 12 % and xn by 4 % after the common-mode step, so their mean rings by 8 %
    record = step_record(tmp_path / "step.txt", {"differential": 0.01, "common": 0.08, "output": 0.03}, SETTLE)
    lines = record.read_text().splitlines()
    time = np.array([float(line.split()[0]) for line in lines[1:]])
    skew = 1e-3 * (stepped(time, "common", 0.12, 1e-6) - stepped(time, "common", 0.04, 1e-6)) / 2
    rows = []
    for line, extra in zip(lines[1:], skew):
        fields = [float(field) for field in line.split()]
        fields[1] += extra
        fields[2] -= extra
        rows.append(" " + " ".join(f"{value:.10e}" for value in fields))
    record.write_text("\n".join([lines[0]] + rows) + "\n")
    code, figures, error = run(STEP, capsys, record)
    assert code == 0, error
    assert figures["overshoot_common_pct"] == pytest.approx(8.0, abs=0.1)


@pytest.mark.parametrize("overshoot, worst", [
    ({"differential": 0.01, "common": 0.08, "output": 0.05}, "common"),
    ({"differential": 0.01, "common": 0.05, "output": 0.08}, "output"),
    ({"differential": 0.08, "common": 0.02, "output": 0.05}, "differential"),
])
def test_step_worst_overshoot(tmp_path, capsys, overshoot, worst):
    code, figures, error = run(STEP, capsys, step_record(tmp_path / "step.txt", overshoot, SETTLE))
    assert code == 0, error
    for name, value in overshoot.items():
        assert figures[f"overshoot_{name}_pct"] == pytest.approx(100 * value, abs=0.1)
    assert figures["overshoot_pct"] == pytest.approx(100 * overshoot[worst], abs=0.1)


@pytest.mark.parametrize("settle, worst", [
    ({"differential": 4e-6, "output": 2e-6}, "differential"),
    ({"differential": 2e-6, "output": 4e-6}, "output"),
])
def test_step_worst_settle(tmp_path, capsys, settle, worst):
    overshoot = {"differential": 0.01, "common": 0.05, "output": 0.03}
    code, figures, error = run(STEP, capsys, step_record(tmp_path / "step.txt", overshoot, settle))
    assert code == 0, error
    assert figures["settle_us"] == pytest.approx(1e6 * settle[worst], rel=0.01)


@pytest.mark.parametrize("damage, message", [
    ("word", "not a number"), ("truncated", "values where"), ("column", "missing"),
])
def test_step_garbled(tmp_path, capsys, damage, message):
    record = step_record(tmp_path / "step.txt", {"differential": 0.01, "common": 0.05, "output": 0.03}, SETTLE)
    lines = record.read_text().splitlines()
    if damage == "word":
        fields = lines[3000].split()
        lines[3000] = " ".join(fields[:4] + ["ringing"] + fields[5:])
    elif damage == "truncated":
        lines[-1] = lines[-1].rsplit(" ", 1)[0]
    else:
        lines[0] = lines[0].replace("v(xpreamp.cm)", "v(xpreamp.cmfb)")
    record.write_text("\n".join(lines) + "\n")
    code, _, error = run(STEP, capsys, record)
    assert code == 1
    assert message in error


# static gain over the differential step

OVERSHOOT = {"differential": 0.01, "common": 0.05, "output": 0.03}


@pytest.mark.parametrize("gain", [34.0, 32.99, 35.01])
def test_static_gain(tmp_path, capsys, gain):
    code, figures, error = run(STEP, capsys, step_record(tmp_path / "step.txt", OVERSHOOT, SETTLE, gain))
    assert code == 0, error
    assert figures["static_gain_db"] == pytest.approx(gain, abs=0.01)
    assert figures["static_gain_sign"] == 1


# the gain is taken over the step the record holds, not the nominal one
@pytest.mark.parametrize("source_step", [0.995e-3, 1.005e-3])
def test_static_gain_over_the_recorded_step(tmp_path, capsys, source_step):
    record = step_record(tmp_path / "step.txt", OVERSHOOT, SETTLE, 34.0, source_step)
    code, figures, error = run(STEP, capsys, record)
    assert code == 0, error
    assert figures["static_gain_db"] == pytest.approx(34.0, abs=0.01)


def test_inverted_output_fails(tmp_path, capsys):
    code, figures, error = run(STEP, capsys, step_record(tmp_path / "step.txt", OVERSHOOT, SETTLE, -34.0))
    assert code == 1
    assert figures["static_gain_sign"] == -1
    assert "static_gain_db" not in figures
    assert "inverted" in error


def test_output_settled_late_in_the_window_still_reads(tmp_path, capsys):
    settle = {"differential": 15e-6, "output": 2e-6}
    code, figures, error = run(STEP, capsys, step_record(tmp_path / "step.txt", OVERSHOOT, settle))
    assert code == 0, error
    assert figures["static_gain_db"] == pytest.approx(34.0, abs=0.01)


# at 30 us the window's last 2 us sit on the top of the 1 % overshoot, flat within the band, so the
# reading counts as settled and the gain reads 0.08 dB high
@pytest.mark.parametrize("settle", [20e-6, 60e-6, pytest.param(30e-6, marks=pytest.mark.xfail(
    strict=True, reason="a tail on the crest of the ringing reads as settled"))])
def test_unsettled_output_gives_no_gain(tmp_path, capsys, settle):
    settles = {"differential": settle, "output": 2e-6}
    code, figures, error = run(STEP, capsys, step_record(tmp_path / "step.txt", OVERSHOOT, settles))
    assert code == 1
    assert "static_gain_db" not in figures
    assert "has not settled" in error


@pytest.mark.parametrize("source_step, message", [
    (0.98e-3, "0.98 mV where 1 mV"), (1.02e-3, "1.02 mV where 1 mV"), (0.0, "moves nothing"),
])
def test_wrong_input_step_fails(tmp_path, capsys, source_step, message):
    record = step_record(tmp_path / "step.txt", OVERSHOOT, SETTLE, 34.0, source_step)
    code, figures, error = run(STEP, capsys, record)
    assert code == 1
    assert "static_gain_db" not in figures
    assert message in error


@pytest.mark.parametrize("damage, message", [("column", "source_n is missing"), ("word", "not a number")])
def test_garbled_input_fails(tmp_path, capsys, damage, message):
    record = step_record(tmp_path / "step.txt", OVERSHOOT, SETTLE)
    lines = record.read_text().splitlines()
    if damage == "column":
        lines[0] = lines[0].replace("v(source_n)", "v(source)")
    else:
        fields = lines[1000].split()
        lines[1000] = " ".join(fields[:6] + ["step"] + fields[7:])
    record.write_text("\n".join(lines) + "\n")
    code, figures, error = run(STEP, capsys, record)
    assert code == 1
    assert "static_gain_db" not in figures
    assert message in error


# one time point ahead of every clk edge

@pytest.mark.parametrize("duty", [0.5, 0.3])
def test_ahead_source_has_one_corner_before_each_edge(duty):
    period, stop = 25e-6, 0.2e-3
    text = benches.ahead_source(period, duty, stop)
    body = " ".join(line.lstrip("+") for line in text.splitlines()[:-1])
    numbers = [float(word) for word in body.split("pwl(")[1].rstrip(")").split()]
    times, levels = numbers[0::2], numbers[1::2]
    edges = benches.edges(period, duty, stop)
    assert edges[:3] == pytest.approx([6.25e-6, 6.25e-6 + duty * period, 31.25e-6])
    assert times[1:] == pytest.approx([edge - benches.EDGE_LEAD for edge in edges], abs=1e-15)
    assert all(one != other for one, other in zip(levels, levels[1:]))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert text.splitlines()[-1] == "rahead ahead 0 1k"


def test_taps_of_rl_held_at_the_common_mode():
    text = benches.held_taps(13, 1.65)
    words = " ".join(line.lstrip("+") for line in text.splitlines()).split()
    assert words[0] == ".nodeset"
    assert words[1:] == [f"v(xdut.xpreamp.rl{side}_{index})=1.65" for side in "pn" for index in range(1, 13)]
    assert all(len(line) <= 100 for line in text.splitlines())
    assert "v(xdut.xpreamp_rlp_1)=1.65" in benches.held_taps(2, 1.65, separator="_")
    for count in (1, 13.0, True):
        with pytest.raises(ValueError):
            benches.held_taps(count, 1.65)
