import sys

import numpy as np

from . import MeasureError
from .contributions import grouped, read_values
from .averages import line_amplitude, period_average, period_averages, window
from .crossover import phase_margin, unity_crossover
from .edges import rising_edges, settle_time, step_time
from .interpolation import loglog
from .records import read_record

NOMINAL_GAIN = 100.0
DEAD_FRACTION = 0.1
STEP_TOLERANCE = 0.1
SETTLE_BAND = 1e-3
SETTLE_PERIODS = 5
RAMP_TOLERANCE = 1e-3
BIAS_TOLERANCE = 0.02
NOISE_FREQUENCY = 200e3


def check_alive(name, output, expected):
    if abs(output) < DEAD_FRACTION * abs(expected):
        raise MeasureError(f"{name}: output {output:g} V against {expected:g} V expected, amplifier dead")


def chopped_averages(directory, name, skip, count, gain):
    record = read_record(directory, name, ["time", "vout", "vin", "clk"])
    time = record.column("time")
    edges = rising_edges(time, record.column("clk"))
    if len(edges) < skip + count + 1:
        raise MeasureError(f"{name}: {len(edges)} rising clock edges, {skip + count + 1} needed")

    output = period_average(time, record.column("vout"), edges, skip, count)
    source = period_average(time, record.column("vin"), edges, skip, count)
    if source == 0:
        raise MeasureError(f"{name}: input averages to 0")
    check_alive(name, output, gain * source)
    return record, edges, output, source


def main(directory, skip=15, count=30):
    record, edges, output, source = chopped_averages(directory, "main.dat", skip, count, NOMINAL_GAIN)
    supply = period_average(record.column("time"), record.column("idd"), edges, skip, count)
    return [("gain", output / source), ("idd_ua", supply * 1e6)]


def step_response(name, time, output, source, edges, skip, count, settle, step_count):
    """First period of the offset window, the last whole periods before the input step, and the step's gain."""
    try:
        step = step_time(time, source)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None

    before = int(np.searchsorted(edges, step, side="right"))
    if before - 1 < skip + count:
        raise MeasureError(f"{name}: {max(before - 1, 0)} whole periods before the step, {skip + count} needed")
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


def offset(directory, skip=15, count=30, settle=10, step_count=5):
    record = read_record(directory, "offset.dat", ["time", "vout", "vin", "clk"])
    time, output, source = record.column("time"), record.column("vout"), record.column("vin")
    edges = rising_edges(time, record.column("clk"))
    first, gain, output_offset, source_offset = step_response("offset.dat", time, output, source, edges,
                                                              skip, count, settle, step_count)

    # chop ripple over the offset window, for the model's ripple record
    start, stop = edges[first], edges[first + count]
    ripple = np.ptp(window(time, output, start, stop)[1])
    line = line_amplitude(time, output, start, stop, count / (stop - start))

    held = read_record(directory, "held.dat", ["vout"], rows=1, increasing=False)
    return [
        ("vos_uv", (output_offset / gain - source_offset) * 1e6),
        ("held_uv", held.column("vout")[-1] / gain * 1e6),
        ("ripple_mv", ripple * 1e3),
        ("line_200k_mv", line * 1e3),
    ]


def gain(directory, skip=15, count=30, ideal=NOMINAL_GAIN):
    _, _, output_positive, source_positive = chopped_averages(directory, "gain_pos.dat", skip, count, ideal)
    _, _, output_negative, source_negative = chopped_averages(directory, "gain_neg.dat", skip, count, ideal)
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
