#!/usr/bin/env python3
"""Divider input sensitivity at 10.38 GHz"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from crossings import CONFIG, CROSSINGS
from sim_data import ROOT, write_record

sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from divider_iq_post import PERIODS, STOP, fundamental_check  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.spectrum import phasor, read_wrdata  # noqa: E402

BENCH = "divider_iq"
FOLDER = os.path.join("build", "divider_sensitivity")
TABLE = os.path.join("benches", "divider_sensitivity.toml")
LO_FREQ = 10.38e9
BENCH_AMPLITUDE = 0.35     # lo_amp of the divider_iq deck
STEPS = 6                  # bisection steps below the bench amplitude, 5.5 mV apart at the source
QUADRATURE = 3.0           # deg

# name, corner of the configuration, --at settings, description
CASES = [("tt", "tt", [], "tt, 1.2 V, 27 C, typical passives"),
         ("ss_cold", "ss_cold", [], "ss, 1.08 V, -40 C, wcs passives"),
         ("ff_hot", "ff_hot", [], "ff, 1.32 V, 85 C, bcs passives")]
CASES += [crossing for crossing in CROSSINGS if crossing[0] != "tt"]


def simulate(case, amplitude):
    """Run divider_iq at one case and source amplitude and return its run folder and command line."""
    name, corner, at, _ = case
    out = os.path.join(FOLDER, name, f"lo_{amplitude:.4f}")
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", out]
    for setting in at + [f"lo_amp={amplitude:.4f}"]:
        command += ["--at", setting]
    print(f"{name}: running at {amplitude * 1e3:.1f} mV", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    base = os.path.join(ROOT, out, "spec", BENCH)
    folders = [os.path.join(base, entry) for entry in os.listdir(base)] if os.path.isdir(base) else []
    if len(folders) != 1 or not os.path.isfile(os.path.join(folders[0], f"{BENCH}.dat")):
        print(result.stdout + result.stderr, file=sys.stderr)
        raise MeasureError(f"{name} at {amplitude:.4f} V: signoff sim left no waveform under {out}")
    return folders[0], " ".join(command)


def window():
    """Whole 5.19 GHz periods ending at the stop time, as the bench's own post-processing uses."""
    return STOP - PERIODS / (LO_FREQ / 2), STOP


def judge(folder):
    """Return (divides, note, I LO amplitude at the mixers) for one run."""
    time, columns = read_wrdata(os.path.join(folder, f"{BENCH}.dat"))
    if len(columns) != 5:
        raise MeasureError(f"{folder}: {len(columns)} columns in {BENCH}.dat, expected 5")
    if time[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"{folder}: the run stopped at {time[-1] * 1e9:.3f} ns")
    lo_i, lo_q = columns[0], columns[1]
    t0, t1 = window()
    try:
        phasor_i = fundamental_check("I", time, lo_i, t0, t1)
        phasor_q = fundamental_check("Q", time, lo_q, t0, t1)
    except MeasureError as error:
        return False, str(error), None
    phase = np.degrees(np.angle(phasor_q / phasor_i))
    error = abs((phase + 90.0 + 180.0) % 360.0 - 180.0)
    if error > QUADRATURE:
        return False, f"I and Q {error:.2f} deg off quadrature", abs(phasor_i)
    return True, f"quadrature within {error:.3f} deg", abs(phasor_i)


def input_levels(folder):
    """Peak amplitude per side at 10.38 GHz at the clock gates, the lo2 pins and the source's own voltage."""
    time, columns = read_wrdata(os.path.join(folder, "divider_clock.dat"))
    if len(columns) != 6:
        raise MeasureError(f"{folder}: {len(columns)} columns in divider_clock.dat, expected 6")
    t0, t1 = window()
    amplitudes = [abs(phasor(time, column, LO_FREQ, t0, t1)) for column in columns]
    return {"clock_p": amplitudes[0], "clock_n": amplitudes[1],
            "lo2": 0.5 * (amplitudes[2] + amplitudes[3]), "source": 0.5 * (amplitudes[4] + amplitudes[5])}


def free_running(folder):
    """Describe what the I output does without an LO."""
    time, columns = read_wrdata(os.path.join(folder, f"{BENCH}.dat"))
    t0, t1 = window()
    inside = (time >= t0) & (time <= t1)
    signal = columns[3][inside]
    swing = signal.max() - signal.min()
    if swing < 0.01:
        return f"stays at its balance point, {swing * 1e3:.2f} mV peak to peak at the divider I output"
    mean = signal.mean()
    rising = np.nonzero((signal[:-1] < mean) & (signal[1:] >= mean))[0]
    if len(rising) < 3:
        return f"{swing * 1e3:.0f} mV peak to peak at the divider I output, no repeating oscillation"
    times = time[inside][rising]
    frequency = (len(times) - 1) / (times[-1] - times[0])
    return f"self-oscillates at {frequency / 1e9:.3f} GHz, {swing:.3f} V peak to peak at the divider I output"


