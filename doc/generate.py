#!/usr/bin/env python3
import argparse
import csv
import itertools
import json
import math
import re
import sys
import textwrap
import tomllib
from collections import namedtuple
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter, NullFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.benches import (COUNT, NOISE_FREQUENCY, NOMINAL_GAIN, RAMP_TOLERANCE, RIPPLE_BAND,  # noqa: E402
                              RIPPLE_PERIODS, SETTLE_BAND, SETTLE_PERIODS, SKIP)
from measure.crossover import phase_margin, unity_crossover  # noqa: E402
from measure.edges import settle_time  # noqa: E402
from measure.interpolation import loglog  # noqa: E402
from measure import records  # noqa: E402
from measure.records import NUMBER, read_record  # noqa: E402

CONFIG = "signoff/firmchop.toml"
RUN = "build/signoff/firmchop"
HEADER = ["row", "where", "value", "unit", "netlist"]
DIGITS = 5
PICTURE = {"figsize": (6, 4), "dpi": 100}
PICTURE_LIMIT = 100_000

Place = namedtuple("Place", "corner sample conditions labels")
Value = namedtuple("Value", "value place")


class DatasheetError(Exception):
    """An input that gives no datasheet."""


# inputs

def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        with path.open("rb") as file:
            return tomllib.load(file)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_project(project):
    """Configuration, and the corners with the limits file's rows followed by the configuration's own."""
    config = read_toml(project / CONFIG)
    if "include" not in config:
        raise DatasheetError(f"{project / CONFIG}: no include of a limits file")
    limits = read_toml(project / config["include"])
    if not limits.get("corner"):
        raise DatasheetError(f"{project / config['include']}: no [[corner]]")
    if not limits.get("spec"):
        raise DatasheetError(f"{project / config['include']}: no [[spec]] row")

    own = config.get("spec", [])
    names = set()
    for row in [*limits["spec"], *own]:
        if row.get("name") in names:
            raise DatasheetError(f"row {row['name']}: named twice in {CONFIG} and its limits file")
        names.add(row.get("name"))
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"row {row.get('name')}: neither min nor max")
        if "statistic" in row:
            raise DatasheetError(f"row {row['name']}: a statistic over samples is not a worst value")
    rows = {"corner": limits["corner"], "spec": [*limits["spec"], *own],
            "own": [row["name"] for row in own]}
    return config, rows


def read_report(run, config_name):
    path = run / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a JSON object")
    for key in ("name", "verdict", "version"):
        if not isinstance(report.get(key), str) or not report[key]:
            raise DatasheetError(f"{path}: no {key}")
    if report["name"] != config_name:
        raise DatasheetError(f"{path}: a run of {report['name']}, not of {config_name}")
    if not isinstance(report.get("inputs"), dict):
        raise DatasheetError(f"{path}: no inputs")
    return report


