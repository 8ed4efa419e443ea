#!/usr/bin/env python3
"""LNA sinker trim"""

import math
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from measure.errors import MeasureError, SlopeError  # noqa: E402
from measure.intercept import best_code, iip3_two_levels  # noqa: E402
from measure.ngspice import run_batch  # noqa: E402
from measure.noise import nf_db  # noqa: E402
from measure.spectrum import phasor, read_wrdata  # noqa: E402

CODES = range(8)
LEVELS_DBM = (-36.0, -30.0)
TONES = (5.15e9, 5.25e9)
IM3 = (5.05e9, 5.35e9)
EMPTY = (5.10e9, 5.30e9)
WINDOW = (10e-9, 30e-9)
CENTRE = 5.2e9

def fail(message):
    print(f"lna_trim: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    """Corner files from signoff, and the cells the netlist lacks."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        fail(f"{missing} is not set; run this bench through signoff")
    for path in (header, netlist):
        if not os.path.isfile(path):
            fail(f"{path} does not exist")

    with open(netlist) as handle:
        cells = set(re.findall(r"^\s*\.subckt\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE))
    if "lna_core" not in {cell.lower() for cell in cells}:
        fail(f"{netlist} holds no lna_core")
    # schematics of the cells around the core that the netlist lacks
    around = "\n".join(".include " + os.path.join(ROOT, "circuits", cell + ".sp")
                       for cell in ("inductor", "mixer") if cell not in {name.lower() for name in cells})

    # IM3 sits 60 to 80 dB under the tones, so the default tolerance is too loose
    reltol = os.environ.get("LNA_TRIM_RELTOL", "1e-5")
    try:
        float(reltol)
    except ValueError:
        fail(f"LNA_TRIM_RELTOL {reltol!r} is not a number")

    return {
        "@reltol@": reltol,
        "@header@": header,
        "@netlist@": netlist,
        "@around@": around,
        "@lna@": os.path.join(ROOT, "circuits", "lna.sp"),
    }, folder


def bits(code):
    return {"@bit2@": str(code >> 2 & 1), "@bit1@": str(code >> 1 & 1), "@bit0@": str(code & 1)}


def run_deck(template, name, values, folder):
    """Fill a deck template, run ngspice on it and return the log."""
    with open(os.path.join(ROOT, "benches", template)) as handle:
        deck = handle.read()
    values = dict(values, **{"@data@": name + ".txt"})
    for key, value in values.items():
        deck = deck.replace(key, value)
    if "@" in "".join(line for line in deck.splitlines() if not line.startswith("*")):
        fail(f"{template}: a placeholder is left unfilled")

    try:
        return run_batch(folder, name, deck)
    except MeasureError as error:
        fail(str(error))


def tone_levels(folder, name):
    """Output amplitudes at the IM3 and tone frequencies, and at two bins that hold no product."""
    time, (output,) = read_wrdata(os.path.join(folder, name + ".txt"))
    return {freq: abs(phasor(time, output, freq, *WINDOW)) for freq in IM3 + TONES + EMPTY}


def sweep_levels(text):
    """Levels from LNA_TRIM_SWEEP, given as first,last,step in dBm."""
    try:
        first, last, step = (float(part) for part in text.split(","))
    except ValueError:
        fail(f"LNA_TRIM_SWEEP {text!r} is not first,last,step")
    if step <= 0 or last < first:
        fail(f"LNA_TRIM_SWEEP {text!r} does not rise")
    return [first + step * index for index in range(int(round((last - first) / step)) + 1)]


def sweep(values, folder, codes, levels):
    """IM3 against level at the given codes, with the simulation floor beside each point."""
    rows = []
    for code in codes:
        for pin in levels:
            name = f"sweep_code{code}_{pin:+.0f}dbm"
            run_deck("lna_two_tone.sp", name, dict(values, **bits(code), **{"@pin@": f"{pin:g}"}), folder)
            try:
                amplitudes = tone_levels(folder, name)
                row = (code, pin, db(amplitudes[TONES[0]]), db(amplitudes[IM3[0]]), db(amplitudes[IM3[1]]),
                       db(max(amplitudes[freq] for freq in EMPTY)))
            except MeasureError as error:
                fail(f"{name}: {error}")
            rows.append(row)
            print(f"sweep code {code:03b} at {pin:+.0f} dBm: tone {row[2]:.1f} dBV, IM3 lower {row[3]:.1f} dBV, "
                  f"upper {row[4]:.1f} dBV, floor {row[5]:.1f} dBV", flush=True)
    with open(os.path.join(folder, "iip3_sweep.txt"), "w") as handle:
        handle.write("# code pin_dbm tone_dbv im3_lower_dbv im3_upper_dbv floor_dbv\n")
        for row in rows:
            handle.write(f"{row[0]} {row[1]:.1f} " + " ".join(f"{value:.2f}" for value in row[2:]) + "\n")


def db(ratio):
    if not ratio > 0:
        raise MeasureError(f"tone ratio {ratio} has no level")
    return 20 * math.log10(ratio)


def code_intercept(code, levels):
    """IIP3 of one code from both IM3 sides, or None where a slope is refused."""
    sides = []
    for im3, tone in ((IM3[0], TONES[0]), (IM3[1], TONES[1])):
        # refer fundamental and IM3 to the input
        points = [(pin, pin, pin - db(amplitudes[tone] / amplitudes[im3]))
                  for pin, amplitudes in levels]
        try:
            sides.append(iip3_two_levels(points))
        except SlopeError as error:
            side = "lower" if im3 < tone else "upper"
            return None, f"refused, {side} side: {error}"
    iip3, slope = min(sides)
    return iip3, (f"{iip3:6.2f} dBm (lower {sides[0][0]:.2f} dBm, slope {sides[0][1]:.2f}; "
                  f"upper {sides[1][0]:.2f} dBm, slope {sides[1][1]:.2f})")


def wrapped(angle):
    return (angle + 180.0) % 360.0 - 180.0


def trim(values, folder):
    """Two-tone runs at every code and level, the chosen code, and its phase, gain and noise run."""
    # two-tone runs at every code and level
    results = {}
    for code in CODES:
        levels = []
        for pin in LEVELS_DBM:
            name = f"two_tone_code{code}_{abs(int(pin))}dbm"
            run_deck("lna_two_tone.sp", name, dict(values, **bits(code), **{"@pin@": f"{pin:g}"}), folder)
            try:
                levels.append((pin, tone_levels(folder, name)))
            except MeasureError as error:
                fail(f"{name}: {error}")
        results[code], text = code_intercept(code, levels)
        print(f"code {code:03b}: IIP3 {text}", flush=True)

    # choose the code
    if results[0] is None:
        fail("code 000 gave no valid intercept, so the benefit has no reference")
    try:
        chosen = best_code(results)
    except MeasureError as error:
        fail(str(error))

    with open(os.path.join(folder, "iip3_vs_code.txt"), "w") as handle:
        handle.write("# code iip3_dbm (nan where the IM3 slope was refused)\n")
        for code in CODES:
            value = results[code] if results[code] is not None else float("nan")
            handle.write(f"{code} {value:.3f}\n")

    # IM3 against level, for the recorded sweep only
    if os.environ.get("LNA_TRIM_SWEEP"):
        sweep(values, folder, sorted({0, chosen}), sweep_levels(os.environ["LNA_TRIM_SWEEP"]))

    # sinker phase, gain and noise at the chosen code
    name = f"phase_code{chosen}"
    log = run_deck("lna_phase.sp", name, dict(values, **bits(chosen)), folder)
    try:
        frequency, (phase_x, phase_sink, ratio_x, gain) = read_wrdata(os.path.join(folder, name + ".txt.ac"))
        noise_frequency, (inoise,) = read_wrdata(os.path.join(folder, name + ".txt.noise"))
    except (MeasureError, ValueError) as error:
        fail(f"{name}: {error}")
    centre = int(np.argmin(np.abs(frequency - CENTRE)))
    noise_centre = int(np.argmin(np.abs(noise_frequency - CENTRE)))
    if abs(frequency[centre] - CENTRE) > 1e6 or abs(noise_frequency[noise_centre] - CENTRE) > 1e6:
        fail(f"{name}: no point at 5.2 GHz")
    supply = re.search(r"supply current (\S+) A", log)
    if supply:
        print(f"supply current at code {chosen:03b}, bias inputs excluded: {float(supply.group(1)) * 1e3:.3f} mA")
    for index in range(len(frequency)):
        print(f"sinker path at {frequency[index] / 1e9:.3f} GHz: cascode node {wrapped(phase_x[index] - 180):+6.1f} deg, "
              f"sinker source {wrapped(phase_sink[index] - 180):+6.1f} deg from the inverted M1 vgs, "
              f"|vx/vgs| {ratio_x[index]:.3f}")

    return {
        "iip3": results,
        "code": chosen,
        "gain_db": float(gain[centre]),
        "inoise": float(inoise[noise_centre]),
        "sinker_phase_deg": max(abs(wrapped(angle - 180)) for angle in phase_sink),
    }


def main():
    values, folder = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"lna_trim at {corner}: codes 0 to 7, tones of {LEVELS_DBM[0]:g} and {LEVELS_DBM[1]:g} dBm")
    found = trim(values, folder)
    chosen, results = found["code"], found["iip3"]

    print(f"iip3_dbm = {results[chosen]:.2f}")
    print(f"code = {chosen}")
    print(f"benefit_db = {results[chosen] - results[0]:.2f}")
    print(f"gain_db = {found['gain_db']:.2f}")
    print(f"nf_db = {nf_db(found['inoise']):.2f}")
    print(f"sinker_phase_deg = {found['sinker_phase_deg']:.2f}")


if __name__ == "__main__":
    main()
