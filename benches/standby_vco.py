#!/usr/bin/env python3
"""Standby with the on-chip LO selected"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vco_bench import ROOT, MeasureError, band_values, environment, fail, fill, printed, recorded_point  # noqa: E402
from standby_post import swing  # noqa: E402
from measure.ngspice import run_batch  # noqa: E402
from measure.spectrum import phasor, read_wrdata  # noqa: E402

BENCH = "standby_vco"
STOP = 30e-9
F_RF = 5.21e9

# Whole RF periods in each 10 ns window, so that the mean currents carry none of the RF ripple.
LENGTH = np.floor(10e-9 * F_RF) / F_RF
WINDOW = (STOP - LENGTH, STOP)
PREVIOUS = (STOP - 10e-9 - LENGTH, STOP - 10e-9)
SIGNALS = ["emf", "supply_current", "reference_current", "tank", "buffer", "clock", "lo_i", "lo_q", "latch",
           "out_i", "out_q", "tgate", "ib_div", "m1_gate"]
DC_FIGURES = ["standby_ua", "ibias_ua", "ibias_mv", "total_ua", "tgate_dc_mv"]

# figure, signal
SWINGS = [("tank_swing_mv", "tank"), ("buffer_swing_mv", "buffer"), ("clock_swing_mv", "clock"),
          ("lo_swing_mv", "lo_i"), ("lo_q_swing_mv", "lo_q"), ("latch_swing_mv", "latch"),
          ("if_i_swing_mv", "out_i"), ("if_q_swing_mv", "out_q")]


def standby_vco_figures(time, signals):
    """Mean currents in uA, differential swings in mV and mean node voltages in mV over the window."""
    if len(signals) != len(SIGNALS):
        raise MeasureError(f"{len(signals)} signals, not {len(SIGNALS)}")
    if time[-1] < STOP * 0.999:
        raise MeasureError(f"the run stopped at {time[-1] * 1e9:.2f} ns")
    named = dict(zip(SIGNALS, signals))

    # average both source currents, and the supply's over the window before
    figures = {"standby_tran_ua": -phasor(time, named["supply_current"], 0, *WINDOW).real * 1e6,
               "standby_tran_previous_ua": -phasor(time, named["supply_current"], 0, *PREVIOUS).real * 1e6,
               "ibias_tran_ua": -phasor(time, named["reference_current"], 0, *WINDOW).real * 1e6}

    # measure the swings, which stay small unless a block runs
    for name, signal in SWINGS:
        figures[name] = swing(time, named[signal], *WINDOW) * 1e3
    figures["tank_kick_mv"] = swing(time, named["tank"], 0, 1e-9) * 1e3
    for name in ("tgate", "ib_div", "m1_gate"):
        figures[f"{name}_mv"] = phasor(time, named[name], 0, *WINDOW).real * 1e3
    return figures


def main():
    values, folder, vdd, corner = environment(BENCH, ["vco", "lna_core", "mixer", "ifamp", "bias", "cml_latch"],
                                              ["inductor"])
    band, vtune = recorded_point(BENCH, corner)
    values.update(band_values(band, vtune))
    values.update({"@lna@": os.path.join(ROOT, "circuits", "lna.sp"),
                   "@divider@": os.path.join(ROOT, "circuits", "divider.sp"),
                   "@giebel_rx@": os.path.join(ROOT, "circuits", "giebel_rx.sp"),
                   "@stop@": f"{STOP:g}"})
    print(f"{BENCH} at {corner}: en low, lo_sel high, band {band:02b}, vtune {vtune:.3f} V, bench lo pins open, "
          f"rf 2 mV at 5.21 GHz, tank kicked at the start, run to {STOP * 1e9:g} ns at {values['@step@']}s",
          flush=True)

    try:
        log = run_batch(folder, BENCH, fill("standby_vco.sp", values))
        figures = printed(log, BENCH, DC_FIGURES)
        time, signals = read_wrdata(os.path.join(folder, "standby_vco.txt"))
        figures.update(standby_vco_figures(time, signals))
    except MeasureError as error:
        fail(BENCH, str(error))

    print(f"{BENCH}: swings and means over {WINDOW[0] * 1e9:g} to {WINDOW[1] * 1e9:g} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
