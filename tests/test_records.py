"""Known-answer tests of the standby and enable settling measurements"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from benches import enable_settle_post as settle
from benches import enable_settle_vco
from benches import standby_post as standby
from benches import standby_vco
from measure.errors import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
F_IF = 20e6
EDGE_START = 100e-9
EDGE = EDGE_START + 50e-12
SUPPLY = 1.2


def uneven_time(t_end, step, seed=11):
    """Transient-like time points with uneven steps."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.4, 1.0, int(2 * t_end / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < t_end], t_end)


def enable_ramp(time, start=EDGE_START, rise=100e-12, falling=False):
    """en as the deck drives it, 0 V to the supply in 100 ps."""
    ramp = SUPPLY * np.clip((time - start) / rise, 0, 1)
    return SUPPLY - ramp if falling else ramp


def stepped_tone(time, before, after, step_at):
    """Differential IF tone whose amplitude steps at step_at."""
    amplitude = np.where(time < step_at, before, after)
    return amplitude * np.cos(2 * np.pi * F_IF * time)


def approach(time, start, final, tau, edge=EDGE):
    """Bias node that leaves start at the edge and approaches final with time constant tau."""
    rising = final - (final - start) * np.exp(-np.clip(time - edge, 0, None) / tau)
    return np.where(time < edge, start, rising)


def write_wrdata(path, time, columns):
    names = ["time"] + [f"v{number}" for number in range(len(columns))]
    data = np.column_stack([time] + list(columns))
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")


def run_post(script, folder):
    """Run a post script on a folder and return its exit code, figures and messages."""
    print(f"running {script} on {folder}")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


def settle_record(time, tone_step_at, m1_tau=6e-9, tail=None):
    """Columns of enable_settle.txt with a stepped IF tone and exponential bias nodes."""
    emf = 4e-3 * np.sin(2 * np.pi * 5.21e9 * time)
    enable = enable_ramp(time)
    tone = stepped_tone(time, 0.05, 0.1, EDGE + tone_step_at)
    if tail is not None:
        tone = tone * (1 + tail(time))
    nodes = [approach(time, 0.04, 0.6, 2e-9) for _ in settle.BIAS_NODES]
    nodes[settle.BIAS_NODES.index("m1_gate")] = approach(time, 0.04, 0.6, m1_tau)
    return [emf, enable, 0.6 + tone / 2, 0.6 - tone / 2] + nodes


def bias_settle_answer(tau, step, span=settle.BIAS_SPAN, tolerance=settle.BIAS_TOLERANCE):
    """Time after the edge at which the mean over the span ending there is within tolerance."""
    x = span / tau
    return tau * math.log(step * (math.exp(x) - 1) / x / tolerance)


# Enable edge
def test_rising_edge_at_half_level():
    time = uneven_time(200e-9, 20e-12)
    assert abs(settle.rising_edge(time, enable_ramp(time)) - EDGE) < 1e-12


def test_falling_edge_refused():
    time = uneven_time(200e-9, 20e-12)
    with pytest.raises(MeasureError, match="never rose|starts high"):
        settle.rising_edge(time, enable_ramp(time, falling=True))


def test_double_edge_refused():
    time = uneven_time(200e-9, 20e-12)
    enable = enable_ramp(time) - enable_ramp(time, start=150e-9) + enable_ramp(time, start=160e-9)
    with pytest.raises(MeasureError, match="3 times"):
        settle.rising_edge(time, enable)


# IF settling
def test_if_settles_where_the_tone_steps():
    time = uneven_time(400e-9, 0.2e-9)
    tone = stepped_tone(time, 0.05, 0.1, EDGE + 30e-9)
    result, final, spread, _, _ = settle.if_settling(time, tone, EDGE)
    print(f"settled {result * 1e9:.2f} ns after the edge, final {final * 1e3:.3f} mV")
    assert abs(result - 30e-9) < 1e-12
    assert abs(final - 0.1) < 1e-5
    assert spread < 1e-6


def test_if_settling_counts_from_the_rising_edge():
    time = uneven_time(400e-9, 0.2e-9)
    tone = stepped_tone(time, 0.05, 0.1, EDGE + 60e-9)
    result = settle.if_settling(time, tone, EDGE)[0]
    assert abs(result - 60e-9) < 1e-12


