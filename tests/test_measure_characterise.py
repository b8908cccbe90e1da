import numpy as np
import pytest

from test_measure_common import (ENABLE, FIRST, HALF_EDGE, PERIOD, assert_no_figure, chop_grid, chop_square,
                                 drop_column, enable, enable_corners, figures, garble, rising_times, run_command,
                                 run_in_process, write_record)

from measure.benches import COUNT

GAIN = 100.0
EDGE_CHARGE = 0.1e-12


def bound_figures(result, reason):
    """Figures of a run that also logs one line on stderr."""
    status, out, err = result
    assert len(err.strip().splitlines()) == 1 and reason in err
    return figures((status, out, ""))


# input currents

def write_inputs(directory, positive, negative, edges=50, dead=False, enable_at=ENABLE):
    rising = rising_times(edges)
    settled = rising[FIRST]
    time = chop_grid(rising, rising[-1] + 3e-6, breakpoints=[settled, *enable_corners()])
    square = chop_square(time, rising)

    # charge moved at every edge returns at the next, a tenfold current while settling
    def charge(current):
        ramp = current * (time - settled) + np.where(time < settled, 9 * current * (time - settled), 0.0)
        return ramp + EDGE_CHARGE * square

    output = 0.0 * time if dead else GAIN * 1e-3 + 10e-3 * square
    write_record(directory / "inputs.dat", {"time": time, "vout": output, "vin": 1e-3, "clk": 1.65 + 1.65 * square,
                                            "qinp": charge(positive), "qinn": charge(negative),
                                            "rrl": enable(time, enable_at)})


def test_inputs_known_answer(tmp_path):
    write_inputs(tmp_path, -300e-12, 320e-12)
    result = figures(run_command("inputs", tmp_path))
    assert list(result) == ["ib_na", "ios_na"]
    assert result["ib_na"] == pytest.approx(0.010, abs=1e-6)
    assert result["ios_na"] == pytest.approx(-0.620, abs=1e-6)


def test_inputs_swapped_pins_flip_the_offset_current(tmp_path):
    write_inputs(tmp_path, 320e-12, -300e-12)
    result = figures(run_in_process("inputs", tmp_path))
    assert result["ib_na"] == pytest.approx(0.010, abs=1e-6)
    assert result["ios_na"] == pytest.approx(0.620, abs=1e-6)


def test_inputs_window_after_settling(tmp_path):
    write_inputs(tmp_path, 200e-12, 200e-12)
    result = figures(run_in_process("inputs", tmp_path, "--skip", "5", "--count", "20"))
    settling = FIRST - (2 + 5)
    assert result["ib_na"] == pytest.approx(0.2 * (1 + 9 * settling / 20), abs=1e-6)


def test_inputs_dead_amplifier(tmp_path):
    write_inputs(tmp_path, -300e-12, 320e-12, dead=True)
    assert_no_figure(run_in_process("inputs", tmp_path), "dead")


def test_inputs_short_record(tmp_path):
    write_inputs(tmp_path, -300e-12, 320e-12, edges=FIRST + COUNT)
    assert_no_figure(run_in_process("inputs", tmp_path), f"{FIRST + COUNT + 1} needed")


def test_inputs_rrl_never_rises(tmp_path):
    write_inputs(tmp_path, -300e-12, 320e-12, enable_at=None)
    assert_no_figure(run_in_process("inputs", tmp_path), "rrl never rises")


def test_inputs_missing_file(tmp_path):
    assert_no_figure(run_command("inputs", tmp_path), "inputs.dat")


@pytest.mark.parametrize("column", ["qinp", "qinn", "clk", "rrl"])
def test_inputs_missing_column(tmp_path, column):
    write_inputs(tmp_path, -300e-12, 320e-12)
    drop_column(tmp_path / "inputs.dat", column)
    assert_no_figure(run_in_process("inputs", tmp_path), column)


def test_inputs_garbled_line(tmp_path):
    write_inputs(tmp_path, -300e-12, 320e-12)
    garble(tmp_path / "inputs.dat")
    assert_no_figure(run_in_process("inputs", tmp_path), "line")


# common-mode range

