import pytest

from test_measure_common import (assert_no_figure, drop_column, figures, garble, run_command, run_in_process,
                                 write_record)


def write_swing(directory):
    write_record(directory / "swing.dat", {"time": [0.0, 1e-6, 2e-6], "vdd": [2.9, 3.0, 3.0],
                                           "out_high": [2.5, 2.8, 2.93], "out_low": [0.3, 0.1, 0.045]})


def test_known_answer(tmp_path):
    write_swing(tmp_path)
    result = figures(run_command("swing", tmp_path))
    assert list(result) == ["high_mv", "low_mv"]
    assert result["high_mv"] == pytest.approx(70.0, abs=1e-6)
    assert result["low_mv"] == pytest.approx(45.0, abs=1e-6)


def test_operating_point_row(tmp_path):
    write_record(tmp_path / "swing.dat", {"v(ref)": [1.5], "vdd": [3.0], "out_high": [2.87], "out_low": [0.12]})
    result = figures(run_in_process("swing", tmp_path))
    assert result == pytest.approx({"high_mv": 130.0, "low_mv": 120.0}, abs=1e-6)


def test_missing_file(tmp_path):
    assert_no_figure(run_in_process("swing", tmp_path), "swing.dat")


@pytest.mark.parametrize("column", ["vdd", "out_high", "out_low"])
def test_missing_column(tmp_path, column):
    write_swing(tmp_path)
    drop_column(tmp_path / "swing.dat", column)
    assert_no_figure(run_in_process("swing", tmp_path), column)


def test_garbled_line(tmp_path):
    write_swing(tmp_path)
    garble(tmp_path / "swing.dat")
    assert_no_figure(run_command("swing", tmp_path), "line")
