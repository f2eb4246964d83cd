import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from vitrik import gap

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gap"
SCRIPT = ROOT / "benches" / "clock_gap.py"

VDD = 3.3
FIRST = 12.5e-6
HALF = 25e-6
RECORD = 200e-6
NS = 1e-9
PS = 1e-12

RAMPS = {"phi1": 0.6, "phi1b": 1.0, "phi2": 0.8, "phi2b": 1.4}

# edge times in ns from the nominal hand-over, for the phase turning off and the one turning on
NOMINAL = {"off_n": 0.0, "off_p": 0.25, "on_n": 10.25, "on_p": 10.6}


def limit():
    limits = tomllib.loads((ROOT / "signoff" / "chopamp.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "clock_gap")
    return row["min"]


# waveform builder

def clock(changes=None, count=8, stalled=(), glitches=(), record=RECORD):
    changes = changes or {}
    crossings = {name: [] for name in gap.SIGNALS}
    for index in range(count):
        edges = dict(NOMINAL, **changes.get(index, {}))
        source, target = (1, 2) if index % 2 == 0 else (2, 1)
        nominal = FIRST + index * HALF
        crossings[f"phi{source}"].append(nominal + edges["off_n"] * NS)
        crossings[f"phi{source}b"].append(nominal + edges["off_p"] * NS)
        crossings[f"phi{target}"].append(nominal + edges["on_n"] * NS)
        crossings[f"phi{target}b"].append(nominal + edges["on_p"] * NS)
    for name, start, width in glitches:
        crossings[name] += [start, start + width]

    start_high = {"phi1": True, "phi1b": False, "phi2": False, "phi2b": True}
    corners = {}
    for name in gap.SIGNALS:
        times = sorted(crossings[name]) if name not in stalled else []
        level = VDD if start_high[name] else 0.0
        points = [(0.0, level)]
        ramp = RAMPS[name] * NS
        for time in times:
            if time + ramp / 2 > record:
                break
            points.append((time - ramp / 2, level))
            level = VDD - level
            points.append((time + ramp / 2, level))
        points.append((record, level))
        corners[name] = np.array(points)

    grid = np.unique(np.concatenate([corner[:, 0] for corner in corners.values()]))
    signals = {name: np.interp(grid, corner[:, 0], corner[:, 1]) for name, corner in corners.items()}
    return grid, signals


def write(path, time, signals):
    names = ["time"] + [f"v({name})" for name in gap.SIGNALS]
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    columns = [time] + [signals[name] for name in gap.SIGNALS]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .15e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments, env=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True, text=True, cwd=ROOT, env=environment,
    )


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line and not line.startswith("missing edge:"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def measure(changes=None, **options):
    settle = options.pop("settle", 0)
    expected = options.pop("expected", None)
    time, signals = clock(changes, **options)
    return gap.measure(time, signals, VDD, settle, expected)


# crossings

def test_crossings_interpolate_both_senses():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 3.0, 2.5, 0.5])
    rises, falls = gap.crossings(time, value, 2.0)
    assert rises == pytest.approx([1.5], abs=1e-15)
    assert falls == pytest.approx([3.25], abs=1e-15)


def test_crossing_at_a_sample_on_the_level():
    time = np.array([0.0, 1.0, 2.0])
    rises, falls = gap.crossings(time, np.array([0.0, 2.0, 4.0]), 2.0)
    assert rises == pytest.approx([1.0]) and falls.size == 0
    rises, falls = gap.crossings(time, np.array([4.0, 2.0, 0.0]), 2.0)
    assert falls == pytest.approx([1.0]) and rises.size == 0


def test_threshold_follows_supply():
    time, signals = clock()
    result = gap.measure(time, signals, 2.0)
    # at 1 V a full-swing rise crosses earlier and a fall later, by ramp*0.65/3.3
    shift = {name: RAMPS[name] * 0.65 / 3.3 for name in RAMPS}
    off = max(0.0 + shift["phi1"], 0.25 - shift["phi1b"])
    on = min(10.25 - shift["phi2"], 10.6 + shift["phi2b"])
    assert abs(result.handovers[0].gap - (on - off) * NS) < PS
    assert abs(result.handovers[0].gap - 10.0 * NS) > 10 * PS


# good clock

