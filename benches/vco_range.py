#!/usr/bin/env python3
"""VCO frequency at both ends of vtune in every band"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vco_bench import MeasureError, environment, fail  # noqa: E402
from vco_tune import BANDS, EDGE, PERIODS, START, STOP, simulate  # noqa: E402

BENCH = "vco_range"


def main():
    values, folder, vdd, corner = environment(BENCH, ["vco", "cml_latch", "bias"], ["inductor", "divider"])
    values.update({"@start@": f"{START:g}", "@stop@": f"{STOP:g}", "@periods@": str(PERIODS)})
    print(f"vco_range at {corner}: every band at vtune {EDGE:g} V and {vdd - EDGE:.2f} V")
    runs = []
    try:
        for band in BANDS:
            low = simulate(values, folder, band, EDGE, runs)
            high = simulate(values, folder, band, vdd - EDGE, runs)
            print(f"band{band:02b}_low_ghz = {low['freq'] / 1e9:.4f}")
            print(f"band{band:02b}_high_ghz = {high['freq'] / 1e9:.4f}")
    except MeasureError as error:
        fail(BENCH, str(error))


if __name__ == "__main__":
    main()
