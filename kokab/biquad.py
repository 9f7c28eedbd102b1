import numpy as np

BAND = (0.4, 2.5)  # fit band around the peak, times its frequency


def f0_q(freq, h):
    """Natural frequency (Hz) and Q of a complex low-pass biquad response."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.shape != h.shape or freq.ndim != 1:
        raise ValueError("freq and h must be 1-D arrays of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise ValueError("response holds nan or inf")

    # Band around the peak
    peak = freq[np.argmax(np.abs(h))]
    low, high = BAND[0] * peak, BAND[1] * peak
    if freq.min() > low or freq.max() < high:
        raise ValueError(f"data from {freq.min():.4g} to {freq.max():.4g} Hz do not cover "
                         f"{low:.4g} to {high:.4g} Hz around the peak")
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 5:
        raise ValueError("fewer than 5 points in the fit band")

    # Fit 1/H = c0 + c1 s + c2 s^2, with s in units of the peak frequency
    # Rows are weighted by |H| so that the fit tracks relative error near the peak.
    omega = freq[band] / peak
    weight = np.abs(h[band])
    inverse = 1 / h[band]
    ones, zeros = np.ones_like(omega), np.zeros_like(omega)
    rows = np.vstack([
        np.column_stack([ones, zeros, -omega**2]) * weight[:, None],
        np.column_stack([zeros, omega, zeros]) * weight[:, None],
    ])
    rhs = np.concatenate([inverse.real * weight, inverse.imag * weight])
    c0, c1, c2 = np.linalg.lstsq(rows, rhs, rcond=None)[0]

    # An inverting response flips every coefficient, so normalize to c0 = 1
    if c0 == 0:
        raise ValueError("fit has no DC term")
    c1, c2 = c1 / c0, c2 / c0
    if c2 <= 0 or c1 <= 0:
        raise ValueError(f"fit is not a resonance (c1/c0 = {c1:.3g}, c2/c0 = {c2:.3g})")
    return peak * np.sqrt(1 / c2), np.sqrt(c2) / c1
