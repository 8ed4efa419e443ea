"""Known-answer tests of the VCO benches' measurements and records"""

import math
import os
import sys
import tomllib

import numpy as np
import pytest

from measure.errors import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import vco_range  # noqa: E402
from lo_mode import settled_after  # noqa: E402
from vco_bench import fill  # noqa: E402
from vco_records import room  # noqa: E402
from vco_startup import envelope, frequency  # noqa: E402

STEP = 0.25e-12
F0 = 10.38e9
CORNER_VDD = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}


def growing_tone(rise, stop=30e-9, final=1.0):
    """A 10.38 GHz tone whose amplitude rises as 1 - exp(-t / rise), on a 0.25 ps grid."""
    time = np.arange(0, stop, STEP)
    return time, final * (1 - np.exp(-time / rise)) * np.sin(2 * math.pi * F0 * time)


# Frequency and start-up time of a synthetic tank voltage
def test_frequency_of_a_known_tone():
    time, tank = growing_tone(1e-9)
    found = frequency(time, tank, 20e-9, 30e-9)
    print(f"frequency {found / 1e9:.6f} GHz")
    assert abs(found - F0) < 0.05e6


def test_startup_time_of_a_known_envelope():
    rise = 2e-9
    time, tank = growing_tone(rise)
    starts, peaks = envelope(time, tank, 1 / F0)
    final = np.mean(peaks[starts >= 25e-9])
    startup = starts[np.nonzero(peaks >= 0.9 * final)[0][0]] + 1 / F0
    expected = -rise * math.log(0.1)
    print(f"90 % at {startup * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns")
    assert abs(startup - expected) < 2 / F0


def test_frequency_refuses_a_flat_waveform():
    time = np.arange(0, 10e-9, STEP)
    with pytest.raises(MeasureError):
        frequency(time, np.full_like(time, 1e-3), 5e-9, 10e-9)


# Return time of the IF tone after a change of LO source
def test_return_time_of_a_known_step():
    grid = np.arange(0, 200e-9, 0.5e-9)
    level = np.where(grid < 100e-9, 1.0, 0.5 * (1 + np.exp(-(grid - 100e-9) / 5e-9)))
    settle, final = settled_after(grid, level, 100e-9, 200e-9)
    expected = 5e-9 * math.log(1 / (10 ** (1 / 20) - 1))
    print(f"settled after {settle * 1e9:.2f} ns, expected {expected * 1e9:.2f} ns")
    assert abs(final - 0.5) < 1e-6
    assert abs(settle - expected) < 1e-9


def test_return_time_refuses_a_tone_still_moving():
    grid = np.arange(0, 200e-9, 0.5e-9)
    level = 1 + grid / 50e-9
    with pytest.raises(MeasureError):
        settled_after(grid, level, 100e-9, 200e-9)


# Recorded tuning and deck templates
def test_recorded_tuning_lies_inside_the_vtune_range():
    with open(os.path.join(ROOT, "benches", "vco_tuning.toml"), "rb") as handle:
        table = tomllib.load(handle)
    for corner, vdd in CORNER_VDD.items():
        entry = table[corner]
        print(f"{corner}: band {entry['band']}, vtune {entry['vtune']} V")
        assert entry["vdd"] == vdd
        assert entry["band"] in ("00", "01", "10", "11")
        assert 0.2 <= entry["vtune"] <= vdd - 0.2


def test_fill_refuses_a_placeholder_left_open():
    with pytest.raises(MeasureError):
        fill("vco_tune.sp", {"@header@": "h.spice"})


# Frequency reading of the range bench
def test_range_frequency_over_whole_periods():
    time, tank = growing_tone(0.5e-9, stop=8e-9)
    found, (first, last) = vco_range.frequency(time, tank, *vco_range.WINDOW)
    print(f"frequency {found / 1e9:.6f} GHz from {first * 1e9:.4f} to {last * 1e9:.4f} ns")
    assert abs(found - F0) < 0.05e6
    assert vco_range.WINDOW[0] <= first < last <= vco_range.WINDOW[1]


def test_range_frequency_refuses_a_flat_waveform():
    time = np.arange(0, 8e-9, STEP)
    with pytest.raises(MeasureError):
        vco_range.frequency(time, np.full_like(time, 1e-3), *vco_range.WINDOW)


# Room verdicts of the range record
def band_edges(bottoms, tops):
    figures = {}
    for band, (low, high) in enumerate(zip(bottoms, tops)):
        figures[f"band{band:02b}_low_ghz"] = low
        figures[f"band{band:02b}_high_ghz"] = high
    return figures


def test_room_held_with_overlapping_bands():
    verdicts, overlap = room(band_edges([10.30, 9.95, 9.63, 9.35], [10.82, 10.43, 10.07, 9.75]))
    print(verdicts, f"least overlap {overlap * 1e3:.0f} MHz")
    assert all(verdicts.values())
    assert overlap == pytest.approx(0.12)


def test_room_missed_at_the_top_and_in_a_gap():
    verdicts, overlap = room(band_edges([10.30, 9.95, 9.63, 9.35], [10.68, 10.43, 9.94, 9.75]))
    print(verdicts, f"least overlap {overlap * 1e3:.0f} MHz")
    assert not verdicts["top"]
    assert verdicts["bottom"]
    assert not verdicts["overlap"]
    assert overlap == pytest.approx(-0.01)


# vtune search of the range bench on a curved band
def test_range_tune_converges_on_a_curved_band(monkeypatch):
    def band(vtune):
        return 10.0e9 + 0.7e9 * math.tanh(3 * (vtune - 0.2))

    errors = []

    def simulate(values, folder, code, vtune, name):
        errors.append((band(vtune) - vco_range.TARGET) / 1e6)
        return {"freq": band(vtune)}

    monkeypatch.setattr(vco_range, "simulate", simulate)
    vtune, found = vco_range.tune(None, None, 0, [(0.2, band(0.2)), (0.88, band(0.88))], [])
    print("errors in MHz: " + ", ".join(f"{error:.2f}" for error in errors))
    assert abs(found["freq"] - vco_range.TARGET) < vco_range.TOLERANCE
    assert len(errors) <= vco_range.SEARCH_RUNS


def test_range_tune_refuses_a_band_that_stays_off(monkeypatch):
    monkeypatch.setattr(vco_range, "simulate", lambda values, folder, code, vtune, name: {"freq": 10.0e9})
    with pytest.raises(MeasureError):
        vco_range.tune(None, None, 0, [(0.2, 10.0e9), (0.88, 10.7e9)], [])
