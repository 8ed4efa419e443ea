#!/usr/bin/env python3
"""LNA IM3 contributors"""

import argparse
import cmath
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.errors import MeasureError  # noqa: E402
from measure.intercept import iip3_one_level  # noqa: E402
from measure.ngspice import run_batch  # noqa: E402
from measure.spectrum import phasor, read_wrdata  # noqa: E402

FOLDER = os.path.join(ROOT, "build", "im3")
CONFIG = os.path.join(FOLDER, "im3.toml")
PROJECT_CONFIG = os.path.join(ROOT, "signoff", "giebel_rx.toml")
RESULT = os.path.join(ROOT, "doc", "results", "im3_contributors.txt")
BENCH = "im3_contributors"
RESULTS_FILE = "im3_results.json"
CORNERS = ("tt", "ss_cold", "ff_hot")

LEVELS_DBM = (-36.0, -30.0)
TONES = (5.15e9, 5.25e9)
SIDES = {"lower": 5.05e9, "upper": 5.35e9}
HARMONICS = {"lower": 10.3e9, "upper": 10.5e9}
DIFFERENCE = 0.1e9
FREQUENCIES = (DIFFERENCE, 5.05e9, 5.15e9, 5.25e9, 5.35e9, 10.3e9, 10.4e9, 10.5e9)
WINDOW = (10e-9, 30e-9)
AC_START, AC_STEP = 0.1e9, 0.05e9
TRANSFER_START, TRANSFER_POINTS = 5.05e9, 7

# Every figure comes from the main setting. The checks repeat the full circuit with a tighter tolerance and with
# lna_two_tone's 2 ps step, and the all-linear floor at 2 ps, where uneven steps raise the numerical floor.
MAIN = ("0.5p", "1e-5")
CHECKS = {"full": (("0.5p", "1e-6"), ("2p", "1e-5"), ("2p", "1e-6")),
          "all": (("2p", "1e-5"), ("2p", "1e-6"))}

# sine tones, so the third-order product 2 phi1 - phi2 of the source lies at -90 degrees
SOURCE_PHASE = -90.0
BOLTZMANN_OVER_CHARGE = 8.617333e-5

# devices of lna_core and ports named in the netlists
INPUT_DEVICE = "xm1"
CASCODE_DEVICE = "xm2"
SINKER_DEVICE = "xm3"
GATE_PORT = "gate"
SUPPLIES = ("0", "vdd", "vss")

MOS_MODELS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
RESISTOR_MODELS = {"rppd": "nr1", "rhigh": "nr1", "rsil": "nr1"}
LINEAR_MODELS = ("cap_cmim", "cparasitic", "inductor")
MOS_VALUES = ("ctype", "ide", "ids", "gm", "gds", "gmb", "rg",
              "cdd", "cdg", "cds", "cdb", "cgd", "cgg", "cgs", "cgb",
              "csd", "csg", "css", "csb", "cbd", "cbg", "cbs", "cbb",
              "cgsol", "cgdol", "cjs", "cjd")
SENSE_CAPACITANCE = 1e-12

# power series of M1 in vgs and vds, fitted to a dc sweep of +/- 30 mV about its operating point
SERIES_HALF, SERIES_STEP, SERIES_ORDER = 0.03, 0.001, 5

PARTS = ("m1", "m2", "m3", "load", "gate")
VARIANTS = ("full",) + PARTS + ("cascode", "all")
LABELS = {"full": "full circuit", "m1": "M1 linear", "m2": "M2 linear", "m3": "M3 linear",
          "load": "load linear", "gate": "gate network linear", "cascode": "M1 and M2 linear",
          "all": "all five linear"}

def fail(message):
    print(f"im3_contributors: {message}", file=sys.stderr)
    sys.exit(1)


# Netlist handling

