#!/usr/bin/env python3
"""Enable settling at the three corners, on the bench LO and on the on-chip LO"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from sim_data import bench_command, printed_figures, run_bench, write_record

CONFIG = "scripts/records.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
FOLDER = os.path.join("build", "records")
BIAS_NODES = ["ib_lna", "ib_sink", "ib_mix_i", "ib_mix_q", "ib_if_i", "ib_if_q", "ib_div", "m1_gate", "sinker_gate"]
VCO_NODES = BIAS_NODES + ["vco_tbias"]

# figure, description
BENCH_LO_ROWS = [
    ("if_settle_ns", "IF I amplitude within 1 %, first settled window start (ns)"),
    ("bias_settle_ns", "Every bias node within 1 mV (ns)"),
    ("if_final_mv", "Final IF I amplitude, differential peak (mV)"),
    ("cg_db", "Conversion gain at the final amplitude (dB)"),
    ("if_final_spread_pct", "Largest departure of a final-span window from the final (%)"),
    ("bias_final_drift_mv", "Largest bias drift over the final 100 ns (mV)"),
    ("pre_edge_drift_mv", "Largest bias drift over the 50 ns before the edge (mV)"),
    ("en_edge_ns", "en edge, half the supply, from the start of the run (ns)"),
]
VCO_ROWS = [
    ("if_settle_db_ns", "IF envelope within 1 dB, end of the first settled 2 ns mean (ns)"),
    ("if_settle_ns", "IF envelope within 1 %, first settled window start (ns)"),
    ("bias_settle_ns", "Every bias node within 1 mV (ns)"),
    ("vco_start_ns", "VCO tank at 90 % of its final amplitude (ns)"),
    ("tank_amplitude", "VCO tank amplitude over the last 10 ns, differential peak (V)"),
    ("lo_measured_ghz", "LO measured 24 to 27 ns after the edge (GHz)"),
    ("rf_ghz", "RF tone from 28 ns after the edge (GHz)"),
    ("lo_final_ghz", "LO over the last 10 ns (GHz)"),
    ("if_final_mhz", "IF at the end of the run (MHz)"),
    ("if_envelope_mv", "Final IF envelope |I + jQ|, peak (mV)"),
    ("if_final_mv", "Final IF I amplitude, differential peak (mV)"),
    ("cg_db", "Conversion gain at the final I amplitude (dB)"),
    ("if_final_spread_pct", "Largest departure of a final-span window from the final (%)"),
    ("bias_final_drift_mv", "Largest bias drift over the final 50 ns (mV)"),
    ("pre_edge_drift_mv", "Largest bias node movement before the edge (mV)"),
    ("vtune_dip_mv", "Largest departure of vtune from its source after the edge (mV)"),
    ("vtune_final_mv", "vtune less its source over the last 10 ns (mV)"),
    ("tgate_tbias_mv", "VCO tgate - tbias over the last 10 ns (mV)"),
    ("en_edge_ns", "en edge, half the supply, from the start of the run (ns)"),
]
WINDOW = {"enable_settle": re.compile(r"^enable_settle_post: window at +([-0-9.]+) ns: +[0-9.]+ mV, +([-+0-9.]+) %$",
                                      re.MULTILINE),
          "enable_settle_vco": re.compile(r"^enable_settle_vco: window at +([-0-9.]+) ns: +([-+0-9.]+) %$",
                                          re.MULTILINE)}
NODE = {"enable_settle": re.compile(r"^enable_settle_post: (\w+) within 1 mV ([-0-9.]+) ns after the edge$",
                                    re.MULTILINE),
        "enable_settle_vco": re.compile(r"^enable_settle_vco: (\w+) within 1 mV ([-0-9.]+) ns after the edge$",
                                        re.MULTILINE)}
# bench, rows, bias nodes, log holding its figures
CASES = {"enable_settle": (BENCH_LO_ROWS, BIAS_NODES, "post.log"),
         "enable_settle_vco": (VCO_ROWS, VCO_NODES, "command.log")}


def simulate(bench, corner):
    """Run one bench at one corner and return its command, figures, IF windows and node settling times."""
    rows, nodes_expected, log_name = CASES[bench]
    out = os.path.join(FOLDER, bench, corner)
    command = bench_command(bench, corner, out, config=CONFIG)
    folder = run_bench(bench, corner, out, config=CONFIG)

    # read the figures, then the lines on each window and node
    log = os.path.join(folder, log_name)
    figures = printed_figures(log)
    missing = [name for name, _ in rows if name not in figures]
    if missing:
        sys.exit(f"{bench} at {corner} printed no {', '.join(missing)}")
    with open(log) as handle:
        text = handle.read()
    windows = [(float(start), float(error)) for start, error in WINDOW[bench].findall(text)]
    nodes = {name: float(value) for name, value in NODE[bench].findall(text)}
    if len(windows) < 2 or sorted(nodes) != sorted(nodes_expected):
        sys.exit(f"{bench} at {corner}: {log_name} lacks its window or node lines")
    return " ".join(command), figures, windows, nodes


def shown(windows, every, until):
    """Windows every so many ns up to a time after the edge, every 50 ns after that, and the last."""
    picked = [window for window in windows
              if (window[0] <= until and abs(window[0] / every - round(window[0] / every)) < 1e-6)
              or round(window[0], 6) % 50 == 0]
    if picked[-1] != windows[-1]:
        picked.append(windows[-1])
    return picked


def tables(bench, rows, results, every, until):
    """Figure table, node table and window table of one bench."""
    figures = {corner: results[bench, corner][1] for corner in CORNERS}
    lines = [f"{'figure':66s}" + "".join(f"{corner:>10s}" for corner in CORNERS)]
    for name, description in rows:
        lines.append(f"{description:66s}" + "".join(f"{figures[corner][name]:10.5g}" for corner in CORNERS))

    lines += ["", "Time at which each bias node is within 1 mV (ns after the edge)",
              f"{'node':14s}" + "".join(f"{corner:>10s}" for corner in CORNERS)]
    for name in CASES[bench][1]:
        lines.append(f"{name:14s}" + "".join(f"{results[bench, corner][3][name]:10.2f}" for corner in CORNERS))

    lines += ["", "IF amplitude in each window against the final amplitude (%)",
              f"{'start (ns)':14s}" + "".join(f"{corner:>10s}" for corner in CORNERS)]
    table = {corner: dict(shown(results[bench, corner][2], every, until)) for corner in CORNERS}
    for start in sorted(set().union(*table.values())):
        lines.append(f"{start:<14.1f}" + "".join(
            f"{table[corner][start]:+10.3f}" if start in table[corner] else f"{'-':>10s}" for corner in CORNERS))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time (default 3)")
    jobs = parser.parse_args().jobs

    # the on-chip lo runs are the long ones, so they start first
    runs = [(bench, corner) for bench in ("enable_settle_vco", "enable_settle") for corner in CORNERS]
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        results = dict(zip(runs, pool.map(lambda run: simulate(*run), runs)))

    # write the tables
    edge = results["enable_settle", CORNERS[0]][1]["en_edge_ns"]
    vco_edge = results["enable_settle_vco", CORNERS[0]][1]["en_edge_ns"]
    lines = ["Generated by scripts/enable_settle.py (make enable-settle) from signoff sim runs of the enable_settle and",
             "enable_settle_vco benches in scripts/records.toml. The LNA core is its extraction with merged fingers; every",
             "other block is schematic with estimated wire loads. Supply and 100 uA reference are steady from the DC state",
             "with en low, and en rises from 0 V to the supply in 100 ps. Every time below is counted from the crossing of",
             "half the supply. Sinker code 111, RF 2 mV incident from 50 ohm.",
             "",
             f"Bench LO, lo_sel low (enable_settle). The 10.38 GHz LO (0.35 V peak per side from 50 ohm) and a 5.21 GHz",
             f"tone run from the start, and en crosses half the supply at {edge:.2f} ns. The IF I amplitude at 20 MHz is",
             "taken in 50 ns windows (one IF period) stepped by 5 ns. The final amplitude is the mean of the windows in",
             "the last 100 ns of the run. The IF is settled from the start of the first window after which every window",
             "stays within 1 % (0.09 dB) of it. A bias node is settled once its mean over 1.93 ns (ten 5.19 GHz periods)",
             "ending at that time, and at every later time, is within 1 mV of its mean over the last 10 ns.",
             ""]
    lines += tables("enable_settle", BENCH_LO_ROWS, results, 5, 100)
    lines += ["",
              "On-chip LO, lo_sel high (enable_settle_vco). lo_sel, band and vtune are steady from the start, band and",
              "vtune as recorded for the corner in benches/vco_tuning.toml, vtune through 10 kohm with 10 pF at the pin.",
              f"lo2_p and lo2_n are held at 0 V through 10 kohm each. en crosses half the supply at {vco_edge:.2f} ns. The",
              "RF tone runs at 5.21 GHz until the LO is measured over 30 periods from 24 ns after the edge, and from",
              "28 ns it runs 20 MHz above half that LO. The run ends 150 ns after the edge, at a fixed 0.25 ps step with",
              "the trapezoidal rule. The IF is read as the envelope |I + jQ|, because the LO is only known to within its",
              "drift. The 1 dB time is the end of the first 2 ns mean after which every 2 ns mean (stepped by 0.5 ns)",
              "stays within 1 dB of the mean over the last 50 ns. The 1 % time is the start of the first 50 ns window",
              "(one IF period, stepped by 2.5 ns) after which every window stays within 1 % of that mean. A whole IF",
              "period clears the ripple that a DC offset at the IF outputs puts on the envelope at the IF, and the",
              "image's ripple at twice the IF. Bias nodes as above, with the final drift read over the last 50 ns."]
    for corner in CORNERS:
        vco = results["enable_settle_vco", corner][1]
        if vco["if_settle_db_ns"] < 28:
            before = 5210 - vco["lo_measured_ghz"] * 500
            after = vco["rf_ghz"] * 1e3 - vco["lo_measured_ghz"] * 500
            lines.append(f"At {corner} the IF is within 1 dB before the RF tone moves, and the move takes it from "
                         f"{before:.1f} to {after:.1f} MHz.")
    lines += [""]
    lines += tables("enable_settle_vco", VCO_ROWS, results, 5, 100)
    lines += ["", "Commands:"] + [f"  {results[run][0]}" for run in runs]
    write_record("enable_settle.txt", lines)


if __name__ == "__main__":
    main()
