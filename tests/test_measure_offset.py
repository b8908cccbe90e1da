import numpy as np
import pytest

from test_measure_common import (ENABLE, FIRST, PERIOD, SKIP, assert_no_figure, chop_grid, chop_square,
                                 drop_column, enable, enable_corners, figures, garble, rising_times, run_command,
                                 run_in_process, steps, write_record)

from measure.benches import COUNT

GAIN = 97.0
OFFSET = 12e-6
DRIFT = 20.0
HELD = 0.15
PEDESTAL = 5e-6


def offset_middle(rising, step):
    before = int(np.sum(rising <= step))
    return (rising[before - 1 - COUNT] + rising[before - 1]) / 2


def step_middle(rising, step):
    before = int(np.sum(rising <= step))
    return (rising[before + 6] + rising[before + 11]) / 2


def expected(rising, step, offset=OFFSET, edges=None):
    """Figures for windows on the given edges, the drift being 0 in the middle of the true offset window."""
    edges = rising if edges is None else edges
    output_offset = GAIN * (PEDESTAL + offset) + DRIFT * (offset_middle(edges, step) - offset_middle(rising, step))
    measured = GAIN + DRIFT * (step_middle(edges, step) - offset_middle(edges, step)) / 1e-3
    return (output_offset / measured - PEDESTAL) * 1e6, HELD / measured * 1e6


def write_offset(directory, edges=62, after=48, gain=GAIN, offset=OFFSET, falling_clock=False, enable_at=ENABLE,
                 early_ripple=None):
    rising = rising_times(edges)
    step = rising[after] + 1e-6
    time = chop_grid(rising, rising[-1] + 3e-6, breakpoints=[step - 5e-9, step + 5e-9, rising[after - 10],
                                                               *enable_corners()])
    square = chop_square(time, rising)
    middle_offset = offset_middle(rising, step)

    source = np.interp(time, [step - 5e-9, step + 5e-9], [PEDESTAL, PEDESTAL + 1e-3])
    ripple = steps(time, [rising[after - 10]], [early_ripple or 20e-3, 20e-3])
    output = gain * (source + offset) + ripple * square + DRIFT * (time - middle_offset)
    # the operating point, with the clock held, is the first point
    output[0] = HELD
    clock = 1.65 - 1.65 * square if falling_clock else 1.65 + 1.65 * square
    write_record(directory / "offset.dat", {"time": time, "vout": output, "vin": source, "clk": clock,
                                            "rrl": enable(time, enable_at)})
    return rising, step


def test_known_answer(tmp_path):
    rising, step = write_offset(tmp_path)
    result = figures(run_command("offset", tmp_path))
    vos, held = expected(rising, step)
    assert list(result) == ["vos_uv", "held_uv", "ripple_mv", "line_200k_mv"]
    assert result["vos_uv"] == pytest.approx(vos, abs=1e-4)
    assert result["held_uv"] == pytest.approx(held, abs=1e-3)
    # by hand: the windows' middles lie 14.5 periods apart, so the step reads 97 + 20 V/s x 72.5 us / 1 mV
    assert result["vos_uv"] == pytest.approx(97 * 17 / 98.45 - 5, abs=1e-3)

    # a square of 20 mV peak, the drift adding over the 9 periods between the outer half periods of the last 10
    assert result["ripple_mv"] == pytest.approx(40 + DRIFT * 9 * PERIOD * 1e3, abs=1e-3)
    assert result["line_200k_mv"] == pytest.approx(4 / np.pi * 20, rel=2e-3)


def test_ripple_from_the_last_10_periods(tmp_path):
    write_offset(tmp_path, early_ripple=60e-3)
    result = figures(run_in_process("offset", tmp_path))
    assert result["ripple_mv"] == pytest.approx(40 + DRIFT * 9 * PERIOD * 1e3, abs=1e-3)
    assert result["line_200k_mv"] == pytest.approx(4 / np.pi * 20, rel=2e-3)


def test_negative_offset_keeps_its_sign(tmp_path):
    rising, step = write_offset(tmp_path, offset=-OFFSET)
    result = figures(run_in_process("offset", tmp_path))
    assert result["vos_uv"] == pytest.approx(expected(rising, step, offset=-OFFSET)[0], abs=1e-4)
    assert result["vos_uv"] < -11


