#!/usr/bin/env python3
"""Enable settling on the on-chip LO"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vco_bench import ROOT, NUMBER, MeasureError, band_values, environment, fail, fill, recorded_point  # noqa: E402
from vco_startup import envelope, frequency  # noqa: E402
from enable_settle_post import BIAS_NODES, bias_settling, rising_edge, settled_from, window_starts  # noqa: E402
from measure.ngspice import run_batch  # noqa: E402
from measure.settle import drift  # noqa: E402
from measure.spectrum import dbv, phasor, read_wrdata  # noqa: E402

BENCH = "enable_settle_vco"
EN_AT = 1e-9
EN_EDGE = 100e-12
AFTER = 150e-9

# lo measured from LO_FROM and the rf tone moved at MEASURE, both after en crosses half the supply
LO_FROM = 24e-9
MEASURE = 28e-9
PERIODS = 31
F_RF_START = 5.21e9
F_IF = 20e6
NODES = BIAS_NODES + ["vco_tbias"]
SIGNALS = ["emf", "enable", "out_i", "out_q", "tank", "vtune", "filter"] + NODES

# IF envelope: 2 ns means against 1 dB, and means over one IF period against 1 %
# A DC offset at the IF outputs puts a ripple at the IF on |I + jQ|, and the image puts one at twice
# the IF, so the 1 % windows hold a whole IF period, which clears both.
SMOOTH = 2e-9
SMOOTH_STEP = 0.5e-9
WITHIN_DB = 1.0
IF_WINDOW = 1 / F_IF
IF_STEP = 2.5e-9
WITHIN = 0.01
FINAL_SPAN = 50e-9
SPREAD_SPAN = 25e-9
FINAL_SPREAD = 0.0025
FINAL_DB_SPREAD = 0.25
TAIL = 10e-9
PRE_EDGE_DRIFT = 1e-3


def window_means(time, signal, starts, length):
    """Mean of the signal over each window, from its exact piecewise-linear integral."""
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
    starts = np.asarray(starts)
    if starts[0] < time[0] - 1e-15 or starts[-1] + length > time[-1] * (1 + 1e-9):
        raise MeasureError("a window lies outside the run")
    return (np.interp(starts + length, time, integral) - np.interp(starts, time, integral)) / length


def if_envelope_settling(time, out_i, out_q, edge):
    """Times from the edge to an IF envelope within 1 dB and within 1 %, with the final level and spread."""
    magnitude = np.hypot(out_i, out_q)
    end = time[-1]

    # 2 ns means against 1 dB of the mean over the final span
    final = window_means(time, magnitude, [end - FINAL_SPAN], FINAL_SPAN)[0]
    if final <= 0:
        raise MeasureError("no IF tone at the end of the run")
    starts = window_starts(edge, end, SMOOTH, SMOOTH_STEP)
    levels = 20 * np.log10(np.maximum(window_means(time, magnitude, starts, SMOOTH), 1e-12))
    tail = levels[starts >= end - FINAL_SPAN - 1e-15]
    if np.ptp(tail) > FINAL_DB_SPREAD:
        raise MeasureError(f"the IF envelope moves {np.ptp(tail):.3f} dB over the last {FINAL_SPAN * 1e9:g} ns, "
                           "so the run is too short")
    within_db = settled_from(starts + SMOOTH, levels, dbv(final), WITHIN_DB) - edge

    # means over one IF period against 1 %, the windows that end in the last span within a quarter of that
    window_times = window_starts(edge, end, IF_WINDOW, IF_STEP)
    means = window_means(time, magnitude, window_times, IF_WINDOW)
    last = means[window_times + IF_WINDOW >= end - SPREAD_SPAN - 1e-15]
    if len(last) < 2:
        raise MeasureError(f"fewer than two {IF_WINDOW * 1e9:g} ns windows end in the last {SPREAD_SPAN * 1e9:g} ns")
    spread = float(np.max(np.abs(last - final)) / final)
    if spread > FINAL_SPREAD:
        raise MeasureError(f"the last windows differ by {spread * 100:.3f} % from the final envelope, "
                           f"more than {FINAL_SPREAD * 100:.2f} %, so the run is too short")
    within = settled_from(window_times, means, final, WITHIN * final) - edge
    return within_db, within, final, spread, window_times - edge, means / final - 1


def if_tone(time, emf, out_i, f_rf, f_if):
    """IF I amplitude and conversion gain over whole IF periods at the end of the run."""
    periods = max(1, int(np.floor(FINAL_SPAN * abs(f_if))))
    t1 = time[-1]
    t0 = t1 - periods / abs(f_if)
    amplitude = abs(phasor(time, out_i, abs(f_if), t0, t1))
    rf_cycles = round((t1 - t0) * f_rf)
    incident = abs(phasor(time, emf, f_rf, t1 - rf_cycles / f_rf, t1)) / 2
    return amplitude, dbv(amplitude) - dbv(incident)


def figures_of(time, signals, f_rf, vtune_source):
    """Every figure of one run, with the lines that describe its windows and nodes."""
    if len(signals) != len(SIGNALS):
        raise MeasureError(f"{len(signals)} signals, not {len(SIGNALS)}")
    named = dict(zip(SIGNALS, signals))
    nodes = {name: named[name] for name in NODES}
    edge = rising_edge(time, named["enable"])
    lines = []

    # the dc state with en low holds still until the edge
    # M1's gate carries the rf tone, so each node is compared over two whole rf periods at both ends.
    t0, t1 = 0.1e-9, edge - 0.05e-9
    before = drift(time, nodes, t0, t1, 2 / F_RF_START)
    pre_edge = max(value[2] for value in before.values())
    if pre_edge > PRE_EDGE_DRIFT:
        raise MeasureError(f"a bias node moves {pre_edge * 1e3:.3f} mV before the edge, so the run did not start "
                           "from a steady dc state")
    tank_before = float(np.max(np.abs(named["tank"][(time >= t0) & (time <= t1)])))

    # lo at the end of the run and the vco's start from the edge
    end = time[-1]
    f_lo = frequency(time, named["tank"], end - TAIL, end)
    starts, peaks = envelope(time, named["tank"], 1 / f_lo)
    amplitude = float(np.mean(peaks[starts >= end - TAIL]))
    if amplitude < 0.1:
        raise MeasureError(f"the VCO did not oscillate (amplitude {amplitude:.3g} V)")
    reached = np.nonzero((peaks >= 0.9 * amplitude) & (starts > edge))[0]
    vco_start = starts[reached[0]] + 1 / f_lo - edge
    f_if = f_rf - f_lo / 2

    # if envelope and tone
    within_db, within, envelope_final, spread, window_times, window_errors = \
        if_envelope_settling(time, named["out_i"], named["out_q"], edge)
    for start, error in zip(window_times, window_errors):
        lines.append(f"window at {start * 1e9:6.1f} ns: {error * 100:+8.3f} %")
    tone, gain = if_tone(time, named["emf"], named["out_i"], f_rf, f_if)

    # bias nodes, and the vco's filter and vtune at the end
    settled, final_drift = bias_settling(time, nodes, edge, FINAL_SPAN)
    for name, value in settled.items():
        lines.append(f"{name} within 1 mV {value * 1e9:.2f} ns after the edge")
    after = time >= edge
    vtune_error = named["vtune"] - vtune_source
    figures = {
        "en_edge_ns": edge * 1e9,
        "pre_edge_drift_mv": pre_edge * 1e3,
        "tank_before_mv": tank_before * 1e3,
        "vco_start_ns": vco_start * 1e9,
        "tank_amplitude": amplitude,
        "lo_final_ghz": f_lo / 1e9,
        "rf_ghz": f_rf / 1e9,
        "if_final_mhz": f_if / 1e6,
        "if_settle_db_ns": within_db * 1e9,
        "if_settle_ns": within * 1e9,
        "if_envelope_mv": envelope_final * 1e3,
        "if_final_spread_pct": spread * 100,
        "if_final_mv": tone * 1e3,
        "cg_db": gain,
        "bias_settle_ns": max(settled.values()) * 1e9,
        "bias_final_drift_mv": final_drift * 1e3,
        "vtune_dip_mv": float(np.max(np.abs(vtune_error[after]))) * 1e3,
        "vtune_final_mv": window_means(time, vtune_error, [end - TAIL], TAIL)[0] * 1e3,
        "tgate_tbias_mv": window_means(time, named["filter"], [end - TAIL], TAIL)[0] * 1e3,
    }
    return figures, lines


def main():
    values, folder, vdd, corner = environment(BENCH, ["vco", "lna_core", "mixer", "ifamp", "bias", "cml_latch"],
                                              ["inductor"])
    band, vtune = recorded_point(BENCH, corner)
    values.update(band_values(band, vtune))
    stop = EN_AT + AFTER
    values.update({"@lna@": os.path.join(ROOT, "circuits", "lna.sp"),
                   "@divider@": os.path.join(ROOT, "circuits", "divider.sp"),
                   "@giebel_rx@": os.path.join(ROOT, "circuits", "giebel_rx.sp"),
                   "@en_at@": f"{EN_AT:g}", "@en_done@": f"{EN_AT + EN_EDGE:g}",
                   "@lo_from@": f"{EN_AT + EN_EDGE / 2 + LO_FROM:g}",
                   "@measure@": f"{EN_AT + EN_EDGE / 2 + MEASURE:g}",
                   "@periods@": str(PERIODS), "@stop@": f"{stop:g}"})
    print(f"{BENCH} at {corner}: dc state with en low and lo_sel high, band {band:02b}, vtune {vtune:.3f} V "
          f"through 10 kohm with 10 pF, en rising at {EN_AT * 1e9:g} ns in {EN_EDGE * 1e12:g} ps, lo measured "
          f"{LO_FROM * 1e9:g} ns after it and the rf tone moved 20 MHz above half of it at {MEASURE * 1e9:g} ns, "
          f"run to {stop * 1e9:g} ns at {values['@step@']}s", flush=True)

    try:
        log = run_batch(folder, BENCH, fill("enable_settle_vco.sp", values))
        found = {key: re.search(rf"^{key} = ({NUMBER})", log, re.MULTILINE) for key in ("lo_freq_run", "rf_freq_run")}
        if not all(found.values()):
            raise MeasureError(f"{BENCH}.log prints no lo or rf frequency")
        f_lo_measured, f_rf = (float(match.group(1)) for match in found.values())
        if abs(f_lo_measured - 10.38e9) > 0.2e9:
            raise MeasureError(f"the lo measured in the run is {f_lo_measured / 1e9:.4f} GHz, so the VCO did not run")
        time, signals = read_wrdata(os.path.join(folder, f"{BENCH}.txt"))
        if time[-1] < stop * 0.999:
            raise MeasureError(f"the run stopped at {time[-1] * 1e9:.2f} ns")
        figures, lines = figures_of(time, signals, f_rf, vtune)
    except MeasureError as error:
        fail(BENCH, str(error))

    for line in lines:
        print(f"{BENCH}: {line}")
    print(f"lo_measured_ghz = {f_lo_measured / 1e9:.5f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
