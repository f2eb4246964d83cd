import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from vitrik import corners, flicker, ngspice, noise
from vitrik.flicker import FlickerError, Point

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"
NFET = flicker.device_type("nfet_g5v0d10v5")
PFET = flicker.device_type("pfet_g5v0d10v5")

# ngspice's constants (const.h, and b4temp.c and b4ld.c of BSIM4)
BOLTZMANN = 1.38064852e-23
KBOQ = 8.617087e-5
CHARGE_BSIM = 1.60219e-19
EPSSI = 1.03594e-10
EPS0 = 8.85418e-12

# nhv_model in $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, the same in every bin
NHV = {"noia": 2.6e41, "noib": 0.0, "noic": 0.0, "ef": 0.89, "em": 4.1e7, "lintnoi": 0.0, "toxe": 1.16e-8,
       "epsrox": 3.9, "ndep": 1.7e17, "phin": 0.0, "cit": -8e-4, "xj": 1.5e-7, "lint": 7.6507e-8,
       "wint": 2.1346e-8, "tnom": 30.0, "delta": 0.0246, "rnoia": 0.794, "rnoib": 0.38, "tnoia": 7.5e6,
       "tnoib": 7.2e6}
# binned values of nhv_model.24 (L 2 to 4 um, W 5 to 7 um) and nhv_model.22 (L 8 to 20.2 um, W 5 to 7 um)
NHV_24 = {"u0": 4.38512e-2, "ute": -1.22166, "vsat": 7.304387e4, "at": 1.482596e5}
NHV_22 = {"u0": 4.12945e-2, "ute": -1.2986, "vsat": 1.192182e5, "at": 1.798292e5}


