import numpy as np
import pytest

from kokab.noise import integrate


def test_white_density():
    freq = np.logspace(3, 8, 97)
    density = np.full_like(freq, 20e-9)
    assert integrate(freq, density, 10e3, 5e6) == pytest.approx(20e-9 * np.sqrt(5e6 - 10e3), rel=1e-9)


def test_flicker_density():
    freq = np.logspace(2, 8, 601)
    corner = 30e3
    white = 10e-9
    density = white * np.sqrt(corner / freq)
    expected = white * np.sqrt(corner * np.log(4.7e6 / 13e3))
    assert integrate(freq, density, 13e3, 4.7e6) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("f_lo, f_hi", [(10, 5e6), (10e3, 2e8), (5e6, 10e3)])
def test_band_outside_data_or_reversed_raises(f_lo, f_hi):
    freq = np.logspace(3, 8, 51)
    with pytest.raises(ValueError):
        integrate(freq, np.full_like(freq, 1e-9), f_lo, f_hi)


@pytest.mark.parametrize("bad", [-1e-9, np.nan])
def test_bad_density_raises(bad):
    freq = np.logspace(3, 8, 51)
    density = np.full_like(freq, 1e-9)
    density[20] = bad
    with pytest.raises(ValueError):
        integrate(freq, density, 10e3, 5e6)
