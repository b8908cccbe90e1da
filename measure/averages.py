import numpy as np

from . import MeasureError


def trapezoid(x, y):
    total = np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2)
    return complex(total) if np.iscomplexobj(total) else float(total)


def window(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside the record")

    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, stop, side="left")
    t = np.concatenate(([start], time[first:last], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[first:last], [np.interp(stop, time, values)]))
    return t, y


def window_average(time, values, start, stop):
    t, y = window(time, values, start, stop)
    return trapezoid(t, y) / (stop - start)


def line_amplitude(time, values, start, stop, frequency, points_per_period=100):
    """Peak amplitude of one spectral line, from a window of whole periods of it."""
    t, y = window(time, values, start, stop)

    # the record is linear between its points, the exponential is not
    dense = np.union1d(t, np.linspace(start, stop, int(round((stop - start) * frequency * points_per_period)) + 1))
    y = np.interp(dense, t, y)

    # a window a little short of whole periods would leak the mean into the line
    y = y - trapezoid(dense, y) / (stop - start)
    return 2 * abs(trapezoid(dense, y * np.exp(-2j * np.pi * frequency * dense))) / (stop - start)


def period_average(time, values, edges, first, count):
    if first < 0 or first + count >= len(edges):
        raise MeasureError(f"periods {first} to {first + count} wanted, the record has {max(len(edges) - 1, 0)}")
    return window_average(time, values, edges[first], edges[first + count])


def period_averages(time, values, edges):
    return np.array([window_average(time, values, start, stop) for start, stop in zip(edges[:-1], edges[1:])])
