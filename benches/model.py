#!/usr/bin/env python3
"""Chain model against the transistors"""

import json
import math
import os
import re
import sys
import time as clock
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lna_trim  # noqa: E402
from measure import chain_model  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.intercept import iip3_two_levels  # noqa: E402
from measure.chain_model import cubic_from_iip3, dbm_to_amplitude  # noqa: E402
from measure.model_fit import cubic_sign, one_pole, pole_frequency, resonance_fit  # noqa: E402
from measure.noise import BOLTZMANN, T_REFERENCE  # noqa: E402
from measure.spectrum import dbv, phasor, read_wrdata  # noqa: E402

CELLS = ("lna_core", "inductor", "bias", "cml_latch", "mixer", "ifamp")
RF, RF2, LO = 5.21e9, 5.22e9, 5.19e9
IF1, IF2 = RF - LO, RF2 - LO
IM3_LOW, IM3_HIGH = 2 * IF1 - IF2, 2 * IF2 - IF1
RX_IM3 = (2 * RF - RF2, 2 * RF2 - RF)
RX_LEVELS_DBM = (-44.0, -38.0)
LNA_RX_WINDOW = (10e-9, 110e-9)
LO_PHASES = 16
MIXER_LEVELS = (0.01, 0.02)
MIXER_WINDOW = (60e-9, 160e-9)
CHAIN_WINDOW = (100e-9, 200e-9)

# Run two ngspice processes at a time, because sign-off starts this bench once per corner on 8 threads.
PROCESSES = 2


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    """Template values from signoff, with the composite blocks the decks include."""
    values, folder = lna_trim.environment()
    with open(values["@netlist@"]) as handle:
        text = handle.read().lower()
    missing = [cell for cell in CELLS if f".subckt {cell} " not in text]
    if missing:
        fail(f"the netlist lacks {', '.join(missing)}")
    for block in ("divider", "giebel_rx"):
        values[f"@{block}@"] = os.path.join(ROOT, "circuits", block + ".sp")
    return values, folder


def data(folder, name, count):
    """Columns of a wrdata file, exactly count of them."""
    try:
        axis, columns = read_wrdata(os.path.join(folder, name))
    except (MeasureError, ValueError) as error:
        fail(f"{name}: {error}")
    if len(columns) != count:
        fail(f"{name}: {len(columns)} signals, not {count}")
    return axis, columns


def nearest(axis, freq, name):
    index = int(np.argmin(np.abs(axis - freq)))
    if abs(axis[index] - freq) > 1e3:
        fail(f"{name}: no point at {freq / 1e9:.3f} GHz")
    return index


def run_lna(values, folder, code):
    lna_trim.run_deck("model_lna.sp", f"lna_code{code}", dict(values, **lna_trim.bits(code)), folder)


def lna(folder, code):
    """LNA gain, load resonance and input-referred noise at one code, with the channel's bias block."""
    name = f"lna_code{code}"
    freq, (real, imag) = data(folder, name + ".txt.ac", 2)
    gain = real + 1j * imag
    noise_freq, (inoise,) = data(folder, name + ".txt.noise", 1)
    inoise = inoise[nearest(noise_freq, RF, name)]
    try:
        f0, q, _ = resonance_fit(freq, gain)
    except MeasureError as error:
        fail(f"{name}: {error}")
    at_rf = gain[nearest(freq, RF, name)]
    shape = 1.0 / (1.0 + 1j * q * (RF / f0 - f0 / RF))
    print(f"model: lna at code {code:03b}: gain {dbv(at_rf):.2f} dB at 5.21 GHz, centre {f0 / 1e9:.3f} GHz, "
          f"Q {q:.2f}, input noise {inoise * 1e9:.3f} nV/rtHz at the source emf", flush=True)
    return {"a1": abs(at_rf) / abs(shape), "f0": f0, "q": q, "en": inoise / 2}, freq, gain