def condition_value(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return str(text)


def parse_where(text, corners):
    tokens = text.split()
    if not tokens or tokens[0] not in corners:
        raise DatasheetError(f"no corner of the limits file in {text!r}")
    sample, conditions = None, {}
    index = 1
    while index < len(tokens):
        token = tokens[index]
        if token == "sample" and sample is None and index + 1 < len(tokens) and tokens[index + 1].isdigit():
            sample = int(tokens[index + 1])
            index += 2
            continue
        key, equals, value = token.partition("=")
        if not equals or not key or not value or key in conditions:
            raise DatasheetError(f"{token!r} in {text!r} is neither a sample nor a condition")
        conditions[key] = (condition_value(value), value)
        index += 1
    return Place(tokens[0], sample, tuple(sorted((key, value[0]) for key, value in conditions.items())),
                 {key: value[1] for key, value in conditions.items()})


def expected_places(row, corners):
    # mismatch samples without a corner list run at the typical corner alone
    names = row.get("corners", ["tt"] if "samples" in row else corners)
    samples = range(1, row["samples"] + 1) if "samples" in row else [None]
    at = row.get("at", {})
    keys = list(at)
    choices = [value if isinstance(value, list) else [value] for value in at.values()]
    return {(corner, sample, tuple(sorted((key, condition_value(value)) for key, value in zip(keys, combination))))
            for corner in names for sample in samples for combination in itertools.product(*choices)}


def read_values(path, limits):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise DatasheetError(f"{path}: empty")
    rows = {row["name"]: row for row in limits["spec"]}
    corners = [corner["name"] for corner in limits["corner"]]

    records = list(csv.reader(lines))
    if [field.strip() for field in records[0]] != HEADER:
        raise DatasheetError(f"{path}: first line is not {','.join(HEADER)}")
    values = {name: [] for name in rows}
    for line_number, fields in enumerate(records[1:], 2):
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}: line {line_number} has {len(fields)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = (field.strip() for field in fields)
        if name not in rows:
            raise DatasheetError(f"{path}: line {line_number} names row {name!r}, which neither {CONFIG} "
                                 "nor its limits file holds")
        if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
            raise DatasheetError(f"{path}: line {line_number} has no finite value: {text!r}")
        expected_unit = rows[name].get("unit", "")
        if unit != expected_unit:
            raise DatasheetError(f"{path}: line {line_number} is in {unit!r}, row {name} in {expected_unit!r}")
        if not netlist:
            raise DatasheetError(f"{path}: line {line_number} names no netlist")
        try:
            place = parse_where(where, corners)
        except DatasheetError as error:
            raise DatasheetError(f"{path}: line {line_number}: {error}") from None
        values[name].append(Value(float(text), place))

    # a row is either complete or not measured at all
    for name, row_values in values.items():
        if not row_values:
            continue
        found = [value.place[:3] for value in row_values]
        expected = expected_places(rows[name], corners)
        if len(set(found)) != len(found):
            raise DatasheetError(f"{path}: row {name} holds a place twice")
        if set(found) != expected:
            missing = len(expected - set(found))
            extra = len(set(found) - expected)
            raise DatasheetError(f"{path}: row {name} has {len(found)} values, {missing} expected places missing "
                                 f"and {extra} unexpected")
    return values


def read_figures(folder):
    try:
        return records.read_figures(folder / "post.log")
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def post_figure(folder, name):
    figures = read_figures(folder)
    if name not in figures:
        raise DatasheetError(f"{folder / 'post.log'}: no {name}")
    return figures[name]


def data(folder, name, columns):
    try:
        return read_record(folder, name, columns)
    except MeasureError as error:
        raise DatasheetError(f"{folder}: {error}") from None


def row_by_figure(limits, name, stretch=False):
    rows = [row for row in limits["spec"] if row["figure"] == name and bool(row.get("stretch")) == stretch]
    if not rows:
        raise DatasheetError(f"no {'stretch' if stretch else 'binding'} row of {CONFIG} or its limits file "
                             f"judges {name}")
    return rows[0]


def row_corners(row, limits):
    every = [corner["name"] for corner in limits["corner"]]
    return row.get("corners", ["tt"] if "samples" in row else every)


def agree(what, computed, printed):
    if not math.isclose(computed, printed, rel_tol=1e-7, abs_tol=1e-9):
        raise DatasheetError(f"{what}: {computed:.10g} from the data file, {printed:.10g} in post.log")


# worst value

def margin(value, row):
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def floor_row(row):
    return row.get("min") == 0 and "max" in row


def worst(values, row):
    # a lower limit of 0 only keeps out negative values, so the upper limit binds
    if floor_row(row):
        return max(values, key=lambda item: item.value)
    return min(values, key=lambda item: margin(item.value, row))


# text

def number(value, digits=DIGITS):
    return f"{value:.{digits}g}"


def place_text(place):
    text = place.corner
    if place.sample is not None:
        text += f", sample {place.sample}"
    units = {"vdd": "V", "temp": "C"}
    conditions = [f"{value} {units[key]}" if key in units else f"{key}={value}" for key, value in place.labels.items()]
    if conditions:
        text += " at " + ", ".join(conditions)
    return text


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            if not str(cell).strip():
                raise DatasheetError(f"blank cell in the table row starting {row[0]!r}")
            lines.append(("   * - " if index == 0 else "     - ") + str(cell))
    return lines


def comment(run_text, report):
    return f".. generated by make datasheet (doc/generate.py) from {run_text}, verdict SIGNOFF {report['verdict']}"


def extracted_cells(config, report):
    return [cell["name"] for cell in config.get("cell", []) if cell.get("extracted") in report["inputs"]]


def transistor_source(config, report):
    library = config.get("library", {}).get("cells", [])
    extracted = extracted_cells(config, report)
    if not extracted:
        return "transistors, schematic"
    if library and set(extracted) >= set(library):
        return "transistors, extracted"
    names = ", ".join(name.replace("_", " ") for name in extracted)
    return f"transistors, extracted core ({names}), other blocks schematic"


def pending_reason(report, name):
    for item in report.get("checks", {}).get("spec", {}).get("items", []):
        if item.get("name") == name:
            return item.get("pending") or item.get("text")
    return None


def characteristics(limits, values, config, report, run_text):
    configuration = f"{CONFIG}, SIGNOFF {report['verdict']}"
    transistors = transistor_source(config, report)
    table, notes = [], []
    for row in limits["spec"]:
        name = row["name"]
        marks = [mark for mark, present in (("own", name in limits["own"]), ("stretch", row.get("stretch"))) if present]
        label = f"{name} ({', '.join(marks)})" if marks else name
        limit_min = number(row["min"]) if "min" in row else "none"
        limit_max = number(row["max"]) if "max" in row else "none"
        unit = row.get("unit") or "none"
        source = f"real-number model against {transistors}" if row["figure"].startswith("model.") else transistors
        row_values = values[name]

        if not row_values:
            table.append([label, row.get("about", row["figure"]), limit_min, limit_max, unit, "not measured",
                          "not measured", "none", source, configuration])
            reason = pending_reason(report, name)
            notes.append(f"{name} is not measured in this run" + (f" ({reason})." if reason else "."))
            continue

        pick = worst(row_values, row)
        numbers = [value.value for value in row_values]
        spread = "1" if len(numbers) == 1 else f"{len(numbers)}, {number(min(numbers))} to {number(max(numbers))}"
        table.append([label, row.get("about", row["figure"]), limit_min, limit_max, unit, number(pick.value),
                      place_text(pick.place), spread, source, configuration])

        outside = sum(margin(value, row) < 0 for value in numbers)
        if row.get("stretch"):
            notes.append(f"{name} is a stretch row and gates nothing.")
        if outside:
            verb = "lies" if outside == 1 else "lie"
            owner = "project's" if name in limits["own"] else "specification's"
            notes.append(f"{outside} of the {len(numbers)} values of {name} {verb} outside the {owner} limits.")

    floor_rows = [row["name"] for row in limits["spec"] if floor_row(row) and values[row["name"]]]
    lines = [comment(run_text, report), "", "Electrical characteristics", "==========================", ""]
    draws = sorted({(row["samples"], len(row_corners(row, limits))) for row in limits["spec"] if "samples" in row})
    counts = " or ".join(f"{samples} mismatch draws at each of {count_text(corners)} corners"
                         for samples, corners in draws)
    over = f", and over {counts} for the rows that have them (the same draws at every corner)" if draws else ""
    text = (f"Every figure is the worst over the corners{over}, in one run of ``signoff run {CONFIG}`` "
            f"(signoff {report['version']}), whose verdict was SIGNOFF {report['verdict']}. The worst value is the "
            "one with the least margin to the row's limits, and for a row with two limits the nearer one counts.")
    if floor_rows:
        text += (f" A lower limit of 0 only excludes negative values, so for {series(floor_rows)} the upper limit "
                 "binds and the worst value is the largest. The Values column gives the whole range.")
    if limits["own"]:
        text += (f" Rows marked (own), here {series(limits['own'])}, are the project's own in {CONFIG}, and their "
                 "limits are the project's, not the specification's.")
    lines += wrap(text) + [""]
    lines += list_table(["Row", "Parameter", "Min", "Max", "Unit", "Worst", "At", "Values", "Source", "Run"], table,
                        widths=[10, 26, 5, 5, 6, 7, 10, 11, 10, 10])
    if notes:
        lines += [""] + wrap(" ".join(notes))

    lines += ["", "Corners", "-------", ""]
    lines += wrap("The passives column gives the kit's corner of the resistors, capacitors and bipolar devices.") + [""]
    corner_rows = []
    for corner in limits["corner"]:
        keys = [key for key in ("res", "cap", "hbt") if key in corner]
        kinds = {corner[key] for key in keys}
        if not keys:
            passives = "typical"
        elif len(kinds) == 1:
            passives = kinds.pop()
        else:
            passives = ", ".join(f"{key} {corner[key]}" for key in keys)
        corner_rows.append([corner["name"], corner["process"], str(corner["vdd"]), str(corner["temp"]), passives])
    lines += list_table(["Corner", "Transistors", "Supply (V)", "Temperature (C)", "Passives"], corner_rows)
    return "\n".join(lines) + "\n"


def sample_figures(run, limits, figure, name=None):
    row = row_by_figure(limits, figure)
    samples = row.get("samples")
    if not samples:
        raise DatasheetError(f"row {row['name']}: no mismatch samples")
    bench, printed = figure.split(".", 1)
    found = {}
    for corner in row_corners(row, limits):
        found[corner] = [Value(post_figure(run / "spec" / bench / f"{corner}_sample_{sample}", name or printed),
                               sample) for sample in range(1, samples + 1)]
    return row, found


def corner_figures(run, limits, figure, *names):
    row = row_by_figure(limits, figure)
    bench = figure.split(".", 1)[0]
    return {corner: [post_figure(run / "spec" / bench / corner, name) for name in names]
            for corner in row_corners(row, limits)}


def sample_cell(found, corner, pick, digits):
    if corner not in found:
        return "not measured"
    chosen = pick(found[corner])
    return f"{number(chosen.value, digits)} (sample {chosen.place})"


def largest(values):
    return max(values, key=lambda item: item.value)


def quiescent(run, limits, report, run_text):
    supply_row = row_by_figure(limits, "main.idd_ua")
    offset_row, held = sample_figures(run, limits, "offset.vos_uv", "held_uv")
    _, ripple = sample_figures(run, limits, "offset.ripple_mv")
    stopped_row, stopped = sample_figures(run, limits, "stopped.stopped_uv")
    table, currents = [], {}
    for corner in (corner["name"] for corner in limits["corner"]):
        currents[corner] = post_figure(run / "spec" / "main" / corner, "idd_ua")
        table.append([corner, number(currents[corner], 4),
                      sample_cell(held, corner, lambda values: min(values, key=lambda item: item.value), 4),
                      sample_cell(held, corner, largest, 4),
                      sample_cell(ripple, corner, largest, 3),
                      sample_cell(stopped, corner, lambda values: worst(values, stopped_row), 4)])

    highest = max(currents, key=lambda corner: currents[corner])
    bounded = f"at {series(supply_row['corners'])} only" if "corners" in supply_row else "at every corner"
    text = ("The supply current is the average over whole chop periods of the main bench, with 1 mV at the input "
            f"and the output loaded with 10 kOhm and 50 pF. The specification bounds it {bounded} (row "
            f"{supply_row['name']}), and it is highest at {highest}, {number(currents[highest], 4)} uA. The held "
            "offset is the input offset at the operating point of the offset bench with the clock held low and rrl "
            f"low, so that the ripple loop is in reset, over {offset_row['samples']} mismatch draws at each corner, "
            "the same draws at every corner. Chopping removes it, and what remains is the residual offset of the "
            "electrical characteristics. The held offset leaves a triangular ripple at 200 kHz on the output, which "
            "the ripple loop reduces. The ripple column gives the output's peak to peak with the loop running, over "
            f"the last {RIPPLE_PERIODS} whole periods before the offset bench's 1 mV step, and the largest of the "
            "draws at each corner. The stopped-clock offset is the input offset of the stopped bench "
            "with the clock held high and then low and rrl high, the larger of the two, and its column gives the "
            f"sample nearest the limits of row {stopped_row['name']}.")
    lines = [comment(run_text, report), "", "Quiescent operation", "===================", ""]
    lines += wrap(text) + [""]
    lines += list_table(["Corner", "Supply current (uA)", "Held offset, lowest (uV)", "Held offset, highest (uV)",
                         "Ripple with the loop running, largest (mV peak to peak)",
                         "Stopped-clock offset, worst (uV)"], table)
    return "\n".join(lines) + "\n"


COUNTS = ["no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten"]


def count_text(count):
    return COUNTS[count] if count < len(COUNTS) else str(count)


def extraction_text(config, report):
    library = config.get("library", {}).get("cells", [])
    extracted = extracted_cells(config, report)
    if not extracted:
        return "with every block as a schematic"
    if library and set(extracted) >= set(library):
        return "with every block extracted"
    names = series([f"the {name.replace('_', ' ')}" for name in extracted])
    return f"with {names} extracted and the other blocks as schematics"


def ripple_loop(run, limits, config, report, run_text):
    ripple_row, ripple = sample_figures(run, limits, "offset.ripple_mv")
    stopped_row, stopped = sample_figures(run, limits, "stopped.stopped_uv")
    settling = corner_figures(run, limits, "main.ripple_settle_us", "ripple_settle_us", "ripple_final_mv")
    overshoot = corner_figures(run, limits, "step.overshoot_pct", "overshoot_pct")

    table = []
    for corner in (corner["name"] for corner in limits["corner"]):
        timing = [number(value, 4) for value in settling[corner]] if corner in settling else ["not measured"] * 2
        table.append([corner, sample_cell(ripple, corner, largest, 3), *timing,
                      number(overshoot[corner][0], 3) if corner in overshoot else "not measured",
                      sample_cell(stopped, corner, lambda values: worst(values, stopped_row), 4)])

    draws = {(row["samples"], len(row_corners(row, limits))) for row in (ripple_row, stopped_row)}
    if len(draws) == 1:
        samples, corners = draws.pop()
        sampling = f"the mismatch samples are {samples} draws at each of {count_text(corners)} corners"
    else:
        sampling = ("the mismatch samples are "
                    + " and ".join(f"{row['samples']} draws at each of {count_text(len(row_corners(row, limits)))} "
                                   f"corners for row {row['name']}" for row in (ripple_row, stopped_row)))
    text = (f"The figures come from the run of ``signoff run {CONFIG}`` that gives the electrical characteristics, "
            f"{extraction_text(config, report)}, and {sampling}. The run seeds each draw alike at every corner, so "
            "a sample number stands for the same mismatch at each corner. The ripple is the output's peak to peak "
            f"with the loop running, over the last {RIPPLE_PERIODS} whole periods before the offset bench's 1 mV "
            "step, and the largest of the samples is given. The main bench, without mismatch, times the loop's "
            f"settling from rrl's rising edge until the ripple of every whole period stays within {RIPPLE_BAND:.0%} "
            f"of its final value, the average of the last {SETTLE_PERIODS} periods. The overshoot is that of the "
            "per-period output averages of the step bench after a chopped 1 mV step. The stopped-clock offset is "
            "the input offset with the clock held high and then low and rrl high, the larger of the two, and the "
            f"sample nearest the limits of row {stopped_row['name']} is given.")
    lines = [comment(run_text, report), "", "Ripple loop", "===========", ""]
    lines += wrap(text) + [""]
    lines += list_table(["Corner", "Ripple with the loop running, largest (mV peak to peak)", "Ripple settling (us)",
                         "Final ripple (mV peak to peak)", "Step overshoot (%)", "Stopped-clock offset, worst (uV)"],
                        table)
    return "\n".join(lines) + "\n"


MODEL_FIGURES = [
    ("gm1_us", "First-stage transconductance gm1", "uS", 4),
    ("a1_db", "First-stage gain gm1/go1", "dB", 4),
    ("a2", "Output stage gain into 10 kOhm and 50 pF", "V/V", 4),
    ("f2_khz", "Output stage pole, gates held", "kHz", 4),
    ("cc_pf", "Miller capacitance, gp plus gn", "pF", 4),
    ("divider_gain", "Divider, 1/beta", "V/V", 6),
    ("en_white_nv", "White input noise, 200 kHz", "nV/rtHz", 4),
    ("fc_khz", "Flicker corner", "kHz", 3),
    ("flicker_exponent", "Flicker exponent", "", 3),
    ("model_gain", "Model, output over 1 mV", "V/V", 6),
    ("transistor_gain", "Transistors, output over 1 mV", "V/V", 6),
    ("error_pct", "Model against transistors", "%", 3),
]


def model(run, limits, report, run_text):
    corners = [corner["name"] for corner in limits["corner"]]
    figures = {}
    for corner in corners:
        try:
            figures[corner] = records.read_figures(run / "spec" / "model" / corner / "command.log")
        except MeasureError as error:
            raise DatasheetError(str(error)) from None
        missing = [name for name, *_ in MODEL_FIGURES if name not in figures[corner]]
        if missing:
            raise DatasheetError(f"model bench at {corner}: no {' '.join(missing)}")

    table = [[f"{label} ({unit})" if unit else label, *(number(figures[corner][name], digits) for corner in corners)]
             for name, label, unit, digits in MODEL_FIGURES]
    text = ("The model bench takes each parameter from a block simulation of the extracted blocks at the corner, "
            "and runs the model and the whole amplifier on transistors with 1 mV "
            f"at the input. Gains are averages over {COUNT} whole chop periods that begin {SKIP} whole "
            "periods after rrl rises.")
    lines = [comment(run_text, report), "", "Model parameters", "================", ""]
    lines += wrap(text) + [""]
    lines += list_table(["Parameter", *corners], table)
    return "\n".join(lines) + "\n"


def series(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def wrap(text):
    return textwrap.wrap(text, 100, break_long_words=False, break_on_hyphens=False)


# pictures

def loop_picture(run, limits):
    row = row_by_figure(limits, "loop.pm_deg")
    corners = row_corners(row, limits)
    if "tt" not in corners:
        raise DatasheetError(f"row {row['name']} has no tt corner")
    margins = {corner: post_figure(run / "spec" / "loop" / corner, "pm_deg") for corner in corners}
    least = min(corners, key=lambda corner: margins[corner])
    shown = ["tt"] if least == "tt" else ["tt", least]

    picture, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, **PICTURE)
    for colour, corner in zip(("tab:blue", "tab:red"), shown):
        folder = run / "spec" / "loop" / corner
        printed = read_figures(folder)
        for phase_name, style in (("high", "-"), ("low", "--")):
            record = data(folder, f"loop_{phase_name}.dat", ["frequency", "mag", "phase"])
            frequency, magnitude, phase = (record.column(name) for name in ("frequency", "mag", "phase"))
            try:
                crossover, phase_at = unity_crossover(frequency, magnitude, phase)
            except MeasureError as error:
                raise DatasheetError(f"{folder / f'loop_{phase_name}.dat'}: {error}") from None
            key = f"pm_{phase_name}_deg"
            if key not in printed:
                raise DatasheetError(f"{folder / 'post.log'}: no {key}")
            agree(f"{folder / f'loop_{phase_name}.dat'} phase margin", phase_margin(phase_at), printed[key])

            label = f"{corner}, clock {phase_name}"
            gain_axis.semilogx(frequency, 20 * np.log10(magnitude), style, color=colour, linewidth=1, label=label)
            phase_axis.semilogx(frequency, phase, style, color=colour, linewidth=1)
            if phase_name == "high":
                gain_axis.axvline(crossover, color=colour, linestyle=":", linewidth=0.8)
                phase_axis.vlines(crossover, -180, phase_at, color=colour, linewidth=1.5)
                phase_axis.plot(crossover, phase_at, "o", color=colour, markersize=3)
                phase_axis.text(0.02, 0.06 + 0.1 * (len(shown) - 1 - shown.index(corner)),
                                f"{corner}: margin {phase_margin(phase_at):.1f} deg at {crossover / 1e3:.1f} kHz",
                                transform=phase_axis.transAxes, fontsize=7, color=colour)

    gain_axis.axhline(0, color="grey", linewidth=0.6)
    phase_axis.axhline(-180, color="grey", linewidth=0.6)
    gain_axis.set_ylabel("Loop gain (dB)")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    phase_axis.set_ylim(-280, 0)
    phase_axis.set_yticks([-270, -180, -90, 0])
    gain_axis.legend(fontsize=7, loc="lower left")
    gain_axis.set_title(f"Loop gain at gain {NOMINAL_GAIN:g}, clock held high and low (tt, least margin at {least})",
                        fontsize=9)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    picture.tight_layout()
    return picture


def noise_picture(run, limits):
    row = row_by_figure(limits, "noise.vn_200k_nv")
    picture, axis = plt.subplots(**PICTURE)
    for corner in row_corners(row, limits):
        folder = run / "spec" / "noise" / corner
        record = data(folder, "noise.dat", ["frequency", "inoise_spectrum"])
        frequency, density = record.column("frequency"), record.column("inoise_spectrum")
        try:
            at = loglog(frequency, density, NOISE_FREQUENCY) * 1e9
        except MeasureError as error:
            raise DatasheetError(f"{folder / 'noise.dat'}: {error}") from None
        agree(f"{folder / 'noise.dat'} density at 200 kHz", at, post_figure(folder, "vn_200k_nv"))
        lines = axis.loglog(frequency, density * 1e9, linewidth=1, label=f"{corner}, {at:.1f} nV/rtHz")
        axis.plot(NOISE_FREQUENCY, at, "o", color=lines[0].get_color(), markersize=3)

    axis.axvline(NOISE_FREQUENCY, color="grey", linestyle=":", linewidth=0.8)
    if "max" in row:
        axis.axhline(row["max"], color="black", linestyle="--", linewidth=0.8,
                     label=f"specification, at most {number(row['max'])} nV/rtHz")
    low, high = axis.get_ylim()
    axis.set_yticks([tick for tick in (5, 10, 12, 15, 20, 30, 50, 80, 100, 200, 500) if low <= tick <= high])
    axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise density (nV/rtHz)")
    axis.set_title("Input noise density, an estimate from .noise with the clock held high", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7, loc="upper right")
    picture.tight_layout()
    return picture


def offset_picture(run, limits):
    row = row_by_figure(limits, "offset.vos_uv")
    stretch = row_by_figure(limits, "offset.vos_uv", stretch=True)
    corners = row_corners(row, limits)
    offsets = [[post_figure(run / "spec" / "offset" / f"{corner}_sample_{sample}", "vos_uv")
                for sample in range(1, row["samples"] + 1)] for corner in corners]

    picture, axis = plt.subplots(**PICTURE)
    bounds = [row[key] for key in ("min", "max") if key in row]
    stretch_limits = [stretch[key] for key in ("min", "max") if key in stretch]
    reach = max(abs(value) for value in [*bounds, *stretch_limits, *itertools.chain(*offsets)])
    edge = math.ceil(reach) + 1
    axis.hist(offsets, bins=np.arange(-edge, edge + 0.5, 1.0), stacked=True, label=corners)
    for index, limit in enumerate(bounds):
        axis.axvline(limit, color="black", linewidth=1,
                     label=f"specification, {number(row['min'])} to {number(row['max'])} uV" if index == 0 else None)
    for index, limit in enumerate(stretch_limits):
        axis.axvline(limit, color="black", linestyle="--", linewidth=1,
                     label=f"stretch, {number(stretch['min'])} to {number(stretch['max'])} uV" if index == 0 else None)
    count = sum(len(values) for values in offsets)
    axis.set_xlabel("Residual input offset (uV)")
    axis.set_ylabel("Values")
    axis.set_title(f"Residual offset, {row['samples']} mismatch draws at each of {len(corners)} corners "
                   f"({count} values)",
                   fontsize=9)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7)
    picture.tight_layout()
    return picture


