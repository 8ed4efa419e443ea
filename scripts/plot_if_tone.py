"""IF tone spectrum of the chain"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sim_data import ROOT, run_bench, save_figure  # noqa: E402

sys.path.insert(0, ROOT)
from measure.spectrum import read_wrdata, spectrum  # noqa: E402

corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
folder = run_bench("chain", corner)
time, signals = read_wrdata(os.path.join(folder, "chain.txt"))
_, i_p, i_n, q_p, q_n = signals[:5]

# spectra of both differential outputs over the window
figure, axes = plt.subplots(figsize=(6, 3.5))
for label, signal in (("I", i_p - i_n), ("Q", q_p - q_n)):
    freq, amplitude = spectrum(time, signal, 100e-9, 200e-9)
    keep = (freq > 0) & (freq <= 200e6)
    axes.plot(freq[keep] / 1e6, 20 * np.log10(amplitude[keep] + 1e-12), marker="o", markersize=3, label=label)
axes.set_xlabel("frequency (MHz)")
axes.set_ylabel("differential output (dBV peak)")
axes.set_title(f"IF output, 5.21 GHz tone, LO 5.19 GHz ({corner}, extracted LNA core)")
axes.grid(True, alpha=0.3)
axes.legend()
save_figure(figure, "if_tone.png")
