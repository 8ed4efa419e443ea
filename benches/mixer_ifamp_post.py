"""Mixer and IF amplifier gains from the mixer_ifamp waveforms"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.errors import MeasureError  # noqa: E402
from measure.spectrum import phasor, read_wrdata  # noqa: E402

RF1, RF2, LO = 5.21e9, 5.22e9, 5.19e9
IF1, IF2 = RF1 - LO, RF2 - LO
WINDOW = (30e-9, 130e-9)     # the divider's LO is up 7 to 17 ns after the supply ramp
MIN_LO = 0.05                # V, differential at the switch gates


def gain_db(output, reference):
    return 20 * np.log10(abs(output) / abs(reference))


def check_lo(time, lo, t0, t1):
    """Return the LO amplitude at the switch gates after checking that the divider divides."""
    whole = phasor(time, lo, LO, t0, t1)
    double = phasor(time, lo, 2 * LO, t0, t1)
    if abs(whole) < MIN_LO:
        raise MeasureError(f"{abs(whole):.3g} V of 5.19 GHz LO at the switch gates, the divider did not divide")
    if abs(double) > 0.5 * abs(whole):
        raise MeasureError("the 10.38 GHz clock dominates the LO at the switch gates")

    # a locked divider gives the same LO in both halves of the window
    middle = t0 + round(0.5 * (t1 - t0) * LO) / LO
    first = abs(phasor(time, lo, LO, t0, middle))
    second = abs(phasor(time, lo, LO, middle, t1))
    if abs(second / first - 1) > 0.02:
        raise MeasureError(f"LO at the switch gates not settled ({first:.3g} V, then {second:.3g} V)")
    return abs(whole)


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mixer_ifamp.dat")
    print(f"reading {path}", file=sys.stderr)
    time, columns = read_wrdata(path)
    if len(columns) != 10:
        raise MeasureError(f"{path}: {len(columns)} signals, not 10")
    rf, gate, if_p, if_n, out_p, out_n, i_mixer, i_ifamp, gate_p, gate_n = columns
    t0, t1 = WINDOW
    if time[-1] < t1 * (1 - 1e-6):
        raise MeasureError(f"{path}: the run stopped at {time[-1] * 1e9:.3f} ns, before {t1 * 1e9:.0f} ns")
    lo_gate = check_lo(time, gate_p - gate_n, t0, t1)

    # measure the tones at the gate, the mixer output and the IF output
    if_diff = if_p - if_n
    out_diff = out_p - out_n
    gate1 = phasor(time, gate, RF1, t0, t1)
    gate2 = phasor(time, gate, RF2, t0, t1)
    rf1 = phasor(time, rf, RF1, t0, t1)
    mixer1 = phasor(time, if_diff, IF1, t0, t1)
    output1 = phasor(time, out_diff, IF1, t0, t1)
    output2 = phasor(time, out_diff, IF2, t0, t1)
    ripple = phasor(time, out_diff, LO, t0, t1)
    for name, value in (("gate", gate1), ("mixer output", mixer1), ("IF output", output1)):
        if not abs(value) > 0:
            raise MeasureError(f"no tone at the {name}")

    # print figures
    figures = {
        "mixer_gain_db": gain_db(mixer1, gate1),
        "ifamp_gain_db": gain_db(output1, mixer1),
        "gain_20mhz_db": gain_db(output1, gate1),
        "gain_30mhz_db": gain_db(output2, gate2),
        "coupling_db": gain_db(gate1, rf1),
        "lo_ripple_dbc": gain_db(ripple, output1),
        "lo_ripple_mv": 1e3 * abs(ripple),
        "mixer_current_ma": 1e3 * phasor(time, i_mixer, 0, t0, t1).real,
        "ifamp_current_ma": 1e3 * phasor(time, i_ifamp, 0, t0, t1).real,
        "mixer_cm_v": phasor(time, 0.5 * (if_p + if_n), 0, t0, t1).real,
        "ifamp_cm_v": phasor(time, 0.5 * (out_p + out_n), 0, t0, t1).real,
        "lo_gate_v": lo_gate,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"mixer_ifamp_post: {error}", file=sys.stderr)
        sys.exit(1)
