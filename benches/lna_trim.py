#!/usr/bin/env python3
"""LNA sinker trim"""

import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from measure.errors import MeasureError, SlopeError  # noqa: E402
from measure.intercept import (candidate_codes, choose_code, climb_codes, iip3_one_level,  # noqa: E402
                               iip3_two_levels, rank_codes)
from measure.ngspice import run_batch  # noqa: E402
from measure.noise import nf_db  # noqa: E402
from measure.spectrum import phasor, read_wrdata  # noqa: E402

CODES = range(8)
LEVELS_DBM = (-36.0, -30.0)
TONES = (5.15e9, 5.25e9)
IM3 = (5.05e9, 5.35e9)
EMPTY = (5.10e9, 5.30e9)
# whole periods of both tones and of the 5.19 GHz LO
WINDOW = (10e-9, 110e-9)
JOBS = 4
CENTRE = 5.2e9
RECORDED = os.path.join(ROOT, "benches", "sinker_codes.toml")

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
        cells = {cell.lower() for cell in re.findall(r"^\s*\.subckt\s+(\S+)", handle.read(),
                                                      re.IGNORECASE | re.MULTILINE)}
    # the schematic core only where asked for, so that a netlist without the drawn core fails
    schematic_core = "--schematic-core" in sys.argv[1:]
    if schematic_core and "lna_core" in cells:
        fail(f"{netlist} holds lna_core, but the schematic core was asked for")
    if not schematic_core and "lna_core" not in cells:
        fail(f"{netlist} holds no lna_core")

    # schematics of the cells around the core that the netlist lacks
    around = "\n".join(".include " + os.path.join(ROOT, "circuits", cell + ".sp")
                       for cell in ("lna_core", "inductor", "bias", "cml_latch", "mixer", "ifamp", "vco")
                       if cell not in cells)

    # tolerance and step cap, changed by the convergence record
    reltol = os.environ.get("LNA_TRIM_RELTOL", "1e-4")
    try:
        float(reltol)
    except ValueError:
        fail(f"LNA_TRIM_RELTOL {reltol!r} is not a number")
    step = os.environ.get("LNA_TRIM_STEP", "10p")
    if not re.fullmatch(r"\d+(\.\d+)?p", step):
        fail(f"LNA_TRIM_STEP {step!r} is not a step in ps such as 10p")

    return {
        "@reltol@": reltol,
        "@step@": step,
        "@header@": header,
        "@netlist@": netlist,
        "@around@": around,
        "@lna@": os.path.join(ROOT, "circuits", "lna.sp"),
        "@divider@": os.path.join(ROOT, "circuits", "divider.sp"),
        "@giebel_rx@": os.path.join(ROOT, "circuits", "giebel_rx.sp"),
        "@save_from@": f"{WINDOW[0] - 0.05e-9:g}",
        "@tone1@": f"{TONES[0]:g}",
        "@tone2@": f"{TONES[1]:g}",
        "@stop@": f"{WINDOW[1] + 0.05e-9:g}",
    }, folder


def recorded_code(corner, fallback=None, table_name="code"):
    """The sinker code that the design records for a corner, or for the fallback corner."""
    try:
        with open(RECORDED, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"{RECORDED}: {error}")
    codes = table.get(table_name)
    if fallback and isinstance(codes, dict) and corner not in codes:
        print(f"lna_trim: no code recorded for {corner}, starting from the one for {fallback}")
        corner = fallback
    text = codes.get(corner) if isinstance(codes, dict) else None
    if not isinstance(text, str) or not re.fullmatch(r"[01]{3}", text):
        fail(f"{RECORDED} records no three-bit code for corner {corner!r}")
    return int(text, 2)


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
    time, (output, _) = read_wrdata(os.path.join(folder, name + ".txt"))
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


def level_intercepts(amplitudes, pin):
    """Single-level IIP3 of the lower and upper IM3 sides at one level."""
    return [iip3_one_level(pin, pin, pin - db(amplitudes[tone] / amplitudes[im3]))
            for im3, tone in ((IM3[0], TONES[0]), (IM3[1], TONES[1]))]


def two_tone(values, folder, code, pin):
    """Tone and IM3 amplitudes of one two-tone run."""
    name = f"two_tone_code{code}_{abs(int(pin))}dbm"
    run_deck("lna_two_tone.sp", name, dict(values, **bits(code), **{"@pin@": f"{pin:g}"}), folder)
    try:
        return tone_levels(folder, name)
    except MeasureError as error:
        fail(f"{name}: {error}")


def two_tones(values, folder, runs):
    """Two-tone runs of (code, pin) side by side, as {(code, pin): amplitudes}."""
    runs = sorted(set(runs))
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(zip(runs, pool.map(lambda run: two_tone(values, folder, *run), runs)))


def upper_intercept(spectrum, code, pin):
    """Single-level intercept of the worse side, printed with both sides."""
    try:
        sides = level_intercepts(spectrum, pin)
    except MeasureError as error:
        fail(f"code {code:03b} at {pin:+.0f} dBm: {error}")
    print(f"code {code:03b} at {pin:+.0f} dBm: IIP3 {min(sides):6.2f} dBm "
          f"(lower {sides[0]:.2f} dBm, upper {sides[1]:.2f} dBm)", flush=True)
    return min(sides)


