"""LNA IM3 with the sinker off and at the trimmed code"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sim_data import ROOT, run_bench, save_figure  # noqa: E402

sys.path.insert(0, ROOT)
from measure.spectrum import dbv, phasor, read_wrdata  # noqa: E402

TONE, IM3 = 5.15e9, 5.05e9
WINDOW = (10e-9, 30e-9)
LEVELS = (-42, -36)

corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
folder = run_bench("lna_trim", corner)
table = np.loadtxt(os.path.join(folder, "iip3_vs_code.txt"), ndmin=2)
codes, iip3 = table[:, 0].astype(int), table[:, 1]
chosen = int(codes[np.nanargmax(iip3)])

# IIP3 against code
figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.5))
left.bar(codes, iip3, color=["grey"] + ["tab:blue"] * (len(codes) - 1))
left.axhline(-8, color="red", linestyle="--", label="IIP3 limit")
left.set_xlabel("sinker code")
left.set_ylabel("LNA IIP3 (dBm)")
left.set_title("IIP3 against code")
left.legend()

# fundamental and IM3 at the two levels, with slope 1 and 3 lines
pin = np.linspace(-45, 10, 50)
for code, colour in ((0, "grey"), (chosen, "tab:blue")):
    fund, im3 = [], []
    for level in LEVELS:
        time, (output,) = read_wrdata(os.path.join(folder, f"two_tone_code{code}_{abs(level)}dbm.txt"))
        fund.append(dbv(phasor(time, output, TONE, *WINDOW)))
        im3.append(dbv(phasor(time, output, IM3, *WINDOW)))
    gain = fund[0] - LEVELS[0]
    right.plot(LEVELS, fund, "o", color=colour)
    right.plot(LEVELS, im3, "s", color=colour)
    right.plot(pin, pin + gain, color=colour, linewidth=0.8)
    right.plot(pin, im3[0] + 3 * (pin - LEVELS[0]), color=colour, linestyle="--", linewidth=0.8,
               label=f"code {code:03b}")
right.set_xlim(-45, 10)
right.set_ylim(-120, 20)
right.set_xlabel("input power per tone (dBm)")
right.set_ylabel("lna_out at 5.15 and 5.05 GHz (dBV)")
right.set_title("fundamental and lower IM3")
right.legend()
for axes in (left, right):
    axes.grid(True, alpha=0.3)
figure.suptitle(f"Folded PMOS IMD sinker ({corner}, schematic)")
save_figure(figure, "sinker.png")
