#!/usr/bin/env python3
# ---------------------------------------------------------------
# merge_fingers.py  parallel fingers of an extraction as one device
# ---------------------------------------------------------------
# Magic writes every gate stripe of the drawn core as a device of its own,
# about 600 in all, and the benches then run ten times slower than on the
# schematic. Fingers that share gate, bulk, length and the same two channel
# nets are one transistor: they become one instance with the summed width,
# ng set to their count and their junction areas and perimeters added. A
# device whose four terminals sit on one net carries no current and is left
# out. Capacitors, the wiring capacitance and the port list are kept as
# extracted.

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+_[np]mos)\s+(.*)$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    value = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text, re.I)
    if not value:
        raise ValueError(f"not a SPICE number: {text}")
    return float(value[1]) * SCALE.get(value[2].lower(), 1.0)


def parameters(text):
    values = OrderedDict()
    for item in text.split():
        key, _, value = item.partition("=")
        values[key.lower()] = value
    return values


def merge(lines):
    """Lines of one flat subcircuit with its parallel fingers merged."""
    groups = OrderedDict()
    kept = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "m" in values or "ng" in values:
            sys.exit(f"merge_fingers: {name} already carries m or ng, which this merge does not expect")
        if len({drain, gate, source, bulk}) == 1:
            continue
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (drain, gate, source, bulk, model, values["l"])
        groups.setdefault(key, {"name": name, "fingers": []})["fingers"].append(values)
        kept.append(key)

    merged = []
    for line in kept:
        if isinstance(line, str):
            merged.append(line)
            continue
        group = groups.get(line)
        if group is None:
            continue
        drain, gate, source, bulk, model, length = line
        fingers = group["fingers"]
        total = {key: sum(number(finger[key]) for finger in fingers) for key in ("w", "ad", "as", "pd", "ps")}
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                      f"w={total['w']:.6g} l={length} ng={len(fingers)} "
                      f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g} "
                      f"pre_layout=0")
        del groups[line]
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel fingers of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)

    if not arguments.source.is_file():
        sys.exit(f"merge_fingers: no extracted netlist at {arguments.source}")
    lines = arguments.source.read_text().splitlines()
    if not any(MOS.match(line) for line in lines):
        sys.exit(f"merge_fingers: {arguments.source} holds no transistor")
    before = sum(1 for line in lines if MOS.match(line))
    result = merge(lines)
    after = sum(1 for line in result if MOS.match(line))
    result.insert(1, f"* parallel fingers merged by layout/merge_fingers.py: {before} devices to {after}")
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text("\n".join(result) + "\n")
    print(f"merge_fingers: {before} devices to {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