def startup_picture(run, limits):
    row = row_by_figure(limits, "startup.settle_us")
    corners = row_corners(row, limits)
    if "tt" not in corners:
        raise DatasheetError(f"row {row['name']} has no tt corner")
    settle = {corner: post_figure(run / "spec" / "startup" / corner, "settle_us") for corner in corners}
    slowest = max(corners, key=lambda corner: settle[corner])
    shown = ["tt"] if slowest == "tt" else ["tt", slowest]

    picture, (whole, band) = plt.subplots(2, 1, sharex=True, **PICTURE)
    targets = []
    for colour, corner in zip(("tab:blue", "tab:red"), shown):
        folder = run / "spec" / "startup" / corner
        record = data(folder, "startup.dat", ["time", "vout", "vin", "vdd"])
        time, output, supply = record.column("time"), record.column("vout"), record.column("vdd")
        ramp_end = settle_time(time, supply, supply[-1], RAMP_TOLERANCE)
        target = NOMINAL_GAIN * record.column("vin")[-1]
        settled = ramp_end + settle[corner] * 1e-6
        targets.append(target)

        name = f"{corner}, slowest" if corner == slowest and corner != "tt" else corner
        label = f"{name}, settled {settle[corner]:.1f} us after the ramp"
        for axis in (whole, band):
            axis.plot(time * 1e6, output * 1e3, color=colour, linewidth=0.6, label=label)
            axis.axvline(settled * 1e6, color=colour, linestyle="--", linewidth=0.8)

    for target in set(targets):
        band.axhspan((target - SETTLE_BAND) * 1e3, (target + SETTLE_BAND) * 1e3, color="grey", alpha=0.25)

    band.set_ylim((min(targets) - 5 * SETTLE_BAND) * 1e3, (max(targets) + 5 * SETTLE_BAND) * 1e3)
    whole.set_ylabel("out - ref (mV)")
    band.set_ylabel("out - ref (mV)")
    band.set_xlabel("Time (us)")
    whole.set_title(f"Start-up from the supply ramp, {targets[0] / NOMINAL_GAIN * 1e3:g} mV in, settling band "
                    f"{SETTLE_BAND * 1e3:g} mV", fontsize=9)
    whole.legend(fontsize=7, loc="lower right")
    for axis in (whole, band):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    picture.tight_layout()
    return picture


