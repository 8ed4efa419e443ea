#!/usr/bin/env python3
"""Shortest bench of each block at the corner crossings"""

import os
import re
import subprocess
import sys
import tomllib

from sim_data import ROOT, write_record

CONFIG = "scripts/crossings.toml"
FOLDER = os.path.join("build", "crossings")
SAMPLES = 5

# name, corner of the configuration, --at settings, description
CROSSINGS = [
    ("tt", "tt", [], "reference: tt, 1.2 V, 27 C, typical passives"),
    ("ss_hot_low", "ss_cold", ["temp=85"], "ss, 1.08 V, 85 C, wcs passives"),
    ("ff_hot_low", "ff_hot", ["vdd=1.08"], "ff, 1.08 V, 85 C, bcs passives"),
    ("ss_bcs", "ss_bcs", [], "ss, 1.08 V, -40 C, bcs passives"),
    ("ff_wcs", "ff_wcs", [], "ff, 1.32 V, 85 C, wcs passives"),
]

BLOCKS = [
    ("LNA", ["lna_ac", "lna_noise"]),
    ("divider", ["divider_iq"]),
    ("mixer and IF amplifier", ["mixer_ifamp", "mixer_vds"]),
    ("bias", ["bias_outputs"]),
    ("VCO", ["vco_tune", "vco_startup"]),
]
BENCHES = [bench for _, benches in BLOCKS for bench in benches]
MISMATCH_BENCHES = ["divider_iq"]
AFTER_TUNING = ["vco_startup"]

NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"


def spec_rows(path):
    """Map BENCH.FIGURE to row name over the configuration and everything it includes."""
    with open(os.path.join(ROOT, path), "rb") as handle:
        config = tomllib.load(handle)
    rows = {}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows.update(spec_rows(name))
    for row in config.get("spec", []):
        rows[row["figure"]] = row["name"]
    return rows


def simulate(crossing, corner, at, benches, samples, environment=None):
    """Run benches at one crossing and return signoff's printed lines about them."""
    kind = f"{samples} mismatch samples" if samples else "nominal"
    print(f"running {' '.join(benches)} at {crossing}, {kind}", flush=True)
    out = os.path.join(FOLDER, crossing, "samples" if samples else "nominal")
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", str(samples),
               "--out", out, "-j", "2"]
    for setting in at:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, **(environment or {})))
    lines = [line for line in result.stdout.splitlines()
             if line.startswith("row ") or line.split(" ", 1)[0] in benches]
    print("\n".join(lines), flush=True)
    if result.returncode != 0 and not lines:
        print(result.stdout + result.stderr, file=sys.stderr)
        sys.exit(f"signoff sim failed at {crossing} and printed no figures")
    return lines


def parse(lines, benches):
    """Split signoff's lines into nominal figures, mismatch summaries, failures and row verdicts."""
    figures, failures, verdicts = {}, {}, {}
    for line in lines:
        match = re.match(r"row (\w+), ([^:]+): (.*)$", line)
        if match:
            row, verdict, detail = match.groups()
            verdicts[row] = (verdict, detail.split(" at ", 1)[0])
            continue
        bench, rest = line.split(" ", 1)
        label, _, text = rest.partition(": ")
        if label.endswith(" mismatch"):
            if "failed" in text:
                failures[bench] = text
            continue
        pairs = re.findall(rf"(\w+)=({NUMBER})(?:, |$)", text)
        if pairs and re.fullmatch(rf"\w+={NUMBER}(, \w+={NUMBER})*", text):
            figures[bench] = pairs
        else:
            failures[bench] = text
    for bench in benches:
        if bench not in figures and bench not in failures:
            failures[bench] = "signoff printed no figures"
    return figures, failures, verdicts


def main():
    rows_by_figure = spec_rows(CONFIG)
    table = []
    misses = []

    for crossing, corner, at, _ in CROSSINGS:
        lines = simulate(crossing, corner, at, [bench for bench in BENCHES if bench not in AFTER_TUNING], 0)

        # start the VCO at the band and vtune that vco_tune found at this crossing
        tuned, _, _ = parse(lines, ["vco_tune"])
        point = dict(tuned.get("vco_tune", []))
        environment = {"VCO_CROSSING": crossing}
        if "band" in point and "vtune" in point:
            environment["VCO_TUNING"] = f"{int(float(point['band'])):02b},{point['vtune']}"
        lines += simulate(crossing, corner, at, AFTER_TUNING, 0, environment)
        lines += simulate(crossing, corner, at, MISMATCH_BENCHES, SAMPLES)
        figures, failures, verdicts = parse(lines, BENCHES)

        # one line for each figure, judged by the row it feeds
        for bench in BENCHES:
            if bench in failures:
                table.append((crossing, bench, "-", "-", "-", f"FAILED: {failures[bench]}"))
                misses.append(f"{bench} at {crossing}: {failures[bench]}")
                continue
            for name, value in figures[bench]:
                row = rows_by_figure.get(f"{bench}.{name}")
                if row and bench in MISMATCH_BENCHES:
                    verdict = f"judged over {SAMPLES} samples below"
                elif row:
                    verdict = "not printed" if row not in verdicts else \
                        f"{verdicts[row][0]}, {verdicts[row][1]}"
                else:
                    row, verdict = "-", "no row"
                table.append((crossing, bench, name, value, row, verdict))
                if row != "-" and bench not in MISMATCH_BENCHES and not verdict.startswith("met"):
                    misses.append(f"{bench}.{name} at {crossing}: {verdict}")

        # rows over the mismatch samples
        for bench in MISMATCH_BENCHES:
            for figure, row in rows_by_figure.items():
                if not figure.startswith(f"{bench}."):
                    continue
                verdict, detail = verdicts.get(row, ("not printed", ""))
                table.append((crossing, bench, f"{figure.split('.', 1)[1]}, worst of {SAMPLES}", "-", row,
                              f"{verdict}, {detail}" if detail else verdict))
                if not verdict.startswith("met"):
                    misses.append(f"{row} at {crossing} over {SAMPLES} samples: {verdict} {detail}")

    # write the table
    lines = ["Generated by scripts/crossings.py (make crossings) from signoff sim runs of scripts/crossings.toml.",
             "The LNA core is its extraction with merged fingers; every other block is schematic with estimated wire loads.",
             "Verdicts are those that signoff sim printed.",
             "",
             f"{'crossing':12s}corner",
             *[f"{crossing:12s}{description}" for crossing, _, _, description in CROSSINGS],
             "",
             "Blocks and benches: " + "; ".join(f"{block}: {', '.join(benches)}" for block, benches in BLOCKS) + ".",
             f"divider_iq runs nominal and over {SAMPLES} fixed-seed mismatch samples at each crossing.",
             "",
             f"{'crossing':12s}{'bench':14s}{'figure':30s}{'value':>10s}  {'row':16s}verdict"]
    for crossing, bench, name, value, row, verdict in table:
        lines.append(f"{crossing:12s}{bench:14s}{name:30s}{value:>10s}  {row:16s}{verdict}")
    lines += ["", f"Misses: {len(misses)}"] + [f"  {miss}" for miss in misses]
    write_record("crossings.txt", lines)

    if misses:
        sys.exit(f"{len(misses)} misses at the crossings")


if __name__ == "__main__":
    main()