def synthetic_file(path, point, gm, white=1e-24, flicker_1hz=1e-20, exponent=0.89, frequencies=None,
                   white_tilt=0.0, bump=0.0, total_error=0.0):
    frequencies = np.logspace(0, 7, 22) if frequencies is None else frequencies
    names = ["frequency", "onoise_spectrum", "inoise_spectrum"] + [point.source(name) for name in flicker.SOURCES]
    rows = []
    for index, frequency in enumerate(frequencies):
        slope = 1 + white_tilt * index / (len(frequencies) - 1)
        shape = 1 + (bump if index == len(frequencies) // 2 else 0.0)
        parts = {name: 0.0 for name in flicker.SOURCES}
        parts["id"] = 0.9 * white * slope
        parts["rs"] = 0.1 * white * slope
        parts["1overf"] = flicker_1hz / frequency**exponent * shape
        total = sum(parts.values()) * (1 + total_error)
        amplitudes = [math.sqrt(total), math.sqrt(total) / gm] + [math.sqrt(parts[name]) for name in flicker.SOURCES]
        rows.append(" ".join(f"{value:.12e}" for value in [frequency] + amplitudes))
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def operating(point, gm=1e-5, headroom=0.5):
    return {"id": point.current, "gm": gm, "gmbs": 0.2 * gm, "gds": 1e-8, "vdsat": 0.2, "vth": 0.8,
            "vds": 0.2 + headroom, "vgs": 0.9}


# grid and deck

def test_grid_covers_every_type_length_and_density():
    points = flicker.grid()
    assert len(points) == 14 * len(flicker.DENSITIES)
    assert [point.index for point in points] == list(range(len(points)))
    assert {(point.device.name, point.length) for point in points} == {
        (name, length) for name, lengths in [("nfet_g5v0d10v5", (0.5, 2, 8, 20)), ("pfet_g5v0d10v5", (0.5, 2, 8, 20)),
                                             ("nfet_01v8", (0.15, 0.5, 2)), ("pfet_01v8", (0.15, 0.5, 2))]
        for length in lengths}
    assert min(flicker.DENSITIES) == 1e-8 and max(flicker.DENSITIES) == 1e-5


def test_deck_loads_the_models_once_and_runs_one_noise_per_device():
    corner = corners.load(flicker.LIMITS)[0]
    points = flicker.grid()
    text = flicker.deck(corner, points)
    assert text.count(".lib ") == 1
    assert len(re.findall(r"^noise v\(out\d+\) vg\d+ dec ", text, re.M)) == len(points)
    assert len(re.findall(r"^h\d+ out\d+ 0 vs\d+ 1$", text, re.M)) == len(points)
    assert "pfet_g5v0d10v5 w=6 l=20" in text
    assert re.search(r"^vd\d+ n\d+ 0 dc -1\.65$", text, re.M)


def test_start_voltage_follows_density():
    weak = Point(0, NFET, 2.0, 1e-8)
    strong = Point(0, NFET, 2.0, 1e-5)
    assert weak.vgs_start == pytest.approx(NFET.vgs_start - 2 * flicker.START_SLOPE_WEAK)
    assert strong.vgs_start == pytest.approx(NFET.vgs_start + flicker.START_SLOPE_STRONG)


# reading ngspice output

@pytest.mark.parametrize("case, error, words", [
    ("garbled.txt", ngspice.SimulationError, "unparsed row"),
    ("short_row.txt", ngspice.SimulationError, "unparsed row"),
    ("nan.txt", ngspice.SimulationError, "nan or infinite"),
    ("header_only.txt", ngspice.SimulationError, "no data rows"),
    ("no_such_file.txt", ngspice.SimulationError, "missing"),
    ("missing_vector.txt", noise.NoiseError, "missing vectors"),
    ("negative.txt", noise.NoiseError, "is negative"),
])
def test_rejected_noise_output(case, error, words):
    point = Point(0, NFET, 2.0, 1e-8)
    with pytest.raises(error, match=words):
        flicker.analyse(point, operating(point), CASES / case, 27.0)


@pytest.mark.parametrize("case, words", [
    ("log_missing.txt", "no gm_0"),
    ("log_garbled.txt", "unparsed value"),
    ("log_nan.txt", "not a number"),
])
def test_rejected_operating_point(case, words):
    with pytest.raises(FlickerError, match=words):
        flicker.operating_points((CASES / case).read_text(), [Point(0, NFET, 2.0, 1e-8)])


# extraction from a known spectrum

def test_analysis_recovers_known_values(tmp_path):
    point = Point(0, NFET, 2.0, 1e-6)
    gm, white, flicker_1hz, exponent = 2e-5, 3e-24, 4e-20, 0.87
    path = synthetic_file(tmp_path / "noise0.txt", point, gm, white, flicker_1hz, exponent)
    found = flicker.analyse(point, operating(point, gm), path, 27.0)
    kt4 = 4 * BOLTZMANN * 300.15
    area = 6e-6 * 2e-6
    cox = 3.9 * EPS0 / 1.16e-8
    assert found["thermal"] == pytest.approx(white, rel=1e-9)
    assert found["gamma"] == pytest.approx(white / (kt4 * gm), rel=1e-9)
    assert found["ef"] == pytest.approx(exponent, rel=0.01)
    assert found["k"] == pytest.approx(flicker_1hz / gm**2 * cox * area, rel=0.01)


def test_fit_recovers_synthetic_values_within_one_percent():
    frequency = np.logspace(0, 7, 22)
    cox, area = 2.977e-3, 12e-12
    for coefficient, exponent in [(1.8e-24, 0.89), (1.1e-25, 0.88), (2.5e-24, 1.0)]:
        density = coefficient / (cox * area * frequency**exponent)
        ripple = 1 + 0.004 * np.sin(np.arange(len(frequency)))
        fitted, found = noise.fit_power_law(frequency, density * ripple)
        assert fitted * cox * area == pytest.approx(coefficient, rel=0.01)
        assert found == pytest.approx(exponent, rel=0.01)


@pytest.mark.parametrize("margin, passes", [(1.01, True), (0.99, False)])
def test_power_law_limit(margin, passes):
    frequency = np.logspace(0, 7, 22)
    density = 1e-12 / frequency**0.9
    density[11] *= 1.03
    slope, intercept = np.polyfit(np.log(frequency), np.log(density), 1)
    straying = np.abs(np.expm1(np.log(density) - intercept - slope * np.log(frequency))).max()
    assert 0.02 < straying < 0.03
    if passes:
        noise.fit_power_law(frequency, density, straying * margin)
    else:
        with pytest.raises(noise.NoiseError, match="no power law"):
            noise.fit_power_law(frequency, density, straying * margin)


@pytest.mark.parametrize("values", [
    ([1, 2], [1, 2]), ([1, 2, 3], [1, -2, 3]), ([1, 2, 3], [1, float("nan"), 3]), ([0, 2, 3], [1, 2, 3])])
def test_power_law_rejects_bad_input(values):
    with pytest.raises(noise.NoiseError):
        noise.fit_power_law(*values)


@pytest.mark.parametrize("tilt, passes", [(0.0099, True), (0.0101, False)])
def test_white_flatness_limit(tmp_path, tilt, passes):
    point = Point(0, NFET, 2.0, 1e-6)
    path = synthetic_file(tmp_path / "noise0.txt", point, 1e-5, white_tilt=tilt)
    if passes:
        flicker.analyse(point, operating(point), path, 27.0)
    else:
        with pytest.raises(FlickerError, match="thermal density moves"):
            flicker.analyse(point, operating(point), path, 27.0)


@pytest.mark.parametrize("error, passes", [(0.9e-4, True), (1.1e-4, False)])
def test_sources_must_add_up_to_the_total(tmp_path, error, passes):
    point = Point(0, NFET, 2.0, 1e-6)
    path = synthetic_file(tmp_path / "noise0.txt", point, 1e-5, total_error=error)
    if passes:
        flicker.analyse(point, operating(point), path, 27.0)
    else:
        with pytest.raises(FlickerError, match="add up"):
            flicker.analyse(point, operating(point), path, 27.0)


# bias checks

@pytest.mark.parametrize("scale, passes", [(1.0019, True), (0.9981, True), (1.0021, False), (0.9979, False)])
def test_current_limit(scale, passes):
    point = Point(0, NFET, 2.0, 1e-6)
    found = dict(operating(point), id=point.current * scale)
    if passes:
        flicker.check_bias(point, found)
    else:
        with pytest.raises(FlickerError, match="missed the target"):
            flicker.check_bias(point, found)


@pytest.mark.parametrize("headroom, passes", [(0.101, True), (0.099, False)])
def test_saturation_limit(headroom, passes):
    point = Point(0, PFET, 2.0, 1e-6)
    found = dict(operating(point, headroom=headroom), vds=-(0.2 + headroom), vdsat=-0.2)
    if passes:
        flicker.check_bias(point, found)
    else:
        with pytest.raises(FlickerError, match="not in saturation|saturation needs"):
            flicker.check_bias(point, found)


@pytest.mark.parametrize("gm", [0.0, -1e-6])
def test_gm_must_be_positive(gm):
    point = Point(0, NFET, 2.0, 1e-6)
    with pytest.raises(FlickerError, match="gm of"):
        flicker.check_bias(point, operating(point, gm))


# corner pick and report

def result(corner, k_by_length, temp=27.0):
    points = []
    for length, k in k_by_length.items():
        points.append({"device": "nfet_g5v0d10v5", "length": length, "width": 6.0, "density": 1e-8,
                       "id": 1e-8 * 6.0 / length, "gm": 5e-7, "gmbs": 2e-7, "gds": 4e-10, "vdsat": 0.04,
                       "vth": 0.8, "vds": 1.65, "vgs": 0.64, "thermal": 6e-27, "gamma": 0.69,
                       "flicker_1hz": 1e-23, "k": k, "ef": 0.89})
    return {"generator": flicker.GENERATOR, "corner": corner, "temp": temp,
            "devices": {"nfet_g5v0d10v5": {"width": 6.0, "vds": 1.65, "cox": NFET.cox}}, "points": points}


def test_largest_flicker_corner_either_order():
    names = ["tt", "ss_cold"]
    low_first = {"tt": result("tt", {2.0: 1e-24}), "ss_cold": result("ss_cold", {2.0: 3e-24})}
    high_first = {"tt": result("tt", {2.0: 3e-24}), "ss_cold": result("ss_cold", {2.0: 1e-24})}
    assert flicker.flicker_worst(low_first, "nfet_g5v0d10v5", 2.0, 1e-8, names).corner == "ss_cold"
    assert flicker.flicker_worst(high_first, "nfet_g5v0d10v5", 2.0, 1e-8, names).corner == "tt"


def test_largest_flicker_corner_needs_one_point_a_corner():
    doubled = result("tt", {2.0: 1e-24})
    doubled["points"].append(dict(doubled["points"][0]))
    with pytest.raises(FlickerError, match="2 points"):
        flicker.flicker_worst({"tt": doubled}, "nfet_g5v0d10v5", 2.0, 1e-8, ["tt"])


def test_report_without_the_fit_says_so(tmp_path):
    results = {"tt": result("tt", {0.5: 2e-24, 2.0: 1.8e-24, 8.0: 1.7e-24, 20.0: 1.6e-24})}
    levels, reason = flicker.inversion_levels(results, tmp_path / "models")
    assert levels is None and "no all-region fit for tt" in reason
    text = flicker.report(results, None, None, reason)
    assert "IC and gamma(IC) are not given" in text
    rows = [line for line in text.splitlines() if line.startswith("  tt ")]
    assert len(rows) == 4
    assert all(line.split()[6] == "-" and line.split()[8] == "-" for line in rows)
    assert "1.800e-24" in text


def test_report_with_the_fit_gives_ic_and_gamma(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    fit = {"temp": 27.0, "devices": {"nfet_g5v0d10v5": {"width": 6.0, "lengths": [
        {"length": length, "kappa": 0.7, "specific_current": 1e-7, "vt0": 0.8} for length in (0.5, 2.0, 8.0, 20.0)]}}}
    (models / "tt.json").write_text(json.dumps(fit))
    results = {"tt": result("tt", {0.5: 2e-24, 2.0: 1.8e-24, 8.0: 1.7e-24, 20.0: 1.6e-24})}
    levels, gamma_of = flicker.inversion_levels(results, models)
    # ID/sq of 1e-8 A over 1e-7 A/sq gives IC 0.1, so gamma = (0.5 + 0.0667)/1.1
    assert levels["tt"] == pytest.approx([0.1] * 4)
    assert float(gamma_of(0.1)) == pytest.approx(0.515152, rel=1e-5)
    text = flicker.report(results, levels, gamma_of)
    assert "not given" not in text
    assert re.search(r"^  tt .* 0\.1 +0\.690 +0\.515 ", text, re.M)


def test_load_rejects_garbled_and_missing(tmp_path):
    (tmp_path / "tt.json").write_text('{"points": [{"device": "nfet_g5v0d10v5"}]}')
    with pytest.raises(FlickerError, match="points without"):
        flicker.load(tmp_path, ["tt"])
    (tmp_path / "tt.json").write_text("{garbled")
    with pytest.raises(FlickerError, match="garbled"):
        flicker.load(tmp_path, ["tt"])
    with pytest.raises(FlickerError, match="no noise extraction"):
        flicker.load(tmp_path, ["ss_cold"])


def test_unknown_corner_fails(tmp_path, capsys):
    assert flicker.main(["--out", str(tmp_path), "--corners", "tt,xx_cold"]) == 1
    assert "unknown corners xx_cold" in capsys.readouterr().err


# hand calculations against ngspice

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    corner = corners.load(flicker.LIMITS)[0]
    assert corner.name == "tt" and corner.temp == 27
    points = [Point(0, NFET, 2.0, 1e-8), Point(1, NFET, 20.0, 1e-5)]
    folder = tmp_path_factory.mktemp("flicker")
    return flicker.extract([corner], folder, points)["tt"]["points"]


def test_flicker_against_hand_calculation(extracted):
    # BSIM4 fnoimod=1 in weak inversion, where N0 and Nl are far below N*: the inversion term reduces to
    # Swi*Ctot/Coxe (saturated, long channel, Vgsteff << 2vt) and the clm term to Swi*DelClm/Leff
    entry = extracted[0]
    card, binned = NHV, NHV_24
    temp = 300.15
    tnom = card["tnom"] + 273.15
    frequency = 100.0
    current, vds, vdsat = abs(entry["id"]), entry["vds"], entry["vdsat"]
    assert current == pytest.approx(3e-8, rel=2e-3)

    weff = 6e-6 - 2 * card["wint"]
    leff = 2e-6 - 2 * card["lint"]
    coxe = card["epsrox"] * EPS0 / card["toxe"]
    vtm0 = KBOQ * tnom
    gap = 1.16 - 7.02e-4 * tnom**2 / (tnom + 1108.0)
    intrinsic = 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2 * vtm0))
    phi = vtm0 * math.log(card["ndep"] / intrinsic) + card["phin"] + 0.4
    depletion = math.sqrt(CHARGE_BSIM * EPSSI * card["ndep"] * 1e6 / (2 * phi))
    total = coxe + depletion + card["cit"]
    nstar = KBOQ * temp / CHARGE_BSIM * total
    assert phi == pytest.approx(0.8188, rel=1e-3)
    assert nstar == pytest.approx(5.633e14, rel=1e-3)

    swi = card["noia"] * BOLTZMANN * temp * current**2 / (weff * leff * frequency ** card["ef"] * 1e10 * nstar**2)
    mobility = binned["u0"] * (temp / tnom) ** binned["ute"]
    velocity = binned["vsat"] - binned["at"] * (temp / tnom - 1)
    litl = math.sqrt(3 * 3.9 / card["epsrox"] * card["xj"] * card["toxe"])
    delclm = litl * math.log(((vds - vdsat) / litl + card["em"]) / (2 * velocity / mobility))
    ratio = total / coxe + delclm / leff
    hand = swi * ratio / (1 + ratio)

    simulated = entry["flicker_1hz"] / frequency ** entry["ef"]
    assert entry["ef"] == pytest.approx(card["ef"], abs=1e-6)
    assert simulated == pytest.approx(hand, rel=0.2)


