"""Sinker benefit spread by device"""

import argparse
import glob
import hashlib
import math
import os
import pickle
import re
import resource
import shutil
import statistics
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from lna_trim import CODES, IM3, LEVELS_DBM, TONES, WINDOW, bits, code_intercept, db, recorded_code, tone_levels  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.intercept import best_code  # noqa: E402
from measure.ngspice import FAILURE, run_batch  # noqa: E402

FOLDER = os.path.join(ROOT, "build", "sinker_sensitivity")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "lna_core.merged.spice")
TEMPLATE = os.path.join(ROOT, "benches", "lna_two_tone.sp")
CIRCUITS = os.path.join(ROOT, "circuits")
LIMITS = os.path.join(ROOT, "signoff", "giebel_rx.limits.toml")
RECORD = os.path.join(ROOT, "doc", "results", "sinker_mismatch.txt")
RESULT = os.path.join(ROOT, "doc", "results", "sinker_sensitivity.txt")
STATE = "state.pickle"
STORE = os.path.join(FOLDER, "reuse")

CORNER = "tt"
RELTOL = "1e-5"
STEP = "1p"
ROW_SEEDS = tuple(range(1, 11))
FIGURE_PIN = LEVELS_DBM[1]
FIGURE_CODES = (0, recorded_code(CORNER))
TRIMMED = f"code {FIGURE_CODES[1]:03b}"
LIMIT_DB = 6.0
DRAWN = ("delvto", "factuo", "w", "l")
COEFFICIENTS = {"delvto": "delvto", "factuo": "factuo", "w": "dw", "l": "dl"}

# PSP instance paths inside the bench's core and bias block
INSTANCE_PATHS = {"lna_core": "xdut.xcore", "bias": "xbias"}

LABELS = {
    "m1": "M1, input device",
    "replica": "M1 bias replica",
    "m2": "M2, cascode",
    "m3": "M3, sinker",
    "gate_ref": "sinker gate reference",
    "dac": "DAC units d0, d1, d2, doff",
    "dac_d0": "DAC unit d0",
    "dac_d1": "DAC unit d1",
    "dac_d2": "DAC unit d2",
    "dac_doff": "DAC offset unit doff",
    "dac_ref": "DAC reference",
    "plna": "bias output xmplna",
    "psink": "bias output xmpsink",
    "pmix": "bias outputs xmpmixi, xmpmixq",
    "mirror": "bias mirror xmnref, xmnturn, xmpref",
    "switches": "DAC switches and pull-ups",
    "mixers": "both mixers, every MOS",
    "passives": "every resistor and MIM capacitor",
}
DEFAULT_ENTRIES = ("m1", "replica", "m2", "m3", "gate_ref", "dac", "dac_ref", "plna", "psink", "pmix",
                   "mirror", "switches", "mixers", "passives")
UNITS = ("d0", "d1", "d2", "doff")
SWITCH_GATES = ("sink0", "sink1", "sink2")
BIAS_DEVICES = {"plna": ("xmplna",), "psink": ("xmpsink",), "pmix": ("xmpmixi", "xmpmixq"),
                "mirror": ("xmnref", "xmnturn", "xmpref")}
MOS_MODEL = re.compile(r"^sg13_lv_([np]mos)$", re.IGNORECASE)

PRINT_LOCK = threading.Lock()
HEADER_LOCK = threading.Lock()


class NetlistError(Exception):
    """A netlist this script cannot read or edit."""


