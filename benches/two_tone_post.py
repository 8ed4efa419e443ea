"""two_tone: both IF tones in I+jQ against their images"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.errors import MeasureError  # noqa: E402
from measure.intercept import iip3_two_levels  # noqa: E402
from measure.sideband import sideband_db  # noqa: E402
from measure.settle import drift  # noqa: E402
from measure.spectrum import dbv, phasor, read_wrdata  # noqa: E402

F_LO = 5.19e9
TONES = (5.21e9, 5.22e9)
IM3 = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
LEVELS_DBM = (-44.0, -38.0)
WINDOW = (100e-9, 200e-9)
SETTLE_SPAN = 10e-9
BIAS_NODES = ["ib_lna", "ib_sink", "ib_mix_i", "ib_mix_q", "ib_if_i", "ib_if_q", "ib_div", "m1_gate", "sinker_gate"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"two_tone_post: reading {folder}/two_tone.txt")
    time, signals = read_wrdata(os.path.join(folder, "two_tone.txt"))
    if len(signals) != 5 + len(BIAS_NODES):
        raise MeasureError(f"two_tone.txt has {len(signals)} signals, not {5 + len(BIAS_NODES)}")
    emf, i_p, i_n, q_p, q_n = signals[:5]
    i_diff, q_diff = i_p - i_n, q_p - q_n
    t0, t1 = WINDOW

    # each tone's gain and image ratio
    ratios = []
    for number, f_rf in enumerate(TONES, start=1):
        f_if = f_rf - F_LO
        incident = abs(phasor(time, emf, f_rf, t0, t1)) / 2
        gain = dbv(phasor(time, i_diff, f_if, t0, t1)) - dbv(incident)
        ratio = sideband_db(time, i_diff, q_diff, f_if, t0, t1)
        print(f"two_tone_post: {f_rf / 1e9:.2f} GHz to {f_if / 1e6:.0f} MHz, gain {gain:.2f} dB, image {ratio:.2f} dB down")
        print(f"gain{number}_db = {gain:.3f}")
        ratios.append(ratio)

    # the weaker tone decides
    print(f"sideband_db = {min(ratios):.3f}")

    # receiver intercept from the IM3 at 10 and 40 MHz, each side against its neighbouring tone
    print(f"two_tone_post: reading {folder}/two_tone_38dbm.txt")
    time_high, signals_high = read_wrdata(os.path.join(folder, "two_tone_38dbm.txt"))
    if len(signals_high) != 3:
        raise MeasureError(f"two_tone_38dbm.txt has {len(signals_high)} signals, not 3")
    runs = [(LEVELS_DBM[0], time, i_diff), (LEVELS_DBM[1], time_high, signals_high[1] - signals_high[2])]
    sides = []
    for label, im3, tone in (("lower", IM3[0], TONES[0]), ("upper", IM3[1], TONES[1])):
        points = []
        for pin, run_time, output in runs:
            tone_out = abs(phasor(run_time, output, tone - F_LO, t0, t1))
            im3_out = abs(phasor(run_time, output, abs(im3 - F_LO), t0, t1))
            points.append((pin, pin, pin - (dbv(tone_out) - dbv(im3_out))))
        iip3, slope = iip3_two_levels(points)
        print(f"two_tone_post: receiver IIP3 {label} side {iip3:.2f} dBm, slope {slope:.2f}")
        sides.append(iip3)
    print(f"rx_iip3_dbm = {min(sides):.2f}")

    # bias drift between the window's start and its end
    settle = drift(time, dict(zip(BIAS_NODES, signals[5:])), t0, t1, SETTLE_SPAN)
    for name, (start, end, _) in settle.items():
        print(f"two_tone_post: {name} {start:.4f} V at the window, {end:.4f} V at its end")
    print(f"bias_settle_mv = {max(value[2] for value in settle.values()) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"two_tone_post: {error}", file=sys.stderr)
        sys.exit(1)
