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


def _checked(results, codes, refused_allowed):
    """Intercepts of exactly the given codes, each a finite number (or None where allowed)."""
    expected = set(codes)
    if not expected:
        raise MeasureError("no codes to compare")
    unknown = set(results) - expected
    missing = expected - set(results)
    if unknown:
        raise MeasureError(f"intercepts for codes {sorted(unknown, key=str)} that were not run")
    if missing:
        raise MeasureError(f"no intercept for codes {sorted(missing)}")
    for code in expected:
        value = results[code]
        if value is None and refused_allowed:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"intercept {value!r} of code {code} is not a number")
    return {code: results[code] for code in expected}


def rank_codes(results, codes):
    """Codes from the highest single-level intercept down, the lower code first on a tie."""
    checked = _checked(results, codes, refused_allowed=False)
    return sorted(checked, key=lambda code: (-checked[code], code))


def candidate_codes(ranking, reference=0, count=3):
    """The count best-ranked codes and the reference, best first, the reference last unless it ranks."""
    if len(set(ranking)) != len(ranking) or reference not in ranking or len(ranking) < count:
        raise MeasureError(f"ranking {ranking} does not hold {count} distinct codes and code {reference}")
    best = list(ranking[:count])
    return best if reference in best else best + [reference]


def choose_code(results, candidates, reference=0):
    """Candidate with the highest two-level intercept, from {code: iip3_dbm or None where refused}.

    The reference is always a candidate, so where every other candidate is
    refused or lower, the reference is chosen.
    """
    if reference not in candidates:
        raise MeasureError(f"code {reference} is not among the candidates {candidates}")
    checked = _checked(results, candidates, refused_allowed=True)
    if checked[reference] is None:
        raise MeasureError(f"code {reference:03b} gave no valid intercept, so the benefit has no reference")
    return best_code(checked)


def climb_codes(results, codes):
    """Codes next to the best single-level intercept that have no result yet, in order.

    An empty list means that the best code has both neighbours measured, or
    sits at an end of the range with its one neighbour measured.
    """
    codes = sorted(codes)
    if any(code not in codes for code in results):
        raise MeasureError(f"intercepts for codes outside {codes}")
    checked = _checked(results, list(results), refused_allowed=False)
    best = best_code(checked)
    return [code for code in (best - 1, best + 1) if code in codes and code not in checked]
