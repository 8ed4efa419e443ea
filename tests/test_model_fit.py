"""Chain model coefficient tests"""

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.model_fit import bandpass, cubic_sign, one_pole, pole_frequency, resonance_fit

SWEEP = np.linspace(2e9, 8e9, 601)
DECADES = np.logspace(6, 10, 161)


def test_resonance_known_answer():
    gain = 6.0 * bandpass(SWEEP, 5.1e9, 4.0) * np.exp(-1j * 0.3)
    f0, q, peak = resonance_fit(SWEEP, gain)
    assert abs(f0 - 5.1e9) <= 1e6
    assert q == pytest.approx(4.0, rel=0.01)
    assert peak == pytest.approx(6.0, rel=0.01)


def test_resonance_tells_q_apart():
    _, narrow, _ = resonance_fit(SWEEP, bandpass(SWEEP, 5.2e9, 8.0))
    _, wide, _ = resonance_fit(SWEEP, bandpass(SWEEP, 5.2e9, 4.0))
    assert narrow == pytest.approx(2 * wide, rel=0.02)


def test_resonance_refuses_a_flat_or_garbled_gain():
    with pytest.raises(MeasureError):
        resonance_fit(SWEEP, np.ones_like(SWEEP))
    broken = bandpass(SWEEP, 5.2e9, 4.0)
    broken[300] = np.nan
    with pytest.raises(MeasureError):
        resonance_fit(SWEEP, broken)
    with pytest.raises(MeasureError):
        resonance_fit(SWEEP[::-1], bandpass(SWEEP, 5.2e9, 4.0)[::-1])
    with pytest.raises(MeasureError):
        resonance_fit(SWEEP[:100], bandpass(SWEEP, 5.2e9, 4.0))


def test_pole_known_answer():
    assert pole_frequency(DECADES, np.abs(4.0 * one_pole(DECADES, 70e6))) == pytest.approx(70e6, rel=0.01)
    twice = pole_frequency(DECADES, np.abs(one_pole(DECADES, 140e6)))
    assert twice == pytest.approx(140e6, rel=0.01)


def test_pole_refuses_a_flat_response():
    with pytest.raises(MeasureError):
        pole_frequency(DECADES, np.ones_like(DECADES))
    with pytest.raises(MeasureError):
        pole_frequency(DECADES, np.zeros_like(DECADES))


def two_tone(c3, paths, phases=(0.4, -1.1), amplitude=0.01, c1=3.0):
    """Output phasors of y = H (c1 x + c3 x^3): IM3 at 2 f1 - f2, tone 1, tone 2."""
    near, far, im3 = paths
    tone_near = c1 * amplitude * near * np.exp(1j * phases[0])
    tone_far = c1 * amplitude * far * np.exp(1j * phases[1])
    product = 0.75 * c3 * amplitude**3 * im3 * np.exp(1j * (2 * phases[0] - phases[1]))
    return product, tone_near, tone_far


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_cubic_sign_through_a_turning_path(sign):
    paths = tuple(bandpass(np.array([5.15e9, 5.25e9, 5.05e9]), 5.0e9, 4.0) * np.exp(-2.0j))
    im3, tone_near, tone_far = two_tone(sign * 5.0, paths)
    assert cubic_sign(im3, tone_near, tone_far, paths[0], paths[1], paths[2]) == sign


def test_cubic_sign_refuses_a_missing_product():
    paths = (1.0 + 0j, 1.0 + 0j, 1.0 + 0j)
    _, tone_near, tone_far = two_tone(1.0, paths)
    with pytest.raises(MeasureError):
        cubic_sign(0j, tone_near, tone_far, *paths)
    with pytest.raises(MeasureError):
        cubic_sign(complex("nan"), tone_near, tone_far, *paths)
