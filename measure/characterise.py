import sys

import numpy as np

from . import MeasureError
from .averages import line_amplitude, period_average, window_average
from .benches import (COUNT, NOMINAL_GAIN, SKIP, STEP_TOLERANCE, check_alive, chopped_averages, chopped_record,
                      step_response)
from .records import read_record

BENCHES = ("inputs", "common_mode", "cmrr", "psrr", "psrr_sine")

# offset resolution, the agreement between reltol 1e-4 and 1e-5
RESOLUTION = 1e-6
SATURATION_MARGIN = 0.05
FOLLOW_TOLERANCE = 100e-6
MINIMUM_CHANGE = 0.01
RIPPLE_FREQUENCY = 1e3
MINIMUM_RIPPLE = 1e-3
WHOLE_TOLERANCE = 1e-3

# the deck's window, from 100 us to 1.1 ms with rrl rising at 6.25 us
SINE_SKIP = 18


def window_change(time, values, start, stop):
    return float(np.interp(stop, time, values) - np.interp(start, time, values))


def inputs(directory, skip=SKIP, count=COUNT):
    record, edges, _, first, _, _ = chopped_averages(directory, "inputs.dat", skip, count, NOMINAL_GAIN,
                                                     ["qinp", "qinn"])
    time = record.column("time")
    start, stop = edges[first], edges[first + count]

    # charges from the deck's integrators, in coulombs
    positive = window_change(time, record.column("qinp"), start, stop) / (stop - start)
    negative = window_change(time, record.column("qinn"), start, stop) / (stop - start)
    return [("ib_na", (positive + negative) / 2 * 1e9), ("ios_na", (positive - negative) * 1e9)]


def common_mode(directory):
    record = read_record(directory, "common_mode.dat", ["vcm", "vdd", "tail", "pair_a", "pair_b", "vout"])
    level, supply = record.column("vcm"), record.column("vdd")[0]
    middle = int(np.argmin(np.abs(level - supply / 2)))
    output = record.column("vout")

    working = ((record.column("tail") >= SATURATION_MARGIN)
               & (np.minimum(record.column("pair_a"), record.column("pair_b")) >= SATURATION_MARGIN)
               & (np.abs(output - output[middle]) <= FOLLOW_TOLERANCE))
    if not working[middle]:
        raise MeasureError(f"common_mode.dat: amplifier not working at {level[middle]:g} V, mid-supply")

    # the range is the run of working points through mid-supply
    failing = np.nonzero(~working)[0]
    below, above = failing[failing < middle], failing[failing > middle]
    low = level[below[-1] + 1] if len(below) else level[0]
    high = level[above[0] - 1] if len(above) else level[-1]
    return [("low_v", low), ("high_v", high), ("headroom_v", supply - high)]


def stepped_offset(directory, name, level, skip, count, settle, step_count):
    """Input-referred offset from the last whole periods before a 1 mV step, divided by the step's gain,
    and the average of the column level over the same periods."""
    record, edges, _, start = chopped_record(directory, name, skip, [level])
    time, output, source = record.column("time"), record.column("vout"), record.column("vin")
    first, gain, output_offset, source_offset = step_response(name, time, output, source, edges,
                                                              start, skip, count, settle, step_count)
    return output_offset / gain - source_offset, period_average(time, record.column(level), edges, first, count)


def rejection(pairs):
    """Worst ratio in dB over (level change, offset change) pairs, and whether it is a bound.

    An offset change under the resolution is replaced by the resolution, which gives a lower bound.
    """
    worst = None
    for change, error in pairs:
        if abs(change) < MINIMUM_CHANGE:
            raise MeasureError(f"two levels differ by {abs(change):g} V, at least {MINIMUM_CHANGE:g} V needed")
        bound = abs(error) < RESOLUTION
        value = 20 * np.log10(abs(change) / max(abs(error), RESOLUTION))
        if worst is None or value < worst[0]:
            worst = (float(value), bound)
    return worst