def fail(message):
    print(f"sinker_sensitivity: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def say(text):
    with PRINT_LOCK:
        print(text, flush=True)


# Netlists

class Mos:
    """One MOS instance line of a netlist."""

    def __init__(self, cell, tokens):
        self.cell = cell
        self.name = tokens[0].lower()
        self.drain, self.gate, self.source, self.bulk = (token.lower() for token in tokens[1:5])
        self.kind = MOS_MODEL.match(tokens[5]).group(1).lower()

    @property
    def channel(self):
        return {self.drain, self.source}

    @property
    def instance(self):
        return f"n.{INSTANCE_PATHS[self.cell]}.{self.name}.nsg13_lv_{self.kind}"


def split_comment(line):
    body, mark, comment = line.partition(";")
    return body, mark + comment


def mos_tokens(line):
    tokens = split_comment(line)[0].split()
    if len(tokens) >= 6 and tokens[0][0] in "xX" and MOS_MODEL.match(tokens[5]):
        return tokens
    return None


def mos_devices(text, cell):
    """MOS instances of a netlist by name; a continued MOS line is refused."""
    devices = {}
    previous = None
    for line in text.splitlines():
        if line.lstrip().startswith("+") and previous is not None:
            raise NetlistError(f"{cell}: {previous.name} continues on a '+' line")
        tokens = mos_tokens(line)
        previous = Mos(cell, tokens) if tokens else None
        if previous:
            if previous.name in devices:
                raise NetlistError(f"{cell}: {previous.name} appears twice")
            devices[previous.name] = previous
    if not devices:
        raise NetlistError(f"{cell}: no MOS instance")
    return devices


def core_entries(devices):
    """Core instances of each entry, found by their terminals."""
    rules = {
        "m1": lambda d: d.kind == "nmos" and d.gate == "g1" and d.channel == {"source", "x"},
        "replica": lambda d: d.kind == "nmos" and d.gate == "ib_lna" and "ib_lna" in d.channel,
        "m2": lambda d: d.kind == "nmos" and d.gate == "vdd" and d.channel == {"x", "out"},
        "m3": lambda d: d.kind == "pmos" and d.gate == "vgp" and d.channel == {"tap", "vss"},
        "gate_ref": lambda d: d.kind == "pmos" and d.gate == "vgp" and d.channel == {"vgp", "vdd"},
        "dac_ref": lambda d: d.kind == "nmos" and d.gate == "ib_sink" and d.channel == {"ib_sink", "vss"},
    }
    for unit in UNITS:
        rules["dac_" + unit] = (lambda net: lambda d: d.kind == "nmos" and d.gate == "ib_sink"
                                and d.channel == {net, "vss"})(unit)
    entries = {}
    for key, rule in rules.items():
        found = [device for device in devices.values() if rule(device)]
        if len(found) != 1:
            raise NetlistError(f"{LABELS[key]}: {len(found)} core devices match its terminals, not 1")
        entries[key] = found
    entries["dac"] = [entries["dac_" + unit][0] for unit in UNITS]
    entries["switches"] = [device for device in devices.values() if device.gate in SWITCH_GATES]
    if not entries["switches"]:
        raise NetlistError("no DAC switch in the core")
    return entries


def edit_netlist(text, switched_off, moves):
    """Copy of a netlist with mm_ok=0 on the named MOS instances and each move applied."""
    seen = set()
    lines = []
    for line in text.splitlines():
        tokens = mos_tokens(line)
        if not tokens:
            lines.append(line)
            continue
        name = tokens[0].lower()
        comment = split_comment(line)[1]
        if name in switched_off:
            tokens.append("mm_ok=0")
            seen.add(name)
        extra = None
        if name in moves:
            seen.add(name)
            move = moves[name]
            gate = tokens[2]
            tokens[2] = f"{gate}_shift_{name}"
            for key, value in (("w", move.width), ("l", move.length)):
                places = [index for index, token in enumerate(tokens) if token.lower().startswith(key + "=")]
                if len(places) != 1:
                    raise NetlistError(f"{name} has {len(places)} {key}= values")
                tokens[places[0]] = f"{key}={value:.10e}"
            extra = f"v{name}_shift {tokens[2]} {gate} dc {move.gate_shift:.10e}"
        lines.append(" ".join(tokens) + (" " + comment if comment else ""))
        if extra:
            lines.append(extra)
    missing = (set(switched_off) | set(moves)) - seen
    if missing:
        raise NetlistError(f"no MOS instance {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


class Move:
    """A device's drawn mismatch as a deterministic edit.

    The threshold becomes a dc source in series with the gate, and the mobility
    factor becomes a width of w times factuo.
    """

    def __init__(self, kind, delvto, factuo, width, length):
        self.kind = kind
        self.delvto = delvto
        self.factuo = factuo
        self.drawn_width = width
        self.length = length

    @property
    def gate_shift(self):
        # A higher nmos threshold acts as a lower gate, and a pmos draw of the same sign as a higher gate.
        return -self.delvto if self.kind == "nmos" else self.delvto

    @property
    def width(self):
        return self.drawn_width * self.factuo


# Measurements

def im3_figure(amplitudes):
    """IM3 against its neighbouring tone on each side in dBc, and the worse of the two."""
    for freq in TONES + IM3:
        if not amplitudes.get(freq, 0.0) > 0:
            raise MeasureError(f"no level at {freq / 1e9:.2f} GHz")
    lower = db(amplitudes[IM3[0]] / amplitudes[TONES[0]])
    upper = db(amplitudes[IM3[1]] / amplitudes[TONES[1]])
    return max(lower, upper), lower, upper


def share(values):
    """Standard deviation of a figure over its samples."""
    values = list(values)
    if len(values) < 2:
        raise MeasureError(f"{len(values)} samples give no spread")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"a sample figure is not a number: {values}")
    return statistics.stdev(values)


def root_sum_square(shares):
    shares = list(shares)
    if not shares or not all(math.isfinite(value) and value >= 0 for value in shares):
        raise MeasureError(f"shares {shares} cannot be summed")
    return math.sqrt(sum(value * value for value in shares))


def ranking(shares):
    """Entries by the root-sum-square of their shares at both codes, largest first."""
    return sorted(shares, key=lambda key: -math.hypot(*shares[key]))


def trim_result(levels_by_code):
    """lna_trim's intercept rule: IIP3 per code, the chosen code and the benefit over code 000."""
    results, texts = {}, {}
    for code in CODES:
        if code not in levels_by_code:
            raise MeasureError(f"code {code:03b} has no runs")
        results[code], texts[code] = code_intercept(code, levels_by_code[code])
    if results[0] is None:
        raise MeasureError(f"code 000 gave no valid intercept ({texts[0]}), so the benefit has no reference")
    chosen = best_code(results)
    return {"iip3": results, "texts": texts, "code": chosen, "benefit": results[chosen] - results[0]}


def read_draws(log, instances):
    """Drawn delvto, factuo, w and l of each instance from the log of an op run that prints them."""
    found = {}
    for path, parameter, value in re.findall(r"^@(\S+)\[(\w+)\] = (\S+)\s*$", log, re.MULTILINE):
        try:
            found[(path.lower(), parameter.lower())] = float(value)
        except ValueError:
            raise MeasureError(f"{path}[{parameter}] = {value} is not a number") from None
    draws = {}
    for instance in instances:
        values = {}
        for parameter in DRAWN:
            value = found.get((instance, parameter))
            if value is None or not math.isfinite(value):
                raise MeasureError(f"no drawn {parameter} of {instance} in the log")
            values[parameter] = value
        if values["w"] <= 0 or values["l"] <= 0 or values["factuo"] <= 0:
            raise MeasureError(f"{instance}: drawn values {values} are not a device")
        draws[instance] = values
    return draws


def normalised(drawn, kind, width, length, coefficients):
    """Drawn delvto, factuo, w and l of one instance in sigmas of the kit's mismatch model."""
    root_area = math.sqrt(width * length * 1e12)
    mm = coefficients[kind]
    return {"delvto": drawn["delvto"] / (mm["delvto"] / root_area),
            "factuo": (drawn["factuo"] - 1) / (mm["factuo"] / root_area),
            "w": (drawn["w"] - width) / mm["dw"],
            "l": (drawn["l"] - length) / mm["dl"]}


def draw_groups(normal, seeds):
    """Entries that drew the same values in sigmas under every seed, with those values."""
    groups = []
    for key, values in normal.items():
        for keys, shared in groups:
            if all(abs(values[seed][name] - shared[seed][name]) < 1e-3 for seed in seeds for name in DRAWN):
                keys.append(key)
                break
        else:
            groups.append(([key], values))
    return groups


def read_record(text):
    """Recorded code, IIP3 and benefit per sample of the mismatch record."""
    rows = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\d+)\s+([01]{3})\s+\S+\s+(\S+)\s+(\S+)\s+(met|missed)\b", line)
        if not match:
            continue
        try:
            rows[int(match.group(1))] = (int(match.group(2), 2), float(match.group(3)), float(match.group(4)))
        except ValueError:
            raise MeasureError(f"unreadable record row '{line.strip()}'") from None
    if not rows:
        raise MeasureError("the mismatch record holds no sample rows")
    return rows


