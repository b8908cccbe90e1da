import numpy as np

from . import MeasureError
from .interpolation import crossing


def rising_edges(time, clock):
    low, high = clock.min(), clock.max()
    if not high > low:
        raise MeasureError("clock never toggles")
    middle = (low + high) / 2

    below = clock < middle
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    return crossing(time[index], time[index + 1], clock[index], clock[index + 1], middle)


def step_time(time, signal):
    change = signal[-1] - signal[0]
    if change == 0:
        raise MeasureError("input never steps")

    index = int(np.argmax(np.abs(signal - signal[0]) > abs(change) / 2))
    level = signal[0] + change / 2
    return float(crossing(time[index - 1], time[index], signal[index - 1], signal[index], level))


def settle_time(time, signal, final, tolerance):
    distance = np.abs(signal - final) - tolerance * abs(final)
    index = int(np.argmax(distance <= 0))
    if index == 0:
        return float(time[0])
    return float(crossing(time[index - 1], time[index], distance[index - 1], distance[index], 0.0))