def search(case):
    """Bisect the source amplitude between no LO and the bench level; return the case's record."""
    name = case[0]
    runs = []

    def run(amplitude):
        folder, command = simulate(case, amplitude)
        divides, note, gate = judge(folder)
        levels = dict(input_levels(folder), source=amplitude)
        runs.append((name, amplitude, divides, levels, note, command))
        print(f"{name}: {amplitude * 1e3:.1f} mV {'divides' if divides else 'does not divide'} ({note})",
              flush=True)
        return folder, divides, gate, levels

    # ends of the search
    zero_folder, zero_divides, _, _ = run(0.0)
    if zero_divides:
        raise MeasureError(f"{name}: the divider passes the division check without an LO")
    behaviour = free_running(zero_folder)
    _, top_divides, bench_gate, bench_levels = run(BENCH_AMPLITUDE)
    if not top_divides:
        raise MeasureError(f"{name}: no division at the bench amplitude of {BENCH_AMPLITUDE} V")

    # halve the bracket a fixed number of times
    low, high, least = 0.0, BENCH_AMPLITUDE, bench_levels
    for _ in range(STEPS):
        middle = 0.5 * (low + high)
        _, divides, _, levels = run(middle)
        if divides:
            high, least = middle, levels
        else:
            low = middle
    return {"name": name, "description": case[3], "high": high, "low": low, "least": least,
            "bench": bench_levels, "bench_gate": bench_gate, "behaviour": behaviour, "runs": runs}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="cases searched at a time, one ngspice run each (default 3)")
    jobs = parser.parse_args().jobs
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        records = list(pool.map(search, CASES))

    # summary table
    lines = ["Generated by scripts/divider_sensitivity.py (make divider-sensitivity) from signoff sim runs of divider_iq.",
             f"The LO source sweeps its peak amplitude per side at {LO_FREQ / 1e9:.2f} GHz from 50 ohm, "
             f"bisected {STEPS} times between no LO and the bench's {BENCH_AMPLITUDE} V.",
             "A run divides when the I and Q LO at the mixers each hold a settled 5.19 GHz tone that dominates "
             f"the output and sit within {QUADRATURE:.0f} deg of quadrature, over the bench's window from "
             f"{window()[0] * 1e9:.1f} to {STOP * 1e9:.0f} ns.",
             "Amplitudes are 10.38 GHz peak values per side in the lowest dividing run; the divider fails one step below.",
             "Close to the threshold the divider also starts later, so a failing run may have locked only after the window opened.",
             "Nominal runs without mismatch.",
             "",
             f"{'case':12s}{'source (V)':>11s}{'lo2 (V)':>9s}{'clk_p (V)':>11s}{'clk_n (V)':>11s}"
             f"{'bench clk (V)':>15s}{'margin':>8s}{'bench LO (V)':>14s}  corner"]
    for record in records:
        least, bench = record["least"], record["bench"]
        gate = min(least["clock_p"], least["clock_n"])
        margin = min(bench["clock_p"], bench["clock_n"]) / gate
        lines.append(f"{record['name']:12s}{least['source']:11.4f}{least['lo2']:9.4f}{least['clock_p']:11.4f}"
                     f"{least['clock_n']:11.4f}{min(bench['clock_p'], bench['clock_n']):15.4f}{margin:8.2f}"
                     f"{record['bench_gate']:14.4f}  {record['description']}")
    lines += ["",
              "Bench clk is the clock gate amplitude at the bench's source level, and margin is its ratio to the least one.",
              "Bench LO is the I LO amplitude at the mixer switch gates at the bench's source level.",
              "",
              "Without an LO (source at 0 V):"]
    lines += [f"  {record['name']:12s}{record['behaviour']}" for record in records]
    lines += ["", f"{'case':12s}{'source (V)':>11s}{'clk_p (V)':>11s}  result"]
    for record in records:
        for name, amplitude, divides, levels, note, _ in sorted(record["runs"], key=lambda run: run[1]):
            lines.append(f"{name:12s}{amplitude:11.4f}{levels['clock_p']:11.4f}  "
                         f"{'divides' if divides else 'fails'}, {note}")
    lines += ["", "Commands, in the order of each case's search:"]
    lines += [f"  {run[5]}" for record in records for run in record["runs"]]
    write_record("divider_sensitivity.txt", lines)

    # machine-readable table
    rows = ["# Generated by scripts/divider_sensitivity.py (make divider-sensitivity), do not edit.",
            "# Least 10.38 GHz amplitude at which the divider still divides, peak per side in V, nominal runs:",
            "# at the clock gates, at the lo2 pins and of the 50 ohm source, and the source level one step below.",
            ""]
    for record in records:
        least = record["least"]
        rows += [f"[{record['name']}]",
                 f"clock_amplitude = {min(least['clock_p'], least['clock_n']):.4f}",
                 f"lo2_pin_amplitude = {least['lo2']:.4f}",
                 f"source_amplitude = {least['source']:.4f}",
                 f"failing_source_amplitude = {record['low']:.4f}",
                 ""]
    with open(os.path.join(ROOT, TABLE), "w") as handle:
        handle.write("\n".join(rows))
    print(f"wrote {os.path.join(ROOT, TABLE)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"divider_sensitivity: {error}")