def run_lna_two_tone(values, folder, code, pin):
    deck = {"@tone1@": f"{RF:g}", "@tone2@": f"{RF2:g}", "@stop@": f"{LNA_RX_WINDOW[1] + 0.05e-9:g}",
            "@pin@": f"{pin:g}", "@step@": "1p", "@reltol@": "1e-5"}
    lna_trim.run_deck("model_lna_two_tone.sp", f"lna_rx_code{code}_{abs(int(pin))}dbm",
                      dict(values, **lna_trim.bits(code), **deck), folder)


def lna_two_tone(folder, code):
    """LNA intercept at the receiver's tones, 10 MHz apart, from both of lna_trim's levels."""
    runs = []
    for pin in lna_trim.LEVELS_DBM:
        name = f"lna_rx_code{code}_{abs(int(pin))}dbm"
        time, (output,) = data(folder, name + ".txt", 1)
        runs.append((pin, time, output))

    # refer each IM3 side to the input against its neighbouring tone, as lna_trim does
    sides = []
    for im3, tone in ((RX_IM3[0], RF), (RX_IM3[1], RF2)):
        points = []
        for pin, time, output in runs:
            ratio = abs(phasor(time, output, tone, *LNA_RX_WINDOW)) / abs(phasor(time, output, im3, *LNA_RX_WINDOW))
            points.append((pin, pin, pin - 20 * math.log10(ratio)))
        try:
            sides.append(iip3_two_levels(points))
        except MeasureError as error:
            fail(f"lna at code {code:03b}, 5.21 and 5.22 GHz: {error}")
    print(f"model: lna at code {code:03b}, 5.21 and 5.22 GHz: IIP3 lower {sides[0][0]:.2f} dBm (slope {sides[0][1]:.2f}), "
          f"upper {sides[1][0]:.2f} dBm (slope {sides[1][1]:.2f})", flush=True)
    return min(sides)[0], runs


def lna_cubic(runs, iip3_dbm, freq, gain, a1):
    """a3 from the intercept at the receiver's spacing, on the side whose IM3 is larger, sign from the phasors."""
    _, time, output = runs[0]
    window = LNA_RX_WINDOW

    # lower side pairs 5.20 GHz with 5.21 GHz, upper side 5.23 GHz with 5.22 GHz
    sides = []
    for im3, near, far in ((RX_IM3[0], RF, RF2), (RX_IM3[1], RF2, RF)):
        path = {f: gain[nearest(freq, f, "lna gain")] for f in (im3, near, far)}
        product = [phasor(time, output, f, *window) for f in (im3, near, far)]
        size = abs(product[0] / product[1])
        sign = cubic_sign(product[0], product[1], product[2], path[near], path[far], path[im3])
        sides.append((size, sign, abs(path[near]) / abs(path[im3])))
    size, sign, lift = max(sides)

    # the intercept sits where y = H (a1 x + a3 x^3) gives IM3 equal to the tone at the output
    amplitude = dbm_to_amplitude(iip3_dbm) / math.sqrt(lift)
    return cubic_from_iip3(a1, amplitude, sign)


def mixer_name(amplitude):
    return f"mixer_{amplitude * 1e3:.0f}mv"


def run_mixer(values, folder, amplitude):
    lna_trim.run_deck("model_mixer.sp", mixer_name(amplitude), dict(values, **{"@amplitude@": f"{amplitude:g}"}),
                      folder)


def mixer_data(folder, amplitude):
    name = mixer_name(amplitude)
    time, columns = data(folder, name + ".txt", 7)
    return time, dict(zip(("rf", "mix_i", "if_i", "if_q", "lo_i", "lo_q", "lo_side"), columns))


def lo_swing(time, signals):
    swing = abs(phasor(time, signals["lo_side"], LO, *MIXER_WINDOW))
    if swing < 0.05:
        fail(f"{swing:.3g} V of LO at the switch gate: the divider did not divide")
    return swing


