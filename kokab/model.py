import json
import math
from dataclasses import dataclass, field, fields

import numpy as np
from scipy.interpolate import make_interp_spline

from kokab import biquad, noise

BOLTZMANN = 1.380649e-23
FORMAT = "kokab-opamp-model"
VERSION = 2
EDGE_TOLERANCE = 1e-9  # relative, for end points printed with rounding
FIT_POINTS = 11  # fewest points fit_odd accepts

C_NOMINAL = 1 / (2 * math.pi * 5e6 * 2.5e3)  # f0 = 5 MHz with R2 = Rf = 2.5 kOhm


# PARAMETERS

@dataclass
class Passives:
    """One side of the biquad's passives (ohm, F)."""

    rin: float = 2.5e3
    rq: float = 10e3
    rf: float = 2.5e3
    r2: float = 2.5e3
    c1: float = C_NOMINAL
    c2: float = C_NOMINAL
    r_c1: float = 0.0  # series resistance of the C1 bank
    r_c2: float = 0.0
    c_wire: float = 30e-15  # on each virtual-ground node

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"passives.{item.name} is not a number")
            value = float(value)
            if not math.isfinite(value):
                raise ValueError(f"passives.{item.name} is not finite")
            allowed_zero = item.name in ("r_c1", "r_c2", "c_wire")
            if value < 0 or (value == 0 and not allowed_zero):
                raise ValueError(f"passives.{item.name} = {value:g} must be positive")
            setattr(self, item.name, value)


def _log_spline(freq, values):
    """Piecewise-linear interpolant of values on log frequency."""
    return make_interp_spline(np.log(freq), values, k=1)


def _inside(freq, f, what):
    """f for an interpolant on freq, after checking that f lies inside it."""
    f = np.asarray(f, dtype=float)
    low, high = freq[0] * (1 - EDGE_TOLERANCE), freq[-1] * (1 + EDGE_TOLERANCE)
    if np.any(~np.isfinite(f)) or np.any(f < low) or np.any(f > high):
        outside = f[~((f >= low) & (f <= high))]
        raise ValueError(f"{what} is known from {freq[0]:.4g} to {freq[-1]:.4g} Hz, "
                         f"not at {outside.flat[0]:.4g} Hz")
    return np.clip(f, freq[0], freq[-1])


