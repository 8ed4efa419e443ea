#!/usr/bin/env python3
"""VCO phase noise from the impulse sensitivity function"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from vco_bench import MeasureError, band_values, environment, fail, fill, printed, recorded_point  # noqa: E402
from measure.ngspice import run_batch  # noqa: E402
from measure.spectrum import phasor  # noqa: E402
from measure.phase_noise import (NoiseSource, gamma, impulse_source, impulse_times, isf, oscillation,  # noqa: E402
                                 phase_noise, read_named, rising_crossings)

BENCH = "vco_phase_noise"
TARGET = 10.38e9
OFFSETS = np.array([1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7])
FLICKER_FREQ = 1e6
PHASES = 32
REFERENCE = 400e-6

# Short run for the period. Both runs start from the settled tail filter with the tank kicked,
# and the frequency settles within 0.01 MHz in about 5 ns.
PERIOD_START = 6e-9
PERIOD_STOP = 10.5e-9
PERIOD_COUNT = 41

# impulse train
IMPULSE_START = 8e-9
SPACING = 1.5e-9
CHARGE_FRACTION = 0.01
CS_CHARGE = 0.1
PERIOD_TOLERANCE = 1e-3
SETTLE_LIMIT = 0.1
ISF_AGREEMENT = 0.05

# nodes the tank group stops at
PORTS = {"vdd", "vss", "vtune", "band1", "band0", "lo_sel", "en", "ib"}
NOT_TANK = {"cs", "tbias", "tgate", "btail", "out_p", "out_n", "sel_b"}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """Value of a SPICE number such as 0.6n or 10.38g."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


class Instance:
    """One instance line of the vco subcircuit."""

    def __init__(self, line):
        tokens = line.split()
        self.name = tokens[0].lower()
        self.line = line
        positional = [token for token in tokens[1:] if "=" not in token]
        self.model = positional[-1].lower()
        self.nodes = [node.lower() for node in positional[:-1]]
        self.params = {key.lower(): value for key, value in
                       (token.split("=", 1) for token in tokens[1:] if "=" in token)}


