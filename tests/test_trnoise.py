import math
import os
import shutil

import numpy as np
import pytest

from vitrik import ngspice, trnoise, waveform


# amplitudes by hand

# 1e-22 A2/Hz over the 1/(2*NT) = 250 kHz of NT 2 us is 2.5e-17 A2, so NA is 5 nA; at NT 20 us it is
# 2.5e-18 A2 and 1.581 nA, which is the sqrt(10) that a wrong time step would cost
@pytest.mark.parametrize("step, amplitude", [(2e-6, 5.0e-9), (20e-6, 1.5811388e-9)])
def test_white_amplitude_by_hand(step, amplitude):
    assert trnoise.white_amplitude(1e-22, step) == pytest.approx(amplitude, rel=1e-6)


# K/f^alpha = 2*NAMP^2*NT^(1 - alpha)/(2*pi)^alpha/f^alpha: at alpha 1, NAMP^2 = pi*K for any NT (5.605e-10 A
# for K = 1e-19 A2); at alpha 0.5 and NT 2 us, NAMP^2 = 1e-19*2.506628/(2*1.414214e-3) = 8.862269e-17 A2,
# and at NT 20 us it is 2.802495e-17 A2, 10^0.25 apart
@pytest.mark.parametrize("exponent, step, amplitude", [
    (1.0, 2e-6, 5.604991e-10),
    (1.0, 20e-6, 5.604991e-10),
    (0.5, 2e-6, 9.413963e-9),
    (0.5, 20e-6, 5.293860e-9),
    (1.5, 2e-6, 3.337163e-11),
])
def test_flicker_amplitude_by_hand(exponent, step, amplitude):
    assert trnoise.flicker_amplitude(1e-19, exponent, step) == pytest.approx(amplitude, rel=1e-6)


@pytest.mark.parametrize("density, step", [(0.0, 2e-6), (-1e-22, 2e-6), (float("nan"), 2e-6), (1e-22, 0.0),
                                           (1e-22, -2e-6), ("1e-22", 2e-6), (True, 2e-6)])
def test_white_amplitude_rejects(density, step):
    with pytest.raises(trnoise.TrnoiseError, match="positive"):
        trnoise.white_amplitude(density, step)


@pytest.mark.parametrize("coefficient, exponent, words", [(0.0, 1.0, "positive"), (1e-19, 0.0, "positive"),
                                                          (1e-19, 2.0, "0 to 2"), (1e-19, 2.5, "0 to 2"),
                                                          (float("inf"), 1.0, "positive")])
def test_flicker_amplitude_rejects(coefficient, exponent, words):
    with pytest.raises(trnoise.TrnoiseError, match=words):
        trnoise.flicker_amplitude(coefficient, exponent, 2e-6)


def test_source_text_carries_both_amplitudes():
    fit = trnoise.Fit(1e-22, 1e-19, 0.5, 50.0, 1e5, 0.0, 0.0, 100.0)
    words = fit.source(2e-6)[len("trnoise("):-1].split()
    assert [float(word) for word in words] == pytest.approx([5e-9, 2e-6, 0.5, 9.413963e-9], rel=1e-6)


# density fit

SWEEP = np.geomspace(10.0, 1e6, 81)


@pytest.mark.parametrize("white, coefficient, exponent", [(2.1e-23, 4.7e-20, 0.89), (1e-22, 1e-19, 1.0),
                                                          (5e-24, 3e-21, 1.25)])
def test_fit_recovers_known_parts(white, coefficient, exponent):
    density = white + coefficient / SWEEP**exponent
    fit = trnoise.fit_density(SWEEP, density, 50.0, 1e5)
    assert fit.white == pytest.approx(white, rel=1e-4)
    assert fit.coefficient == pytest.approx(coefficient, rel=1e-3)
    assert fit.exponent == pytest.approx(exponent, abs=1e-4)
    assert fit.rms_misfit < 1e-5


def test_fit_reads_only_its_band():
    density = 2e-23 + 5e-20 / SWEEP**0.9
    density[(SWEEP < 50.0) | (SWEEP > 1e5)] *= 10
    fit = trnoise.fit_density(SWEEP, density, 50.0, 1e5)
    assert fit.white == pytest.approx(2e-23, rel=1e-4)
    assert fit.exponent == pytest.approx(0.9, abs=1e-4)


def test_fit_reports_its_worst_point():
    density = 2e-23 + 5e-20 / SWEEP**0.9
    bumped = density.copy()
    bumped[np.argmin(np.abs(SWEEP - 1e3))] *= 1.2
    fit = trnoise.fit_density(SWEEP, bumped, 50.0, 1e5)
    assert fit.worst_frequency == pytest.approx(1e3, rel=0.01)
    assert 0.1 < fit.worst_misfit < 0.2


