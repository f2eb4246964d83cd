import math

import numpy as np
import pytest

from vitrik import waveform
from vitrik.waveform import WaveformError

from second_order import damping, hand_settle, response

FREQUENCY = 250.0
PERIOD = 1 / FREQUENCY
START = 150e-6
AMPLITUDE = 0.5e-3
CHOPPER = 25e-6


# tone record on the simulator's uneven time points

def tone_record(scale=1.0, frequency=FREQUENCY, shift=0.4, lag=3.0, second=0.006, third=0.008, seed=7):
    rng = np.random.default_rng(seed)
    stop = START + PERIOD + 100e-6
    steps = np.cumsum(rng.uniform(0.2e-6, 5e-6, 3000))
    edges = np.arange(0, stop, CHOPPER)
    clusters = (edges[:, None] + np.arange(0, 0.5e-6, 5e-9)).ravel()
    time = np.unique(np.concatenate(([0, stop], steps[steps < stop], clusters[clusters < stop])))

    phase = 2 * math.pi * frequency * (time - START) + shift
    source = scale * AMPLITUDE * np.sin(phase)
    lagged = phase - math.radians(lag)
    output = 50 * AMPLITUDE * (np.sin(lagged) + second * np.sin(2 * lagged) + third * np.sin(3 * lagged))
    since = time - edges[np.searchsorted(edges, time, side="right") - 1]
    spikes = 2e-3 * (np.exp(-since / 50e-9) - np.exp(-since / 5e-9))
    return time, source, output + 20e-3 + spikes


def fitted(time, value):
    inside = (time >= START) & (time <= START + PERIOD)
    phase = 2 * math.pi * FREQUENCY * (time[inside] - START)
    basis = np.column_stack([np.ones(phase.size), np.sin(phase), np.cos(phase)])
    (_, sine, cosine), *_ = np.linalg.lstsq(basis, value[inside], rcond=None)
    return complex(sine, cosine)


def test_tone_gain_against_fit():
    time, source, output = tone_record()
    hand = fitted(time, output) / fitted(time, source)
    reading = waveform.tone(time, source, output, START, PERIOD, AMPLITUDE)
    assert abs(reading.gain / abs(hand) - 1) < 0.005
    assert abs(reading.gain / 50.0 - 1) < 0.005
    assert reading.phase == pytest.approx(-3.0, abs=0.1)
    assert reading.phase == pytest.approx(math.degrees(np.angle(hand)), abs=0.1)

    halved = waveform.tone(time, source, output / 2, START, PERIOD, AMPLITUDE)
    assert abs(halved.gain / (abs(hand) / 2) - 1) < 0.005


def test_tone_distortion():
    time, source, output = tone_record(second=0.006, third=0.008)
    reading = waveform.tone(time, source, output, START, PERIOD, AMPLITUDE)
    assert abs(reading.thd / 0.01 - 1) < 0.01


@pytest.mark.parametrize("thd, above", [(0.0102, True), (0.0098, False)])
def test_tone_distortion_limit(thd, above):
    time, source, output = tone_record(second=0.6 * thd, third=0.8 * thd)
    reading = waveform.tone(time, source, output, START, PERIOD, AMPLITUDE)
    assert (reading.thd > 0.01) == above


@pytest.mark.parametrize("scale, passes", [(1.015, False), (0.985, False), (1.005, True), (0.995, True)])
def test_tone_source_check(scale, passes):
    time, source, output = tone_record(scale=scale)
    if passes:
        assert waveform.tone(time, source, output, START, PERIOD, AMPLITUDE).gain > 0
    else:
        with pytest.raises(WaveformError, match="whole period"):
            waveform.tone(time, source, output, START, PERIOD, AMPLITUDE)


def test_tone_wrong_frequency():
    time, source, output = tone_record(frequency=1.03 * FREQUENCY, shift=0)
    with pytest.raises(WaveformError, match="whole period"):
        waveform.tone(time, source, output, START, PERIOD, AMPLITUDE)


def test_tone_wrong_frequency_any_phase():
    time, source, output = tone_record(frequency=1.05 * FREQUENCY, shift=0.8)
    with pytest.raises(WaveformError, match="whole period"):
        waveform.tone(time, source, output, START, PERIOD, AMPLITUDE)


# second-order step

STEP_START = 5e-6
STEP_STOP = 25e-6
OMEGA = 2 * math.pi * 300e3


def step_record(zeta, omega=OMEGA, change=1e-3):
    time = np.linspace(0, STEP_STOP, 25001)
    return time, 1.2 + change * response(omega * (time - STEP_START), zeta)


@pytest.mark.parametrize("change", [1e-3, -1e-3])
@pytest.mark.parametrize("overshoot", [0.02, 0.05, 0.15])
def test_step_against_second_order(overshoot, change):
    zeta = damping(overshoot)
    assert math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2)) == pytest.approx(overshoot)
    reading = waveform.step(*step_record(zeta, change=change), STEP_START, STEP_STOP)
    assert reading.change == pytest.approx(change, rel=1e-4)
    assert abs(reading.overshoot - overshoot) < 1e-3
    assert reading.settled
    assert abs(reading.settle / (hand_settle(zeta) / OMEGA) - 1) < 0.01


@pytest.mark.parametrize("overshoot, above", [(0.102, True), (0.098, False)])
def test_step_overshoot_limit(overshoot, above):
    reading = waveform.step(*step_record(damping(overshoot)), STEP_START, STEP_STOP)
    assert (reading.overshoot > 0.10) == above


