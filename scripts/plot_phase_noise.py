"""VCO phase noise and tail current plots"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sim_data import ROOT, printed_figures, run_bench, save_figure  # noqa: E402

BENCH = "vco_phase_noise"
RUN = os.path.join("build", "plots", BENCH)
LABELS = {"l_tail_cap_dbc_hz": "with tail capacitor", "l_no_tail_cap_dbc_hz": "tail capacitor removed"}


def table(path):
    """Columns of a bench text file, by the names on its first line."""
    if not os.path.isfile(path):
        sys.exit(f"no {path}; run the bench at tt first")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or len(data) < 2:
        sys.exit(f"{path}: {len(data)} rows of {data.shape[1]} columns under {len(names)} names")
    return {name: data[:, column] for column, name in enumerate(names)}


# run the bench at tt, or read a run folder given on the command line
# A run that misses its rows is still plotted, once its log shows that the bench finished.
if len(sys.argv) > 1:
    folder = os.path.abspath(sys.argv[1])
else:
    folder = run_bench(BENCH, "tt", out=RUN, misses=True)
figures = printed_figures(os.path.join(folder, "command.log"))
for name in ("pn_1mhz", "pn_1mhz_no_tail_cap"):
    if name not in figures:
        sys.exit(f"{folder}/command.log prints no {name}, so the bench did not finish at tt")
print(f"plotting the {BENCH} run in {os.path.relpath(folder, ROOT)}: L(1 MHz) {figures['pn_1mhz']:.2f} dBc/Hz, "
      f"{figures['pn_1mhz_no_tail_cap']:.2f} dBc/Hz without the tail capacitor")
curve = table(os.path.join(folder, "phase_noise.txt"))
period = table(os.path.join(folder, "tail_current.txt"))
for name in LABELS:
    if name not in curve:
        sys.exit(f"{folder}/phase_noise.txt has no {name}; it must come from a tt run")

# phase noise against offset
figure, axes = plt.subplots(figsize=(6, 3.5))
for name, label in LABELS.items():
    axes.semilogx(curve["offset_hz"], curve[name], marker="o", markersize=3, label=label)
axes.plot([1e6], [-104], marker="v", color="black", linestyle="none", label="limit at 1 MHz")
axes.set_xlabel("offset from the carrier (Hz)")
axes.set_ylabel("L (dBc/Hz)")
axes.set_title("VCO phase noise from the ISF (tt, recorded band and vtune)")
axes.grid(True, which="both", alpha=0.3)
axes.legend()
save_figure(figure, "phase_noise.png")

# tank voltage and tail currents over one period
figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
top.plot(period["phase_deg"], period["tank_p"], label="tank_p")
top.plot(period["phase_deg"], period["tank_n"], label="tank_n")
top.set_ylabel("tank (V)")
top.grid(True, alpha=0.3)
top.legend(loc="upper center", ncol=2, fontsize="small")
bottom.plot(period["phase_deg"], period["pair_ma"], label="pair into cs")
bottom.plot(period["phase_deg"], period["tail_ma"], label="tail device")
bottom.plot(period["phase_deg"], period["cap_ma"], label="tail capacitor")
bottom.set_xlabel("phase from the differential rising crossing (deg)")
bottom.set_ylabel("current (mA)")
bottom.set_xlim(0, 360)
low, high = bottom.get_ylim()
bottom.set_ylim(low, high + 0.4 * (high - low))
bottom.grid(True, alpha=0.3)
bottom.legend(loc="upper center", ncol=3, fontsize="small")
top.set_title("VCO tail current over one period (tt)")
save_figure(figure, "vco_tail_current.png")
