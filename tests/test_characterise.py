import json
import math

import pytest

from vitrik import characterise


def log(path, **values):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("fit line that is no figure\n" + "".join(f"{name} = {value}\n" for name, value in values.items()))
    return path


def test_figures_are_read_and_garbled_ones_fail(tmp_path):
    found = characterise.figures(log(tmp_path / "command.log", vn_uvrms=0.5, nef=2.9))
    assert found == {"vn_uvrms": 0.5, "nef": 2.9}
    with pytest.raises(characterise.CharacteriseError, match="not a number"):
        characterise.figures(log(tmp_path / "bad.log", vn_uvrms="0.5x"))
    with pytest.raises(characterise.CharacteriseError, match="printed twice"):
        (tmp_path / "twice.log").write_text("nef = 1\nnef = 2\n")
        characterise.figures(tmp_path / "twice.log")
    with pytest.raises(characterise.CharacteriseError, match="missing"):
        characterise.figures(tmp_path / "none.log")
    with pytest.raises(characterise.CharacteriseError, match="no vn_sigma_db"):
        characterise.spread("tt", [{"vn_uvrms": 0.5}] * 4)


def test_spread_by_hand():
    # +1 dB and -1 dB about a geometric middle: the sample sigma of (+1, -1, +1, -1) dB is 2/sqrt(3) dB
    values = [10 ** (level / 20) for level in (1, -1, 1, -1)]
    item = characterise.spread("tt", [{"vn_uvrms": value, "vn_sigma_db": 0.6} for value in values])
    assert item.sigma_db == pytest.approx(2 / math.sqrt(3), rel=2e-3)
    assert item.printed_sigma_db == pytest.approx(0.6)
    with pytest.raises(characterise.CharacteriseError, match="too few"):
        characterise.spread("tt", [{"vn_uvrms": 1.0, "vn_sigma_db": 0.6}] * 2)


def spread_of(corner, sigma):
    values = [10 ** (level / 20) * 1e-6 for level in (sigma, -sigma, sigma, -sigma)]
    return characterise.Spread(corner, values, 0.6)


@pytest.mark.parametrize("order", [1, -1])
def test_margin_rule_takes_the_larger_spread_in_either_order(order):
    # 0.6 uVrms lies 10.46 dB below 2 uVrms; 3.5 times 2.99 dB is 10.46 dB
    spreads = [spread_of("tt", 0.5), spread_of("ss_hot", 2.5)][::order]
    margin, largest, held = characterise.judge(spreads, 0.6e-6)
    assert margin == pytest.approx(20 * math.log10(2 / 0.6))
    assert largest.corner == "ss_hot"
    limit_sigma = margin / characterise.MARGIN_RATIO
    assert characterise.judge([spread_of("tt", 0.99 * limit_sigma * math.sqrt(3) / 2)], 0.6e-6)[2]
    assert not characterise.judge([spread_of("tt", 1.01 * limit_sigma * math.sqrt(3) / 2)], 0.6e-6)[2]


def test_prediction_is_read_and_a_missing_one_fails(tmp_path):
    path = tmp_path / "sized.json"
    path.write_text(json.dumps({"preamp": {"prediction": {"tt": {"chopped_rms": 5.8e-7}}}}))
    assert characterise.prediction(path, "tt") == pytest.approx(5.8e-7)
    with pytest.raises(characterise.CharacteriseError, match="no chopped_rms at corner ss_hot"):
        characterise.prediction(path, "ss_hot")
    path.write_text("{")
    with pytest.raises(characterise.CharacteriseError):
        characterise.prediction(path, "tt")