def test_thermal_factor_against_hand_calculation(extracted):
    # BSIM4 tnoimod=1: S = 4kT*((beta*(gm+gmbs) + gds)^2 - theta^2*(gm+gmbs+gds)^2)*Vdseff/ID
    entry = extracted[1]
    card, binned = NHV, NHV_22
    temp = 300.15
    tnom = card["tnom"] + 273.15
    leff = 20e-6 - 2 * card["lint"]
    mobility = binned["u0"] * (temp / tnom) ** binned["ute"]
    velocity = binned["vsat"] - binned["at"] * (temp / tnom - 1)
    saturation_length = 2 * velocity / mobility * leff
    squared = ((entry["vgs"] - entry["vth"]) / saturation_length) ** 2
    beta = card["rnoia"] * (1 + squared * card["tnoia"] * leff)
    theta = min(card["rnoib"] * (1 + squared * card["tnoib"] * leff), 0.9, 0.9 * beta)
    step = entry["vdsat"] - entry["vds"] - card["delta"]
    vdseff = entry["vdsat"] - 0.5 * (step + math.sqrt(step**2 + 4 * card["delta"] * entry["vdsat"]))
    gm, gmbs, gds = entry["gm"], entry["gmbs"], entry["gds"]
    density = ((beta * (gm + gmbs) + gds) ** 2 - theta**2 * (gm + gmbs + gds) ** 2) * vdseff / abs(entry["id"])
    hand = density / gm

    assert entry["vgs"] - entry["vth"] == pytest.approx(0.45, abs=0.02)
    assert entry["gamma"] == pytest.approx(hand, rel=0.03)
    # more than twice the strong-inversion limit of gamma(IC), as the design review found
    assert entry["gamma"] > 2 * 2 / 3


