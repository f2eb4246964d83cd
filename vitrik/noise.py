import math
import re

import numpy as np

from vitrik import ngspice

# constants as ngspice has them, for hand figures that match its noise sources
BOLTZMANN = 1.38064852e-23
KELVIN = 273.15
EPSILON0 = 8.85418e-12
ELEMENTARY_CHARGE = 1.602176634e-19
ELEMENT_NAME = re.compile(r"^[A-Za-z0-9_]+$")
NODE_NAME = re.compile(r"^[A-Za-z0-9_.]+$")


class NoiseError(ValueError):
    pass


def kelvin(temp):
    return temp + KELVIN


# noise efficiency factor of an input-referred rms noise over a band, with the whole supply current
def nef(rms, current, temp, band):
    for value, what in ((rms, "rms noise"), (current, "supply current"), (band, "band")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise NoiseError(f"{what} must be a positive number, got {value!r}")
    thermal = BOLTZMANN * kelvin(temp) / ELEMENTARY_CHARGE
    return rms * math.sqrt(2 * current / (math.pi * thermal * 4 * BOLTZMANN * kelvin(temp) * band))


def resistor_current_density(resistance, temp):
    if not resistance > 0:
        raise NoiseError(f"resistance must be positive, got {resistance!r}")
    return 4 * BOLTZMANN * kelvin(temp) / resistance


def resistor_voltage_density(resistance, temp):
    return resistor_current_density(resistance, temp) * resistance**2


def oxide_capacitance(toxe, epsrox=3.9):
    return epsrox * EPSILON0 / toxe


# a zero-volt source shorts a resistor of value R, which then carries neither DC current nor signal, and a
# unity cccs copies its thermal noise current from node_a to node_b with an infinite output impedance.
# the resistor has no temperature coefficient and takes the circuit temperature, giving 4kT/R at every corner.
def noise_only(name, node_a, node_b, resistance):
    if not ELEMENT_NAME.match(str(name)):
        raise NoiseError(f"noise element name {name!r} must be letters, digits and underscores")
    for node in (node_a, node_b):
        if not NODE_NAME.match(str(node)):
            raise NoiseError(f"node {node!r} of noise element {name} is not a plain node name")
    if node_a == node_b:
        raise NoiseError(f"noise element {name} has both ends on {node_a}")
    if isinstance(resistance, bool) or not isinstance(resistance, (int, float)) or not (math.isfinite(resistance) and resistance > 0):
        raise NoiseError(f"noise element {name}: resistance must be a positive number, got {resistance!r}")
    return "\n".join([
        f"rnoise_{name} noise_{name} 0 {resistance:.9g}",
        f"vnoise_{name} noise_{name} 0 dc 0",
        f"fnoise_{name} {node_a} {node_b} vnoise_{name} 1",
    ])


# wrdata noise output

# ngspice writes amplitude densities, so each column is squared
def read_densities(path, names):
    table = ngspice.read_table(path)
    if "frequency" not in table:
        raise NoiseError(f"{path}: no frequency column")
    missing = [name for name in names if name not in table]
    if missing:
        raise NoiseError(f"{path}: missing vectors {', '.join(missing)}")
    frequency = table["frequency"]
    if len(frequency) < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies must be positive and rising")
    densities = {"frequency": frequency}
    for name in names:
        amplitude = table[name]
        negative = np.flatnonzero(amplitude < 0)
        if negative.size:
            raise NoiseError(f"{path}: {name} is negative ({amplitude[negative[0]]:g}) "
                             f"at {frequency[negative[0]]:g} Hz")
        densities[name] = amplitude**2
    return densities


# flicker fit

# density = coefficient / f**exponent by least squares in log-log, failing when a point strays off the line
def fit_power_law(frequency, density, tolerance=0.01):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 3:
        raise NoiseError("a power-law fit needs at least three matching frequency and density points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("a power-law fit got a nan or infinite value")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise NoiseError("a power-law fit needs positive frequencies and densities")
    slope, intercept = np.polyfit(np.log(frequency), np.log(density), 1)
    residual = np.abs(np.expm1(np.log(density) - (intercept + slope * np.log(frequency))))
    if residual.max() > tolerance:
        worst = int(residual.argmax())
        raise NoiseError(f"density is no power law of frequency: {residual[worst]:.1%} off the fit "
                         f"at {frequency[worst]:g} Hz")
    return float(np.exp(intercept)), float(-slope)