def write_common_mode(directory, tail_limit=2.35, pair_a_limit=0.0, pair_b_limit=0.0, follow_limit=0.25,
                      island=None, supply=3.3):
    level = np.round(np.arange(0.0, supply + 1e-9, 0.02), 10)
    output = np.where(level < follow_limit, 1e-3, 16e-6 + 1e-6 * level)
    if island is not None:
        output = np.where(np.isclose(level, island), 1e-3, output)
    write_record(directory / "common_mode.dat", {
        "v-sweep": level, "vcm": level, "vdd": supply, "tail": tail_limit + 0.05 - level,
        "pair_a": level - pair_a_limit + 0.05, "pair_b": level - pair_b_limit + 0.05, "vout": output})


def test_common_mode_known_answer(tmp_path):
    write_common_mode(tmp_path)
    result = figures(run_command("common_mode", tmp_path))
    assert list(result) == ["low_v", "high_v", "headroom_v"]
    assert result == pytest.approx({"low_v": 0.26, "high_v": 2.34, "headroom_v": 0.96}, abs=1e-9)


@pytest.mark.parametrize("pair_a_limit, pair_b_limit", [(0.41, 0.3), (0.3, 0.41)])
def test_common_mode_worse_side_of_the_pair(tmp_path, pair_a_limit, pair_b_limit):
    write_common_mode(tmp_path, pair_a_limit=pair_a_limit, pair_b_limit=pair_b_limit)
    assert figures(run_in_process("common_mode", tmp_path))["low_v"] == pytest.approx(0.42, abs=1e-9)


def test_common_mode_stops_at_the_first_failure(tmp_path):
    write_common_mode(tmp_path, island=2.0)
    result = figures(run_in_process("common_mode", tmp_path))
    assert result["high_v"] == pytest.approx(1.98, abs=1e-9)


def test_common_mode_range_to_the_sweep_ends(tmp_path):
    write_common_mode(tmp_path, tail_limit=5.0, follow_limit=-1.0)
    result = figures(run_in_process("common_mode", tmp_path))
    assert result == pytest.approx({"low_v": 0.0, "high_v": 3.3, "headroom_v": 0.0}, abs=1e-9)


def test_common_mode_dead_at_mid_supply(tmp_path):
    write_common_mode(tmp_path, tail_limit=1.0)
    assert_no_figure(run_in_process("common_mode", tmp_path), "mid-supply")


def test_common_mode_missing_file(tmp_path):
    assert_no_figure(run_in_process("common_mode", tmp_path), "common_mode.dat")


@pytest.mark.parametrize("column", ["vdd", "tail", "pair_b", "vout"])
def test_common_mode_missing_column(tmp_path, column):
    write_common_mode(tmp_path)
    drop_column(tmp_path / "common_mode.dat", column)
    assert_no_figure(run_in_process("common_mode", tmp_path), column)


def test_common_mode_garbled_line(tmp_path):
    write_common_mode(tmp_path)
    garble(tmp_path / "common_mode.dat")
    assert_no_figure(run_command("common_mode", tmp_path), "line")


# offsets before a 1 mV step: cmrr and dc psrr

def write_stepped(path, level_name, level, offset, gain=GAIN, edges=66, after=48, enable_at=ENABLE):
    rising = rising_times(edges)
    step = rising[after] + 1e-6
    time = chop_grid(rising, rising[-1] + 3e-6, breakpoints=[step - 5e-9, step + 5e-9, *enable_corners()])
    square = chop_square(time, rising)
    source = np.interp(time, [step - 5e-9, step + 5e-9], [0.0, 1e-3])
    output = gain * (source + offset) + 20e-3 * square
    write_record(path, {"time": time, "vout": output, "vin": source, "clk": 1.65 + 1.65 * square,
                        level_name: level + 1e-3 * square, "rrl": enable(time, enable_at)})


def write_cmrr(directory, offsets, levels=(0.2, 1.65, 2.2), gains=(GAIN, GAIN, GAIN)):
    for name, level, offset, gain in zip(("low", "mid", "high"), levels, offsets, gains):
        write_stepped(directory / f"cmrr_{name}.dat", "vcm", level, offset, gain)


def ratio_db(change, error):
    return 20 * np.log10(change / error)


