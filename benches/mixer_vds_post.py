"""Transconductor Vds and Vdsat at the LO crossings"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.errors import MeasureError  # noqa: E402
from measure.spectrum import read_wrdata  # noqa: E402

END = 45e-9
LO = 5.19e9


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mixer_vds.dat")
    print(f"reading {path}", file=sys.stderr)
    time, columns = read_wrdata(path)
    if len(columns) != 4:
        raise MeasureError(f"{path}: {len(columns)} signals, not 4")
    lo_p, lo_n, vds, vdsat = columns
    if time[-1] < END - 1e-12:
        raise MeasureError(f"{path}: waveform ends at {time[-1]:.4g} s, before {END:.4g} s")

    # find every crossing of lo_p and lo_n by linear interpolation
    difference = lo_p - lo_n
    index = np.nonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)[0]
    if len(index) < 4:
        raise MeasureError(f"only {len(index)} LO crossings in the window")

    # the divider must be dividing: two crossings in every 5.19 GHz period
    expected = 2 * LO * (time[-1] - time[0])
    if abs(len(index) - expected) > 2:
        raise MeasureError(f"{len(index)} LO crossings where a 5.19 GHz LO gives {expected:.1f}, "
                           "the divider is not dividing")
    fraction = difference[index] / (difference[index] - difference[index + 1])
    at_crossing = [column[index] + fraction * (column[index + 1] - column[index])
                   for column in (vds, vdsat)]

    # report the crossing with the least margin
    margin = at_crossing[0] - at_crossing[1]
    worst = int(np.argmin(margin))
    print(f"{len(index)} crossings, margin {margin.min():.4f} to {margin.max():.4f} V",
          file=sys.stderr)
    print(f"vds_crossing = {at_crossing[0][worst]:.4f}")
    print(f"vdsat = {at_crossing[1][worst]:.4f}")
    print(f"margin = {margin[worst]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"mixer_vds_post: {error}", file=sys.stderr)
        sys.exit(1)
