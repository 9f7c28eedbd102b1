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


def _checked(freq, t):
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
    return freq, t


def _between(freq, values, index, fraction):
    """Value at a fraction of the step after index, and its frequency on a log scale."""
    spot = np.log(freq[index:index + 2])
    return (values[index] + fraction * (values[index + 1] - values[index]),
            float(np.exp(spot[0] + fraction * (spot[1] - spot[0]))))


def phase(t):
    """Unwrapped phase of T in degrees, its first point in (-270, 90].

    A loop whose T starts near -180 degrees is thereby read on the lagging branch whichever
    side of the axis its first point falls.
    """
    degrees = np.degrees(np.unwrap(np.angle(t)))
    return degrees - 360 * np.ceil((degrees[0] - 90) / 360)


def crossings(freq, t):
    """(phase margin, frequency, 'falling' or 'rising') at every crossing of |T| = 1.

    The margin is 180 degrees plus the unwrapped phase. Above 180 it is read the other way
    round the circle, because T then leads towards -1 through the upper half-plane.
    """
    freq, t = _checked(freq, t)
    level = np.log(np.abs(t))
    degrees = phase(t)
    found = []
    for index in np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:])):
        fraction = level[index] / (level[index] - level[index + 1])
        at, frequency = _between(freq, degrees, index, fraction)
        value = float(180 + at)
        if value > 180:
            value = 360 - value
        found.append((value, frequency, "rising" if level[index + 1] > level[index] else "falling"))
    return found


def margin(freq, t):
    """(Phase margin in degrees, crossover frequency), the lowest over every crossing of |T| = 1.

    A loop needs at least one fall through |T| = 1, or it has no crossover.
    """
    freq, t = _checked(freq, t)
    found = crossings(freq, t)
    if not any(direction == "falling" for _, _, direction in found):
        level = np.abs(t)
        if level.min() >= 1:
            raise NoCrossover(f"|T| stays above 1 up to {freq[-1]:g} Hz")
        if level.max() < 1:
            raise NoCrossover(f"|T| stays below 1 from {freq[0]:g} Hz")
        raise NoCrossover("|T| rises through 1 but never falls through it")
    value, frequency, _ = min(found, key=lambda crossing: crossing[0])
    return value, frequency


def gain_margins(freq, t):
    """(gain margin in dB, frequency) at every crossing of the negative real axis.

    The margin is -20 log |T| there, so it is negative where |T| is still above 1. The phase is
    not unwrapped, because a loop whose phase climbs through +180 degrees crosses the same
    axis as one that falls through -180.
    """
    freq, t = _checked(freq, t)
    level = 20 * np.log10(np.abs(t))
    found = []
    for index in np.flatnonzero(np.sign(t.imag[:-1]) != np.sign(t.imag[1:])):
        fraction = t.imag[index] / (t.imag[index] - t.imag[index + 1])
        real, _ = _between(freq, t.real, index, fraction)
        if real < 0:
            at, frequency = _between(freq, level, index, fraction)
            found.append((float(-at), frequency))
    return found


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
