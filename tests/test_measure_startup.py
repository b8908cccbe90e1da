import numpy as np
import pytest

from test_measure_common import (PERIOD, assert_no_figure, chop_grid, chop_square, drop_column, figures, garble,
                                 rising_times, run_command, run_in_process, steps, write_record)

TARGET = 0.1
RAMP = ([0.0, 1e-6, 2e-6], [0.0, 0.0, 3.0])
RAMP_END = 1.999e-6

# output error against the target in each whole period: off while the supply ramps, in the band, one period out of
# it, then settled from period 11
ERRORS = [-0.1] * 6 + [-0.5e-3] * 4 + [3e-3] + [0.3e-3] * 8


def write_startup(directory, errors=ERRORS, ramp=RAMP, dead=False, falling_clock=False):
    rising = rising_times(len(errors) + 1, delay=0.3e-6)
    time = chop_grid(rising, rising[-1] + 2e-6, breakpoints=ramp[0])
    square = chop_square(time, rising)

    supply = np.interp(time, *ramp)
    source = np.interp(time, ramp[0], np.array(ramp[1]) / ramp[1][-1] * 1e-3)
    output = TARGET + steps(time, rising, [errors[0], *errors, errors[-1]]) + 5e-3 * square
    clock = 1.65 - 1.65 * square if falling_clock else 1.65 + 1.65 * square
    write_record(directory / "startup.dat", {"time": time, "vout": 0.0 * time if dead else output, "vin": source,
                                             "clk": clock, "vdd": supply})
    write_bias(directory)
    return rising


def write_bias(directory, fast=150e-6, slow=151e-6):
    time = np.array([0.0, 0.5e-6, 1e-6, 3e-6, 10e-6])
    write_record(directory / "bias_fast.dat", {"time": time, "idd": [0.0, 80e-6, 190e-6, 160e-6, fast]})
    write_record(directory / "bias_slow.dat", {"time": time * 1e3, "idd": [0.0, 20e-6, 40e-6, 140e-6, slow]})


def test_known_answer(tmp_path):
    rising = write_startup(tmp_path)
    result = figures(run_command("startup", tmp_path))
    assert list(result) == ["settle_us", "bias_slow_pct"]
    assert result["settle_us"] == pytest.approx((rising[11] - RAMP_END) * 1e6, abs=1e-6)
    assert result["bias_slow_pct"] == pytest.approx((151 / 150 - 1) * 100, abs=1e-6)


def test_inverted_clock_moves_the_periods(tmp_path):
    rising = write_startup(tmp_path, falling_clock=True)
    result = figures(run_in_process("startup", tmp_path))
    assert result["settle_us"] == pytest.approx((rising[11] + 0.5 * PERIOD - RAMP_END) * 1e6, abs=1e-6)


def test_ramp_end_within_a_tenth_of_a_percent(tmp_path):
    ramp = ([0.0, 1e-6, 2e-6, 6e-6], [0.0, 0.0, 2.9, 3.0])
    rising = write_startup(tmp_path, ramp=ramp)
    result = figures(run_in_process("startup", tmp_path))
    assert result["settle_us"] == pytest.approx((rising[11] - 5.88e-6) * 1e6, abs=1e-6)


def test_settled_before_the_ramp_ends(tmp_path):
    write_startup(tmp_path, errors=[0.2e-3] * 12)
    assert figures(run_in_process("startup", tmp_path))["settle_us"] == 0.0


def test_negative_output_error_counts(tmp_path):
    rising = write_startup(tmp_path, errors=[-0.1] * 3 + [-1.5e-3] * 2 + [-0.9e-3] * 6)
    assert figures(run_in_process("startup", tmp_path))["settle_us"] == pytest.approx((rising[5] - RAMP_END) * 1e6,
                                                                                      abs=1e-6)


def lower_bound(result):
    status, out, err = result
    assert status == 0, err
    assert "never settles" in err and "lower bound" in err
    return figures((status, out, ""))


def test_fewer_than_five_settled_periods(tmp_path):
    rising = write_startup(tmp_path, errors=ERRORS[:15])
    result = lower_bound(run_in_process("startup", tmp_path))
    assert list(result) == ["settle_us"]
    assert result["settle_us"] == pytest.approx((rising[-1] + 2e-6 - RAMP_END) * 1e6, abs=1e-6)


def test_dead_amplifier(tmp_path):
    rising = write_startup(tmp_path, errors=[-0.1] * 30, dead=True)
    result = lower_bound(run_command("startup", tmp_path))
    assert result["settle_us"] == pytest.approx((rising[-1] + 2e-6 - RAMP_END) * 1e6, abs=1e-6)
    assert result["settle_us"] > 100


@pytest.mark.parametrize("slow", [153.1e-6, 146.9e-6])
def test_slow_ramp_bias_off(tmp_path, slow):
    write_startup(tmp_path)
    write_bias(tmp_path, slow=slow)
    assert_no_figure(run_in_process("startup", tmp_path), "bias_slow.dat")


def test_slow_ramp_bias_below(tmp_path):
    write_startup(tmp_path)
    write_bias(tmp_path, slow=148e-6)
    assert figures(run_in_process("startup", tmp_path))["bias_slow_pct"] == pytest.approx(-4 / 3, abs=1e-6)


@pytest.mark.parametrize("name", ["startup.dat", "bias_fast.dat", "bias_slow.dat"])
def test_missing_file(tmp_path, name):
    write_startup(tmp_path)
    (tmp_path / name).unlink()
    assert_no_figure(run_in_process("startup", tmp_path), name)


@pytest.mark.parametrize("name, column", [("startup.dat", "vdd"), ("startup.dat", "clk"), ("bias_slow.dat", "idd")])
def test_missing_column(tmp_path, name, column):
    write_startup(tmp_path)
    drop_column(tmp_path / name, column)
    assert_no_figure(run_in_process("startup", tmp_path), column)


@pytest.mark.parametrize("name", ["startup.dat", "bias_fast.dat"])
def test_garbled_line(tmp_path, name):
    write_startup(tmp_path)
    garble(tmp_path / name)
    assert_no_figure(run_command("startup", tmp_path) if name == "bias_fast.dat" else
                     run_in_process("startup", tmp_path), "line")