def mixer(folder):
    """Mixer and IF amplifier gains, intercept and the LO's I/Q phase, driven by the divider."""
    runs = [mixer_data(folder, level) for level in MIXER_LEVELS]
    time, signals = runs[0]
    window = MIXER_WINDOW

    rf = phasor(time, signals["rf"], RF, *window)
    mix = phasor(time, signals["mix_i"], IF1, *window)
    output = phasor(time, signals["if_i"], IF1, *window)
    lo_i = phasor(time, signals["lo_i"], LO, *window)
    lo_q = phasor(time, signals["lo_q"], LO, *window)
    swing = lo_swing(time, signals)

    # Q is driven from the inverted divider output, so it leads I by 90 degrees
    phase = float(np.degrees(np.angle(lo_q / lo_i)))
    error = (phase - 90.0 + 180.0) % 360.0 - 180.0
    found = {
        "gain": abs(mix) / abs(rf),
        "if_gain": abs(output) / abs(mix),
        "phase_error_deg": error,
        "swing": swing,
    }
    print(f"model: mixer {dbv(found['gain']):.2f} dB and IF amplifier {dbv(found['if_gain']):.2f} dB at 20 MHz, "
          f"LO {swing * 1e3:.0f} mV peak per side at the switch gate, Q - I {phase:.2f} deg", flush=True)
    found["runs"] = runs
    return found


def mixer_cubic(runs, path):
    """c3 at the mixer input from both levels, on the side whose IM3 is larger, sign from the phasors."""
    window = MIXER_WINDOW
    sides = {}
    for label, im3, near, far, rf_near in (("lower", IM3_LOW, IF1, IF2, RF), ("upper", IM3_HIGH, IF2, IF1, RF2)):
        points, products = [], []
        for time, signals in runs:
            tone_in = abs(phasor(time, signals["rf"], rf_near, *window))
            product = [phasor(time, signals["if_i"], f, *window) for f in (im3, near, far)]
            fund_out = dbv(product[1] / path(near))
            im3_out = dbv(product[0] / path(im3))
            pin = dbv(tone_in)
            points.append((pin, pin, pin - (fund_out - im3_out)))
            products.append(product)
        try:
            iip3, slope = iip3_two_levels(points)
        except MeasureError as error:
            fail(f"mixer intercept, {label} side: {error}")
        sign = cubic_sign(*products[0], path(near), path(far), path(im3))
        print(f"model: mixer and IF amplifier intercept {iip3:.2f} dBV at the mixer input, {label} side, "
              f"slope {slope:.2f}", flush=True)
        sides[label] = (iip3, sign)
    iip3, sign = min(sides.values())
    return cubic_from_iip3(1.0, 10 ** (iip3 / 20), sign)


def frozen_phases(runs):
    """Half the switch gate difference at evenly spaced phases of the last LO period in the window."""
    time, signals = runs[0]
    period = 1 / LO
    moments = MIXER_WINDOW[1] - period + period * np.arange(LO_PHASES) / LO_PHASES
    return np.interp(moments, time, signals["lo_i"]) / 2


def run_mixer_noise(values, folder):
    """The mixer run at the lower level, then the frozen-LO noise run at its gate values."""
    amplitude = MIXER_LEVELS[0]
    run_mixer(values, folder, amplitude)
    runs = [mixer_data(folder, amplitude)]
    lo_swing(*runs[0])
    holds = frozen_phases(runs)
    listed = " ".join(f"({hold:.5f})" for hold in holds)
    log = lna_trim.run_deck("model_mixer_noise.sp", "mixer_noise",
                            dict(values, **{"@peak@": f"{np.max(holds):.5f}", "@holds@": listed}), folder)
    return holds, log


def mixer_noise(folder, holds, log):
    """Poles with the LO held at its peak, and output noise averaged over frozen LO phases."""
    name = "mixer_noise"
    freq, (z_mix, a_if) = data(folder, name + ".txt.ac", 2)
    densities = [float(found) for found in re.findall(r"frozen phase \d+: .* output noise (\S+) V/rtHz", log)]
    if len(densities) != len(holds):
        fail(f"{name}: {len(densities)} frozen-phase noise figures in the log, not {len(holds)}")
    try:
        mixer_pole = pole_frequency(freq, z_mix)
        if_pole = pole_frequency(freq, a_if)
    except MeasureError as error:
        fail(f"{name}: {error}")
    onoise = math.sqrt(float(np.mean(np.square(densities))))
    peak = densities[int(np.argmax(np.abs(holds)))]
    print(f"model: mixer output pole {mixer_pole / 1e6:.1f} MHz, IF amplifier pole {if_pole / 1e6:.1f} MHz", flush=True)
    print(f"model: output noise {onoise * 1e9:.1f} nV/rtHz at 20 MHz, the mean power of .noise runs with the LO frozen "
          f"at {len(holds)} phases of its period, which counts the switching pair near the crossings "
          f"({peak * 1e9:.1f} nV/rtHz held at the peak, {min(densities) * 1e9:.1f} to {max(densities) * 1e9:.1f} over the phases)",
          flush=True)
    return mixer_pole, if_pole, onoise


