"""Known-answer tests of the measurement code"""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from measure.errors import MeasureError, SlopeError
from measure.intercept import best_code, iip3_one_level, iip3_two_levels
from measure.noise import nf_db
from measure.sideband import sideband_db
from measure.spectrum import dbm, phasor, read_wrdata

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def uneven_time(t_end, step, seed=7):
    """Transient-like time points with uneven steps."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(2 * t_end / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < t_end], t_end)


# Phasor of a known tone
def test_phasor_recovers_amplitude_and_phase():
    time = uneven_time(40e-9, 2e-12)
    signal = 0.3 * np.cos(2 * np.pi * 5.15e9 * time + 0.7) + 0.01 * np.cos(2 * np.pi * 5.25e9 * time)
    amplitude = phasor(time, signal, 5.15e9, 10e-9, 30e-9)
    assert abs(abs(amplitude) - 0.3) < 1e-4
    assert abs(np.angle(amplitude) - 0.7) < 1e-3


def test_phasor_refuses_incoherent_window():
    time = uneven_time(40e-9, 2e-12)
    with pytest.raises(MeasureError, match="coherent"):
        phasor(time, np.cos(2 * np.pi * 5.15e9 * time), 5.15e9, 10e-9, 30.1e-9)


def test_phasor_takes_one_period_a_hair_short():
    time = uneven_time(400e-9, 50e-12)
    start = 150.05e-9 + 16 * 5e-9
    amplitude = phasor(time, 0.1 * np.cos(2 * np.pi * 20e6 * time), 20e6, start, start + 50e-9)
    assert abs(abs(amplitude) - 0.1) < 1e-4
    with pytest.raises(MeasureError, match="coherent"):
        phasor(time, np.cos(2 * np.pi * 20e6 * time), 20e6, start, start + 25e-9)


def test_phasor_refuses_window_outside_waveform():
    time = uneven_time(20e-9, 2e-12)
    with pytest.raises(MeasureError, match="outside"):
        phasor(time, np.zeros_like(time), 1e9, 10e-9, 30e-9)


# Two-tone intercept
def two_tone_levels(a1, a3, amplitude):
    """Fundamental and IM3 levels of y = a1 x + a3 x^3 from a transient-like record."""
    f1, f2 = 5.15e9, 5.25e9
    time = uneven_time(30e-9, 1.5e-12)
    x = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    y = a1 * x + a3 * x**3
    fund = phasor(time, y, f1, 10e-9, 30e-9)
    im3 = phasor(time, y, 2 * f1 - f2, 10e-9, 30e-9)
    return dbm(amplitude), dbm(fund), dbm(im3)


def test_synthetic_two_tone_intercept_within_0p1_db():
    a1, a3 = 4.0, -2.0
    expected = dbm(math.sqrt(4.0 / 3.0 * abs(a1 / a3)))
    points = [two_tone_levels(a1, a3, amplitude) for amplitude in (0.02, 0.04)]
    iip3, slope = iip3_two_levels(points)
    print(f"synthetic intercept {iip3:.3f} dBm against {expected:.3f} dBm, slope {slope:.3f}")
    assert abs(iip3 - expected) < 0.1
    assert abs(slope - 3.0) < 0.05


def test_intercept_catches_factor_of_two_in_a3():
    a1 = 4.0
    points = [two_tone_levels(a1, -4.0, amplitude) for amplitude in (0.02, 0.04)]
    iip3, _ = iip3_two_levels(points)
    wrong = dbm(math.sqrt(4.0 / 3.0 * a1 / 2.0))
    assert abs(iip3 - wrong) > 2.5


def test_slope_other_than_three_is_refused():
    # fifth order alone gives a slope of 5
    f1, f2 = 5.15e9, 5.25e9
    time = uneven_time(30e-9, 1.5e-12)
    points = []
    for amplitude in (0.05, 0.1):
        x = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
        y = 4.0 * x + 30.0 * x**5
        points.append((dbm(amplitude), dbm(phasor(time, y, f1, 10e-9, 30e-9)),
                       dbm(phasor(time, y, 2 * f1 - f2, 10e-9, 30e-9))))
    with pytest.raises(SlopeError):
        iip3_two_levels(points)


def test_slope_limits_are_three_plus_minus_half():
    assert iip3_two_levels([(-30, -10, -70), (-24, -4, -51.5)])[1] == pytest.approx(3.083, abs=1e-3)
    with pytest.raises(SlopeError):
        iip3_two_levels([(-30, -10, -70), (-24, -4, -48.5)])
    with pytest.raises(SlopeError):
        iip3_two_levels([(-30, -10, -70), (-24, -4, -56.0)])


def test_lower_extrapolation_kept_in_both_orders():
    low = (-30.0, -10.0, -70.0)    # intercept 0 dBm
    high = (-24.0, -4.0, -51.0)    # intercept -0.5 dBm, slope 3.17
    assert iip3_two_levels([low, high])[0] == pytest.approx(-0.5)
    assert iip3_two_levels([high, low])[0] == pytest.approx(-0.5)
    assert iip3_one_level(*low) == pytest.approx(0.0)


def test_best_code_in_both_orders():
    assert best_code({1: -9.0, 2: -5.0, 3: None}) == 2
    assert best_code({1: -5.0, 2: -9.0, 3: None}) == 1
    with pytest.raises(MeasureError):
        best_code({0: None, 1: None})


# Sideband
def quadrature(f_if, phase_q, gain_q=1.0):
    time = uneven_time(300e-9, 50e-12)
    i = np.cos(2 * np.pi * f_if * time)
    q = gain_q * np.cos(2 * np.pi * f_if * time + phase_q)
    return time, i, q


def test_sideband_of_ideal_quadrature():
    # Q lagging I by 90 degrees puts the tone at +f in I+jQ
    time, i, q = quadrature(20e6, -math.pi / 2)
    assert sideband_db(time, i, q, 20e6, 100e-9, 200e-9) > 60


def test_sideband_sign_flips_when_i_and_q_swap():
    time, i, q = quadrature(20e6, -math.pi / 2 + math.radians(3), gain_q=1.05)
    forward = sideband_db(time, i, q, 20e6, 100e-9, 200e-9)
    swapped = sideband_db(time, q, i, 20e6, 100e-9, 200e-9)
    print(f"sideband {forward:.2f} dB, swapped {swapped:.2f} dB")
    assert forward > 20
    assert swapped == pytest.approx(-forward, abs=1e-6)


def test_sideband_of_known_phase_error():
    # 10 degrees of error: image ratio tan(5 deg)
    time, i, q = quadrature(20e6, -math.pi / 2 + math.radians(10))
    expected = -20 * math.log10(math.tan(math.radians(5)))
    assert sideband_db(time, i, q, 20e6, 100e-9, 200e-9) == pytest.approx(expected, abs=0.05)


# Noise figure
def test_nf_formula_of_a_warm_pad():
    boltzmann = 1.380649e-23
    inoise = math.sqrt(4 * boltzmann * 358.15 * 50 * (2 - 1))
    assert nf_db(inoise) == pytest.approx(3.4928, abs=1e-3)


def test_pad_at_85c_in_ngspice_reads_3p49_db(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    shutil.copy(os.path.join(CASES, "pad_3db.sp"), tmp_path)
    result = subprocess.run([ngspice, "-b", "pad_3db.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    values = [line.split("=")[1] for line in result.stdout.splitlines()
              if line.strip().startswith("inoise_spectrum")]
    assert len(values) == 1, result.stdout + result.stderr
    nf = nf_db(float(values[0]))
    print(f"pad noise figure {nf:.3f} dB")
    assert nf == pytest.approx(3.49, abs=0.01)


def test_nf_refuses_bad_input():
    for value in (0.0, -1e-9, float("nan")):
        with pytest.raises(MeasureError):
            nf_db(value)


# Missing and garbled waveforms
def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        read_wrdata(str(tmp_path / "absent.txt"))


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(os.path.join(CASES, "garbled.txt"))


def test_unreadable_number_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("time v(a)\n0 1\n1e-12 1\n2e-12 abc\n3e-12 1\n4e-12 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(path))


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "ok.txt"
    path.write_text(" time v(a) v(b)\n0 1 2\n1e-12 1 2\n2e-12 1 2\n3e-12 1 2\n")
    time, (a, b) = read_wrdata(str(path))
    assert len(time) == 4 and a[0] == 1 and b[-1] == 2


def test_spectrum_places_a_tone_in_its_bin():
    from measure.spectrum import spectrum
    time = uneven_time(200e-9, 20e-12)
    freq, amplitude = spectrum(time, 0.1 + 0.05 * np.cos(2 * np.pi * 20e6 * time), 100e-9, 200e-9)
    assert freq[2] == pytest.approx(20e6)
    assert amplitude[2] == pytest.approx(0.05, rel=1e-3)
    assert amplitude[0] == pytest.approx(0.1, rel=1e-3)


def test_drift_sees_a_slow_ramp_but_not_ripple():
    from measure.settle import drift
    time = uneven_time(200e-9, 20e-12)
    ramp = 0.6 + 1e5 * time + 0.05 * np.cos(2 * np.pi * 5.19e9 * time)
    steady = 0.6 + 0.05 * np.cos(2 * np.pi * 5.19e9 * time)
    result = drift(time, {"ramp": ramp, "steady": steady}, 100e-9, 200e-9, 10e-9)
    assert result["ramp"][2] == pytest.approx(9e-3, abs=3e-4)
    assert result["steady"][2] < 1e-4


# ngspice batch runs
def test_batch_run_returns_log(tmp_path):
    from measure.ngspice import run_batch
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log = run_batch(str(tmp_path), "divider", deck)
    assert "v(b) = 5.0" in log
    assert (tmp_path / "divider.log").is_file()


@pytest.mark.parametrize("fault", ["xq a b nosuchcell\n.control\nop\n", ".control\nop\nprint v(nowhere)\n"])
def test_batch_run_refuses_failed_deck(tmp_path, fault):
    from measure.ngspice import run_batch
    deck = "* broken\nv1 a 0 1\nr1 a b 1k\n" + fault + ".endc\n.end\n"
    with pytest.raises(MeasureError, match="ngspice failed"):
        run_batch(str(tmp_path), "broken", deck)
