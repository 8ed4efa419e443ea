"""Phase noise from the impulse sensitivity function"""

import math
import os
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError
from .spectrum import phasor, read_wrdata

LARGEST_STEP = 0.25e-12
STEP_TOLERANCE = 1e-3
FEWEST_CROSSINGS = 3


def impulse_times(step, start, period, spacing, phases=32):
    """Impulse times on the step grid, each one period/phases later in phase.

    The gap between impulses is spacing rounded to a whole number of periods.
    Give the period the unperturbed oscillator actually runs at, because a
    relative error e in it moves impulse k by k (gap / period) e of a period.
    """
    if not (0 < step <= LARGEST_STEP * (1 + 1e-9)):
        raise MeasureError(f"step {step:.4g} s is not a fixed step of 0.25 ps or less")
    if not (period > 0 and spacing >= period and start >= 0 and phases >= 1):
        raise MeasureError(f"no impulse train for period {period:.4g} s, spacing {spacing:.4g} s")
    if period / phases < 2 * step:
        raise MeasureError(f"{phases} phases of a {period:.4g} s period do not fit a {step:.4g} s step")

    # walk one phase further at every impulse
    gap = round(spacing / period) * period
    wanted = start + np.arange(phases) * (gap + period / phases)
    index = np.round(wanted / step).astype(np.int64)
    if index[0] < 2:
        raise MeasureError("the first impulse must start two steps after time zero")
    return index * step


def impulse_source(instance, node, times, step, charge, reference="0"):
    """B-source text that puts charge into node at each time, as a triangle two steps wide.

    ngspice puts a breakpoint at every corner of an independent PWL source and
    cuts the step after it to a tenth, so the same table is given to a B source,
    which sets no breakpoints. A triangle two steps wide delivers exactly its
    area at its centre under the trapezoidal rule at a fixed step, whatever the
    offset of the simulator's grid. The table ends on a flat segment, because
    the B-source pwl function extrapolates its last slope.
    """
    if not instance.lower().startswith("b"):
        raise MeasureError(f"{instance} is not a B-source name")
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) == 0 or np.any(np.diff(times) <= 2 * step):
        raise MeasureError("impulse times must increase by more than two steps")
    if times[0] <= step or not math.isfinite(charge):
        raise MeasureError("impulses must start after time zero with a finite charge")
    index = np.round(times / step).astype(np.int64)
    if np.any(np.abs(index * step - times) > 1e-6 * step):
        raise MeasureError("impulse times are not on the step grid")

    # list the corners on the grid
    peak = charge / step
    points = ["0,0"]
    for centre in index:
        points.append(f"{(centre - 1) * step:.15g},0")
        points.append(f"{centre * step:.15g},{peak:.12g}")
        points.append(f"{(centre + 1) * step:.15g},0")
    points.append(f"{(index[-1] + 2) * step:.15g},0")
    lines = [f"{instance} {reference} {node} i=pwl(time,"]
    for first in range(0, len(points), 6):
        lines.append("+ " + ", ".join(points[first:first + 6]) + ("," if first + 6 < len(points) else ")"))
    return "\n".join(lines) + "\n"


def read_named(path):
    """Return (time, {name: signal}) from a wrdata file written with wr_vecnames."""
    time, signals = read_wrdata(path)
    with open(path) as handle:
        names = handle.readline().split()
    if not names or names[0] != "time":
        raise MeasureError(f"{os.path.basename(path)}: no time header, write it with wr_vecnames and wr_singlescale")
    if len(names) != len(signals) + 1:
        raise MeasureError(f"{os.path.basename(path)}: header names {len(names)} columns, data has {len(signals) + 1}")
    return time, dict(zip(names[1:], signals))


