import json
import math

import numpy as np
import pytest
from scipy import integrate, optimize

from kokab import model
from kokab.model import Biquad, Network, OpAmp, Passives, fit_odd

BOLTZMANN = 1.380649e-23
GRID = np.logspace(3, 9, 601)

# Unequal values, so that a swapped element moves f0 or Q
PASSIVES = dict(rin=2.2e3, rq=9.1e3, rf=3.0e3, r2=2.7e3, c1=11e-12, c2=14e-12, c_wire=0)


def flat(gain, **rest):
    return OpAmp(GRID, np.full(GRID.size, gain, dtype=complex), **rest)


# LINEAR RESPONSE

def test_huge_gain_is_the_ideal_tow_thomas():
    p = Passives(**PASSIVES)
    circuit = Biquad(p, flat(1e9), flat(1e9))
    f0, q = circuit.f0_q()
    assert f0 == pytest.approx(1 / (2 * np.pi * np.sqrt(p.r2 * p.rf * p.c1 * p.c2)), rel=1e-6)
    assert q == pytest.approx(p.rq * np.sqrt(p.c1 / (p.r2 * p.rf * p.c2)), rel=1e-6)
    assert circuit.lp_gain(np.array([1e3]))[0] == pytest.approx(p.rf / p.rin, rel=1e-4)


def test_finite_flat_gain_moves_f0_and_q_as_derived():
    p = Passives(**PASSIVES)
    a1, a2 = 80.0, 150.0
    circuit = Biquad(p, flat(a1), flat(a2))

    # 1/H = (Gf + P Q2) / Gin with P = GQ + Gsum/A1 + s C1 (1 + 1/A1), Q2 = 1/A2 + s C2 R2 (1 + 1/A2)
    g_in, g_q, g_f = 1 / p.rin, 1 / p.rq, 1 / p.rf
    g_sum = g_in + g_q + g_f
    constant = g_f + (g_q + g_sum / a1) / a2
    linear = (g_q + g_sum / a1) * p.c2 * p.r2 * (1 + 1 / a2) + p.c1 * (1 + 1 / a1) / a2
    square = p.c1 * p.c2 * p.r2 * (1 + 1 / a1) * (1 + 1 / a2)

    f0, q = circuit.f0_q()
    assert f0 == pytest.approx(np.sqrt(constant / square) / (2 * np.pi), rel=1e-6)
    assert q == pytest.approx(np.sqrt(constant * square) / linear, rel=1e-6)
    assert circuit.lp_gain(np.array([1e3]))[0].real == pytest.approx(g_in / constant, rel=1e-5)
    assert q < 0.9 * p.rq * np.sqrt(p.c1 / (p.r2 * p.rf * p.c2))


# Both sides of the netlist, as branch name -> (node a, node b, kind)
BRANCHES = {
    "rinp": ("inp", "vg1n", "rin"), "rinn": ("inn", "vg1p", "rin"),
    "rqp": ("bpp", "vg1n", "rq"), "rqn": ("bpn", "vg1p", "rq"),
    "rfp": ("lpn", "vg1n", "rf"), "rfn": ("lpp", "vg1p", "rf"),
    "c1p": ("vg1n", "bpp", "c1"), "c1n": ("vg1p", "bpn", "c1"),
    "r2p": ("bpp", "vg2n", "r2"), "r2n": ("bpn", "vg2p", "r2"),
    "c2p": ("vg2n", "lpp", "c2"), "c2n": ("vg2p", "lpn", "c2"),
}
NODES = ["vg1p", "vg1n", "vg2p", "vg2n", "bpp", "bpn", "lpp", "lpn"]