def test_if_within_one_percent_counts_as_settled():
    time = uneven_time(400e-9, 0.2e-9)
    tone = stepped_tone(time, 0.0995, 0.1, EDGE + 30e-9)
    assert settle.if_settling(time, tone, EDGE)[0] == 0


def test_if_still_moving_refused():
    time = uneven_time(400e-9, 0.2e-9)
    tone = 0.1 * (1 + 0.05 * (time - EDGE) / 300e-9) * np.cos(2 * np.pi * F_IF * time)
    with pytest.raises(MeasureError, match="too short"):
        settle.if_settling(time, tone, EDGE)


def test_if_settling_inside_the_last_span_refused():
    time = uneven_time(400e-9, 0.2e-9)
    tone = stepped_tone(time, 0.05, 0.1, 330e-9)
    with pytest.raises(MeasureError, match="too short"):
        settle.if_settling(time, tone, EDGE)


# Bias settling
def test_bias_settles_on_its_time_constant():
    time = uneven_time(400e-9, 20e-12)
    nodes = {name: approach(time, 0.04, 0.6, 2e-9) for name in settle.BIAS_NODES}
    nodes["m1_gate"] = approach(time, 0.04, 0.6, 6e-9)
    settled, final_drift = settle.bias_settling(time, nodes, EDGE)
    answer = bias_settle_answer(6e-9, 0.56)
    print(f"m1_gate settled {settled['m1_gate'] * 1e9:.2f} ns after the edge, expected {answer * 1e9:.2f} ns")
    assert answer <= settled["m1_gate"] <= answer + settle.BIAS_STEP + 1e-15
    assert max(settled.values()) == settled["m1_gate"]
    assert final_drift < 1e-9


def test_bias_still_drifting_refused():
    time = uneven_time(400e-9, 20e-12)
    nodes = {name: approach(time, 0.04, 0.6, 2e-9) for name in settle.BIAS_NODES}
    nodes["ib_div"] = nodes["ib_div"] + 1e-3 * (time / 400e-9)
    with pytest.raises(MeasureError, match="too short"):
        settle.bias_settling(time, nodes, EDGE)


# Whole post script on a synthetic record
def test_enable_settle_post_known_answer(tmp_path):
    time = uneven_time(400e-9, 5e-12)
    write_wrdata(tmp_path / "enable_settle.txt", time, settle_record(time, 30e-9))
    code, figures, log = run_post("enable_settle_post.py", tmp_path)
    assert code == 0, log
    assert abs(figures["en_edge_ns"] - EDGE * 1e9) < 1e-3
    assert figures["if_settle_ns"] == 30.0
    assert abs(figures["if_final_mv"] - 100) < 0.01
    assert abs(figures["cg_db"] - 20 * math.log10(0.1 / 2e-3)) < 0.02
    answer = bias_settle_answer(6e-9, 0.56) * 1e9
    assert answer - 0.01 <= figures["bias_settle_ns"] <= answer + 0.51
    assert figures["pre_edge_drift_mv"] < 1e-6


def test_enable_settle_post_refuses_early_edge(tmp_path):
    time = uneven_time(400e-9, 5e-12)
    columns = settle_record(time, 30e-9)
    columns[5] = columns[5] + np.where(time < EDGE, 20e-3 * time / EDGE, 20e-3)
    write_wrdata(tmp_path / "enable_settle.txt", time, columns)
    code, _, log = run_post("enable_settle_post.py", tmp_path)
    assert code != 0
    assert "before the edge" in log


def test_enable_settle_post_refuses_missing_record(tmp_path):
    code, figures, log = run_post("enable_settle_post.py", tmp_path)
    assert code != 0
    assert "no waveform file" in log
    assert "if_settle_ns" not in figures


def test_enable_settle_post_refuses_garbled_record(tmp_path):
    shutil.copy(os.path.join(CASES, "garbled.txt"), tmp_path / "enable_settle.txt")
    code, _, log = run_post("enable_settle_post.py", tmp_path)
    assert code != 0
    assert "columns" in log


def test_enable_settle_post_refuses_missing_signal(tmp_path):
    time = uneven_time(400e-9, 0.2e-9)
    write_wrdata(tmp_path / "enable_settle.txt", time, settle_record(time, 30e-9)[:-1])
    code, _, log = run_post("enable_settle_post.py", tmp_path)
    assert code != 0
    assert "signals" in log