# Runs

def deck_key(deck, spiceinit):
    """Hash of a deck, its .spiceinit and every file of this script's folder that it includes."""
    digest = hashlib.sha256(deck.encode())
    with open(spiceinit, "rb") as handle:
        digest.update(handle.read())
    for path in re.findall(r"^\s*\.(?:include|lib)\s+(\S+)", deck, re.MULTILINE | re.IGNORECASE):
        if path.startswith(FOLDER + os.sep):
            with open(path, "rb") as handle:
                digest.update(handle.read())
    return digest.hexdigest()


def keep_finished_runs():
    """Move the finished two-tone runs of the last invocation into the reuse store, keyed by their decks."""
    kept = 0
    for deck_path in glob.glob(os.path.join(FOLDER, "*", "*", "two_tone.sp")):
        folder = os.path.dirname(deck_path)
        if folder.startswith(STORE + os.sep):
            continue
        files = [os.path.join(folder, "two_tone" + suffix) for suffix in (".sp", ".log", ".txt")]
        spiceinit = os.path.join(folder, ".spiceinit")
        if not all(os.path.isfile(path) for path in files + [spiceinit]):
            continue

        # run_batch writes the log only once ngspice has ended, so a log without failure marks a finished run
        with open(files[1]) as handle:
            log = handle.read()
        if any(FAILURE.search(line) for line in log.splitlines() if not line.startswith("OSDI(debug)")):
            continue
        with open(deck_path) as handle:
            target = os.path.join(STORE, deck_key(handle.read(), spiceinit))
        if os.path.isdir(target):
            continue
        os.makedirs(target)
        seconds = os.path.getmtime(files[1]) - os.path.getmtime(files[0])
        seconds_path = os.path.join(folder, "seconds")
        if os.path.isfile(seconds_path):
            with open(seconds_path) as handle:
                seconds = float(handle.read())
        for path in files:
            shutil.move(path, target)
        with open(os.path.join(target, "seconds"), "w") as handle:
            handle.write(f"{seconds:.1f}\n")
        kept += 1
    return kept


