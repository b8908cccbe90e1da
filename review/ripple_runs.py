"""Figures of the ripple-loop review runs: python3 review/ripple_runs.py clock|overdrive|ref_step|envelope."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, report  # noqa: E402
from measure.averages import period_averages, window, window_average  # noqa: E402
from measure.benches import ENABLE_SWING, period_ripples  # noqa: E402
from measure.edges import last_rise, rising_edges  # noqa: E402
from measure.records import read_record  # noqa: E402

GAIN = 100.0
FLAG_SWING = 1.0
RIPPLE_BAND = 0.1
FINAL_PERIODS = 5
AVERAGE_BAND = 1e-3
PERIODS_AFTER = 30
CLIP_HEADROOM = 0.15
FIT_FLOOR = 0.1
TAIL_FLOOR = 0.01
EDGE_KICK = 1e-6


def falling_edges(time, level):
    return rising_edges(time, -level)


def flag_edges(name, time, level):
    """Rising and falling crossings of a logic node at the middle of its swing."""
    if not np.ptp(level) >= FLAG_SWING:
        raise MeasureError(f"{name} moves {np.ptp(level):g} V, at least {FLAG_SWING:g} V needed")
    middle = (level.min() + level.max()) / 2
    high = level > middle
    crossings = []
    for index in np.nonzero(high[:-1] != high[1:])[0]:
        fraction = (middle - level[index]) / (level[index + 1] - level[index])
        crossings.append((time[index] + fraction * (time[index + 1] - time[index]), bool(high[index + 1])))
    rises = np.array([at for at, rising in crossings if rising])
    falls = np.array([at for at, rising in crossings if not rising])
    return rises, falls, high


def first_after(times, at, end=np.inf):
    later = times[(times > at) & (times < end)]
    return float(later[0]) if len(later) else None


def periods_from(edges, at, name, needed=PERIODS_AFTER):
    """Rising clock edges from the first one at or after a time, with at least the needed whole periods."""
    chosen = edges[edges >= at]
    if len(chosen) < needed + 1:
        raise MeasureError(f"{name}: {max(len(chosen) - 1, 0)} whole periods after {at * 1e6:.3f} us, "
                           f"{needed} needed")
    return chosen


def periods_before(name, edges, at, what):
    """Rising clock edges that bound the last whole periods before a time."""
    before = edges[edges <= at][-FINAL_PERIODS - 1:]
    if len(before) < FINAL_PERIODS + 1:
        raise MeasureError(f"{name}: {len(before) - 1} whole periods before {what}, {FINAL_PERIODS} needed")
    return before


def chord_ripples(time, values, edges):
    """Peak-to-peak ripple of each whole period about the straight line between its end values.

    The line takes out the steady part of a recovering output, which plain peak to peak would count as ripple;
    the curvature of a fast recovery still counts."""
    ripples = []
    for start, stop in zip(edges[:-1], edges[1:]):
        t, y = window(time, values, start, stop)
        ripples.append(np.ptp(y - y[0] - (y[-1] - y[0]) * (t - start) / (stop - start)))
    return np.array(ripples)


def ripple_settle(name, ripples, edges, start, end):
    """Largest and final per-period ripple, and when it stays within the band of its final value after start.

    A ripple still outside the band in the last periods gives the rest of the run, flagged as a bound."""
    final = float(np.mean(ripples[-FINAL_PERIODS:]))
    if not final > 0:
        raise MeasureError(f"{name}: no ripple in the last {FINAL_PERIODS} periods")
    outside = np.nonzero(np.abs(ripples - final) > RIPPLE_BAND * final)[0]
    settled = outside[-1] + 1 if len(outside) else 0
    if len(ripples) - settled < FINAL_PERIODS:
        print(f"{name}: ripple still moving in the last {FINAL_PERIODS} periods, settling time is a lower bound",
              file=sys.stderr)
        return float(ripples.max()), end - start, final, 1.0
    return float(ripples.max()), max(0.0, edges[settled] - start), final, 0.0


def average_settle(name, time, output, edges, target, start):
    """Largest per-period deviation from the target, and the end of the last period outside the band after start.

    Settling is resolved to whole periods; a run in band from the first period gives that period's end. An output
    still outside the band in the last periods gives the rest of the run, flagged as a bound."""
    deviations = np.abs(period_averages(time, output, edges) - target)
    outside = np.nonzero(deviations > AVERAGE_BAND)[0]
    if len(outside) and len(deviations) - (outside[-1] + 1) < FINAL_PERIODS:
        print(f"{name}: output average still outside {AVERAGE_BAND * 1e3:g} mV in the last {FINAL_PERIODS} "
              f"periods, settling time is a lower bound", file=sys.stderr)
        return float(deviations.max()), edges[-1] - start, 1.0
    last = outside[-1] + 1 if len(outside) else 1
    return float(deviations.max()), edges[last] - start, 0.0


def level(time, values, edges):
    return window_average(time, values, edges[0], edges[-1])


def enable_edge(name, time, rrl):
    try:
        return last_rise(time, rrl, ENABLE_SWING)
    except MeasureError as error:
        raise MeasureError(f"{name}: rrl {error}") from None


def target_output(name, time, source, start, stop):
    source = window_average(time, source, start, stop)
    if not abs(source) > 0:
        raise MeasureError(f"{name}: no input")
    return GAIN * source


def released_before(name, time, rst, enabled, at):
    _, falls, _ = flag_edges(f"{name}: rst", time, rst)
    if first_after(falls, enabled, at) is None:
        raise MeasureError(f"{name}: rst never falls between rrl's edge and {at * 1e6:.3f} us, "
                           f"the loop never ran")


def single_step(name, time, signal, what):
    rises, falls = rising_edges(time, signal), falling_edges(time, signal)
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"{name}: {what} rises {len(rises)} and falls {len(falls)} times, once each expected")
    return float(rises[0]), float(falls[0])


def clock(directory):
    name = "d5_clock.dat"
    record = read_record(directory, name, ["time", "vout", "vin", "clk", "rrl", "vi", "rst"])
    time, output, vi, rst = (record.column(column) for column in ("time", "vout", "vi", "rst"))
    clk = record.column("clk")

    # the one gap in the clock
    edges = rising_edges(time, clk)
    period = float(np.median(np.diff(edges)))
    gaps = np.nonzero(np.diff(edges) > 1.5 * period)[0]
    if len(gaps) != 1:
        raise MeasureError(f"{name}: the clock stops {len(gaps)} times, once expected")
    restart = edges[gaps[0] + 1]
    falls = falling_edges(time, clk)
    stop = float(falls[falls < restart][-1])

    enabled = enable_edge(name, time, record.column("rrl"))
    released_before(name, time, rst, enabled, stop)
    rises, falls, _ = flag_edges(f"{name}: rst", time, rst)

    # reset on the lost clock, and release on its return
    reset = first_after(rises, stop, restart)
    reset_bound = float(reset is None)
    reset = restart if reset is None else reset
    release = first_after(falls, restart)
    if release is None:
        raise MeasureError(f"{name}: rst never falls after the clock restarts")

    # skip the kick of the sense chopper at the last edge and of the reset switches at rst's edge
    figures = [
        ("loss_reset_us", (reset - stop) * 1e6),
        ("loss_reset_periods", (reset - stop) / period),
        ("loss_reset_bound", reset_bound),
        ("vi_stopped_mv", np.abs(window(time, vi, stop + EDGE_KICK, reset)[1]).max() * 1e3),
    ]
    if not reset_bound:
        figures.append(("vi_held_mv", np.abs(window(time, vi, reset + EDGE_KICK, restart)[1]).max() * 1e3))

    after = periods_from(edges, restart, name)
    target = target_output(name, time, record.column("vin"), after[0], after[-1])
    ripples = chord_ripples(time, output, after)
    peak, settle, final, settle_bound = ripple_settle(name, ripples, after, restart, time[-1])
    deviation, _, _ = average_settle(name, time, output, after, target, restart)
    return figures + [
        ("restart_release_us", (release - restart) * 1e6),
        ("ripple_peak_mv", peak * 1e3),
        ("ripple_settle_us", settle * 1e6),
        ("ripple_settle_bound", settle_bound),
        ("ripple_final_mv", final * 1e3),
        ("average_deviation_mv", deviation * 1e3),
    ]


def overdrive(directory):
    name = "d5_overdrive.dat"
    record = read_record(directory, name, ["time", "vout", "vin", "headroom", "clk", "rrl", "vi", "rst", "ib"])
    time, output, source, vi, rst = (record.column(column) for column in ("time", "vout", "vin", "vi", "rst"))
    edges = rising_edges(time, record.column("clk"))
    period = float(np.median(np.diff(edges)))
    overdriven, released = single_step(name, time, source, "the input")

    enabled = enable_edge(name, time, record.column("rrl"))
    released_before(name, time, rst, enabled, overdriven)
    rises, falls, high = flag_edges(f"{name}: rst", time, rst)
    before = periods_before(name, edges, overdriven, "the overdrive")

    # clipped: output within the headroom of vdd, until it leaves after the release
    headroom = record.column("headroom")
    clip_start = first_after(time[headroom < CLIP_HEADROOM], overdriven, released)
    if clip_start is None:
        raise MeasureError(f"{name}: the output never comes within {CLIP_HEADROOM:g} V of vdd")
    clip_end = first_after(time[headroom >= CLIP_HEADROOM], released)
    if clip_end is None:
        raise MeasureError(f"{name}: the output is still clipped at the end of the run")
    inside = (time >= clip_start) & (time <= released)
    high_share = np.count_nonzero(high & inside) / np.count_nonzero(inside)

    # held: high from one period into the clip until the input comes back
    held = float(np.all(high[(time >= clip_start + period) & (time <= released)]))
    reset = first_after(rises, overdriven, released)
    release = first_after(falls, released)
    if release is None:
        raise MeasureError(f"{name}: rst never falls after the release")

    # from the first whole period after the output leaves the clip
    after = periods_from(edges, clip_end, name)
    target = target_output(name, time, source, after[0], after[-1])
    ripples = chord_ripples(time, output, after)
    peak, settle, final, settle_bound = ripple_settle(name, ripples, after, released, time[-1])
    deviation, recover, recover_bound = average_settle(name, time, output, after, target, released)
    windup = np.abs(period_averages(time, vi, after) - level(time, vi, after[-FINAL_PERIODS - 1:]))
    figures = [("clip_us", (clip_end - clip_start) * 1e6), ("rst_held", held), ("rst_high_pct", high_share * 100)]
    if reset is not None:
        kept = edges[(edges > reset) & (edges < released)]
        figures += [
            ("reset_after_clip_us", (reset - clip_start) * 1e6),
            ("vi_entry_mv", np.abs(window(time, vi, overdriven, reset)[1]).max() * 1e3),
            ("vi_clipped_mv", np.abs(period_averages(time, vi, kept)).max() * 1e3),
        ]
    figures += [
        ("release_rst_us", (release - released) * 1e6),
        ("release_headroom_mv", np.interp(release, time, headroom) * 1e3),
        ("vi_release_mv", windup.max() * 1e3),
        ("ripple_before_mv", float(np.mean(chord_ripples(time, output, before))) * 1e3),
        ("ripple_peak_mv", peak * 1e3),
        ("ripple_settle_us", settle * 1e6),
        ("ripple_settle_bound", settle_bound),
        ("ripple_final_mv", final * 1e3),
        ("average_deviation_mv", deviation * 1e3),
        ("recover_us", recover * 1e6),
        ("recover_bound", recover_bound),
    ]
    for node in ("vi", "ib"):
        figures += [(f"{node}_before_mv", level(time, record.column(node), before) * 1e3),
                    (f"{node}_final_mv", level(time, record.column(node), after[-FINAL_PERIODS - 1:]) * 1e3)]
    return figures


def ref_step(directory):
    name = "d5_ref_step.dat"
    record = read_record(directory, name, ["time", "vout", "vin", "level", "clk", "rrl", "vi", "rst", "ib"])
    time, output, vi, rst = (record.column(column) for column in ("time", "vout", "vi", "rst"))
    edges = rising_edges(time, record.column("clk"))
    steps = rising_edges(time, record.column("level"))
    if len(steps) != 1 or len(falling_edges(time, record.column("level"))):
        raise MeasureError(f"{name}: ref steps {len(steps)} times, once upward expected")
    step = float(steps[0])

    enabled = enable_edge(name, time, record.column("rrl"))
    released_before(name, time, rst, enabled, step)
    rises, _, _ = flag_edges(f"{name}: rst", time, rst)
    before = periods_before(name, edges, step, "the step")
    vi_before = level(time, vi, before)

    # from the period that holds the step; its ripple is the step itself
    after = periods_from(edges, before[-1], name, PERIODS_AFTER + 1)
    target = target_output(name, time, record.column("vin"), after[0], after[-1])
    deviation, settle, settle_bound = average_settle(name, time, output, after, target, step)
    ripples = chord_ripples(time, output, after[1:])
    peak, ripple_settle_time, final, ripple_bound = ripple_settle(name, ripples, after[1:], step, time[-1])
    later = time >= step
    figures = [
        ("step_deviation_mv", deviation * 1e3),
        ("step_settle_us", settle * 1e6),
        ("step_settle_bound", settle_bound),
        ("step_spike_mv", np.abs(output[later] - target).max() * 1e3),
        ("ripple_before_mv", float(np.mean(chord_ripples(time, output, before))) * 1e3),
        ("ripple_peak_mv", peak * 1e3),
        ("ripple_settle_us", ripple_settle_time * 1e6),
        ("ripple_settle_bound", ripple_bound),
        ("ripple_final_mv", final * 1e3),
        ("vi_step_mv", np.abs(period_averages(time, vi, after) - vi_before).max() * 1e3),
        ("rst_tripped", float(first_after(rises, step) is not None)),
    ]
    for node in ("vi", "ib"):
        figures += [(f"{node}_before_mv", level(time, record.column(node), before) * 1e3),
                    (f"{node}_final_mv", level(time, record.column(node), after[-FINAL_PERIODS - 1:]) * 1e3)]
    return figures


def decay_ratio(excess):
    return float(np.exp(np.polyfit(np.arange(len(excess)), np.log(excess), 1)[0]))


def envelope(directory):
    name = "d6_envelope.dat"
    record = read_record(directory, name, ["time", "vout", "clk", "rrl"])
    time, output = record.column("time"), record.column("vout")
    edges = rising_edges(time, record.column("clk"))
    period = float(np.median(np.diff(edges)))
    enabled = enable_edge(name, time, record.column("rrl"))
    after = periods_from(edges, enabled, name)
    ripples = period_ripples(time, output, after)
    _, settle, final, settle_bound = ripple_settle(name, ripples, after, enabled, time[-1])

    # decay of the excess over the final ripple, fitted while it stands well above the band
    excess = ripples - final
    if not excess[0] > RIPPLE_BAND * final:
        raise MeasureError(f"{name}: first period's ripple {ripples[0] * 1e3:.3g} mV is already within "
                           f"{RIPPLE_BAND:.0%} of the final {final * 1e3:.3g} mV, nothing to fit")
    below = np.nonzero(excess < FIT_FLOOR * excess[0])[0]
    if not len(below) or below[0] < 3:
        raise MeasureError(f"{name}: the excess ripple does not fall below {FIT_FLOOR:.0%} of its first value "
                           f"after at least three periods, no decay to fit")
    count = below[0]
    ratio = decay_ratio(excess[:count])
    if not ratio < 1:
        raise MeasureError(f"{name}: ripple ratio per period {ratio:.4g}, the envelope does not decay")
    figures = [
        ("ripple_first_mv", ripples[0] * 1e3),
        ("ratio_per_period", ratio),
        ("fit_periods", float(count)),
        ("fu_khz", -np.log(ratio) / (2 * np.pi * period) * 1e-3),
    ]

    # the small-signal tail, where the loop is nearly linear
    ending = np.nonzero(excess < TAIL_FLOOR * excess[0])[0]
    if len(ending) and ending[0] - count >= 3 and (tail := decay_ratio(excess[count:ending[0]])) < 1:
        figures.append(("fu_tail_khz", -np.log(tail) / (2 * np.pi * period) * 1e-3))
    return figures + [
        ("ripple_settle_us", settle * 1e6),
        ("ripple_settle_bound", settle_bound),
        ("ripple_final_mv", final * 1e3),
    ]


RUNS = {"clock": clock, "overdrive": overdrive, "ref_step": ref_step, "envelope": envelope}


def main(argv, runs=RUNS, name="ripple_runs"):
    def compute():
        if len(argv) != 1 or argv[0] not in runs:
            raise MeasureError(f"one of {' '.join(runs)} expected")
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasureError("SIGNOFF_DIR is not set")
        return runs[argv[0]](directory)

    return report(f"{name} {' '.join(argv)}", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
