import sys

import numpy as np


class MeasureError(Exception):
    """A record or a check that gives no figure."""


def report(label, compute):
    """Print the figures that compute() returns, one a line, and return 0; or print on stderr why
    there are none, after label, and return 1. A figure that is not finite gives none."""
    try:
        with np.errstate(all="raise"):
            figures = list(compute())
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except Exception as error:
        reason = str(error) if isinstance(error, MeasureError) else f"{type(error).__name__}: {error}"
        print(f"{label}: {' '.join(reason.split())}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {float(value):.10g}")
    return 0
