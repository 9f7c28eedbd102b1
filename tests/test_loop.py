import numpy as np
import pytest
from scipy.optimize import brentq

from kokab import ngspice
from kokab.loop import NoCrossover, crossings, gain_margins, margin, tian, worst


def exact_margin(gain):
    crossing = brentq(lambda f: abs(gain(f)) - 1, 1, 1e11)
    return 180 + np.degrees(np.angle(gain(crossing))), crossing


# ANALYTIC LOOPS
def two_pole(f):
    s = 2j * np.pi * f
    return 1000 / ((1 + s / (2 * np.pi * 10e3)) * (1 + s / (2 * np.pi * 20e6)))


def integrator_three_pole(f):
    s = 2j * np.pi * f
    return 2 * np.pi * 200e6 / s / (1 + s / (2 * np.pi * 30e6)) ** 2


def test_two_pole_margin():
    freq = np.logspace(2, 10, 401)
    expected, crossing = exact_margin(two_pole)
    found, found_crossing = margin(freq, two_pole(freq))
    assert expected == pytest.approx(65.6, abs=0.2)
    assert found == pytest.approx(expected, abs=0.5)
    assert found_crossing == pytest.approx(crossing, rel=0.01)


def test_negative_margin_keeps_unwrapped_phase():
    freq = np.logspace(3, 10, 351)
    found, _ = margin(freq, integrator_three_pole(freq))
    expected = 180 - 90 - 2 * np.degrees(np.arctan(exact_margin(integrator_three_pole)[1] / 30e6))
    assert expected < -20
    assert found == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("scale", [1e-4, 1e6])
def test_no_crossover_raises(scale):
    freq = np.logspace(2, 6, 101)
    with pytest.raises(NoCrossover):
        margin(freq, scale * two_pole(freq))


def three_crossings(f):
    # Slow path falling through 1 near 1.4 MHz, a fast path lifting |T| above 1 again from
    # about 5.7 MHz, and four poles that bring the last fall near 34 MHz with the least phase
    s = 2j * np.pi * f
    w = 2 * np.pi
    slow = 10 / (1 + s / (w * 0.2e6))
    fast = 1.6 * (s / (w * 5e6)) / (1 + s / (w * 5e6))
    return (slow + fast) / ((1 + s / (w * 60e6)) ** 2 * (1 + s / (w * 80e6)) ** 2)


def exact_crossings(gain, freq):
    level = np.log(np.abs(gain(freq)))
    brackets = np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:]))
    found = []
    for index in brackets:
        crossing = brentq(lambda f: abs(gain(f)) - 1, freq[index], freq[index + 1])
        degrees = np.degrees(np.angle(gain(crossing)))
        found.append((180 - abs(degrees), crossing))
    return found


def test_every_crossing_is_found():
    freq = np.logspace(3, 10, 701)
    expected = exact_crossings(three_crossings, np.logspace(3, 10, 20001))
    found = crossings(freq, three_crossings(freq))
    assert [direction for _, _, direction in found] == ["falling", "rising", "falling"]
    for (degrees, frequency, _), (exact, exact_frequency) in zip(found, expected):
        assert degrees == pytest.approx(exact, abs=0.5)
        assert frequency == pytest.approx(exact_frequency, rel=0.01)


def test_margin_is_lowest_over_crossings():
    freq = np.logspace(3, 10, 701)
    expected = exact_crossings(three_crossings, np.logspace(3, 10, 20001))
    first, last = expected[0], expected[-1]
    assert first[0] > last[0] + 15
    degrees, crossing = margin(freq, three_crossings(freq))
    assert degrees == pytest.approx(last[0], abs=0.5)
    assert crossing == pytest.approx(last[1], rel=0.01)

    # The rising crossing leads through the upper half-plane and is far from -1
    rising = crossings(freq, three_crossings(freq))[1][0]
    assert 150 < rising < 180


def test_gain_margin_at_every_axis_crossing():
    freq = np.logspace(3, 10, 701)
    found = gain_margins(freq, three_crossings(freq))
    exact = brentq(lambda f: three_crossings(f).imag, 50e6, 100e6)
    assert len(found) == 1
    assert found[0][1] == pytest.approx(exact, rel=0.01)
    assert found[0][0] == pytest.approx(-20 * np.log10(abs(three_crossings(exact))), abs=0.1)

    # A loop with |T| above 1 at -180 degrees has a negative margin there
    louder = gain_margins(freq, 4 * three_crossings(freq))
    assert louder[0][0] == pytest.approx(found[0][0] - 20 * np.log10(4), abs=0.1)
    assert louder[0][0] < 0


