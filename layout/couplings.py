#!/usr/bin/env python3
"""Wiring couplings of an extracted cell"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    text = text.lower()
    if text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def partner(net):
    return net[:-1] + {"p": "n", "n": "p"}.get(net[-1], net[-1])


def capacitors(path):
    """Every capacitor of the netlist as (first net, second net, farads)."""
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4:
            found.append((words[1], words[2], value(words[3])))
    if not found:
        raise SystemExit(f"couplings: {path} holds no capacitors")
    return found


def signal_nets(caps):
    """Nets whose partner (p for n, n for p) is in the netlist too."""
    nets = {net for first, second, _ in caps for net in (first, second)}
    return sorted(net for net in nets if net[-1] in "pn" and partner(net) != net and partner(net) in nets)


def table(path):
    caps = capacitors(path)
    nets = signal_nets(caps)
    totals = {net: 0.0 for net in nets}
    pairs = {}
    for first, second, farads in caps:
        for net in (first, second):
            if net in totals:
                totals[net] += farads
        if first in totals and second in totals and first != second:
            key = tuple(sorted((first, second)))
            pairs[key] = pairs.get(key, 0.0) + farads
    return nets, totals, pairs


def main():
    parser = argparse.ArgumentParser(description="Total capacitance of each signal net and the coupling between each pair.")
    parser.add_argument("netlist", nargs="?", default=str(ROOT / "build" / "extracted" / "hyst.merged.spice"))
    parser.add_argument("--reference", help="a second extracted netlist to compare against")
    parser.add_argument("--floor", type=float, default=0.01, help="smallest coupling to print, in fF")
    arguments = parser.parse_args()

    print(f"couplings: reading {arguments.netlist}")
    nets, totals, pairs = table(arguments.netlist)
    reference = None
    if arguments.reference:
        print(f"couplings: reference {arguments.reference}")
        reference = table(arguments.reference)

    # Totals of each signal net
    print(f"{'net':10s} {'total fF':>9s}" + (f" {'reference':>9s}" if reference else ""))
    for net in nets:
        line = f"{net:10s} {totals[net] * 1e15:9.2f}"
        if reference:
            line += f" {reference[1].get(net, 0.0) * 1e15:9.2f}"
        print(line)

    # Couplings between signal nets, largest first
    print()
    print(f"{'pair':20s} {'fF':>7s}" + (f" {'reference':>9s}" if reference else ""))
    keys = set(pairs) | (set(reference[2]) if reference else set())
    rows = sorted(keys, key=lambda key: -pairs.get(key, 0.0))
    total = 0.0
    for key in rows:
        farads = pairs.get(key, 0.0)
        total += farads
        before = reference[2].get(key, 0.0) if reference else 0.0
        if max(farads, before) * 1e15 < arguments.floor:
            continue
        line = f"{key[0] + ' ' + key[1]:20s} {farads * 1e15:7.2f}"
        if reference:
            line += f" {before * 1e15:9.2f}"
        print(line)
    summary = f"{'all pairs':20s} {total * 1e15:7.2f}"
    if reference:
        summary += f" {sum(reference[2].values()) * 1e15:9.2f}"
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