@dataclass(eq=False)
class OpAmp:
    """In-circuit gain A(f), output-stage nonlinearity and input-referred noise of one op-amp.

    noise_density is differential and input-referred, in V/sqrt(Hz).
    """

    freq: np.ndarray
    gain: np.ndarray
    k3: float = 0.0  # 1/V^2
    k5: float = 0.0  # 1/V^4
    noise_freq: np.ndarray | None = None
    noise_density: np.ndarray | None = None

    def __post_init__(self):
        self.freq = np.asarray(self.freq, dtype=float)
        self.gain = np.asarray(self.gain, dtype=complex)
        if self.freq.ndim != 1 or self.freq.size < 2 or self.gain.shape != self.freq.shape:
            raise ValueError("op-amp freq and gain must be 1-D arrays of one length, at least 2")
        if not (np.all(np.isfinite(self.freq)) and np.all(np.isfinite(self.gain))):
            raise ValueError("op-amp gain data hold nan or inf")
        if self.freq[0] <= 0 or np.any(np.diff(self.freq) <= 0):
            raise ValueError("op-amp frequencies must be positive and increasing")
        for name in ("k3", "k5"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"op-amp {name} is not a finite number")
            setattr(self, name, float(value))
        if (self.noise_freq is None) != (self.noise_density is None):
            raise ValueError("op-amp noise_freq and noise_density must be given together")
        if self.noise_freq is not None:
            self.noise_freq = np.asarray(self.noise_freq, dtype=float)
            self.noise_density = np.asarray(self.noise_density, dtype=float)
            if (self.noise_freq.ndim != 1 or self.noise_freq.size < 2
                    or self.noise_density.shape != self.noise_freq.shape):
                raise ValueError("op-amp noise_freq and noise_density must be 1-D arrays of one length, at least 2")
            if not (np.all(np.isfinite(self.noise_freq)) and np.all(np.isfinite(self.noise_density))):
                raise ValueError("op-amp noise data hold nan or inf")
            if self.noise_freq[0] <= 0 or np.any(np.diff(self.noise_freq) <= 0):
                raise ValueError("op-amp noise frequencies must be positive and increasing")
            if np.any(self.noise_density < 0):
                raise ValueError("op-amp noise density is negative")
        self._gain_spline = _log_spline(self.freq, self.gain)
        self._noise_at = (None if self.noise_freq is None
                          else noise.log_interpolant(self.noise_freq, self.noise_density))

    @classmethod
    def single_pole(cls, a0, pole, freq=None, **rest):
        """A0 / (1 + j f / pole) on a grid from 1 kHz to 1 GHz unless freq is given."""
        freq = np.logspace(3, 9, 601) if freq is None else np.asarray(freq, dtype=float)
        return cls(freq, a0 / (1 + 1j * freq / pole), **rest)

    def at(self, f):
        """A at f (Hz, f > 0), interpolated in real and imaginary part on log frequency."""
        return self._gain_spline(np.log(_inside(self.freq, f, "op-amp gain")))

    def density_at(self, f):
        """Input-referred density at f, interpolated on log-log axes (on log f when it holds a zero)."""
        if self._noise_at is None:
            raise ValueError("op-amp has no noise data")
        return self._noise_at(_inside(self.noise_freq, f, "op-amp noise"))


# NETWORK AND VOLTERRA SERIES

def _product(*spectra):
    """Product of two-sided spectra, each a dict from the mix (m, n) of f1 and f2 to a phasor."""
    result = {(0, 0): 1.0 + 0j}
    for spectrum in spectra:
        step = {}
        for key_a, value_a in result.items():
            for key_b, value_b in spectrum.items():
                key = (key_a[0] + key_b[0], key_a[1] + key_b[1])
                step[key] = step.get(key, 0) + value_a * value_b
        result = step
    return result


THIRD_ORDER = [(1, 0), (0, 1), (3, 0), (0, 3), (2, 1), (1, 2), (2, -1), (-1, 2), (1, -2), (-2, 1)]


def mix_clash(f1, f2):
    """Why an IM3 product of f1 and f2 cannot be told apart, or None when it can."""
    for name, key in (("2 f1 - f2", (2, -1)), ("2 f2 - f1", (-1, 2))):
        frequency = abs(key[0] * f1 + key[1] * f2)
        if frequency <= 1e-9 * max(f1, f2):
            return f"{name} falls on DC for tones {f1:g} and {f2:g} Hz"
        for other in THIRD_ORDER:
            if other not in (key, (-key[0], -key[1])) and abs(abs(other[0] * f1 + other[1] * f2) - frequency) <= 1e-9 * max(f1, f2):
                return f"{name} at {frequency:g} Hz falls on another mix of {f1:g} and {f2:g} Hz"
    return None


