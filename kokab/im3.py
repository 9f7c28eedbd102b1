from fractions import Fraction

import numpy as np

STEP_TOLERANCE = 1e-6  # relative spread of the time step
PERIOD_TOLERANCE = 1e-6  # in periods of the common frequency


def common_frequency(f1, f2):
    """Greatest common divisor of two tone frequencies (1 MHz for 3 and 4 MHz)."""
    ratio = Fraction(f1 / f2).limit_denominator(10000)
    if abs(ratio - f1 / f2) > 1e-9 * (f1 / f2):
        raise ValueError(f"tones {f1:g} and {f2:g} Hz have no small common divisor")
    return f1 / ratio.numerator


def two_tone(t, v, f1, f2):
    """Tone amplitudes (Vpp) and IM3 (dBc of the smaller tone) of a coherent two-tone record.

    Samples are taken at t0 + n dt for n < N, and the record spans N dt, which must be a
    whole number (at least 1) of periods of the tones' common frequency.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 4:
        raise ValueError("t and v must be 1-D arrays of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record holds nan or inf")
    if f1 <= 0 or f2 <= 0 or f1 == f2:
        raise ValueError(f"tones {f1:g} and {f2:g} Hz must be positive and distinct")

    # Uniform step
    count = t.size
    step = (t[-1] - t[0]) / (count - 1)
    if step <= 0 or np.max(np.abs(np.diff(t) - step)) > STEP_TOLERANCE * step:
        raise ValueError("time steps are not uniform (resample the transient first)")

    # Whole periods
    common = common_frequency(f1, f2)
    periods = count * step * common
    if abs(periods - round(periods)) > PERIOD_TOLERANCE:
        raise ValueError(f"record spans {periods:.6f} periods of {common:g} Hz, not a whole number")
    periods = round(periods)
    if periods < 1:
        raise ValueError(f"record spans no whole period of {common:g} Hz")

    # Bins
    tone1 = round(f1 / common) * periods
    tone2 = round(f2 / common) * periods
    lower = abs(2 * tone1 - tone2)  # 2 f1 - f2
    upper = abs(2 * tone2 - tone1)  # 2 f2 - f1
    nyquist = count / 2
    if max(tone1, tone2) >= nyquist:
        raise ValueError(f"tones alias at a sample rate of {1 / step:g} Hz")
    if max(lower, upper) >= nyquist:
        raise ValueError(f"IM3 products alias at a sample rate of {1 / step:g} Hz")
    for name, product in (("2 f1 - f2", lower), ("2 f2 - f1", upper)):
        if product in (0, tone1, tone2):
            raise ValueError(f"IM3 product at {name} falls on a tone or DC")

    # Rectangular window on exact bins
    spectrum = np.fft.rfft(v) / count
    vpp = 4 * np.abs(spectrum)
    reference = min(vpp[tone1], vpp[tone2])
    if reference == 0:
        raise ValueError("a tone is missing from the record")
    result = {
        "tone1_vpp": vpp[tone1],
        "tone2_vpp": vpp[tone2],
        "im3_2f1_f2_dbc": 20 * np.log10(max(vpp[lower], 1e-300) / reference),
        "im3_2f2_f1_dbc": 20 * np.log10(max(vpp[upper], 1e-300) / reference),
    }
    result["im3_dbc"] = max(result["im3_2f1_f2_dbc"], result["im3_2f2_f1_dbc"])
    return result


def resample(t, v, tstart, tstop, npoints):
    """Uniform record of npoints at tstart + n (tstop - tstart) / npoints, linearly interpolated.

    Interpolation error shows up as distortion, so the transient needs a maximum step
    well below the sample step of the record.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("t and v must be 1-D arrays of one length")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not increasing")
    if not tstart < tstop or npoints < 2:
        raise ValueError("window must have tstart < tstop and at least 2 points")
    slack = 1e-9 * (tstop - tstart)
    if tstart < t[0] - slack or tstop > t[-1] + slack:
        raise ValueError(f"window {tstart:g} to {tstop:g} s is outside the data ({t[0]:g} to {t[-1]:g} s)")
    uniform = tstart + np.arange(npoints) * ((tstop - tstart) / npoints)
    return uniform, np.interp(uniform, t, v)
