"""Sideband ratio of a quadrature pair"""

import numpy as np

from .errors import MeasureError
from .spectrum import phasor


def sideband_db(time, i_signal, q_signal, f_if, t0, t1):
    """The tone at f_if in I+jQ over its image at -f_if, in dB.

    f_if is signed: with I = Re(Ai exp(jwt)) and Q = Re(Aq exp(jwt)), the
    tone at +w in I+jQ is (Ai + jAq)/2 and the one at -w is conj(Ai - jAq)/2.
    """
    amplitude_i = phasor(time, i_signal, abs(f_if), t0, t1)
    amplitude_q = phasor(time, q_signal, abs(f_if), t0, t1)
    upper = abs(amplitude_i + 1j * amplitude_q)
    lower = abs(amplitude_i - 1j * amplitude_q)
    wanted, image = (upper, lower) if f_if > 0 else (lower, upper)
    if wanted <= 0:
        raise MeasureError(f"no tone at {f_if:.4g} Hz in I+jQ")
    if image <= 0:
        image = wanted * 1e-12
    return float(20 * np.log10(wanted / image))
