import numpy as np
import pytest

from measure import MeasureError
from model import spectra
from model.simulate import CLOCK_HZ

FREQUENCY = np.linspace(0.5, 100e3, 200000)


def test_floor_and_corner():
    unchopped = 15e-9 * np.sqrt(1 + (11e3 / FREQUENCY) ** 1.15)
    floor, corner = spectra.floor_and_corner(FREQUENCY, np.full_like(FREQUENCY, 15e-9), unchopped)
    assert floor == pytest.approx(15e-9, abs=0)
    assert corner == pytest.approx(11e3, rel=1e-6)


def test_unchopped_at_the_floor_fails():
    with pytest.raises(MeasureError, match="chopped floor"):
        spectra.floor_and_corner(FREQUENCY, np.full_like(FREQUENCY, 15e-9), np.full_like(FREQUENCY, 16e-9))


def test_density_of_white_noise():
    # 2 mV rms at the output, beta 0.01, sampled at the chop frequency
    output = np.random.default_rng(3).normal(0.0, 2e-3, int(20 * CLOCK_HZ))
    frequency, values = spectra.density(output, 0.01)
    assert np.median(values) == pytest.approx(2e-5 * np.sqrt(2 / CLOCK_HZ), rel=0.03, abs=0)
    assert spectra.at(frequency, values, 1e3) == pytest.approx(2e-5 * np.sqrt(2 / CLOCK_HZ), rel=0.05, abs=0)


def test_frequency_outside_the_record_fails():
    with pytest.raises(MeasureError, match="25%"):
        spectra.at(np.array([10.0, 20.0]), np.array([1.0, 1.0]), 1e3)