class Network:
    """Linear node equations M(f) y = b(f) vin with op-amp outputs in y.

    A subclass gives system(f) -> (M, b) for an array of f (shapes (n, k, k) and (n, k)),
    amplifiers as a list of (index, OpAmp), where row and unknown index hold
    y[index] + A(f) e = source, and output, the index of the observed node.
    """

    amplifiers: list
    output: int

    def system(self, f):
        raise NotImplementedError

    def solve(self, f, sources):
        """Node vector at each f for input vin = 1 when sources is None, else for sources alone."""
        matrix, drive = self.system(np.atleast_1d(np.asarray(f, dtype=float)))
        rhs = drive if sources is None else np.broadcast_to(sources, drive.shape)
        return np.linalg.solve(matrix, rhs[..., None])[..., 0]

    def gain(self, f):
        """Output over input, complex, array in, array out."""
        return self.solve(f, None)[:, self.output]

    def transfers(self, f):
        """Output per unit source in each row, shape (n, k), from the adjoint solve."""
        matrix, _ = self.system(np.atleast_1d(np.asarray(f, dtype=float)))
        unit = np.zeros(matrix.shape[:2], dtype=complex)
        unit[:, self.output] = 1
        return np.linalg.solve(np.swapaxes(matrix, 1, 2), unit[..., None])[..., 0]

    def _mix_solve(self, spectra_sources, f1, f2):
        """Solve every positive-frequency mix of the sources; negative mixes by conjugation."""
        keys = set()
        for spectrum in spectra_sources.values():
            keys.update(spectrum)
        size = self.system(np.array([f1]))[1].shape[1]
        solved = {}
        for key in keys:
            frequency = key[0] * f1 + key[1] * f2
            if frequency <= 0:
                continue
            rhs = np.zeros(size, dtype=complex)
            for index, spectrum in spectra_sources.items():
                rhs[index] += spectrum.get(key, 0)
            vector = self.solve(frequency, rhs)[0]
            solved[key] = vector
            solved[(-key[0], -key[1])] = vector.conj()
        return solved

    def im3(self, f1, f2, level_vppd, order=5):
        """IM3 at the output in dBc of the smaller tone, each tone level_vppd at the output.

        The tone amplitudes are set by the linear gain, as the two-tone bench sets them.
        Order 3 is the third-order Volterra series with every op-amp's k3 at once. Order 5
        adds the fifth-order products at the IM3 frequencies (k5 v^5 and k3 acting on the
        third-order response, 3 k3 v1^2 v3), and the third-order compression of the tones.
        """
        if order not in (3, 5):
            raise ValueError(f"order must be 3 or 5, not {order}")
        if not (f1 > 0 and f2 > 0 and f1 != f2 and level_vppd > 0):
            raise ValueError(f"tones {f1:g} and {f2:g} Hz at {level_vppd:g} Vppd must be positive and distinct")
        clash = mix_clash(f1, f2)
        if clash:
            raise ValueError(clash)
        products = {"im3_2f1_f2_dbc": (2, -1), "im3_2f2_f1_dbc": (-1, 2)}

        # First order
        amplitude = [level_vppd / 2 / abs(self.gain(f)[0]) for f in (f1, f2)]
        tones = {(1, 0): amplitude[0] / 2, (0, 1): amplitude[1] / 2}
        first = {}
        for key, phasor in tones.items():
            vector = self.solve(key[0] * f1 + key[1] * f2, None)[0] * phasor
            first[key] = vector
            first[(-key[0], -key[1])] = vector.conj()

        def node(solution, index):
            return {key: vector[index] for key, vector in solution.items()}

        # Third order
        linear = {index: node(first, index) for index, _ in self.amplifiers}
        third_sources = {index: {key: -amp.k3 * value
                                 for key, value in _product(*[linear[index]] * 3).items()}
                         for index, amp in self.amplifiers}
        third = self._mix_solve(third_sources, f1, f2)

        # Fifth order at the IM3 mixes
        fifth = {}
        if order == 5:
            wanted = {key if key[0] * f1 + key[1] * f2 > 0 else (-key[0], -key[1])
                      for key in products.values()}
            fifth_sources = {}
            for index, amp in self.amplifiers:
                cubic = _product(linear[index], linear[index], node(third, index))
                quintic = _product(*[linear[index]] * 5)
                fifth_sources[index] = {key: -3 * amp.k3 * cubic.get(key, 0) - amp.k5 * quintic.get(key, 0)
                                        for key in wanted}
            fifth = self._mix_solve(fifth_sources, f1, f2)

        # Levels at the output
        def peak(key, *solutions):
            return 2 * abs(sum(solution[key][self.output] for solution in solutions if key in solution))

        tone_solutions = (first, third) if order == 5 else (first,)
        reference = min(peak((1, 0), *tone_solutions), peak((0, 1), *tone_solutions))
        result = {"tone1_vpp": 2 * peak((1, 0), *tone_solutions),
                  "tone2_vpp": 2 * peak((0, 1), *tone_solutions)}
        for name, key in products.items():
            product = peak(key, third, fifth)
            result[name] = 20 * math.log10(max(product, 1e-300) / reference)
        result["im3_dbc"] = max(result["im3_2f1_f2_dbc"], result["im3_2f2_f1_dbc"])
        return result


