"""Known-answer tests of the chain model"""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import chain_model
from measure.chain_model import (SOURCE_NOISE, amplitude_to_dbm, compile_model, conversion_gain_db,
                                 cubic_from_iip3, dbm_to_amplitude, iip3_from_cubic, noise_figure_db,
                                 read_record, receiver_iip3, run_model, simulate)
from measure.errors import MeasureError
from measure.spectrum import phasor

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# Noise tests use a wide band for enough bins in a short record. The low Q keeps the LNA
# flat across both sidebands, and the 2 GHz poles keep noise near 10 GHz from folding.
NOISE_BAND = (10e6, 1e9)
NOISE_LENGTH = 4e-6
NOISE_SEGMENT = 0.5e-6


def linear_chain(**changes):
    """A linear, noiseless chain with a gain of 10 * 2 * 4 from 5.21 GHz to 20 MHz."""
    params = {
        "lna_a1": 10.0, "lna_a3": 0.0, "lna_f0": 5.21e9, "lna_q": 8.0, "lna_en": 0.0,
        "mix_gc": 2.0, "mix_c3": 0.0, "mix_fp": 10e9, "mix_en": 0.0,
        "if_a0": 4.0, "if_fp": 10e9, "lo_freq": 5.19e9, "lo_phase_error_deg": 0.0,
    }
    params.update(changes)
    return params


def flat_chain(**changes):
    return linear_chain(lna_f0=5.19e9, lna_q=0.25, mix_fp=2e9, if_fp=2e9, **changes)


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return compile_model(str(tmp_path_factory.mktemp("model")))


@pytest.fixture(scope="module")
def base_gain(vvp, tmp_path_factory):
    return conversion_gain_db(vvp, linear_chain(), str(tmp_path_factory.mktemp("gain")))


# Levels and cubic terms
def test_level_conversions_round_trip():
    assert dbm_to_amplitude(10.0) == pytest.approx(1.0)
    assert amplitude_to_dbm(dbm_to_amplitude(-44.0)) == pytest.approx(-44.0)
    a3 = cubic_from_iip3(10.0, 0.1, -1)
    assert a3 == pytest.approx(-4 * 10 / (3 * 0.01))
    assert iip3_from_cubic(10.0, a3) == pytest.approx(0.1)
    with pytest.raises(MeasureError):
        cubic_from_iip3(10.0, 0.1, 0)
    with pytest.raises(MeasureError):
        iip3_from_cubic(10.0, 0.0)


# Conversion gain
def test_gain_of_linear_chain_is_80(base_gain):
    expected = 20 * math.log10(80)
    print(f"conversion gain {base_gain:.4f} dB against {expected:.4f} dB")
    assert base_gain == pytest.approx(expected, abs=0.05)


def test_if_pole_at_20_mhz_costs_3_db(vvp, tmp_path, base_gain):
    gain = conversion_gain_db(vvp, linear_chain(if_fp=20e6), str(tmp_path))
    print(f"pole at 20 MHz: {base_gain - gain:.4f} dB down")
    assert base_gain - gain == pytest.approx(10 * math.log10(2), abs=0.05)


def test_doubled_if_gain_adds_6_db(vvp, tmp_path, base_gain):
    gain = conversion_gain_db(vvp, linear_chain(if_a0=8.0), str(tmp_path))
    print(f"a0 doubled: {gain - base_gain:.4f} dB up")
    assert gain - base_gain == pytest.approx(20 * math.log10(2), abs=0.05)


def test_q_lags_by_90_degrees_plus_phase_error(vvp, tmp_path):
    # RF above the LO puts Q behind I on the IF by 90 degrees plus the error
    time, if_i, if_q = simulate(vvp, linear_chain(lo_phase_error_deg=3.0), [(5.21e9, 2e-3)], str(tmp_path),
                                "quadrature", record=(99e-9, 301e-9))
    i = phasor(time, if_i, 20e6, 100e-9, 300e-9)
    q = phasor(time, if_q, 20e6, 100e-9, 300e-9)
    angle = math.degrees(np.angle(q / i))
    print(f"Q against I: {angle:.3f} deg, |Q/I| {abs(q / i):.5f}")
    assert angle == pytest.approx(-93.0, abs=0.05)
    assert abs(q / i) == pytest.approx(1.0, abs=1e-3)


# Receiver intercept
def test_lna_intercept_is_read_back(vvp, tmp_path):
    a3 = cubic_from_iip3(10.0, dbm_to_amplitude(-10.0), -1)
    iip3, slope = receiver_iip3(vvp, linear_chain(lna_a3=a3), str(tmp_path))
    print(f"receiver IIP3 {iip3:.3f} dBm, slope {slope:.3f}, LNA set to -10 dBm")
    assert iip3 == pytest.approx(-10.0, abs=0.2)
    assert slope == pytest.approx(3.0, abs=0.05)


