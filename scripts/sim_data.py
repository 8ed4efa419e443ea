"""Run one bench at one corner and find its data"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/giebel_rx.toml"


def run_bench(bench, corner):
    """Run the bench through signoff sim and return its run folder."""
    print(f"running {bench} at {corner}")
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT)
    if result.returncode != 0:
        sys.exit(f"{bench} at {corner} failed")
    folder = os.path.join(ROOT, "build", "signoff", f"giebel_rx.sim.{bench}", "spec", bench, corner)
    if not os.path.isdir(folder):
        sys.exit(f"no run folder {folder}")
    return folder


def plot_path(name):
    folder = os.path.join(ROOT, "doc", "plots")
    os.makedirs(folder, exist_ok=True)
    return os.path.join(folder, name)


def save_figure(figure, name):
    """Write a figure under doc/plots/ at datasheet size."""
    figure.tight_layout()
    path = plot_path(name)
    figure.savefig(path, dpi=90)
    print(f"wrote {path}")