def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                fail("a netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


class Element:
    """One element line, with its nodes split out."""

    def __init__(self, text):
        self.tokens = text.split()
        self.name = self.tokens[0].lower()
        self.kind = self.name[0]
        self.model_token = None
        if self.kind == "x":
            positional = []
            for token in self.tokens[1:]:
                if "=" in token:
                    break
                positional.append(token)
            if len(positional) < 2:
                fail(f"cannot read the instance line '{text}'")
            self.nodes = [node.lower() for node in positional[:-1]]
            self.model_token = positional[-1]
            self.params = self.tokens[1 + len(positional):]
        elif self.kind in "rclvi":
            self.nodes = [node.lower() for node in self.tokens[1:3]]
            self.params = self.tokens[3:]
        else:
            self.nodes = []
            self.params = self.tokens[1:]

    @property
    def model(self):
        return self.model_token.lower() if self.model_token else None

    def copy(self):
        return Element(self.render())

    def render(self):
        if self.kind == "x":
            return " ".join([self.tokens[0]] + self.nodes + [self.model_token] + self.params)
        if self.kind in "rclvi":
            return " ".join([self.tokens[0]] + self.nodes + self.params)
        return " ".join(self.tokens)


class Subcircuit:
    def __init__(self, header, body):
        words = header.split()
        self.name = words[1].lower()
        self.ports = [word.lower() for word in words[2:] if "=" not in word]
        self.header = header
        self.body = body

    def element(self, name):
        for item in self.elements():
            if item.name == name:
                return item
        return None

    def elements(self):
        return [item for item in self.body if isinstance(item, Element)]

    def render(self):
        lines = [self.header] + [item.render() if isinstance(item, Element) else item for item in self.body]
        return "\n".join(lines + [f".ends {self.name}"]) + "\n"


def read_subcircuits(text):
    cells = {}
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            current = (line, [])
        elif word == ".ends":
            if current is None:
                fail("an .ends without its .subckt")
            cell = Subcircuit(*current)
            cells[cell.name] = cell
            current = None
        elif current is not None:
            current[1].append(line if line.startswith(".") else Element(line))
    if current is not None:
        fail("a .subckt without its .ends")
    return cells


# The circuit as it is now

class Circuit:
    """lna_core, lna and the bench's own instances, with the parts to hold linear and the probes."""

    def __init__(self, netlist_path):
        with open(netlist_path) as handle:
            self.cells = read_subcircuits(handle.read())
        if "lna_core" not in self.cells:
            fail(f"{netlist_path} holds no lna_core")
        self.core = self.cells["lna_core"]
        with open(os.path.join(ROOT, "circuits", "lna.sp")) as handle:
            lna_cells = read_subcircuits(handle.read())
        if "lna" not in lna_cells:
            fail("circuits/lna.sp holds no lna")
        self.lna = lna_cells["lna"]
        self.inductor = "" if "inductor" in self.cells else \
            ".include " + os.path.join(ROOT, "circuits", "inductor.sp")

        # bench instances from the two-tone template
        with open(os.path.join(ROOT, "benches", "im3_two_tone.sp")) as handle:
            circuit_part = handle.read().lower().split(".control")[0]
        self.bench = [Element(line) for line in logical_lines(circuit_part)[1:] if line[0] in "xrclvi"]
        self.dut = self.find(self.bench, "xdut")
        cores = [item for item in self.lna.elements() if item.kind == "x" and item.model == "lna_core"]
        if len(cores) != 1:
            fail(f"lna holds {len(cores)} lna_core instances, not one")
        self.core_instance = cores[0]

        # devices and nodes of the signal path
        self.m1 = self.need(INPUT_DEVICE)
        self.m2 = self.need(CASCODE_DEVICE)
        self.m3 = self.need(SINKER_DEVICE)
        for device in (self.m1, self.m2, self.m3):
            if device.model not in MOS_MODELS or len(device.nodes) != 4:
                fail(f"{device.name} is a {device.model}, not a four-terminal sg13_lv MOS")
        self.x = self.m1.nodes[0]
        if self.m2.nodes[2] != self.x:
            fail(f"M2's source ({self.m2.nodes[2]}) is not M1's drain ({self.x})")
        self.g1 = self.m1.nodes[1]
        self.sinker_source = self.m3.nodes[2]
        self.branch = [item for item in self.core.elements()
                       if self.x in item.nodes and item not in (self.m1, self.m2)
                       and any(node not in SUPPLIES + (self.x,) for node in item.nodes)]
        if not self.branch:
            fail(f"nothing but M1 and M2 meets node {self.x}, so there is no sinker branch to probe")
        if GATE_PORT not in self.core.ports:
            fail(f"lna_core has no port {GATE_PORT}")
        output = self.m2.nodes[0]
        if output not in self.core.ports:
            fail(f"M2's drain {output} is not a port of lna_core")

        # parts as (cell, instance) pairs
        lna_output = self.core_instance.nodes[self.core.ports.index(output)]
        lna_gate = self.core_instance.nodes[self.core.ports.index(GATE_PORT)]
        self.output = self.lna_node(lna_output)
        self.parts = {
            "m1": [("core", self.m1.name)],
            "m2": [("core", self.m2.name)],
            "m3": [("core", self.m3.name)],
            "load": [("lna", item.name) for item in self.lna.elements()
                     if lna_output in item.nodes and item is not self.core_instance]
                    + [("bench", item.name) for item in self.bench
                       if self.output in item.nodes and item is not self.dut and item.kind == "x"],
            "gate": [("core", item.name) for item in self.core.elements()
                     if self.g1 in item.nodes and item is not self.m1]
                    + [("lna", item.name) for item in self.lna.elements()
                       if lna_gate in item.nodes and item is not self.core_instance],
        }
        for cell, name in self.parts["load"] + self.parts["gate"]:
            element = self.element(cell, name)
            if element.kind == "x" and element.model not in MOS_MODELS and \
                    element.model not in RESISTOR_MODELS and element.model not in LINEAR_MODELS:
                fail(f"{name} ({element.model}) has no linear equivalent here")
            if cell == "bench" and element.model not in LINEAR_MODELS:
                fail(f"bench instance {name} is not linear and cannot be replaced")

        # every nonlinear device of the parts, with a probe on each terminal off the supplies
        self.devices = self.nonlinear("all")
        for item in self.branch:
            if any(item is element for _, element in self.devices):
                fail(f"{item.name} is both a nonlinear device and the sinker branch")
        self.probes = []
        for cell, element in self.devices:
            for index, node in enumerate(element.nodes):
                if node not in SUPPLIES:
                    self.probes.append((cell, element.name, index, node))

    @staticmethod
    def find(elements, name):
        for item in elements:
            if item.name == name:
                return item
        fail(f"no instance {name}")

    def need(self, name):
        element = self.core.element(name)
        if element is None:
            fail(f"lna_core has no {name}; the part list of this script follows the current netlist")
        return element

    def element(self, cell, name):
        if cell == "core":
            return self.core.element(name)
        if cell == "lna":
            return self.lna.element(name)
        return self.find(self.bench, name)

    # hierarchical names
    def lna_node(self, node):
        if node in ("0", "gnd"):
            return "0"
        if node in self.lna.ports:
            return self.dut.nodes[self.lna.ports.index(node)]
        return f"{self.dut.name}.{node}"

    def core_node(self, node):
        if node in ("0", "gnd"):
            return "0"
        if node in self.core.ports:
            return self.lna_node(self.core_instance.nodes[self.core.ports.index(node)])
        return f"{self.dut.name}.{self.core_instance.name}.{node}"

    def node_path(self, cell, node):
        if cell == "core":
            return self.core_node(node)
        if cell == "lna":
            return self.lna_node(node)
        return node

    def prefix(self, cell):
        return {"core": f"{self.dut.name}.{self.core_instance.name}.", "lna": f"{self.dut.name}.", "bench": ""}[cell]

    def device_path(self, cell, element):
        inner = MOS_MODELS.get(element.model) or RESISTOR_MODELS.get(element.model)
        return f"n.{self.prefix(cell)}{element.name}.{inner}"

    def nonlinear(self, variant):
        """(cell, element) pairs that a variant replaces."""
        names = []
        chosen = {"full": (), "all": PARTS, "cascode": ("m1", "m2")}.get(variant, (variant,))
        for part in chosen:
            names.extend(self.parts[part])
        pairs = []
        for cell, name in names:
            element = self.element(cell, name)
            if element.kind == "x" and (element.model in MOS_MODELS or element.model in RESISTOR_MODELS):
                pairs.append((cell, element))
        return pairs

    # probes and injections
    def probe_vectors(self):
        vectors = {}
        for cell, name, index, _ in self.probes:
            vectors[f"i_{name}_{index}"] = f"i(v.{self.prefix(cell)}vprobe_{name}_{index})"
        for index in range(len(self.branch)):
            vectors[f"i_branch{index}"] = f"i(v.{self.prefix('core')}vprobe_branch{index})"
        return vectors

    def voltage_vectors(self):
        nodes = {
            "out": self.output,
            "x": self.core_node(self.x),
            "m3_source": self.core_node(self.sinker_source),
            "g1": self.core_node(self.g1),
            "source": self.core_node(self.m1.nodes[2]),
            "vgp": self.core_node(self.m3.nodes[1]),
        }
        for cell, _, _, node in self.probes:
            path = self.node_path(cell, node)
            if path not in nodes.values():
                nodes[path] = path
        return {label: f"v({node})" for label, node in nodes.items() if node not in SUPPLIES}

    def injections(self):
        """One unit current source per probed node, as (cell, local node, source name)."""
        seen = {}
        for cell, _, _, node in self.probes:
            path = self.node_path(cell, node)
            if path not in seen:
                seen[path] = (cell, node, f"iinj_{len(seen)}")
        return seen

    def copy(self, cell, models, injections=False):
        """A subcircuit copy with probes, linear stand-ins and, for the op deck, injection sources."""
        subcircuit = self.core if cell == "core" else self.lna
        lines = [subcircuit.header]
        extra = []
        for item in subcircuit.body:
            if not isinstance(item, Element):
                lines.append(item)
                continue
            copy = item.copy()
            for probe_cell, name, index, node in self.probes:
                if probe_cell == cell and name == item.name:
                    copy.nodes[index] = f"{node}_probe_{name}_{index}"
                    extra.append(f"vprobe_{name}_{index} {node} {copy.nodes[index]} 0")
            if cell == "core" and item in self.branch:
                index = self.branch.index(item)
                copy.nodes = [f"{self.x}_probe_branch{index}" if node == self.x else node for node in copy.nodes]
                extra.append(f"vprobe_branch{index} {self.x} {self.x}_probe_branch{index} 0")
            if (cell, item.name) in models:
                lines.extend(models[(cell, item.name)](copy))
            else:
                lines.append(copy.render())
        if injections:
            for source_cell, node, source in self.injections().values():
                if source_cell == cell:
                    extra.append(f"{source} 0 {node} dc 0 ac 0")
        return "\n".join(lines + extra + [f".ends {subcircuit.name}"]) + "\n"


# Linear equivalents

def mos_matrices(values):
    """Conductance and capacitance matrices (d, g, s, b) and drain current from PSP op values."""
    conductance = np.zeros((4, 4))
    conductance[0] = [values["gds"], values["gm"], -(values["gds"] + values["gm"] + values["gmb"]), values["gmb"]]
    conductance[2] = -conductance[0]

    order = "dgsb"
    capacitance = np.zeros((4, 4))
    for row, first in enumerate(order):
        for column, second in enumerate(order):
            entry = values[f"c{first}{second}"]
            capacitance[row, column] = entry if row == column else -entry

    # overlap and junction capacitances sit outside PSP's intrinsic matrix
    for (first, second), name in (((1, 2), "cgsol"), ((1, 0), "cgdol"), ((2, 3), "cjs"), ((0, 3), "cjd")):
        extra = values[name]
        capacitance[first, first] += extra
        capacitance[second, second] += extra
        capacitance[first, second] -= extra
        capacitance[second, first] -= extra

    # leave out the picoampere gate and bulk leakage, whose source alone on M1's gate made ngspice report a
    # singular matrix at every operating point
    drain = values["ctype"] * values["ide"]
    return conductance, capacitance, np.array([drain, 0.0, -drain, 0.0])


def terminal_admittance(conductance, capacitance, omega, series):
    """Admittance at the terminals, with a series resistance on any terminal folded in."""
    admittance = conductance + 1j * omega * capacitance
    for terminal, resistance in series.items():
        if resistance <= 0:
            continue
        count = len(admittance)
        grown = np.zeros((count + 1, count + 1), dtype=complex)
        grown[:count, :count] = admittance
        grown[terminal, terminal] += 1 / resistance
        grown[count, count] = 1 / resistance
        grown[terminal, count] = grown[count, terminal] = -1 / resistance

        # the old terminal becomes internal, so eliminate it and put the outer node in its place
        keep = [index if index != terminal else count for index in range(count)]
        inner = terminal
        admittance = grown[np.ix_(keep, keep)] - np.outer(grown[keep, inner], grown[inner, keep]) / grown[inner, inner]
    return admittance


def linear_lines(element, model):
    """Linear elements that stand in for one instance: current into terminal k is G v + C dv/dt + I."""
    nodes = list(element.nodes)
    tag = element.name
    lines = [f"* {tag} held linear at its operating point"]
    for terminal, resistance in model["series"].items():
        if resistance > 0:
            inner = f"lin_{tag}_t{terminal}"
            lines.append(f"rlin_{tag}_{terminal} {nodes[terminal]} {inner} {resistance:.12g}")
            nodes[terminal] = inner

    conductance, capacitance, constant = model["conductance"], model["capacitance"], model["constant"]
    reference = model["reference"]
    common = nodes[reference]
    others = [index for index in range(len(nodes)) if index != reference]
    for row in others:
        if constant[row] != 0.0:
            lines.append(f"ilin_{tag}_{row} {nodes[row]} {common} dc {constant[row]:.12g}")
        for column in others:
            if conductance[row, column] != 0.0:
                lines.append(f"glin_{tag}_{row}{column} {nodes[row]} {common} {nodes[column]} {common} "
                             f"{conductance[row, column]:.12g}")

    # differentiate each controlling voltage on a sense capacitor and mirror its current with F elements
    for column in others:
        gains = [capacitance[row, column] / SENSE_CAPACITANCE for row in others]
        if not any(gains):
            continue
        aux, charge = f"lin_{tag}_u{column}", f"lin_{tag}_q{column}"
        lines.append(f"elin_{tag}_{column} {aux} 0 {nodes[column]} {common} 1")
        lines.append(f"vlin_{tag}_{column} {aux} {charge} 0")
        lines.append(f"clin_{tag}_{column} {charge} 0 {SENSE_CAPACITANCE:g}")
        for row, gain in zip(others, gains):
            if gain != 0.0:
                lines.append(f"flin_{tag}_{row}{column} {nodes[row]} {common} vlin_{tag}_{column} {gain:.12g}")
    return lines


# ngspice runs

def bits(code):
    return {"@bit2@": str(code >> 2 & 1), "@bit1@": str(code >> 1 & 1), "@bit0@": str(code & 1)}


def fill(template, values):
    with open(os.path.join(ROOT, "benches", template)) as handle:
        deck = handle.read()
    for key, value in values.items():
        deck = deck.replace(key, value)
    if re.search(r"@[a-z0-9_]+@", "\n".join(line for line in deck.splitlines() if not line.startswith("*"))):
        fail(f"{template}: a placeholder is left unfilled")
    return deck


def run_deck(folder, name, deck):
    try:
        return run_batch(folder, name, deck)
    except MeasureError as error:
        fail(str(error))


def printed(log, names):
    """Values printed as 'name = number' or 'name = re,im' for each requested name."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match:
            parts = match.group(2).split(",")
            try:
                number = complex(float(parts[0]), float(parts[1])) if len(parts) == 2 else float(parts[0])
            except ValueError:
                continue
            found[match.group(1).lower()] = number
    missing = [name for name in names if name.lower() not in found]
    if missing:
        fail(f"ngspice printed no value for {missing[0]}")
    return {name: found[name.lower()] for name in names}


def read_complex(path, count):
    """Frequency and complex columns of an ac wrdata file."""
    try:
        frequency, columns = read_wrdata(path)
    except MeasureError as error:
        fail(str(error))
    if len(columns) != 2 * count:
        fail(f"{path}: {len(columns)} columns for {count} complex vectors")
    return frequency, [columns[2 * index] + 1j * columns[2 * index + 1] for index in range(count)]


def at(frequency, values, freq):
    point = int(np.argmin(np.abs(frequency - freq)))
    if abs(frequency[point] - freq) > 1e6:
        fail(f"no ac point at {freq / 1e9:g} GHz")
    return complex(values[point])


def key(freq):
    return f"{freq:.4g}"


class Bench:
    """Every run of one corner, inside a signoff command bench."""

    def __init__(self, code):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = os.environ["SIGNOFF_DIR"]
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.temperature = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            fail(f"{missing} is not set; run the bench through signoff")
        for path in (self.header, netlist):
            if not os.path.isfile(path):
                fail(f"{path} does not exist")
        self.code = code
        self.circuit = Circuit(netlist)
        self.voltages = self.circuit.voltage_vectors()
        self.currents = self.circuit.probe_vectors()
        self.fits = {}

    def write_netlists(self, name, models, injections=False):
        circuit = self.circuit
        netlist = os.path.join(self.folder, f"{name}_cells.sp")
        with open(netlist, "w") as handle:
            for cell in circuit.cells.values():
                handle.write(circuit.copy("core", models, injections) if cell is circuit.core else cell.render())
        lna = os.path.join(self.folder, f"{name}_lna.sp")
        with open(lna, "w") as handle:
            handle.write(circuit.copy("lna", models, injections))
        return {"@header@": self.header, "@netlist@": netlist, "@lna@": lna, "@inductor@": circuit.inductor}

    def operating_point(self, code):
        """PSP values, terminal voltages and transimpedances to lna_out, from the full circuit."""
        circuit = self.circuit
        name = f"code{code:03b}_op"
        values = self.write_netlists(name, {}, injections=True)
        prints = []
        nodes = set(vector[2:-1] for vector in self.voltages.values())
        for cell, element in circuit.devices:
            if element.model in MOS_MODELS:
                path = circuit.device_path(cell, element)
                prints += [f"@{path}[{value}]" for value in MOS_VALUES]
            nodes.update(circuit.node_path(cell, node) for node in element.nodes)
        # vss and ground sit at 0 V, and vdd is printed because the corner sets it
        nodes -= set(SUPPLIES) - {"vdd"}
        node_prints = [f"v({node})" for node in sorted(nodes)]

        transfers = []
        injections = circuit.injections()
        for index, (path, (cell, node, source)) in enumerate(injections.items()):
            handle = f"@i.{circuit.prefix(cell)}{source}[acmag]"
            transfers += [f"alter {handle} = 1",
                          f"ac lin {TRANSFER_POINTS} {TRANSFER_START:g} {SIDES['upper']:g}",
                          f"wrdata {name}_transfer{index}.ac v({circuit.output}) v({circuit.core_node(circuit.x)})",
                          f"alter {handle} = 0"]
        deck = fill("im3_op.sp", dict(values, **bits(code), **{
            "@prints@": "\n".join(f"print {item}" for item in prints + node_prints),
            "@transfers@": "set wr_singlescale\n" + "\n".join(transfers)}))
        log = run_deck(self.folder, name, deck)
        found = printed(log, prints + node_prints)
        voltage = {node: found[f"v({node})"] for node in nodes}
        voltage.update({"0": 0.0, "vss": 0.0})

        transfer = {}
        for index, path in enumerate(injections):
            frequency, (output, cascode) = read_complex(os.path.join(self.folder, f"{name}_transfer{index}.ac"), 2)
            transfer[path] = {key(freq): {"out": at(frequency, output, freq), "x": at(frequency, cascode, freq)}
                              for freq in SIDES.values()}
        return found, voltage, transfer

    def resistor_fixture(self, code, voltage):
        """Admittance matrices and currents of the kit resistors alone at their operating points."""
        resistors = [(cell, element) for cell, element in self.circuit.devices if element.model in RESISTOR_MODELS]
        if not resistors:
            return {}
        lines, op_prints, ac_prints = [], [], []
        for cell, element in resistors:
            if any("{" in param for param in element.params):
                fail(f"{element.name} takes an expression, which the fixture cannot copy")
            levels = [voltage[self.circuit.node_path(cell, node)] for node in element.nodes]
            for driven in range(len(element.nodes)):
                terminals = [f"fix_{element.name}_{driven}_{index}" for index in range(len(element.nodes))]
                for index, terminal in enumerate(terminals):
                    lines.append(f"v{terminal} {terminal} 0 dc {levels[index]:.12g} ac {int(index == driven)}")
                    if driven == 0:
                        op_prints.append(f"i(v{terminal})")
                    ac_prints.append(f"i(v{terminal})")
                lines.append(" ".join([f"xfix_{element.name}_{driven}"] + terminals
                                      + [element.model_token] + element.params))
        name = f"code{code:03b}_fixture"
        deck = fill("im3_fixture.sp", {
            "@header@": self.header, "@fixtures@": "\n".join(lines),
            "@op_prints@": "\n".join(f"print {item}" for item in op_prints),
            "@ac_prints@": "\n".join(f"print {item}" for item in ac_prints)})
        log = run_deck(self.folder, name, deck)

        # op and ac print the same names, so read each analysis from its own part of the log
        analyses = log.split("Doing analysis at TEMP")
        if len(analyses) < 3:
            fail(f"{name}.log does not hold both analyses")
        op_values = printed(analyses[1], op_prints)
        ac_values = printed(analyses[2], ac_prints)

        omega = 2 * math.pi * 5.2e9
        models = {}
        for cell, element in resistors:
            count = len(element.nodes)
            admittance = np.zeros((count, count), dtype=complex)
            for driven in range(count):
                for index in range(count):
                    admittance[index, driven] = -complex(ac_values[f"i(vfix_{element.name}_{driven}_{index})"])
            currents = np.array([-op_values[f"i(vfix_{element.name}_0_{index})"] for index in range(count)])
            models[(cell, element.name)] = (admittance.real, admittance.imag / omega, currents)
        return models

    def series(self, code, voltage):
        """Power series of M1's drain current in vgs and vds about its operating point, from a dc sweep."""
        circuit = self.circuit
        drain, gate, source, bulk = (voltage[circuit.core_node(node)] for node in circuit.m1.nodes)
        gate_source, drain_source = gate - source, drain - source
        device = " ".join(["xm1", "d", "g", "0", "b", circuit.m1.model_token] + circuit.m1.params)
        name = f"code{code:03b}_series"

        def sweep(centre):
            return f"{centre - SERIES_HALF:.9g} {centre + SERIES_HALF + SERIES_STEP / 2:.9g} {SERIES_STEP:g}"
        deck = fill("im3_series.sp", {
            "@header@": self.header, "@vds@": f"{drain_source:.12g}", "@vgs@": f"{gate_source:.12g}",
            "@vbs@": f"{bulk - source:.12g}", "@device@": device, "@data@": name + ".txt",
            "@gate_sweep@": sweep(gate_source), "@drain_sweep@": sweep(drain_source)})
        run_deck(self.folder, name, deck)
        try:
            data = np.loadtxt(os.path.join(self.folder, name + ".txt"), ndmin=2)
        except ValueError as error:
            fail(f"{name}.txt: {error}")
        points = int(round(2 * SERIES_HALF / SERIES_STEP)) + 1
        if data.shape != (points * points, 3) or not np.all(np.isfinite(data)):
            fail(f"{name}.txt holds {data.shape} values, not a {points} by {points} sweep")
        gate_offset, current, drain_offset = data[:, 0] - gate_source, data[:, 1], data[:, 2] - drain_source
        terms = [(first, second) for first in range(SERIES_ORDER + 1) for second in range(SERIES_ORDER + 1)
                 if first + second <= SERIES_ORDER]
        matrix = np.column_stack([gate_offset ** first * drain_offset ** second for first, second in terms])
        coefficients = np.linalg.lstsq(matrix, current, rcond=None)[0]
        return {"levels": (gate_source, drain_source),
                "terms": {f"{first}{second}": value for (first, second), value in zip(terms, coefficients)}}

    def models(self, code):
        circuit = self.circuit
        found, voltage, transfer = self.operating_point(code)
        fixtures = self.resistor_fixture(code, voltage)
        self.fits[code] = self.series(code, voltage)
        record = {}
        for cell, element in circuit.devices:
            levels = np.array([voltage[circuit.node_path(cell, node)] for node in element.nodes])
            if element.model in MOS_MODELS:
                path = circuit.device_path(cell, element)
                values = {value: found[f"@{path}[{value}]"] for value in MOS_VALUES}
                conductance, capacitance, currents = mos_matrices(values)
                reference, series = 2, {1: values["rg"]}
            else:
                conductance, capacitance, currents = fixtures[(cell, element.name)]
                values = {}
                reference, series = len(element.nodes) - 1, {}
            record[(cell, element.name)] = {
                "conductance": conductance, "capacitance": capacitance, "series": series,
                "constant": currents - conductance @ levels, "reference": reference, "values": values}
        return record, transfer

    def two_tone(self, code, variant, level, setting, netlists):
        step, reltol = setting
        name = f"code{code:03b}_{variant}_{abs(int(level))}dbm_{step}s_reltol{reltol}"
        vectors = list(self.voltages.values()) + list(self.currents.values())
        labels = list(self.voltages) + list(self.currents)
        deck = fill("im3_two_tone.sp", dict(netlists, **bits(code), **{
            "@pin@": f"{level:g}", "@reltol@": reltol, "@step@": step, "@data@": name,
            "@op_prints@": "\n".join(f"print {vector}" for vector in self.voltages.values()),
            "@ac_vectors@": " ".join(vectors), "@vectors@": " ".join(vectors)}))
        log = run_deck(self.folder, name, deck)
        dc = printed(log, list(self.voltages.values()))

        # tones, IM3 and second-order products of every vector, and the small-signal response
        try:
            time, columns = read_wrdata(os.path.join(self.folder, name + ".txt"))
        except MeasureError as error:
            fail(f"{name}: {error}")
        if len(columns) != len(labels):
            fail(f"{name}: {len(columns)} waveform columns for {len(labels)} vectors")
        frequency, responses = read_complex(os.path.join(self.folder, name + ".ac"), len(labels))
        phasors, response = {}, {}
        for label, column, values in zip(labels, columns, responses):
            try:
                phasors[label] = {key(freq): complex(phasor(time, column, freq, *WINDOW)) for freq in FREQUENCIES}
            except MeasureError as error:
                fail(f"{name}: {error}")
            response[label] = {key(freq): at(frequency, values, freq) for freq in FREQUENCIES}
        steps = np.diff(time)
        result = {"phasors": phasors, "ac": response,
                  "dc": {label: dc[vector] for label, vector in self.voltages.items()},
                  "uneven_steps": int(np.sum(np.abs(steps - np.median(steps)) > 1e-15))}

        # M1's IM3 current from each order of its power series, driven by the simulated vgs and vds
        if variant == "full" and setting == MAIN:
            wave = dict(zip(labels, columns))
            fit = self.fits[code]
            gate = wave["g1"] - wave["source"] - fit["levels"][0]
            drain = wave["x"] - wave["source"] - fit["levels"][1]
            result["series"] = {}
            for side, freq in SIDES.items():
                orders = {}
                for order in (2, 3, 4):
                    current = sum(value * gate ** int(term[0]) * drain ** int(term[1])
                                  for term, value in fit["terms"].items() if int(term[0]) + int(term[1]) == order)
                    orders[str(order)] = complex(phasor(time, current, freq, *WINDOW))
                orders["gate cube"] = complex(phasor(time, fit["terms"]["30"] * gate ** 3, freq, *WINDOW))
                result["series"][side] = orders
        return result

    def run(self):
        circuit = self.circuit
        print(f"{BENCH} at {self.corner}: codes 000 and {self.code:03b}, tones of "
              f"{LEVELS_DBM[0]:g} and {LEVELS_DBM[1]:g} dBm, step {MAIN[0]}s, reltol {MAIN[1]}", flush=True)
        for part in PARTS:
            replaced = [element.name for _, element in circuit.nonlinear(part)]
            kept = [name for _, name in circuit.parts[part] if name not in replaced]
            print(f"  {LABELS[part]}: replaces {', '.join(replaced) or 'nothing'}"
                  f"{'; linear in the kit: ' + ', '.join(kept) if kept else ''}", flush=True)

        output = {
            "corner": self.corner, "temperature": self.temperature, "code": self.code,
            "parts": {part: [name for _, name in circuit.parts[part]] for part in PARTS},
            "replaced": {part: [element.name for _, element in circuit.nonlinear(part)] for part in PARTS},
            "branch": [item.name for item in circuit.branch],
            "paths": {label: vector[2:-1] for label, vector in self.voltages.items()},
            "probes": [[name, index, circuit.node_path(cell, node)] for cell, name, index, node in circuit.probes],
            "names": {"m1": circuit.m1.name, "m2": circuit.m2.name, "m3": circuit.m3.name,
                      "x": circuit.core_node(circuit.x)},
            "netlist": circuit.core.render() + circuit.lna.render(),
            "codes": {}}
        for code in (0, self.code):
            record, transfer = self.models(code)
            runs = {}
            for variant in VARIANTS:
                models = {}
                for cell, element in circuit.nonlinear(variant):
                    models[(cell, element.name)] = lambda copy, model=record[(cell, element.name)]: \
                        linear_lines(copy, model)
                netlists = self.write_netlists(f"code{code:03b}_{variant}", models)
                for setting in (MAIN,) + CHECKS.get(variant, ()):
                    for level in LEVELS_DBM:
                        print(f"  code {code:03b}, {LABELS[variant]}, {level:g} dBm, step {setting[0]}s, "
                              f"reltol {setting[1]}", flush=True)
                        runs[f"{variant}/{level:g}/{setting[0]}/{setting[1]}"] = \
                            self.two_tone(code, variant, level, setting, netlists)
            devices = {}
            for (cell, name), entry in record.items():
                devices[name] = {
                    "conductance": entry["conductance"].tolist(), "capacitance": entry["capacitance"].tolist(),
                    "series": {str(terminal): value for terminal, value in entry["series"].items()},
                    "values": entry["values"],
                    "nodes": [circuit.node_path(cell, node) for node in circuit.element(cell, name).nodes]}
            output["codes"][f"{code:03b}"] = {"devices": devices, "transfer": transfer, "runs": runs,
                                             "series": self.fits[code]}

        path = os.path.join(self.folder, RESULTS_FILE)
        with open(path, "w") as handle:
            json.dump(output, handle, default=encode)
        print(f"wrote {path}")
        print(f"runs = {sum(len(entry['runs']) for entry in output['codes'].values())}")


def encode(value):
    if isinstance(value, complex):
        return {"re": value.real, "im": value.imag}
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"cannot store {type(value)}")