def test_good_clock():
    result = measure()
    assert len(result.handovers) == 8
    assert [handover.source for handover in result.handovers] == [1, 2] * 4
    assert all(abs(handover.gap - 10.0 * NS) < PS for handover in result.handovers)
    assert abs(result.gap - 10.0 * NS) < PS
    assert result.missing_lines() == []


@pytest.mark.parametrize("first, second, least_source", [(7.0, 9.0, 1), (9.0, 7.0, 2)])
def test_unequal_handovers_both_orders(first, second, least_source):
    changes = {}
    for index in range(8):
        wanted = first if index % 2 == 0 else second
        changes[index] = {"on_n": 0.25 + wanted, "on_p": 0.6 + wanted}
    result = measure(changes)
    assert abs(result.gap - 7.0 * NS) < PS
    assert result.least.source == least_source
    assert result.least.number == (1 if least_source == 1 else 2)


def test_least_handover_inside_the_record():
    result = measure({5: {"on_n": 4.571, "on_p": 5.0}})
    assert abs(result.gap - 4.321 * NS) < PS
    assert result.least.number == 6
    assert abs(result.least.start - (FIRST + 5 * HALF)) < PS


@pytest.mark.parametrize(
    "edges, expected",
    [
        ({"off_n": 0.0, "off_p": 3.0, "on_n": 10.0, "on_p": 10.5}, 7.0),
        ({"off_n": 2.0, "off_p": 0.0, "on_n": 10.0, "on_p": 10.5}, 8.0),
        ({"off_n": 0.0, "off_p": 0.5, "on_n": 9.0, "on_p": 6.5}, 6.0),
        ({"off_n": 0.0, "off_p": 0.5, "on_n": 8.0, "on_p": 9.0}, 7.5),
    ],
    ids=["pmos_off_late", "nmos_off_late", "pmos_on_early", "nmos_on_early"],
)
@pytest.mark.parametrize("index", [2, 3], ids=["phase_1_to_2", "phase_2_to_1"])
def test_gate_that_sets_the_gap(edges, expected, index):
    result = measure({index: edges})
    assert abs(result.gap - expected * NS) < PS
    assert result.least.number == index + 1


@pytest.mark.parametrize("signal", gap.SIGNALS)
def test_swapped_sense_changes_the_figure(monkeypatch, signal):
    edges = {"off_n": 0.0, "off_p": 3.0, "on_n": 10.0, "on_p": 10.5}
    right = measure({index: edges for index in range(8)}).gap
    assert abs(right - 7.0 * NS) < PS

    phase, sense = gap.GATES[signal]
    monkeypatch.setitem(gap.GATES, signal, (phase, "fall" if sense == "rise" else "rise"))
    wrong = measure({index: edges for index in range(8)}).gap
    assert abs(wrong - right) > 1.0 * NS


def test_rise_in_place_of_fall_gives_another_figure():
    edges = {"off_n": 0.0, "off_p": 3.0, "on_n": 10.5, "on_p": 10.0}
    time, signals = clock({0: edges})
    rises, falls = gap.crossings(time, signals["phi2b"], VDD / 2)
    rises1b, _ = gap.crossings(time, signals["phi1b"], VDD / 2)
    phi2_rise = gap.crossings(time, signals["phi2"], VDD / 2)[0][0]
    right = min(phi2_rise, falls[0]) - rises1b[0]
    wrong = min(phi2_rise, rises[0]) - rises1b[0]
    assert abs(right - 7.0 * NS) < PS
    assert abs(gap.measure(time, signals, VDD).handovers[0].gap - right) < PS
    assert abs(wrong - 7.5 * NS) < PS


# overlap and limit

def test_overlap_gives_its_negative_gap():
    result = measure({3: {"off_n": 0.0, "off_p": 0.3, "on_n": -1.2, "on_p": -0.8}})
    assert abs(result.gap + 1.5 * NS) < PS
    assert result.least.number == 4
    assert result.missing_lines() == []


@pytest.mark.parametrize("width, passes", [(2.001, True), (1.999, False)])
def test_gap_at_the_limit(width, passes):
    result = measure({4: {"on_n": 0.25 + width, "on_p": 0.6 + width}})
    assert abs(result.gap - width * NS) < PS
    assert (result.gap * 1e9 >= limit()) == passes


# missing edges

def test_stalled_phi2_names_the_missing_edge():
    result = measure(stalled=("phi2",))
    assert result.gap == 0.0
    assert len(result.handovers) == 8
    assert result.handovers[0].missing == (("phi2", "rise"),)
    assert result.handovers[1].missing == (("phi2", "fall"),)
    assert result.missing_lines()[0] == "phi2 rise in hand-over 1 (phase 1 to 2 from 12.5000 us)"
    assert len(result.missing_lines()) == 8


