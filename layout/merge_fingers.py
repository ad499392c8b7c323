#!/usr/bin/env python3
"""Parallel fingers of an extracted netlist merged into one device."""
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum])?", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def merge(lines):
    """Merge MOS fingers that share drain, gate, source, bulk, length and finger width.

    Magic writes each finger as a device of its own, which costs ngspice one model evaluation a finger.
    The merged device carries the fingers in ng and the summed junctions, as the schematic does.
    """
    groups = OrderedDict()
    output = []
    for line in lines:
        words = line.split()
        if not (words and words[0].upper().startswith("X") and len(words) > 5 and words[5] in MOS_MODELS):
            output.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if "ng" in values or "m" in values:
            raise ValueError(f"{words[0]} already carries ng or m, which this merge does not expect")

        # Order drain and source, since a finger is symmetric
        swap = drain > source
        if swap:
            drain, source = source, drain
        key = (model, drain, gate, source, bulk, values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": words[0], "count": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0, "rest": values}
            output.append(key)
        group = groups[key]
        group["count"] += 1
        for own, other in (("as", "ad"), ("ps", "pd")):
            group[own] += number(values[other] if swap else values[own])
            group[other] += number(values[own] if swap else values[other])

    # Write each group back as one device
    merged = []
    for item in output:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, drain, gate, source, bulk, length, width = item
        group = groups[item]
        total = number(width) * group["count"]
        extra = " ".join(f"{key}={value}" for key, value in group["rest"].items()
                         if key not in ("as", "ad", "ps", "pd", "w", "l"))
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={total:.6g} l={length} ng={group['count']}"
                      f" as={group['as']:.6g} ad={group['ad']:.6g} ps={group['ps']:.6g} pd={group['pd']:.6g} {extra}".rstrip())
    return merged, sum(g["count"] for g in groups.values()), len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.exists():
        sys.exit(f"merge_fingers: {source} is missing")
    try:
        lines, fingers, devices = merge(source.read_text().splitlines())
    except (KeyError, ValueError) as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    target.write_text("\n".join(lines) + "\n")
    print(f"merge_fingers: {source} -> {target}, {fingers} fingers into {devices} devices", flush=True)


if __name__ == "__main__":
    main()
