"""Chain model coefficients from block simulations"""

import math

import numpy as np

from .errors import MeasureError


def bandpass(freq, f0, q):
    """Second-order bandpass with gain 1 at f0."""
    freq = np.asarray(freq, dtype=float)
    return 1.0 / (1.0 + 1j * q * (freq / f0 - f0 / freq))


def one_pole(freq, fp):
    """First-order low-pass with gain 1 at DC."""
    return 1.0 / (1.0 + 1j * np.asarray(freq, dtype=float) / fp)


def _checked(freq, values, name):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape or len(freq) < 3:
        raise MeasureError(f"{name}: frequency and data differ in shape or hold under three points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name}: data hold a value that is not a number")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{name}: frequencies do not rise")
    return freq, values


def resonance_fit(freq, gain, band=(4.7e9, 5.7e9)):
    """Centre and Q of the bandpass that best fits |gain| over band, with its peak gain.

    1/|G|^2 = (1 + Q^2 x^2) / G0^2 with x = f/f0 - f0/f is linear in x^2 for a given f0,
    so f0 is searched on a 1 MHz grid and G0 and Q follow from a straight-line fit.
    """
    freq, gain = _checked(freq, gain, "resonance fit")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 5:
        raise MeasureError("resonance fit: under five points in the band")
    f, magnitude = freq[inside], np.abs(gain[inside])
    if np.any(magnitude <= 0):
        raise MeasureError("resonance fit: a gain of zero")
    inverse = 1.0 / magnitude**2

    best = None
    for f0 in np.arange(band[0], band[1], 1e6):
        x2 = (f / f0 - f0 / f) ** 2
        slope, intercept = np.polyfit(x2, inverse, 1)
        if intercept <= 0 or slope <= 0:
            continue
        residual = np.sum((slope * x2 + intercept - inverse) ** 2)
        if best is None or residual < best[0]:
            best = (residual, f0, math.sqrt(slope / intercept), 1.0 / math.sqrt(intercept))
    if best is None:
        raise MeasureError("resonance fit: the gain has no peak in the band")
    _, f0, q, peak = best
    if q < 0.5:
        raise MeasureError(f"resonance fit: Q {q:.3g} is no resonance")
    if f0 <= band[0] + 1e6 or f0 >= band[1] - 2e6:
        raise MeasureError(f"resonance fit: the centre {f0 / 1e9:.3f} GHz sits on the edge of the band")
    return f0, q, peak


def pole_frequency(freq, magnitude, reference=None):
    """Frequency where magnitude first falls 3.01 dB under its low-frequency value."""
    freq, magnitude = _checked(freq, magnitude, "pole")
    magnitude = np.abs(magnitude)
    low = magnitude[0] if reference is None else reference
    if not low > 0:
        raise MeasureError("pole: no gain at the lowest frequency")
    target = low / math.sqrt(2.0)
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("pole: the response never falls 3 dB inside the sweep")
    index = below[0]

    # interpolate in log frequency and dB
    f_a, f_b = math.log10(freq[index - 1]), math.log10(freq[index])
    m_a, m_b = 20 * math.log10(magnitude[index - 1]), 20 * math.log10(magnitude[index])
    goal = 20 * math.log10(target)
    return 10 ** (f_a + (goal - m_a) * (f_b - f_a) / (m_b - m_a))


def cubic_sign(im3, tone_near, tone_far, path_near, path_far, path_im3):
    """Sign of the cubic term from the output phasors of a two-tone run.

    im3 sits at 2 f_near - f_far. The paths are the complex small-signal responses at the three
    frequencies, which turn each phasor. For y = H (c1 x + c3 x^3) with c1 > 0 the product below is
    real and carries the sign of c3.
    """
    values = [im3, tone_near, tone_far, path_near, path_far, path_im3]
    if not all(np.isfinite(complex(value)) and abs(value) > 0 for value in values):
        raise MeasureError("cubic sign: a phasor or path is zero or not a number")
    product = im3 / (tone_near**2 * np.conj(tone_far)) * path_near**2 * np.conj(path_far) / path_im3
    return 1.0 if product.real >= 0 else -1.0

