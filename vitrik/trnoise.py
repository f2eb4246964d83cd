import math
from dataclasses import dataclass

import numpy as np

# the chopped bench's own time step, which noise_static proves from 10 kHz to 60 kHz
CHOP_STEP = 2e-6
# ngspice takes the flicker exponent of trnoise from the open interval 0 to 2
EXPONENTS = (0.3, 1.7)
EXPONENT_GRID = 0.01
LEAST_FIT_POINTS = 5
SEGMENTS = 7
LEAST_BINS = 10
# correlation of Hann segments reaches two bins to each side, and overlap reaches one segment
SPREAD_BINS = 4


class TrnoiseError(ValueError):
    pass


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise TrnoiseError(f"{what} must be a positive number, got {value!r}")
    return float(value)


# amplitudes

# trnoise draws one gaussian sample of rms NA every NT and joins the samples by straight lines, so its
# one-sided density is 2*NA^2*NT*sinc(f*NT)^4, flat at 2*NA^2*NT well below 1/NT
def white_amplitude(density, step):
    return math.sqrt(_positive(density, "white density") / (2 * _positive(step, "time step")))


# ngspice filters gaussian samples of rms NAMP by Kasdin's (1 - z^-1)^(-alpha/2) and joins them by
# straight lines, so its one-sided density is 2*NT*NAMP^2*sinc(f*NT)^4/(2*sin(pi*f*NT))^alpha, which
# is K/f^alpha with K = 2*NAMP^2*NT^(1 - alpha)/(2*pi)^alpha well below 1/NT
def flicker_amplitude(coefficient, exponent, step):
    coefficient = _positive(coefficient, "flicker coefficient")
    exponent = _positive(exponent, "flicker exponent")
    if not exponent < 2:
        raise TrnoiseError(f"flicker exponent {exponent:g} is outside the 0 to 2 that trnoise takes")
    step = _positive(step, "time step")
    return math.sqrt(coefficient * (2 * math.pi) ** exponent / (2 * step ** (1 - exponent)))


@dataclass
class Fit:
    white: float
    coefficient: float
    exponent: float
    low: float
    high: float
    rms_misfit: float
    worst_misfit: float
    worst_frequency: float

    def source(self, step):
        return (f"trnoise({white_amplitude(self.white, step):.9e} {step:.9g} {self.exponent:.6f} "
                f"{flicker_amplitude(self.coefficient, self.exponent, step):.9e})")


# density fit

def _linear_fit(frequency, density, exponent):
    # white and flicker parts by least squares in relative terms, for one exponent
    basis = np.stack([np.ones_like(frequency), frequency ** -exponent], axis=1) / density[:, None]
    (white, coefficient), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    misfit = basis @ np.array([white, coefficient]) - 1
    return float(white), float(coefficient), misfit