def cmrr(directory, skip=SKIP, count=COUNT, settle=10, step_count=5):
    names = ("low", "mid", "high")
    offsets, levels = zip(*(stepped_offset(directory, f"cmrr_{name}.dat", "vcm", skip, count, settle, step_count)
                            for name in names))
    if not levels[0] < levels[1] < levels[2]:
        raise MeasureError(f"common-mode levels {' '.join(f'{level:g}' for level in levels)} V do not rise")

    # the outer pair is never worse than both adjacent ones
    value, bound = rejection([(levels[i + 1] - levels[i], offsets[i + 1] - offsets[i]) for i in range(2)])
    if bound:
        print(f"cmrr: offset change of the worst pair under the resolution of {RESOLUTION * 1e6:g} uV, "
              f"so cmrr_db is a lower bound", file=sys.stderr)
    figures = [(f"vos_{name}_uv", offset * 1e6) for name, offset in zip(names, offsets)]
    return figures + [("cmrr_db", value), ("cmrr_bound", float(bound))]


def psrr(directory, skip=SKIP, count=COUNT, settle=10, step_count=5):
    base, base_supply = stepped_offset(directory, "psrr_base.dat", "supply", skip, count, settle, step_count)
    moved, moved_supply = stepped_offset(directory, "psrr_moved.dat", "supply", skip, count, settle, step_count)
    value, bound = rejection([(moved_supply - base_supply, moved - base)])
    if bound:
        print(f"psrr: offset change under the resolution of {RESOLUTION * 1e6:g} uV, "
              f"so psrr_dc_db is a lower bound", file=sys.stderr)

    record = read_record(directory, "psrr_ac.dat", ["supply_high", "input_high", "supply_low", "input_low"],
                         rows=1, increasing=False)
    held = {}
    for phase in ("high", "low"):
        supply, gain = (record.column(f"{name}_{phase}")[-1] for name in ("supply", "input"))
        if abs(gain / NOMINAL_GAIN - 1) > STEP_TOLERANCE:
            raise MeasureError(f"psrr_ac.dat: gain {gain:g} at 1 kHz, clock {phase}, "
                               f"not {NOMINAL_GAIN:g} within {STEP_TOLERANCE:.0%}")
        if supply <= 0:
            raise MeasureError(f"psrr_ac.dat: supply gain {supply:g}, clock {phase}, is not positive")
        held[phase] = 20 * np.log10(gain / supply)

    return [
        ("vos_uv", base * 1e6),
        ("vos_moved_uv", moved * 1e6),
        ("psrr_dc_db", value),
        ("psrr_dc_bound", float(bound)),
        ("psrr_1k_db", min(held.values())),
        ("psrr_1k_high_db", held["high"]),
        ("psrr_1k_low_db", held["low"]),
    ]


def psrr_sine(directory, skip=SINE_SKIP, cycles=1):
    if cycles < 1:
        raise MeasureError("--cycles must be at least 1")
    record, edges, _, first = chopped_record(directory, "psrr_sine.dat", skip, ["supply"])
    time = record.column("time")
    if len(edges) < first + 2:
        raise MeasureError(f"psrr_sine.dat: {len(edges)} rising clock edges, {first + 2} needed")

    # whole periods of the ripple, made of whole chop periods
    chops = cycles * round(1 / (RIPPLE_FREQUENCY * np.mean(np.diff(edges[first:]))))
    if first + chops >= len(edges):
        raise MeasureError(f"psrr_sine.dat: {len(edges)} rising clock edges, {first + chops + 1} needed")
    start, stop = edges[first], edges[first + chops]
    spanned = (stop - start) * RIPPLE_FREQUENCY
    if abs(spanned - cycles) > WHOLE_TOLERANCE * cycles:
        raise MeasureError(f"psrr_sine.dat: {chops} chop periods span {spanned:.4f} periods of the ripple, "
                           f"not {cycles}")

    output = window_average(time, record.column("vout"), start, stop)
    source = window_average(time, record.column("vin"), start, stop)
    if source == 0:
        raise MeasureError("psrr_sine.dat: input averages to 0")
    check_alive("psrr_sine.dat", output, NOMINAL_GAIN * source)
    gain = output / source

    supply, ripple = (line_amplitude(time, record.column(name), start, stop, RIPPLE_FREQUENCY)
                      for name in ("supply", "vout"))
    if supply < MINIMUM_RIPPLE or ripple == 0:
        raise MeasureError(f"psrr_sine.dat: ripple of {supply:g} V on the supply and {ripple:g} V at the output, "
                           f"at least {MINIMUM_RIPPLE:g} V on the supply needed")
    return [
        ("psrr_1k_db", 20 * np.log10(supply * gain / ripple)),
        ("ripple_in_uv", ripple / gain * 1e6),
        ("supply_mv", supply * 1e3),
    ]
