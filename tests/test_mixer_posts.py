"""Mixer bench post-processing on synthetic waveforms"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RF1, RF2, LO = 5.21e9, 5.22e9, 5.19e9


def write_wrdata(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [f"v{index}" for index in range(len(columns))]) + "\n")
        for row in np.column_stack([time] + columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_post(script, folder):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


def mixer_ifamp_waveforms(lo_frequency, lo_growth=0.0):
    """Gate tones of 1 mV, a mixer gain of 2 and an IF gain of 4, LO of 0.2 V per side at the switch gates."""
    time = np.arange(20e-9, 130e-9 + 1e-15, 2e-12)
    tone1 = np.cos(2 * np.pi * RF1 * time)
    tone2 = np.cos(2 * np.pi * RF2 * time)
    if1 = np.cos(2 * np.pi * (RF1 - LO) * time)
    if2 = np.cos(2 * np.pi * (RF2 - LO) * time)
    gate = 0.5 + 1e-3 * (tone1 + tone2)
    rf = 1.2 + 1.3e-3 * (tone1 + tone2)
    mixer = 2e-3 * (if1 + if2)
    output = 4 * mixer
    lo = 0.2 * (1 + lo_growth * (time - time[0]) / (time[-1] - time[0])) * np.cos(2 * np.pi * lo_frequency * time)
    ones = np.ones_like(time)
    return time, [rf, gate, 0.85 + 0.5 * mixer, 0.85 - 0.5 * mixer, 0.7 + 0.5 * output, 0.7 - 0.5 * output,
                  0.9e-3 * ones, 1.9e-3 * ones, 1.08 + lo, 1.08 - lo]


# mixer_ifamp
def test_mixer_ifamp_gains_on_a_divided_lo(tmp_path):
    time, columns = mixer_ifamp_waveforms(LO)
    write_wrdata(tmp_path / "mixer_ifamp.dat", time, columns)
    code, figures, _ = run_post("mixer_ifamp_post.py", tmp_path)
    assert code == 0
    assert figures["mixer_gain_db"] == pytest.approx(20 * np.log10(2), abs=0.01)
    assert figures["ifamp_gain_db"] == pytest.approx(20 * np.log10(4), abs=0.01)
    assert figures["lo_gate_v"] == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("lo_frequency, growth, complaint", [
    (2 * LO, 0.0, "did not divide"),
    (LO, 0.2, "not settled"),
])
def test_mixer_ifamp_refuses_a_divider_that_does_not_divide(tmp_path, lo_frequency, growth, complaint):
    time, columns = mixer_ifamp_waveforms(lo_frequency, growth)
    write_wrdata(tmp_path / "mixer_ifamp.dat", time, columns)
    code, figures, errors = run_post("mixer_ifamp_post.py", tmp_path)
    assert code == 1
    assert not figures
    assert complaint in errors


# mixer_vds
def mixer_vds_waveforms(lo_frequency):
    """LO crossings with Vds 0.35 V and Vdsat 0.2 V, Vds 50 mV higher between crossings."""
    time = np.arange(40e-9, 45e-9 + 1e-15, 1e-12)
    lo = 0.3 * np.sin(2 * np.pi * lo_frequency * time)
    vds = 0.35 + 0.05 * np.abs(np.sin(2 * np.pi * lo_frequency * time))
    return time, [1.0 + lo, 1.0 - lo, vds, 0.2 * np.ones_like(time)]


def test_mixer_vds_margin_at_the_crossing(tmp_path):
    time, columns = mixer_vds_waveforms(LO)
    write_wrdata(tmp_path / "mixer_vds.dat", time, columns)
    code, figures, _ = run_post("mixer_vds_post.py", tmp_path)
    assert code == 0
    assert figures["margin"] == pytest.approx(0.15, abs=2e-3)


def test_mixer_vds_refuses_an_undivided_lo(tmp_path):
    time, columns = mixer_vds_waveforms(2 * LO)
    write_wrdata(tmp_path / "mixer_vds.dat", time, columns)
    code, figures, errors = run_post("mixer_vds_post.py", tmp_path)
    assert code == 1
    assert "not dividing" in errors
