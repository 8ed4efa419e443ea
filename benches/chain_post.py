"""chain: conversion gain, sideband, power and bias settling"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.errors import MeasureError  # noqa: E402
from measure.sideband import sideband_db  # noqa: E402
from measure.settle import drift  # noqa: E402
from measure.spectrum import dbv, phasor, read_wrdata  # noqa: E402

F_RF = 5.21e9
F_IF = 20e6
WINDOW = (100e-9, 200e-9)
SETTLE_SPAN = 10e-9
BIAS_NODES = ["ib_lna", "ib_sink", "ib_mix_i", "ib_mix_q", "ib_if_i", "ib_if_q", "ib_div", "m1_gate", "sinker_gate"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"chain_post: reading {folder}/chain.txt")
    time, signals = read_wrdata(os.path.join(folder, "chain.txt"))
    expected = 7 + len(BIAS_NODES)
    if len(signals) != expected:
        raise MeasureError(f"chain.txt has {len(signals)} signals, not {expected}")
    emf, i_p, i_n, q_p, q_n, supply, supply_current = signals[:7]
    bias = signals[7:]
    t0, t1 = WINDOW

    # gain from the incident wave, half the 50 ohm source's emf
    incident = abs(phasor(time, emf, F_RF, t0, t1)) / 2
    if_i = phasor(time, i_p - i_n, F_IF, t0, t1)
    print(f"cg_db = {dbv(if_i) - dbv(incident):.3f}")

    # image rejection of the quadrature pair
    print(f"sideband_db = {sideband_db(time, i_p - i_n, q_p - q_n, F_IF, t0, t1):.3f}")

    # supply power over the window, reference current included
    power = phasor(time, -supply * supply_current, 0, t0, t1).real
    print(f"power_mw = {power * 1e3:.3f}")

    # bias drift between the window's start and its end
    settle = drift(time, dict(zip(BIAS_NODES, bias)), t0, t1, SETTLE_SPAN)
    for name, (start, end, _) in settle.items():
        print(f"chain_post: {name} {start:.4f} V at the window, {end:.4f} V at its end")
    print(f"gate_bias_error_mv = {settle['m1_gate'][2] * 1e3:.3f}")
    print(f"bias_settle_mv = {max(value[2] for value in settle.values()) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"chain_post: {error}", file=sys.stderr)
        sys.exit(1)
