import numpy as np
import pytest

from test_measure_common import (PERIOD, assert_no_figure, chop_grid, chop_square, drop_column, figures, garble,
                                 rising_times, run_command, run_in_process, write_record)

GAIN = 100.3
SUPPLY = 180e-6


def write_main(directory, edges=48, dead=False, falling_clock=False):
    rising = rising_times(edges)
    time = chop_grid(rising, rising[-1] + 3e-6)
    square = chop_square(time, rising)
    middle = (rising_times(46)[15] + rising_times(46)[45]) / 2

    # ripple at the chop frequency averages to 0 over whole periods, the drift only at the window's middle
    source = 1e-3 + 0.2e-3 * square
    output = 0.0 * time if dead else GAIN * 1e-3 + 10e-3 * square + 40.0 * (time - middle)
    supply = SUPPLY + 20e-6 * square + 0.4 * (time - middle)
    clock = 1.65 - 1.65 * square if falling_clock else 1.65 + 1.65 * square
    write_record(directory / "main.dat", {"time": time, "vout": output, "vin": source, "clk": clock, "idd": supply})


def test_known_answer(tmp_path):
    write_main(tmp_path)
    result = figures(run_command("main", tmp_path))
    assert list(result) == ["gain", "idd_ua"]
    assert result["gain"] == pytest.approx(GAIN, rel=1e-7)
    assert result["idd_ua"] == pytest.approx(SUPPLY * 1e6, rel=1e-7)


def test_inverted_clock_moves_the_window(tmp_path):
    write_main(tmp_path, falling_clock=True)
    result = figures(run_in_process("main", tmp_path))
    assert result["gain"] == pytest.approx(GAIN + 40.0 * 0.5 * PERIOD / 1e-3, rel=1e-7)


def test_skip_and_count(tmp_path):
    write_main(tmp_path)
    result = figures(run_in_process("main", tmp_path, "--skip", "5", "--count", "10"))
    rising = rising_times(48)
    shift = 40.0 * ((rising[5] + rising[15]) / 2 - (rising[15] + rising[45]) / 2)
    assert result["gain"] == pytest.approx(GAIN + shift / 1e-3, rel=1e-7)


def test_dead_amplifier(tmp_path):
    write_main(tmp_path, dead=True)
    assert_no_figure(run_in_process("main", tmp_path), "dead")


def test_short_record(tmp_path):
    write_main(tmp_path, edges=45)
    assert_no_figure(run_in_process("main", tmp_path), "46 needed")


def test_missing_file(tmp_path):
    assert_no_figure(run_command("main", tmp_path), "main.dat")


@pytest.mark.parametrize("column", ["time", "vout", "vin", "clk", "idd"])
def test_missing_column(tmp_path, column):
    write_main(tmp_path)
    drop_column(tmp_path / "main.dat", column)
    assert_no_figure(run_in_process("main", tmp_path))


def test_garbled_line(tmp_path):
    write_main(tmp_path)
    garble(tmp_path / "main.dat")
    assert_no_figure(run_in_process("main", tmp_path), "line")


def test_sample_mean_would_differ(tmp_path):
    write_main(tmp_path)
    table = np.loadtxt(tmp_path / "main.dat", skiprows=1)
    assert abs(np.mean(table[:, 1]) / np.mean(table[:, 2]) - GAIN) > 1.0
