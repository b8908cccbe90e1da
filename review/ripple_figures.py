"""Figures of the ripple loop's review decks: python3 review/ripple_figures.py startup_state|drift|states."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.averages import period_averages, window  # noqa: E402
from measure.benches import ENABLE_SWING  # noqa: E402
from measure.edges import first_edge_after, last_rise, rising_edges, settle_time  # noqa: E402
from measure.interpolation import crossing  # noqa: E402
from measure.records import read_record  # noqa: E402

import ripple_runs  # noqa: E402

RAMP_TOLERANCE = 1e-3
CSENSE = 4e-12
CINT = 10e-12
DRIFT_SKIP = 2
DRIFT_PERIODS = 8
LOW_FIRST = 20
LOW_LAST = 30
HIGH_PERIODS = 10
HIGH_SKIP = 15


def falls(time, level, threshold, after):
    above = level > threshold
    index = np.nonzero(above[:-1] & ~above[1:] & (time[1:] > after))[0]
    return [float(crossing(time[i], time[i + 1], level[i], level[i + 1], threshold)) for i in index]


def startup_state(directory):
    record = read_record(directory, "d4_startup.dat", ["time", "vi", "rst", "clk", "vdd"])
    time, supply = record.column("time"), record.column("vdd")
    integrator, reset = record.column("vi"), record.column("rst")
    ramp_end = settle_time(time, supply, supply[-1], RAMP_TOLERANCE)

    # rst counts as low below half of the settled supply
    moments = falls(time, reset, supply[-1] / 2, ramp_end)
    if not moments:
        raise MeasureError(f"d4_startup.dat: rst never falls after the ramp (ends at {reset[-1]:.3g} V)")
    first = moments[0]
    after = time > first
    peak = int(np.argmax(np.abs(integrator[after])))
    return [
        ("ramp_end_us", ramp_end * 1e6),
        ("vi_ramp_mv", np.interp(ramp_end, time, integrator) * 1e3),
        ("rst_ramp_v", np.interp(ramp_end, time, reset)),
        ("vdd_ramp_v", np.interp(ramp_end, time, supply)),
        ("rst_fall_us", (first - ramp_end) * 1e6),
        ("vi_fall_mv", np.interp(first, time, integrator) * 1e3),
        ("rst_falls", len(moments)),
        ("vi_peak_mv", integrator[after][peak] * 1e3),
        ("vi_peak_us", (time[after][peak] - ramp_end) * 1e6),
        ("vi_end_mv", integrator[-1] * 1e3),
        ("rst_end_v", reset[-1]),
    ]


def drift(directory):
    record = read_record(directory, "d7_drift.dat", ["time", "vi", "rst", "clk"])
    time, integrator, reset = record.column("time"), record.column("vi"), record.column("rst")
    edges = rising_edges(time, record.column("clk"))
    threshold = (reset.max() + reset.min()) / 2
    if reset[-1] > threshold:
        raise MeasureError("d7_drift.dat: rst ends high, the integrator never ran")
    moments = falls(time, reset, threshold, time[0])
    if not moments:
        raise MeasureError("d7_drift.dat: rst never falls")
    released = moments[-1]

    first = first_edge_after(edges, released, DRIFT_SKIP)
    averages = period_averages(time, integrator, edges[first:])
    if len(averages) < DRIFT_PERIODS:
        raise MeasureError(f"d7_drift.dat: {len(averages)} whole periods after rst falls, {DRIFT_PERIODS} needed")
    periods = np.arange(len(averages))
    slope, intercept = np.polyfit(periods, averages, 1)
    residual = np.max(np.abs(averages - (slope * periods + intercept)))
    return [
        ("rst_fall_us", released * 1e6),
        ("drift_uv", slope * 1e6),
        ("equivalent_mv", CINT * slope / (2 * CSENSE) * 1e3),
        ("fit_residual_uv", residual * 1e6),
        ("drift_periods", len(averages)),
    ]


def states(directory):
    record = read_record(directory, "ripple_states.dat", ["time", "vout", "clk", "rrl"])
    time, output = record.column("time"), record.column("vout")
    edges = rising_edges(time, record.column("clk"))
    try:
        enabled = last_rise(time, record.column("rrl"), ENABLE_SWING)
    except MeasureError as error:
        raise MeasureError(f"ripple_states.dat: rrl {error}") from None
    if len(edges) <= LOW_LAST or edges[LOW_LAST] > enabled:
        raise MeasureError(f"ripple_states.dat: rrl rises at {enabled * 1e6:.3g} us, before period {LOW_LAST} ends")
    settled = first_edge_after(edges, enabled, HIGH_SKIP)
    if len(edges) - 1 - HIGH_PERIODS < settled:
        raise MeasureError(f"ripple_states.dat: the last {HIGH_PERIODS} periods begin less than {HIGH_SKIP} "
                           f"periods after rrl rises")

    low = np.ptp(window(time, output, edges[LOW_FIRST], edges[LOW_LAST])[1])
    high = np.ptp(window(time, output, edges[-1 - HIGH_PERIODS], edges[-1])[1])
    return [("ripple_low_mv", low * 1e3), ("ripple_high_mv", high * 1e3)]


def main(argv):
    return ripple_runs.main(argv, {"startup_state": startup_state, "drift": drift, "states": states}, "ripple_figures")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
