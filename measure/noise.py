"""Noise figure from a .noise run"""

import math

from .errors import MeasureError

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0


def noise_factor(inoise, rs=50.0):
    """F = 1 + inoise^2 / (4 k 290 K Rs), inoise in V/sqrt(Hz) at the source EMF."""
    if not math.isfinite(inoise) or inoise <= 0:
        raise MeasureError(f"input noise {inoise} V/sqrt(Hz) is not a positive number")
    if not math.isfinite(rs) or rs <= 0:
        raise MeasureError(f"source resistance {rs} is not positive")
    return 1.0 + inoise**2 / (4 * BOLTZMANN * T_REFERENCE * rs)


def nf_db(inoise, rs=50.0):
    """Noise figure in dB, referred to a source at 290 K whatever the corner."""
    return 10 * math.log10(noise_factor(inoise, rs))