def test_cmrr_known_answer(tmp_path):
    write_cmrr(tmp_path, (2e-6, 0.5e-6, -4e-6), gains=(97.0, GAIN, 104.0))
    result = figures(run_command("cmrr", tmp_path))
    assert list(result) == ["vos_low_uv", "vos_mid_uv", "vos_high_uv", "cmrr_db", "cmrr_bound"]
    assert [result[f"vos_{name}_uv"] for name in ("low", "mid", "high")] == pytest.approx([2.0, 0.5, -4.0], abs=1e-4)
    assert result["cmrr_db"] == pytest.approx(ratio_db(0.55, 4.5e-6), abs=1e-3)
    assert result["cmrr_bound"] == 0


def test_cmrr_worst_pair_at_the_low_end(tmp_path):
    write_cmrr(tmp_path, (10e-6, 0.0, 1.5e-6))
    result = figures(run_in_process("cmrr", tmp_path))
    assert result["cmrr_db"] == pytest.approx(ratio_db(1.45, 10e-6), abs=1e-3)


def test_cmrr_bound_from_the_resolution(tmp_path):
    write_cmrr(tmp_path, (0.3e-6, 0.1e-6, -0.2e-6))
    result = bound_figures(run_in_process("cmrr", tmp_path), "lower bound")
    assert result["cmrr_db"] == pytest.approx(ratio_db(0.55, 1e-6), abs=1e-3)
    assert result["cmrr_bound"] == 1


def test_cmrr_measured_pair_below_the_bounds(tmp_path):
    write_cmrr(tmp_path, (0.0, 0.5e-6, 1.6e-6))
    result = figures(run_in_process("cmrr", tmp_path))
    assert result["cmrr_db"] == pytest.approx(ratio_db(0.55, 1.1e-6), abs=1e-3)
    assert result["cmrr_bound"] == 0


def test_cmrr_bound_below_a_measured_pair(tmp_path):
    write_cmrr(tmp_path, (0.0, 0.5e-6, 1.2e-6))
    result = bound_figures(run_in_process("cmrr", tmp_path), "lower bound")
    assert result["cmrr_db"] == pytest.approx(ratio_db(0.55, 1e-6), abs=1e-3)
    assert result["cmrr_bound"] == 1


def test_cmrr_levels_out_of_order(tmp_path):
    write_cmrr(tmp_path, (2e-6, 0.5e-6, -4e-6), levels=(2.2, 1.65, 0.2))
    assert_no_figure(run_in_process("cmrr", tmp_path), "do not rise")


@pytest.mark.parametrize("gain", [0.0, 85.0, -GAIN])
def test_cmrr_step_gain_out_of_range(tmp_path, gain):
    write_cmrr(tmp_path, (2e-6, 0.5e-6, -4e-6), gains=(GAIN, GAIN, gain))
    assert_no_figure(run_in_process("cmrr", tmp_path), "cmrr_high.dat: step gain")


@pytest.mark.parametrize("name", ["cmrr_low.dat", "cmrr_mid.dat", "cmrr_high.dat"])
def test_cmrr_missing_file(tmp_path, name):
    write_cmrr(tmp_path, (2e-6, 0.5e-6, -4e-6))
    (tmp_path / name).unlink()
    assert_no_figure(run_in_process("cmrr", tmp_path), name)


@pytest.mark.parametrize("column", ["vcm", "rrl"])
def test_cmrr_missing_column(tmp_path, column):
    write_cmrr(tmp_path, (2e-6, 0.5e-6, -4e-6))
    drop_column(tmp_path / "cmrr_mid.dat", column)
    assert_no_figure(run_in_process("cmrr", tmp_path), column)


def test_cmrr_rrl_too_late(tmp_path):
    write_cmrr(tmp_path, (2e-6, 0.5e-6, -4e-6))
    write_stepped(tmp_path / "cmrr_low.dat", "vcm", 0.2, 2e-6, after=FIRST + COUNT, enable_at=ENABLE + PERIOD)
    assert_no_figure(run_in_process("cmrr", tmp_path), f"cmrr_low.dat: {COUNT - 1} whole periods before the step")


def test_cmrr_garbled_line(tmp_path):
    write_cmrr(tmp_path, (2e-6, 0.5e-6, -4e-6))
    garble(tmp_path / "cmrr_high.dat")
    assert_no_figure(run_command("cmrr", tmp_path), "line")