# BIQUAD

E1, E2, BP, LP = range(4)  # unknowns, and the rows of the two virtual grounds and op-amps


@dataclass(eq=False)
class Biquad(Network):
    """The Tow-Thomas biquad, each op-amp a linear gain A(f) followed by the static
    nonlinearity of its output stage.

    Everything is differential. With e1 = v(vg1n) - v(vg1p) and e2 = v(vg2n) - v(vg2p) (the
    nodes fed from inp through Rin and from bpp through R2), bp = v(bpp) - v(bpn) and
    lp = v(lpp) - v(lpn), the network is

        Gin (vin - e1) + (GQ + Y1) (bp - e1) + Gf (-lp - e1) - Yw e1 = 0     (Rf crossed)
        G2 (bp - e2) + Y2 (lp - e2) - Yw e2 = 0
        x1 = -A1 e1,   x1 = bp + k3 bp^3 + k5 bp^5
        x2 = -A2 e2,   x2 = lp + k3 lp^3 + k5 lp^5

    with Y1 = s C1 / (1 + s r_c1 C1), Y2 likewise and Yw = s c_wire. With ideal op-amps,
    LP / vin = (Rf / Rin) / (1 + s C2 R2 Rf / RQ + s^2 C1 C2 R2 Rf), so that
    f0 = 1 / (2 pi sqrt(R2 Rf C1 C2)) and Q = RQ sqrt(C1 / (R2 Rf C2)). A1 and A2 are exactly the
    gains that the gain bench measures inside the running biquad,

        A1 = (bpp - bpn) / (vg1p - vg1n),   A2 = (lpp - lpn) / (vg2p - vg2n),

    both near +A0 at low frequency. Because they are ratios taken in the circuit, they already
    contain the op-amp's own output impedance against its load (C1 or C2, RQ, R2 and the next
    stage's R and C), so the op-amp outputs are ideal sources here and the next-stage loads
    are not parameters of the model. The op-amp's input capacitance is not in A and
    must be added to c_wire if it matters. The common mode is held by the CMFB and is not
    modelled.
    """

    passives: Passives
    a1: OpAmp
    a2: OpAmp
    source: dict = field(default_factory=dict)  # bench, corner and commit of the parameters

    output = LP

    @property
    def amplifiers(self):
        return [(BP, self.a1), (LP, self.a2)]

    def system(self, f):
        p = self.passives
        f = np.atleast_1d(np.asarray(f, dtype=float))
        s = 2j * np.pi * f
        y1 = s * p.c1 / (1 + s * p.r_c1 * p.c1)
        y2 = s * p.c2 / (1 + s * p.r_c2 * p.c2)
        wire = s * p.c_wire
        g_in, g_q, g_f, g_2 = 1 / p.rin, 1 / p.rq, 1 / p.rf, 1 / p.r2

        matrix = np.zeros((f.size, 4, 4), dtype=complex)
        drive = np.zeros((f.size, 4), dtype=complex)

        # Virtual ground of A1
        matrix[:, E1, E1] = -(g_in + g_q + y1 + g_f + wire)
        matrix[:, E1, BP] = g_q + y1
        matrix[:, E1, LP] = -g_f
        drive[:, E1] = -g_in

        # Virtual ground of A2
        matrix[:, E2, E2] = -(g_2 + y2 + wire)
        matrix[:, E2, BP] = g_2
        matrix[:, E2, LP] = y2

        # Op-amps
        matrix[:, BP, BP] = 1
        matrix[:, BP, E1] = self.a1.at(f)
        matrix[:, LP, LP] = 1
        matrix[:, LP, E2] = self.a2.at(f)
        return matrix, drive

    def lp_gain(self, f):
        """LP over the differential input, complex."""
        f = np.asarray(f, dtype=float)
        return self.gain(f.ravel()).reshape(f.shape)

    def f0_q(self):
        """Natural frequency (Hz) and Q of lp_gain, by the bench's own fit."""
        p = self.passives
        ideal = 1 / (2 * np.pi * np.sqrt(p.r2 * p.rf * p.c1 * p.c2))
        low = max(self.a1.freq[0], self.a2.freq[0], ideal / 20)
        high = min(self.a1.freq[-1], self.a2.freq[-1], ideal * 20)
        freq = np.geomspace(low, high, 1201)
        return biquad.f0_q(freq, self.lp_gain(freq))

    def im3(self, f1, f2, level_vppd, order=5):
        """As Network.im3, after the fit of f0 and Q, which raises on negative damping
        because a loop that is not stable has no steady state to expand."""
        self.check_stable()
        return super().im3(f1, f2, level_vppd, order)

    def check_stable(self):
        try:
            self.f0_q()
        except ValueError as error:
            raise ValueError(f"the biquad is not a stable resonance with these gains: {error}") from None

    def im3_band(self, level_vppd, spacing=1e6, start=1e6, stop=9e6, step=0.5e6, order=5):
        """Worst IM3 (dBc) over tone pairs (f, f + spacing) for f from start to stop - spacing.

        A pair whose 2 f1 - f2 product falls on DC or on another mix (f = spacing, which the
        default band starts with, or spacing / 2) has no IM3 in that sense and is left out.
        """
        count = int(round((stop - spacing - start) / step)) + 1
        if count < 1:
            raise ValueError(f"no tone pair fits between {start:g} and {stop:g} Hz")
        self.check_stable()
        pairs = []
        for low in start + step * np.arange(count):
            if mix_clash(low, low + spacing):
                continue
            pairs.append((float(low), float(low + spacing),
                          Network.im3(self, low, low + spacing, level_vppd, order)["im3_dbc"]))
        if not pairs:
            raise ValueError("every tone pair puts a product on DC or a tone")
        return max(pair[2] for pair in pairs), pairs

    def noise_budget(self, band=(10e3, 5e6), temperature=300.15, points=801):
        """Input-referred noise (V rms over band) of each op-amp and resistor pair, and total.

        Each source is carried to LP and divided by |lp_gain|, as the noise bench refers
        .noise to the input. A resistor entry holds both sides of the circuit, whose
        currents are independent, so the differential current density is 2 x 4kT/R.
        """
        low, high = band
        if not 0 < low < high:
            raise ValueError(f"band {low:g} to {high:g} Hz is empty or reversed")
        for name, amp in (("a1", self.a1), ("a2", self.a2)):
            if amp.noise_freq is None:
                raise ValueError(f"op-amp {name} has no noise data, so the budget is incomplete")
        extra = [amp.noise_freq for amp in (self.a1, self.a2)]
        freq = np.unique(np.concatenate([np.geomspace(low, high, points)] + extra))
        freq = freq[(freq >= low) & (freq <= high)]

        p = self.passives
        s = 2j * np.pi * freq
        gain = np.abs(self.lp_gain(freq))
        transfer = self.transfers(freq)
        kt4 = 4 * BOLTZMANN * temperature
        y1 = s * p.c1 / (1 + s * p.r_c1 * p.c1)
        y2 = s * p.c2 / (1 + s * p.r_c2 * p.c2)

        # Output per source, then referred to the input
        output = {
            "a1": np.abs(transfer[:, BP] * self.a1.at(freq)) * self.a1.density_at(freq),
            "a2": np.abs(transfer[:, LP] * self.a2.at(freq)) * self.a2.density_at(freq),
            "rin": np.abs(transfer[:, E1]) * np.sqrt(2 * kt4 / p.rin),
            "rq": np.abs(transfer[:, E1]) * np.sqrt(2 * kt4 / p.rq),
            "rf": np.abs(transfer[:, E1]) * np.sqrt(2 * kt4 / p.rf),
            "r2": np.abs(transfer[:, E2]) * np.sqrt(2 * kt4 / p.r2),
            "r_c1": np.abs(transfer[:, E1] * y1) * np.sqrt(2 * kt4 * p.r_c1),
            "r_c2": np.abs(transfer[:, E2] * y2) * np.sqrt(2 * kt4 * p.r_c2),
        }
        budget = {name: noise.integrate(freq, density / gain, low, high)
                  for name, density in output.items()}
        budget["total"] = math.sqrt(sum(value**2 for value in budget.values()))
        return budget


