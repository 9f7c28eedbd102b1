import numpy as np
import pytest

from kokab.biquad import f0_q


def lowpass(freq, f0, q, gain=1.0):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return gain * w0**2 / (s**2 + s * w0 / q + w0**2)


@pytest.mark.parametrize("f0, q, gain", [(4.8e6, 3.5, 1.0), (5.2e6, 4.6, -0.9)])
def test_known_biquad(f0, q, gain):
    freq = np.logspace(5, 8, 301)
    found_f0, found_q = f0_q(freq, lowpass(freq, f0, q, gain))
    assert found_f0 == pytest.approx(f0, rel=0.005)
    assert found_q == pytest.approx(q, rel=0.005)


def test_band_not_covered_raises():
    freq = np.logspace(6, 7, 101)
    with pytest.raises(ValueError, match="do not cover"):
        f0_q(freq, lowpass(freq, 5e6, 4))


def test_no_resonance_raises():
    freq = np.logspace(5, 8, 301)
    with pytest.raises(ValueError):
        f0_q(freq, lowpass(freq, 5e6, 0.5))
