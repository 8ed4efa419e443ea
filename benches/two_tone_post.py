"""two_tone: both IF tones in I+jQ against their images"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.errors import MeasureError  # noqa: E402
from measure.sideband import sideband_db  # noqa: E402
from measure.spectrum import dbv, phasor, read_wrdata  # noqa: E402

F_LO = 5.19e9
TONES = (5.21e9, 5.22e9)
WINDOW = (100e-9, 200e-9)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"two_tone_post: reading {folder}/two_tone.txt")
    time, signals = read_wrdata(os.path.join(folder, "two_tone.txt"))
    if len(signals) != 5:
        raise MeasureError(f"two_tone.txt has {len(signals)} signals, not 5")
    emf, i_p, i_n, q_p, q_n = signals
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


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"two_tone_post: {error}", file=sys.stderr)
        sys.exit(1)