# DC TRANSFER FIT

def fit_odd(vout, vin):
    """A0, k3 and k5 of vin = (vout + k3 vout^3 + k5 vout^5) / A0 from a DC sweep.

    An offset and the even terms vout^2 and vout^4 are fitted as well and returned apart
    (offset only), so the op-amp's own offset and asymmetry do not leak into k3.
    """
    vout = np.asarray(vout, dtype=float)
    vin = np.asarray(vin, dtype=float)
    if vout.ndim != 1 or vout.shape != vin.shape:
        raise ValueError("vout and vin must be 1-D arrays of one length")
    if vout.size < FIT_POINTS:
        raise ValueError(f"{vout.size} points are too few for the fit (at least {FIT_POINTS})")
    if not (np.all(np.isfinite(vout)) and np.all(np.isfinite(vin))):
        raise ValueError("sweep holds nan or inf")
    if not vout.min() < 0 < vout.max():
        raise ValueError(f"output runs from {vout.min():.4g} to {vout.max():.4g} V and must "
                         "cross zero (a differential sweep in both directions)")

    # Scaled powers keep the matrix well conditioned
    scale = np.max(np.abs(vout))
    u = vout / scale
    basis = np.column_stack([u**power for power in range(6)])
    coefficients, *_ = np.linalg.lstsq(basis, vin, rcond=None)
    residual = vin - basis @ coefficients
    slope = coefficients[1] / scale
    if slope <= 0:
        raise ValueError("the output falls as the input rises, so the sweep's sign is reversed")
    return {
        "a0": float(1 / slope),
        "k3": float(coefficients[3] / coefficients[1] / scale**2),
        "k5": float(coefficients[5] / coefficients[1] / scale**4),
        "offset": float(coefficients[0]),
        "residual_v": float(np.sqrt(np.mean(residual**2))),
    }


