#!/usr/bin/env python3
"""VCO frequency at both ends of vtune in every band"""

import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vco_bench import ROOT, MeasureError, band_values, environment, fail, fill  # noqa: E402
from measure.ngspice import run_batch  # noqa: E402
from measure.spectrum import phasor, read_wrdata  # noqa: E402

BENCH = "vco_range"
BANDS = range(4)
EDGE = 0.2
TARGET = 10.38e9
TOLERANCE = 10e6
SEARCH_RUNS = 4
KICK = 0.04
STOP = 8e-9
WINDOW = (4e-9, 8e-9)
EARLY = (2e-9, 4e-9)

# The window reads within about half the early-to-window move of a 20 ns run's last 4 ns
# (0.24 MHz for a 0.48 MHz move at ff_wcs, band 00, vtune 0.2 V).
SETTLED = 1e6


def crossings(time, signal):
    """Times of the rising zero crossings, interpolated between samples."""
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    return time[rising] - signal[rising] * (time[rising + 1] - time[rising]) / (signal[rising + 1] - signal[rising])


def frequency(time, signal, t0, t1):
    """Mean frequency over the whole periods between t0 and t1, and the span of those periods."""
    edges = crossings(time, signal)
    edges = edges[(edges >= t0) & (edges <= t1)]
    if len(edges) < 5:
        raise MeasureError(f"only {len(edges)} rising crossings between {t0 * 1e9:g} and {t1 * 1e9:g} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0]), (edges[0], edges[-1])


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(values, folder, band, vtune, name):
    """Frequency, clock swing and largest terminal voltages at one band and vtune."""
    deck = fill("vco_range.sp", dict(values, **band_values(band, vtune), **{"@name@": name}))
    start = cpu_seconds()
    run_batch(folder, name, deck)
    cpu = cpu_seconds() - start
    time, (tank_p, tank_n, clock_p, clock_n, tune, out_p, out_n) = read_wrdata(os.path.join(folder, name + ".txt"))
    if time[-1] < STOP * 0.999:
        raise MeasureError(f"{name}: the run stopped at {time[-1] * 1e9:.2f} ns")
    tank = tank_p - tank_n
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    amplitude = np.max(np.abs(tank[inside]))
    if amplitude < 0.1:
        raise MeasureError(f"{name}: the VCO did not oscillate (amplitude {amplitude:.3g} V)")

    # frequency over the window, checked against the one just before it
    freq, span = frequency(time, tank, *WINDOW)
    early, _ = frequency(time, tank, *EARLY)
    if abs(early - freq) > SETTLED:
        raise MeasureError(f"{name}: the frequency moved {abs(early - freq) / 1e6:.2f} MHz from "
                           f"{EARLY[0] * 1e9:g} to {WINDOW[1] * 1e9:g} ns, so it had not settled")

    # clock swing per side over whole periods, the smaller side
    swing = min(abs(phasor(time, clock_p, freq, *span)), abs(phasor(time, clock_n, freq, *span)))

    # varactor gate to well and buffer drain to bulk over the whole run
    gate_well = np.max(np.maximum(tank_p, tank_n) - tune)
    drain = np.max(np.maximum(out_p, out_n))
    found = {"freq": freq, "amplitude": amplitude, "swing": swing, "gate_well": gate_well, "drain": drain,
             "moved": abs(early - freq), "cpu": cpu}
    print(f"vco_range: band {band:02b}, vtune {vtune:.4f} V: {freq / 1e9:.5f} GHz "
          f"({(early - freq) / 1e6:+.3f} MHz from {EARLY[0] * 1e9:g} ns), {amplitude:.3f} V differential, "
          f"clock {swing:.4f} V per side, varactor gate to well {gate_well:.3f} V, buffer drain {drain:.3f} V, "
          f"{cpu:.1f} s CPU", flush=True)
    return found


def tune(values, folder, band, ends, runs):
    """Run the band at the vtune that gives 10.38 GHz, by false position from its two ends (Illinois rule)."""
    (low, low_error), (high, high_error) = [(vtune, freq - TARGET) for vtune, freq in ends]
    side = 0
    for number in range(SEARCH_RUNS):
        vtune = low - low_error * (high - low) / (high_error - low_error)
        found = simulate(values, folder, band, vtune, f"tuned{number}")
        runs.append(found)
        error = found["freq"] - TARGET
        if abs(error) < TOLERANCE:
            return vtune, found

        # Halve the weight of an end kept twice, so that a curved band does not creep from one side.
        if error < 0:
            low, low_error = vtune, error
            high_error = high_error / 2 if side < 0 else high_error
            side = -1
        else:
            high, high_error = vtune, error
            low_error = low_error / 2 if side > 0 else low_error
            side = 1
    raise MeasureError(f"band {band:02b}: {SEARCH_RUNS} runs left {found['freq'] / 1e9:.5f} GHz")


def main():
    values, folder, vdd, corner = environment(BENCH, ["vco", "cml_latch", "bias", "mixer"], ["inductor", "divider"])
    values.update({"@stop@": f"{STOP:g}", "@kick@": f"{vdd - KICK:.4f}",
                   "@load@": os.path.join(ROOT, "benches", "vco_load.sp")})
    print(f"vco_range at {corner}: every band at vtune {EDGE:g} V and {vdd - EDGE:.2f} V from the operating point, "
          f"tank kicked by {KICK * 1e3:.0f} mV, read from {WINDOW[0] * 1e9:g} to {WINDOW[1] * 1e9:g} ns, "
          f"step {values['@step@']}s", flush=True)
    edges, runs = {}, []
    try:
        for band in BANDS:
            low = simulate(values, folder, band, EDGE, f"band{band:02b}_low")
            high = simulate(values, folder, band, vdd - EDGE, f"band{band:02b}_high")
            edges[band] = (low, high)
            runs += [low, high]
            print(f"band{band:02b}_low_ghz = {low['freq'] / 1e9:.4f}")
            print(f"band{band:02b}_high_ghz = {high['freq'] / 1e9:.4f}")

        # 10.38 GHz in the band that holds it nearest the middle of vtune
        inside = {band: EDGE + (TARGET - low["freq"]) * (vdd - 2 * EDGE) / (high["freq"] - low["freq"])
                  for band, (low, high) in edges.items() if low["freq"] <= TARGET <= high["freq"]}
        if not inside:
            raise MeasureError(f"no band reaches {TARGET / 1e9:.2f} GHz with vtune from {EDGE:g} to {vdd - EDGE:.2f} V")
        band = min(inside, key=lambda code: abs(inside[code] - vdd / 2))
        ends = [(EDGE, edges[band][0]["freq"]), (vdd - EDGE, edges[band][1]["freq"])]
        vtune, tuned = tune(values, folder, band, ends, runs)
    except MeasureError as error:
        fail(BENCH, str(error))

    print(f"tuned_band = {band}")
    print(f"tuned_vtune = {vtune:.4f}")
    print(f"tuned_ghz = {tuned['freq'] / 1e9:.5f}")
    print(f"tuned_amplitude = {tuned['amplitude']:.4f}")
    print(f"clock_swing = {tuned['swing']:.4f}")
    print(f"gate_well_max = {max(run['gate_well'] for run in runs):.4f}")
    print(f"drain_max = {max(run['drain'] for run in runs):.4f}")
    print(f"settle_mhz_max = {max(run['moved'] for run in runs) / 1e6:.3f}")
    print(f"runs = {len(runs)}")
    print(f"cpu_s_per_run = {sum(run['cpu'] for run in runs) / len(runs):.1f}")


if __name__ == "__main__":
    main()