def test_stalled_shifter_of_phase_2():
    result = measure(stalled=("phi2", "phi2b"))
    assert result.gap == 0.0
    assert len(result.handovers) == 8
    assert set(result.handovers[2].missing) == {("phi2", "rise"), ("phi2b", "fall")}


def test_no_edge_at_all():
    result = measure(stalled=gap.SIGNALS)
    assert result.gap == 0.0
    assert result.handovers == []
    assert result.missing_lines() == [
        f"{name} rise and fall, never crosses half the supply" for name in gap.SIGNALS
    ]


def test_overlap_is_least_beside_a_missing_edge():
    edges = {"off_n": 0.0, "off_p": 0.3, "on_n": -1.2, "on_p": -0.8}
    result = measure({6: edges}, record=FIRST + 7 * HALF + 5 * NS)
    assert result.handovers[-1].missing
    assert abs(result.gap + 1.5 * NS) < PS


def test_record_ending_inside_a_handover():
    result = measure(record=FIRST + 7 * HALF + 5 * NS)
    assert result.gap == 0.0
    assert set(result.handovers[-1].missing) == {("phi1", "rise"), ("phi1b", "fall")}


def test_glitch_counts_as_edges_of_its_own():
    result = measure(glitches=[("phi2", FIRST + 0.4 * HALF, 1.0 * NS)])
    assert result.gap == 0.0
    assert len(result.handovers) == 10
    assert result.handovers[1].missing and result.handovers[2].missing
    assert all(not handover.missing for handover in result.handovers[3:])


def test_glitch_of_a_gate_that_is_on():
    result = measure(glitches=[("phi1", FIRST + 2 * HALF + 0.5 * HALF, 0.5 * NS)])
    assert result.gap == 0.0
    assert len(result.handovers) == 10


# settling and count

def test_settling_count():
    changes = {0: {"on_n": 1.25, "on_p": 1.6}}
    assert abs(measure(changes).gap - 1.0 * NS) < PS
    result = measure(changes, settle=1)
    assert abs(result.gap - 10.0 * NS) < PS
    assert len(result.handovers) == 7
    assert result.handovers[0].number == 2


def test_settling_every_handover_fails_the_row():
    result = measure(settle=8)
    assert result.gap == 0.0
    assert result.missing_lines() == ["every signal, no hand-over after the first 8 settling ones"]


def test_expected_count():
    assert abs(measure(expected=8).gap - 10.0 * NS) < PS
    result = measure(expected=9)
    assert result.gap == 0.0
    assert result.missing_lines() == ["every signal, 8 hand-overs after settling where 9 are expected"]


@pytest.mark.parametrize("settle, expected", [(-1, None), (0, 0)])
def test_bad_counts(settle, expected):
    with pytest.raises(gap.GapError):
        measure(settle=settle, expected=expected)


# array checks

def test_unequal_lengths():
    time, signals = clock()
    signals["phi2b"] = signals["phi2b"][:-1]
    with pytest.raises(gap.GapError, match="phi2b"):
        gap.measure(time, signals, VDD)


def test_missing_signal():
    time, signals = clock()
    del signals["phi1b"]
    with pytest.raises(gap.GapError, match="phi1b"):
        gap.measure(time, signals, VDD)


def test_decreasing_time():
    time, signals = clock()
    time = time.copy()
    time[[5, 6]] = time[[6, 5]]
    with pytest.raises(gap.GapError, match="monotonic"):
        gap.measure(time, signals, VDD)


def test_repeated_time_is_monotonic():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 3.3, 3.3])
    signals = {"phi1": value, "phi1b": VDD - value, "phi2": 0 * value, "phi2b": 0 * value + VDD}
    result = gap.measure(time, signals, VDD)
    assert [edge.time for edge in result.handovers[0].edges] == [1.0, 1.0]


@pytest.mark.parametrize("vdd", [0.0, -3.3, float("nan")])
def test_bad_supply(vdd):
    time, signals = clock()
    with pytest.raises(gap.GapError):
        gap.measure(time, signals, vdd)


# post script