def decode(node):
    if isinstance(node, dict):
        if set(node) == {"re", "im"}:
            return complex(node["re"], node["im"])
        return {name: decode(value) for name, value in node.items()}
    if isinstance(node, list):
        return [decode(value) for value in node]
    return node


# Driving signoff at each corner

def write_config(code):
    """A configuration of this script's own with the project's library and one command bench."""
    with open(PROJECT_CONFIG, "rb") as handle:
        library = tomllib.load(handle).get("library")
    if not library:
        fail(f"{os.path.relpath(PROJECT_CONFIG, ROOT)} has no [library]")
    lines = ['include = "signoff/giebel_rx.limits.toml"', "", "[library]"]
    lines += [f"{name} = {json.dumps(value)}" for name, value in library.items()]
    lines += ["", "[[bench]]", f'name = "{BENCH}"',
              f'command = "python3 scripts/im3_contributors.py --bench --code {code:03b}"',
              'cell = "lna_core"', "minutes = 60", ""]
    os.makedirs(FOLDER, exist_ok=True)
    with open(CONFIG, "w") as handle:
        handle.write("\n".join(lines))


def run_corners(corners):
    """signoff sim of the bench at each corner, two corners at a time."""
    paths = {}
    pending = list(corners)
    running = []
    failed = []
    while pending or running:
        while pending and len(running) < 2:
            corner = pending.pop(0)
            out = os.path.join(FOLDER, corner)
            log = open(os.path.join(FOLDER, f"{corner}.log"), "w")
            print(f"running {BENCH} at {corner}, log in {os.path.relpath(log.name, ROOT)}", flush=True)
            process = subprocess.Popen(
                ["signoff", "sim", os.path.relpath(CONFIG, ROOT), BENCH, "--corner", corner,
                 "--schematic", "--out", os.path.relpath(out, ROOT)],
                cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            running.append((corner, process, log, out))
        corner, process, log, out = running[0]
        try:
            process.wait(timeout=10)
        except subprocess.TimeoutExpired:
            running.append(running.pop(0))
            continue
        running.pop(0)
        log.close()
        folder = os.path.join(out, "spec", BENCH, corner)
        path = os.path.join(folder, RESULTS_FILE)
        if process.returncode != 0 or not os.path.isfile(path):
            failed.append(corner)
            print(f"{BENCH} failed at {corner}; see {os.path.relpath(folder, ROOT)}/command.log", flush=True)
        else:
            print(f"{BENCH} done at {corner}", flush=True)
            paths[corner] = path
    if failed:
        fail(f"no results at {', '.join(failed)}")
    return paths


# Figures from the results

def db(value):
    magnitude = abs(value)
    return 20 * math.log10(magnitude) if magnitude > 0 else float("-inf")


def degrees(value):
    return math.degrees(cmath.phase(value))


def wrapped(angle):
    return (angle + 180.0) % 360.0 - 180.0


def level_name(level):
    return f"{level:g}"


class Corner:
    """One corner's results."""

    def __init__(self, data):
        self.data = data
        self.name = data["corner"]
        self.code = f"{data['code']:03b}"
        self.codes = ("000", self.code)
        self.names = data["names"]

    def run(self, code, variant, level, setting=MAIN):
        return self.data["codes"][code]["runs"][f"{variant}/{level_name(level)}/{setting[0]}/{setting[1]}"]

    def value(self, code, variant, level, label, freq, setting=MAIN):
        return self.run(code, variant, level, setting)["phasors"][label][key(freq)]

    def im3(self, code, variant, side, level, setting=MAIN):
        return self.value(code, variant, level, "out", SIDES[side], setting)

    def tone(self, code, side, level):
        return self.value(code, "full", level, "out", TONES[0] if side == "lower" else TONES[1])

    def branch(self, code, level, freq):
        phasors = self.run(code, "full", level)["phasors"]
        return sum(value[key(freq)] for label, value in phasors.items() if label.startswith("i_branch"))

    def norton(self, code, level, side, device):
        """Nonlinear terminal currents of a device: measured currents less its linear response."""
        entry = self.data["codes"][code]["devices"][device]
        run = self.run(code, "full", level)
        freq = SIDES[side]
        omega = 2 * math.pi * freq
        series = {int(terminal): value for terminal, value in entry["series"].items()}
        admittance = terminal_admittance(np.array(entry["conductance"]), np.array(entry["capacitance"]),
                                         omega, series)
        labels = {path: label for label, path in self.data["paths"].items()}
        voltages = []
        for node in entry["nodes"]:
            if node in SUPPLIES:
                voltages.append(0j)
            elif node in labels:
                voltages.append(run["phasors"][labels[node]][key(freq)])
            else:
                fail(f"{self.name}: no waveform of {node} for the nonlinear current of {device}")
        currents = {}
        for name, index, node in self.data["probes"]:
            if name == device:
                measured = run["phasors"][f"i_{name}_{index}"][key(freq)]
                currents[node] = measured - admittance[index] @ np.array(voltages)
        return currents

    def share(self, code, level, side, device):
        """A device's part of the IM3 at lna_out: its nonlinear currents through the transimpedances."""
        transfer = self.data["codes"][code]["transfer"]
        freq = key(SIDES[side])
        return -sum(transfer[node][freq]["out"] * current
                    for node, current in self.norton(code, level, side, device).items())

    def at_x(self, code, level, side, device):
        """The same share as a current injected at the cascode node."""
        transfer = self.data["codes"][code]["transfer"][self.names["x"]][key(SIDES[side])]["out"]
        return -self.share(code, level, side, device) / transfer

    def devices(self):
        return list(self.data["codes"][self.code]["devices"])


def phasor_text(value, phase=None):
    angle = degrees(value) if phase is None else phase
    return f"{db(value):6.1f} {wrapped(angle):+5.0f}"


def source_text(value):
    return phasor_text(value, degrees(value) - SOURCE_PHASE)


def table(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) if index == 0 else str(cell).rjust(width)
                       for index, (cell, width) in enumerate(zip(row, widths))).rstrip()
             for row in [header] + rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines


