import pytest

from test_measure_common import (assert_no_figure, drop_column, figures, garble, run_command, run_in_process,
                                 write_record)


def write_stopped(directory, high=0.12, low=-0.05, gain=98.0):
    write_record(directory / "stopped.dat", {"point": [0.0], "out_high": [high], "out_low": [low],
                                             "out_step": [low + gain * 1e-3]})


def test_known_answer(tmp_path):
    write_stopped(tmp_path)
    result = figures(run_command("stopped", tmp_path))
    assert list(result) == ["stopped_uv", "stopped_high_uv", "stopped_low_uv", "gain"]
    assert result["stopped_high_uv"] == pytest.approx(0.12 / 98 * 1e6, abs=1e-4)
    assert result["stopped_low_uv"] == pytest.approx(-0.05 / 98 * 1e6, abs=1e-4)
    assert result["stopped_uv"] == result["stopped_high_uv"]
    assert result["gain"] == pytest.approx(98.0, abs=1e-9)


@pytest.mark.parametrize("high, low, larger", [(0.05, -0.12, "low"), (-0.12, 0.05, "high"), (-0.05, 0.12, "low")])
def test_larger_magnitude_keeps_its_sign(tmp_path, high, low, larger):
    write_stopped(tmp_path, high=high, low=low)
    result = figures(run_in_process("stopped", tmp_path))
    assert result["stopped_uv"] == result[f"stopped_{larger}_uv"]
    assert abs(result["stopped_uv"]) == pytest.approx(0.12 / 98 * 1e6, abs=1e-4)


@pytest.mark.parametrize("gain", [0.0, 85.0, 115.0, -98.0])
def test_gain_out_of_range(tmp_path, gain):
    write_stopped(tmp_path, gain=gain)
    assert_no_figure(run_in_process("stopped", tmp_path), "stopped.dat: gain")


def test_dead_amplifier(tmp_path):
    write_stopped(tmp_path, high=0.0, low=0.0, gain=0.0)
    assert_no_figure(run_in_process("stopped", tmp_path), "gain 0")


def test_missing_file(tmp_path):
    assert_no_figure(run_command("stopped", tmp_path), "stopped.dat")


@pytest.mark.parametrize("column", ["out_high", "out_low", "out_step"])
def test_missing_column(tmp_path, column):
    write_stopped(tmp_path)
    drop_column(tmp_path / "stopped.dat", column)
    assert_no_figure(run_in_process("stopped", tmp_path), column)


def test_garbled_line(tmp_path):
    write_stopped(tmp_path)
    garble(tmp_path / "stopped.dat")
    assert_no_figure(run_in_process("stopped", tmp_path), "line 2")
