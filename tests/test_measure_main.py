import numpy as np
import pytest

from test_measure_common import (ENABLE, FIRST, PERIOD, assert_no_figure, chop_grid, chop_square, drop_column,
                                 enable, enable_corners, figures, garble, rising_times, run_command, run_in_process,
                                 steps, write_record)

from measure.benches import COUNT

GAIN = 100.3
SUPPLY = 180e-6

# output ripple peak to peak in each whole period, in mV: the loop off for two periods, then out of the 10% band
# until period 6 and settled from period 7
RIPPLES = [40.0] * 2 + [20.0, 8.0, 3.0, 1.5, 1.12, 1.05, 0.96] + [1.0] * 40
SETTLED = 7


def write_main(directory, edges=50, ripples=RIPPLES, dead=False, falling_clock=False, enable_at=ENABLE):
    rising = rising_times(edges)
    time = chop_grid(rising, rising[-1] + 3e-6, breakpoints=enable_corners(enable_at or ENABLE))
    square = chop_square(time, rising)
    middle = (rising_times(50)[FIRST] + rising_times(50)[FIRST + COUNT]) / 2

    # ripple at the chop frequency averages to 0 over whole periods, the drift only at the window's middle
    levels = [ripples[0], *ripples, *[ripples[-1]] * edges][:edges + 1]
    amplitude = steps(time, rising, np.array(levels) / 2e3)
    source = 1e-3 + 0.2e-3 * square
    output = 0.0 * time if dead else GAIN * 1e-3 + amplitude * square + 40.0 * (time - middle)
    supply = SUPPLY + 20e-6 * square + 0.4 * (time - middle)
    clock = 1.65 - 1.65 * square if falling_clock else 1.65 + 1.65 * square
    write_record(directory / "main.dat", {"time": time, "vout": output, "vin": source, "clk": clock, "idd": supply,
                                          "rrl": enable(time, enable_at)})
    return rising, time[-1]


def test_known_answer(tmp_path):
    rising, _ = write_main(tmp_path)
    result = figures(run_command("main", tmp_path))
    assert list(result) == ["gain", "idd_ua", "ripple_settle_us", "ripple_final_mv"]
    assert result["gain"] == pytest.approx(GAIN, rel=1e-7)
    assert result["idd_ua"] == pytest.approx(SUPPLY * 1e6, rel=1e-7)
    assert result["ripple_settle_us"] == pytest.approx((rising[SETTLED] - ENABLE) * 1e6, abs=1e-6)
    assert result["ripple_final_mv"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("early, late", [(1.3, 0.88), (0.88, 1.3)])
def test_last_excursion_sets_the_settling(tmp_path, early, late):
    ripples = list(RIPPLES)
    ripples[15], ripples[21], ripples[30] = early, late, 1.09
    rising, _ = write_main(tmp_path, ripples=ripples)
    result = figures(run_in_process("main", tmp_path))
    assert result["ripple_settle_us"] == pytest.approx((rising[22] - ENABLE) * 1e6, abs=1e-6)


def test_settled_before_rrl_counts_as_zero(tmp_path):
    write_main(tmp_path, ripples=[1.0] * 49)
    assert figures(run_in_process("main", tmp_path))["ripple_settle_us"] == 0.0


def lower_bound(result):
    status, out, err = result
    assert status == 0, err
    assert len(err.strip().splitlines()) == 1 and "lower bound" in err
    return figures((status, out, ""))


def test_inverted_loop_gives_the_lower_bound(tmp_path):
    ripples = [min(100.0, 40.0 * 1.2 ** period) for period in range(49)]
    _, end = write_main(tmp_path, ripples=ripples)
    result = lower_bound(run_command("main", tmp_path))
    assert result["ripple_settle_us"] == pytest.approx((end - ENABLE) * 1e6, abs=1e-6)
    assert result["ripple_final_mv"] == pytest.approx(100.0, abs=1e-3)
    assert result["gain"] == pytest.approx(GAIN, rel=1e-7)


def test_ripple_still_moving_gives_the_lower_bound(tmp_path):
    _, end = write_main(tmp_path, ripples=RIPPLES[:44] + [2.0, 1.8, 1.6, 1.4, 1.2])
    assert lower_bound(run_in_process("main", tmp_path))["ripple_settle_us"] == pytest.approx((end - ENABLE) * 1e6,
                                                                                                abs=1e-6)


def test_inverted_clock_moves_the_window(tmp_path):
    write_main(tmp_path, falling_clock=True)
    result = figures(run_in_process("main", tmp_path))
    assert result["gain"] == pytest.approx(GAIN - 40.0 * 0.5 * PERIOD / 1e-3, rel=1e-7)


def test_later_rrl_moves_the_window(tmp_path):
    rising, _ = write_main(tmp_path, edges=52, enable_at=ENABLE + 2 * PERIOD)
    result = figures(run_in_process("main", tmp_path))
    assert result["gain"] == pytest.approx(GAIN + 40.0 * 2 * PERIOD / 1e-3, rel=1e-7)
    assert result["ripple_settle_us"] == pytest.approx((rising[SETTLED] - ENABLE - 2 * PERIOD) * 1e6, abs=1e-6)


def test_skip_and_count(tmp_path):
    rising, _ = write_main(tmp_path)
    result = figures(run_in_process("main", tmp_path, "--skip", "5", "--count", "10"))
    shift = 40.0 * ((rising[7] + rising[17]) / 2 - (rising[FIRST] + rising[FIRST + COUNT]) / 2)
    assert result["gain"] == pytest.approx(GAIN + shift / 1e-3, rel=1e-7)


def test_dead_amplifier(tmp_path):
    write_main(tmp_path, dead=True)
    assert_no_figure(run_in_process("main", tmp_path), "dead")


def test_short_record(tmp_path):
    write_main(tmp_path, edges=FIRST + COUNT)
    assert_no_figure(run_in_process("main", tmp_path), f"{FIRST + COUNT + 1} needed")


def test_rrl_never_rises(tmp_path):
    write_main(tmp_path, enable_at=None)
    assert_no_figure(run_in_process("main", tmp_path), "rrl never rises")


def test_missing_file(tmp_path):
    assert_no_figure(run_command("main", tmp_path), "main.dat")


@pytest.mark.parametrize("column", ["time", "vout", "vin", "clk", "idd", "rrl"])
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