def columns():
    return [(side, level) for side in SIDES for level in LEVELS_DBM]


def column_names():
    return [f"{side} {level:g}" for side, level in columns()]


def corner_tables(corner):
    lines = []
    data = corner.data
    code = corner.code
    m1, m3 = corner.names["m1"], corner.names["m3"]

    # operating point and sinker drive
    rows = []
    thermal = BOLTZMANN_OVER_CHARGE * (data["temperature"] + 273.15)
    for each in corner.codes:
        devices = data["codes"][each]["devices"]
        for name in (m1, corner.names["m2"], m3):
            values = devices[name]["values"]
            slope = values["ids"] / (values["gm"] * thermal) if values["gm"] > 0 else float("nan")
            rows.append([name, each, f"{values['ids'] * 1e6:.2f}", f"{values['gm'] * 1e3:.4f}",
                         f"{values['gm'] / values['ids']:.1f}", f"{slope:.2f}"])
    lines += ["Operating point (op of the full circuit)", ""]
    lines += table(["device", "code", "Id uA", "gm mS", "gm/Id 1/V", "n = Id/(gm UT)"], rows) + [""]

    values = data["codes"][code]["devices"][m3]["values"]
    slope = values["ids"] / (values["gm"] * thermal)
    source_scale = values["ids"] / (values["gm"] + values["gmb"] + values["gds"])
    rows = []
    for level in LEVELS_DBM:
        tones = [abs(corner.value(code, "full", level, "m3_source", freq)) for freq in TONES]
        peak = sum(tones)
        rows.append([f"{level:g}", f"{tones[0] * 1e3:.2f}", f"{tones[1] * 1e3:.2f}", f"{peak * 1e3:.2f}",
                     f"{slope * thermal * 1e3:.2f}", f"{peak / (slope * thermal):.2f}",
                     f"{source_scale * 1e3:.2f}", f"{peak / source_scale:.2f}"])
    lines += [f"M3's source ({data['paths']['m3_source']}) at code {code}: tone amplitudes against n UT of M3 "
              f"(UT {thermal * 1e3:.2f} mV) and against Id / (gm + gmb + gds), the scale of a device driven at its source",
              ""]
    lines += table(["dBm per tone", "5.15 GHz mV", "5.25 GHz mV", "two-tone peak mV", "n UT mV", "peak / n UT",
                    "Id/gms mV", "peak / (Id/gms)"], rows) + [""]

    # IM3 of every variant
    rows = []
    for variant in VARIANTS:
        for each in corner.codes:
            rows.append([LABELS[variant], each] + [source_text(corner.im3(each, variant, side, level))
                                                   for side, level in columns()])
    lines += ["IM3 at lna_out in dBV and degrees from the source's third-order product, lower at 5.05 GHz and "
              "upper at 5.35 GHz", ""]
    lines += table(["variant", "code"] + column_names(), rows) + [""]

    rows = []
    for variant in VARIANTS[1:]:
        for each in corner.codes:
            row = [LABELS[variant], each]
            for side, level in columns():
                row.append(source_text(corner.im3(each, "full", side, level) - corner.im3(each, variant, side, level)))
            rows.append(row)
    lines += ["Full circuit less each variant, the IM3 that the part held linear adds with every interaction "
              "it takes part in (dBV, degrees)", ""]
    lines += table(["variant", "code"] + column_names(), rows) + [""]

    # exact shares from the nonlinear currents
    rows = []
    for each in corner.codes:
        total = {column: 0j for column in columns()}
        for device in corner.devices():
            row = [device, each]
            for side, level in columns():
                share = corner.share(each, level, side, device)
                total[(side, level)] += share
                row.append(source_text(share))
            rows.append(row)
        rest = ["rest", each]
        measured = ["measured", each]
        for side, level in columns():
            value = corner.im3(each, "full", side, level)
            rest.append(source_text(value - total[(side, level)]))
            measured.append(source_text(value))
        rows += [rest, measured]
    lines += ["Share of each device in the IM3 at lna_out: its nonlinear terminal currents (measured less the "
              "linear response at the op) times the transimpedance to lna_out (dBV, degrees); rest is what no "
              "probed device explains", ""]
    lines += table(["device", "code"] + column_names(), rows) + [""]

    rows = []
    for side, level in columns():
        first = corner.at_x(code, level, side, m1)
        sinker = corner.at_x(code, level, side, m3)
        others = sum(corner.at_x(code, level, side, device) for device in corner.devices() if device not in (m1, m3))
        raw_m1 = corner.value(code, "full", level, f"i_{m1}_0", SIDES[side])
        raw_branch = corner.branch(code, level, SIDES[side])
        rows.append([f"{side} {level:g}", f"{abs(first) * 1e9:.1f}", f"{abs(sinker) * 1e9:.1f}",
                     f"{abs(sinker) / abs(first):.2f}", f"{wrapped(degrees(sinker) - degrees(first)):+.0f}",
                     f"{abs(others) * 1e9:.1f}",
                     f"{abs(raw_m1) * 1e9:.1f}", f"{abs(raw_branch) * 1e9:.1f}",
                     f"{wrapped(degrees(raw_branch) - degrees(raw_m1)):+.0f}"])
    lines += [f"IM3 currents at the cascode node, code {code}: the shares of M1 and M3 as currents into node x "
              "(nA), and the measured M1 drain and Cc currents drawn from x (nA); 180 degrees cancels", ""]
    lines += table(["side, dBm", "M1 share", "M3 share", "M3/M1", "M3-M1 deg", "other devices",
                    "M1 drain", "Cc branch", "Cc-drain deg"], rows) + [""]

    # second-order products
    rows = []
    for each in corner.codes:
        for label, name in (("x", "node x"), ("m3_source", "M3 source"), ("vgs1", "M1 vgs")):
            row = [name, each]
            for freq in (DIFFERENCE, HARMONICS["lower"], HARMONICS["upper"]):
                if label == "vgs1":
                    value = corner.value(each, "full", LEVELS_DBM[1], "g1", freq) - \
                        corner.value(each, "full", LEVELS_DBM[1], "source", freq)
                else:
                    value = corner.value(each, "full", LEVELS_DBM[1], label, freq)
                row.append(f"{abs(value) * 1e3:.3f} {wrapped(degrees(value)):+4.0f}")
            rows.append(row)
    lines += [f"Second-order voltages at {LEVELS_DBM[1]:g} dBm (mV, degrees): the difference tone and the second "
              "harmonics that make the lower (2 x 5.15 GHz) and upper (2 x 5.25 GHz) IM3", ""]
    lines += table(["node", "code", "0.1 GHz", "10.3 GHz", "10.5 GHz"], rows) + [""]

    # M1 against its power series
    rows = []
    for each in corner.codes:
        for level in LEVELS_DBM:
            for side in SIDES:
                series = corner.run(each, "full", level)["series"][side]
                first, second = (TONES if side == "lower" else TONES[::-1])
                gate = [corner.value(each, "full", level, "g1", freq) - corner.value(each, "full", level, "source", freq)
                        for freq in (first, second)]
                cube = 0.75 * gate[0] ** 2 * gate[1].conjugate()
                norton = corner.norton(each, level, side, corner.names["m1"])[corner.names["x"]]
                total = series["2"] + series["3"] + series["4"]

                def entry(value):
                    return f"{abs(value) * 1e9:.1f} {wrapped(degrees(value / cube)):+4.0f}"
                rows.append([each, f"{side} {level:g}", entry(norton), entry(total), entry(series["3"]),
                             entry(series["gate cube"]), entry(series["2"]), entry(series["4"])])
    coefficients = []
    for each in corner.codes:
        fit = data["codes"][each]["series"]
        terms = fit["terms"]
        coefficients.append([each, f"{fit['levels'][0]:.3f}", f"{fit['levels'][1]:.3f}", f"{terms['10'] * 1e3:.2f}",
                             f"{terms['01'] * 1e3:.3f}", f"{terms['20'] * 1e3:.1f}", f"{terms['11'] * 1e3:.1f}",
                             f"{terms['30'] * 1e3:.1f}", f"{terms['21'] * 1e3:.1f}", f"{terms['12'] * 1e3:.1f}",
                             f"{terms['03'] * 1e3:.1f}"])
    lines += ["M1's power series about its operating point, Id = sum of c(i, j) vgs^i vds^j, in mA/V^(i+j)", ""]
    lines += table(["code", "Vgs V", "Vds V", "c10", "c01", "c20", "c11", "c30", "c21", "c12", "c03"],
                   coefficients) + [""]
    lines += ["M1's nonlinear drain current (nA, degrees from the cube of its own vgs, so 0 is expansive) against a "
              "quasi-static power series in vgs and vds fitted to a dc sweep at its operating point and driven by the "
              "simulated vgs and vds: every order, the third-order terms, g3 vgs^3 alone, the second-order terms "
              "(g2 with the 0.1 and 10.3 or 10.5 GHz products) and the fourth. The series leaves out the nonlinear "
              "charges.", ""]
    lines += table(["code", "side, dBm", "Norton", "series", "third", "g3 vgs^3", "second", "fourth"], rows) + [""]

    # intercepts
    rows = []
    for each in corner.codes:
        for side in SIDES:
            single = []
            for level in LEVELS_DBM:
                single.append(iip3_one_level(level, db(corner.tone(each, side, level)),
                                             db(corner.im3(each, "full", side, level))))
            slope = (db(corner.im3(each, "full", side, LEVELS_DBM[1])) -
                     db(corner.im3(each, "full", side, LEVELS_DBM[0]))) / (LEVELS_DBM[1] - LEVELS_DBM[0])
            rows.append([each, side] + [f"{value:+.2f}" for value in single] + [f"{slope:.2f}"])
    lines += ["IIP3 of the full circuit from each level alone (dBm) and the IM3 slope between the levels", ""]
    lines += table(["code", "side", f"IIP3 at {LEVELS_DBM[0]:g}", f"IIP3 at {LEVELS_DBM[1]:g}", "slope"], rows)
    lines += [""]

    # checks
    rows = []
    for each in corner.codes:
        for setting in ((MAIN,) + CHECKS["full"]):
            row = [f"full, {setting[0]}s, reltol {setting[1]}", each]
            row += [source_text(corner.im3(each, "full", side, level, setting)) for side, level in columns()]
            row.append(str(max(corner.run(each, "full", level, setting)["uneven_steps"] for level in LEVELS_DBM)))
            rows.append(row)
        for setting in ((MAIN,) + CHECKS["all"]):
            row = [f"all linear, {setting[0]}s, reltol {setting[1]}", each]
            row += [source_text(corner.im3(each, "all", side, level, setting)) for side, level in columns()]
            row.append(str(max(corner.run(each, "all", level, setting)["uneven_steps"] for level in LEVELS_DBM)))
            rows.append(row)
    lines += ["Convergence and numerical floor: IM3 at lna_out (dBV, degrees) against step and tolerance, with the "
              "all-linear circuit as the floor, and the most time steps that differ from the rest", ""]
    lines += table(["run", "code"] + column_names() + ["uneven steps"], rows) + [""]

    rows = []
    for variant in VARIANTS[1:]:
        for each in corner.codes:
            gain, turn, shift = 0.0, 0.0, 0.0
            for level in LEVELS_DBM:
                full = corner.run(each, "full", level)
                other = corner.run(each, variant, level)
                for label in ("out", "x"):
                    for freq in FREQUENCIES:
                        ratio = other["ac"][label][key(freq)] / full["ac"][label][key(freq)]
                        gain = max(gain, abs(db(ratio)))
                        turn = max(turn, abs(degrees(ratio)))
                shift = max(shift, max(abs(other["dc"][label] - full["dc"][label]) for label in full["dc"]))
            rows.append([LABELS[variant], each, f"{gain:.4f}", f"{turn:.3f}", f"{shift * 1e6:.2f}"])
    lines += ["Linear stand-ins against the full circuit: largest ac change at lna_out and node x from 0.1 to "
              "10.5 GHz, and largest dc shift of a saved node", ""]
    lines += table(["variant", "code", "ac dB", "ac deg", "dc uV"], rows) + [""]
    return lines


