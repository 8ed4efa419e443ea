#!/usr/bin/env python3
"""I/Q phase of the divider outputs at the mixer LO inputs"""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.errors import MeasureError  # noqa: E402
from measure.spectrum import phasor, read_wrdata  # noqa: E402

LO_FREQ = 5.19e9
STOP = 40e-9
PERIODS = 38          # opens at 32.7 ns, once the clock bias has settled after the supply ramp
MIN_AMPLITUDE = 0.05
QUADRATURE = -90.0    # Q is the slave output, so it lags I


def progress(text):
    print(text, file=sys.stderr, flush=True)


def fundamental_check(name, time, signal, t0, t1):
    """Return the 5.19 GHz phasor after checking that the signal really divides."""
    whole = phasor(time, signal, LO_FREQ, t0, t1)
    double = phasor(time, signal, 2 * LO_FREQ, t0, t1)
    mean = phasor(time, signal, 0, t0, t1).real
    if abs(whole) < MIN_AMPLITUDE:
        raise MeasureError(f"{name}: {abs(whole):.3g} V at 5.19 GHz, the divider did not divide")
    if abs(double) > 0.5 * abs(whole):
        raise MeasureError(f"{name}: the 10.38 GHz LO dominates the output")

    # most of the swing must sit in the fundamental
    inside = (time >= t0) & (time <= t1)
    clipped = np.concatenate(([t0], time[inside], [t1]))
    values = np.interp(clipped, time, signal) - mean
    power = np.sum(0.5 * (values[1:] ** 2 + values[:-1] ** 2) * np.diff(clipped)) / (t1 - t0)
    if 0.5 * abs(whole) ** 2 < 0.5 * power:
        raise MeasureError(f"{name}: the 5.19 GHz tone holds under half of the output power")

    # a locked divider repeats, so both halves agree
    middle = t0 + (PERIODS // 2) / LO_FREQ
    first = phasor(time, signal, LO_FREQ, t0, middle)
    second = phasor(time, signal, LO_FREQ, middle, t1)
    drift = abs(np.degrees(np.angle(second / first)))
    if abs(abs(second) / abs(first) - 1) > 0.05 or drift > 2.0:
        raise MeasureError(f"{name}: output not settled ({abs(first):.3g} V, {abs(second):.3g} V, "
                           f"{drift:.2f} deg apart)")
    return whole


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(directory, "divider_iq.dat")
    progress(f"reading {path}")
    time, columns = read_wrdata(path)
    if len(columns) != 5:
        raise MeasureError(f"{path}: {len(columns)} columns, expected I and Q at the mixers, "
                           "supply current, I and Q at the divider")
    lo_i, lo_q, supply, out_i, out_q = columns
    if time[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"{path}: the run stopped at {time[-1] * 1e9:.3f} ns, before {STOP * 1e9:.0f} ns")

    # window of whole 5.19 GHz periods ending at the stop time
    t1 = STOP
    t0 = t1 - PERIODS / LO_FREQ
    progress(f"window {t0 * 1e9:.3f} to {t1 * 1e9:.3f} ns")

    phasor_i = fundamental_check("I", time, lo_i, t0, t1)
    phasor_q = fundamental_check("Q", time, lo_q, t0, t1)
    phase = np.degrees(np.angle(phasor_q / phasor_i))
    error = abs((phase - QUADRATURE + 180.0) % 360.0 - 180.0)
    current = phasor(time, supply, 0, t0, t1).real
    divider_i = fundamental_check("divider I", time, out_i, t0, t1)
    divider_q = fundamental_check("divider Q", time, out_q, t0, t1)
    progress(f"Q - I = {phase:.3f} deg")

    print(f"phase_error_deg = {error:.4f}")
    print(f"amp_i = {abs(phasor_i):.4f}")
    print(f"amp_q = {abs(phasor_q):.4f}")
    print(f"out_amp_i = {abs(divider_i):.4f}")
    print(f"out_amp_q = {abs(divider_q):.4f}")
    print(f"supply_ma = {current * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"divider_iq_post: {error}", file=sys.stderr)
        sys.exit(1)
