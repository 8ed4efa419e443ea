"""S11 of the LNA against frequency"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sim_data import ROOT, run_bench, save_figure  # noqa: E402

sys.path.insert(0, ROOT)
from measure.spectrum import read_wrdata  # noqa: E402

corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
folder = run_bench("lna_ac", corner)
freq, (s11,) = read_wrdata(os.path.join(folder, "s11.txt"))

# s11 with the limit
figure, axes = plt.subplots(figsize=(6, 3.5))
axes.plot(freq / 1e9, s11, label="S11, code 111")
axes.axhline(-8, color="red", linestyle="--", label="limit at 5.2 GHz")
axes.axvline(5.2, color="grey", linestyle=":")
axes.set_xlabel("frequency (GHz)")
axes.set_ylabel("S11 (dB)")
axes.set_title(f"LNA input match ({corner}, extracted core)")
axes.grid(True, alpha=0.3)
axes.legend()
save_figure(figure, "s11.png")