# output

def generate(run, project=ROOT, doc=None, run_text=None):
    run, project = Path(run), Path(project)
    doc = project / "doc" if doc is None else Path(doc)
    run_text = str(run) if run_text is None else run_text
    if not run.is_dir():
        raise DatasheetError(f"{run}: no run folder")

    config, limits = read_project(project)
    report = read_report(run, Path(CONFIG).stem)
    values = read_values(run / "spec" / "values.csv", limits)
    texts = {
        "characteristics.rst": characteristics(limits, values, config, report, run_text),
        "quiescent.rst": quiescent(run, limits, report, run_text),
        "model.rst": model(run, limits, report, run_text),
        "ripple_loop.rst": ripple_loop(run, limits, config, report, run_text),
    }
    pictures = {}
    try:
        for name, draw in (("loop.png", loop_picture), ("noise.png", noise_picture),
                           ("offset.png", offset_picture), ("startup.png", startup_picture)):
            pictures[name] = draw(run, limits)

        # every input is read before the first file is written
        (doc / "generated").mkdir(parents=True, exist_ok=True)
        for name, text in texts.items():
            (doc / "generated" / name).write_text(text)
        for name, picture in pictures.items():
            picture.savefig(doc / name, dpi=PICTURE["dpi"], metadata={"Software": None})
            size = (doc / name).stat().st_size
            if size > PICTURE_LIMIT:
                raise DatasheetError(f"{doc / name}: {size} bytes, more than {PICTURE_LIMIT}")
    finally:
        for picture in pictures.values():
            plt.close(picture)
    return [doc / "generated" / name for name in texts] + [doc / name for name in pictures]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/generate.py",
                                     description="datasheet tables and typical curves from a sign-off run folder")
    parser.add_argument("run", nargs="?", help=f"run folder of signoff run {CONFIG} (default {RUN})")
    parser.add_argument("--project", default=str(ROOT), help="project root with the configuration and limits")
    options = parser.parse_args(argv)
    run = options.run or str(Path(options.project) / RUN)
    try:
        written = generate(run, options.project, run_text=options.run or RUN)
    except (DatasheetError, MeasureError) as error:
        print(f"doc/generate.py: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
