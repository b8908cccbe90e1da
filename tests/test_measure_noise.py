import numpy as np
import pytest

from test_measure_common import (assert_no_figure, drop_column, figures, garble, run_command, run_in_process,
                                 write_record)


def density(frequency):
    return 40e-9 * (frequency / 1e3) ** -0.15


def write_noise(directory, stop=1e7):
    frequency = np.logspace(3, np.log10(stop), int(round(7 * np.log10(stop / 1e3))) + 1)
    write_record(directory / "noise.dat", {"frequency": frequency, "inoise_spectrum": density(frequency),
                                           "onoise_spectrum": 100 * density(frequency)})
    return frequency


def test_known_answer(tmp_path):
    frequency = write_noise(tmp_path)
    assert not np.any(np.isclose(frequency, 200e3))
    result = figures(run_command("noise", tmp_path))
    assert list(result) == ["vn_200k_nv"]
    assert result["vn_200k_nv"] == pytest.approx(density(200e3) * 1e9, rel=1e-8)


def test_linear_interpolation_would_differ(tmp_path):
    frequency = write_noise(tmp_path)
    linear = np.interp(200e3, frequency, density(frequency)) * 1e9
    assert abs(linear - density(200e3) * 1e9) > 1e-4


def test_record_ends_below_200k(tmp_path):
    write_noise(tmp_path, stop=1e5)
    assert_no_figure(run_in_process("noise", tmp_path), "outside")


def test_missing_file(tmp_path):
    assert_no_figure(run_in_process("noise", tmp_path), "noise.dat")


def test_missing_column(tmp_path):
    write_noise(tmp_path)
    drop_column(tmp_path / "noise.dat", "inoise_spectrum")
    assert_no_figure(run_command("noise", tmp_path), "inoise_spectrum")


def test_garbled_line(tmp_path):
    write_noise(tmp_path)
    garble(tmp_path / "noise.dat")
    assert_no_figure(run_in_process("noise", tmp_path), "line")