def nodal(p, a1, a2, freq, drive=1.0, emfs=None, inputs=(0, 0), outputs=(0, 0)):
    """Solve both sides of the netlist, each op-amp as outp - outn = A (inp - inn + input) + output
    and outp + outn = 0.

    emfs maps a branch to a voltage source in series with it, which raises the branch's second
    node as seen from its first. drive is the differential input. Returns lp and bp.
    """
    emfs = emfs or {}
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    s = 2j * np.pi * freq
    index = {name: position for position, name in enumerate(NODES)}
    source = {"inp": drive / 2, "inn": -drive / 2}
    matrix = np.zeros((freq.size, 8, 8), dtype=complex)
    rhs = np.zeros((freq.size, 8), dtype=complex)
    admittance = {
        "rin": 1 / p.rin + 0 * s, "rq": 1 / p.rq + 0 * s, "rf": 1 / p.rf + 0 * s, "r2": 1 / p.r2 + 0 * s,
        "c1": 1 / (p.r_c1 + 1 / (s * p.c1)), "c2": 1 / (p.r_c2 + 1 / (s * p.c2)),
    }

    # Current into a virtual ground from each branch, y (v_other - v_node + emf)
    for name, (a, b, kind) in BRANCHES.items():
        y = admittance[kind]
        emf = emfs.get(name, 0)
        for node, other, sign in ((a, b, 1), (b, a, -1)):
            if not node.startswith("vg"):
                continue
            row = index[node]
            matrix[:, row, row] -= y
            rhs[:, row] -= sign * y * emf
            if other in index:
                matrix[:, row, index[other]] += y
            else:
                rhs[:, row] -= y * source.get(other, 0)
    for node in ("vg1p", "vg1n", "vg2p", "vg2n"):
        matrix[:, index[node], index[node]] -= s * p.c_wire

    # Op-amps, differential and common-mode rows
    for row, (amp, inp, inn, outp, outn, noise, extra) in zip(
            (4, 6), ((a1, "vg1p", "vg1n", "bpp", "bpn", inputs[0], outputs[0]),
                     (a2, "vg2p", "vg2n", "lpp", "lpn", inputs[1], outputs[1]))):
        gain = amp.at(freq)
        matrix[:, row, index[outp]], matrix[:, row, index[outn]] = 1, -1
        matrix[:, row, index[inp]], matrix[:, row, index[inn]] = -gain, gain
        rhs[:, row] = gain * noise + extra
        matrix[:, row + 1, index[outp]], matrix[:, row + 1, index[outn]] = 1, 1

    v = np.linalg.solve(matrix, rhs[..., None])[..., 0]
    return v[:, index["lpp"]] - v[:, index["lpn"]], v[:, index["bpp"]] - v[:, index["bpn"]]


def test_matches_a_nodal_solve_of_both_sides():
    p = Passives(**{**PASSIVES, "c_wire": 0.4e-12, "r_c1": 60.0, "r_c2": 90.0})
    a1 = OpAmp.single_pole(3e3, 80e3)
    a2 = OpAmp.single_pole(8e3, 40e3)
    freq = np.array([2e5, 1.3e6, 4.1e6, 5.3e6, 9e6, 3e7])
    expected, _ = nodal(p, a1, a2, freq)
    assert np.allclose(Biquad(p, a1, a2).lp_gain(freq), expected, rtol=1e-9, atol=0)


def test_gain_outside_its_data_raises():
    amp = OpAmp(np.logspace(5, 7.7, 50), np.full(50, 100 + 0j))
    assert amp.at(np.array([1e5, 5e7])) == pytest.approx([100, 100])
    with pytest.raises(ValueError, match="op-amp gain"):
        amp.at(9e4)
    with pytest.raises(ValueError, match="op-amp gain"):
        Biquad(Passives(), amp, amp).lp_gain(np.array([6e7]))


# INTERMODULATION

class Inverting(Network):
    """vin -> Rin -> e <- Rf <- v, with v + A e = source."""

    amplifiers = None
    output = 1

    def __init__(self, rin, rf, amp):
        self.rin, self.rf, self.amp = rin, rf, amp
        self.amplifiers = [(1, amp)]

    def system(self, f):
        f = np.atleast_1d(f)
        matrix = np.zeros((f.size, 2, 2), dtype=complex)
        drive = np.zeros((f.size, 2), dtype=complex)
        matrix[:, 0, 0] = -(1 / self.rin + 1 / self.rf)
        matrix[:, 0, 1] = 1 / self.rf
        drive[:, 0] = -1 / self.rin
        matrix[:, 1, 1] = 1
        matrix[:, 1, 0] = self.amp.at(f)
        return matrix, drive


