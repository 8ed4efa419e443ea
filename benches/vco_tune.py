#!/usr/bin/env python3
"""VCO band and vtune search"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vco_bench import (MeasureError, band_values, environment, fail, fill, is_recorded, printed,  # noqa: E402
                       recorded_point)
from measure.ngspice import run_batch  # noqa: E402

BENCH = "vco_tune"
TARGET = 10.38e9
BANDS = range(4)
START = 28e-9
PERIODS = 31
STOP = 31.5e-9
EDGE = 0.2
TOLERANCE = 1e6
SECANT_STEPS = 4
SLOPE_STEP = 0.05


def simulate(values, folder, band, vtune, runs, name=None):
    """Frequency, differential amplitude and supply current at one band and vtune, logged in runs."""
    name = name or f"run{len(runs):02d}_band{band:02b}"
    log = run_batch(folder, name, fill("vco_tune.sp", dict(values, **band_values(band, vtune))))
    found = printed(log, name, ("freq", "amplitude", "current"))
    if found["amplitude"] < 0.1:
        raise MeasureError(f"{name}: the VCO did not oscillate (amplitude {found['amplitude']:.3g} V)")
    runs.append((band, vtune, found))
    print(f"vco_tune: band {band:02b}, vtune {vtune:.4f} V: {found['freq'] / 1e9:.5f} GHz, "
          f"{found['amplitude']:.3f} V differential, {abs(found['current']) * 1e3:.3f} mA", flush=True)
    return found


def scan(values, folder, band, vtune):
    """Frequency of the VCO alone into the divider stand-in of the phase-noise bench, for the band choice."""
    name = f"scan_band{band:02b}"
    log = run_batch(folder, name, fill("vco_pn_period.sp", dict(values, **band_values(band, vtune))))
    found = printed(log, name, ("freq", "amplitude"))
    if found["amplitude"] < 0.1:
        raise MeasureError(f"{name}: the VCO did not oscillate (amplitude {found['amplitude']:.3g} V)")
    print(f"vco_tune: band {band:02b}, vtune {vtune:.4f} V: {found['freq'] / 1e9:.5f} GHz into the stand-in",
          flush=True)
    return found["freq"]


def search(values, folder, vdd, recorded):
    """Band whose middle lies nearest 10.38 GHz, then vtune by the secant rule with the divider."""
    runs = []
    middle = vdd / 2

    # The band is chosen on the VCO alone, which runs within about 10 MHz of the VCO into the divider.
    with ThreadPoolExecutor(2) as pool:
        scans = {band: pool.submit(scan, values, folder, band, middle) for band in BANDS}
        at_middle = {band: job.result() for band, job in scans.items()}
    band = min(BANDS, key=lambda code: abs(at_middle[code] - TARGET))

    # secant with the divider, from the recorded vtune when the band is the recorded one
    start = recorded[1] if recorded and recorded[0] == band else middle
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
        points.append((vtune, simulate(values, folder, band, vtune, runs)["freq"]))
    vtune, freq = points[-1]
    if abs(freq - TARGET) >= TOLERANCE:
        raise MeasureError(f"band {band:02b}: {SECANT_STEPS} secant steps left {freq / 1e9:.5f} GHz")
    final = runs[-1][2]

    # tuning slope from the secant point furthest away within 0.15 V, or from one more run
    others = [(v, f) for v, f in points[:-1] if 0.02 <= abs(v - vtune) <= 0.15]
    if others:
        other_vtune, other_freq = max(others, key=lambda point: abs(point[0] - vtune))
    else:
        other_vtune = vtune + SLOPE_STEP
        other_freq = simulate(values, folder, band, other_vtune, runs)["freq"]
    slope = (other_freq - freq) / (other_vtune - vtune)
    return band, vtune, freq, slope, final, at_middle, runs, points


def main():
    values, folder, vdd, corner = environment(BENCH, ["vco", "cml_latch", "bias"], ["inductor", "divider"])
    values.update({"@start@": f"{START:g}", "@stop@": f"{STOP:g}", "@periods@": str(PERIODS)})
    print(f"vco_tune at {corner}: bands 00 to 11 at vtune {vdd / 2:.2f} V, then vtune by the secant rule "
          f"for {TARGET / 1e9:.2f} GHz, step {values['@step@']}s")
    recorded = recorded_point(BENCH, corner) if is_recorded(corner) else None
    try:
        band, vtune, freq, slope, final, at_middle, runs, points = search(values, folder, vdd, recorded)
    except MeasureError as error:
        fail(BENCH, str(error))

    for code, value in at_middle.items():
        print(f"vco_tune: band {code:02b} at vtune {vdd / 2:.2f} V runs at {value / 1e9:.4f} GHz into the stand-in")
    print(f"band = {band}")
    print(f"vtune = {vtune:.4f}")
    print(f"vtune_margin = {min(vtune - EDGE, vdd - EDGE - vtune):.4f}")
    print(f"freq_ghz = {freq / 1e9:.5f}")
    print(f"slope_mhz_per_v = {slope / 1e6:.1f}")
    print(f"amplitude = {final['amplitude']:.4f}")
    print(f"current_ma = {abs(final['current']) * 1e3:.3f}")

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
