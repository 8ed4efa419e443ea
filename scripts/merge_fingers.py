#!/usr/bin/env python3
"""Merge the fingers of an extracted netlist"""

import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZES = ("ad", "pd", "as", "ps")


class NetlistError(Exception):
    """An extracted netlist that cannot be merged."""


def parse_value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def parse_device(line):
    """(name, drain, gate, source, bulk, model, parameters) of one MOS line."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS:
        raise NetlistError(f"not a MOS line: {line!r}")
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"parameter without a value in {line!r}")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in {line!r}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def merge(lines):
    """Return the netlist with every set of parallel MOS fingers as one device with ng fingers."""
    groups, order, out = {}, [], []
    inside = False
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not handled")
        if text.lower().startswith(".subckt"):
            inside = True
        if text.lower().startswith(".ends"):
            if not inside:
                raise NetlistError(f"line {number}: .ends without .subckt")
            inside = False

            # write each group where its first finger stood
            for key in order:
                out[groups[key]["slot"]] = device_line(groups[key])
            out.append(line.rstrip("\n"))
            groups, order = {}, []
            continue
        fields = text.split()
        if inside and len(fields) >= 6 and fields[5] in MOS:
            name, drain, gate, source, bulk, model, parameters = parse_device(text)

            # drain and source swap between neighbouring fingers
            ends = tuple(sorted((drain, source)))
            key = (model, gate, bulk, ends, parameters["l"], parameters.get("pre_layout", ""))
            if key not in groups:
                groups[key] = {"slot": len(out), "name": name, "model": model, "drain": drain, "gate": gate,
                               "source": source, "bulk": bulk, "l": parameters["l"],
                               "pre_layout": parameters.get("pre_layout"), "w": 0.0, "ng": 0,
                               **{size: 0.0 for size in SIZES}}
                order.append(key)
                out.append(None)
            group = groups[key]
            group["w"] += parse_value(parameters["w"]) * int(parameters.get("ng", "1"))
            group["ng"] += int(parameters.get("ng", "1"))
            flipped = drain != group["drain"]
            for size in SIZES:
                if size in parameters:
                    target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[size] if flipped else size
                    group[target] += parse_value(parameters[size])
            continue
        out.append(line.rstrip("\n"))
    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    if not any(line and line.lower().startswith(".ends") for line in out):
        raise NetlistError("no subcircuit in the netlist")
    return out


def device_line(group):
    text = (f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} {group['model']}"
            f" w={group['w'] * 1e6:.6g}u l={group['l']} ng={group['ng']}")
    text += "".join(f" {size}={group[size] * 1e12:.6g}p" if size in ("ad", "as") else
                    f" {size}={group[size] * 1e6:.6g}u" for size in SIZES)
    if group["pre_layout"] is not None:
        text += f" pre_layout={group['pre_layout']}"
    return text


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = sys.argv[1:]
    try:
        with open(source) as handle:
            lines = handle.readlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    devices = sum(1 for line in lines if len(line.split()) > 5 and line.split()[5] in MOS)
    kept = sum(1 for line in merged if len(line.split()) > 5 and line.split()[5] in MOS)
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {devices} MOS fingers into {kept} devices, written to {target}")


if __name__ == "__main__":
    main()
