"""two_tone: both IF tones in I+jQ against their images"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.errors import MeasureError  # noqa: E402
from measure.sideband import sideband_db  # noqa: E402
from measure.settle import drift  # noqa: E402
from measure.spectrum import dbv, phasor, read_wrdata  # noqa: E402

F_LO = 5.19e9
TONES = (5.21e9, 5.22e9)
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
