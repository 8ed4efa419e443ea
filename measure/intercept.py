"""Third-order intercept from two-tone levels"""

import math

from .errors import MeasureError, SlopeError

SLOPE_TARGET = 3.0
SLOPE_TOLERANCE = 0.5


def iip3_one_level(pin_dbm, fund_dbm, im3_dbm):
    """Input intercept from one level: fundamental and IM3 at the same reference."""
    for value in (pin_dbm, fund_dbm, im3_dbm):
        if not math.isfinite(value):
            raise MeasureError(f"level {value} is not a number")
    return pin_dbm + (fund_dbm - im3_dbm) / 2.0


def iip3_two_levels(points):
    """Intercept from two levels of (pin_dbm, fund_dbm, im3_dbm).

    Returns (iip3_dbm, slope). The lower of the two extrapolations is kept,
    because near a cancellation null a fifth-order term can fake a high
    intercept at one level.
    """
    if len(points) != 2:
        raise MeasureError(f"two levels are needed, not {len(points)}")
    (pin_a, fund_a, im3_a), (pin_b, fund_b, im3_b) = points
    step = pin_b - pin_a
    if abs(step) < 1.0:
        raise MeasureError(f"levels {pin_a} and {pin_b} dBm are too close for a slope")
    slope = (im3_b - im3_a) / step
    if not math.isfinite(slope) or abs(slope - SLOPE_TARGET) > SLOPE_TOLERANCE:
        raise SlopeError(f"IM3 slope {slope:.2f} is not 3 +/- {SLOPE_TOLERANCE}")
    iip3 = min(iip3_one_level(pin_a, fund_a, im3_a), iip3_one_level(pin_b, fund_b, im3_b))
    return iip3, slope


def best_code(results):
    """Code with the highest intercept from {code: iip3_dbm or None}."""
    valid = {code: value for code, value in results.items() if value is not None}
    if not valid:
        raise MeasureError("no code gave a valid intercept")
    return max(sorted(valid), key=lambda code: valid[code])
