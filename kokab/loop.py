import math

import numpy as np


class NoCrossover(ValueError):
    pass


def tian(v1, i1, v2, i2):
    """Loop gain T from the two AC runs of a Tian probe at a break point.

    The probe sits between node x and node y, which are the two sides of the broken wire:

        vprobe x y dc 0 ac 1   (run 1: ac 1, run 2: ac 0)
        iprobe 0 x dc 0 ac 0   (run 1: ac 0, run 2: ac 1, so 1 A flows into x)

    v1 and v2 are v(x) in runs 1 and 2. i1 and i2 are i(vprobe) in runs 1 and 2, the
    current from x through the probe into y. The break may face either way round the
    loop. T is positive at DC for negative feedback, so the phase margin is 180 degrees
    plus the phase of T at |T| = 1.
    """
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in (v1, i1, v2, i2))
    n = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return n / (1 - n)


def margin(freq, t):
    """(Phase margin in degrees, crossover frequency) where |T| first falls through 1."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.shape != t.shape or freq.ndim != 1 or freq.size < 2:
        raise ValueError("freq and t must be 1-D arrays of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(t))):
        raise ValueError("loop gain holds nan or inf")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if np.any(t == 0):
        raise ValueError("loop gain is zero at some frequency")

    # First fall through |T| = 1
    level = np.log(np.abs(t))
    falls = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if falls.size == 0:
        if level.min() >= 0:
            raise NoCrossover(f"|T| stays above 1 up to {freq[-1]:g} Hz")
        if level.max() < 0:
            raise NoCrossover(f"|T| stays below 1 from {freq[0]:g} Hz")
        raise NoCrossover("|T| rises through 1 but never falls through it")
    index = falls[0]

    # Interpolate on log frequency
    fraction = level[index] / (level[index] - level[index + 1])
    phase = np.degrees(np.unwrap(np.angle(t)))
    crossing = math.exp(np.log(freq[index]) + fraction * np.log(freq[index + 1] / freq[index]))
    phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(180 + phase_at), crossing


def worst(margins):
    """The (name, margin) pair with the lowest margin. A margin may be a number or a
    (phase margin, crossover) pair from margin()."""
    pairs = list(margins)
    if not pairs:
        raise ValueError("no margins to compare")

    def degrees(pair):
        value = pair[1][0] if isinstance(pair[1], (tuple, list)) else pair[1]
        if not math.isfinite(value):
            raise ValueError(f"margin of {pair[0]} is {value}")
        return value

    return min(pairs, key=degrees)