def test_swapped_sign_of_a3_keeps_the_intercept(vvp, tmp_path):
    a3 = cubic_from_iip3(10.0, dbm_to_amplitude(-10.0), 1)
    iip3, _ = receiver_iip3(vvp, linear_chain(lna_a3=a3), str(tmp_path))
    print(f"receiver IIP3 {iip3:.3f} dBm with a positive a3")
    assert iip3 == pytest.approx(-10.0, abs=0.2)


def test_linear_chain_has_no_intercept(vvp, tmp_path):
    with pytest.raises(MeasureError, match="floor|slope"):
        receiver_iip3(vvp, linear_chain(), str(tmp_path))


# Noise figure
def test_lna_noise_equal_to_the_source_reads_3_db(vvp, tmp_path):
    nf = noise_figure_db(vvp, flat_chain(lna_en=SOURCE_NOISE), str(tmp_path),
                         band=NOISE_BAND, length=NOISE_LENGTH, segment=NOISE_SEGMENT)
    print(f"NF {nf:.3f} dB against {10 * math.log10(2):.3f} dB")
    assert nf == pytest.approx(10 * math.log10(2), abs=0.3)


def test_mixer_noise_folds_from_both_sidebands(vvp, tmp_path):
    # The mixer's own noise folds from both sidebands, and so does the source's, so
    # F = 1 + (en_mix / a1)^2 / (k 290 K 50 ohm), here 3.
    en_mix = math.sqrt(2) * 10.0 * SOURCE_NOISE
    nf = noise_figure_db(vvp, flat_chain(mix_en=en_mix), str(tmp_path),
                         band=NOISE_BAND, length=NOISE_LENGTH, segment=NOISE_SEGMENT)
    print(f"NF {nf:.3f} dB against {10 * math.log10(3):.3f} dB")
    assert nf == pytest.approx(10 * math.log10(3), abs=0.3)


# Refused input
def test_missing_parameter_is_refused(vvp, tmp_path):
    params = linear_chain()
    del params["mix_c3"]
    with pytest.raises(MeasureError, match="mix_c3"):
        conversion_gain_db(vvp, params, str(tmp_path))


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "10"])
def test_bad_parameter_value_is_refused(vvp, tmp_path, value):
    with pytest.raises(MeasureError, match="lna_a1"):
        conversion_gain_db(vvp, linear_chain(lna_a1=value), str(tmp_path))


def test_extra_parameter_is_refused(vvp, tmp_path):
    with pytest.raises(MeasureError, match="lna_gain"):
        conversion_gain_db(vvp, linear_chain(lna_gain=10.0), str(tmp_path))


def test_missing_plusarg_fails_the_run(vvp, tmp_path):
    with pytest.raises(MeasureError, match="exit code"):
        run_model(vvp, {"dt": "2e-12"}, str(tmp_path), "bare")


def test_garbled_record_is_refused():
    with pytest.raises(MeasureError, match="columns"):
        read_record(os.path.join(CASES, "model_garbled.txt"), 5, 9.9049e-8, 1e-10)


def test_missing_empty_short_and_shifted_records_are_refused(tmp_path):
    rows = "time if_i if_q\n" + "".join(f"{9.9049e-8 + 1e-10 * k:.12e} 0.1 0.2\n" for k in range(6))
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "six.txt").write_text(rows)
    with pytest.raises(MeasureError, match="no waveform file"):
        read_record(str(tmp_path / "absent.txt"), 6, 9.9049e-8, 1e-10)
    with pytest.raises(MeasureError, match="empty"):
        read_record(str(tmp_path / "empty.txt"), 6, 9.9049e-8, 1e-10)
    with pytest.raises(MeasureError, match="6 rows, not 8"):
        read_record(str(tmp_path / "six.txt"), 8, 9.9049e-8, 1e-10)
    with pytest.raises(MeasureError, match="grid"):
        read_record(str(tmp_path / "six.txt"), 6, 9.9149e-8, 1e-10)
    assert len(read_record(str(tmp_path / "six.txt"), 6, 9.9049e-8, 1e-10)[0]) == 6


def test_model_with_syntax_error_is_refused(tmp_path):
    source = tmp_path / "model"
    shutil.copytree(chain_model.MODEL, source)
    with open(source / "lna.sv", "a") as handle:
        handle.write("\nmodule broken (input real x\n")
    with pytest.raises(MeasureError, match="iverilog failed"):
        compile_model(str(tmp_path / "build"), source=str(source))


def test_missing_compiler_or_sources_are_refused(tmp_path):
    with pytest.raises(MeasureError, match="not installed"):
        compile_model(str(tmp_path), iverilog=str(tmp_path / "no_iverilog"))
    with pytest.raises(MeasureError, match="no model files"):
        compile_model(str(tmp_path), source=str(tmp_path / "nowhere"))


def test_testbench_alone_refuses_to_run(vvp, tmp_path):
    result = subprocess.run([chain_model.runtime_of(vvp), "-n", vvp], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "+dt is missing" in result.stdout + result.stderr