def test_inverted_clock_moves_the_windows(tmp_path):
    rising, step = write_offset(tmp_path, falling_clock=True)
    result = figures(run_in_process("offset", tmp_path))
    assert result["vos_uv"] == pytest.approx(expected(rising, step, edges=rising + 0.5 * PERIOD)[0], abs=1e-4)
    assert abs(result["vos_uv"] - expected(rising, step)[0]) > 0.1


def test_later_step_keeps_the_window_before_it(tmp_path):
    rising, step = write_offset(tmp_path, edges=72, after=54)
    result = figures(run_in_process("offset", tmp_path))
    assert result["vos_uv"] == pytest.approx(expected(rising, step)[0], abs=1e-4)


@pytest.mark.parametrize("gain", [0.0, 85.0, 115.0, -GAIN])
def test_step_gain_out_of_range(tmp_path, gain):
    write_offset(tmp_path, gain=gain)
    assert_no_figure(run_in_process("offset", tmp_path), "step gain")


def test_dead_amplifier(tmp_path):
    write_offset(tmp_path)
    table = np.loadtxt(tmp_path / "offset.dat", skiprows=1)
    write_record(tmp_path / "offset.dat", {"time": table[:, 0], "vout": 0.0, "vin": table[:, 2], "clk": table[:, 3],
                                           "rrl": table[:, 4]})
    assert_no_figure(run_in_process("offset", tmp_path))


def test_too_few_periods_after_rrl(tmp_path):
    write_offset(tmp_path, after=FIRST + COUNT - 1)
    reason = f"{COUNT - 1} whole periods before the step from period {FIRST}"
    assert_no_figure(run_in_process("offset", tmp_path), reason)


def test_later_rrl_leaves_too_few_periods(tmp_path):
    write_offset(tmp_path, after=FIRST + COUNT)
    figures(run_in_process("offset", tmp_path))
    write_offset(tmp_path, after=FIRST + COUNT, enable_at=ENABLE + PERIOD)
    assert_no_figure(run_in_process("offset", tmp_path), f"{SKIP} whole periods after rrl")


def test_ripple_periods_after_rrl(tmp_path):
    write_offset(tmp_path)
    result = figures(run_in_process("offset", tmp_path, "--count", "10"))
    assert result["ripple_mv"] == pytest.approx(40 + DRIFT * 9 * PERIOD * 1e3, abs=1e-3)
    assert_no_figure(run_in_process("offset", tmp_path, "--count", "5", "--skip", "38"), "the 10 periods")


def test_rrl_never_rises(tmp_path):
    write_offset(tmp_path, enable_at=None)
    assert_no_figure(run_in_process("offset", tmp_path), "rrl never rises")


def test_too_few_periods_after_the_step(tmp_path):
    write_offset(tmp_path, edges=60)
    assert_no_figure(run_in_process("offset", tmp_path), "after the step")


def test_no_step(tmp_path):
    rising = rising_times(64)
    time = chop_grid(rising, rising[-1] + 3e-6)
    write_record(tmp_path / "offset.dat", {"time": time, "vout": 1e-3, "vin": 0.0,
                                           "clk": 1.65 + 1.65 * chop_square(time, rising), "rrl": enable(time)})
    assert_no_figure(run_in_process("offset", tmp_path), "never steps")


def test_record_without_the_operating_point(tmp_path):
    write_offset(tmp_path)
    table = np.loadtxt(tmp_path / "offset.dat", skiprows=1)
    names = ["time", "vout", "vin", "clk", "rrl"]
    write_record(tmp_path / "offset.dat", {name: table[1:, index] for index, name in enumerate(names)})
    assert_no_figure(run_in_process("offset", tmp_path), "not at the operating point")


def test_missing_file(tmp_path):
    write_offset(tmp_path)
    (tmp_path / "offset.dat").unlink()
    assert_no_figure(run_command("offset", tmp_path), "offset.dat")


@pytest.mark.parametrize("column", ["vout", "vin", "clk", "rrl"])
def test_missing_column(tmp_path, column):
    write_offset(tmp_path)
    drop_column(tmp_path / "offset.dat", column)
    assert_no_figure(run_in_process("offset", tmp_path), column)


def test_garbled_line(tmp_path):
    write_offset(tmp_path)
    garble(tmp_path / "offset.dat")
    assert_no_figure(run_in_process("offset", tmp_path), "line")