# Standby
def standby_record(time, supply_ua=0.5, lo_swing=0.0):
    """Columns of standby.txt with a known mean supply current under a large RF ripple."""
    columns = {name: np.full_like(time, 1.2) for name in standby.SIGNALS}
    columns["emf"] = 4e-3 * np.sin(2 * np.pi * 5.21e9 * time)
    columns["supply_current"] = -supply_ua * 1e-6 - 20e-6 * np.sin(2 * np.pi * 5.21e9 * time)
    columns["reference_current"] = np.full_like(time, -100e-6)
    columns["lo_i_p"] = 1.2 + lo_swing / 4 * np.sin(2 * np.pi * 5.19e9 * time)
    columns["lo_i_n"] = 1.2 - lo_swing / 4 * np.sin(2 * np.pi * 5.19e9 * time)
    for name in ("ib_lna", "ib_div", "m1_gate"):
        columns[name] = np.full_like(time, 0.04)
    return [columns[name] for name in standby.SIGNALS]


def test_standby_mean_current_under_ripple():
    time = uneven_time(300e-9, 5e-12)
    figures = standby.standby_figures(time, standby_record(time, supply_ua=0.5))
    print(f"standby {figures['standby_tran_ua']:.6f} uA")
    assert abs(figures["standby_tran_ua"] - 0.5) < 1e-3
    assert abs(figures["standby_tran_previous_ua"] - 0.5) < 1e-3
    assert abs(figures["ibias_tran_ua"] - 100) < 1e-9
    assert abs(figures["ib_div_mv"] - 40) < 1e-9


def test_standby_swing_is_peak_to_peak():
    time = uneven_time(300e-9, 5e-12)
    figures = standby.standby_figures(time, standby_record(time, lo_swing=0.2))
    assert abs(figures["lo_swing_mv"] - 200) < 1
    assert figures["lo_q_swing_mv"] == 0


def test_standby_refuses_missing_signal():
    time = uneven_time(300e-9, 5e-12)
    with pytest.raises(MeasureError, match="signals"):
        standby.standby_figures(time, standby_record(time)[:-1])


def test_standby_refuses_short_record():
    time = uneven_time(250e-9, 5e-12)
    with pytest.raises(MeasureError, match="outside"):
        standby.standby_figures(time, standby_record(time))


def test_standby_post_refuses_missing_record(tmp_path):
    code, figures, log = run_post("standby_post.py", tmp_path)
    assert code != 0
    assert "no waveform file" in log
    assert "standby_tran_ua" not in figures


def test_standby_post_refuses_garbled_record(tmp_path):
    shutil.copy(os.path.join(CASES, "garbled.txt"), tmp_path / "standby.txt")
    code, _, log = run_post("standby_post.py", tmp_path)
    assert code != 0
    assert "columns" in log


# Standby with the on-chip LO selected
def standby_vco_record(time, supply_ua=1.0, tank_swing=0.0):
    """Columns of standby_vco.txt: a kicked tank that dies away, a known supply current, quiet outputs."""
    columns = {name: np.zeros_like(time) for name in standby_vco.SIGNALS}
    columns["emf"] = 4e-3 * np.sin(2 * np.pi * 5.21e9 * time)
    columns["supply_current"] = -supply_ua * 1e-6 - 20e-6 * np.sin(2 * np.pi * 5.21e9 * time)
    columns["reference_current"] = np.full_like(time, -100e-6)
    columns["tank"] = (5e-3 * np.exp(-time / 0.3e-9) + tank_swing / 2) * np.sin(2 * np.pi * 10.38e9 * time)
    for name in ("ib_div", "m1_gate"):
        columns[name] = np.full_like(time, 0.03)
    return [columns[name] for name in standby_vco.SIGNALS]


def test_standby_vco_quiet_tank():
    time = uneven_time(standby_vco.STOP, 1e-12)
    figures = standby_vco.standby_vco_figures(time, standby_vco_record(time))
    print(f"kick {figures['tank_kick_mv']:.3f} mV, tank {figures['tank_swing_mv']:.3g} mV")
    assert figures["tank_kick_mv"] > 5
    assert figures["tank_swing_mv"] < 1e-6
    assert abs(figures["standby_tran_ua"] - 1.0) < 1e-3
    assert abs(figures["ibias_tran_ua"] - 100) < 1e-9
    assert abs(figures["m1_gate_mv"] - 30) < 1e-9


