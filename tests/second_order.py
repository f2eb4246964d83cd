import math

import numpy as np


def damping(overshoot):
    decay = -math.log(overshoot)
    return decay / math.hypot(math.pi, decay)


def response(scaled, zeta):
    scaled = np.maximum(scaled, 0)
    ringing = np.sin(math.sqrt(1 - zeta**2) * scaled + math.acos(zeta))
    return 1 - np.exp(-zeta * scaled) / math.sqrt(1 - zeta**2) * ringing


def hand_settle(zeta):
    # in units of 1/omega, so a settling time scales with the chosen omega
    scaled = np.arange(0, math.log(1e4 / math.sqrt(1 - zeta**2)) / zeta, 1e-5)
    return scaled[np.abs(response(scaled, zeta) - 1) > 1e-3][-1]
