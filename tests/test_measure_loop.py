import numpy as np
import pytest

from test_measure_common import (assert_no_figure, drop_column, figures, garble, run_command, run_in_process,
                                 write_record)

FREQUENCY = np.logspace(1, 7, 121)


def write_loop(path, margin, crossover, low_frequency_gain=None):
    """Straight lines in log frequency, so interpolation between the points is exact."""
    decades = np.log10(FREQUENCY / FREQUENCY[0])
    slope = (180.0 - margin) / np.log10(crossover / FREQUENCY[0])
    magnitude = crossover / FREQUENCY
    if low_frequency_gain is not None:
        magnitude = magnitude * low_frequency_gain / magnitude[0]
    write_record(path, {"frequency": FREQUENCY, "mag": magnitude, "phase": -slope * decades})


def test_high_worse(tmp_path):
    write_loop(tmp_path / "loop_high.dat", 57.5, 23.7e3)
    write_loop(tmp_path / "loop_low.dat", 63.0, 19.1e3)
    result = figures(run_command("loop", tmp_path))
    assert list(result) == ["pm_deg", "pm_high_deg", "pm_low_deg", "crossover_khz"]
    assert result["pm_deg"] == pytest.approx(57.5, abs=1e-5)
    assert result["pm_high_deg"] == pytest.approx(57.5, abs=1e-5)
    assert result["pm_low_deg"] == pytest.approx(63.0, abs=1e-5)
    assert result["crossover_khz"] == pytest.approx(23.7, rel=1e-7)


def test_low_worse(tmp_path):
    write_loop(tmp_path / "loop_high.dat", 63.0, 23.7e3)
    write_loop(tmp_path / "loop_low.dat", 57.5, 19.1e3)
    result = figures(run_in_process("loop", tmp_path))
    assert result["pm_deg"] == pytest.approx(57.5, abs=1e-5)
    assert result["pm_high_deg"] == pytest.approx(63.0, abs=1e-5)
    assert result["pm_low_deg"] == pytest.approx(57.5, abs=1e-5)
    assert result["crossover_khz"] == pytest.approx(19.1, rel=1e-7)


def test_negative_margin(tmp_path):
    write_loop(tmp_path / "loop_high.dat", -12.0, 150e3)
    write_loop(tmp_path / "loop_low.dat", 40.0, 150e3)
    assert figures(run_in_process("loop", tmp_path))["pm_deg"] == pytest.approx(-12.0, abs=1e-5)


def test_first_fall_through_one(tmp_path):
    write_loop(tmp_path / "loop_high.dat", 60.0, 20e3)
    write_loop(tmp_path / "loop_low.dat", 60.0, 20e3)

    # a gain that comes back above 1 far above the crossover must not move it
    table = np.loadtxt(tmp_path / "loop_low.dat", skiprows=1)
    table[FREQUENCY > 2e6, 1] = 1.5
    write_record(tmp_path / "loop_low.dat", {"frequency": table[:, 0], "mag": table[:, 1], "phase": table[:, 2]})
    assert figures(run_in_process("loop", tmp_path))["crossover_khz"] == pytest.approx(20.0, rel=1e-7)


def test_starts_below_one(tmp_path):
    write_loop(tmp_path / "loop_high.dat", 60.0, 20e3)
    write_loop(tmp_path / "loop_low.dat", 60.0, 20e3, low_frequency_gain=0.8)
    assert_no_figure(run_in_process("loop", tmp_path), "starts below 1")


def test_never_crosses(tmp_path):
    write_loop(tmp_path / "loop_high.dat", 60.0, 20e3, low_frequency_gain=1e9)
    write_loop(tmp_path / "loop_low.dat", 60.0, 20e3)
    assert_no_figure(run_in_process("loop", tmp_path), "never falls")


@pytest.mark.parametrize("start", [180.0, -180.0])
def test_loop_gain_of_the_wrong_sign(tmp_path, start):
    write_loop(tmp_path / "loop_high.dat", 60.0, 20e3)
    write_loop(tmp_path / "loop_low.dat", 60.0, 20e3)
    table = np.loadtxt(tmp_path / "loop_high.dat", skiprows=1)
    write_record(tmp_path / "loop_high.dat", {"frequency": table[:, 0], "mag": table[:, 1],
                                              "phase": table[:, 2] + start})
    assert_no_figure(run_in_process("loop", tmp_path), "near 0")


@pytest.mark.parametrize("name", ["loop_high.dat", "loop_low.dat"])
def test_missing_file(tmp_path, name):
    write_loop(tmp_path / "loop_high.dat", 60.0, 20e3)
    write_loop(tmp_path / "loop_low.dat", 60.0, 20e3)
    (tmp_path / name).unlink()
    assert_no_figure(run_in_process("loop", tmp_path), name)


@pytest.mark.parametrize("column", ["mag", "phase"])
def test_missing_column(tmp_path, column):
    write_loop(tmp_path / "loop_high.dat", 60.0, 20e3)
    write_loop(tmp_path / "loop_low.dat", 60.0, 20e3)
    drop_column(tmp_path / "loop_low.dat", column)
    assert_no_figure(run_in_process("loop", tmp_path), column)


def test_garbled_line(tmp_path):
    write_loop(tmp_path / "loop_high.dat", 60.0, 20e3)
    write_loop(tmp_path / "loop_low.dat", 60.0, 20e3)
    garble(tmp_path / "loop_high.dat")
    assert_no_figure(run_command("loop", tmp_path), "line")
