"""Chain model driver"""

import glob
import math
import os
import shutil
import subprocess
import time as clock

import numpy as np

from .errors import MeasureError, SlopeError
from .intercept import iip3_two_levels
from .spectrum import phasor, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
IVERILOG = os.environ.get("IVERILOG", "iverilog")

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0
SOURCE_RESISTANCE = 50.0
SOURCE_NOISE = math.sqrt(BOLTZMANN * T_REFERENCE * SOURCE_RESISTANCE)

PARAMETERS = ("lna_a1", "lna_a3", "lna_f0", "lna_q", "lna_en",
              "mix_gc", "mix_c3", "mix_fp", "mix_en",
              "if_a0", "if_fp", "lo_freq", "lo_phase_error_deg")
POSITIVE = ("lna_f0", "lna_q", "mix_fp", "if_fp", "lo_freq")
NOT_NEGATIVE = ("lna_en", "mix_en")
NOISE_SOURCES = ("source", "lna", "mixer")

STEP = 2e-12
RECORD_STEP = 100e-12
SEED = 1
SETTLE = 100e-9

GAIN_TONE = (5.21e9, 2e-3)
GAIN_WINDOW = 1e-6
IIP3_TONES = (5.21e9, 5.22e9)
IIP3_WINDOW = 200e-9
IIP3_FLOOR_MARGIN_DB = 20.0
NOISE_STEP = 10e-12
NOISE_BAND = (10e6, 30e6)
NOISE_LENGTH = 20e-6
NOISE_SEGMENT = 1e-6


# Levels and intercepts
def dbm_to_amplitude(power_dbm):
    """Incident peak amplitude of a tone of this available power from the 50 ohm port."""
    return math.sqrt(2 * SOURCE_RESISTANCE * 1e-3 * 10 ** (power_dbm / 10))


def amplitude_to_dbm(amplitude):
    """Available power of a tone of this incident peak amplitude."""
    if not amplitude > 0 or not math.isfinite(amplitude):
        raise MeasureError(f"amplitude {amplitude} has no level in dBm")
    return 10 * math.log10(amplitude**2 / (2 * SOURCE_RESISTANCE) / 1e-3)


def cubic_from_iip3(a1, iip3_amplitude, sign):
    """a3 of w = a1 x + a3 x^3 whose intercept lies at input amplitude iip3_amplitude."""
    if sign not in (-1, 1):
        raise MeasureError(f"sign {sign} is neither -1 nor 1")
    if not iip3_amplitude > 0 or not math.isfinite(iip3_amplitude) or not math.isfinite(a1):
        raise MeasureError(f"no cubic term for a1 {a1} and an intercept at {iip3_amplitude} V")
    return sign * 4 * abs(a1) / (3 * iip3_amplitude**2)


def iip3_from_cubic(a1, a3):
    """Input amplitude of the intercept of w = a1 x + a3 x^3."""
    if a3 == 0 or a1 == 0 or not math.isfinite(a1 / a3):
        raise MeasureError(f"a1 {a1} and a3 {a3} have no intercept")
    return math.sqrt(4 * abs(a1) / (3 * abs(a3)))