# PARAMETER RECORD

def _opamp_json(amp):
    record = {
        "freq": amp.freq.tolist(),
        "gain": [[value.real, value.imag] for value in amp.gain.tolist()],
        "k3": amp.k3,
        "k5": amp.k5,
        "noise_freq": None,
        "noise_density": None,
    }
    if amp.noise_freq is not None:
        record["noise_freq"] = amp.noise_freq.tolist()
        record["noise_density"] = amp.noise_density.tolist()
    return record


def save(path, record):
    """Write a Biquad's passives, both op-amps and source as a JSON record."""
    if not isinstance(record, Biquad):
        raise ValueError("a parameter record is a Biquad")
    data = {
        "format": FORMAT,
        "version": VERSION,
        "source": {str(key): str(value) for key, value in record.source.items()},
        "passives": {item.name: getattr(record.passives, item.name) for item in fields(Passives)},
        "a1": _opamp_json(record.a1),
        "a2": _opamp_json(record.a2),
    }
    text = json.dumps(data, indent=1, allow_nan=False)
    with open(path, "w") as handle:
        handle.write(text + "\n")


def _reject_constant(name):
    raise ValueError(f"holds the non-finite number {name}")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where} is not a number")
    return float(value)


def _numbers(value, where, length=None):
    if not isinstance(value, list) or not value:
        raise ValueError(f"{where} is not a list of numbers")
    if length is not None and len(value) != length:
        raise ValueError(f"{where} has {len(value)} entries, not {length}")
    return [_number(item, f"{where}[{index}]") for index, item in enumerate(value)]


