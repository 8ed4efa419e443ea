"""Waveform reading and single-tone DFT"""

import os

import numpy as np

from .errors import MeasureError


def read_wrdata(path):
    """Return (t, [signals]) from an ngspice wrdata file with one scale column."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no waveform file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")

    # skip the wr_vecnames header
    if not _is_number(lines[0][0]):
        lines = lines[1:]
    if len(lines) < 4:
        raise MeasureError(f"{path}: only {len(lines)} rows")
    width = len(lines[0])
    if width < 2:
        raise MeasureError(f"{path}: no signal column")
    for number, row in enumerate(lines):
        if len(row) != width:
            raise MeasureError(f"{path}: row {number + 1} has {len(row)} columns, not {width}")
    try:
        data = np.array(lines, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite sample")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [data[:, column] for column in range(1, width)]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def phasor(time, signal, freq, t0, t1):
    """Complex peak amplitude A of the tone at freq, signal = Re(A exp(j w t)).

    The signal is taken as piecewise linear between samples and integrated
    exactly, so the uneven steps of a transient need no resampling.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError("time and signal differ in shape")
    if not (t1 > t0):
        raise MeasureError(f"empty window {t0} to {t1}")
    slack = 1e-6 * (t1 - t0)
    if time[0] > t0 + slack or time[-1] < t1 - slack:
        raise MeasureError(
            f"window {t0:.4g} to {t1:.4g} s lies outside the waveform "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    cycles = abs(freq) * (t1 - t0)
    if freq != 0 and (cycles < 1 - 1e-3 or abs(cycles - round(cycles)) > 1e-3):
        raise MeasureError(f"{freq:.6g} Hz is not coherent in a {t1 - t0:.4g} s window")

    # clip to the window, with interpolated end points
    inside = (time > t0) & (time < t1)
    edges = np.interp([t0, t1], time, signal)
    t = np.concatenate(([t0], time[inside], [t1]))
    v = np.concatenate(([edges[0]], signal[inside], [edges[1]]))
    period = t1 - t0

    if freq == 0:
        return complex(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / period)

    # integrate each linear segment against exp(-j w t)
    omega = 2 * np.pi * freq
    a, b = t[:-1] - t0, t[1:] - t0
    va, vb = v[:-1], v[1:]
    slope = (vb - va) / (b - a)
    ea, eb = np.exp(-1j * omega * a), np.exp(-1j * omega * b)
    k = -1j * omega
    total = va * (eb - ea) / k + slope * ((b - a) * eb / k - (eb - ea) / k**2)
    return complex(2 * np.sum(total) / period * np.exp(-1j * omega * t0))


def dbv(amplitude):
    """Decibels of a peak amplitude against 1 V."""
    amplitude = abs(amplitude)
    if amplitude <= 0 or not np.isfinite(amplitude):
        raise MeasureError(f"amplitude {amplitude} has no level in dB")
    return 20 * np.log10(amplitude)


def dbm(amplitude, resistance=50.0):
    """Power in dBm of a sine of this peak amplitude across resistance."""
    return dbv(amplitude) - 10 * np.log10(2 * resistance * 1e-3)


def spectrum(time, signal, t0, t1, points=8192):
    """One-sided peak amplitude spectrum of the window, resampled evenly."""
    if not (t1 > t0) or time[0] > t0 or time[-1] < t1:
        raise MeasureError(f"window {t0:.4g} to {t1:.4g} s lies outside the waveform")
    even = np.linspace(t0, t1, points, endpoint=False)
    values = np.interp(even, time, signal)
    amplitude = np.abs(np.fft.rfft(values)) * 2 / points
    amplitude[0] /= 2
    return np.fft.rfftfreq(points, (t1 - t0) / points), amplitude
