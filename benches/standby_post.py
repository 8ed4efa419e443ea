"""standby: supply current and swings with the LO running"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.errors import MeasureError  # noqa: E402
from measure.spectrum import phasor, read_wrdata  # noqa: E402

WINDOW = (200e-9, 300e-9)
PREVIOUS = (100e-9, 200e-9)
SIGNALS = ["emf", "if_i_p", "if_i_n", "if_q_p", "if_q_n", "supply_current", "reference_current",
           "lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n", "latch_p", "latch_n", "ib_lna", "ib_div", "m1_gate"]


def swing(time, signal, t0, t1):
    """Peak-to-peak of a signal inside the window."""
    inside = (time >= t0) & (time <= t1)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples from {t0:.4g} to {t1:.4g} s")
    return float(np.ptp(signal[inside]))


def standby_figures(time, signals, window=WINDOW, previous=PREVIOUS):
    """Mean currents in uA and differential swings in mV over the window."""
    if len(signals) != len(SIGNALS):
        raise MeasureError(f"{len(signals)} signals, not {len(SIGNALS)}")
    named = dict(zip(SIGNALS, signals))
    t0, t1 = window

    # average both source currents, and the supply's over the window before
    supply = -phasor(time, named["supply_current"], 0, t0, t1).real
    supply_before = -phasor(time, named["supply_current"], 0, *previous).real
    reference = -phasor(time, named["reference_current"], 0, t0, t1).real

    # measure differential swings, which stay small unless a block runs
    pairs = {"lo_swing_mv": ("lo_i_p", "lo_i_n"), "lo_q_swing_mv": ("lo_q_p", "lo_q_n"),
             "latch_swing_mv": ("latch_p", "latch_n"), "if_i_swing_mv": ("if_i_p", "if_i_n"),
             "if_q_swing_mv": ("if_q_p", "if_q_n")}
    figures = {"standby_tran_ua": supply * 1e6, "standby_tran_previous_ua": supply_before * 1e6,
               "ibias_tran_ua": reference * 1e6}
    for name, (positive, negative) in pairs.items():
        figures[name] = swing(time, named[positive] - named[negative], t0, t1) * 1e3
    for name in ("ib_lna", "ib_div", "m1_gate"):
        figures[f"{name}_mv"] = phasor(time, named[name], 0, t0, t1).real * 1e3
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"standby_post: reading {folder}/standby.txt")
    time, signals = read_wrdata(os.path.join(folder, "standby.txt"))
    for name, value in standby_figures(time, signals).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"standby_post: {error}", file=sys.stderr)
        sys.exit(1)
