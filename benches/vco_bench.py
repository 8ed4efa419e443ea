"""Shared setup of the VCO benches"""

import os
import re
import sys
import tomllib

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from measure.errors import MeasureError  # noqa: E402

RECORDED = os.path.join(ROOT, "benches", "vco_tuning.toml")
NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"


def fail(bench, message):
    print(f"{bench}: {message}", file=sys.stderr)
    sys.exit(1)


def environment(bench, needs, around):
    """Corner files from signoff, schematics of the cells the netlist lacks, and the time step."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        fail(bench, f"{missing} is not set; run this bench through signoff")
    for path in (header, netlist):
        if not os.path.isfile(path):
            fail(bench, f"{path} does not exist")
    with open(netlist) as handle:
        cells = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", handle.read(),
                                                     re.IGNORECASE | re.MULTILINE)}
    for cell in needs:
        if cell not in cells:
            fail(bench, f"{netlist} holds no {cell}")
    includes = "\n".join(".include " + os.path.join(ROOT, "circuits", cell + ".sp")
                         for cell in around if cell not in cells)

    # one fixed step in every deck that runs the VCO, halved by the step record
    step = os.environ.get("VCO_STEP", "0.25p")
    if not re.fullmatch(r"0?\.\d+p", step) or float(step[:-1]) > 0.25:
        fail(bench, f"VCO_STEP {step!r} is not a step of 0.25 ps or less, such as 0.25p")
    # A balanced tank at its operating point holds still, so decks start tank_p 5 mV below vdd.
    values = {"@header@": header, "@netlist@": netlist, "@around@": includes, "@step@": step,
              "@load@": os.path.join(ROOT, "benches", "vco_load.sp"), "@kick@": f"{vdd - 0.005:.4f}"}
    return values, folder, vdd, os.environ.get("SIGNOFF_CORNER", "?")


def fill(template, values):
    """Deck text from a template under benches with its placeholders filled."""
    with open(os.path.join(ROOT, "benches", template)) as handle:
        deck = handle.read()
    for key, value in values.items():
        deck = deck.replace(key, value)
    left = sorted(set(re.findall(r"@[a-z0-9_]+@", deck)))
    if left:
        raise MeasureError(f"{template}: placeholders {', '.join(left)} left unfilled")
    return deck


def printed(log, name, keys):
    """Values that a run printed as 'key = number'."""
    found = {}
    for key in keys:
        match = re.search(rf"^{key}\s*=\s*({NUMBER})", log, re.MULTILINE)
        if not match:
            raise MeasureError(f"{name}.log prints no {key}")
        found[key] = float(match.group(1))
    return found


def recorded_point(bench, corner):
    """Band code and vtune recorded for the corner, which must run at its recorded supply and temperature.

    A crossing has no record, and takes the point that vco_tune found there from VCO_TUNING ("band,vtune").
    """
    given = os.environ.get("VCO_TUNING")
    if given and not is_recorded(corner):
        match = re.fullmatch(rf"([01]{{2}}),({NUMBER})", given.strip())
        if not match:
            fail(bench, f"VCO_TUNING {given!r} is not a band of two bits and a vtune, such as 01,0.55")
        return int(match.group(1), 2), float(match.group(2))
    with open(RECORDED, "rb") as handle:
        table = tomllib.load(handle)
    if corner not in table:
        fail(bench, f"{RECORDED} records no tuning for {corner}")
    entry = table[corner]
    if not is_recorded(corner):
        fail(bench, f"{corner} runs at {os.environ.get('SIGNOFF_VDD')} V and {os.environ.get('SIGNOFF_TEMP')} C, "
                    f"not at the {entry['vdd']} V and {entry['temp']} C of its recorded tuning")
    band = entry["band"]
    if not re.fullmatch(r"[01]{2}", band):
        fail(bench, f"{RECORDED}: band {band!r} at {corner} is not two bits")
    return int(band, 2), float(entry["vtune"])


def is_recorded(corner):
    """Whether the run is at a corner whose tuning is recorded, at its own supply and temperature."""
    with open(RECORDED, "rb") as handle:
        table = tomllib.load(handle)
    if corner not in table:
        return False
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        return False
    return abs(vdd - table[corner]["vdd"]) < 1e-6 and abs(temp - table[corner]["temp"]) < 1e-6


def band_values(band, vtune):
    """Placeholders of the band bits and vtune."""
    return {"@band1@": str(band >> 1), "@band0@": str(band & 1), "@vtune@": f"{vtune:.5f}"}
