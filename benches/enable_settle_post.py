"""enable_settle: time from en rising to a settled IF and settled bias"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.errors import MeasureError  # noqa: E402
from measure.settle import drift  # noqa: E402
from measure.spectrum import dbv, phasor, read_wrdata  # noqa: E402

F_RF = 5.21e9
F_IF = 20e6
F_LO = 5.19e9
IF_WINDOW = 50e-9
IF_STEP = 5e-9
IF_TOLERANCE = 0.01
FINAL_SPAN = 100e-9
FINAL_SPREAD = 0.0025
BIAS_SPAN = 10 / F_LO
BIAS_STEP = 0.5e-9
BIAS_TOLERANCE = 1e-3
BIAS_FINAL_SPAN = 10e-9
BIAS_FINAL_DRIFT = 0.1e-3
PRE_EDGE_SPAN = 50e-9
PRE_EDGE_DRIFT = 5e-3
BIAS_NODES = ["ib_lna", "ib_sink", "ib_mix_i", "ib_mix_q", "ib_if_i", "ib_if_q", "ib_div", "m1_gate", "sinker_gate"]


def rising_edge(time, enable):
    """Time at which en first crosses half its final level, refusing any other shape."""
    level = enable[-1]
    if level <= 0:
        raise MeasureError(f"en ends at {level:.4g} V, so it never rose")
    high = enable > level / 2
    if high[0]:
        raise MeasureError("en starts high, so the run has no enable edge")
    crossings = np.nonzero(high[1:] != high[:-1])[0]
    if len(crossings) != 1:
        raise MeasureError(f"en crosses half its level {len(crossings)} times, not once")
    index = crossings[0]
    fraction = (level / 2 - enable[index]) / (enable[index + 1] - enable[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_starts(first, last, length, step):
    """Starts of the windows of this length, stepped from first, that end by last."""
    count = int(np.floor((last - length - first) / step * (1 + 1e-9))) + 1
    if count < 1:
        raise MeasureError(f"no {length:.4g} s window fits from {first:.4g} to {last:.4g} s")
    return first + step * np.arange(count)


def tone_amplitudes(time, signal, freq, starts, length):
    """Amplitude of the tone in each window."""
    return np.array([abs(phasor(time, signal, freq, start, start + length)) for start in starts])


def window_means(time, signal, starts, length):
    """Mean of the signal in each window."""
    return np.array([phasor(time, signal, 0, start, start + length).real for start in starts])


def settled_from(starts, values, final, tolerance):
    """First start from which every value stays within tolerance of final."""
    outside = np.nonzero(np.abs(np.asarray(values) - final) > tolerance)[0]
    if not len(outside):
        return starts[0]
    if outside[-1] == len(values) - 1:
        raise MeasureError("the last window is not within the tolerance of the final value")
    return starts[outside[-1] + 1]


def if_settling(time, signal, edge):
    """Time from the edge to the start of the first settled IF window, the final amplitude and its spread."""
    starts = window_starts(edge, time[-1], IF_WINDOW, IF_STEP)
    amplitudes = tone_amplitudes(time, signal, F_IF, starts, IF_WINDOW)

    # average the windows of the last span for the final amplitude
    last = starts >= time[-1] - FINAL_SPAN - 1e-15
    if np.count_nonzero(last) < 2:
        raise MeasureError(f"the run holds fewer than two windows in its last {FINAL_SPAN * 1e9:.0f} ns")
    final = float(np.mean(amplitudes[last]))
    if final <= 0:
        raise MeasureError("no IF tone at the end of the run")
    spread = float(np.max(np.abs(amplitudes[last] - final)) / final)
    if spread > FINAL_SPREAD:
        raise MeasureError(f"the last windows differ by {spread * 100:.3f} % from their mean, "
                           f"more than {FINAL_SPREAD * 100:.2f} %, so the run is too short")

    start = settled_from(starts, amplitudes, final, IF_TOLERANCE * final)
    return start - edge, final, spread, starts, amplitudes


def bias_settling(time, nodes, edge, final_span=FINAL_SPAN):
    """Time from the edge until every node's mean stays within tolerance of its final value."""
    starts = window_starts(edge, time[-1], BIAS_SPAN, BIAS_STEP)
    ends = starts + BIAS_SPAN
    final_start = time[-1] - BIAS_FINAL_SPAN
    settled = {}
    for name, node in nodes.items():
        final = phasor(time, node, 0, final_start, time[-1]).real
        means = window_means(time, node, starts, BIAS_SPAN)
        settled[name] = settled_from(ends, means, final, BIAS_TOLERANCE) - edge

    # require the final values to hold still over the last span
    final_drift = drift(time, nodes, time[-1] - final_span, time[-1], BIAS_FINAL_SPAN)
    largest = max(value[2] for value in final_drift.values())
    if largest > BIAS_FINAL_DRIFT:
        raise MeasureError(f"a bias node drifts {largest * 1e3:.3f} mV over the last "
                           f"{final_span * 1e9:.0f} ns, so the run is too short")
    return settled, largest


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"enable_settle_post: reading {folder}/enable_settle.txt")
    time, signals = read_wrdata(os.path.join(folder, "enable_settle.txt"))
    expected = 4 + len(BIAS_NODES)
    if len(signals) != expected:
        raise MeasureError(f"enable_settle.txt has {len(signals)} signals, not {expected}")
    emf, enable, if_p, if_n = signals[:4]
    nodes = dict(zip(BIAS_NODES, signals[4:]))
    edge = rising_edge(time, enable)
    print(f"en_edge_ns = {edge * 1e9:.3f}")

    # check that the channel is steady with en low before the edge
    before = drift(time, nodes, edge - 0.1e-9 - PRE_EDGE_SPAN, edge - 0.1e-9, BIAS_SPAN)
    for name, (start, end, _) in before.items():
        print(f"enable_settle_post: {name} {start:.4f} V to {end:.4f} V before the edge")
    pre_edge = max(value[2] for value in before.values())
    print(f"pre_edge_drift_mv = {pre_edge * 1e3:.3f}")
    # The idle divider's bias node still creeps by a few mV under the LO, which 100 uA wipes out within
    # nanoseconds of the edge. A larger drift means that en rose inside a start-up transient.
    if pre_edge > PRE_EDGE_DRIFT:
        raise MeasureError(f"a bias node moves {pre_edge * 1e3:.3f} mV in the {PRE_EDGE_SPAN * 1e9:.0f} ns "
                           "before the edge, so en rose before the channel was steady")

    # measure the IF amplitude in sliding windows
    settle, final, spread, starts, amplitudes = if_settling(time, if_p - if_n, edge)
    for start, amplitude in zip(starts, amplitudes):
        print(f"enable_settle_post: window at {(start - edge) * 1e9:6.1f} ns: "
              f"{amplitude * 1e3:8.3f} mV, {(amplitude / final - 1) * 100:+8.3f} %")
    incident = abs(phasor(time, emf, F_RF, time[-1] - FINAL_SPAN, time[-1])) / 2
    print(f"if_final_mv = {final * 1e3:.3f}")
    print(f"cg_db = {dbv(final) - dbv(incident):.3f}")
    print(f"if_final_spread_pct = {spread * 100:.4f}")
    print(f"if_settle_ns = {settle * 1e9:.1f}")

    # time every bias node to within 1 mV
    settled, final_drift = bias_settling(time, nodes, edge)
    for name, value in settled.items():
        print(f"enable_settle_post: {name} within {BIAS_TOLERANCE * 1e3:.0f} mV {value * 1e9:.2f} ns after the edge")
    print(f"bias_final_drift_mv = {final_drift * 1e3:.4f}")
    print(f"bias_settle_ns = {max(settled.values()) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"enable_settle_post: {error}", file=sys.stderr)
        sys.exit(1)