def test_fully_on_device_gives_nan_and_fails(tmp_path):
    corner = corners.load(flicker.LIMITS)[0]
    point = Point(0, NFET, 0.5, 1e-5)
    names = " ".join(point.source(name) for name in flicker.SOURCES)
    deck = f"""* fully-on nfet_g5v0d10v5
{ngspice.corner_header(corner)}
vg0 g0 0 dc 3.3 ac 1
vd0 n0 0 dc 0.01
vs0 n0 d0 dc 0
x0 d0 g0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
h0 out0 0 vs0 1
.control
set wr_singlescale
set wr_vecnames
op
let id_0 = @{point.instance}[id]
let gm_0 = @{point.instance}[gm]
let vds_0 = @{point.instance}[vds]
let vdsat_0 = @{point.instance}[vdsat]
print id_0 gm_0 vds_0 vdsat_0
noise v(out0) vg0 dec 3 1 1e7 1
setplot noise1
wrdata noise0.txt onoise_spectrum inoise_spectrum {names}
quit
.endc
.end
"""
    folder = ngspice.simulate(ngspice.Run("fully_on", deck, tmp_path / "fully_on"))
    printed = dict(re.findall(r"^(\w+) = (\S+)$", (folder / "run.log").read_text(), re.M))
    found = {name: float(printed[f"{name}_0"]) for name in ("id", "gm", "vds", "vdsat")}
    found.update({"gmbs": 0.0, "gds": 0.0, "vth": 0.8, "vgs": 3.3})
    assert "nan" in (folder / "noise0.txt").read_text().lower()
    with pytest.raises(ngspice.SimulationError, match="nan or infinite"):
        flicker.analyse(point, found, folder / "noise0.txt", corner.temp)
    with pytest.raises(FlickerError, match="saturation"):
        flicker.check_bias(Point(0, NFET, 0.5, found["id"] * 0.5 / 6), found)