def _section(data, name, keys):
    section = data.get(name) if isinstance(data, dict) else None
    if not isinstance(section, dict):
        raise ValueError(f"key {name} is missing or not an object")
    for key in keys:
        if key not in section:
            raise ValueError(f"key {name}.{key} is missing")
    unknown = sorted(set(section) - set(keys))
    if unknown:
        raise ValueError(f"{name} holds unknown keys {', '.join(unknown)}")
    return section


def _opamp_from(data, name):
    section = _section(data, name, ("freq", "gain", "k3", "k5", "noise_freq", "noise_density"))
    freq = _numbers(section["freq"], f"{name}.freq")
    pairs = section["gain"]
    if not isinstance(pairs, list) or len(pairs) != len(freq):
        raise ValueError(f"{name}.gain must be a list of {len(freq)} re/im pairs, one per frequency")
    gain = []
    for index, pair in enumerate(pairs):
        real, imaginary = _numbers(pair, f"{name}.gain[{index}]", 2)
        gain.append(complex(real, imaginary))
    noise_freq = noise_density = None
    if section["noise_freq"] is not None or section["noise_density"] is not None:
        noise_freq = _numbers(section["noise_freq"], f"{name}.noise_freq")
        noise_density = _numbers(section["noise_density"], f"{name}.noise_density", len(noise_freq))
    try:
        return OpAmp(freq, gain, _number(section["k3"], f"{name}.k3"), _number(section["k5"], f"{name}.k5"),
                     noise_freq, noise_density)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None


def load(path):
    """Read a record written by save, as a Biquad. Any fault raises ValueError naming it."""
    with open(path, "rb") as handle:
        raw = handle.read()
    try:
        data = json.loads(raw.decode("utf-8"), parse_constant=_reject_constant)
    except UnicodeDecodeError as error:
        raise ValueError(f"record {path} is not text: {error}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"record {path} is truncated or garbled: {error}") from None
    except ValueError as error:
        raise ValueError(f"record {path} {error}") from None

    if not isinstance(data, dict):
        raise ValueError(f"record {path} is not a JSON object")
    if data.get("format") != FORMAT:
        raise ValueError(f"record {path} has format {data.get('format')!r}, not {FORMAT!r}")
    if data.get("version") != VERSION:
        raise ValueError(f"record {path} has version {data.get('version')!r}, not {VERSION}")
    unknown = sorted(set(data) - {"format", "version", "source", "passives", "a1", "a2"})
    if unknown:
        raise ValueError(f"record {path} holds unknown keys {', '.join(unknown)}")

    try:
        names = [item.name for item in fields(Passives)]
        section = _section(data, "passives", names)
        passives = Passives(**{name: _number(section[name], f"passives.{name}") for name in names})
        a1 = _opamp_from(data, "a1")
        a2 = _opamp_from(data, "a2")
        source = data.get("source", {})
        if not isinstance(source, dict) or not all(isinstance(value, str) for value in source.values()):
            raise ValueError("source must map names to strings")
    except ValueError as error:
        raise ValueError(f"record {path}: {error}") from None
    return Biquad(passives, a1, a2, dict(source))
