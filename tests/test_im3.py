import numpy as np
import pytest

from kokab.im3 import resample, two_tone

RATE = 256e6
LENGTH = 5e-6  # 5 periods of 1 MHz


def record(f1, f2, vpp1, vpp2, lower_dbc, upper_dbc, samples=int(RATE * LENGTH)):
    t = np.arange(samples) / RATE
    small = min(vpp1, vpp2) / 2
    v = (0.6 + vpp1 / 2 * np.sin(2 * np.pi * f1 * t + 0.3) + vpp2 / 2 * np.sin(2 * np.pi * f2 * t + 1.1)
         + small * 10 ** (lower_dbc / 20) * np.sin(2 * np.pi * (2 * f1 - f2) * t + 2.0)
         + small * 10 ** (upper_dbc / 20) * np.sin(2 * np.pi * (2 * f2 - f1) * t - 0.7))
    return t, v


@pytest.mark.parametrize("f1, f2", [(3e6, 4e6), (4e6, 3e6)])
@pytest.mark.parametrize("low_dbc, high_dbc", [(-70.0, -62.0), (-62.0, -70.0)])
def test_known_im3(f1, f2, low_dbc, high_dbc):
    # low_dbc sits at 2 MHz and high_dbc at 5 MHz, whichever tone is called f1
    lower_dbc, upper_dbc = (low_dbc, high_dbc) if f1 < f2 else (high_dbc, low_dbc)
    t, v = record(f1, f2, 0.40, 0.38, lower_dbc, upper_dbc)
    result = two_tone(t, v, f1, f2)
    assert result["tone1_vpp"] == pytest.approx(0.40, rel=0.001)
    assert result["tone2_vpp"] == pytest.approx(0.38, rel=0.001)
    assert result["im3_2f1_f2_dbc"] == pytest.approx(lower_dbc, abs=0.05)
    assert result["im3_2f2_f1_dbc"] == pytest.approx(upper_dbc, abs=0.05)
    assert result["im3_dbc"] == pytest.approx(-62.0, abs=0.05)


@pytest.mark.parametrize("f1, f2", [(4.8e6, 4.9e6), (4.9e6, 4.8e6)])
def test_one_period_of_close_tones(f1, f2):
    # 10 us is one period of the 100 kHz common frequency; -58 dBc sits at 5.0 MHz
    lower_dbc, upper_dbc = (-66.0, -58.0) if f1 < f2 else (-58.0, -66.0)
    t, v = record(f1, f2, 0.40, 0.39, lower_dbc, upper_dbc, samples=int(RATE * 10e-6))
    result = two_tone(t, v, f1, f2)
    assert result["im3_2f1_f2_dbc"] == pytest.approx(lower_dbc, abs=0.05)
    assert result["im3_2f2_f1_dbc"] == pytest.approx(upper_dbc, abs=0.05)
    assert result["im3_dbc"] == pytest.approx(-58.0, abs=0.05)


def test_truncated_record_raises():
    t, v = record(3e6, 4e6, 0.4, 0.38, -70, -62)
    with pytest.raises(ValueError, match="not a whole number"):
        two_tone(t[:-7], v[:-7], 3e6, 4e6)


@pytest.mark.parametrize("f1, f2, samples, message", [
    (3e6, 6e6, 1280, "falls on a tone or DC"),
    (3e6, 9e6, 1280, "falls on a tone or DC"),
    (100e6, 130e6, 1280, "tones alias"),
])
def test_bad_setups_raise(f1, f2, samples, message):
    t, v = record(f1, f2, 0.4, 0.38, -70, -62, samples)
    with pytest.raises(ValueError, match=message):
        two_tone(t, v, f1, f2)


def test_non_uniform_step_raises():
    t, v = record(3e6, 4e6, 0.4, 0.38, -70, -62)
    t[100] += 0.2 / RATE
    with pytest.raises(ValueError, match="not uniform"):
        two_tone(t, v, 3e6, 4e6)


def test_resample():
    t = np.sort(np.random.default_rng(7).uniform(0, 10e-6, 400))
    t = np.concatenate([[0.0], t, [10e-6]])
    uniform, v = resample(t, 3 * t + 0.5, 2e-6, 7e-6, 500)
    assert uniform[1] - uniform[0] == pytest.approx(1e-8)
    assert uniform[-1] == pytest.approx(7e-6 - 1e-8)
    assert np.allclose(v, 3 * uniform + 0.5)
    with pytest.raises(ValueError, match="outside the data"):
        resample(t, t, 2e-6, 11e-6, 500)
