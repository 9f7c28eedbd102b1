import numpy as np

EDGE_TOLERANCE = 1e-6  # relative, for sweep end points printed with rounding


def density_at(freq, density, f):
    index = np.clip(np.searchsorted(freq, f), 1, freq.size - 1)
    f_a, f_b = freq[index - 1], freq[index]
    d_a, d_b = density[index - 1], density[index]
    if d_a > 0 and d_b > 0:
        slope = np.log(d_b / d_a) / np.log(f_b / f_a)
        return d_a * (f / f_a) ** slope
    return d_a + (d_b - d_a) * (f - f_a) / (f_b - f_a)


def integrate(freq, density, f_lo, f_hi):
    """RMS value over f_lo..f_hi of a noise density in V/sqrt(Hz)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.ndim != 1 or freq.size < 2:
        raise ValueError("freq and density must be 1-D arrays of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("noise data hold nan or inf")
    if np.any(density < 0):
        raise ValueError("noise density is negative")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if not 0 < f_lo < f_hi:
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz is empty or reversed")
    if f_lo < freq[0] * (1 - EDGE_TOLERANCE) or f_hi > freq[-1] * (1 + EDGE_TOLERANCE):
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz is outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    f_lo, f_hi = max(f_lo, freq[0]), min(f_hi, freq[-1])

    # Band edges, then the points inside
    inside = (freq > f_lo) & (freq < f_hi)
    band = np.concatenate([[f_lo], freq[inside], [f_hi]])
    level = np.concatenate([[density_at(freq, density, f_lo)], density[inside],
                            [density_at(freq, density, f_hi)]])
    return float(np.sqrt(np.trapezoid(level**2, band)))