@pytest.mark.parametrize("settle, above", [(5.1e-6, True), (4.9e-6, False)])
def test_step_settle_limit(settle, above):
    zeta = 0.7
    reading = waveform.step(*step_record(zeta, omega=hand_settle(zeta) / settle), STEP_START, STEP_STOP)
    assert reading.settled
    assert (reading.settle > 5e-6) == above


def exponential(constant):
    time = np.linspace(0, STEP_STOP, 20001)
    return time, 1.2 + 1e-3 * (1 - np.exp(-np.maximum(time - STEP_START, 0) / constant))


def test_step_not_settled():
    reading = waveform.step(*exponential(10e-6), STEP_START, STEP_STOP)
    assert not reading.settled
    assert reading.settle == pytest.approx(STEP_STOP - STEP_START)


def test_step_slow_tail_not_settled():
    reading = waveform.step(*exponential(3e-6), STEP_START, STEP_STOP)
    assert not reading.settled


def test_step_moves_nothing():
    time = np.linspace(0, STEP_STOP, 101)
    with pytest.raises(WaveformError, match="moves nothing"):
        waveform.step(time, np.full(time.size, 1.2), STEP_START, STEP_STOP)


def test_step_without_sample_before():
    time, value = step_record(0.7)
    with pytest.raises(WaveformError, match="no sample before"):
        waveform.step(time, value, time[0], STEP_STOP)


# wrdata records

HEADER = " time            v(a)            v(b)\n"
GOOD = HEADER + " 0.0e+00 1.0e+00 2.0e+00\n 1.0e-06 1.5e+00 2.5e+00\n"


def test_read_wrdata(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(GOOD)
    columns = waveform.read_wrdata(path, ("b", "a"))
    assert list(columns) == ["time", "b", "a"]
    assert list(columns["b"]) == [2.0, 2.5]


@pytest.mark.parametrize("text, message", [
    (" time v(a)\n 0 1\n 1 2\n", "missing"),
    (" time v(a) v(b) v(a)\n 0 1 2 3\n 1 2 3 4\n", "repeated"),
    (GOOD + " 2.0e-06 word 3.0e+00\n", "not a number"),
    (GOOD + " 2.0e-06 3.0e+00\n", "values where"),
    (GOOD + " 2.0e-06 nan 3.0e+00\n", "not finite"),
    (GOOD + " 2.0e-06 inf 3.0e+00\n", "not finite"),
    (HEADER + " 0.0e+00 1.0e+00 2.0e+00\n", "at least 2"),
    ("", "empty"),
])
def test_read_wrdata_garbled(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        waveform.read_wrdata(path, ("a", "b"))


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        waveform.read_wrdata(tmp_path / "absent.txt", ("a", "b"))


def test_window_decreasing_time():
    with pytest.raises(WaveformError, match="monotonically"):
        waveform.window([0, 2e-6, 1e-6, 3e-6], [0, 1, 2, 3], 0, 3e-6)


# rail bound

RAIL_TIME = np.linspace(0, 2e-3, 2001)


def rail_nodes(**changes):
    nodes = {"output_p": np.full(RAIL_TIME.size, 1.65), "xpreamp.cm": np.full(RAIL_TIME.size, 1.66)}
    for name, (start, value) in changes.items():
        nodes[name] = np.where(RAIL_TIME >= start - 1e-9, value, nodes[name])
    return nodes


def test_rails_false_midpoint():
    # the state of the fs_cold run: the midpoint of RL at -35 V from 0.4 ms on
    with pytest.raises(WaveformError, match=r"xpreamp.cm reads -35 V at 400.0000 us"):
        waveform.within_rails(RAIL_TIME, rail_nodes(**{"xpreamp.cm": (0.4e-3, -35.0)}), 0.0, 3.3, 0.3)


@pytest.mark.parametrize("value", [3.59, -0.29])
def test_rails_just_inside(value):
    waveform.within_rails(RAIL_TIME, rail_nodes(output_p=(1e-3, value)), 0.0, 3.3, 0.3)


@pytest.mark.parametrize("value", [3.61, -0.31])
def test_rails_just_outside(value):
    with pytest.raises(WaveformError, match="output_p reads"):
        waveform.within_rails(RAIL_TIME, rail_nodes(output_p=(1e-3, value)), 0.0, 3.3, 0.3)


@pytest.mark.parametrize("output_start, middle_start, first", [(0.5e-3, 1.5e-3, "output_p"),
                                                               (1.5e-3, 0.5e-3, "xpreamp.cm")])
def test_rails_name_the_first_node(output_start, middle_start, first):
    nodes = rail_nodes(output_p=(output_start, 4.4), **{"xpreamp.cm": (middle_start, -1.0)})
    with pytest.raises(WaveformError, match=rf"^{first} reads .* at 500.0000 us"):
        waveform.within_rails(RAIL_TIME, nodes, 0.0, 3.3, 0.3)


def test_rails_short_node():
    with pytest.raises(WaveformError, match="holds 3 samples"):
        waveform.within_rails(RAIL_TIME, {"output_p": np.ones(3)}, 0.0, 3.3, 0.3)


def test_rails_not_a_bound():
    with pytest.raises(WaveformError, match="not a bound"):
        waveform.within_rails(RAIL_TIME, rail_nodes(), 3.3, 0.0, 0.3)
