import contextlib
import io
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# the project root goes on sys.path so that a bare pytest finds the package too
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.benches import SKIP  # noqa: E402
from measure.averages import line_amplitude, period_average, window_average  # noqa: E402
from measure.edges import first_edge_after, last_rise, rising_edges, settle_time, step_time  # noqa: E402
from measure.records import read_record  # noqa: E402

PERIOD = 5e-6
HALF_EDGE = 2.5e-9

# rrl rises 1.25 periods after the first clock edge, as in the decks, and the window opens SKIP periods after
# the next edge
ENABLE = 2e-6 + 1.25 * PERIOD
FIRST = 2 + SKIP
FIGURE = re.compile(r"(\w+) = (\S+)")


# synthetic records

def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([np.broadcast_to(np.asarray(columns[name], dtype=float), np.shape(columns[names[0]]))
                             for name in names])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def rising_times(count, delay=2e-6):
    return delay + PERIOD * np.arange(count)


def chop_square(time, rising, duty=0.5):
    """Piecewise-linear square wave, -1 low and +1 high, midpoint crossings at the given rising edges."""
    corners, values = [], []
    for rise in rising:
        fall = rise + duty * PERIOD
        corners += [rise - HALF_EDGE, rise + HALF_EDGE, fall - HALF_EDGE, fall + HALF_EDGE]
        values += [-1.0, 1.0, 1.0, -1.0]
    return np.interp(time, corners, values)


def chop_grid(rising, stop, breakpoints=(), high_points=12, low_points=3, duty=0.5):
    """Time points on every corner of the clock, dense while it is high and sparse while low, unevenly spaced."""
    corners = [0.0, stop, *breakpoints]
    for rise in rising:
        fall = rise + duty * PERIOD
        corners += [rise - HALF_EDGE, rise + HALF_EDGE, fall - HALF_EDGE, fall + HALF_EDGE]
    corners = np.unique([corner for corner in corners if 0.0 <= corner <= stop])

    square = chop_square((corners[:-1] + corners[1:]) / 2, rising, duty)
    points = [corners]
    for start, end, level in zip(corners[:-1], corners[1:], square):
        count = high_points if level > 0.99 else low_points if level < -0.99 else 0
        points.append(start + (end - start) * (np.arange(1, count + 1) / (count + 1)) ** 1.5)
    return np.unique(np.concatenate(points))


def steps(time, times, levels):
    """Levels that change at the given times through the same 5 ns ramp as the clock."""
    corners, values = [], [levels[0]]
    for at, level in zip(times, levels[1:]):
        corners += [at - HALF_EDGE, at + HALF_EDGE]
        values += [values[-1], level]
    return np.interp(time, corners, values[1:]) if corners else np.full_like(time, levels[0])


def enable(time, at=ENABLE, high=3.3):
    """rrl through the clock's 5 ns ramp, or held low without a time."""
    return np.zeros_like(time) if at is None else steps(time, [at], [0.0, high])


def enable_corners(at=ENABLE):
    return [at - HALF_EDGE, at + HALF_EDGE]


# running the command

def run_in_process(bench, directory, *options):
    from measure.__main__ import main
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = main([bench, *options], {"SIGNOFF_DIR": str(directory)})
    return status, out.getvalue(), err.getvalue()


