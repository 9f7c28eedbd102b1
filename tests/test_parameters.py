import math

import numpy as np
import pytest

from kokab import parameters

NETLIST = """.subckt part a b vss
xra a m vss rppd w=2u l=19.1u             ; note
xrb m b vss rppd w=2u l=76.7u
xc b vss cap_cmim w=18u l=18u $ comment
xw a vss cparasitic c=30f
.ends part
"""


# SERIES RC
@pytest.mark.parametrize("capacitance, resistance", [(4.4e-12, 12.0), (0.5e-12, 800.0), (30e-15, 0.0)])
def test_series_rc_known_branch(capacitance, resistance):
    frequency = 5e6
    impedance = resistance + 1 / (2j * math.pi * frequency * capacitance)
    found_c, found_r = parameters.series_rc(1 / impedance, frequency)
    assert found_c == pytest.approx(capacitance, rel=1e-9)
    assert found_r == pytest.approx(resistance, rel=1e-9, abs=1e-9)


def test_series_rc_frequency_matters():
    admittance = 2j * math.pi * 5e6 * 1e-12
    assert parameters.series_rc(admittance, 10e6)[0] == pytest.approx(0.5e-12)


@pytest.mark.parametrize("admittance", [-2j * math.pi * 5e6 * 1e-12, 1e-3 + 0j, 0j,
                                        complex(math.nan, 1e-4), -1e-3 + 1e-4j])
def test_series_rc_rejects_garbled(admittance):
    with pytest.raises(ValueError):
        parameters.series_rc(admittance, 5e6)


# INSTANCES
def test_instances_read_sizes():
    resistors = parameters.instances(NETLIST, "rppd")
    assert sorted(resistors) == ["xra", "xrb"]
    assert resistors["xra"] == (["a", "m", "vss"], {"w": pytest.approx(2e-6), "l": pytest.approx(19.1e-6)})
    assert resistors["xrb"][1]["l"] == pytest.approx(76.7e-6)
    assert parameters.instances(NETLIST, "cap_cmim")["xc"][1] == {"w": pytest.approx(18e-6), "l": pytest.approx(18e-6)}
    assert parameters.instances(NETLIST, "cparasitic")["xw"][1]["c"] == pytest.approx(30e-15)


def test_instances_fail():
    with pytest.raises(ValueError):
        parameters.instances(NETLIST, "rhigh")
    with pytest.raises(ValueError):
        parameters.instances("xr a b vss rppd w=2q l=19u\n", "rppd")


@pytest.mark.parametrize("text, value", [("19.1u", 19.1e-6), ("2.5k", 2.5e3), ("1meg", 1e6), ("30F", 30e-15)])
def test_number(text, value):
    assert parameters.number(text) == pytest.approx(value)


# INPUT-REFERRED NOISE
def test_input_referred_divides_by_gain():
    freq = np.logspace(np.log10(5e3), 7, 101)
    freq_ac = np.logspace(np.log10(5e3) - 1e-9, 7 + 1e-9, 83)
    gain = 300 / (1 + 1j * freq_ac / 1e6)
    density = 10e-9 * np.abs(300 / (1 + 1j * freq / 1e6))
    assert parameters.input_referred(freq, density, freq_ac, gain) == pytest.approx(np.full(101, 10e-9), rel=3e-3)


def test_input_referred_fails_outside_or_garbled():
    freq = np.logspace(3, 7, 41)
    with pytest.raises(ValueError):
        parameters.input_referred(freq, np.ones(41), np.logspace(4, 7, 31), np.ones(31))
    with pytest.raises(ValueError):
        parameters.input_referred(freq, np.ones(40), freq, np.ones(41))
    broken = np.ones(41)
    broken[7] = np.nan
    with pytest.raises(ValueError):
        parameters.input_referred(freq, broken, freq, np.ones(41))


# SWEEP SPAN
def test_sweep_span():
    parameters.sweep_span(np.linspace(-0.5, 0.5, 201), -0.45, 0.45)
    with pytest.raises(ValueError):
        parameters.sweep_span(np.linspace(-0.5, 0.2, 201), -0.45, 0.45)
    with pytest.raises(ValueError):
        parameters.sweep_span(np.linspace(-0.5, 0.5, 5), -0.45, 0.45)
