#!/usr/bin/env python3
"""IF tone through a change of LO source with the channel running"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vco_bench import ROOT, MeasureError, band_values, environment, fail, fill, recorded_point  # noqa: E402
from measure.ngspice import run_batch  # noqa: E402
from measure.spectrum import read_wrdata  # noqa: E402

BENCH = "lo_mode"
ON = 80e-9
OFF = 180e-9
STOP = 280e-9
SMOOTH = 2e-9
TAIL = 20e-9
WITHIN_DB = 1.0


def envelope(time, out_i, out_q):
    """Magnitude of I+jQ, averaged over SMOOTH to remove the LO's ripple."""
    grid = np.arange(time[0], time[-1], SMOOTH / 4)
    magnitude = np.interp(grid, time, np.hypot(out_i, out_q))
    width = 4
    kernel = np.ones(width) / width

    # keep only the points whose average lies wholly inside the run
    averaged = np.convolve(magnitude, kernel, mode="valid")
    return grid[width - 1:], averaged


def settled_after(grid, level, start, end):
    """Time after start from which the envelope stays within WITHIN_DB of its level over the last TAIL before end."""
    tail = level[(grid >= end - TAIL) & (grid < end)]
    final = np.mean(tail)
    if 20 * np.log10(np.max(tail) / np.min(tail)) > WITHIN_DB / 4:
        raise MeasureError(f"the IF tone still moves over the {TAIL * 1e9:g} ns before {end * 1e9:g} ns")
    inside = (grid >= start) & (grid < end)
    t, v = grid[inside], level[inside]
    outside = np.nonzero(np.abs(20 * np.log10(np.maximum(v, 1e-12) / final)) > WITHIN_DB)[0]
    if len(outside) and t[outside[-1]] > end - TAIL:
        raise MeasureError(f"the IF tone does not settle between {start * 1e9:g} and {end * 1e9:g} ns")
    return (t[outside[-1]] - start if len(outside) else 0.0), final


def main():
    values, folder, vdd, corner = environment(BENCH, ["vco", "lna_core", "mixer", "ifamp", "bias", "cml_latch"],
                                              ["inductor"])
    band, vtune = recorded_point(BENCH, corner)
    values.update(band_values(band, vtune))
    values.update({"@lna@": os.path.join(ROOT, "circuits", "lna.sp"),
                   "@divider@": os.path.join(ROOT, "circuits", "divider.sp"),
                   "@giebel_rx@": os.path.join(ROOT, "circuits", "giebel_rx.sp"),
                   "@on@": f"{ON:g}", "@off@": f"{OFF:g}", "@stop@": f"{STOP:g}"})
    print(f"lo_mode at {corner}: bench lo to {ON * 1e9:g} ns, on-chip lo (band {band:02b}, vtune {vtune:.3f} V) "
          f"to {OFF * 1e9:g} ns, bench lo again to {STOP * 1e9:g} ns, step {values['@step@']}s")

    try:
        run_batch(folder, BENCH, fill("lo_mode.sp", values))
        time, (out_i, out_q, tank, select) = read_wrdata(os.path.join(folder, "lo_mode.txt"))
        if time[-1] < STOP * 0.999:
            raise MeasureError(f"the run stopped at {time[-1] * 1e9:.2f} ns")
        grid, level = envelope(time, out_i, out_q)
        _, bench_level = settled_after(grid, level, ON - 30e-9, ON)
        to_vco, vco_level = settled_after(grid, level, ON, OFF)
        to_bench, back_level = settled_after(grid, level, OFF, STOP)
    except MeasureError as error:
        fail(BENCH, str(error))

    print(f"lo_mode: IF tone {bench_level * 1e3:.2f} mV on the bench lo, {vco_level * 1e3:.2f} mV on the vco, "
          f"{back_level * 1e3:.2f} mV on the bench lo again (magnitude of I+jQ)")
    print(f"vco_to_bench_db = {20 * math.log10(vco_level / bench_level):.2f}")
    print(f"return_to_vco_ns = {to_vco * 1e9:.2f}")
    print(f"return_to_bench_ns = {to_bench * 1e9:.2f}")


if __name__ == "__main__":
    main()
