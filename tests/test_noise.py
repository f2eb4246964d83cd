import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from vitrik import corners, ngspice, noise

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "chopamp.limits.toml"

KT4_27 = 4 * 1.38064852e-23 * 300.15

# sky130_fd_pr__res_xhigh_po in $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
# (resbody and reshead models, tnom 25 C), sheet resistance from parameters_res_nom.spice, at zero bias
WIDTH = 0.35
LENGTH = 13.6
SHEET = 2000.0
BODY_TC = (-1.47e-3 - 5e-7 * SHEET, 2.7e-6)
HEAD_TC = (-4.3e-4, -1.3e-5)


def xhigh_po_resistance(width, length, temp):
    weff = width - 0.056
    narrow = 0.0672 * max(0.69 - width, 0.0)
    body = SHEET * (length - 0.0592) / (weff - narrow)
    head = 188.2 / (weff - narrow + 1.41)
    rise = temp - 25.0
    return (body * (1 + BODY_TC[0] * rise + BODY_TC[1] * rise**2)
            + 2 * head * (1 + HEAD_TC[0] * rise + HEAD_TC[1] * rise**2))


def kit_resistance(corner, folder):
    deck = f"""* res_xhigh_po resistance at {corner.name}
{ngspice.corner_header(corner)}
ikit 0 p dc 1u
xkit p 0 0 sky130_fd_pr__res_xhigh_po w={WIDTH} l={LENGTH}
.control
op
let kit_dc = v(p)
print kit_dc
quit
.endc
.end
"""
    folder = ngspice.simulate(ngspice.Run(corner.name, deck, folder))
    printed = dict(re.findall(r"^(\w+) = (\S+)$", (folder / "run.log").read_text(), re.M))
    return float(printed["kit_dc"]) / 1e-6


# densities and the element

def test_resistor_densities_by_hand():
    assert noise.resistor_current_density(1e5, 27.0) == pytest.approx(1.657611e-25, rel=1e-6)
    assert math.sqrt(noise.resistor_voltage_density(1e5, 27.0)) == pytest.approx(40.7137e-9, rel=1e-5)
    assert noise.resistor_current_density(1e5, 125.0) / noise.resistor_current_density(1e5, -40.0) == \
        pytest.approx(398.15 / 233.15)
    with pytest.raises(noise.NoiseError):
        noise.resistor_current_density(0.0, 27.0)


def test_noise_only_lines():
    lines = noise.noise_only("rs", "xa", "xdut.xb", 2e4).splitlines()
    assert lines == ["rnoise_rs noise_rs 0 20000", "vnoise_rs noise_rs 0 dc 0", "fnoise_rs xa xdut.xb vnoise_rs 1"]


@pytest.mark.parametrize("name, a, b, resistance, words", [
    ("r s", "a", "b", 1e4, "letters"),
    ("rs", "a b", "b", 1e4, "plain node"),
    ("rs", "a", "a", 1e4, "both ends"),
    ("rs", "a", "b", 0.0, "positive"),
    ("rs", "a", "b", -1e4, "positive"),
    ("rs", "a", "b", float("nan"), "positive"),
    ("rs", "a", "b", "10k", "positive"),
    ("rs", "a", "b", True, "positive"),
])
def test_noise_only_rejects(name, a, b, resistance, words):
    with pytest.raises(noise.NoiseError, match=words):
        noise.noise_only(name, a, b, resistance)