@pytest.mark.parametrize("change, words", [
    (lambda f, d: (f, d * np.where(f > 1e3, -1, 1)), "negative"),
    (lambda f, d: (f, np.where(f > 1e3, np.nan, d)), "nan"),
    (lambda f, d: (f[f > 100], d[f > 100]), "does not reach"),
    (lambda f, d: (f[f < 1e4], d[f < 1e4]), "does not reach"),
    (lambda f, d: (f[::20], d[::20]), "at least"),
    (lambda f, d: (f, d[:-1]), "matching"),
    (lambda f, d: (f, 1e-15 / f**2.5), "end of the"),
])
def test_fit_rejects(change, words):
    frequency, density = change(SWEEP, 2e-23 + 5e-20 / SWEEP**0.9)
    with pytest.raises(trnoise.TrnoiseError, match=words):
        trnoise.fit_density(frequency, density, 50.0, 1e5)


# band power of a record

STEP = 10e-6
COUNT = 20001


def test_sine_in_the_band_gives_half_its_square():
    time = np.arange(COUNT) * STEP
    spectrum = trnoise.welch(1e-3 * np.sin(2 * np.pi * 317.0 * time), STEP)
    assert trnoise.band_power(spectrum, 100.0, 1e3) == pytest.approx(0.5e-6, rel=0.005)


def test_sine_outside_the_band_gives_nothing():
    time = np.arange(COUNT) * STEP
    spectrum = trnoise.welch(1e-3 * np.sin(2 * np.pi * 2300.0 * time), STEP)
    assert trnoise.band_power(spectrum, 100.0, 1e3) < 1e-5 * 0.5e-6
    assert trnoise.band_power(spectrum, 2e3, 3e3) == pytest.approx(0.5e-6, rel=0.005)


# white samples of variance s^2 every h have the one-sided density 2*s^2*h
def test_white_record_gives_its_density_times_the_band():
    generator = np.random.default_rng(7)
    spectrum = trnoise.welch(1e-3 * generator.standard_normal(200001), STEP)
    flat = lambda frequency: np.full_like(frequency, 2e-6 * STEP)
    _, sigma = trnoise.spread(spectrum, 1e3, 1e4, flat)
    assert trnoise.expected_power(spectrum, 1e3, 1e4, flat) == pytest.approx(2e-6 * STEP * 9e3, rel=0.002)
    error = trnoise.error_db(trnoise.band_power(spectrum, 1e3, 1e4), 2e-6 * STEP * 9e3)
    assert sigma < 0.05
    assert abs(error) < 4 * sigma


# the spread from the degrees of freedom against 300 records drawn here, flat and falling as 1/f
@pytest.mark.parametrize("shape", ["flat", "flicker"])
def test_spread_matches_repeated_records(shape):
    generator = np.random.default_rng(11)
    powers = []
    for _ in range(300):
        samples = generator.standard_normal(COUNT)
        if shape == "flicker":
            frequency = np.fft.rfftfreq(COUNT, STEP)
            frequency[0] = frequency[1]
            samples = np.fft.irfft(np.fft.rfft(samples) / np.sqrt(frequency / 100.0), COUNT)
        spectrum = trnoise.welch(samples, STEP)
        powers.append(trnoise.band_power(spectrum, 100.0, 1e3))
    if shape == "flat":
        density = lambda frequency: np.full_like(frequency, 2 * STEP)
    else:
        density = lambda frequency: 2 * STEP * 100.0 / frequency
    freedom, sigma = trnoise.spread(spectrum, 100.0, 1e3, density)
    measured = float(np.std(10 * np.log10(powers), ddof=1))
    assert measured == pytest.approx(sigma, rel=0.15)
    assert np.mean(powers) == pytest.approx(trnoise.expected_power(spectrum, 100.0, 1e3, density), rel=0.02)
    assert freedom == pytest.approx(2 / (sigma * math.log(10) / 10) ** 2)


def test_flicker_weighting_lowers_the_degrees_of_freedom():
    spectrum = trnoise.welch(np.zeros(COUNT), STEP)
    flat, _ = trnoise.spread(spectrum, 100.0, 1e3, lambda frequency: np.ones_like(frequency))
    falling, _ = trnoise.spread(spectrum, 100.0, 1e3, lambda frequency: 1 / frequency)
    assert falling < 0.8 * flat
    # a band of 900 Hz over 0.2 s has near 2*B*T = 360 degrees of freedom when flat
    assert flat == pytest.approx(360, rel=0.2)


def test_resample_is_linear_between_points():
    samples = trnoise.uniform([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], 0.25, 0.5, 1.5)
    assert samples == pytest.approx([1.0, 1.5, 2.0, 1.5, 1.0])