@pytest.mark.parametrize("f1, f2", [(3e6, 4.5e6), (4.5e6, 3e6)])
def test_inverting_amplifier_cubic_against_closed_form(f1, f2):
    rin, rf, k3, level = 1e3, 3e3, 0.2, 0.4
    amp = OpAmp.single_pole(2e3, 1e6, k3=k3)
    beta = rin / (rin + rf)
    peak = level / 2

    # Output product 3/4 k3 a^3 over the loop 1 + A beta at the product's frequency
    def expected(f):
        return 20 * np.log10(0.75 * k3 * peak**2 / abs(1 + amp.at(f) * beta))

    found = Inverting(rin, rf, amp).im3(f1, f2, level, order=3)
    assert found["im3_2f1_f2_dbc"] == pytest.approx(expected(abs(2 * f1 - f2)), abs=1e-6)
    assert found["im3_2f2_f1_dbc"] == pytest.approx(expected(abs(2 * f2 - f1)), abs=1e-6)
    assert found["im3_dbc"] == max(found["im3_2f1_f2_dbc"], found["im3_2f2_f1_dbc"])
    assert abs(found["im3_2f1_f2_dbc"] - found["im3_2f2_f1_dbc"]) > 2


def test_fifth_order_against_a_memoryless_solve():
    # A flat gain makes the amplifier memoryless, so each sample is solved on its own.
    rin, rf, a0, k3, k5 = 1e3, 1e3, 20.0, 0.3, 0.2
    amp = flat(a0, k3=k3, k5=k5)
    beta = rin / (rin + rf)
    f1, f2, level = 3e6, 4e6, 0.25
    found = Inverting(rin, rf, amp).im3(f1, f2, level, order=5)
    third = Inverting(rin, rf, amp).im3(f1, f2, level, order=3)

    gain = a0 * (1 - beta) / (1 + a0 * beta)
    amplitude = level / 2 / gain
    t = np.arange(400) / 400e6
    vin = amplitude * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    v = -gain * vin
    for _ in range(60):
        residual = v + k3 * v**3 + k5 * v**5 + a0 * (beta * v + (1 - beta) * vin)
        v -= residual / (1 + 3 * k3 * v**2 + 5 * k5 * v**4 + a0 * beta)
    spectrum = np.abs(np.fft.rfft(v))
    tones = min(spectrum[3], spectrum[4])
    for name, bin_ in (("im3_2f1_f2_dbc", 2), ("im3_2f2_f1_dbc", 5)):
        exact = 20 * np.log10(spectrum[bin_] / tones)
        assert found[name] == pytest.approx(exact, abs=0.02)
        assert abs(third[name] - exact) > 0.2


@pytest.mark.parametrize("f1, f2", [(3e6, 4e6), (4e6, 3e6)])
def test_biquad_im3_against_the_nodal_solve(f1, f2):
    p = Passives(**{**PASSIVES, "c_wire": 0.2e-12})
    a1 = OpAmp.single_pole(1e4, 50e3, k3=0.05)
    a2 = OpAmp.single_pole(2e4, 30e3)
    level = 0.4

    lp1, bp1 = nodal(p, a1, a2, [f1, f2])
    scale = level / 2 / np.abs(lp1)
    tone1, tone2 = bp1 * scale

    # A1's cubic at 2 f1 - f2 and 2 f2 - f1 as one-sided peak phasors. The nodal solve
    # carries the input as well, so the solve without the source is taken off.
    expected = {}
    for name, (big, small), f in (("im3_2f1_f2_dbc", (tone1, tone2), 2 * f1 - f2),
                                  ("im3_2f2_f1_dbc", (tone2, tone1), 2 * f2 - f1)):
        source = -0.05 * 0.75 * big**2 * np.conj(small)
        with_source, _ = nodal(p, a1, a2, [f], outputs=(source, 0))
        without, _ = nodal(p, a1, a2, [f])
        expected[name] = 20 * np.log10(abs(with_source[0] - without[0]) / (level / 2))

    found = Biquad(p, a1, a2).im3(f1, f2, level, order=3)
    assert found["im3_2f1_f2_dbc"] == pytest.approx(expected["im3_2f1_f2_dbc"], abs=1e-6)
    assert found["im3_2f2_f1_dbc"] == pytest.approx(expected["im3_2f2_f1_dbc"], abs=1e-6)