def test_densities_are_squared(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n1 2e-9\n10 3e-9\n")
    found = noise.read_densities(path, ["onoise_spectrum"])
    assert found["onoise_spectrum"] == pytest.approx([4e-18, 9e-18])
    path.write_text("frequency onoise_spectrum\n10 2e-9\n1 3e-9\n")
    with pytest.raises(noise.NoiseError, match="rising"):
        noise.read_densities(path, ["onoise_spectrum"])


# kit resistor hazard

@pytest.fixture(scope="module")
def resistor_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    corner = corners.load(LIMITS)[0]
    assert corner.name == "tt" and corner.temp == 27
    resistance = xhigh_po_resistance(WIDTH, LENGTH, corner.temp)
    element = noise.noise_only("added", "q", "0", round(resistance, 1))
    deck = f"""* res_xhigh_po noise, alone and with the noise-only element
{ngspice.corner_header(corner)}
ikit 0 p dc 0 ac 1
xkit p 0 0 sky130_fd_pr__res_xhigh_po w={WIDTH} l={LENGTH}
iadded 0 q dc 0 ac 1
xadded q 0 0 sky130_fd_pr__res_xhigh_po w={WIDTH} l={LENGTH}
{element}
iideal 0 u dc 0 ac 1
rload u 0 1e6 noisy=0
{noise.noise_only("ideal", "u", "0", 1e5)}
.control
set wr_singlescale
set wr_vecnames
noise v(p) ikit dec 1 100 10k
setplot noise1
wrdata kit.txt onoise_spectrum inoise_spectrum
destroy all
noise v(q) iadded dec 1 100 10k
setplot noise1
wrdata added.txt onoise_spectrum inoise_spectrum
destroy all
noise v(u) iideal dec 1 100 10k
setplot noise1
wrdata ideal.txt onoise_spectrum inoise_spectrum
destroy all
ac dec 1 100 10k
let kit_ac = mag(v(p))
let added_ac = mag(v(q))
wrdata ac.txt kit_ac added_ac
alter ikit dc = 1u
alter iadded dc = 1u
op
let kit_dc = v(p)
let added_dc = v(q)
let element_dc = i(vnoise_added)
print kit_dc added_dc element_dc
quit
.endc
.end
"""
    folder = ngspice.simulate(ngspice.Run("resistor", deck, tmp_path_factory.mktemp("resistor") / "run"))
    read = {name: noise.read_densities(folder / f"{name}.txt", ["onoise_spectrum", "inoise_spectrum"])
            for name in ("kit", "added", "ideal")}
    printed = dict(re.findall(r"^(\w+) = (\S+)$", (folder / "run.log").read_text(), re.M))
    return {"resistance": resistance, "noise": read, "ac": ngspice.read_table(folder / "ac.txt"),
            "dc": {name: float(printed[name]) for name in ("kit_dc", "added_dc", "element_dc")}}


def test_kit_resistor_matches_the_card(resistor_run):
    found = resistor_run["noise"]["kit"]
    gain = np.sqrt(found["onoise_spectrum"] / found["inoise_spectrum"])
    assert resistor_run["resistance"] == pytest.approx(99.6e3, rel=0.001)
    assert gain == pytest.approx(resistor_run["resistance"], rel=0.01)


@pytest.mark.xfail(strict=True, reason="ngspice takes the body of res_xhigh_po as a behavioural resistor and drops "
                                       "the tc1 and tc2 of its resbody model, so the kit resistor keeps its 27 C "
                                       "value at 125 C (about 100 kOhm where the card gives 78 kOhm)")
def test_kit_resistor_follows_its_card_when_hot(tmp_path):
    corner = next(corner for corner in corners.load(LIMITS) if corner.name == "sf_hot")
    assert corner.temp == 125 and corner.res == "nominal"
    assert kit_resistance(corner, tmp_path / "hot") == pytest.approx(xhigh_po_resistance(WIDTH, LENGTH, 125.0),
                                                                     rel=0.01)


def test_kit_resistor_body_is_noiseless(resistor_run):
    hand = math.sqrt(KT4_27 * resistor_run["resistance"])
    kit = np.sqrt(resistor_run["noise"]["kit"]["onoise_spectrum"])
    assert hand == pytest.approx(40.6e-9, rel=0.01)
    # only the two heads of about 112 Ohm each are noisy
    assert kit == pytest.approx(math.sqrt(KT4_27 * 224), rel=0.02)
    assert np.all(20 * np.log10(kit / hand) < -20)


def test_noise_only_element_restores_4ktr(resistor_run):
    hand = math.sqrt(KT4_27 * resistor_run["resistance"])
    added = np.sqrt(resistor_run["noise"]["added"]["onoise_spectrum"])
    assert np.all(np.abs(20 * np.log10(added / hand)) < 0.5)


def test_noise_only_element_gives_exactly_4kt_over_r(resistor_run):
    ideal = np.sqrt(resistor_run["noise"]["ideal"]["onoise_spectrum"])
    assert ideal == pytest.approx(math.sqrt(KT4_27 / 1e5) * 1e6, rel=1e-5)


def test_noise_only_element_adds_no_current_and_no_signal(resistor_run):
    dc = resistor_run["dc"]
    assert dc["element_dc"] == 0.0
    assert dc["added_dc"] == pytest.approx(dc["kit_dc"], rel=1e-9)
    assert dc["kit_dc"] == pytest.approx(1e-6 * resistor_run["resistance"], rel=0.01)
    ac = resistor_run["ac"]
    assert ac["added_ac"] == pytest.approx(ac["kit_ac"], rel=1e-9)
    kit, added = resistor_run["noise"]["kit"], resistor_run["noise"]["added"]
    assert added["onoise_spectrum"] / added["inoise_spectrum"] == \
        pytest.approx(kit["onoise_spectrum"] / kit["inoise_spectrum"], rel=1e-6)


def test_nef_by_hand():
    # 1 uVrms over 900 Hz with 20 uA at 27 C: UT = 25.85 mV and 4kT = 1.657e-20 J
    ut = 1.38064852e-23 * 300.15 / 1.602176634e-19
    hand = 1e-6 * math.sqrt(2 * 20e-6 / (math.pi * ut * 4 * 1.38064852e-23 * 300.15 * 900))
    assert hand == pytest.approx(5.76, rel=0.01)
    assert noise.nef(1e-6, 20e-6, 27.0, 900.0) == pytest.approx(hand, rel=1e-12)
    assert noise.nef(1e-6, 80e-6, 27.0, 900.0) == pytest.approx(2 * hand, rel=1e-12)


@pytest.mark.parametrize("rms, current, band", [(0.0, 20e-6, 900.0), (1e-6, -1e-6, 900.0),
                                                (1e-6, 20e-6, float("nan")), ("1e-6", 20e-6, 900.0)])
def test_nef_needs_positive_figures(rms, current, band):
    with pytest.raises(noise.NoiseError):
        noise.nef(rms, current, 27.0, band)
