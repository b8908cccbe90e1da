import numpy as np

from . import MeasureError
from .interpolation import crossing


def unity_crossover(frequency, magnitude, phase):
    if np.any(magnitude <= 0):
        raise MeasureError("loop gain magnitude is not positive")
    if magnitude[0] < 1:
        raise MeasureError("loop gain starts below 1")

    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falling) == 0:
        raise MeasureError("loop gain never falls through 1")
    i = falling[0]

    # straight lines in log frequency for both gain (in log) and phase
    log_f = np.log(frequency[i:i + 2])
    log_crossover = crossing(log_f[0], log_f[1], np.log(magnitude[i]), np.log(magnitude[i + 1]), 0.0)
    phase_at = phase[i] + (log_crossover - log_f[0]) * (phase[i + 1] - phase[i]) / (log_f[1] - log_f[0])
    return float(np.exp(log_crossover)), float(phase_at)


def phase_margin(phase_at_crossover):
    return 180.0 + phase_at_crossover