def test_standby_vco_running_tank_shows():
    time = uneven_time(standby_vco.STOP, 1e-12)
    figures = standby_vco.standby_vco_figures(time, standby_vco_record(time, tank_swing=0.8))
    assert abs(figures["tank_swing_mv"] - 800) < 20


def test_standby_vco_refuses_short_record():
    time = uneven_time(20e-9, 1e-12)
    with pytest.raises(MeasureError, match="stopped"):
        standby_vco.standby_vco_figures(time, standby_vco_record(time))


# Enable settling on the on-chip LO
VCO_EN_START = 1e-9
VCO_EDGE = VCO_EN_START + 50e-12
F_LO = 10.381e9


def rising(time, tau, edge=VCO_EDGE):
    """1 - exp(-t / tau) from the edge, 0 before it."""
    return 1 - np.exp(-np.clip(time - edge, 0, None) / tau)


def settle_vco_record(time, if_tau=10e-9, lo_drift=0.0):
    """Columns of enable_settle_vco.txt with a VCO starting from the edge and an IF tone rising behind it."""
    f_rf = F_LO / 2 + F_IF
    f_lo = F_LO + lo_drift * (time - time[-1])
    tank = rising(time, 3e-9) * np.sin(2 * np.pi * np.cumsum(np.gradient(time) * f_lo))
    amplitude = 0.1 * rising(time, if_tau)
    nodes = [0.6 - 0.56 * (1 - rising(time, 2e-9)) for _ in enable_settle_vco.NODES]
    columns = [4e-3 * np.sin(2 * np.pi * f_rf * time), enable_ramp(time, start=VCO_EN_START),
               amplitude * np.cos(2 * np.pi * F_IF * time), amplitude * np.sin(2 * np.pi * F_IF * time), tank,
               np.full_like(time, 0.536), np.full_like(time, -4e-3)] + nodes
    return columns, f_rf


def test_enable_settle_vco_known_answer():
    time = np.arange(0, VCO_EN_START + enable_settle_vco.AFTER, 0.5e-12)
    columns, f_rf = settle_vco_record(time)
    figures, lines = enable_settle_vco.figures_of(time, columns, f_rf, 0.536)
    for name in ("if_settle_db_ns", "if_settle_ns", "vco_start_ns", "lo_final_ghz", "cg_db"):
        print(f"{name} = {figures[name]:.4f}")
    within_db = 10 * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert within_db <= figures["if_settle_db_ns"] <= within_db + 2.5
    assert abs(figures["vco_start_ns"] - 3 * math.log(10)) < 0.2
    assert abs(figures["lo_final_ghz"] * 1e9 - F_LO) < 0.1e6
    assert abs(figures["if_final_mhz"] - 20) < 0.1
    assert abs(figures["if_final_mv"] - 100) < 0.1
    assert abs(figures["cg_db"] - 20 * math.log10(0.1 / 2e-3)) < 0.02
    assert abs(figures["tgate_tbias_mv"] + 4) < 1e-6
    assert figures["pre_edge_drift_mv"] < 1e-9
    assert sum("within 1 mV" in line for line in lines) == len(enable_settle_vco.NODES)

    # a 50 ns mean of 1 - exp(-t / 10 ns) is within 1 % once it starts 29.9 ns after the edge
    window = 1 / F_IF
    answer = 10 * math.log(10 * (1 - math.exp(-window / 10e-9)) / (window * 1e9) * 100)
    print(f"1 % window start {figures['if_settle_ns']:.2f} ns, expected {answer:.2f} ns")
    assert answer <= figures["if_settle_ns"] <= answer + 2.5


def test_enable_settle_vco_if_still_rising_refused():
    time = np.arange(0, VCO_EN_START + enable_settle_vco.AFTER, 0.5e-12)
    columns, f_rf = settle_vco_record(time, if_tau=60e-9)
    with pytest.raises(MeasureError, match="too short"):
        enable_settle_vco.figures_of(time, columns, f_rf, 0.536)


def test_enable_settle_vco_refuses_a_dead_vco():
    time = np.arange(0, VCO_EN_START + enable_settle_vco.AFTER, 0.5e-12)
    columns, f_rf = settle_vco_record(time)
    columns[4] = 1e-3 * np.sin(2 * np.pi * F_LO * time)
    with pytest.raises(MeasureError, match="did not oscillate"):
        enable_settle_vco.figures_of(time, columns, f_rf, 0.536)
