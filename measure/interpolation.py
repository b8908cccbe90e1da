import numpy as np

from . import MeasureError


def crossing(x0, x1, y0, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def loglog(x, y, at):
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at:g} lies outside the record ({x[0]:g} to {x[-1]:g})")
    if np.any(y <= 0):
        raise MeasureError("log-log interpolation of a value that is not positive")
    return float(np.exp(np.interp(np.log(at), np.log(x), np.log(y))))