# white + K/f^alpha, least squares of the relative misfit, the exponent searched on a grid and refined
def fit_density(frequency, density, low, high):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise TrnoiseError("frequencies and densities must be two matching lists")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise TrnoiseError("the density to fit holds a nan or infinite value")
    if not 0 < low < high:
        raise TrnoiseError(f"fit band {low!r} to {high!r} Hz is no band")
    if frequency.size == 0 or frequency[0] > low or frequency[-1] < high:
        raise TrnoiseError(f"the density does not reach over {low:g} to {high:g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    frequency, density = frequency[inside], density[inside]
    if frequency.size < LEAST_FIT_POINTS:
        raise TrnoiseError(f"{frequency.size} points from {low:g} to {high:g} Hz, at least {LEAST_FIT_POINTS} needed")
    if np.any(density <= 0):
        raise TrnoiseError("the density to fit is zero or negative somewhere")

    def score(exponent):
        return float(np.sqrt(np.mean(_linear_fit(frequency, density, exponent)[2] ** 2)))

    grid = np.arange(EXPONENTS[0], EXPONENTS[1] + EXPONENT_GRID / 2, EXPONENT_GRID)
    scores = [score(exponent) for exponent in grid]
    best = int(np.argmin(scores))
    if best in (0, grid.size - 1):
        raise TrnoiseError(f"the flicker exponent runs to the end of the {EXPONENTS[0]:g} to {EXPONENTS[1]:g} "
                           f"searched, so the density is no white and flicker sum")
    # golden section between the grid neighbours of the best point
    left, right = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        inner_left, inner_right = right - ratio * (right - left), left + ratio * (right - left)
        if score(inner_left) < score(inner_right):
            right = inner_right
        else:
            left = inner_left
    exponent = (left + right) / 2
    white, coefficient, misfit = _linear_fit(frequency, density, exponent)
    if not (white > 0 and coefficient > 0):
        raise TrnoiseError(f"the fit gives a white part of {white:g} and a flicker part of {coefficient:g}, "
                           f"both must be positive")
    worst = int(np.argmax(np.abs(misfit)))
    return Fit(white, coefficient, float(exponent), float(low), float(high),
               float(np.sqrt(np.mean(misfit ** 2))), float(abs(misfit[worst])), float(frequency[worst]))


# band power of a record

@dataclass
class Spectrum:
    frequency: np.ndarray
    density: np.ndarray
    resolution: float
    segment: int
    segments: int
    step: float
    window: object = np.hanning


def uniform(time, value, step, start, stop):
    # linear interpolation of the simulator's points onto a uniform grid from start to stop
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise TrnoiseError("a record needs matching time and value lists of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise TrnoiseError("the record holds a nan or infinite value")
    if np.any(np.diff(time) < 0):
        raise TrnoiseError("time does not increase monotonically")
    step = _positive(step, "resample step")
    # the simulator's last time point can fall a rounding error short of the stop time
    slack = 1e-9 * (time[-1] - time[0])
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise TrnoiseError(f"window {start:.6g} to {stop:.6g} s lies outside the record "
                           f"{time[0]:.6g} to {time[-1]:.6g} s")
    count = int(math.floor((stop - start) / step * (1 + 1e-12))) + 1
    grid = start + step * np.arange(count)
    return np.interp(grid, time, value)


# Welch average of windowed segments that overlap by half, one-sided, in units^2/Hz; a single plain
# segment keeps every bin independent where the record holds nothing but noise and whole periods
def welch(samples, step, segments=SEGMENTS, window=np.hanning):
    samples = np.asarray(samples, dtype=float)
    step = _positive(step, "sample step")
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise TrnoiseError(f"segment count must be a positive whole number, got {segments!r}")
    length = 2 * samples.size // (segments + 1)
    length -= length % 2
    if length < 16:
        raise TrnoiseError(f"{samples.size} samples are too few for {segments} segments")
    shape = window
    window = shape(length)
    total = np.zeros(length // 2 + 1)
    for index in range(segments):
        piece = samples[index * length // 2: index * length // 2 + length]
        piece = piece - piece.mean()
        total += np.abs(np.fft.rfft(piece * window)) ** 2
    density = 2 * step * total / segments / np.sum(window ** 2)
    density[[0, -1]] /= 2
    resolution = 1 / (length * step)
    return Spectrum(np.arange(density.size) * resolution, density, resolution, length, segments, step, shape)


def band(spectrum, low, high):
    if not 0 < low < high:
        raise TrnoiseError(f"band {low!r} to {high!r} Hz is no band")
    inside = (spectrum.frequency >= low) & (spectrum.frequency <= high)
    if inside.sum() < LEAST_BINS:
        raise TrnoiseError(f"{inside.sum()} bins of {spectrum.resolution:g} Hz from {low:g} to {high:g} Hz, "
                           f"at least {LEAST_BINS} needed")
    if high > 0.5 / spectrum.step:
        raise TrnoiseError(f"band edge {high:g} Hz lies above half the sample rate {0.5 / spectrum.step:g} Hz")
    return inside


def band_power(spectrum, low, high):
    inside = band(spectrum, low, high)
    return float(np.sum(spectrum.density[inside]) * spectrum.resolution)


# spread of a band power from the degrees of freedom of the Welch estimate

def _correlations(length, segments, shape=np.hanning):
    # squared correlation of two periodogram bins, by their bin and segment distance, for a flat density
    window = shape(length)
    power = np.sum(window ** 2)
    phase = np.exp(-2j * np.pi * np.outer(np.arange(-SPREAD_BINS, SPREAD_BINS + 1), np.arange(length)) / length)
    shifted = np.zeros(length)
    shifted[: length - length // 2] = window[length // 2:]
    same = np.abs(phase @ (window * window)) ** 2 / power ** 2
    overlap = np.abs(phase @ (window * shifted)) ** 2 / power ** 2 if segments > 1 else np.zeros_like(same)
    return same, overlap


# with S_k the expected density in bin k and c(m, d) the squared correlation of bins d apart in segments
# m apart, var(P)/P^2 = sum over segment pairs and bin pairs of c*S_k*S_l / (K*sum S_k)^2 for K segments,
# which is 2/nu for nu degrees of freedom; sigma in dB is 10/ln(10)*sqrt(2/nu)
def spread(spectrum, low, high, density):
    inside = band(spectrum, low, high)
    densities = expected_densities(spectrum.frequency[inside], density)
    same, overlap = _correlations(spectrum.segment, spectrum.segments, spectrum.window)
    count = spectrum.segments
    weight = count * same + 2 * (count - 1) * overlap
    total = 0.0
    for offset, factor in zip(range(-SPREAD_BINS, SPREAD_BINS + 1), weight):
        shift = abs(offset)
        total += factor * np.sum(densities[shift:] * densities[: densities.size - shift])
    relative = total / (count * np.sum(densities)) ** 2
    return 2 / relative, 10 / math.log(10) * math.sqrt(relative)


def expected_densities(frequency, density):
    values = np.asarray(density(frequency), dtype=float)
    if values.shape != np.shape(frequency):
        raise TrnoiseError("the expected density must give one value a bin")
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise TrnoiseError("the expected density must be positive in every bin of the band")
    return values


# the same bins summed over the expected density, which is what the Welch sum estimates
def expected_power(spectrum, low, high, density):
    inside = band(spectrum, low, high)
    return float(np.sum(expected_densities(spectrum.frequency[inside], density)) * spectrum.resolution)


class LogLog:
    # a simulated density read between its points in log-log, never beyond its ends
    def __init__(self, frequency, density):
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
        if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
            raise TrnoiseError("a density needs matching frequency and value lists of at least two points")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
            raise TrnoiseError("the density holds a nan or infinite value")
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise TrnoiseError("frequencies must be positive and rising")
        if np.any(density <= 0):
            raise TrnoiseError("the density is zero or negative somewhere, so it has no log")
        self.frequency, self.density = frequency, density

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency < self.frequency[0]) or np.any(frequency > self.frequency[-1]):
            raise TrnoiseError(f"a frequency lies outside the density's {self.frequency[0]:g} to "
                               f"{self.frequency[-1]:g} Hz")
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(self.density)))


def error_db(measured, expected):
    measured = _positive(measured, "transient band power")
    expected = _positive(expected, ".noise band power")
    return 10 * math.log10(measured / expected)
