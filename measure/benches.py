import sys

import numpy as np

from . import MeasureError
from .contributions import grouped, read_values
from .averages import line_amplitude, period_average, period_averages, window
from .crossover import phase_margin, unity_crossover
from .edges import first_edge_after, last_rise, rising_edges, settle_time, step_time
from .interpolation import loglog
from .records import read_record

NOMINAL_GAIN = 100.0
SKIP = 24
COUNT = 10
STEP_SKIP = 16
ENABLE_SWING = 1.0
DEAD_FRACTION = 0.1
STEP_TOLERANCE = 0.1
SETTLE_BAND = 1e-3
SETTLE_PERIODS = 5
RAMP_TOLERANCE = 1e-3
BIAS_TOLERANCE = 0.02
NOISE_FREQUENCY = 200e3
RIPPLE_PERIODS = 10
RIPPLE_BAND = 0.1
RIPPLE_LIMIT = 2.5e-3
STEP_PERIODS = 5
STOPPED_INPUT = 1e-3
OFFSET_STEP_SETTLE = 6


def check_alive(name, output, expected):
    if abs(output) < DEAD_FRACTION * abs(expected):
        raise MeasureError(f"{name}: output {output:g} V against {expected:g} V expected, amplifier dead")


def chopped_record(directory, name, skip, columns=()):
    """Record, rising clock edges, rrl's rising edge and the first clock edge skip whole periods after it."""
    record = read_record(directory, name, ["time", "vout", "vin", "clk", "rrl", *columns])
    time = record.column("time")
    edges = rising_edges(time, record.column("clk"))
    try:
        enabled = last_rise(time, record.column("rrl"), ENABLE_SWING)
    except MeasureError as error:
        raise MeasureError(f"{name}: rrl {error}") from None
    return record, edges, enabled, first_edge_after(edges, enabled, skip)


def window_start(directory, name, skip=SKIP):
    return chopped_record(directory, name, skip)[3]


def chopped_averages(directory, name, skip, count, gain, columns=()):
    record, edges, enabled, first = chopped_record(directory, name, skip, columns)
    if len(edges) < first + count + 1:
        raise MeasureError(f"{name}: {len(edges)} rising clock edges, {first + count + 1} needed")

    time = record.column("time")
    output = period_average(time, record.column("vout"), edges, first, count)
    source = period_average(time, record.column("vin"), edges, first, count)
    if source == 0:
        raise MeasureError(f"{name}: input averages to 0")
    check_alive(name, output, gain * source)
    return record, edges, enabled, first, output, source


def period_ripples(time, values, edges):
    return np.array([np.ptp(window(time, values, start, stop)[1]) for start, stop in zip(edges[:-1], edges[1:])])


def ripple_settle(name, time, output, edges, enabled):
    """Time from rrl's edge until the ripple of every whole period stays near its final value, and that value."""
    ripples = period_ripples(time, output, edges)
    if len(ripples) < SETTLE_PERIODS:
        raise MeasureError(f"{name}: {len(ripples)} whole periods, {SETTLE_PERIODS} needed for the final ripple")
    final = float(np.mean(ripples[-SETTLE_PERIODS:]))
    outside = np.nonzero(np.abs(ripples - final) > RIPPLE_BAND * final)[0]
    settled = outside[-1] + 1 if len(outside) else 0

    # a loop that ends above the ripple row's limit, or is still moving, fails the row with the whole run after rrl
    if final > RIPPLE_LIMIT or len(ripples) - settled < SETTLE_PERIODS:
        state = (f"ends at {final * 1e3:.4g} mV, above {RIPPLE_LIMIT * 1e3:g} mV" if final > RIPPLE_LIMIT else
                 f"is still moving in the last {SETTLE_PERIODS} periods")
        print(f"{name}: output ripple {state}, so ripple_settle_us is a lower bound, rrl's rising edge to the end "
              f"of the run", file=sys.stderr)
        return time[-1] - enabled, final
    return max(0.0, edges[settled] - enabled), final


def main(directory, skip=SKIP, count=COUNT):
    record, edges, enabled, first, output, source = chopped_averages(directory, "main.dat", skip, count,
                                                                     NOMINAL_GAIN, ["idd"])
    time = record.column("time")
    supply = period_average(time, record.column("idd"), edges, first, count)
    settle, final = ripple_settle("main.dat", time, record.column("vout"), edges, enabled)
    return [
        ("gain", output / source),
        ("idd_ua", supply * 1e6),
        ("ripple_settle_us", settle * 1e6),
        ("ripple_final_mv", final * 1e3),
    ]


def step_index(name, time, source, edges, start, skip):
    """Number of rising clock edges up to the input step, which must not come before period start."""
    try:
        step = step_time(time, source)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None

    before = int(np.searchsorted(edges, step, side="right"))
    if before - 1 < start:
        raise MeasureError(f"{name}: input steps in period {max(before - 1, 0)}, before period {start}, "
                           f"which begins {skip} whole periods after rrl rises")
    return before


