import math
import re

import numpy as np

SIZE = re.compile(r"^([0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    """A SPICE value such as 19.1u, 30f or 2.5k."""
    match = SIZE.match(text.strip())
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def instances(text, master):
    """Instance lines of one master in a netlist, as name -> (nodes, parameters)."""
    found = {}
    for line in text.splitlines():
        tokens = line.split(";")[0].split("$")[0].split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        plain = [token for token in tokens[1:] if "=" not in token]
        if not plain or plain[-1] != master:
            continue
        parameters = {}
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                parameters[key.lower()] = number(value)
        found[tokens[0].lower()] = (plain[:-1], parameters)
    if not found:
        raise ValueError(f"no instance of {master} in the netlist")
    return found


def series_rc(admittance, frequency):
    """Capacitance and series resistance of a branch from its admittance at one frequency.

    The branch is taken as R in series with C, so 1/Y = R + 1/(jwC).
    """
    admittance = complex(admittance)
    if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)):
        raise ValueError(f"admittance {admittance} is not a number")
    if frequency <= 0 or admittance == 0:
        raise ValueError("no admittance or no frequency")
    impedance = 1 / admittance
    if impedance.imag >= 0:
        raise ValueError(f"admittance {admittance:.4g} S is not capacitive")
    if impedance.real < 0:
        raise ValueError(f"admittance {admittance:.4g} S has a negative series resistance")
    return -1 / (2 * math.pi * frequency * impedance.imag), impedance.real


def input_referred(freq, output_density, freq_ac, gain):
    """Output noise density divided by the magnitude of a gain taken on its own AC grid."""
    freq = np.asarray(freq, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    freq_ac = np.asarray(freq_ac, dtype=float)
    gain = np.abs(np.asarray(gain))
    if freq.shape != output_density.shape or freq_ac.shape != gain.shape or freq.size < 2:
        raise ValueError("noise and gain must each be 1-D arrays of one length")
    if not (np.all(np.isfinite(output_density)) and np.all(np.isfinite(gain))):
        raise ValueError("noise or gain holds nan or inf")
    if np.any(np.diff(freq) <= 0) or np.any(np.diff(freq_ac) <= 0):
        raise ValueError("frequencies must be increasing")

    # The .noise sweep drifts from the AC grid by rounding
    slack = 1e-6
    if freq[0] < freq_ac[0] * (1 - slack) or freq[-1] > freq_ac[-1] * (1 + slack):
        raise ValueError("the AC sweep does not cover the noise sweep")
    magnitude = np.interp(np.log(freq), np.log(freq_ac), gain)
    if np.any(magnitude <= 0):
        raise ValueError("the gain is zero inside the noise sweep")
    return output_density / magnitude


def sweep_span(vout, low, high):
    """Fail unless a swept output reaches both ends of the span it is fitted over."""
    vout = np.asarray(vout, dtype=float)
    if vout.size < 11 or not np.all(np.isfinite(vout)):
        raise ValueError("the sweep holds fewer than 11 points or nan")
    if vout.min() > low or vout.max() < high:
        raise ValueError(f"the output spans {vout.min():.3f} to {vout.max():.3f} V, "
                         f"short of {low:g} to {high:g} V")