def harmonic_balance(circuit, f1, f2, level, samples=128):
    """LP phasors (peak) at the harmonics of the tones' common frequency, solved in full.

    Unknowns are samples of BP and LP over one common period. DC is left out, because for
    tones at 3 and 4 MHz no product below seventh order falls on it.
    """
    common = math.gcd(int(f1), int(f2))
    harmonics = np.arange(1, samples // 2)
    matrix, drive = circuit.system(harmonics * common)
    vin = np.zeros(harmonics.size, dtype=complex)
    for f in (f1, f2):
        vin[round(f / common) - 1] = level / 2 / abs(circuit.gain(f)[0])

    def phasors(waveform):
        return np.fft.rfft(waveform, axis=-1)[..., 1:samples // 2] * 2 / samples

    def waveform(phasor):
        spectrum = np.zeros(phasor.shape[:-1] + (samples // 2 + 1,), dtype=complex)
        spectrum[..., 1:samples // 2] = phasor * samples / 2
        return np.fft.irfft(spectrum, samples, axis=-1)

    def outputs(samples_now):
        rhs = drive * vin[:, None]
        for waveform_now, (index, amp) in zip(samples_now, circuit.amplifiers):
            rhs[:, index] += phasors(-amp.k3 * waveform_now**3 - amp.k5 * waveform_now**5)
        nodes = np.linalg.solve(matrix, rhs[..., None])[..., 0]
        return nodes[:, [model.BP, model.LP]].T

    start = waveform(outputs(np.zeros((2, samples))))
    found = optimize.root(lambda x: (x.reshape(2, samples) - waveform(outputs(x.reshape(2, samples)))).ravel(),
                          start.ravel(), method="hybr", options={"xtol": 1e-14})
    assert found.success, found.message
    return harmonics * common, outputs(found.x.reshape(2, samples))[1]


@pytest.mark.parametrize("f1, f2", [(3e6, 4e6), (4e6, 3e6)])
def test_biquad_im3_against_harmonic_balance(f1, f2):
    # Gains and nonlinearity chosen so that the tones move by 0.2 to 0.35 % (0.02 dB), while the
    # terms of seventh order and above stay near 0.001 dB.
    p = Passives(**{**PASSIVES, "c_wire": 0.2e-12, "r_c1": 60.0, "r_c2": 90.0})
    a1 = OpAmp.single_pole(1e3, 500e3, k3=20.0, k5=10.0)
    a2 = OpAmp.single_pole(1.5e3, 500e3, k3=14.0, k5=-6.7)
    circuit = Biquad(p, a1, a2)
    level = 0.1

    freq, lp = harmonic_balance(circuit, f1, f2, level)
    line = {f: lp[np.argmin(np.abs(freq - f))] for f in (f1, f2, abs(2 * f1 - f2), abs(2 * f2 - f1))}
    tones = np.array([2 * abs(line[f1]), 2 * abs(line[f2])])
    exact = {"im3_2f1_f2_dbc": 20 * np.log10(2 * abs(line[abs(2 * f1 - f2)]) / tones.min()),
             "im3_2f2_f1_dbc": 20 * np.log10(2 * abs(line[abs(2 * f2 - f1)]) / tones.min())}

    fifth = circuit.im3(f1, f2, level, order=5)
    third = circuit.im3(f1, f2, level, order=3)
    for name, value in exact.items():
        assert fifth[name] == pytest.approx(value, abs=0.005)
        assert abs(third[name] - value) > 0.03

    # Third-order compression of each tone, against the full solution's
    found = np.array([fifth["tone1_vpp"], fifth["tone2_vpp"]])
    assert np.all(np.abs(tones / level - 1) > 1.5e-3)
    assert found / level - 1 == pytest.approx(tones / level - 1, rel=0.05)


def test_im3_band_and_unstable_loop():
    amp = OpAmp.single_pole(1e4, 50e3, k3=0.05)
    worst, pairs = Biquad(Passives(), amp, amp).im3_band(0.4)
    assert (1e6, 2e6) not in [(f1, f2) for f1, f2, _ in pairs]
    assert pairs[0][:2] == (1.5e6, 2.5e6) and pairs[-1][:2] == (8e6, 9e6)
    assert worst == max(value for _, _, value in pairs)

    # 5 MHz gain-bandwidth turns the Q-enhancement of the loop into negative damping
    slow = OpAmp.single_pole(100, 50e3, k3=0.05)
    with pytest.raises(ValueError, match="not a stable resonance"):
        Biquad(Passives(), slow, slow).im3(3e6, 4e6, 0.4)


def test_product_on_dc_raises():
    amp = OpAmp.single_pole(1e4, 50e3, k3=0.05)
    with pytest.raises(ValueError, match="DC"):
        Biquad(Passives(), amp, amp).im3(2e6, 4e6, 0.4)


# NOISE

def test_noise_of_the_first_integrator_against_closed_forms():
    p = Passives(**{**PASSIVES, "c_wire": 0.3e-12})
    density = 5e-9
    amp = flat(1e9, noise_freq=[1e3, 1e8], noise_density=[density, density])
    band = (10e3, 5e6)
    budget = Biquad(p, amp, amp).noise_budget(band, temperature=300.0)
    kt4 = 4 * BOLTZMANN * 300.0
    width = band[1] - band[0]

    # Both sides of each resistor; Rin is in series with the input
    assert budget["rin"] == pytest.approx(np.sqrt(2 * kt4 * p.rin * width), rel=1e-6)
    assert budget["rf"] == pytest.approx(np.sqrt(2 * kt4 / p.rf * width) * p.rin, rel=1e-6)
    assert budget["rq"] == pytest.approx(np.sqrt(2 * kt4 / p.rq * width) * p.rin, rel=1e-6)
    assert budget["r_c1"] == 0

    # An ideal A1 puts its input source across the whole admittance of its summing node
    freq = np.linspace(*band, 200001)
    s = 2j * np.pi * freq
    total = 1 / p.rin + 1 / p.rq + 1 / p.rf + s * (p.c1 + p.c_wire)
    expected = density * np.sqrt(np.trapezoid(np.abs(total * p.rin) ** 2, freq))
    assert budget["a1"] == pytest.approx(expected, rel=1e-3)
    assert budget["total"] == pytest.approx(
        math.sqrt(sum(value**2 for name, value in budget.items() if name != "total")))


NOISY = dict(
    passives=Passives(**{**PASSIVES, "c_wire": 0.3e-12, "r_c1": 60.0, "r_c2": 90.0}),
    a1=OpAmp.single_pole(3e3, 80e3, noise_freq=[1e3, 1e5, 1e8], noise_density=[60e-9, 9e-9, 7e-9]),
    a2=OpAmp.single_pole(8e3, 40e3, noise_freq=[1e3, 3e5, 1e8], noise_density=[30e-9, 12e-9, 5e-9]),
)
# Budget terms and the branches whose series sources make them up
THERMAL = {"rin": "rin", "rq": "rq", "rf": "rf", "r2": "r2", "r_c1": "c1", "r_c2": "c2"}


@pytest.mark.parametrize("term", ["a1", "a2", *THERMAL])
def test_noise_term_by_injection(term):
    p, a1, a2 = NOISY["passives"], NOISY["a1"], NOISY["a2"]
    band, temperature = (10e3, 5e6), 300.0
    freq = np.geomspace(*band, 4001)
    gain = np.abs(nodal(p, a1, a2, freq)[0])

    # Each source on its own side, its output power summed with the others'
    if term in ("a1", "a2"):
        density = (a1 if term == "a1" else a2).density_at(freq)
        unit = (1, 0) if term == "a1" else (0, 1)
        power = np.abs(nodal(p, a1, a2, freq, drive=0, inputs=unit)[0] * density) ** 2
    else:
        resistance = getattr(p, term)
        power = 0
        for branch in [name for name, (_, _, kind) in BRANCHES.items() if kind == THERMAL[term]]:
            lp = nodal(p, a1, a2, freq, drive=0, emfs={branch: 1})[0]
            power = power + np.abs(lp) ** 2 * 4 * BOLTZMANN * temperature * resistance

    expected = np.sqrt(integrate.simpson(power / gain**2 * freq, x=np.log(freq)))
    budget = Biquad(p, a1, a2).noise_budget(band, temperature)
    assert expected > 0
    assert budget[term] == pytest.approx(expected, rel=1e-4)


def test_noise_needs_every_density():
    amp = flat(1e4)
    with pytest.raises(ValueError, match="no noise data"):
        Biquad(Passives(), amp, amp).noise_budget()


# DC TRANSFER FIT

@pytest.mark.parametrize("offset, even", [(0.0, 0.0), (1.7e-3, 4e-4)])
def test_fit_odd_returns_the_coefficients(offset, even):
    a0, k3, k5 = 180.0, 0.12, -0.03
    vout = np.linspace(-0.55, 0.6, 93)
    vin = (vout + k3 * vout**3 + k5 * vout**5) / a0 + offset + even * vout**2
    found = fit_odd(vout, vin)
    assert found["a0"] == pytest.approx(a0, rel=1e-9)
    assert found["k3"] == pytest.approx(k3, rel=1e-7)
    assert found["k5"] == pytest.approx(k5, rel=1e-6)
    assert found["offset"] == pytest.approx(offset, abs=1e-12)
    assert found["residual_v"] < 1e-12


def test_fit_odd_pure_cubic():
    vout = np.linspace(-0.5, 0.5, 41)
    found = fit_odd(vout, (vout + 0.05 * vout**3) / 100)
    assert found["k3"] == pytest.approx(0.05, rel=1e-9)
    assert found["k5"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("vout, vin, message", [
    (np.linspace(-0.5, 0.5, 6), np.linspace(-5e-3, 5e-3, 6), "too few"),
    (np.linspace(0.1, 0.5, 41), np.linspace(1e-3, 5e-3, 41), "cross zero"),
    (np.linspace(-0.5, 0.5, 41), np.linspace(5e-3, -5e-3, 41), "reversed"),
    (np.r_[np.linspace(-0.5, 0.5, 40), np.nan], np.linspace(-5e-3, 5e-3, 41), "nan"),
])
def test_fit_odd_rejects(vout, vin, message):
    with pytest.raises(ValueError, match=message):
        fit_odd(vout, vin)


# PARAMETER RECORD

def record():
    a1 = OpAmp.single_pole(1e4, 50e3, freq=np.logspace(4, 7.7, 38), k3=0.04, k5=-0.01,
                           noise_freq=[1e3, 1e5, 1e8], noise_density=[40e-9, 8e-9, 6e-9])
    a2 = OpAmp.single_pole(2e4, 30e3, freq=np.logspace(4, 7.7, 38), k3=0.05)
    return Biquad(Passives(r_c1=30.0), a1, a2, {"corner": "tt", "commit": "0123abc"})


def test_record_round_trip(tmp_path):
    path = tmp_path / "record.json"
    original = record()
    model.save(path, original)
    loaded = model.load(path)
    assert loaded.passives == original.passives
    assert loaded.source == original.source
    assert np.array_equal(loaded.a1.gain, original.a1.gain)
    assert np.array_equal(loaded.a1.noise_density, original.a1.noise_density)
    assert loaded.a2.noise_freq is None and loaded.a2.k3 == 0.05
    freq = np.logspace(5, 7, 11)
    assert np.array_equal(loaded.lp_gain(freq), original.lp_gain(freq))


def garble(data):
    data["a1"]["gain"][3] = [1.0]
    return data


@pytest.mark.parametrize("change, message", [
    (lambda text: text[: len(text) // 2], "truncated or garbled"),
    (lambda text: text.replace('"k3"', '"k3" "', 1), "truncated or garbled"),
    (lambda text: json.dumps({**json.loads(text), "format": "other"}), "format"),
    (lambda text: json.dumps({**json.loads(text), "version": model.VERSION + 1}), "version"),
    (lambda text: json.dumps(garble(json.loads(text))), r"a1\.gain\[3\] has 1 entries"),
    (lambda text: text.replace('"k5": -0.01', '"k5": NaN', 1), "non-finite"),
    (lambda text: text.replace('"rq"', '"rq_"', 1), "passives.rq is missing"),
    (lambda text: json.dumps({key: value for key, value in json.loads(text).items() if key != "a2"}),
     "a2 is missing"),
])
def test_bad_record_raises(tmp_path, change, message):
    path = tmp_path / "record.json"
    model.save(path, record())
    path.write_text(change(path.read_text()))
    with pytest.raises(ValueError, match=message):
        model.load(path)


def test_binary_record_raises(tmp_path):
    path = tmp_path / "record.json"
    model.save(path, record())
    data = bytearray(path.read_bytes())
    data[40:48] = b"\x00\xff\xfe\x80\x81\x00\xc3\x28"
    path.write_bytes(bytes(data))
    with pytest.raises(ValueError, match="not text"):
        model.load(path)


def test_wrong_length_raises(tmp_path):
    path = tmp_path / "record.json"
    model.save(path, record())
    data = json.loads(path.read_text())
    data["a2"]["freq"] = data["a2"]["freq"][:-1]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="a2.gain must be a list of 37"):
        model.load(path)