def run_chain(values, folder, code, pin):
    lna_trim.run_deck("model_chain.sp", f"chain_code{code}_{abs(int(pin))}dbm",
                      dict(values, **lna_trim.bits(code), **{"@pin@": f"{pin:g}"}), folder)


def chain(folder, code):
    """Conversion gain and receiver intercept of the transistor chain at the trimmed code."""
    window = CHAIN_WINDOW
    levels = []
    for pin in RX_LEVELS_DBM:
        name = f"chain_code{code}_{abs(int(pin))}dbm"
        time, (emf, if_i) = data(folder, name + ".txt", 2)
        incident = abs(phasor(time, emf, RF, *window)) / 2
        amplitudes = {f: abs(phasor(time, if_i, abs(f - LO), *window)) for f in (RF, RF2) + RX_IM3}
        levels.append((pin, incident, amplitudes))
    pin, incident, amplitudes = levels[0]
    gain_db = dbv(amplitudes[RF]) - dbv(incident)

    # refer each IM3 side to the input against its neighbouring tone
    sides = []
    for im3, tone in ((RX_IM3[0], RF), (RX_IM3[1], RF2)):
        points = [(pin, pin, pin - 20 * math.log10(found[tone] / found[im3])) for pin, _, found in levels]
        try:
            sides.append(iip3_two_levels(points))
        except MeasureError as error:
            fail(f"transistor chain at code {code:03b}: {error}")
    print(f"model: transistor chain at code {code:03b}: gain {gain_db:.2f} dB at {pin:g} dBm, receiver IIP3 lower "
          f"{sides[0][0]:.2f} dBm (slope {sides[0][1]:.2f}), upper {sides[1][0]:.2f} dBm (slope {sides[1][1]:.2f})",
          flush=True)
    return gain_db, min(sides)[0]


def timed(name, job, *arguments):
    began = clock.perf_counter()
    result = job(*arguments)
    print(f"model: {name} done in {clock.perf_counter() - began:.0f} s", flush=True)
    return result


def run_all(jobs):
    """Run the jobs PROCESSES at a time, in the order given, and return their results by name."""
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = {name: pool.submit(timed, name, *job) for name, job in jobs.items()}
        done, _ = wait(futures.values(), return_when=FIRST_EXCEPTION)
        failed = [future.exception() for future in done if future.exception() is not None]
        if failed:
            pool.shutdown(cancel_futures=True)
            raise failed[0]
    return {name: future.result() for name, future in futures.items()}


