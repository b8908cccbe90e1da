import numpy as np
import pytest

from test_measure_common import (ENABLE, HALF_EDGE, PERIOD, assert_no_figure, chop_grid, chop_square,
                                 drop_column, enable, enable_corners, figures, garble, rising_times, run_command,
                                 run_in_process, steps, write_record)

from measure.benches import STEP_SKIP

GAIN = 100.5
STEP_FIRST = 2 + STEP_SKIP
OUTPUT_OFFSET = 2e-3

# per-period output averages after the step, as parts of the step: a slow first period, a 4% overshoot, then
# settled
EXCESS = [-0.2, 0.04, 0.015, 0.005, -0.002] + [0.0] * 30


def write_step(directory, excess=EXCESS, level=1e-3, gain=GAIN, after=STEP_FIRST, edges=50, falling_clock=False,
               enable_at=ENABLE, dead=False):
    rising = rising_times(edges)
    step = rising[after] + 0.25 * PERIOD
    time = chop_grid(rising, rising[-1] + 1e-6, breakpoints=[step - HALF_EDGE, step + HALF_EDGE, *enable_corners()])
    square = chop_square(time, rising)

    source = steps(time, [step], [0.0, level])
    change = gain * level
    response = steps(time, rising[after + 1:], [0.0, *(change * (1 + np.array(excess[:edges - after - 1])))])
    output = OUTPUT_OFFSET + response + 10e-3 * square
    clock = 1.65 - 1.65 * square if falling_clock else 1.65 + 1.65 * square
    write_record(directory / "step.dat", {"time": time, "vout": 0.0 * time if dead else output, "vin": source,
                                          "clk": clock, "rrl": enable(time, enable_at)})


def test_known_answer(tmp_path):
    write_step(tmp_path)
    result = figures(run_command("step", tmp_path))
    assert list(result) == ["overshoot_pct", "step_gain"]
    assert result["overshoot_pct"] == pytest.approx(4.0, abs=0.01)
    assert result["step_gain"] == pytest.approx(GAIN, abs=1e-4)


def test_negative_step(tmp_path):
    write_step(tmp_path, level=-1e-3)
    result = figures(run_in_process("step", tmp_path))
    assert result["overshoot_pct"] == pytest.approx(4.0, abs=0.01)
    assert result["step_gain"] == pytest.approx(GAIN, abs=1e-4)


@pytest.mark.parametrize("level", [1e-3, -1e-3])
def test_no_overshoot_from_one_side(tmp_path, level):
    write_step(tmp_path, excess=[-0.5, -0.1, -0.02] + [0.0] * 32, level=level)
    assert figures(run_in_process("step", tmp_path))["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)


def test_inverted_clock_moves_the_periods(tmp_path):
    write_step(tmp_path, falling_clock=True)
    result = figures(run_in_process("step", tmp_path))
    assert result["overshoot_pct"] == pytest.approx((0.04 + 0.015) / 2 * 100, abs=0.01)


def test_step_too_soon_after_rrl(tmp_path):
    write_step(tmp_path, after=STEP_FIRST - 1)
    assert_no_figure(run_in_process("step", tmp_path), f"{STEP_SKIP} whole periods after rrl")


def test_too_few_periods_after_the_step(tmp_path):
    write_step(tmp_path, edges=STEP_FIRST + 16)
    assert_no_figure(run_in_process("step", tmp_path), "after the step")


@pytest.mark.parametrize("gain", [0.0, 85.0, -GAIN])
def test_step_gain_out_of_range(tmp_path, gain):
    write_step(tmp_path, gain=gain)
    assert_no_figure(run_in_process("step", tmp_path), "step gain")


def test_dead_amplifier(tmp_path):
    write_step(tmp_path, dead=True)
    assert_no_figure(run_in_process("step", tmp_path), "step gain 0")


def test_no_step(tmp_path):
    write_step(tmp_path, level=0.0)
    assert_no_figure(run_in_process("step", tmp_path), "never steps")


def test_rrl_never_rises(tmp_path):
    write_step(tmp_path, enable_at=None)
    assert_no_figure(run_in_process("step", tmp_path), "rrl never rises")


def test_missing_file(tmp_path):
    assert_no_figure(run_command("step", tmp_path), "step.dat")


@pytest.mark.parametrize("column", ["vout", "vin", "clk", "rrl"])
def test_missing_column(tmp_path, column):
    write_step(tmp_path)
    drop_column(tmp_path / "step.dat", column)
    assert_no_figure(run_in_process("step", tmp_path), column)


def test_garbled_line(tmp_path):
    write_step(tmp_path)
    garble(tmp_path / "step.dat")
    assert_no_figure(run_in_process("step", tmp_path), "line")
