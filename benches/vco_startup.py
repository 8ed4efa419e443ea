#!/usr/bin/env python3
"""VCO start-up and the swing it gives the divider"""

import math
import os
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vco_bench import ROOT, MeasureError, band_values, environment, fail, fill, recorded_point  # noqa: E402
from measure.ngspice import run_batch  # noqa: E402
from measure.spectrum import phasor, read_wrdata  # noqa: E402

BENCH = "vco_startup"
EN_AT = 1e-9
EN_EDGE = 100e-12
STOP = 31e-9
FINAL = (26e-9, 31e-9)
SENSITIVITY = os.path.join(ROOT, "benches", "divider_sensitivity.toml")


def envelope(time, signal, period):
    """Largest magnitude in each period, at the period's start time."""
    starts = np.arange(time[0], time[-1] - period, period)
    index = np.searchsorted(time, starts)
    peaks = np.array([np.max(np.abs(signal[a:b])) for a, b in zip(index[:-1], index[1:])])
    return starts[:-1], peaks


def frequency(time, signal, t0, t1):
    """Frequency from the rising zero crossings between t0 and t1."""
    inside = (time >= t0) & (time <= t1)
    t, v = time[inside], signal[inside]
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if len(rising) < 5:
        raise MeasureError(f"only {len(rising)} rising crossings between {t0 * 1e9:g} and {t1 * 1e9:g} ns")
    crossings = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def least_amplitude(corner):
    """Divider's least clock amplitude per side at the corner, from the sensitivity record."""
    if not os.path.isfile(SENSITIVITY):
        fail(BENCH, f"{SENSITIVITY} does not exist; run make divider-sensitivity")
    with open(SENSITIVITY, "rb") as handle:
        table = tomllib.load(handle)

    # a crossing runs under its corner's name with other conditions, and names itself in VCO_CROSSING
    corner = os.environ.get("VCO_CROSSING", corner)
    try:
        return float(table[corner]["clock_amplitude"])
    except KeyError:
        fail(BENCH, f"{SENSITIVITY} records no clock_amplitude at {corner}")


def main():
    values, folder, vdd, corner = environment(BENCH, ["vco", "cml_latch", "bias", "mixer"], ["inductor", "divider"])
    band, vtune = recorded_point(BENCH, corner)
    values.update(band_values(band, vtune))
    values.update({"@stop@": f"{STOP:g}", "@en_at@": f"{EN_AT:g}", "@en_done@": f"{EN_AT + EN_EDGE:g}"})
    print(f"vco_startup at {corner}: band {band:02b}, vtune {vtune:.3f} V, operating point with en low, "
          f"en rising at {EN_AT * 1e9:g} ns in {EN_EDGE * 1e12:g} ps, divider with both mixers, "
          f"step {values['@step@']}s")

    try:
        run_batch(folder, BENCH, fill("vco_startup.sp", values))
        time, (tank, clock, clock_p, out_i, out_q, filter_error) = read_wrdata(os.path.join(folder, "vco_startup.txt"))
        if time[-1] < STOP * 0.999:
            raise MeasureError(f"the run stopped at {time[-1] * 1e9:.2f} ns")
        freq = frequency(time, tank, *FINAL)
        starts, peaks = envelope(time, tank, 1 / freq)
        final = np.mean(peaks[starts >= FINAL[0]])
        if final < 0.1:
            raise MeasureError(f"the VCO did not oscillate (amplitude {final:.3g} V)")
        above = np.nonzero(peaks >= 0.9 * final)[0]
        startup = starts[above[0]] + 1 / freq - EN_AT
        settle_error = np.mean(filter_error[(time >= FINAL[0]) & (time <= FINAL[1])])

        # divider: I at half the VCO frequency and Q a quarter period behind, over whole output periods
        divided = frequency(time, out_i, *FINAL)
        pairs = int((FINAL[1] - FINAL[0]) * freq / 2)
        window = (FINAL[1] - 2 * pairs / freq, FINAL[1])
        swing = abs(phasor(time, clock_p, freq, *window))
        swing_diff = abs(phasor(time, clock, freq, *window))
        i_phasor = phasor(time, out_i, freq / 2, *window)
        q_phasor = phasor(time, out_q, freq / 2, *window)
    except MeasureError as error:
        fail(BENCH, str(error))

    ratio = freq / divided
    quadrature = math.degrees(np.angle(i_phasor / q_phasor))
    print(f"vco_startup: {freq / 1e9:.5f} GHz, {final:.3f} V differential at the tank")
    print(f"vco_startup: divider output at {divided / 1e9:.5f} GHz (ratio {ratio:.4f}), "
          f"I leads Q by {quadrature:.2f} degrees")
    print(f"vco_startup: clock swing {swing:.4f} V per side, {swing_diff:.4f} V differential")
    print(f"startup_ns = {startup * 1e9:.3f}")
    print(f"amplitude = {final:.4f}")
    print(f"freq_ghz = {freq / 1e9:.5f}")
    print(f"divide_ratio = {ratio:.4f}")
    print(f"clock_swing = {swing:.4f}")
    print(f"tgate_tbias_mv = {settle_error * 1e3:.2f}")

    # margin over the divider's least input at this corner
    least = least_amplitude(corner)
    print(f"vco_startup: the divider's least clock amplitude at {corner} is {least:.4f} V per side")
    print(f"drive_margin_db = {20 * math.log10(swing / least):.2f}")


if __name__ == "__main__":
    main()