def main():
    values, folder = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"model at {corner}: block runs, the chain model and the transistor chain", flush=True)
    code = lna_trim.recorded_code(corner)
    print(f"model: sinker code {code:03b} recorded for {corner}", flush=True)

    # Run code 000 only on request. Its coefficients go to the model records (make model-im3) and
    # to no figure of this bench.
    sinker_off = os.environ.get("MODEL_SINKER_OFF", "0")
    if sinker_off not in ("0", "1"):
        fail(f"MODEL_SINKER_OFF {sinker_off!r} is neither 0 nor 1")
    codes = sorted({code, 0}) if sinker_off == "1" else [code]

    # transistor runs, longest first
    jobs = {}
    for pin in RX_LEVELS_DBM:
        jobs[f"chain_code{code}_{abs(int(pin))}dbm"] = (run_chain, values, folder, code, pin)
    jobs[f"{mixer_name(MIXER_LEVELS[0])} and mixer_noise"] = (run_mixer_noise, values, folder)
    for level in MIXER_LEVELS[1:]:
        jobs[mixer_name(level)] = (run_mixer, values, folder, level)
    for each in codes:
        for pin in lna_trim.LEVELS_DBM:
            jobs[f"lna_rx_code{each}_{abs(int(pin))}dbm"] = (run_lna_two_tone, values, folder, each, pin)
        jobs[f"lna_code{each}"] = (run_lna, values, folder, each)
    print(f"model: {len(jobs)} transistor jobs, {PROCESSES} at a time", flush=True)
    holds, noise_log = run_all(jobs)[f"{mixer_name(MIXER_LEVELS[0])} and mixer_noise"]

    # lna: intercept at the receiver's tones, then gain, resonance and noise
    blocks, intercepts = {}, {}
    for each in codes:
        block, freq, gain = lna(folder, each)
        intercepts[each], runs = lna_two_tone(folder, each)
        block["a3"] = lna_cubic(runs, intercepts[each], freq, gain, block["a1"])
        blocks[each] = block
    lna_on, lna_iip3 = blocks[code], intercepts[code]

    # mixer and IF amplifier driven by the divider, then frozen for noise
    found = mixer(folder)
    mixer_pole, if_pole, onoise = mixer_noise(folder, holds, noise_log)
    path = lambda f: one_pole(f, mixer_pole) * one_pole(f, if_pole)  # noqa: E731
    c3 = mixer_cubic(found["runs"], path)
    gain_20 = found["gain"] * found["if_gain"]

    params = {
        "lna_a1": lna_on["a1"], "lna_a3": lna_on["a3"], "lna_f0": lna_on["f0"], "lna_q": lna_on["q"],
        "lna_en": lna_on["en"],
        "mix_gc": found["gain"] / abs(one_pole(IF1, mixer_pole)), "mix_c3": c3, "mix_fp": mixer_pole,
        # white noise at the mixer input folds from both sidebands, so it carries half the output noise
        "mix_en": onoise / (math.sqrt(2) * gain_20),
        "if_a0": found["if_gain"] / abs(one_pole(IF1, if_pole)), "if_fp": if_pole,
        "lo_freq": LO, "lo_phase_error_deg": found["phase_error_deg"],
    }
    record = {"corner": corner, "code": code, "trimmed": params}
    if sinker_off == "1":
        record["sinker_off"] = dict(params, **{f"lna_{key}": blocks[0][key] for key in ("a1", "a3", "f0", "q", "en")})
    with open(os.path.join(folder, "model_params.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    for key, value in params.items():
        print(f"model: {key} {value:.5g}")

    # model, then the transistor chain it is compared with
    try:
        vvp = chain_model.compile_model(folder)
        model_cg = chain_model.conversion_gain_db(vvp, params, folder)
        rx_iip3, slope = chain_model.receiver_iip3(vvp, params, folder, levels_dbm=RX_LEVELS_DBM)
        nf = chain_model.noise_figure_db(vvp, params, folder)
    except MeasureError as error:
        fail(f"chain model: {error}")
    transistor_cg, transistor_iip3 = chain(folder, code)
    lna_nf = 10 * math.log10(1 + (2 * lna_on["en"]) ** 2 / (4 * BOLTZMANN * T_REFERENCE * 50))
    print(f"model: LNA NF {lna_nf:.2f} dB and IIP3 {lna_iip3:.2f} dBm at 5.21 and 5.22 GHz, code {code:03b}; "
          f"receiver IIP3 slope {slope:.2f}")
    print("model: nf_db is a double-sideband noise figure, from .noise estimates carried through the model")

    print(f"code = {code}")
    print(f"lna_iip3_dbm = {lna_iip3:.2f}")
    print(f"model_cg_db = {model_cg:.3f}")
    print(f"chain_cg_db = {transistor_cg:.3f}")
    print(f"cg_error_db = {abs(model_cg - transistor_cg):.3f}")
    print(f"rx_iip3_dbm = {rx_iip3:.2f}")
    print(f"chain_iip3_dbm = {transistor_iip3:.2f}")
    print(f"iip3_error_db = {abs(rx_iip3 - transistor_iip3):.2f}")
    print(f"nf_db = {nf:.2f}")


if __name__ == "__main__":
    main()
