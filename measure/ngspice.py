"""ngspice batch runs"""

import os
import re
import subprocess

from .errors import MeasureError

# ngspice output that voids a run
FAILURE = re.compile(r"error|abort|timestep too small|singular matrix|failed to converge|"
                     r"transient op failed|no such vector|is not available", re.IGNORECASE)


def run_batch(folder, name, deck):
    """Write the deck, run ngspice on it in folder and return its log."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    lines = [line for line in log.splitlines() if not line.startswith("OSDI(debug)")]
    bad = [line for line in lines if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed on {name}.sp: {bad[0] if bad else 'exit code ' + str(result.returncode)}")
    return log
