#!/usr/bin/env python3
"""Whole channel on the on-chip LO"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vco_bench import ROOT, NUMBER, MeasureError, band_values, environment, fail, fill, recorded_point  # noqa: E402
from vco_startup import frequency  # noqa: E402
from measure.ngspice import run_batch  # noqa: E402
from measure.sideband import sideband_db  # noqa: E402
from measure.spectrum import dbv, phasor, read_wrdata  # noqa: E402

BENCH = "chain_vco"
F_IF = 20e6
SETTLE = 6e-9
MEASURE = 10e-9
PERIODS = 31
WINDOW = (20e-9, 70e-9)


def main():
    values, folder, vdd, corner = environment(BENCH, ["vco", "lna_core", "mixer", "ifamp", "bias", "cml_latch"],
                                              ["inductor"])
    band, vtune = recorded_point(BENCH, corner)
    values.update(band_values(band, vtune))
    values.update({"@lna@": os.path.join(ROOT, "circuits", "lna.sp"),
                   "@divider@": os.path.join(ROOT, "circuits", "divider.sp"),
                   "@giebel_rx@": os.path.join(ROOT, "circuits", "giebel_rx.sp"),
                   "@settle@": f"{SETTLE:g}", "@measure@": f"{MEASURE:g}", "@periods@": str(PERIODS),
                   "@stop@": f"{WINDOW[1]:g}"})
    print(f"chain_vco at {corner}: operating point with everything on, band {band:02b}, vtune {vtune:.3f} V, "
          f"lo measured from {SETTLE * 1e9:g} ns, rf tone 20 MHz above half of it from {MEASURE * 1e9:g} ns, "
          f"window {WINDOW[0] * 1e9:g} to {WINDOW[1] * 1e9:g} ns, step {values['@step@']}s")

    try:
        log = run_batch(folder, BENCH, fill("chain_vco.sp", values))
        match = re.search(rf"^rf_freq_run = ({NUMBER})", log, re.MULTILINE)
        if not match:
            raise MeasureError(f"{BENCH}.log prints no rf_freq_run")
        f_rf = float(match.group(1))
        time, (emf, out_i, out_q, power, tank, filter_error) = read_wrdata(os.path.join(folder, "chain_vco.txt"))
        if time[-1] < WINDOW[1] * 0.999:
            raise MeasureError(f"the run stopped at {time[-1] * 1e9:.2f} ns")

        # the if tone where the lo in the window puts it, over whole if periods
        f_lo = frequency(time, tank, *WINDOW)
        f_if = f_rf - f_lo / 2
        periods = max(1, round((WINDOW[1] - WINDOW[0]) * abs(f_if)))
        t0, t1 = WINDOW[1] - periods / abs(f_if), WINDOW[1]
        rf_cycles = round((t1 - t0) * f_rf)
        incident = abs(phasor(time, emf, f_rf, t1 - rf_cycles / f_rf, t1)) / 2
        gain = dbv(phasor(time, out_i, abs(f_if), t0, t1)) - dbv(incident)
        sideband = sideband_db(time, out_i, out_q, f_if, t0, t1)
        supply = phasor(time, power, 0, *WINDOW).real
        settle_error = phasor(time, filter_error, 0, *WINDOW).real
    except MeasureError as error:
        fail(BENCH, str(error))

    print(f"chain_vco: lo {f_lo / 1e9:.5f} GHz in the window, rf {f_rf / 1e9:.5f} GHz, "
          f"if {f_if / 1e6:.3f} MHz, read over {(t1 - t0) * 1e9:.2f} ns")
    print(f"lo_freq_ghz = {f_lo / 1e9:.5f}")
    print(f"if_mhz = {f_if / 1e6:.3f}")
    print(f"cg_db = {gain:.3f}")
    print(f"sideband_db = {sideband:.3f}")
    print(f"power_mw = {supply * 1e3:.3f}")
    print(f"tgate_tbias_mv = {settle_error * 1e3:.2f}")


if __name__ == "__main__":
    main()