def test_script_output(tmp_path):
    write(tmp_path / "clock_gates.txt", *clock({5: {"on_n": 4.571, "on_p": 5.0}}))
    done = run(env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "gap_ns = 4.3210",
        "gap_handovers = 8",
        "gap_at_us = 137.5000",
    ]


def test_script_arguments(tmp_path):
    data = write(tmp_path / "gates.txt", *clock({0: {"on_n": 1.25, "on_p": 1.6}}))
    assert figures(run(data, "--vdd", 3.3).stdout)["gap_ns"] == pytest.approx(1.0, abs=1e-3)
    settled = figures(run(data, "--vdd", 3.3, "--settle", 1).stdout)
    assert settled["gap_ns"] == 10.0 and settled["gap_handovers"] == 7


def test_script_overlap(tmp_path):
    data = write(tmp_path / "gates.txt", *clock({3: {"on_n": -1.2, "on_p": -0.8, "off_p": 0.3}}))
    assert "gap_ns = -1.5000" in run(data, "--vdd", 3.3).stdout.splitlines()


def test_script_stalled_phi2(tmp_path):
    data = write(tmp_path / "gates.txt", *clock(stalled=("phi2",)))
    done = run(data, "--vdd", 3.3)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "missing edge: phi2 rise in hand-over 1 (phase 1 to 2 from 12.5000 us)"
    assert lines[1] == "missing edge: phi2 fall in hand-over 2 (phase 2 to 1 from 37.5003 us)"
    assert sum(line.startswith("missing edge: ") for line in lines) == 8
    assert figures(done.stdout)["gap_ns"] == 0.0


def test_script_expected_count(tmp_path):
    data = write(tmp_path / "gates.txt", *clock())
    done = run(data, "--vdd", 3.3, "--handovers", 9)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "missing edge: every signal, 8 hand-overs after settling where 9 are expected",
        "gap_ns = 0.0000",
        "gap_handovers = 8",
    ]


@pytest.mark.parametrize(
    "case, message",
    [
        ("empty.txt", "is empty"),
        ("header_only.txt", "0 data lines"),
        ("missing_column.txt", "column phi2b is missing"),
        ("garbled.txt", "line 3: not a number"),
        ("short_line.txt", "line 3: 4 values"),
        ("not_finite.txt", "line 3: value that is not finite"),
        ("decreasing_time.txt", "not monotonic"),
        ("absent.txt", "cannot read"),
    ],
)
def test_script_bad_input(case, message):
    done = run(CASES / case, "--vdd", 3.3)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_script_without_supply(tmp_path):
    data = write(tmp_path / "gates.txt", *clock())
    for env in ({}, {"SIGNOFF_VDD": "3.3V"}):
        done = run(data, env=env)
        assert done.returncode != 0 and done.stdout == ""


def test_script_without_folder():
    done = run("--vdd", 3.3)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


def test_script_repeated_column(tmp_path):
    data = tmp_path / "gates.txt"
    text = (CASES / "decreasing_time.txt").read_text().replace("v(phi2b)", "v(phi2) ")
    data.write_text(text)
    done = run(data, "--vdd", 3.3)
    assert done.returncode != 0 and "repeated" in done.stderr


# second simulation

# crossings of pwl_clock.sp by hand, in ns; a ramp crosses 1.65 V at its middle except
# phi1b in hand-over 2, which falls to 2.3 V in 1 ns and then to 0 V in 2 ns
HAND = [
    {"phi1": 500.5, "phi1b": 501.2, "phi2": 510.5, "phi2b": 510.8},
    {"phi2": 1501.0, "phi2b": 1500.5, "phi1": 1505.6, "phi1b": 1504.5 + 2 * 0.65 / 2.3},
    {"phi1": 2500.5, "phi1b": 2500.3, "phi2": 2507.0, "phi2b": 2505.5},
    {"phi2": 3500.5, "phi2b": 3500.9, "phi1": 3507.5, "phi1b": 3508.3},
]
HAND_GAPS = [9.3, 1504.5 + 2 * 0.65 / 2.3 - 1501.0, 5.0, 6.6]