def step_response(name, time, output, source, edges, start, skip, count, settle, step_count):
    """First period of the offset window, the last whole periods before the input step, and the step's gain."""
    before = step_index(name, time, source, edges, start, skip)
    if before - 1 - count < start:
        raise MeasureError(f"{name}: {before - 1 - start} whole periods before the step from period {start}, "
                           f"which begins {skip} whole periods after rrl rises, {count} needed")
    if before + settle + step_count >= len(edges):
        raise MeasureError(f"{name}: too few periods after the step, {settle + step_count} needed")
    first = before - 1 - count
    output_offset = period_average(time, output, edges, first, count)
    source_offset = period_average(time, source, edges, first, count)
    output_step = period_average(time, output, edges, before + settle, step_count)
    source_step = period_average(time, source, edges, before + settle, step_count)

    gain = (output_step - output_offset) / (source_step - source_offset)
    if abs(gain / NOMINAL_GAIN - 1) > STEP_TOLERANCE:
        raise MeasureError(f"{name}: step gain {gain:g}, not {NOMINAL_GAIN:g} within {STEP_TOLERANCE:.0%}")
    return first, gain, output_offset, source_offset


def offset(directory, skip=SKIP, count=COUNT, settle=OFFSET_STEP_SETTLE, step_count=5):
    record, edges, _, start = chopped_record(directory, "offset.dat", skip)
    time, output, source = record.column("time"), record.column("vout"), record.column("vin")
    # the first point of the transient is its operating point, with the clock held low
    if time[0] != 0:
        raise MeasureError(f"offset.dat: begins at {time[0]:g} s, not at the operating point")
    first, gain, output_offset, source_offset = step_response("offset.dat", time, output, source, edges,
                                                              start, skip, count, settle, step_count)

    # ripple with the loop settled, over the last periods before the step
    last = first + count
    if last - RIPPLE_PERIODS < start:
        raise MeasureError(f"offset.dat: the {RIPPLE_PERIODS} periods before the step begin before period {start}, "
                           f"which begins {skip} whole periods after rrl rises")
    begin, end = edges[last - RIPPLE_PERIODS], edges[last]
    ripple = np.ptp(window(time, output, begin, end)[1])
    line = line_amplitude(time, output, begin, end, RIPPLE_PERIODS / (end - begin))

    return [
        ("vos_uv", (output_offset / gain - source_offset) * 1e6),
        ("held_uv", output[0] / gain * 1e6),
        ("ripple_mv", ripple * 1e3),
        ("line_200k_mv", line * 1e3),
    ]


def gain(directory, skip=SKIP, count=COUNT, ideal=NOMINAL_GAIN):
    *_, output_positive, source_positive = chopped_averages(directory, "gain_pos.dat", skip, count, ideal)
    *_, output_negative, source_negative = chopped_averages(directory, "gain_neg.dat", skip, count, ideal)
    if source_positive == source_negative:
        raise MeasureError("gain_pos.dat and gain_neg.dat have the same input")
    measured = (output_positive - output_negative) / (source_positive - source_negative)
    return [("error_pct", (measured / ideal - 1) * 100)]


def loop_margin(directory, name):
    record = read_record(directory, name, ["frequency", "mag", "phase"])
    phase = record.column("phase")

    # a loop gain taken with the wrong sign or in radians starts far from 0 degrees
    if abs(phase[0]) > 90:
        raise MeasureError(f"{name}: phase {phase[0]:g} deg at the lowest frequency, near 0 expected")
    try:
        crossover, phase_at = unity_crossover(record.column("frequency"), record.column("mag"), phase)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None
    return phase_margin(phase_at), crossover


def loop(directory):
    high, high_crossover = loop_margin(directory, "loop_high.dat")
    low, low_crossover = loop_margin(directory, "loop_low.dat")
    worse_crossover = high_crossover if high <= low else low_crossover
    return [
        ("pm_deg", min(high, low)),
        ("pm_high_deg", high),
        ("pm_low_deg", low),
        ("crossover_khz", worse_crossover / 1e3),
    ]


def noise(directory):
    record = read_record(directory, "noise.dat", ["frequency", "inoise_spectrum"])
    try:
        density = loglog(record.column("frequency"), record.column("inoise_spectrum"), NOISE_FREQUENCY)
    except MeasureError as error:
        raise MeasureError(f"noise.dat: {error}") from None
    return [("vn_200k_nv", density * 1e9)]


def swing(directory):
    record = read_record(directory, "swing.dat", ["vdd", "out_high", "out_low"], rows=1, increasing=False)
    supply, high, low = (record.column(name)[-1] for name in ("vdd", "out_high", "out_low"))
    return [("high_mv", (supply - high) * 1e3), ("low_mv", low * 1e3)]