class Setup:
    """Copies taken at the start, the bench's corner, and the files every run shares."""

    def __init__(self):
        for path in (EXTRACTED, TEMPLATE, LIMITS):
            if not os.path.isfile(path):
                fail(f"{path} does not exist")
        if "PDK_ROOT" not in os.environ:
            fail("PDK_ROOT is not set")
        self.kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
        if not os.path.isdir(os.path.join(self.kit, "models")):
            fail(f"no kit models under {self.kit}")

        with open(LIMITS, "rb") as handle:
            corners = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
        if CORNER not in corners or corners[CORNER].get("process") != "tt":
            fail(f"{LIMITS} defines no typical corner {CORNER}")
        self.vdd, self.temp = corners[CORNER]["vdd"], corners[CORNER]["temp"]

        # read the kit's mismatch coefficients
        mismatch = os.path.join(self.kit, "models", "sg13g2_moslv_mismatch.lib")
        with open(mismatch) as handle:
            found = re.findall(r"^\.param\s+sg13g2_lv_([np]mos)_(\w+)_mm\s*=\s*(\S+)", handle.read(), re.MULTILINE)
        self.coefficients = {"nmos": {}, "pmos": {}}
        for kind, name, value in found:
            self.coefficients[kind][name] = float(value)
        for kind, values in self.coefficients.items():
            if set(COEFFICIENTS.values()) - set(values):
                fail(f"{mismatch} lacks some {kind} coefficients of {', '.join(COEFFICIENTS.values())}")

        # Copy the extraction once, since it may be rebuilt while this runs.
        self.kept = keep_finished_runs()
        if self.kept:
            print(f"kept {self.kept} finished two-tone runs of the last invocation for reuse", flush=True)
        for entry in os.listdir(FOLDER) if os.path.isdir(FOLDER) else []:
            path = os.path.join(FOLDER, entry)
            if path != STORE:
                shutil.rmtree(path) if os.path.isdir(path) else os.remove(path)
        self.source = os.path.join(FOLDER, "source")
        os.makedirs(self.source)
        self.files = {}
        for key, path in (("lna_core", EXTRACTED), ("template", TEMPLATE),
                          *((cell, os.path.join(CIRCUITS, cell + ".sp")) for cell in ("lna", "inductor", "mixer", "bias"))):
            if not os.path.isfile(path):
                fail(f"{path} does not exist")
            copy = os.path.join(self.source, os.path.basename(path))
            shutil.copyfile(path, copy)
            with open(copy) as handle:
                self.files[key] = handle.read()
        self.lna_path = os.path.join(self.source, "lna.sp")
        self.inductor_path = os.path.join(self.source, "inductor.sp")

        template = self.files["template"]
        if not re.search(r"^xdut\s.*\slna\s*$", template, re.MULTILINE | re.IGNORECASE) or \
                not re.search(r"^xbias\s.*\sbias\s*$", template, re.MULTILINE | re.IGNORECASE) or \
                not re.search(r"^xcore\s.*\slna_core\b", self.files["lna"], re.MULTILINE | re.IGNORECASE):
            fail("the bench no longer holds xdut (lna), xbias (bias) and xcore (lna_core)")
        if ".control" not in template or ".endc" not in template:
            fail("the two-tone template has no control section")

        try:
            self.devices = {cell: mos_devices(self.files[cell], cell) for cell in ("lna_core", "bias", "mixer")}
            self.entries = core_entries(self.devices["lna_core"])
        except NetlistError as error:
            fail(str(error))
        for key, names in BIAS_DEVICES.items():
            missing = [name for name in names if name not in self.devices["bias"]]
            if missing:
                fail(f"circuits/bias.sp holds no {', '.join(missing)}")
            self.entries[key] = [self.devices["bias"][name] for name in names]
        self.entries["mixers"] = list(self.devices["mixer"].values())
        self.entries["passives"] = []

        with open(os.path.join(self.source, ".spiceinit"), "w") as handle:
            handle.write(self.spiceinit())

    def spiceinit(self):
        osdi = os.path.join(self.kit, "osdi")
        return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                          *(f"osdi {os.path.join(osdi, name)}" for name in
                            ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")),
                          f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n"

    def header(self, seed, mos_mismatch, passive_mismatch):
        """Model, seed and corner lines in the form signoff writes for a sample."""
        models = os.path.join(self.kit, "models")
        mos = "mos_tt_mismatch" if mos_mismatch else "mos_tt"
        passive = "_mismatch" if passive_mismatch else ""
        return "\n".join([
            f"* {CORNER}, {self.vdd:g} V, {self.temp:g} C, seed {seed}, MOS mismatch {'on' if mos_mismatch else 'off'}, "
            f"passive mismatch {'on' if passive_mismatch else 'off'}",
            f".lib {models}/cornerMOSlv.lib {mos}",
            f".lib {models}/cornerMOShv.lib {mos}",
            f".lib {models}/cornerRES.lib res_typ{passive}",
            f".lib {models}/cornerCAP.lib cap_typ{passive}",
            f".lib {models}/cornerHBT.lib hbt_typ{passive}",
            f".lib {models}/cornerDIO.lib dio_tt",
            f".include {models}/sg13g2_bondpad.lib",
            f".option seed={seed}",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ]) + "\n"


class Variant:
    """One set of netlist copies and model choices, run at any seed."""

    def __init__(self, setup, name, drawn=None, moves=None, mos_mismatch=True, passive_mismatch=False):
        self.setup = setup
        self.name = name
        self.folder = os.path.join(FOLDER, name)
        self.mos_mismatch = mos_mismatch
        self.passive_mismatch = passive_mismatch
        os.makedirs(self.folder)
        moves = moves or {}
        self.paths = {}
        for cell, file_name in (("lna_core", "lna_core.merged.spice"), ("bias", "bias.sp"), ("mixer", "mixer.sp")):
            # switch off every instance not drawn
            switched_off = [] if drawn is None else \
                [device for device in setup.devices[cell] if (cell, device) not in drawn]
            cell_moves = {device: move for (move_cell, device), move in moves.items() if move_cell == cell}
            try:
                text = edit_netlist(setup.files[cell], switched_off, cell_moves)
            except NetlistError as error:
                fail(f"{name}: {error}")
            self.paths[cell] = os.path.join(self.folder, file_name)
            with open(self.paths[cell], "w") as handle:
                handle.write(text)

    def header_path(self, seed):
        path = os.path.join(self.folder, f"header_seed{seed}.sp")
        # Hold the lock while writing, so that no parallel run reads a part-written header.
        with HEADER_LOCK:
            if not os.path.isfile(path):
                with open(path, "w") as handle:
                    handle.write(self.setup.header(seed, self.mos_mismatch, self.passive_mismatch))
        return path

    def deck(self, seed, code, pin, data):
        around = "\n".join(".include " + path for path in
                           (self.setup.inductor_path, self.paths["mixer"], self.paths["bias"]))
        values = {"@header@": self.header_path(seed), "@netlist@": self.paths["lna_core"], "@around@": around,
                  "@lna@": self.setup.lna_path, "@reltol@": RELTOL, "@step@": STEP, "@pin@": f"{pin:g}", "@data@": data,
                  "@tone1@": f"{TONES[0]:g}", "@tone2@": f"{TONES[1]:g}", "@stop@": f"{WINDOW[1] + 0.05e-9:g}",
                  **bits(code)}
        deck = self.setup.files["template"]
        for key, value in values.items():
            deck = deck.replace(key, value)
        if "@" in "".join(line for line in deck.splitlines() if not line.startswith("*")):
            fail(f"{self.name}: a placeholder of the two-tone template is left unfilled")
        return deck


class TwoTone:
    """One two-tone run of a variant at one seed, code and level."""

    def __init__(self, variant, seed, code, pin):
        self.variant, self.seed, self.code, self.pin = variant, seed, code, pin
        self.key = ("two_tone", variant.name, seed, code, pin)
        self.label = f"{variant.name} seed {seed} code {code:03b} at {pin:+.0f} dBm"
        self.folder = os.path.join(variant.folder, f"seed{seed}_code{code:03b}_{abs(pin):.0f}dbm")

    def execute(self):
        os.makedirs(self.folder, exist_ok=True)
        spiceinit = os.path.join(self.folder, ".spiceinit")
        shutil.copyfile(os.path.join(self.variant.setup.source, ".spiceinit"), spiceinit)
        deck = self.variant.deck(self.seed, self.code, self.pin, "two_tone.txt")
        stored = os.path.join(STORE, deck_key(deck, spiceinit))
        reused = os.path.isfile(os.path.join(stored, "two_tone.txt"))
        if reused:
            for name in ("two_tone.sp", "two_tone.log", "two_tone.txt", "seconds"):
                shutil.move(os.path.join(stored, name), self.folder)
            os.rmdir(stored)
            with open(os.path.join(self.folder, "seconds")) as handle:
                seconds = float(handle.read())
        else:
            start = time.time()
            run_batch(self.folder, "two_tone", deck)
            seconds = time.time() - start
            with open(os.path.join(self.folder, "seconds"), "w") as handle:
                handle.write(f"{seconds:.1f}\n")
        amplitudes = tone_levels(self.folder, "two_tone")
        worst, lower, upper = im3_figure(amplitudes)
        return amplitudes, f"IM3 lower {lower:.2f} dBc, upper {upper:.2f} dBc", seconds, reused


class Draws:
    """An op run of a variant's deck that prints the drawn values of some instances."""

    def __init__(self, variant, seed, code, pin, instances):
        self.variant, self.seed, self.code, self.pin = variant, seed, code, pin
        self.instances = sorted(instances)
        self.key = ("draws", variant.name, seed, code, pin)
        self.label = f"draws of {variant.name} seed {seed} code {code:03b} at {pin:+.0f} dBm"
        self.folder = os.path.join(variant.folder, f"draws_seed{seed}_code{code:03b}_{abs(pin):.0f}dbm")

    def execute(self):
        os.makedirs(self.folder, exist_ok=True)
        shutil.copyfile(os.path.join(self.variant.setup.source, ".spiceinit"), os.path.join(self.folder, ".spiceinit"))
        deck = self.variant.deck(self.seed, self.code, self.pin, "unused.txt")
        # The draws happen as the netlist is read, so only the control section changes.
        control = ["set num_threads=1", "op"] + [f"print @{instance}[{parameter}]"
                                                 for instance in self.instances for parameter in DRAWN]
        start, end = deck.index(".control"), deck.index(".endc")
        deck = deck[:start] + ".control\n" + "\n".join(control) + "\n" + deck[end:]
        start = time.time()
        log = run_batch(self.folder, "draws", deck)
        return read_draws(log, self.instances), f"{len(self.instances)} instances read", time.time() - start, False


class Runner:
    """Runs jobs on a pool of ngspice workers, once each, and stops at the first failure."""

    def __init__(self, workers):
        self.workers = workers
        self.results = {}
        self.started = time.time()
        self.count = {"two_tone": 0, "draws": 0, "reused": 0}
        self.run_seconds = {"simulated": 0.0, "reused": 0.0}

    def run(self, jobs, stage):
        pending = list({job.key: job for job in jobs if job.key not in self.results}.values())
        say(f"{stage}: {len(pending)} runs on {self.workers} workers "
            f"({len(jobs) - len(pending)} taken from earlier stages)")
        done = 0
        with ThreadPoolExecutor(self.workers) as pool:
            futures = {pool.submit(job.execute): job for job in pending}
            for future in as_completed(futures):
                job = futures[future]
                try:
                    result, text, seconds, reused = future.result()
                except MeasureError as error:
                    for other in futures:
                        other.cancel()
                    fail(f"{job.label}: {error}")
                self.results[job.key] = result
                done += 1
                self.count[job.key[0]] += 1
                self.count["reused"] += reused
                self.run_seconds["reused" if reused else "simulated"] += seconds
                say(f"  [{done}/{len(pending)}] {job.label}: {text} ({seconds:.0f} s"
                    f"{', reused' if reused else ''}, {(time.time() - self.started) / 60:.1f} min in)")
        return {job.key: self.results[job.key] for job in jobs}


def trim_jobs(variant, seed):
    return [TwoTone(variant, seed, code, pin) for code in CODES for pin in LEVELS_DBM]


def trim_of(runner, variant, seed):
    levels = {code: [(pin, runner.results[("two_tone", variant.name, seed, code, pin)]) for pin in LEVELS_DBM]
              for code in CODES}
    try:
        return trim_result(levels)
    except MeasureError as error:
        fail(f"{variant.name} seed {seed}: {error}")


def figure_of(runner, variant, seed, code):
    return im3_figure(runner.results[("two_tone", variant.name, seed, code, FIGURE_PIN)])[0]


# Steps

def alone_variant(setup, key):
    if key == "passives":
        return Variant(setup, "alone_passives", mos_mismatch=False, passive_mismatch=True)
    drawn = {(device.cell, device.name) for device in setup.entries[key]}
    return Variant(setup, f"alone_{key}", drawn=drawn)


def step_alone(setup, runner, keys, samples):
    """Each entry drawn alone, the full-mismatch row and the nominal design, on the short figure."""
    nominal = Variant(setup, "nominal", mos_mismatch=False)
    full = Variant(setup, "full", passive_mismatch=True)
    variants = {key: alone_variant(setup, key) for key in keys}
    seeds = tuple(range(1, samples + 1))
    jobs = [TwoTone(nominal, 1, code, FIGURE_PIN) for code in FIGURE_CODES]
    jobs += [TwoTone(full, seed, code, FIGURE_PIN) for seed in ROW_SEEDS for code in FIGURE_CODES]
    jobs += [TwoTone(variants[key], seed, code, FIGURE_PIN) for key in keys for seed in seeds for code in FIGURE_CODES]
    runner.run(jobs, "each device alone and the full-mismatch row")

    figures = {key: {seed: tuple(figure_of(runner, variants[key], seed, code) for code in FIGURE_CODES)
                     for seed in seeds} for key in keys}
    row = {seed: tuple(figure_of(runner, full, seed, code) for code in FIGURE_CODES) for seed in ROW_SEEDS}
    centre = tuple(figure_of(runner, nominal, 1, code) for code in FIGURE_CODES)
    try:
        shares = {key: tuple(share(figures[key][seed][index] for seed in seeds) for index in range(len(FIGURE_CODES)))
                  for key in keys}
        spread = tuple(share(row[seed][index] for seed in ROW_SEEDS) for index in range(len(FIGURE_CODES)))
        total = tuple(root_sum_square(shares[key][index] for key in keys) for index in range(len(FIGURE_CODES)))
    except MeasureError as error:
        fail(str(error))

    # read the draws of the single-instance entries in sigmas
    single = [key for key in keys if len(setup.entries[key]) == 1]
    draw_jobs = {(key, seed): Draws(variants[key], seed, FIGURE_CODES[1], FIGURE_PIN, [setup.entries[key][0].instance])
                 for key in single for seed in seeds}
    results = runner.run(list(draw_jobs.values()), "draws of the device-alone samples")
    normal = {}
    for (key, seed), job in draw_jobs.items():
        device = setup.entries[key][0]
        normal.setdefault(key, {})[seed] = normalised(results[job.key][device.instance], device.kind,
                                                      *device_size(setup, device), setup.coefficients)
    reference = single[0] if single else None
    common = all(abs(normal[key][seed][name] - normal[reference][seed][name]) < 1e-3
                 for key in single for seed in seeds for name in DRAWN)
    draw_spread = {name: statistics.stdev(normal[reference][seed][name] for seed in seeds) for name in DRAWN} \
        if reference else None

    say("shares, IM3 at -30 dBm, worse side (dB):")
    for key in ranking(shares):
        say(f"  {LABELS[key]:<38} code 000 {shares[key][0]:.3f}  {TRIMMED} {shares[key][1]:.3f}")
    say(f"  {'root-sum-square':<38} code 000 {total[0]:.3f}  {TRIMMED} {total[1]:.3f}")
    say(f"  {f'full mismatch, {len(ROW_SEEDS)} samples':<38} code 000 {spread[0]:.3f}  {TRIMMED} {spread[1]:.3f}")
    if reference:
        say(f"draws of the device-alone samples in sigmas, standard deviation over the seeds: "
            + ", ".join(f"{name} {draw_spread[name]:.2f}" for name in DRAWN)
            + ("" if common else f" ({LABELS[reference]}; other entries drew other values)"))
    return {"nominal": nominal, "full": full, "figures": figures, "row": row, "centre": centre,
            "shares": shares, "spread": spread, "total": total, "seeds": seeds, "normal": normal,
            "single": single, "reference": reference, "common": common, "draw_spread": draw_spread}


def replayable(setup, key):
    return key != "passives" and all(device.cell in ("lna_core", "bias") for device in setup.entries[key])


def step_replay(setup, runner, alone, replay_keys, samples):
    """Each replayed sample's own trim, its draws, and trims with those draws applied deterministically."""
    nominal, full = alone["nominal"], alone["full"]
    devices = [(key, device) for key in replay_keys for device in setup.entries[key]]
    instances = {device.instance for key, device in devices}

    # read the draws from every deck of each sample, which must agree
    draw_jobs = {seed: [Draws(full, seed, code, pin, instances) for code in CODES for pin in LEVELS_DBM]
                 for seed in samples}
    results = runner.run([job for jobs in draw_jobs.values() for job in jobs], "draws of the replayed samples")
    draws = {}
    for seed, jobs in draw_jobs.items():
        first = results[jobs[0].key]
        for job in jobs[1:]:
            if results[job.key] != first:
                fail(f"seed {seed}: the draws differ between {jobs[0].label} and {job.label}")
        draws[seed] = first

    # replay the entries together, then each alone
    groups = {key: (key,) for key in replay_keys}
    if len(replay_keys) > 1:
        groups = {"together": tuple(replay_keys), **groups}
    sets = {}
    for seed in samples:
        for name, keys in groups.items():
            moves = {}
            for key in keys:
                for device in setup.entries[key]:
                    drawn = draws[seed][device.instance]
                    moves[(device.cell, device.name)] = Move(device.kind, drawn["delvto"], drawn["factuo"],
                                                             drawn["w"], drawn["l"])
            sets[(seed, name)] = Variant(setup, f"replay_seed{seed}_{name}", moves=moves, mos_mismatch=False)

    jobs = trim_jobs(nominal, 1) + [job for seed in samples for job in trim_jobs(full, seed)]
    jobs += [job for variant in sets.values() for job in trim_jobs(variant, 1)]
    runner.run(jobs, "trims of the nominal design, the replayed samples and their replays")

    trims = {"nominal": trim_of(runner, nominal, 1)}
    for seed in samples:
        trims[(seed, "own")] = trim_of(runner, full, seed)
    for (seed, name), variant in sets.items():
        trims[(seed, name)] = trim_of(runner, variant, 1)
    return {"draws": draws, "trims": trims, "sets": list(groups), "devices": devices}


# Record

def report(setup, options, alone, replay, replay_keys, record, runs, run_seconds, cpu, wall):
    seeds = alone["seeds"]
    lines = [
        "Sinker benefit spread by device over mismatch at tt, extracted LNA core",
        "Generated by scripts/sinker_sensitivity.py (make sinker-sensitivity).",
        f"Design: the merged extraction of lna_core in the two-tone bench, fed from the bias block and loaded by both "
        f"mixers, at {CORNER} ({setup.vdd:g} V, {setup.temp:g} C), reltol {RELTOL}, {STEP[:-1]} ps step.",
        f"Each device alone: seeds {seeds[0]} to {seeds[-1]}, {len(seeds)} samples per device. "
        f"Full mismatch: seeds {ROW_SEEDS[0]} to {ROW_SEEDS[-1]}, {len(ROW_SEEDS)} samples, every device drawn.",
        f"Replayed samples: {', '.join(str(seed) for seed in options.replay_samples)}.",
        f"Runs: {runs['two_tone']} two-tone runs, {runs['reused']} of them reused from the last invocation's "
        f"identical decks, and {runs['draws']} op runs, on {options.workers} workers. The two-tone runs took "
        f"{sum(run_seconds.values()) / 60:.0f} minutes of ngspice in all, and this invocation "
        f"{cpu / 60:.0f} CPU minutes and {wall / 60:.0f} minutes wall.",
        "",
        "Method",
        f"  The short figure is the IM3 product against its neighbouring tone at {FIGURE_PIN:g} dBm per tone, the "
        f"worse of the two sides, at code 000 and at {TRIMMED}.",
        "  A device alone has mm_ok=1 on its instances and mm_ok=0 on every other MOS instance of the core, the bias "
        "block and both mixers, with the typical resistor, capacitor and HBT libraries. The passives entry has the "
        "typical MOS library and the mismatch resistor and capacitor libraries.",
        "  A share is the standard deviation of the figure over that device's samples. Switching mm_ok off elsewhere "
        "changes the draws that a seed gives, so the samples of a device alone are not parts of the row's samples. "
        f"With {len(seeds)} samples a share carries a sampling error of about "
        f"{100 / math.sqrt(2 * (len(seeds) - 1)):.0f} % at one sigma.",
        "  The replay reads each replayed sample's drawn delvto, factuo, w and l from op runs of every deck of that "
        "sample, which agree, and applies them to the netlist copies with the typical libraries. The threshold becomes "
        "a dc source in series with the gate (the gate lowered by delvto for an nmos, raised by it for a pmos), w and "
        "l take the drawn values, and factuo becomes a width of w times factuo, which also scales that device's "
        "capacitance by factuo. Each trim runs every code at both levels and applies lna_trim's intercept rule.",
        "",
        "Shares",
        f"{'entry':<38} {'instances':<22} {'code 000':>9} {TRIMMED:>9}",
        f"{'nominal figure (dBc)':<38} {'':<22} {alone['centre'][0]:>9.2f} {alone['centre'][1]:>9.2f}",
    ]
    for key in ranking(alone["shares"]):
        names = " ".join(device.name for device in setup.entries[key]) if setup.entries[key] else "all R and C"
        if len(names) > 22:
            names = f"{len(setup.entries[key])} instances"
        lines.append(f"{LABELS[key]:<38} {names:<22} {alone['shares'][key][0]:>9.3f} {alone['shares'][key][1]:>9.3f}")
    lines += [
        f"{'root-sum-square of the shares':<38} {'':<22} {alone['total'][0]:>9.3f} {alone['total'][1]:>9.3f}",
        f"{f'spread of the {len(ROW_SEEDS)} full samples':<38} {'':<22} {alone['spread'][0]:>9.3f} "
        f"{alone['spread'][1]:>9.3f}",
        "  Shares and spreads are standard deviations in dB. Root-sum-square over spread is "
        f"{alone['total'][0] / alone['spread'][0]:.2f} at code 000 and {alone['total'][1] / alone['spread'][1]:.2f} "
        f"at {TRIMMED}.",
    ]
    groups = draw_groups(alone["normal"], seeds)
    if groups:
        lines += ["", "Draws of the device-alone samples in sigmas",
                  f"{'entries':<38} {'seed':>4} {'delvto':>7} {'factuo':>7} {'w':>7} {'l':>7}"]
        for keys, values in groups:
            names = ", ".join(keys)
            for seed in seeds:
                lines.append(f"{names:<38} {seed:>4} " + " ".join(f"{values[seed][name]:>+7.2f}" for name in DRAWN))
                names = ""
            lines.append(f"{'':<38} {'sd':>4} " + " ".join(
                f"{statistics.stdev(values[seed][name] for seed in seeds):>7.2f}" for name in DRAWN))
        scale = {key: statistics.stdev(values[seed]["delvto"] for seed in seeds)
                 for keys, values in groups for key in keys}
        scaled = [root_sum_square(alone["shares"][key][index] / scale.get(key, 1.0) for key in alone["shares"])
                  for index in range(len(FIGURE_CODES))]
        lines += [
            "  Each group of single-instance entries drew the same values in sigmas under each seed. Entries of "
            "several instances draw further values and are left out of the table. A share that follows the "
            "threshold draw linearly is the share of a one-sigma draw times the standard deviation (sd) of the "
            "threshold draws over these seeds. Dividing each single-instance share by its group's threshold sd, and "
            f"leaving the other shares as they are, gives a root-sum-square of {scaled[0]:.2f} dB at code 000 and "
            f"{scaled[1]:.2f} dB at {TRIMMED}, an estimate that holds where the threshold draws dominate.",
        ]
    lines += [
        "",
        "Full-mismatch samples",
        f"{'seed':>4} {'code 000 dBc':>13} {TRIMMED + ' dBc':>13}",
    ]
    for seed in ROW_SEEDS:
        lines.append(f"{seed:>4} {alone['row'][seed][0]:>13.2f} {alone['row'][seed][1]:>13.2f}")

    lines += ["", "Draws of the replayed devices",
              f"{'sample':>6} {'entry':<10} {'instance':<10} {'delvto_mv':>10} {'sigmas':>7} {'factuo':>9} "
              f"{'dw_nm':>7} {'dl_nm':>7}"]
    for seed in options.replay_samples:
        for key, device in replay["devices"]:
            drawn = replay["draws"][seed][device.instance]
            nominal_w, nominal_l = device_size(setup, device)
            sigma = setup.coefficients[device.kind]["delvto"] / math.sqrt(nominal_w * nominal_l * 1e12)
            lines.append(f"{seed:>6} {key:<10} {device.name:<10} {drawn['delvto'] * 1e3:>10.3f} {drawn['delvto'] / sigma:>+7.2f} "
                         f"{drawn['factuo']:>9.5f} "
                         f"{(drawn['w'] - nominal_w) * 1e9:>7.2f} {(drawn['l'] - nominal_l) * 1e9:>7.2f}")

    trims = replay["trims"]
    nominal = trims["nominal"]
    trim_names = {"own": "own, full mismatch", "together": "replay, replayed entries together",
                  **{key: f"replay, {LABELS[key]} alone" for key in replay_keys}}
    width = max(len(text) for text in list(trim_names.values()) + ["recorded in the mismatch record"])
    lines += ["", "Replay",
              f"Replayed entries: {', '.join(LABELS[key] for key in replay_keys)}.",
              f"Nominal design: code {nominal['code']:03b}, IIP3 {nominal['iip3'][nominal['code']]:.2f} dBm, "
              f"benefit {nominal['benefit']:.2f} dB.",
              f"{'sample':>6} {'trim':<{width}} {'code':>4} {'iip3_dbm':>9} {'benefit_db':>11} {'iip3_000':>9}  result"]
    for seed in options.replay_samples:
        for name in ["own"] + replay["sets"]:
            trim = trims[(seed, name)]
            text = trim_names[name]
            verdict = "met" if trim["benefit"] >= LIMIT_DB else "missed"
            refused = [f"{code:03b}" for code in CODES if trim["iip3"][code] is None]
            if refused:
                verdict += f" (codes refused: {' '.join(refused)})"
            lines.append(f"{seed:>6} {text:<{width}} {format(trim['code'], '03b'):>4} {trim['iip3'][trim['code']]:>9.2f} "
                         f"{trim['benefit']:>11.2f} {trim['iip3'][0]:>9.2f}  {verdict}")
        if seed in record:
            code, iip3, benefit = record[seed]
            lines.append(f"{seed:>6} {'recorded in the mismatch record':<{width}} {format(code, '03b'):>4} {iip3:>9.2f} "
                         f"{benefit:>11.2f} {iip3 - benefit:>9.2f}")
        else:
            lines.append(f"{seed:>6} {'recorded in the mismatch record':<{width}} not recorded")
    lines += [
        "  The recorded rows come from the record Sinker trim over fixed-seed mismatch samples at tt as it stands. "
        "The own rows are this script's full-mismatch trims of the same seeds on the current bench. Where the two "
        "differ, the record was made on another bench or netlist, and the same seed drew other values.",
        "",
        "Not run",
        "  lna_trim's phase, gain and noise runs, the levels between the two intercept levels, and any corner but tt. "
        "Resistor, capacitor and mixer draws are not replayed. The replay applies only the replayed entries' draws, "
        "so every other device of the sample stays at its nominal.",
    ]
    return lines


def device_size(setup, device):
    """Nominal w and l of an instance from its netlist line."""
    for line in setup.files[device.cell].splitlines():
        tokens = mos_tokens(line)
        if tokens and tokens[0].lower() == device.name:
            values = {token.split("=", 1)[0].lower(): token.split("=", 1)[1] for token in tokens[6:] if "=" in token}
            return spice_number(values["w"]), spice_number(values["l"])
    fail(f"no line of {device.name}")


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def arguments():
    parser = argparse.ArgumentParser(description="Sinker benefit spread by device over mismatch at tt. "
                                     f"Entries: {', '.join(LABELS)}.")
    parser.add_argument("--workers", type=int, default=3, help="parallel ngspice runs (default 3)")
    parser.add_argument("--samples", type=int, default=4, help="seeds per device alone (default 4)")
    parser.add_argument("--devices", nargs="+", default=list(DEFAULT_ENTRIES), choices=list(LABELS),
                        metavar="ENTRY", help="entries judged alone (default: all but the single DAC units)")
    parser.add_argument("--replay", nargs="+", choices=list(LABELS), metavar="ENTRY",
                        help="entries to replay (default: the top entries of the shares)")
    parser.add_argument("--top", type=int, default=3, help="entries replayed when --replay is not given (default 3)")
    parser.add_argument("--replay-samples", nargs="+", type=int,
                        help="full-mismatch seeds to replay (default: the samples that the mismatch record misses, "
                        "or its two lowest where none misses)")
    parser.add_argument("--tables", action="store_true", help="write the record again from the last run's results")
    options = parser.parse_args()
    if options.workers < 1 or options.samples < 2 or options.top < 1:
        parser.error("--workers and --top need at least 1, --samples at least 2")
    if options.replay_samples and any(seed < 1 for seed in options.replay_samples):
        parser.error("seeds start at 1")
    options.devices = list(dict.fromkeys(options.devices))
    return options


def missed_samples(record):
    """Samples under the row's limit in the mismatch record, or its two lowest where none is."""
    missed = sorted(seed for seed, (_, _, benefit) in record.items() if benefit < LIMIT_DB)
    return missed or sorted(sorted(record, key=lambda seed: record[seed][2])[:2])


def write_result(state):
    lines = report(**state)
    with open(RESULT, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {RESULT}")


def main():
    options = arguments()
    if options.tables:
        path = os.path.join(FOLDER, STATE)
        if not os.path.isfile(path):
            fail(f"no earlier run in {FOLDER}")
        with open(path, "rb") as handle:
            write_result(pickle.load(handle))
        return

    started = time.time()
    if not os.path.isfile(RECORD):
        fail(f"{RECORD} does not exist")
    with open(RECORD) as handle:
        try:
            record = read_record(handle.read())
        except MeasureError as error:
            fail(f"{RECORD}: {error}")
    options.replay_samples = list(dict.fromkeys(options.replay_samples or missed_samples(record)))
    print(f"sinker sensitivity at {CORNER}: {len(options.devices)} entries alone at {options.samples} seeds, "
          f"the row's {len(ROW_SEEDS)} seeds, replay of samples {' '.join(map(str, options.replay_samples))}, "
          f"{options.workers} workers", flush=True)
    setup = Setup()
    for key in options.devices:
        if key != "passives" and not setup.entries[key]:
            fail(f"{LABELS[key]} has no instance")

    # check the replayed entries given
    if options.replay:
        replay_keys = list(dict.fromkeys(options.replay))
        unfit = [key for key in replay_keys if not replayable(setup, key)]
        if unfit:
            fail(f"cannot replay {', '.join(unfit)}: only core and bias block MOS draws are replayed")

    runner = Runner(options.workers)
    alone = step_alone(setup, runner, options.devices, options.samples)

    if not options.replay:
        replay_keys = [key for key in ranking(alone["shares"]) if replayable(setup, key)][:options.top]
        skipped = [key for key in ranking(alone["shares"])[:options.top] if not replayable(setup, key)]
        if skipped:
            say(f"not replayable, passed over: {', '.join(LABELS[key] for key in skipped)}")
    say(f"replaying {', '.join(LABELS[key] for key in replay_keys)} in samples "
        f"{' '.join(map(str, options.replay_samples))}")
    replay = step_replay(setup, runner, alone, replay_keys, options.replay_samples)

    # drop the stored runs this invocation did not take, since no later deck can match them
    shutil.rmtree(STORE, ignore_errors=True)

    # keep the results for --tables
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    state = {"setup": setup, "options": options, "alone": alone, "replay": replay, "replay_keys": replay_keys,
             "record": record, "runs": runner.count, "run_seconds": runner.run_seconds,
             "cpu": usage.ru_utime + usage.ru_stime, "wall": time.time() - started}
    with open(os.path.join(FOLDER, STATE), "wb") as handle:
        pickle.dump(state, handle)
    write_result(state)


if __name__ == "__main__":
    main()
