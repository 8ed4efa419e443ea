#!/usr/bin/env python3
"""VCO band and vtune search"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vco_bench import (MeasureError, band_values, environment, fail, fill, is_recorded, printed,  # noqa: E402
                       recorded_point)
from measure.ngspice import run_batch  # noqa: E402

BENCH = "vco_tune"
TARGET = 10.38e9
BANDS = range(4)
START = 6e-9
PERIODS = 31
STOP = 9.5e-9
EDGE = 0.2
TOLERANCE = 1e6
SECANT_STEPS = 4
SLOPE_STEP = 0.05
NEAR = 0.1


def simulate(values, folder, band, vtune, runs, name=None):
    """Frequency, differential amplitude and supply current at one band and vtune, logged in runs."""
    name = name or f"run{len(runs):02d}_band{band:02b}"
    log = run_batch(folder, name, fill("vco_tune.sp", dict(values, **band_values(band, vtune))))
    found = printed(log, name, ("freq", "amplitude", "current", "filter_offset"))
    if found["amplitude"] < 0.1:
        raise MeasureError(f"{name}: the VCO did not oscillate (amplitude {found['amplitude']:.3g} V)")
    runs.append((band, vtune, found))
    print(f"vco_tune: band {band:02b}, vtune {vtune:.4f} V: {found['freq'] / 1e9:.5f} GHz, "
          f"{found['amplitude']:.3f} V differential, {abs(found['current']) * 1e3:.3f} mA", flush=True)
    return found


def stand_in(values, folder, band, vtune):
    """Frequency and amplitude of the VCO into the divider clock stand-in of the phase-noise bench."""
    name = f"stand_in_band{band:02b}"
    log = run_batch(folder, name, fill("vco_pn_period.sp", dict(values, **band_values(band, vtune))))
    found = printed(log, name, ("freq", "amplitude"))
    if found["amplitude"] < 0.1:
        raise MeasureError(f"{name}: the VCO did not oscillate (amplitude {found['amplitude']:.3g} V)")
    return found


def secant(values, folder, vdd, band, start, runs):
    """vtune for the target in one band by the secant rule, and the points it ran."""
    first = simulate(values, folder, band, start, runs)["freq"]
    points = [(start, first)]
    if abs(first - TARGET) >= TOLERANCE:
        step = SLOPE_STEP if first < TARGET else -SLOPE_STEP
        points.append((start + step, simulate(values, folder, band, start + step, runs)["freq"]))
    for _ in range(SECANT_STEPS):
        if len(points) < 2:
            break
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if abs(f2 - TARGET) < TOLERANCE:
            break
        if f2 == f1:
            raise MeasureError(f"band {band:02b}: vtune does not move the frequency")
        vtune = v2 + (TARGET - f2) * (v2 - v1) / (f2 - f1)
        vtune = min(max(vtune, 0.0), vdd)
        if abs(vtune - v2) < 1e-4:
            break
        points.append((vtune, simulate(values, folder, band, vtune, runs)["freq"]))
    return points


def search(values, folder, vdd, recorded):
    """From the recorded band and vtune, or band 01 at mid-range, to the band whose vtune lies furthest inside its range.

    A band that misses the target or lands within NEAR of an end of vtune hands over to its neighbour, and
    the converged point with the most room is kept.
    """
    runs = []
    band, start = recorded if recorded else (1, vdd / 2)
    tried = {}
    while band not in tried:
        points = secant(values, folder, vdd, band, start, runs)
        vtune, freq = points[-1]
        tried[band] = (points, runs[-1][2])
        converged = abs(freq - TARGET) < TOLERANCE
        if (not converged and freq < TARGET) or (converged and vtune > vdd - EDGE - NEAR):
            band = band - 1 if band > 0 else band
        elif (not converged and freq > TARGET) or (converged and vtune < EDGE + NEAR):
            band = band + 1 if band < max(BANDS) else band
        start = vdd / 2

    # keep the converged band with the most room
    def room(code):
        vtune, freq = tried[code][0][-1]
        return min(vtune - EDGE, vdd - EDGE - vtune) if abs(freq - TARGET) < TOLERANCE else -math.inf
    band = max(tried, key=room)
    points, final = tried[band]
    vtune, freq = points[-1]
    if room(band) == -math.inf:
        raise MeasureError(f"no band reaches {TARGET / 1e9:.2f} GHz: " + ", ".join(
            f"band {code:02b} left {tried[code][0][-1][1] / 1e9:.5f} GHz at vtune {tried[code][0][-1][0]:.3f} V"
            for code in sorted(tried)))

    # tuning slope from the secant point furthest away within 0.15 V, or from one more run
    others = [(v, f) for v, f in points[:-1] if 0.02 <= abs(v - vtune) <= 0.15]
    if others:
        other_vtune, other_freq = max(others, key=lambda point: abs(point[0] - vtune))
    else:
        other_vtune = vtune + SLOPE_STEP
        other_freq = simulate(values, folder, band, other_vtune, runs)["freq"]
    slope = (other_freq - freq) / (other_vtune - vtune)
    return band, vtune, freq, slope, final, runs, points


def main():
    values, folder, vdd, corner = environment(BENCH, ["vco", "cml_latch", "bias", "mixer"], ["inductor", "divider"])
    values.update({"@start@": f"{START:g}", "@stop@": f"{STOP:g}", "@periods@": str(PERIODS)})
    recorded = recorded_point(BENCH, corner) if is_recorded(corner) else None
    print(f"vco_tune at {corner}: vtune by the secant rule for {TARGET / 1e9:.2f} GHz from "
          f"{'the recorded band and vtune' if recorded else f'band 01 at {vdd / 2:.2f} V'}, the next band "
          f"where vtune leaves {EDGE:g} V to vdd - {EDGE:g} V, VCO into the divider with both mixers, "
          f"operating point with everything on, step {values['@step@']}s")
    try:
        band, vtune, freq, slope, final, runs, points = search(values, folder, vdd, recorded)
        alone = stand_in(values, folder, band, vtune)
    except MeasureError as error:
        fail(BENCH, str(error))

    print(f"band = {band}")
    print(f"vtune = {vtune:.4f}")
    print(f"vtune_margin = {min(vtune - EDGE, vdd - EDGE - vtune):.4f}")
    print(f"freq_ghz = {freq / 1e9:.5f}")
    print(f"slope_mhz_per_v = {slope / 1e6:.1f}")
    print(f"amplitude = {final['amplitude']:.4f}")
    print(f"current_ma = {abs(final['current']) * 1e3:.3f}")
    print(f"tgate_tbias_mv = {final['filter_offset'] * 1e3:.2f}")

    # the divider clock stand-in of the phase-noise bench against the divider with both mixers
    print(f"vco_tune: into the stand-in the VCO runs at {alone['freq'] / 1e9:.5f} GHz, "
          f"{alone['amplitude']:.3f} V differential")
    print(f"stand_in_offset_mhz = {(alone['freq'] - freq) / 1e6:.2f}")
    print(f"stand_in_amplitude_db = {20 * math.log10(alone['amplitude'] / final['amplitude']):.2f}")

    # the recorded point, which the other VCO benches run at
    if is_recorded(corner):
        recorded_band, recorded_vtune = recorded_point(BENCH, corner)
        print(f"recorded tuning at {corner}: band {recorded_band:02b}, vtune {recorded_vtune:.4f} V")
        if recorded_band == band and abs(points[0][0] - recorded_vtune) < 1e-9:
            at_record = points[0][1]
        else:
            try:
                at_record = simulate(values, folder, recorded_band, recorded_vtune, runs)["freq"]
            except MeasureError as error:
                fail(BENCH, str(error))
        print(f"recorded_error_mhz = {abs(at_record - TARGET) / 1e6:.3f}")
    else:
        print(f"vco_tune: {corner} at {vdd:g} V is a crossing without a recorded tuning point")


if __name__ == "__main__":
    main()