def run_command(bench, directory, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    result = subprocess.run([sys.executable, "-m", "measure", bench, *options], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def figures(result):
    status, out, err = result
    assert status == 0, err
    assert err == ""
    parsed = {}
    for line in out.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"stray line on stdout: {line!r}"
        parsed[match[1]] = float(match[2])
    return parsed


def assert_no_figure(result, reason=None):
    status, out, err = result
    assert status == 1
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    if reason:
        assert reason in err


# damaged inputs

def drop_column(path, name):
    rows = [line.split() for line in Path(path).read_text().splitlines()]
    index = rows[0].index(name)
    Path(path).write_text("\n".join(" ".join(row[:index] + row[index + 1:]) for row in rows) + "\n")


def replace_field(path, text, line=None, field=1):
    lines = Path(path).read_text().splitlines()
    line = len(lines) // 2 if line is None else line
    row = lines[line].split()
    row[field] = text
    lines[line] = " ".join(row)
    Path(path).write_text("\n".join(lines) + "\n")


def garble(path):
    replace_field(path, "1.2345e-0x")


# shared modules

def test_rising_edges_on_uneven_grid():
    rising = rising_times(6)
    time = chop_grid(rising, rising[-1] + 4e-6)
    clock = 1.65 + 1.65 * chop_square(time, rising)
    assert rising_edges(time, clock) == pytest.approx(rising, rel=0, abs=1e-15)


def test_rising_edges_ignore_a_record_that_starts_high():
    time = np.linspace(0, 10e-6, 101)
    clock = np.where((time < 1e-6) | ((time > 3e-6) & (time < 6e-6)), 3.3, 0.0)
    assert rising_edges(time, clock) == pytest.approx([3.05e-6], abs=1e-15)


def test_flat_clock_fails():
    with pytest.raises(MeasureError, match="never toggles"):
        rising_edges(np.arange(5.0), np.ones(5))


def test_window_from_rrl():
    rising = rising_times(30)
    time = chop_grid(rising, rising[-1] + 1e-6, breakpoints=enable_corners())
    enabled = last_rise(time, enable(time), 1.0)
    assert enabled == pytest.approx(ENABLE, rel=0, abs=1e-15)
    assert first_edge_after(rising, enabled, SKIP) == FIRST
    assert first_edge_after(rising, rising[3], 16) == 19
    assert last_rise(np.arange(5.0), np.array([0.0, 3.3, 0.0, 0.0, 3.3]), 1.0) == pytest.approx(3.5)


@pytest.mark.parametrize("level, reason", [([0.0] * 4, "never rises"), ([0.0, 0.3, 0.3, 0.0], "never rises"),
                                           ([0.0, 3.3, 3.3, 0.0], "ends low")])
def test_rrl_that_never_enables_fails(level, reason):
    with pytest.raises(MeasureError, match=reason):
        last_rise(np.arange(4.0), np.array(level), 1.0)


def test_window_average_is_a_time_average():
    rising = rising_times(4)
    time = chop_grid(rising, rising[-1] + 1e-6)
    values = 2.0 + chop_square(time, rising)
    assert abs(np.mean(values) - 2.0) > 0.3
    assert period_average(time, values, rising, 0, 3) == pytest.approx(2.0, rel=1e-12)


def test_window_average_cuts_between_samples():
    time = np.array([0.0, 1.0, 4.0])
    values = np.array([0.0, 1.0, 4.0])
    assert window_average(time, values, 0.5, 3.5) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(MeasureError):
        window_average(time, values, 0.5, 4.5)


def test_step_and_settle_times():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert step_time(time, np.array([0.0, 0.0, 1e-3, 1e-3])) == pytest.approx(1.5)
    assert step_time(time, np.array([0.0, 0.0, -1e-3, -1e-3])) == pytest.approx(1.5)
    assert settle_time(time, np.array([0.0, 1.0, 2.0, 2.0]), 2.0, 1e-3) == pytest.approx(1.998)


def test_read_record(tmp_path):
    write_record(tmp_path / "a.dat", {"time": [0.0, 1.0, 2.0], "vout": [1.0, 2.0, 3.0]})
    record = read_record(tmp_path, "a.dat", ["time", "vout"])
    assert list(record.column("vout")) == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("text, reason", [
    ("time vout\n0 1\n1 nan\n", "line 3"),
    ("time vout\n0 1\n1 1e999\n", "non-finite"),
    ("time vout\n0 1\n1\n", "line 3"),
    ("time vout\n0 1\n1 2 3\n", "line 3"),
    ("time vout\n0 1\n0 2\n", "does not increase"),
    ("time vout\n0 1\n", "at least 2"),
    ("0 1\n1 2\n", "column names"),
    ("", "empty"),
    ("time vout vout\n0 1 0\n1 2 0\n", "appears 2 times"),
])
def test_bad_records_fail(tmp_path, text, reason):
    (tmp_path / "a.dat").write_text(text)
    with pytest.raises(MeasureError, match=reason):
        read_record(tmp_path, "a.dat", ["time", "vout"])


def test_command_line_faults(tmp_path):
    assert_no_figure(run_in_process("main", tmp_path, "--skip", "x"))
    assert_no_figure(run_in_process("nothing", tmp_path))
    from measure.__main__ import main
    with contextlib.redirect_stderr(io.StringIO()) as err:
        assert main(["noise"], {}) == 1
    assert "SIGNOFF_DIR" in err.getvalue()


def test_line_amplitude_of_a_sine():
    time = np.concatenate(([0.0], np.sort(np.random.default_rng(1).uniform(0, 50e-6, 800)), [50e-6]))
    values = 1.0 + 3e-3 * np.sin(2 * np.pi * 200e3 * time + 0.7)
    assert line_amplitude(time, values, 0.0, 50e-6, 200e3) == pytest.approx(3e-3, rel=5e-3)
    assert line_amplitude(time, values, 0.0, 50e-6, 400e3) < 3e-5

    # a window short of whole periods by 0.1% leaves the mean out of the line
    assert line_amplitude(time, values, 0.0, 49.95e-6, 200e3) == pytest.approx(3e-3, rel=5e-3)