# Build
def compile_model(folder, source=MODEL, iverilog=IVERILOG):
    """Compile the model with iverilog -g2012 and return the path of the vvp file."""
    compiler = shutil.which(iverilog)
    if compiler is None:
        raise MeasureError(f"{iverilog} is not installed")
    files = sorted(glob.glob(os.path.join(source, "*.sv")))
    if not files:
        raise MeasureError(f"{source} holds no model files")

    os.makedirs(folder, exist_ok=True)
    output = os.path.join(folder, "chain_model.vvp")
    if os.path.exists(output):
        os.remove(output)
    result = subprocess.run([compiler, "-g2012", "-s", "testbench", "-o", output] + files,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "chain_model.compile.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(output):
        raise MeasureError(f"iverilog failed on {source}:\n{result.stderr.strip()}")
    if result.stderr.strip():
        print(f"chain_model: iverilog warnings:\n{result.stderr.strip()}")
    print(f"chain_model: compiled {len(files)} files into {output}")
    return output


def runtime_of(vvp):
    """The vvp runtime named on the first line of the compiled file."""
    try:
        with open(vvp) as handle:
            first = handle.readline()
    except OSError as error:
        raise MeasureError(f"{vvp}: {error.strerror}") from None
    if not first.startswith("#!"):
        raise MeasureError(f"{vvp} is not a compiled model")
    runtime = first[2:].strip()
    if not os.access(runtime, os.X_OK):
        raise MeasureError(f"{vvp} names the runtime {runtime}, which cannot be run")
    return runtime


# Run
def check_params(params):
    """Refuse a parameter set with a key missing, an extra key or a value out of range."""
    missing = [key for key in PARAMETERS if key not in params]
    extra = sorted(set(params) - set(PARAMETERS))
    if missing or extra:
        raise MeasureError(f"model parameters: missing {missing}, unknown {extra}")
    for key in PARAMETERS:
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise MeasureError(f"model parameter {key} = {value!r} is not a number")
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {key} = {value} is not finite")
    for key in POSITIVE:
        if not params[key] > 0:
            raise MeasureError(f"model parameter {key} = {params[key]} must be positive")
    for key in NOT_NEGATIVE:
        if params[key] < 0:
            raise MeasureError(f"model parameter {key} = {params[key]} is negative")


def femtoseconds(value, what):
    count = round(value * 1e15)
    if not math.isfinite(value) or abs(value * 1e15 - count) > 1e-6 * max(1, abs(count)):
        raise MeasureError(f"{what} {value} s is not a whole number of femtoseconds")
    return count


def run_model(vvp, plusargs, folder, name):
    """Run the compiled model and return its log, refusing a failed run."""
    runtime = runtime_of(vvp)
    command = [runtime, "-n", os.path.abspath(vvp)] + [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise MeasureError(f"model run {name} failed with exit code {result.returncode}:\n{log.strip()}")
    return log


def read_record(path, rows, first_time, record_step):
    """Read the testbench's record and refuse a short, garbled or misplaced one."""
    time, signals = read_wrdata(path)
    if len(signals) != 2:
        raise MeasureError(f"{path}: {len(signals)} signals, not if_i and if_q")
    if len(time) != rows:
        raise MeasureError(f"{path}: {len(time)} rows, not {rows}")
    expected = first_time + record_step * np.arange(rows)
    if np.max(np.abs(time - expected)) > 0.01 * record_step:
        raise MeasureError(f"{path}: time stamps do not fall on the {record_step:g} s record grid")
    return time, signals[0], signals[1]


def simulate(vvp, params, tones, folder, name, noise=(), stop=None, record=(SETTLE, SETTLE + GAIN_WINDOW),
             step=STEP, record_step=RECORD_STEP, seed=SEED):
    """Run the chain on up to two tones and return (time, if_i, if_q) over the record window.

    tones is a list of (freq_hz, incident_amplitude_v) and noise a set drawn from
    NOISE_SOURCES. Each row of the record is the mean of the samples in one record step.
    """
    check_params(params)
    tones = list(tones)
    if len(tones) > 2:
        raise MeasureError(f"the source has two tones, not {len(tones)}")
    nyquist = 0.5 / step
    for freq, amplitude in tones:
        if not (math.isfinite(freq) and math.isfinite(amplitude)) or not 0 < freq < nyquist:
            raise MeasureError(f"tone ({freq}, {amplitude}) is not a number below {nyquist:g} Hz")
    if not params["lna_f0"] < nyquist or not params["lo_freq"] < nyquist:
        raise MeasureError(f"a {step:g} s step cannot carry the LNA centre or the LO")
    noise = set(noise)
    unknown = noise - set(NOISE_SOURCES)
    if unknown:
        raise MeasureError(f"unknown noise sources {sorted(unknown)}")
    if not isinstance(seed, int) or isinstance(seed, bool) or not 0 <= seed < 2**26:
        raise MeasureError(f"seed {seed!r} is not a whole number from 0 to 2^26")

    # lay out the record on the sample grid
    start, end = record
    stop = end if stop is None else stop
    step_fs = femtoseconds(step, "sample step")
    record_fs = femtoseconds(record_step, "record step")
    start_fs = femtoseconds(start, "record start")
    span_fs = femtoseconds(end - start, "record length")
    stop_fs = femtoseconds(stop, "stop time")
    if step_fs < 2 or step_fs % 2:
        raise MeasureError(f"sample step {step} s is not an even number of femtoseconds")
    if record_fs % step_fs or start_fs % step_fs or stop_fs % step_fs:
        raise MeasureError(f"record step, record start and stop must be whole sample steps of {step} s")
    if span_fs <= 0 or span_fs % record_fs or start_fs < step_fs or stop_fs < start_fs + span_fs:
        raise MeasureError(f"record {start} to {end} s in steps of {record_step} s does not fit a {stop} s run")
    rows = span_fs // record_fs
    per_row = record_fs // step_fs
    first_time = (start_fs / step_fs + (per_row - 1) / 2) * step

    os.makedirs(folder, exist_ok=True)
    output = os.path.join(folder, name + ".txt")
    if os.path.exists(output):
        os.remove(output)
    padded = tones + [(1e9, 0.0)] * (2 - len(tones))
    plusargs = {
        "dt": repr(step), "stop": repr(float(stop)),
        "record_start": repr(float(start)), "record_stop": repr(float(end)), "record_step": repr(record_step),
        "out": name + ".txt", "seed": str(seed),
        "tone1_freq": repr(float(padded[0][0])), "tone1_amp": repr(float(padded[0][1])),
        "tone2_freq": repr(float(padded[1][0])), "tone2_amp": repr(float(padded[1][1])),
    }
    for source in NOISE_SOURCES:
        plusargs["noise_" + source] = "1" if source in noise else "0"
    for key in PARAMETERS:
        plusargs[key] = repr(float(params[key]))

    began = clock.perf_counter()
    log = run_model(vvp, plusargs, folder, name)
    elapsed = clock.perf_counter() - began
    if f"model: {rows} rows written" not in log:
        raise MeasureError(f"model run {name} did not report its {rows} rows:\n{log.strip()}")
    print(f"chain_model: {name}, {stop * 1e6:.3g} us at {step * 1e12:g} ps, "
          f"noise {', '.join(sorted(noise)) or 'off'}, {elapsed:.1f} s", flush=True)
    return read_record(output, rows, first_time, record_step)


# Figures
def conversion_gain_db(vvp, params, folder, name="conversion_gain"):
    """Gain from the incident voltage of a 2 mV tone at 5.21 GHz to the IF tone on I."""
    freq, amplitude = GAIN_TONE
    check_params(params)
    intermediate = abs(freq - params["lo_freq"])
    window = (SETTLE, SETTLE + GAIN_WINDOW)
    time, if_i, _ = simulate(vvp, params, [GAIN_TONE], folder, name,
                             record=(window[0] - 1e-9, window[1] + 1e-9))
    tone = abs(phasor(time, if_i, intermediate, *window))
    if not tone > 0:
        raise MeasureError(f"{name}: no IF tone on I")
    gain = 20 * math.log10(tone / amplitude)
    print(f"chain_model: conversion gain {gain:.3f} dB, {freq / 1e9:g} GHz to {intermediate / 1e6:g} MHz on I")
    return gain


def receiver_iip3(vvp, params, folder, levels_dbm=(-50.0, -44.0), name="iip3"):
    """Receiver IIP3 from two tones at 5.21 and 5.22 GHz, each level the available power per tone.

    Both IM3 sides are referred to the input against their neighbouring tone, as the
    LNA trim does, and the side with the lower intercept is returned as (iip3_dbm, slope).
    A slope outside 3 +/- 0.5 or an IM3 near the numerical floor is refused.
    """
    check_params(params)
    lo = params["lo_freq"]
    f1, f2 = IIP3_TONES
    sides = {"lower": (2 * f1 - f2, f1), "upper": (2 * f2 - f1, f2)}
    # bins between the products hold only the numerical floor
    empty = [abs(f1 - lo) + 0.5 * (f2 - f1) * k for k in (-1, 1, 3)]
    window = (SETTLE, SETTLE + IIP3_WINDOW)

    # two-tone runs
    levels = []
    for pin in levels_dbm:
        amplitude = dbm_to_amplitude(pin)
        time, if_i, _ = simulate(vvp, params, [(f1, amplitude), (f2, amplitude)], folder,
                                 f"{name}_{abs(pin):g}dbm", record=(window[0] - 1e-9, window[1] + 1e-9))
        amplitudes = {freq: abs(phasor(time, if_i, abs(freq - lo), *window))
                      for freq in (f1, f2, 2 * f1 - f2, 2 * f2 - f1)}
        floor = max(abs(phasor(time, if_i, freq, *window)) for freq in empty)
        levels.append((pin, amplitudes, floor))

    # intercept of each side
    results = {}
    for side, (product, tone) in sides.items():
        points = []
        for pin, amplitudes, floor in levels:
            if not amplitudes[product] > floor * 10 ** (IIP3_FLOOR_MARGIN_DB / 20):
                raise MeasureError(f"{name}: {side} IM3 at {pin:g} dBm lies within "
                                   f"{IIP3_FLOOR_MARGIN_DB:g} dB of the floor, so there is no intercept")
            points.append((pin, pin, pin - 20 * math.log10(amplitudes[tone] / amplitudes[product])))
        try:
            results[side] = iip3_two_levels(points)
        except SlopeError as error:
            raise SlopeError(f"{name}: {side} side refused, {error}") from None
        print(f"chain_model: receiver IIP3 {side} side {results[side][0]:.2f} dBm, slope {results[side][1]:.2f}")
    return min(results.values())


def band_power(time, signal, band, segment):
    """Noise density of each segment of the record averaged over the band, in V^2/Hz."""
    spacing = np.diff(time)
    if np.max(np.abs(spacing - spacing[0])) > 1e-3 * spacing[0]:
        raise MeasureError("the noise record is not evenly spaced")
    rate = 1 / spacing[0]
    length = int(round(segment * rate))
    count = len(signal) // length
    if count < 4:
        raise MeasureError(f"{len(signal)} samples hold {count} segments of {segment:g} s, not 4 or more")
    freq = np.fft.rfftfreq(length, 1 / rate)
    inside = (freq >= band[0] - 1e-6 * band[0]) & (freq <= band[1] + 1e-6 * band[1])
    if inside.sum() < 2 or band[1] >= rate / 2:
        raise MeasureError(f"band {band[0]:g} to {band[1]:g} Hz holds too few bins of a {segment:g} s segment")

    # one-sided periodogram of each segment, mean removed
    blocks = np.reshape(signal[:count * length], (count, length))
    blocks = blocks - blocks.mean(axis=1, keepdims=True)
    density = 2 * np.abs(np.fft.rfft(blocks, axis=1)) ** 2 / (rate * length)
    return density[:, inside].mean(axis=1)


def noise_figure_db(vvp, params, folder, band=NOISE_BAND, length=NOISE_LENGTH, segment=NOISE_SEGMENT,
                    step=NOISE_STEP, seed=SEED, name="noise"):
    """Cascaded noise figure of the chain from its I output, with no tone.

    The I output's noise density over the band with every noise source on is divided
    by the same with the source noise alone. The noise at both sidebands of the LO folds
    onto the IF, so this is the double-sideband noise figure. The 10 ps default step
    still puts the Nyquist frequency above every product of the chain.
    """
    record = (SETTLE, SETTLE + length)
    outputs = {}
    for label, sources in (("all", NOISE_SOURCES), ("source", ("source",))):
        time, if_i, _ = simulate(vvp, params, [], folder, f"{name}_{label}", noise=sources,
                                 record=record, step=step, seed=seed)
        outputs[label] = if_i

    # The runs share the source's noise sequence, so their difference is the added noise
    # alone. Summing its density with the source's drops the cross term between the two,
    # which is zero on average but would double the scatter of the ratio.
    source = band_power(time, outputs["source"], band, segment)
    added = band_power(time, outputs["all"] - outputs["source"], band, segment)
    if not source.sum() > 0:
        raise MeasureError(f"{name}: no source noise at the output in the band")
    factor = 1 + added.sum() / source.sum()
    print(f"chain_model: I output noise {math.sqrt(source.mean()):.4g} V/sqrt(Hz) from the source, "
          f"{math.sqrt(added.mean()):.4g} V/sqrt(Hz) added")

    # scatter, leaving out one segment at a time
    partial = 1 + (added.sum() - added) / (source.sum() - source)
    count = len(partial)
    spread = math.sqrt((count - 1) / count * np.sum((partial - partial.mean()) ** 2))
    nf = 10 * math.log10(factor)
    print(f"chain_model: cascaded NF {nf:.3f} dB (double sideband), scatter {10 / math.log(10) * spread / factor:.3f} dB "
          f"over {count} segments, {band[0] / 1e6:g} to {band[1] / 1e6:g} MHz")
    return nf