def _checked_waveforms(time, *signals):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or any(signal.shape != time.shape for signal in signals):
        raise MeasureError("time and signals differ in length")
    if len(time) < 4:
        raise MeasureError(f"only {len(time)} samples")
    if not all(np.all(np.isfinite(values)) for values in [time] + signals):
        raise MeasureError("NaN or infinite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, signals


def rising_crossings(time, signal, level=0.0):
    """Times where signal rises through level, interpolated linearly."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def oscillation(time, signal, t0, t1, level=0.0):
    """Mean period and fundamental amplitude between the rising crossings inside t0 to t1."""
    time, (signal,) = _checked_waveforms(time, signal)
    crossings = rising_crossings(time, signal, level)
    crossings = crossings[(crossings >= t0) & (crossings <= t1)]
    if len(crossings) < FEWEST_CROSSINGS:
        raise MeasureError(f"{len(crossings)} rising crossings from {t0:.4g} to {t1:.4g} s")
    cycles = len(crossings) - 1
    period = (crossings[-1] - crossings[0]) / cycles
    amplitude = abs(phasor(time, signal, 1 / period, crossings[0], crossings[-1]))
    return period, amplitude


def isf(time, reference, perturbed, impulses, charge, step, spacing=None, settled=0.5, level=0.0):
    """Phases (rad) and sensitivity dphi/dq (rad/C) of the perturbed copy at each impulse.

    Phase 0 is a rising crossing of the reference copy through level, and a
    positive sensitivity means the charge advances the phase. Each phase step
    is the mean shift of the crossings in the last settled fraction of the gap
    after the impulse, less that of the same window before it. The gap after the
    last impulse is spacing, or the gap before it when spacing is None.
    """
    time, (reference, perturbed) = _checked_waveforms(time, reference, perturbed)
    impulses = np.asarray(impulses, dtype=float)
    if impulses.ndim != 1 or len(impulses) == 0 or np.any(np.diff(impulses) <= 0):
        raise MeasureError("impulse times must increase")
    if not (math.isfinite(charge) and charge != 0):
        raise MeasureError(f"charge {charge} is not a nonzero number")
    if not (0 < settled < 1):
        raise MeasureError(f"settled fraction {settled} is not between 0 and 1")
    if spacing is None:
        if len(impulses) < 2:
            raise MeasureError("one impulse needs the spacing after it")
        spacing = impulses[-1] - impulses[-2]

    # set the windows before the first impulse and after every one
    ends = np.append(impulses, impulses[-1] + spacing)
    gaps = np.diff(ends, prepend=impulses[0] - (ends[1] - ends[0]))
    starts = ends - settled * gaps
    stops = ends - 2 * step
    if time[0] > starts[0] or time[-1] < ends[-1]:
        raise MeasureError(
            f"waveform {time[0]:.4g} to {time[-1]:.4g} s is too short for impulses "
            f"from {starts[0]:.4g} to {ends[-1]:.4g} s")

    # find the crossings of both copies
    crossings = rising_crossings(time, reference, level)
    moved = rising_crossings(time, perturbed, level)
    if len(crossings) < 2 or len(moved) < 2:
        raise MeasureError("too few zero crossings in the waveform")
    period = np.median(np.diff(crossings))

    # refuse a step that varies near an impulse
    for moment in impulses:
        near = (time >= moment - period) & (time <= moment + period)
        steps = np.diff(time[near])
        if len(steps) == 0 or np.any(np.abs(steps - step) > STEP_TOLERANCE * step):
            worst = steps[np.argmax(np.abs(steps - step))] if len(steps) else float("nan")
            raise MeasureError(f"step near the impulse at {moment:.6g} s is {worst:.4g} s, not {step:.4g} s")

    # average the shift of the perturbed copy in each window
    shifts = []
    periods = []
    for start, stop in zip(starts, stops):
        inside = crossings[(crossings >= start) & (crossings <= stop)]
        count = np.count_nonzero((moved >= start) & (moved <= stop))
        if len(inside) < FEWEST_CROSSINGS or count < FEWEST_CROSSINGS:
            raise MeasureError(
                f"{min(len(inside), count)} zero crossings from {start:.4g} to {stop:.4g} s, "
                f"fewer than {FEWEST_CROSSINGS}")
        nearest = np.clip(np.searchsorted(moved, inside), 1, len(moved) - 1)
        nearest = np.where(np.abs(moved[nearest - 1] - inside) < np.abs(moved[nearest] - inside),
                           nearest - 1, nearest)
        shift = moved[nearest] - inside
        if np.any(np.abs(shift) > period / 4):
            raise MeasureError(f"perturbed copy moved by more than a quarter period from {start:.4g} s")
        shifts.append(np.mean(shift))
        periods.append((inside[-1] - inside[0]) / (len(inside) - 1))
    shifts = np.array(shifts)
    periods = np.array(periods)

    # read each impulse's phase against the reference crossings
    last = np.searchsorted(crossings, impulses, side="right") - 1
    if np.any(last < 0) or np.any(last + 1 >= len(crossings)):
        raise MeasureError("an impulse lies outside the reference crossings")
    phases = 2 * np.pi * (impulses - crossings[last]) / (crossings[last + 1] - crossings[last])

    # Move each phase by the shift the earlier impulses left, because the
    # perturbed copy is hit at its own phase. Without this, the ISF picks up
    # an error that grows with the charge (3 % of its peak at 1 % of q_max in
    # the ideal tank).
    phases = phases - 2 * np.pi * shifts[:-1] / periods[:-1]

    # turn the time shift into a phase step, a delay being a negative step
    steps = -2 * np.pi * (shifts[1:] / periods[1:] - shifts[:-1] / periods[:-1])
    return np.mod(phases, 2 * np.pi), steps / charge


def gamma(sensitivity, q_max):
    """Hajimiri's normalised ISF, dphi/dq times the charge swing q_max."""
    return np.asarray(sensitivity, dtype=float) * q_max


@dataclass
class NoiseSource:
    """A noise current that enters one node and may leave another.

    phase holds the phases (rad) of the densities white and flicker, in A^2/Hz
    and A^2/Hz at 1 Hz, from the instantaneous bias. enters and leaves are
    (phases, dphi/dq) of the nodes the current flows into and out of.
    """
    name: str
    phase: object
    white: object
    enters: tuple
    leaves: tuple = None
    flicker: object = None


def _periodic_mean(phase, values):
    order = np.argsort(phase)
    phase = np.append(phase[order], phase[order][0] + 2 * np.pi)
    values = np.append(values[order], values[order][0])
    return np.trapezoid(values, phase) / (2 * np.pi)


def _weighting(source, phase):
    weight = np.zeros_like(phase)
    for sign, samples in ((1.0, source.enters), (-1.0, source.leaves)):
        if samples is None:
            continue
        isf_phase, sensitivity = (np.asarray(values, dtype=float) for values in samples)
        if isf_phase.shape != sensitivity.shape or isf_phase.ndim != 1 or len(isf_phase) < 2:
            raise MeasureError(f"{source.name}: ISF phases and sensitivities differ in length")
        if not (np.all(np.isfinite(isf_phase)) and np.all(np.isfinite(sensitivity))):
            raise MeasureError(f"{source.name}: NaN in the ISF")
        order = np.argsort(np.mod(isf_phase, 2 * np.pi))
        weight += sign * np.interp(phase, np.mod(isf_phase, 2 * np.pi)[order], sensitivity[order],
                                   period=2 * np.pi)
    return weight


def _density(source, values, what):
    phase = np.asarray(source.phase, dtype=float)
    values = np.broadcast_to(np.asarray(values, dtype=float), phase.shape)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasureError(f"{source.name}: {what} density is negative or not a number")
    return values


def phase_noise(offsets, sources):
    """L(f) in dBc/Hz at the offsets, and each source's share of it at every offset.

    L = 10 log10(sum of [mean(w^2 S_white) + mean(w sqrt(S_flicker))^2 / f] / (2 (2 pi f)^2)),
    with w the sensitivity of the node the noise enters less that of the node it leaves.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim > 1 or not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
        raise MeasureError("offsets must be positive numbers")
    if not sources:
        raise MeasureError("no noise sources")

    # sum each source's phase-weighted density
    powers = {}
    for source in sources:
        if source.name in powers:
            raise MeasureError(f"source {source.name} is given twice")
        if source.enters is None:
            raise MeasureError(f"{source.name}: no ISF of the node the noise enters")
        phase = np.asarray(source.phase, dtype=float)
        if phase.ndim != 1 or len(phase) < 2 or not np.all(np.isfinite(phase)):
            raise MeasureError(f"{source.name}: noise phases are not a list of numbers")
        phase = np.mod(phase, 2 * np.pi)
        weight = _weighting(source, phase)
        density = _periodic_mean(phase, weight**2 * _density(source, source.white, "white"))
        if source.flicker is not None:
            rms = np.sqrt(_density(source, source.flicker, "flicker"))
            density = density + _periodic_mean(phase, weight * rms)**2 / offsets
        powers[source.name] = density / (2 * (2 * np.pi * offsets)**2) * np.ones_like(offsets)

    total = sum(powers.values())
    if np.any(total <= 0):
        raise MeasureError("the sources give no phase noise")
    shares = {name: power / total for name, power in powers.items()}
    return 10 * np.log10(total), shares
