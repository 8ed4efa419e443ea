#!/usr/bin/env python3
"""LNA noise figure"""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.errors import MeasureError  # noqa: E402
from measure.noise import nf_db  # noqa: E402
from measure.spectrum import read_wrdata  # noqa: E402

FREQUENCY = 5.2e9


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        frequency, (inoise, _onoise) = read_wrdata(os.path.join(folder, "noise.txt"))
        index = int(np.argmin(np.abs(frequency - FREQUENCY)))
        if abs(frequency[index] - FREQUENCY) > 1e6:
            raise MeasureError(f"no noise point at {FREQUENCY / 1e9:g} GHz")
        print(f"input noise at {frequency[index] / 1e9:g} GHz: {inoise[index] * 1e9:.3f} nV/rtHz")
        print(f"nf_db = {nf_db(float(inoise[index])):.3f}")
    except (MeasureError, ValueError) as error:
        sys.exit(f"lna_noise_post: {error}")


if __name__ == "__main__":
    main()
