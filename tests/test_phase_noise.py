"""Known-answer tests of the ISF phase-noise code"""

import math
import os
import shutil

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.ngspice import run_batch
from measure.phase_noise import (NoiseSource, gamma, impulse_source, impulse_times, isf,
                                 oscillation, phase_noise, read_named)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
BOLTZMANN = 1.380649e-23

# ideal tank of tests/cases/ideal_tank.sp
INDUCTANCE = 0.5e-9
CAPACITANCE = 470e-15
RESISTANCE = 500.0
STEP = 0.25e-12
START = 2e-9
SPACING = 3e-9

# The quiet copy runs at 96.328 ps at this step, 9e-5 longer than 2 pi sqrt(LC).
# The measured period is used, so the 32 impulses walk once around the cycle.
PERIOD = 96.328e-12
CHARGE = 0.01 * CAPACITANCE * 0.5
COPIES = {"plus": 1.0, "minus": -1.0, "double": 2.0}


@pytest.fixture(scope="module")
def tank(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    folder = str(tmp_path_factory.mktemp("ideal_tank"))
    times = impulse_times(STEP, START, PERIOD, SPACING)
    with open(os.path.join(folder, "ideal_tank_impulses.inc"), "w") as handle:
        for name, scale in COPIES.items():
            handle.write(impulse_source(f"b{name}", name, times, STEP, scale * CHARGE))
    with open(os.path.join(CASES, "ideal_tank.sp")) as handle:
        deck = handle.read()

    print(f"running the ideal tank with {len(times)} impulses in {folder}")
    run_batch(folder, "ideal_tank", deck)
    time, signals = read_named(os.path.join(folder, "ideal_tank.txt"))
    print(f"read {len(time)} samples to {time[-1] * 1e9:.1f} ns")
    return time, signals, times


@pytest.fixture(scope="module")
def sensitivities(tank):
    time, signals, times = tank
    return {name: isf(time, signals["v(quiet)"], signals[f"v({name})"], times, scale * CHARGE, STEP)
            for name, scale in COPIES.items()}


# Impulse placement
def test_impulses_sit_on_the_grid_and_walk_through_the_period():
    times = impulse_times(STEP, START, PERIOD, SPACING)
    index = times / STEP
    assert len(times) == 32
    assert np.allclose(index, np.round(index), rtol=0, atol=1e-6)
    walk = np.mod(times - START + STEP, PERIOD) - STEP
    assert np.allclose(walk, np.arange(32) * PERIOD / 32, rtol=0, atol=STEP / 2 + 1e-18)


def test_impulse_source_has_the_charge_on_the_grid():
    times = impulse_times(STEP, START, PERIOD, SPACING)
    text = impulse_source("bkick", "t", times, STEP, 2.35e-15)
    table = text.split("pwl(time,", 1)[1].replace("+", " ").replace(")", " ").replace("\n", " ")
    values = np.array([float(value) for value in table.replace(",", " ").split()]).reshape(-1, 2)
    corners, current = values[:, 0], values[:, 1]
    assert np.allclose(corners / STEP, np.round(corners / STEP), rtol=0, atol=1e-6)
    assert current[-1] == 0 and current[-2] == 0
    area = np.trapezoid(current, corners)
    print(f"table area {area:.4e} C for 32 impulses of 2.35e-15 C")
    assert area == pytest.approx(32 * 2.35e-15, rel=1e-9)


def test_refuses_a_step_longer_than_0p25_ps():
    with pytest.raises(MeasureError, match="0.25 ps"):
        impulse_times(0.5e-12, START, PERIOD, SPACING)


# Ideal tank in ngspice
def test_ideal_tank_isf_is_a_cosine(tank, sensitivities):
    time, signals, _ = tank
    _, amplitude = oscillation(time, signals["v(quiet)"], 0, START)
    phases, sensitivity = sensitivities["plus"]
    normalised = gamma(sensitivity, CAPACITANCE * amplitude)
    error = np.max(np.abs(normalised - np.cos(phases)))
    print(f"V0 {amplitude:.5f} V, Gamma rms {np.sqrt(np.mean(normalised**2)):.4f}, "
          f"largest departure from cos {error:.4f}")
    assert error < 0.05


def test_ideal_tank_phase_noise_within_1_db(tank, sensitivities):
    time, signals, _ = tank
    _, amplitude = oscillation(time, signals["v(quiet)"], 0, START)
    temperature = 300.0
    noise_phases = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    source = NoiseSource("r1", noise_phases, 4 * BOLTZMANN * temperature / RESISTANCE, sensitivities["plus"])
    offsets = np.array([1e5, 1e6, 1e7])
    computed, shares = phase_noise(offsets, [source])
    expected = 10 * np.log10(BOLTZMANN * temperature
                             / (RESISTANCE * CAPACITANCE**2 * amplitude**2 * (2 * np.pi * offsets)**2))
    for offset, value, target in zip(offsets, computed, expected):
        print(f"L({offset:.0e} Hz) {value:.2f} dBc/Hz, expected {target:.2f} dBc/Hz")
    assert np.all(np.abs(computed - expected) < 1.0)
    assert shares["r1"] == pytest.approx(1.0)


def at_phases(samples, phases):
    """Sensitivity of one copy interpolated to other phases, since each copy is hit at its own phase."""
    own, sensitivity = samples
    order = np.argsort(own)
    return np.interp(phases, own[order], sensitivity[order], period=2 * np.pi)


def test_opposite_charge_flips_the_step(sensitivities):
    phases, plus = sensitivities["plus"]
    minus = at_phases(sensitivities["minus"], phases)
    strong = np.abs(np.cos(phases)) > 0.5
    ratio = (-CHARGE * minus[strong]) / (CHARGE * plus[strong])
    print(f"minus/plus step ratio {ratio.min():.4f} to {ratio.max():.4f}")
    assert np.all(np.abs(ratio + 1) < 0.03)


def test_double_charge_doubles_the_step(sensitivities):
    phases, plus = sensitivities["plus"]
    double = at_phases(sensitivities["double"], phases)
    strong = np.abs(np.cos(phases)) > 0.5
    ratio = (2 * CHARGE * double[strong]) / (CHARGE * plus[strong])
    print(f"double/plus step ratio {ratio.min():.4f} to {ratio.max():.4f}")
    assert np.all(np.abs(ratio - 2) < 0.06)


# Bad waveforms
@pytest.mark.parametrize("name", ["ideal_tank_truncated.txt", "ideal_tank_corrupt.txt"])
def test_garbled_waveform_file_fails(name):
    with pytest.raises(MeasureError):
        read_named(os.path.join(CASES, name))


def test_short_waveform_fails(tank):
    time, signals, times = tank
    keep = time < 60e-9
    with pytest.raises(MeasureError, match="too short"):
        isf(time[keep], signals["v(quiet)"][keep], signals["v(plus)"][keep], times, CHARGE, STEP)


@pytest.mark.parametrize("fault, message", [("nan", "NaN"), ("time", "does not increase"),
                                            ("length", "differ in length"), ("step", "step near the impulse"),
                                            ("flat", "zero crossings")])
def test_bad_waveform_fails(tank, fault, message):
    time, signals, times = tank
    time = time.copy()
    quiet = signals["v(quiet)"].copy()
    plus = signals["v(plus)"].copy()
    near = np.searchsorted(time, times[5])
    if fault == "nan":
        plus[near + 40] = np.nan
    elif fault == "time":
        time[near + 40] = time[near + 38]
    elif fault == "length":
        plus = plus[:-1]
    elif fault == "step":
        time[near + 20] += 0.3 * STEP
    else:
        plus[(time > times[5] + 1e-9) & (time < times[6])] = 0.1
    print(f"fault {fault}")
    with pytest.raises(MeasureError, match=message):
        isf(time, quiet, plus, times, CHARGE, STEP)


# Phase-noise sum
def test_flicker_follows_the_mean_of_the_isf():
    phases = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    sensitivity = 1e12 * (0.2 + np.cos(phases))
    noise_phases = np.linspace(0, 2 * np.pi, 48, endpoint=False)
    source = NoiseSource("tail", noise_phases, 0.0, (phases, sensitivity), flicker=1e-18)
    offsets = np.array([1e4, 1e5])
    computed, _ = phase_noise(offsets, [source])
    expected = 10 * np.log10((0.2e12)**2 * 1e-18 / offsets / (2 * (2 * np.pi * offsets)**2))
    assert computed == pytest.approx(expected, abs=0.01)


def test_cyclostationary_white_noise_is_weighted_by_phase():
    phases = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    tank_node = (phases, 1e12 * np.cos(phases))
    stationary, _ = phase_noise([1e6], [NoiseSource("pair", phases, 1e-22, tank_node)])

    # put the same mean density at the peaks, then at the crossings
    at_peaks, _ = phase_noise([1e6], [NoiseSource("pair", phases, 2e-22 * np.sin(phases)**2, tank_node)])
    at_crossings, _ = phase_noise([1e6], [NoiseSource("pair", phases, 2e-22 * np.cos(phases)**2, tank_node)])
    print(f"stationary {stationary[0]:.2f}, at peaks {at_peaks[0]:.2f}, at crossings {at_crossings[0]:.2f} dBc/Hz")
    assert at_peaks[0] - stationary[0] == pytest.approx(10 * math.log10(0.5), abs=1e-6)
    assert at_crossings[0] - stationary[0] == pytest.approx(10 * math.log10(1.5), abs=1e-6)


def test_noise_between_two_nodes_uses_the_difference():
    phases = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    tank_node = (phases, 1e12 * np.cos(phases))
    other_node = (phases, -1e12 * np.cos(phases))
    noise_phases = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    single = NoiseSource("single", noise_phases, 1e-22, tank_node)
    across = NoiseSource("across", noise_phases, 1e-22, tank_node, leaves=other_node)
    same = NoiseSource("same", noise_phases, 1e-22, tank_node, leaves=tank_node)
    total, shares = phase_noise([1e6], [single, across, same])
    assert shares["across"][0] == pytest.approx(0.8)
    assert shares["single"][0] == pytest.approx(0.2)
    assert shares["same"][0] == pytest.approx(0.0, abs=1e-12)
    alone, _ = phase_noise([1e6], [single])
    assert total[0] - alone[0] == pytest.approx(10 * math.log10(5), abs=1e-6)


def test_phase_noise_refuses_bad_input():
    phases = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    node = (phases, np.cos(phases))
    with pytest.raises(MeasureError):
        phase_noise([0.0], [NoiseSource("r", phases, 1e-22, node)])
    with pytest.raises(MeasureError):
        phase_noise([1e6], [NoiseSource("r", phases, -1e-22, node)])
    with pytest.raises(MeasureError):
        phase_noise([1e6], [NoiseSource("r", phases, 1e-22, (phases, np.cos(phases[:-1])))])
    with pytest.raises(MeasureError):
        phase_noise([1e6], [NoiseSource("r", phases, 1e-22, (phases, np.full(32, np.nan)))])