def wrapped(angle):
    return (angle + 180.0) % 360.0 - 180.0


def trim(values, folder, start):
    """Sinker code search, and the phase, gain and noise run at the chosen code."""
    lower_pin, upper_pin = LEVELS_DBM

    # climb at the upper level from the start code, with code 000 at both levels beside it
    every = os.environ.get("LNA_TRIM_SEARCH") == "every"
    first = [(code, upper_pin) for code in (CODES if every else (0, start - 1, start, start + 1)) if code in CODES]
    spectra = two_tones(values, folder, first + [(0, lower_pin)])
    upper = {code: upper_intercept(spectra[code, pin], code, pin) for code, pin in sorted(spectra) if pin == upper_pin}
    while True:
        try:
            more = climb_codes(upper, CODES)
        except MeasureError as error:
            fail(str(error))
        if not more:
            break
        found = two_tones(values, folder, [(code, upper_pin) for code in more])
        spectra.update(found)
        upper.update({code: upper_intercept(found[code, pin], code, pin) for code, pin in sorted(found)})
    try:
        ranking = rank_codes(upper, sorted(upper))
        candidates = candidate_codes(ranking, count=3 if every else 2)
    except MeasureError as error:
        fail(str(error))
    print(f"ranking at {upper_pin:+.0f} dBm: {' '.join(f'{code:03b}' for code in ranking)}; "
          f"two-level candidates {' '.join(f'{code:03b}' for code in sorted(candidates))}", flush=True)

    # two-level intercepts of the candidates, the upper level reused
    spectra.update(two_tones(values, folder, [(code, lower_pin) for code in candidates]))
    results = {}
    for code in sorted(candidates):
        levels = [(lower_pin, spectra[code, lower_pin]), (upper_pin, spectra[code, upper_pin])]
        results[code], text = code_intercept(code, levels)
        print(f"code {code:03b}: IIP3 {text}", flush=True)

    # choose the code
    try:
        chosen = choose_code(results, candidates)
    except MeasureError as error:
        fail(str(error))

    with open(os.path.join(folder, "iip3_vs_code.txt"), "w") as handle:
        handle.write(f"# code upper_iip3_dbm iip3_dbm\n"
                     f"# upper_iip3_dbm: intercept at {upper_pin:g} dBm alone, worse IM3 side, at every code run\n"
                     f"# iip3_dbm: two-level intercept ({lower_pin:g} and {upper_pin:g} dBm) at codes "
                     f"{' '.join(f'{code:03b}' for code in sorted(candidates))}, nan where the IM3 slope was refused\n"
                     f"# codes {' '.join(f'{code:03b}' for code in sorted(upper) if code not in results)} ran at "
                     f"{upper_pin:g} dBm only and have '-' for iip3_dbm\n")
        for code in sorted(upper):
            if code not in results:
                two_level = "-"
            else:
                two_level = f"{results[code]:.3f}" if results[code] is not None else "nan"
            handle.write(f"{code} {upper[code]:.3f} {two_level}\n")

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
    vds = re.search(r"m1 drain-source voltage (\S+) V", log)
    try:
        m1_vds = float(vds.group(1))
    except (AttributeError, ValueError):
        fail(f"{name}: no M1 drain-source voltage in its log")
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
        "m1_vds": m1_vds,
        "upper_iip3": upper,
    }


def sample(values, folder, code):
    """Benefit of the recorded code over code 000 in a mismatch sample, at the upper level alone."""
    pin = LEVELS_DBM[1]
    spectra = two_tones(values, folder, [(code, pin), (0, pin)])
    iip3 = upper_intercept(spectra[code, pin], code, pin)
    off = upper_intercept(spectra[0, pin], 0, pin)
    print(f"iip3_dbm = {iip3:.2f}")
    print(f"code = {code}")
    print(f"benefit_db = {iip3 - off:.2f}")


def main():
    values, folder = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # a mismatch sample keeps the recorded code
    if os.environ.get("SIGNOFF_SEED"):
        code = recorded_code(corner)
        print(f"lna_trim at {corner}, mismatch sample {os.environ['SIGNOFF_SEED']}: recorded code {code:03b} "
              f"against code 000 at {LEVELS_DBM[1]:g} dBm per tone")
        sample(values, folder, code)
        return

    schematic = "--schematic-core" in sys.argv[1:]
    start = recorded_code(corner, fallback="tt", table_name="schematic" if schematic else "code")
    print(f"lna_trim at {corner}: from code {start:03b} to the best code at {LEVELS_DBM[1]:g} dBm per tone, "
          f"then {LEVELS_DBM[0]:g} dBm at code 000 and the two best")
    found = trim(values, folder, start)
    chosen, results = found["code"], found["iip3"]

    print(f"iip3_dbm = {results[chosen]:.2f}")
    print(f"code = {chosen}")
    print(f"benefit_db = {results[chosen] - results[0]:.2f}")
    print(f"gain_db = {found['gain_db']:.2f}")
    print(f"nf_db = {nf_db(found['inoise']):.2f}")
    print(f"sinker_phase_deg = {found['sinker_phase_deg']:.2f}")
    print(f"m1_vds = {found['m1_vds']:.3f}")
    print(f"recorded code at {corner}: {start:03b}")
    print(f"code_offset = {chosen - start}")


if __name__ == "__main__":
    main()
