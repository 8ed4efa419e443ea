"""Run one bench at one corner and find its data"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/giebel_rx.toml"


def bench_command(bench, corner, out=None, samples=None, config=CONFIG, at=()):
    """The signoff sim command line of one bench at one corner, with its --at settings."""
    command = ["signoff", "sim", config, bench, "--corner", corner]
    for setting in at:
        command += ["--at", setting]
    if out:
        command += ["--out", out]
    # a mismatch row on the bench would otherwise add its samples to a nominal run
    if samples:
        command += ["--samples", str(samples), "-j", str(os.cpu_count() or 2)]
    else:
        command += ["--samples", "0"]
    return command


def run_bench(bench, corner, out=None, samples=None, environment=None, misses=False, config=CONFIG, at=()):
    """Run the bench through signoff sim and return its spec folder.

    With misses, a run that misses a row still counts, and the caller checks every figure it reads.
    """
    print(f"running {bench} at {corner}" + "".join(f" {setting}" for setting in at)
          + (f" with {samples} samples" if samples else ""), flush=True)
    command = bench_command(bench, corner, out, samples, config, at)
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, **(environment or {})))
    if result.returncode != 0 and not misses:
        sys.exit(f"{bench} at {corner} failed")
    if result.returncode != 0:
        print(f"{bench} at {corner}: signoff sim exited with {result.returncode}; reading every figure", flush=True)
    name = os.path.splitext(os.path.basename(config))[0]
    folder = os.path.join(ROOT, out or os.path.join("build", "signoff", f"{name}.sim.{bench}"), "spec", bench)
    if at:
        # signoff names the folder after the corner and its settings, so take the one run folder there
        found = [name for name in os.listdir(folder) if name.startswith(corner + "_")] if os.path.isdir(folder) else []
        if len(found) != 1:
            sys.exit(f"no single run folder of {corner} with {' '.join(at)} in {folder}")
        corner = found[0]
    if not os.path.isdir(os.path.join(folder, corner)):
        sys.exit(f"no run folder {folder}/{corner}")
    return folder if samples else os.path.join(folder, corner)


def printed_figures(log_path):
    """Figures printed as 'name = number' in a command bench's log."""
    if not os.path.isfile(log_path):
        sys.exit(f"no log {log_path}")
    with open(log_path) as handle:
        return {name: float(value) for name, value in
                re.findall(r"^(\w+) = ([-+0-9.eE]+)$", handle.read(), re.MULTILINE)}


def plot_path(name):
    folder = os.path.join(ROOT, "doc", "plots")
    os.makedirs(folder, exist_ok=True)
    return os.path.join(folder, name)


def result_path(name):
    folder = os.path.join(ROOT, "doc", "results")
    os.makedirs(folder, exist_ok=True)
    return os.path.join(folder, name)


def write_record(name, lines):
    """Write a recorded table under doc/results/ and echo it."""
    path = result_path(name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {path}")


def save_figure(figure, name):
    """Write a figure under doc/plots/ at datasheet size."""
    figure.tight_layout()
    path = plot_path(name)
    figure.savefig(path, dpi=90)
    print(f"wrote {path}")