def vco_instances(netlist):
    """Instances of the vco subcircuit, by lower-case name."""
    with open(netlist) as handle:
        text = handle.read()
    match = re.search(r"^\s*\.subckt\s+vco\s.*?^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"{netlist} holds no vco subcircuit")

    # join continuation lines, drop comments
    lines = []
    for raw in match.group(0).splitlines()[1:-1]:
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    instances = {}
    for line in lines:
        if line.startswith("."):
            raise MeasureError(f"vco subcircuit holds {line.split()[0]}, which this bench does not follow")
        instance = Instance(line)
        instances[instance.name] = instance
    for name in ("xm1", "xm2", "xmt"):
        if name not in instances:
            raise MeasureError(f"vco subcircuit holds no {name}")
    return instances


def tank_group(instances):
    """Passive tank: every instance reached from tank_p and tank_n short of the pair, tail, bias and buffer."""
    frontier = ["tank_p", "tank_n"]
    seen_nodes = set(frontier)
    group = []
    while frontier:
        node = frontier.pop()
        for instance in instances.values():
            if instance in group or node not in instance.nodes or NOT_TANK & set(instance.nodes):
                continue
            group.append(instance)
            for other in instance.nodes:
                if other not in seen_nodes and other not in PORTS:
                    seen_nodes.add(other)
                    frontier.append(other)
    return group


def bias_group(instances):
    """Tail device, bias diode, filter and bias path: every instance on tbias, tgate or ib."""
    return [instance for instance in instances.values() if {"tbias", "tgate", "ib"} & set(instance.nodes)]


def tank_inductance(group):
    """Inductance of the tank inductor between vdd and tank_p."""
    for instance in group:
        if instance.model == "inductor" and set(instance.nodes) == {"vdd", "tank_p"}:
            if "l" not in instance.params:
                raise MeasureError(f"{instance.name} gives no inductance")
            return spice_number(instance.params["l"])
    raise MeasureError("no inductor between vdd and tank_p")


def without_tail_cap(netlist, folder):
    """Copy of the netlist with the tail capacitor's line removed from the vco subcircuit."""
    with open(netlist) as handle:
        lines = handle.read().splitlines(keepends=True)
    inside = False
    kept = []
    removed = 0
    dropping = False
    for line in lines:
        word = line.strip().lower()
        if re.match(r"\.subckt\s+vco\s", word):
            inside = True
        elif word.startswith(".ends"):
            inside = False
        if dropping and word.startswith("+"):
            continue
        dropping = inside and re.match(r"xct\s", word) is not None
        if dropping:
            removed += 1
            continue
        kept.append(line)
    if removed != 1:
        raise MeasureError(f"found {removed} tail capacitor lines in {netlist}, not one")
    path = os.path.join(folder, "vco_no_tail_cap.sp")
    with open(path, "w") as handle:
        handle.writelines(kept)
    return path


def period_run(values, folder, tag):
    """Period and differential peak of one unperturbed VCO."""
    name = f"{tag}_period"
    deck = fill("vco_pn_period.sp", dict(values, **{"@start@": f"{PERIOD_START:g}", "@stop@": f"{PERIOD_STOP:g}",
                                                    "@periods@": str(PERIOD_COUNT)}))
    found = printed(run_batch(folder, name, deck), name, ("freq", "amplitude"))
    if found["amplitude"] < 0.1:
        raise MeasureError(f"{name}: the VCO did not oscillate (amplitude {found['amplitude']:.3g} V)")
    return 1 / found["freq"], found["amplitude"]


def settling(time, reference, perturbed, impulses, period):
    """Amplitude offset left in the last two cycles before each kick, over the largest in the five after one."""
    crossings = rising_crossings(time, reference)

    def offsets(start, stop):
        inside = crossings[(crossings >= start) & (crossings <= stop)]
        found = []
        for first, last in zip(inside[:-1], inside[1:]):
            cycle = (time >= first - period) & (time <= last + period)
            pieces = [abs(phasor(time[cycle], signal[cycle], 1 / (last - first), first, last))
                      for signal in (perturbed, reference)]
            found.append(pieces[0] - pieces[1])
        return np.abs(found)

    ends = np.append(impulses[1:], impulses[-1] + SPACING)
    after = max(np.max(offsets(moment, moment + 6 * period)) for moment in impulses)
    left = max(np.max(offsets(end - 3 * period, end)) for end in ends)
    return left / after


def summary(name, phases, sensitivity, q_max):
    normalised = gamma(sensitivity, q_max)
    order = np.argsort(phases)
    closed = np.append(phases[order], phases[order][0] + 2 * np.pi)
    values = np.append(normalised[order], normalised[order][0])
    mean = np.trapezoid(values, closed) / (2 * np.pi)
    rms = math.sqrt(np.trapezoid(values**2, closed) / (2 * np.pi))
    print(f"{BENCH}: ISF at {name}: Gamma rms {rms:.3f}, mean {mean:+.4f}, peak {np.max(np.abs(normalised)):.3f} "
          f"(q_max {q_max * 1e15:.1f} fC)", flush=True)


def isf_run(values, folder, tag, period, charge, tail_cap):
    """Sensitivities at tank_p and cs and the reference copy's waveforms."""
    step = float(values["@step@"][:-1]) * 1e-12
    times = impulse_times(step, IMPULSE_START, period, SPACING, PHASES)
    stop = times[-1] + SPACING + 2 * period

    # Give cs a tenth of the tank's charge. Without the tail capacitor the full charge
    # moves cs by tens of millivolts in two steps, and ngspice cuts its step there.
    charges = {"tank_p": charge, "cs": CS_CHARGE * charge}
    impulses = (impulse_source("bkick_tank", "xvco2.tank_p", times, step, charges["tank_p"])
                + impulse_source("bkick_cs", "xvco3.cs", times, step, charges["cs"]))
    waves = f"{tag}_isf.txt"
    deck = fill("vco_isf.sp", dict(values, **{"@stop@": f"{stop:.6g}", "@impulses@": impulses, "@waves@": waves,
                                              "@tailcap@": "@r.xvco1.xct.r1[i]" if tail_cap else ""}))
    print(f"{BENCH}: {tag}: {PHASES} impulses of {charges['tank_p'] * 1e15:.2f} fC into tank_p and "
          f"{charges['cs'] * 1e15:.3f} fC into cs from {times[0] * 1e9:.3f} ns, {SPACING * 1e9:g} ns apart, "
          f"run to {stop * 1e9:.2f} ns", flush=True)
    run_batch(folder, f"{tag}_isf", deck)
    time, signals = read_named(os.path.join(folder, waves))
    reference = signals["v(xvco1.tank_p)"] - signals["v(xvco1.tank_n)"]
    kicked = {"tank_p": signals["v(xvco2.tank_p)"] - signals["v(xvco2.tank_n)"],
              "cs": signals["v(xvco3.tank_p)"] - signals["v(xvco3.tank_n)"]}

    # hold the period used for the impulses to the reference copy's own
    actual, amplitude = oscillation(time, reference, IMPULSE_START, time[-1])
    error = abs(actual / period - 1)
    print(f"{BENCH}: {tag}: reference copy runs at {1 / actual / 1e9:.5f} GHz, {error * 100:.4f} % off the "
          f"period of the impulses", flush=True)
    if error > PERIOD_TOLERANCE:
        raise MeasureError(f"{tag}: the reference period is {error * 100:.3f} % off the period of the impulses")

    # check that each kick has settled before the next
    sensitivities = {}
    for node, perturbed in kicked.items():
        left = settling(time, reference, perturbed, times, actual)
        sensitivities[node] = isf(time, reference, perturbed, times, charges[node], step, spacing=SPACING)
        late = isf(time, reference, perturbed, times, charges[node], step, spacing=SPACING, settled=0.3)
        spread = (np.sqrt(np.mean((late[1] - sensitivities[node][1])**2))
                  / np.sqrt(np.mean(sensitivities[node][1]**2)))
        print(f"{BENCH}: {tag}: kicks at {node} leave {left * 100:.1f} % of their amplitude offset at the next "
              f"kick, ISF from the last 30 % of each gap differs by {spread * 100:.2f} % rms", flush=True)
        if left > SETTLE_LIMIT or spread > ISF_AGREEMENT:
            raise MeasureError(f"{tag}: the kicks at {node} do not settle within {SPACING * 1e9:g} ns")
    return time, signals, sensitivities, actual, amplitude


def one_period(time, signals, period, before):
    """Node voltages and currents of the reference copy at PHASES phases of the period before a time."""
    reference = signals["v(xvco1.tank_p)"] - signals["v(xvco1.tank_n)"]
    crossings = rising_crossings(time, reference)
    crossings = crossings[crossings <= before - period]
    if len(crossings) == 0:
        raise MeasureError("no reference crossing before the impulses")
    moments = crossings[-1] + np.arange(PHASES) * period / PHASES
    sampled = {name: np.interp(moments, time, signal) for name, signal in signals.items()}
    return sampled, crossings[-1]


def frozen_group(tag, instances, held, sensed, free, extra=""):
    """Subcircuit of copied instances, and its terminals held by named sources."""
    ports = sorted({node for instance in instances for node in instance.nodes} - set(free))
    body = "\n".join(instance.line for instance in instances)
    groups = f".subckt pn_{tag} {' '.join(ports)} {' '.join(free)}\n{body}\n.ends pn_{tag}\n"
    mapped = []
    for node in ports + list(free):
        mapped.append("0" if node == "vss" else f"{tag}_{node}")
    holds = [f"x{tag} {' '.join(mapped)} pn_{tag}"]
    for node in ports:
        if node == "vss":
            continue
        if node not in held:
            raise MeasureError(f"{tag}: no held value for {node}")
        if node in sensed:
            holds.append(f"vsense_{tag}_{node} {tag}_{node} {tag}_{node}_held 0")
            holds.append(f"vhold_{tag}_{node} {tag}_{node}_held 0 dc {held[node]:.6f}")
        else:
            holds.append(f"vhold_{tag}_{node} {tag}_{node} 0 dc {held[node]:.6f}")
    if extra:
        holds.append(extra)
    return groups, "\n".join(holds) + "\n", ports


def noise_run(values, folder, tag, netlist, sampled, vdd, band, vtune):
    """White and flicker densities of the pair, tail and tank at each phase."""
    instances = vco_instances(netlist)
    tank = tank_group(instances)
    bias = bias_group(instances)
    bits = band_values(band, vtune)
    # the filter's bypass is open once the VCO runs
    fixed = {"vdd": vdd, "vtune": vtune, "band1": float(bits["@band1@"]) * vdd,
             "band0": float(bits["@band0@"]) * vdd}

    def at(phase):
        held = dict(fixed)
        for node in ("tank_p", "tank_n", "cs", "tbias", "tgate", "btail", "sel_b", "dref", "far", "far_b", "close"):
            held[node] = sampled[f"v(xvco1.{node})"][phase]
        return held

    # lay out the frozen devices at phase 0
    start = at(0)
    text_groups = []
    text_holds = []
    for name in ("xm1", "xm2"):
        drain = instances[name].nodes[0]
        if drain not in ("tank_p", "tank_n"):
            raise MeasureError(f"the drain of {name} is not on the tank")
        groups, holds, _ = frozen_group(name, [instances[name]], start, {drain}, [])
        text_groups.append(groups)
        text_holds.append(holds + f"hout_{name} out_{name} 0 vsense_{name}_{drain} 1\n")
    if instances["xmt"].nodes[0] != "cs":
        raise MeasureError("the tail device's drain is not cs")
    # The bias block feeds ib, so that its mirror's noise reaches the tail; only the 100 uA into ibias is ideal.
    free = ["tbias", "tgate", "ib"]
    block = ("iref_block bias_vdd bias_ibias dc 100u\n"
             "xbias_block bias_ibias bias_vdd block_lna block_sink block_mix_i block_mix_q block_if_i block_if_q "
             "block_div bias_ib bias_vdd 0 bias\n"
             + "".join(f"rblock_{name} block_{name} 0 {load}\n" for name, load in
                       (("lna", "500"), ("sink", "4k"), ("mix_i", "4k"), ("mix_q", "4k"), ("if_i", "4k"),
                        ("if_q", "4k"), ("div", "4k"))))
    groups, holds, bias_ports = frozen_group("bias", bias, start, {"cs"}, free, extra=block)
    text_groups.append(groups)
    text_holds.append(holds + "hout_bias out_bias 0 vsense_bias_cs 1\n")

    # tail device alone, its gate held, to split the bias group
    groups, holds, tail_ports = frozen_group("tail", [instances["xmt"]], start, {"cs"}, [])
    text_groups.append(groups)
    text_holds.append(holds + "hout_tail out_tail 0 vsense_tail_cs 1\n")

    # Read the tank's loss as half the difference of the two hold currents, because the band
    # switches' noise reaches both sides in antiphase. The inductors alone follow for their share.
    mean = {node: float(np.mean(sampled[f"v(xvco1.{node})"])) for node in ("tank_p", "tank_n")}
    coils = [instance for instance in tank if instance.model == "inductor"]
    for name, members in (("tank", tank), ("coils", coils)):
        inside = sorted({node for instance in members for node in instance.nodes} - PORTS - {"tank_p", "tank_n"})
        groups, holds, _ = frozen_group(name, members, dict(fixed, **mean), {"tank_p", "tank_n"}, inside)
        text_groups.append(groups)
        text_holds.append(holds + f"hhalf_{name} half_{name} 0 vsense_{name}_tank_p 0.5\n"
                          f"hout_{name} out_{name} half_{name} vsense_{name}_tank_n -0.5\n")

    # alter the held terminals at each phase, one noise analysis per output
    control = []
    plot = 0
    sweep = f"vin lin 2 {FLICKER_FREQ:g} {TARGET:g}"

    def analyse(output, label):
        nonlocal plot
        control.append(f"noise v({output}) {sweep}")
        control.append(f"setplot noise{2 * plot + 1}")
        control.append("let low = onoise_spectrum[0]")
        control.append("let high = onoise_spectrum[1]")
        control.append(f'echo "density {label} $&low $&high"')
        plot += 1

    analyse("out_tank", "tank 0")
    analyse("out_coils", "coils 0")
    for phase in range(PHASES):
        held = at(phase)
        for name in ("xm1", "xm2"):
            for node in instances[name].nodes:
                if node != "vss":
                    control.append(f"alter vhold_{name}_{node} dc = {held[node]:.6f}")
        for group, ports in (("bias", bias_ports), ("tail", tail_ports)):
            for node in ports:
                if node != "vss":
                    control.append(f"alter vhold_{group}_{node} dc = {held[node]:.6f}")
        for name in ("xm1", "xm2", "bias", "tail"):
            analyse(f"out_{name}", f"{name} {phase}")

    deck = fill("vco_noise.sp", {"@header@": values["@header@"],
                                 "@around@": f".include {netlist}\n{values['@around@']}",
                                 "@groups@": "\n".join(text_groups), "@holds@": "\n".join(text_holds),
                                 "@control@": "\n".join(control)})
    name = f"{tag}_noise"
    log = run_batch(folder, name, deck)

    # collect the densities, A^2/Hz
    found = {}
    for label, phase, low, high in re.findall(r"^density (\w+) (\d+) (\S+) (\S+)", log, re.MULTILINE):
        found[(label, int(phase))] = (float(low)**2, float(high)**2)
    densities = {}
    for label, count in (("xm1", PHASES), ("xm2", PHASES), ("bias", PHASES), ("tail", PHASES), ("tank", 1),
                         ("coils", 1)):
        rows = [found.get((label, phase)) for phase in range(count)]
        if None in rows:
            raise MeasureError(f"{name}.log lacks densities of {label}")
        low, white = (np.array(column) for column in zip(*rows))
        densities[label] = (white, np.clip(low - white, 0, None) * FLICKER_FREQ, low)
    print(f"{BENCH}: {tag}: tank loss taken from {', '.join(instance.name for instance in tank)}, stationary at "
          f"the tank's mean bias", flush=True)
    coil_share = densities["coils"][0][0] / densities["tank"][0][0]
    print(f"{BENCH}: {tag}: the inductors give {coil_share * 100:.0f} % of the tank's noise density at "
          f"{TARGET / 1e9:.2f} GHz, the switches, varactors and capacitors the rest", flush=True)
    print(f"{BENCH}: {tag}: the varactors' part cannot be trusted, because the kit's quasi-static varactor model "
          f"reads a Q over 1000 at {TARGET / 1e9:.2f} GHz, so the tank's share reads low", flush=True)
    print(f"{BENCH}: {tag}: tail noise taken from {', '.join(instance.name for instance in bias)}, "
          f"and the bias block's {REFERENCE * 1e6:g} uA output, with the 100 uA into ibias ideal", flush=True)
    return densities


def estimate(values, folder, tag, netlist, vdd, band, vtune, tail_cap):
    """L(f) at the offsets, each source's share, and the operating figures of one VCO."""
    values = dict(values, **band_values(band, vtune), **{"@netlist@": netlist})
    instances = vco_instances(netlist)
    inductance = tank_inductance(tank_group(instances))

    # period and charge from a short run
    period, peak = period_run(values, folder, tag)
    capacitance = 1 / ((2 * np.pi / period)**2 * inductance)
    q_max = capacitance * peak / 2
    print(f"{BENCH}: {tag}: short run gives {1 / period / 1e9:.5f} GHz, {peak:.3f} V differential peak, "
          f"{capacitance * 1e15:.0f} fF per tank node", flush=True)

    # impulse run
    time, signals, sensitivities, period, amplitude = isf_run(values, folder, tag, period,
                                                              CHARGE_FRACTION * q_max, tail_cap)
    for node, (phases, sensitivity) in sensitivities.items():
        summary(node, phases, sensitivity, q_max)

    # bias over one period before the first kick
    sampled, crossing = one_period(time, signals, period, IMPULSE_START)
    densities = noise_run(values, folder, tag, netlist, sampled, vdd, band, vtune)
    noise_phases = 2 * np.pi * np.arange(PHASES) / PHASES

    # xm2 sits on tank_n, whose ISF is that of tank_p half a period later
    tank_p = sensitivities["tank_p"]
    tank_n = (np.mod(tank_p[0] + np.pi, 2 * np.pi), tank_p[1])
    common = sensitivities["cs"]
    sources = [
        NoiseSource("pair xm1", noise_phases, densities["xm1"][0], enters=tank_p, leaves=common,
                    flicker=densities["xm1"][1]),
        NoiseSource("pair xm2", noise_phases, densities["xm2"][0], enters=tank_n, leaves=common,
                    flicker=densities["xm2"][1]),
        NoiseSource("tail and bias", noise_phases, densities["bias"][0], enters=common, flicker=densities["bias"][1]),
        NoiseSource("tank loss", noise_phases, np.full(PHASES, densities["tank"][0][0]), enters=tank_p,
                    leaves=tank_n),
    ]
    level, shares = phase_noise(OFFSETS, sources)

    # split the tail's part between its own device and its bias
    tail_alone, _ = phase_noise([1e6], [NoiseSource("tail device", noise_phases, densities["tail"][0], enters=common,
                                                    flicker=densities["tail"][1])])
    bias_alone, _ = phase_noise([1e6], [sources[2]])

    # average the currents over whole periods
    crossings = rising_crossings(time, signals["v(xvco1.tank_p)"] - signals["v(xvco1.tank_n)"])
    crossings = crossings[crossings >= IMPULSE_START]
    supply, reference, buffer, tail = (phasor(time, signals[name], 0, crossings[0], crossings[-1]).real for name in
                                       ("i(vdd1)", "i(vref1)", "@n.xvco1.xmbt.nsg13_lv_nmos[ids]",
                                        "@n.xvco1.xmt.nsg13_lv_nmos[ids]"))
    supply += reference
    return {"level": level, "shares": shares, "period": period, "amplitude": amplitude, "supply": supply,
            "buffer": buffer, "tail": tail, "densities": densities, "time": time, "signals": signals,
            "crossing": crossing, "q_max": q_max,
            "tail_alone": tail_alone[0], "bias_alone": bias_alone[0]}


def report(tag, result):
    at_1mhz = int(np.argmin(np.abs(OFFSETS - 1e6)))
    for name, share in result["shares"].items():
        print(f"{BENCH}: {tag}: {name} gives {share[at_1mhz] * 100:.1f} % of the phase noise at 1 MHz", flush=True)
    white, _, low = result["densities"]["bias"]
    print(f"{BENCH}: {tag}: tail noise {math.sqrt(np.mean(white)) * 1e12:.2f} pA/rtHz white, "
          f"{math.sqrt(np.mean(low)) * 1e12:.2f} pA/rtHz at 1 MHz, mean over the period", flush=True)
    print(f"{BENCH}: {tag}: the tail and its bias give {result['bias_alone']:.1f} dBc/Hz at 1 MHz, the tail device "
          f"alone with its gate held {result['tail_alone']:.1f} dBc/Hz", flush=True)
    for offset, level in zip(OFFSETS, result["level"]):
        print(f"{BENCH}: {tag}: L({offset / 1e6:g} MHz) = {level:.1f} dBc/Hz, ISF estimate", flush=True)


def write_curve(path, results):
    tags = list(results)
    with open(path, "w") as handle:
        handle.write("offset_hz " + " ".join(f"l_{tag}_dbc_hz" for tag in tags) + "\n")
        for index, offset in enumerate(OFFSETS):
            handle.write(f"{offset:.6g} " + " ".join(f"{results[tag]['level'][index]:.3f}" for tag in tags) + "\n")


def write_period(path, result):
    """Tank voltages and tail currents over one period of the reference copy."""
    time, signals, period = result["time"], result["signals"], result["period"]
    inside = (time >= result["crossing"]) & (time <= result["crossing"] + period)
    phase = 360 * (time[inside] - result["crossing"]) / period
    tail = signals["@n.xvco1.xmt.nsg13_lv_nmos[ids]"][inside]
    cap = signals["@r.xvco1.xct.r1[i]"][inside]
    columns = {"phase_deg": phase, "tank_p": signals["v(xvco1.tank_p)"][inside],
               "tank_n": signals["v(xvco1.tank_n)"][inside], "cs": signals["v(xvco1.cs)"][inside],
               "tail_ma": tail * 1e3, "cap_ma": cap * 1e3, "pair_ma": (tail + cap) * 1e3}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")


def main():
    values, folder, vdd, corner = environment(BENCH, ["vco", "bias"], ["inductor"])
    band, vtune = recorded_point(BENCH, corner)
    netlist = values["@netlist@"]
    print(f"{BENCH} at {corner}: band {band:02b}, vtune {vtune:.4f} V, step {values['@step@']}s, "
          f"estimate from the impulse sensitivity function", flush=True)
    print(f"{BENCH}: the divider's own noise and the output buffer's are left out of the estimate", flush=True)

    # with the tail capacitor, and at tt without it, side by side
    try:
        cases = [("tail_cap", netlist, True)]
        if corner == "tt":
            cases.append(("no_tail_cap", without_tail_cap(netlist, folder), False))
        with ThreadPoolExecutor(len(cases)) as pool:
            jobs = {tag: pool.submit(estimate, values, folder, tag, path, vdd, band, vtune, cap)
                    for tag, path, cap in cases}
            results = {tag: job.result() for tag, job in jobs.items()}
    except MeasureError as error:
        fail(BENCH, str(error))
    for tag, result in results.items():
        report(tag, result)

    main_result = results["tail_cap"]
    at_1mhz = int(np.argmin(np.abs(OFFSETS - 1e6)))
    level = main_result["level"][at_1mhz]
    f0 = 1 / main_result["period"]
    core = main_result["supply"] - main_result["buffer"]
    power = vdd * core
    fom = -level + 20 * math.log10(f0 / 1e6) - 10 * math.log10(power / 1e-3)
    print(f"{BENCH}: core power counts the supply current less the buffer's tail: the pair and tail "
          f"({main_result['tail'] * 1e3:.3f} mA), the {REFERENCE * 1e6:g} uA reference and the start device",
          flush=True)
    print(f"{BENCH}: output buffer draws {main_result['buffer'] * 1e3:.3f} mA, outside the figure of merit", flush=True)
    print(f"freq_ghz = {f0 / 1e9:.5f}")
    print(f"{BENCH}: amplitude is the fundamental of the differential tank voltage, V peak", flush=True)
    print(f"amplitude = {main_result['amplitude']:.4f}")
    print(f"core_current_ma = {core * 1e3:.3f}")
    print(f"buffer_current_ma = {main_result['buffer'] * 1e3:.3f}")
    print(f"pn_1mhz = {level:.2f}")
    print(f"fom = {fom:.1f}")
    if "no_tail_cap" in results:
        bare_level = results["no_tail_cap"]["level"][at_1mhz]
        print(f"pn_1mhz_no_tail_cap = {bare_level:.2f}")
        print(f"shaping_benefit_db = {bare_level - level:.2f}")

    # curves for the plot
    write_curve(os.path.join(folder, "phase_noise.txt"), results)
    write_period(os.path.join(folder, "tail_current.txt"), main_result)


if __name__ == "__main__":
    main()
