import numpy as np
import pytest
from scipy.signal import welch

from measure import MeasureError
from model import simulate
from model.simulate import CLOCK_HZ

# synthetic parameters near the typical corner, not taken from a run
TYPICAL = {
    "gm1_s": 340e-6, "go1_s": 4e-9, "cc_f": 24e-12, "a2": 9.0, "f2_hz": 220e3, "beta": 0.01,
    "vos_held_v": 0.0, "en_white_v": 15e-9, "fc_hz": 10e3, "flicker_exponent": 1.0,
    "out_low_v": 0.03, "out_high_v": 3.27, "vdd_v": 3.3,
}
SKIP, COUNT = 15, 30


def closed_loop(parameters, vin, **options):
    result = simulate.run(parameters, vin, SKIP + COUNT, options.pop("folder"), **options)
    return result.average(SKIP, COUNT)


def ideal(parameters, vin):
    loop = parameters["gm1_s"] / parameters["go1_s"] * parameters["a2"] * parameters["beta"]
    return vin / parameters["beta"] / (1 + 1 / loop)


def test_gain_with_chopping(tmp_path):
    assert closed_loop(TYPICAL, 1e-3, folder=tmp_path) == pytest.approx(ideal(TYPICAL, 1e-3), rel=1e-3)


def test_negative_input_gives_negative_output(tmp_path):
    assert closed_loop(TYPICAL, -1e-3, folder=tmp_path) == pytest.approx(ideal(TYPICAL, -1e-3), rel=1e-3)


def test_low_loop_gain_shows_in_the_output(tmp_path):
    weak = dict(TYPICAL, go1_s=340e-6 * 9 * 0.01 / 20)
    assert closed_loop(weak, 1e-3, folder=tmp_path) == pytest.approx(0.1 * 20 / 21, rel=1e-3)


def test_held_offset_stays_without_chopping(tmp_path):
    offset = dict(TYPICAL, vos_held_v=0.5e-3)
    held = closed_loop(offset, 1e-3, folder=tmp_path / "held", chopping=False)
    chopped = closed_loop(offset, 1e-3, folder=tmp_path / "chopped")
    assert held == pytest.approx(ideal(offset, 1.5e-3), rel=5e-3)
    assert chopped == pytest.approx(ideal(offset, 1e-3), rel=5e-3)


def ripple(parameters, folder):
    result = simulate.run(parameters, 0.0, 40, folder, sample_periods=10)
    return np.ptp(result.samples)


def test_ripple_follows_gm1_and_offset(tmp_path):
    offset = dict(TYPICAL, vos_held_v=1e-3)
    base = ripple(offset, tmp_path / "base")

    # gm1 vos charges cc (1 + 1/a2) for half a period while the loop, at beta gm1 over that, pulls back
    miller = offset["cc_f"] * (1 + 1 / offset["a2"])
    slope = offset["gm1_s"] * offset["vos_held_v"] / miller
    loop = offset["beta"] * offset["gm1_s"] / miller
    expected = 2 * slope / loop * np.tanh(loop / (4 * CLOCK_HZ))
    assert base == pytest.approx(expected, rel=0.08)
    assert ripple(dict(offset, gm1_s=680e-6), tmp_path / "gm1") == pytest.approx(2 * base, rel=0.05)
    assert ripple(dict(offset, vos_held_v=2e-3), tmp_path / "offset") == pytest.approx(2 * base, rel=0.02)


def test_output_limits_clamp(tmp_path):
    high = closed_loop(TYPICAL, 50e-3, folder=tmp_path / "high")
    low = closed_loop(TYPICAL, -50e-3, folder=tmp_path / "low")
    assert high == pytest.approx(TYPICAL["out_high_v"] - TYPICAL["vdd_v"] / 2, abs=1e-9)
    assert low == pytest.approx(TYPICAL["out_low_v"] - TYPICAL["vdd_v"] / 2, abs=1e-9)


def test_noise_density(tmp_path):
    # held in one phase, the input noise reaches the output times 1/beta well below the 20 kHz crossover
    noisy = dict(TYPICAL, fc_hz=2e3, flicker_exponent=1.2)
    result = simulate.run(noisy, 0.0, 20000, tmp_path, chopping=False, noise=True, steps_per_period=4)
    frequency, power = welch(result.averages * noisy["beta"], fs=CLOCK_HZ, nperseg=4000, detrend="linear")

    # a flicker band and a white one, wide because 100 ms of flicker scatters by about 30%
    for low, high, tolerance in ((250.0, 1e3, 0.3), (2.5e3, 6e3, 0.15)):
        band = (frequency >= low) & (frequency <= high)
        expected = np.mean(noisy["en_white_v"] ** 2 * (1 + (noisy["fc_hz"] / frequency[band]) ** 1.2))
        assert np.mean(power[band]) == pytest.approx(expected, rel=tolerance, abs=0)


def test_seed_sets_the_record(tmp_path):
    def record(seed, name):
        return simulate.run(TYPICAL, 0.0, 20, tmp_path / name, noise=True, seed=seed, steps_per_period=10).averages

    first = record(1, "first")
    assert np.array_equal(first, record(1, "again"))
    assert not np.array_equal(first, record(2, "other"))


def test_missing_parameter_fails(tmp_path):
    parameters = dict(TYPICAL)
    del parameters["cc_f"]
    with pytest.raises(MeasureError, match="cc_f"):
        simulate.run(parameters, 1e-3, 2, tmp_path)


@pytest.mark.parametrize("name, value", [("gm1_s", 0.0), ("gm1_s", -340e-6), ("beta", 1.5), ("a2", float("nan"))])
def test_bad_parameter_fails(tmp_path, name, value):
    with pytest.raises(MeasureError, match=name):
        simulate.run(dict(TYPICAL, **{name: value}), 1e-3, 2, tmp_path)


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        simulate.read_columns(tmp_path / "averages.txt", 2, "averages.txt")


@pytest.mark.parametrize("text, reason", [
    ("0 1.0e-1\n1 abc\n", "line 2"),
    ("0 1.0e-1\n", "1 lines, 2 expected"),
    ("0 1.0e-1\n1 nan\n", "not finite"),
])
def test_garbled_output_fails(tmp_path, text, reason):
    (tmp_path / "averages.txt").write_text(text)
    with pytest.raises(MeasureError, match=reason):
        simulate.read_columns(tmp_path / "averages.txt", 2, "averages.txt")


def test_model_averages_the_transistor_window(tmp_path, monkeypatch):
    from model import bench, blocks
    from measure.benches import COUNT
    from test_measure_common import FIRST
    from test_measure_main import GAIN, write_main

    write_main(tmp_path)
    runs = []

    def run(parameters, vin, periods, folder):
        runs.append(periods)
        return simulate.Result(vin * np.arange(periods), None, None, None)

    monkeypatch.setattr(blocks, "transistor_deck", lambda folder: "amplifier.sp")
    monkeypatch.setattr(blocks, "simulate", lambda folder, deck: None)
    monkeypatch.setattr(simulate, "run", run)
    model_gain, transistor_gain = bench.compare(tmp_path, TYPICAL)
    assert runs == [FIRST + COUNT]
    assert model_gain == pytest.approx(FIRST + (COUNT - 1) / 2)
    assert transistor_gain == pytest.approx(GAIN, rel=1e-7)