def startup(directory):
    record = read_record(directory, "startup.dat", ["time", "vout", "vin", "clk", "vdd"])
    time, supply = record.column("time"), record.column("vdd")
    ramp_end = settle_time(time, supply, supply[-1], RAMP_TOLERANCE)

    # a target inside the band would let a dead output settle
    target = NOMINAL_GAIN * record.column("vin")[-1]
    if abs(target) <= 10 * SETTLE_BAND:
        raise MeasureError(f"startup.dat: target {target:g} V too close to the reference to tell a dead output")

    edges = rising_edges(time, record.column("clk"))
    averages = period_averages(time, record.column("vout"), edges)
    outside = np.nonzero(np.abs(averages - target) > SETTLE_BAND)[0]
    settled = outside[-1] + 1 if len(outside) else 0

    # a start-up that never settles fails the row with the whole run after the ramp as its figure
    if len(averages) - settled < SETTLE_PERIODS:
        print(f"startup.dat: output never settles within {SETTLE_BAND * 1e3:g} mV of {target:g} V for "
              f"{SETTLE_PERIODS} periods, so settle_us is a lower bound, the end of the ramp to the end of the run, "
              f"and the bias currents are not compared", file=sys.stderr)
        return [("settle_us", (time[-1] - ramp_end) * 1e6)]

    fast = read_record(directory, "bias_fast.dat", ["time", "idd"]).column("idd")[-1]
    slow = read_record(directory, "bias_slow.dat", ["time", "idd"]).column("idd")[-1]
    if fast == 0:
        raise MeasureError("bias_fast.dat: supply current is 0")
    if abs(slow / fast - 1) > BIAS_TOLERANCE:
        raise MeasureError(f"bias_slow.dat: current {slow:g} A against {fast:g} A after the fast ramp, "
                           f"beyond {BIAS_TOLERANCE:.0%}")

    return [
        ("settle_us", max(0.0, (edges[settled] - ramp_end) * 1e6)),
        ("bias_slow_pct", (slow / fast - 1) * 100),
    ]


def noise_devices(directory):
    values = read_values(f"{directory}/noise_devices.txt")
    groups = grouped(values)
    figures = [("vn_total_nv", values["inoise_spectrum"] * 1e9)]
    figures += [(f"vn_{name}_nv", density * 1e9) for name, density in sorted(groups.items(), key=lambda item: -item[1])]
    return figures


def step(directory, skip=STEP_SKIP, settle=10):
    record, edges, _, start = chopped_record(directory, "step.dat", skip)
    time, output, source = record.column("time"), record.column("vout"), record.column("vin")
    before = step_index("step.dat", time, source, edges, start, skip)
    if before - 1 < STEP_PERIODS:
        raise MeasureError(f"step.dat: {before - 1} whole periods before the step, {STEP_PERIODS} needed")
    final_first = len(edges) - 1 - STEP_PERIODS
    if final_first < before + settle:
        raise MeasureError(f"step.dat: {len(edges) - 1 - before} whole periods after the step, "
                           f"{settle + STEP_PERIODS} needed")

    initial = period_average(time, output, edges, before - 1 - STEP_PERIODS, STEP_PERIODS)
    final = period_average(time, output, edges, final_first, STEP_PERIODS)
    source_change = (period_average(time, source, edges, final_first, STEP_PERIODS)
                     - period_average(time, source, edges, before - 1 - STEP_PERIODS, STEP_PERIODS))
    gain = (final - initial) / source_change
    if abs(gain / NOMINAL_GAIN - 1) > STEP_TOLERANCE:
        raise MeasureError(f"step.dat: step gain {gain:g}, not {NOMINAL_GAIN:g} within {STEP_TOLERANCE:.0%}")

    after = period_averages(time, output, edges[before:])
    direction = np.sign(final - initial)
    overshoot = max(0.0, float(np.max(direction * (after - final)))) / abs(final - initial)
    return [("overshoot_pct", overshoot * 100), ("step_gain", gain)]


def stopped(directory):
    record = read_record(directory, "stopped.dat", ["out_high", "out_low", "out_step"], rows=1, increasing=False)
    high, low, stepped = (record.column(name)[-1] for name in ("out_high", "out_low", "out_step"))
    gain = (stepped - low) / STOPPED_INPUT
    if abs(gain / NOMINAL_GAIN - 1) > STEP_TOLERANCE:
        raise MeasureError(f"stopped.dat: gain {gain:g} with the clock held low, "
                           f"not {NOMINAL_GAIN:g} within {STEP_TOLERANCE:.0%}")

    high_uv, low_uv = high / gain * 1e6, low / gain * 1e6
    return [
        ("stopped_uv", high_uv if abs(high_uv) >= abs(low_uv) else low_uv),
        ("stopped_high_uv", high_uv),
        ("stopped_low_uv", low_uv),
        ("gain", gain),
    ]