def write_psrr(directory, base=1e-6, moved=4e-6, supplies=(3.3, 3.4), high=(0.0221, 99.87), low=(0.05, 99.9)):
    write_stepped(directory / "psrr_base.dat", "supply", supplies[0], base)
    write_stepped(directory / "psrr_moved.dat", "supply", supplies[1], moved)
    write_record(directory / "psrr_ac.dat", {"point": [0.0], "supply_high": [high[0]], "input_high": [high[1]],
                                             "supply_low": [low[0]], "input_low": [low[1]]})


def test_psrr_known_answer(tmp_path):
    write_psrr(tmp_path)
    result = figures(run_command("psrr", tmp_path))
    assert list(result) == ["vos_uv", "vos_moved_uv", "psrr_dc_db", "psrr_dc_bound", "psrr_1k_db",
                            "psrr_1k_high_db", "psrr_1k_low_db"]
    assert result["vos_uv"] == pytest.approx(1.0, abs=1e-4)
    assert result["vos_moved_uv"] == pytest.approx(4.0, abs=1e-4)
    assert result["psrr_dc_db"] == pytest.approx(ratio_db(0.1, 3e-6), abs=1e-3)
    assert result["psrr_dc_bound"] == 0
    assert result["psrr_1k_high_db"] == pytest.approx(ratio_db(99.87, 0.0221), abs=1e-6)
    assert result["psrr_1k_low_db"] == pytest.approx(ratio_db(99.9, 0.05), abs=1e-6)
    assert result["psrr_1k_db"] == result["psrr_1k_low_db"]


def test_psrr_worse_phase_high(tmp_path):
    write_psrr(tmp_path, high=(0.05, 99.9), low=(0.0221, 99.87), supplies=(3.6, 3.5))
    result = figures(run_in_process("psrr", tmp_path))
    assert result["psrr_1k_db"] == pytest.approx(ratio_db(99.9, 0.05), abs=1e-6)
    assert result["psrr_1k_high_db"] == result["psrr_1k_db"]
    assert result["psrr_dc_db"] == pytest.approx(ratio_db(0.1, 3e-6), abs=1e-3)


def test_psrr_bound_from_the_resolution(tmp_path):
    write_psrr(tmp_path, moved=1.5e-6)
    result = bound_figures(run_in_process("psrr", tmp_path), "lower bound")
    assert result["psrr_dc_db"] == pytest.approx(100.0, abs=1e-3)
    assert result["psrr_dc_bound"] == 1


def test_psrr_supply_not_moved(tmp_path):
    write_psrr(tmp_path, supplies=(3.3, 3.3))
    assert_no_figure(run_in_process("psrr", tmp_path), "differ by")


@pytest.mark.parametrize("high, low", [((0.0221, 50.0), (0.05, 99.9)), ((0.0221, 99.87), (0.0, 99.9))])
def test_psrr_held_gains_out_of_range(tmp_path, high, low):
    write_psrr(tmp_path, high=high, low=low)
    assert_no_figure(run_in_process("psrr", tmp_path), "psrr_ac.dat")


@pytest.mark.parametrize("name", ["psrr_base.dat", "psrr_moved.dat", "psrr_ac.dat"])
def test_psrr_missing_file(tmp_path, name):
    write_psrr(tmp_path)
    (tmp_path / name).unlink()
    assert_no_figure(run_in_process("psrr", tmp_path), name)


def test_psrr_rrl_never_rises(tmp_path):
    write_psrr(tmp_path)
    write_stepped(tmp_path / "psrr_base.dat", "supply", 3.3, 1e-6, enable_at=None)
    assert_no_figure(run_in_process("psrr", tmp_path), "psrr_base.dat: rrl never rises")


@pytest.mark.parametrize("name, column", [("psrr_ac.dat", "supply_low"), ("psrr_moved.dat", "supply"),
                                          ("psrr_base.dat", "rrl")])
def test_psrr_missing_column(tmp_path, name, column):
    write_psrr(tmp_path)
    drop_column(tmp_path / name, column)
    assert_no_figure(run_in_process("psrr", tmp_path), column)


def test_psrr_garbled_line(tmp_path):
    write_psrr(tmp_path)
    garble(tmp_path / "psrr_moved.dat")
    assert_no_figure(run_command("psrr", tmp_path), "line")


# supply ripple at 1 kHz, chopping

