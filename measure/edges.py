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


def last_rise(time, level, swing):
    low, high = level.min(), level.max()
    if not high - low >= swing:
        raise MeasureError(f"never rises (moves {high - low:g} V, at least {swing:g} V needed)")
    middle = (low + high) / 2

    below = level < middle
    if below[-1]:
        raise MeasureError("ends low")
    index = np.nonzero(below[:-1] & ~below[1:])[0][-1]
    return float(crossing(time[index], time[index + 1], level[index], level[index + 1], middle))


def first_edge_after(edges, at, periods):
    """Index of the first rising edge at least the given whole clock periods after a time."""
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising clock edges, at least 2 needed")
    period = float(np.mean(np.diff(edges)))

    # an edge that lands on the bound only through rounding still counts
    return int(np.searchsorted(edges, at + (periods - 1e-6) * period, side="left"))