def verdict(corner):
    """Dominant device and the sinker's cancellation on each side, in words."""
    lines = []
    m1, m3 = corner.names["m1"], corner.names["m3"]
    for each in corner.codes:
        for side, level in columns():
            shares = {device: corner.share(each, level, side, device) for device in corner.devices()}
            largest = max(shares, key=lambda device: abs(shares[device]))
            listed = ", ".join(f"{device} {db(shares[device]):.1f}" for device in shares
                               if db(shares[device]) > db(shares[largest]) - 20)
            text = f"code {each}, {side} {level:g} dBm: largest share {largest}; shares within 20 dB (dBV) {listed}"
            if each != "000":
                first, sinker = corner.at_x(each, level, side, m1), corner.at_x(each, level, side, m3)
                ratio = abs(sinker) / abs(first)
                turn = wrapped(degrees(sinker) - degrees(first))
                if abs(turn) < 90:
                    state = "adds to M1"
                elif abs(abs(turn) - 180) > 45:
                    state = "off phase"
                elif ratio > 1.2:
                    state = "over-cancels"
                elif ratio < 0.8:
                    state = "under-cancels"
                else:
                    state = "balanced"
                text += f"; M3 against M1 at x {ratio:.2f} at {turn:+.0f} deg, {state}"
            lines.append(text)

    # best benefit of any sinker strength, if the sinker's share keeps its phase and scales with its strength
    for level in LEVELS_DBM:
        off = {side: corner.im3("000", "full", side, level) for side in SIDES}
        step = {side: corner.im3(corner.code, "full", side, level) - off[side] for side in SIDES}
        scales = np.linspace(0.0, 2.0, 2001)
        worst = [max(abs(off[side] + scale * step[side]) for side in SIDES) for scale in scales]
        best = int(np.argmin(worst))
        benefit = (db(max(abs(value) for value in off.values())) - db(worst[best])) / 2
        lines.append(f"{level:g} dBm: the best sinker strength, {scales[best]:.2f} times code {corner.code}'s share, "
                     f"would raise the worse side's IIP3 by {benefit:.2f} dB over code 000, if the share kept its "
                     "phase and scaled with the strength")
    return lines