def script_module():
    import importlib.util

    spec = importlib.util.spec_from_file_location("clock_gap", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_ngspice_against_hand_crossings(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    done = subprocess.run(
        [ngspice, "-b", str(CASES / "pwl_clock.sp")],
        capture_output=True, text=True, cwd=tmp_path,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
    )
    assert done.returncode == 0, done.stdout + done.stderr

    columns, _ = script_module().read_wrdata(tmp_path / "clock_gates.txt")
    time = columns.pop("time")
    result = gap.measure(time, columns, VDD)
    assert len(result.handovers) == len(HAND)
    for handover, hand, hand_gap in zip(result.handovers, HAND, HAND_GAPS):
        times = {edge.signal: edge.time for edge in handover.edges}
        assert set(times) == set(hand)
        for name in hand:
            assert abs(times[name] - hand[name] * NS) < 10 * PS, name
        assert abs(handover.gap - hand_gap * NS) < 10 * PS

    printed = run(env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    assert printed.returncode == 0, printed.stderr
    values = figures(printed.stdout)
    assert abs(values["gap_ns"] - min(HAND_GAPS)) < 0.01
    assert values["gap_handovers"] == 4
    assert values["gap_at_us"] == pytest.approx(1.5005, abs=1e-4)


# duty error of the two phases

def shifted(parity, nanoseconds, count=8):
    moved = {key: value + nanoseconds for key, value in NOMINAL.items()}
    return {index: moved for index in range(count) if index % 2 == parity}


def test_equal_phases_have_no_duty_error():
    assert gap.duty_error(measure()) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("parity", [0, 1])
@pytest.mark.parametrize("nanoseconds, expected", [(49.5, 0.099), (50.0, 0.1), (50.5, 0.101)])
def test_duty_error_either_phase_longer(parity, nanoseconds, expected):
    # moving every hand-over of one kind by t lengthens one phase by t and shortens the other by t
    error = gap.duty_error(measure(shifted(parity, nanoseconds)))
    assert error == pytest.approx(expected, abs=1e-6)


def test_duty_error_needs_every_edge():
    with pytest.raises(gap.GapError, match="every edge"):
        gap.duty_error(measure(stalled=("phi2",)))


def test_duty_error_needs_whole_periods():
    with pytest.raises(gap.GapError, match="at least 5"):
        gap.duty_error(measure(count=4))


def test_post_script_prints_the_duty_error(tmp_path):
    time, signals = clock(shifted(1, 50.0))
    result = run(write(tmp_path / "clock_gates.txt", time, signals), "--vdd", VDD, "--duty")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["duty_error_pct"] == pytest.approx(0.1, abs=1e-5)


def test_post_script_gives_no_duty_error_but_a_gap_of_zero_on_a_stalled_phase(tmp_path):
    time, signals = clock(stalled=("phi2",))
    result = run(write(tmp_path / "clock_gates.txt", time, signals), "--vdd", VDD, "--duty")
    assert result.returncode == 0, result.stderr
    assert "duty_error_pct" not in result.stdout
    assert "duty error not measured" in result.stdout
    assert figures(result.stdout)["gap_ns"] == 0


def test_post_script_duty_fails_on_too_few_handovers(tmp_path):
    time, signals = clock(count=4)
    result = run(write(tmp_path / "clock_gates.txt", time, signals), "--vdd", VDD, "--duty")
    assert result.returncode == 1
    assert "at least 5 hand-overs" in result.stderr


# phases of the block, read through its instance, with the rail bound

def write_block(path, time, signals, bounded):
    names = ["time"] + [f"v(xdut.{name})" for name in gap.SIGNALS] + [f"v({name})" for name in bounded]
    lines = [" " + "".join(f"{name:<24}" for name in names)]
    columns = [time] + [signals[name] for name in gap.SIGNALS] + list(bounded.values())
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .15e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("reading, passes", [(3.59, True), (3.61, False), (-0.29, True), (-0.31, False)])
def test_block_phases_and_rail_bound(tmp_path, reading, passes):
    time, signals = clock()
    held = np.full_like(time, 1.65)
    held[len(time) // 2] = reading
    path = write_block(tmp_path / "clock_gates.txt", time, signals, {"output_p": held, "xdut.xpreamp.xp": held[::-1]})
    result = run(path, "--vdd", VDD, "--prefix", "xdut.", "--bound", "output_p", "--bound", "xdut.xpreamp_xp")
    if passes:
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["gap_ns"] > 0
    else:
        assert result.returncode == 1
        assert "false solution" in result.stderr


def test_block_phases_without_the_prefix_fail(tmp_path):
    time, signals = clock()
    path = write_block(tmp_path / "clock_gates.txt", time, signals, {})
    result = run(path, "--vdd", VDD)
    assert result.returncode == 1 and "phi1" in result.stderr