@pytest.mark.parametrize("time, value, start, stop, words", [
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.0, 1.0, "monotonically"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], 0.0, 1.0, "nan"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.0, 2.5, "outside"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.0, 1.0, "outside"),
    ([0.0], [0.0], 0.0, 1.0, "two points"),
])
def test_resample_rejects(time, value, start, stop, words):
    with pytest.raises(trnoise.TrnoiseError, match=words):
        trnoise.uniform(time, value, 0.1, start, stop)


def test_band_rejects():
    spectrum = trnoise.welch(np.zeros(COUNT), STEP)
    with pytest.raises(trnoise.TrnoiseError, match="no band"):
        trnoise.band_power(spectrum, 1e3, 100.0)
    # bins of 20 Hz: 100 to 280 Hz holds ten, 100 to 279 Hz nine
    assert trnoise.band_power(spectrum, 100.0, 280.0) == 0.0
    with pytest.raises(trnoise.TrnoiseError, match="9 bins"):
        trnoise.band_power(spectrum, 100.0, 279.0)
    with pytest.raises(trnoise.TrnoiseError, match="half the sample rate"):
        trnoise.band_power(spectrum, 1e4, 6e4)
    with pytest.raises(trnoise.TrnoiseError, match="too few"):
        trnoise.welch(np.zeros(50), STEP)
    with pytest.raises(trnoise.TrnoiseError, match="positive in every bin"):
        trnoise.expected_power(spectrum, 100.0, 1e3, lambda frequency: np.where(frequency > 500, 0.0, 1.0))


@pytest.mark.parametrize("measured, expected, error", [(10**0.2001, 1.0, 2.001), (1.0, 10**0.2001, -2.001),
                                                       (10**0.1999, 1.0, 1.999)])
def test_error_near_2_db(measured, expected, error):
    assert trnoise.error_db(measured, expected) == pytest.approx(error, abs=1e-9)


@pytest.mark.parametrize("measured, expected", [(0.0, 1.0), (1.0, 0.0), (float("nan"), 1.0)])
def test_error_rejects(measured, expected):
    with pytest.raises(trnoise.TrnoiseError, match="positive"):
        trnoise.error_db(measured, expected)


def test_density_is_read_in_log_log():
    density = trnoise.LogLog([100.0, 1e3], [1e-14, 1e-15])
    assert density(np.array([10**2.5]))[0] == pytest.approx(10**-14.5, rel=1e-9)
    with pytest.raises(trnoise.TrnoiseError, match="outside"):
        density(np.array([50.0]))
    with pytest.raises(trnoise.TrnoiseError, match="no log"):
        trnoise.LogLog([100.0, 1e3], [1e-14, 0.0])
    with pytest.raises(trnoise.TrnoiseError, match="rising"):
        trnoise.LogLog([1e3, 100.0], [1e-14, 1e-15])


# the sources of ngspice into 1 Ohm, against the density that the amplitudes were set for

WHITE = 1e-22
FLICKER = (1e-19, 0.89)


def resistor_deck(step, stop):
    white = trnoise.white_amplitude(WHITE, step)
    flicker = trnoise.flicker_amplitude(*FLICKER, step)
    return "\n".join([
        f"* trnoise sources at a time step of {step:g} s into 1 Ohm",
        f"iwhite 0 white dc 0 trnoise({white:.9e} {step:g} 0 0)",
        "rwhite white 0 1",
        f"iflicker 0 flicker dc 0 trnoise(0 {step:g} {FLICKER[1]:g} {flicker:.9e})",
        "rflicker flicker 0 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:g} {stop:g} 0 {step:g}",
        "wrdata sources.txt v(white) v(flicker)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


# every run is a fresh draw, so each band holds a spread under 0.25 dB and an error under 1 dB, which a
# source off by a factor of 2 (3 dB) cannot meet
@pytest.mark.parametrize("step, stop, low, high", [(20e-6, 1.0, 100.0, 1e3), (2e-6, 0.1, 1e4, 6e4)])
def test_sources_give_the_density_they_are_set_for(tmp_path, step, stop, low, high):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    folder = ngspice.simulate(ngspice.Run("sources", resistor_deck(step, stop), tmp_path / "run"))
    columns = waveform.read_wrdata(folder / "sources.txt", ("white", "flicker"))
    targets = {"white": lambda frequency: np.full_like(frequency, WHITE),
               "flicker": lambda frequency: FLICKER[0] / frequency ** FLICKER[1]}
    for name, target in targets.items():
        samples = trnoise.uniform(columns["time"], columns[name], step / 2, 0.0, stop)
        spectrum = trnoise.welch(samples, step / 2)
        error = trnoise.error_db(trnoise.band_power(spectrum, low, high),
                                 trnoise.expected_power(spectrum, low, high, target))
        _, sigma = trnoise.spread(spectrum, low, high, target)
        assert sigma < 0.25, name
        assert abs(error) < 1.0, f"{name}: {error:+.3f} dB"
