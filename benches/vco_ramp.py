#!/usr/bin/env python3
"""VCO start-up from slow supply ramps and from a late en"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vco_bench import MeasureError, band_values, environment, fail, fill, printed, recorded_point  # noqa: E402
from measure.ngspice import run_batch  # noqa: E402

BENCH = "vco_ramp"
AFTER = 300e-9
FINAL = 5e-9
EN_EDGE = 100e-12

# Ten-microsecond runs at the 0.25 ps step of the other VCO decks would take about eleven hours of one
# core, so these run at a fixed 5 ps step. The record compares the 1 us ramp at 5, 1 and 0.25 ps.
RAMP_STEP = os.environ.get("VCO_RAMP_STEP", "5p")

# name, supply ramp, en start, en end
CASES = [
    ("together_1us", 1e-6, 0.0, 1e-6),
    ("together_10us", 10e-6, 0.0, 10e-6),
    ("en_after_1us_ramp", 1e-6, 11e-6, 11e-6 + EN_EDGE),
]


def run_case(values, folder, case):
    """Time from the end of the ramp or en edge to 90 % of the final amplitude, and tgate - tbias then."""
    name, ramp, en_start, en_done = case
    event = max(ramp, en_done)
    stop = event + AFTER
    deck = fill("vco_ramp.sp", dict(values, **{"@ramp@": f"{ramp:g}", "@en_start@": f"{en_start:g}",
                                               "@en_done@": f"{en_done:g}", "@stop@": f"{stop:g}",
                                               "@final_from@": f"{stop - FINAL:g}"}))
    print(f"{BENCH}: {name}: supply ramp {ramp * 1e6:g} us, en from {en_start * 1e6:g} to {en_done * 1e6:g} us, "
          f"run to {stop * 1e6:g} us", flush=True)
    log = run_batch(folder, name, deck)
    found = printed(log, name, ("final_amplitude", "reached_s", "filter_at_mv"))
    if found["final_amplitude"] < 0.1:
        raise MeasureError(f"{name}: the VCO did not oscillate by {stop * 1e6:g} us")
    return name, event, found


def main():
    values, folder, vdd, corner = environment(BENCH, ["vco", "cml_latch", "bias", "mixer"], ["inductor", "divider"])
    if RAMP_STEP not in ("0.25p", "1p", "5p"):
        fail(BENCH, f"VCO_RAMP_STEP {RAMP_STEP!r} is not 0.25p, 1p or 5p")
    chosen = os.environ.get("VCO_RAMP_CASES", ",".join(case[0] for case in CASES)).split(",")
    unknown = set(chosen) - {case[0] for case in CASES}
    if unknown:
        fail(BENCH, f"VCO_RAMP_CASES names no case {', '.join(sorted(unknown))}")
    cases = [case for case in CASES if case[0] in chosen]
    values["@step@"] = RAMP_STEP
    band, vtune = recorded_point(BENCH, corner)
    values.update(band_values(band, vtune))
    print(f"{BENCH} at {corner}: band {band:02b}, vtune {vtune:.3f} V, VCO on the bias block into the divider "
          f"with both mixers, fixed step {RAMP_STEP}s", flush=True)
    try:
        with ThreadPoolExecutor(len(cases)) as pool:
            results = list(pool.map(lambda case: run_case(values, folder, case), cases))
    except MeasureError as error:
        fail(BENCH, str(error))
    for name, event, found in results:
        print(f"{name}_amplitude = {found['final_amplitude']:.4f}")
        print(f"{name}_start_ns = {(found['reached_s'] - event) * 1e9:.2f}")
        print(f"{name}_filter_mv = {found['filter_at_mv'] * 1e3:.2f}")


if __name__ == "__main__":
    main()
