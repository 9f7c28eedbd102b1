import numpy as np
from scipy.interpolate import make_interp_spline

EDGE_TOLERANCE = 1e-6  # relative, for sweep end points printed with rounding


def log_interpolant(freq, density):
    """Density as a function of f, interpolated on log-log axes, or on log f when the data hold a zero."""
    if np.all(density > 0):
        spline = make_interp_spline(np.log(freq), np.log(density), k=1)
        return lambda f: np.exp(spline(np.log(f)))
    spline = make_interp_spline(np.log(freq), density, k=1)
    return lambda f: spline(np.log(f))


def density_at(freq, density, f):
    return log_interpolant(freq, density)(f)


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