def clock_square(time, rising, period):
    corners, values = [], []
    for rise in rising:
        corners += [rise - HALF_EDGE, rise + HALF_EDGE, rise + period / 2 - HALF_EDGE, rise + period / 2 + HALF_EDGE]
        values += [-1.0, 1.0, 1.0, -1.0]
    return np.interp(time, corners, values)


def write_sine(directory, ripple=100e-6, supply=20e-3, edges=224, period=PERIOD, dead=False, enable_at=ENABLE):
    rising = 2e-6 + period * np.arange(edges)
    corners = np.concatenate([rising + offset for offset in (-HALF_EDGE, HALF_EDGE)] +
                             [rising + period / 2 + offset for offset in (-HALF_EDGE, HALF_EDGE)] +
                             [enable_corners()])
    time = np.union1d(np.linspace(0, rising[-1] + 3e-6, 20 * edges), corners)
    square = clock_square(time, rising, period)
    phase = 2 * np.pi * 1e3 * time

    # the settling tail must fall in the periods left out
    output = GAIN * 1e-3 + ripple * np.sin(phase + 0.3) + 20e-3 * square + 0.05 * np.exp(-time / 10e-6)
    write_record(directory / "psrr_sine.dat", {
        "time": time, "vout": 0.0 * time if dead else output, "vin": 1e-3, "clk": 1.65 + 1.65 * square,
        "supply": 3.3 + supply * np.sin(phase), "rrl": enable(time, enable_at)})


def test_psrr_sine_known_answer(tmp_path):
    write_sine(tmp_path)
    result = figures(run_command("psrr_sine", tmp_path))
    assert list(result) == ["psrr_1k_db", "ripple_in_uv", "supply_mv"]
    assert result["ripple_in_uv"] == pytest.approx(1.0, rel=1e-3)
    assert result["supply_mv"] == pytest.approx(20.0, rel=1e-4)
    assert result["psrr_1k_db"] == pytest.approx(ratio_db(20e-3, 1e-6), abs=0.01)


def test_psrr_sine_smaller_ripple(tmp_path):
    write_sine(tmp_path, ripple=50e-6)
    result = figures(run_in_process("psrr_sine", tmp_path))
    assert result["psrr_1k_db"] == pytest.approx(ratio_db(20e-3, 0.5e-6), abs=0.01)


def test_psrr_sine_settling_left_out(tmp_path):
    write_sine(tmp_path)
    result = figures(run_in_process("psrr_sine", tmp_path, "--skip", "0"))
    assert abs(result["ripple_in_uv"] - 1.0) > 0.05


def test_psrr_sine_clock_off_the_ripple(tmp_path):
    write_sine(tmp_path, period=6e-6, edges=190)
    assert_no_figure(run_in_process("psrr_sine", tmp_path), "periods of the ripple")


def test_psrr_sine_short_record(tmp_path):
    write_sine(tmp_path, edges=220)
    assert_no_figure(run_in_process("psrr_sine", tmp_path), "221 needed")


def test_psrr_sine_flat_supply(tmp_path):
    write_sine(tmp_path, supply=0.0)
    assert_no_figure(run_in_process("psrr_sine", tmp_path), "ripple")


def test_psrr_sine_dead_amplifier(tmp_path):
    write_sine(tmp_path, dead=True)
    assert_no_figure(run_in_process("psrr_sine", tmp_path), "dead")


def test_psrr_sine_missing_file(tmp_path):
    assert_no_figure(run_command("psrr_sine", tmp_path), "psrr_sine.dat")


def test_psrr_sine_rrl_never_rises(tmp_path):
    write_sine(tmp_path, enable_at=None)
    assert_no_figure(run_in_process("psrr_sine", tmp_path), "rrl never rises")


@pytest.mark.parametrize("column", ["supply", "rrl"])
def test_psrr_sine_missing_column(tmp_path, column):
    write_sine(tmp_path)
    drop_column(tmp_path / "psrr_sine.dat", column)
    assert_no_figure(run_in_process("psrr_sine", tmp_path), column)


def test_psrr_sine_garbled_line(tmp_path):
    write_sine(tmp_path)
    garble(tmp_path / "psrr_sine.dat")
    assert_no_figure(run_in_process("psrr_sine", tmp_path), "line")
