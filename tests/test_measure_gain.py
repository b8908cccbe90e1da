import pytest

from test_measure_common import (ENABLE, FIRST, PERIOD, assert_no_figure, chop_grid, chop_square, drop_column, enable,
                                 enable_corners, figures, garble, rising_times, run_command, run_in_process,
                                 write_record)

from measure.benches import COUNT

GAIN = 100.4
OUTPUT_OFFSET = 0.5e-3
DRIFT = {"gain_pos.dat": 40.0, "gain_neg.dat": -40.0}


def write_gain(directory, gain=GAIN, dead=(), falling_clock=False, disabled=()):
    rising = rising_times(50)
    time = chop_grid(rising, rising[-1] + 3e-6, breakpoints=enable_corners())
    square = chop_square(time, rising)
    middle = (rising[FIRST] + rising[FIRST + COUNT]) / 2
    clock = 1.65 - 1.65 * square if falling_clock else 1.65 + 1.65 * square

    for name, level in (("gain_pos.dat", 1e-3), ("gain_neg.dat", -1e-3)):
        source = level + 0.1e-3 * square
        output = gain * level + OUTPUT_OFFSET + 15e-3 * square + DRIFT[name] * (time - middle)
        write_record(directory / name, {"time": time, "vout": 0.0 * time if name in dead else output,
                                        "vin": source, "clk": clock,
                                        "rrl": enable(time, None if name in disabled else ENABLE)})


def test_known_answer(tmp_path):
    write_gain(tmp_path)
    result = figures(run_command("gain", tmp_path))
    assert list(result) == ["error_pct"]
    assert result["error_pct"] == pytest.approx(0.4, abs=1e-7)


def test_low_gain_is_negative(tmp_path):
    write_gain(tmp_path, gain=99.3)
    assert figures(run_in_process("gain", tmp_path))["error_pct"] == pytest.approx(-0.7, abs=1e-7)


def test_ideal(tmp_path):
    write_gain(tmp_path, gain=50.2)
    assert figures(run_in_process("gain", tmp_path, "--ideal", "50"))["error_pct"] == pytest.approx(0.4, abs=1e-7)


def test_inverted_clock_moves_the_window(tmp_path):
    write_gain(tmp_path, falling_clock=True)
    shift = -2 * 40.0 * 0.5 * PERIOD / 2e-3
    result = figures(run_in_process("gain", tmp_path))
    assert result["error_pct"] == pytest.approx(((GAIN + shift) / 100 - 1) * 100, abs=1e-7)


@pytest.mark.parametrize("dead", [("gain_pos.dat",), ("gain_neg.dat",), ("gain_pos.dat", "gain_neg.dat")])
def test_dead_amplifier(tmp_path, dead):
    write_gain(tmp_path, dead=dead)
    assert_no_figure(run_in_process("gain", tmp_path), "dead")


@pytest.mark.parametrize("name", ["gain_pos.dat", "gain_neg.dat"])
def test_missing_file(tmp_path, name):
    write_gain(tmp_path)
    (tmp_path / name).unlink()
    assert_no_figure(run_in_process("gain", tmp_path), name)


@pytest.mark.parametrize("name", ["gain_pos.dat", "gain_neg.dat"])
def test_rrl_never_rises(tmp_path, name):
    write_gain(tmp_path, disabled=(name,))
    assert_no_figure(run_in_process("gain", tmp_path), f"{name}: rrl never rises")


@pytest.mark.parametrize("name, column", [("gain_pos.dat", "clk"), ("gain_neg.dat", "vin"), ("gain_neg.dat", "rrl")])
def test_missing_column(tmp_path, name, column):
    write_gain(tmp_path)
    drop_column(tmp_path / name, column)
    assert_no_figure(run_command("gain", tmp_path), column)


@pytest.mark.parametrize("name", ["gain_pos.dat", "gain_neg.dat"])
def test_garbled_line(tmp_path, name):
    write_gain(tmp_path)
    garble(tmp_path / name)
    assert_no_figure(run_in_process("gain", tmp_path), "line")