def positive_at_dc(f):
    # A loop that is positive at DC, as with a right-half-plane pole, so T starts at -180
    # degrees and leads from there
    s = 2j * np.pi * f
    return -1000 / ((1 - s / (2 * np.pi * 10e3)) * (1 + s / (2 * np.pi * 20e6)))


@pytest.mark.parametrize("turn", [0.0, -1.0])
def test_loop_starting_near_minus_180_reads_the_lagging_branch(turn):
    # A turn of -1 degree puts the first sample just above the axis, where np.angle reads +179
    def gain(f):
        return positive_at_dc(f) * np.exp(1j * np.radians(turn))

    freq = np.logspace(2, 10, 401)
    assert (np.degrees(np.angle(gain(freq[0]))) > 0) == (turn < 0)
    crossing = brentq(lambda f: abs(gain(f)) - 1, 1e3, 1e10)
    expected = 180 - abs(np.degrees(np.angle(gain(crossing))))
    assert expected == pytest.approx(65.6 + turn, abs=0.3)
    degrees, _ = margin(freq, gain(freq))
    assert degrees == pytest.approx(expected, abs=0.5)


def test_worst():
    assert worst([("error_amp", (62.0, 1e8)), ("cmfb", (48.5, 3e7)), ("main", (55.0, 2e8))])[0] == "cmfb"


# TIAN PROBE
def test_tian_on_loaded_driver():
    # Inverting driver (gain a, output impedance zo) loaded by zi, broken between them
    a, zo, zi = 40 * np.exp(-0.4j), 300 + 50j, 1000 - 200j
    i1 = -1 / (zi + a * zi + zo)
    v1 = zi * i1 + 1
    i2 = zo / (zi + a * zi + zo)
    v2 = zi * i2
    assert tian(v1, i1, v2, i2) == pytest.approx(a * zi / (zi + zo))


GM1, R1, C1 = 1e-3, 100e3, 10e-12
GM2, R2, C2 = 1e-3, 20e3, 100e-15
R3, C3 = 20e3, 60e-15  # loop input load, seen by the break point

LOOP_DECK = f"""transconductor loop broken by a Tian probe
g1 0 a y 0 {GM1}
r1 a 0 {R1}
c1 a 0 {C1}
g2 x 0 a 0 {GM2}
r2 x 0 {R2}
c2 x 0 {C2}
r3 y 0 {R3}
c3 y 0 {C3}
vprobe x y dc 0 ac 1
iprobe 0 x dc 0 ac 0
.options sparse
.control
ac dec 50 1k 10g
wrdata run1.dat v(x) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1k 10g
wrdata run2.dat v(x) i(vprobe)
.endc
.end
"""


def analytic_loop(f):
    s = 2j * np.pi * f
    first = GM1 * R1 / (1 + s * R1 * C1)
    second = GM2 / (1 / R2 + 1 / R3 + s * (C2 + C3))
    return first * second


def test_tian_probe_in_ngspice(tmp_path):
    ngspice.run(LOOP_DECK, tmp_path, "loop", outputs=["run1.dat", "run2.dat"])
    freq, run1 = ngspice.read_wrdata(tmp_path / "run1.dat", ["v(x)", "i(vprobe)"])
    freq2, run2 = ngspice.read_wrdata(tmp_path / "run2.dat", ["v(x)", "i(vprobe)"])
    assert np.allclose(freq, freq2)
    loop = tian(run1["v(x)"], run1["i(vprobe)"], run2["v(x)"], run2["i(vprobe)"])
    found, crossing = margin(freq, loop)
    expected, expected_crossing = exact_margin(analytic_loop)
    assert 30 < expected < 80
    assert found == pytest.approx(expected, abs=1)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)

    # A voltage ratio alone misses the load at the break point
    naive = -run1["v(x)"] / (run1["v(x)"] - 1)
    assert abs(margin(freq, naive)[0] - expected) > 3