def write_tables(corners):
    lines = [f"# LNA IM3 contributors, generated by scripts/{os.path.basename(__file__)}",
             "# LNA two-tone at 5.15 and 5.25 GHz, tones given as available power per tone from 50 ohm, "
             f"window {WINDOW[0] * 1e9:g} to {WINDOW[1] * 1e9:g} ns, gear, step {MAIN[0]}s, reltol {MAIN[1]}",
             "# Each variant holds one part at its small-signal equivalent from an op of the same circuit "
             "(PSP values for MOS, a fixture ac run for kit resistors).", ""]
    netlists = {corner.data["netlist"] for corner in corners}
    if len(netlists) != 1:
        fail("the LNA netlist changed between corners, so the corners cannot share one table; run them again")
    lines += ["LNA netlist as simulated at every corner, comments dropped, with the two-tone bench's own "
              "80 fF cmim load on lna_out", ""]
    lines += ["    " + line for line in netlists.pop().splitlines()] + [""]
    for corner in corners:
        data = corner.data
        lines += [f"== {corner.name}, sinker code {corner.code} against 000 ==", ""]
        lines += [f"Parts: " + "; ".join(f"{LABELS[part]} replaces {', '.join(data['replaced'][part]) or 'nothing'}"
                                         f" of {', '.join(data['parts'][part])}" for part in PARTS),
                  f"Sinker branch probed at node x: {', '.join(data['branch'])}", ""]
        lines += corner_tables(corner)
        lines += ["Summary", ""] + verdict(corner) + [""]
    with open(RESULT, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")
    print(f"wrote {os.path.relpath(RESULT, ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="LNA IM3 with one part held linear at a time")
    parser.add_argument("corners", nargs="*", default=list(CORNERS), help="corners to run (default: all three)")
    parser.add_argument("--code", default="100", help="sinker code to compare with 000, as three bits")
    parser.add_argument("--bench", action="store_true", help="run inside signoff at one corner")
    parser.add_argument("--tables", action="store_true", help="rewrite the tables from the last runs")
    args = parser.parse_args()
    if not re.fullmatch(r"[01]{3}", args.code) or args.code == "000":
        fail(f"--code {args.code} is not a sinker code from 001 to 111")
    code = int(args.code, 2)

    if args.bench:
        Bench(code).run()
        return

    unknown = [corner for corner in args.corners if corner not in CORNERS]
    if unknown:
        fail(f"unknown corner {unknown[0]}")
    if args.tables:
        paths = {corner: os.path.join(FOLDER, corner, "spec", BENCH, corner, RESULTS_FILE) for corner in args.corners}
        missing = [path for path in paths.values() if not os.path.isfile(path)]
        if missing:
            fail(f"{missing[0]} does not exist")
    else:
        write_config(code)
        paths = run_corners(args.corners)

    corners = []
    for corner in args.corners:
        with open(paths[corner]) as handle:
            data = decode(json.load(handle))
        if data["code"] != code:
            fail(f"{paths[corner]} holds code {data['code']:03b}, not {code:03b}")
        corners.append(Corner(data))
    write_tables(corners)


if __name__ == "__main__":
    main()
