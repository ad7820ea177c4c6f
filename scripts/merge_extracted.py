#!/usr/bin/env python3
"""Merge the parallel devices of a flat extracted netlist into kit devices with m."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# per-device junction sizes, averaged so that m restores their totals
AREAS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """(name, nodes, model, {parameter: text}) of an X line."""
    words = line.split()
    params = {}
    while words and "=" in words[-1]:
        key, _, value = words.pop().partition("=")
        params[key.lower()] = value
    if len(words) < 3:
        raise NetlistError(f"cannot read the device line '{line[:80]}'")
    return words[0], words[1:-1], words[-1].lower(), dict(reversed(params.items()))


def read(path, cell):
    """(ports, devices, capacitors, other lines) of .subckt cell in path."""
    if not path.exists():
        raise NetlistError(f"{path} does not exist")
    lines = logical_lines(path.read_text())
    start = next((n for n, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise NetlistError(f"{path} holds no .subckt {cell}")
    end = next((n for n in range(start + 1, len(lines)) if lines[n].lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f".subckt {cell} in {path} has no .ends")
    ports = lines[start].split()[2:]
    devices, capacitors, others = [], defaultdict(float), []
    for line in lines[start + 1:end]:
        letter = line[0].upper()
        if letter == "X":
            devices.append(parse_device(line))
        elif letter == "C":
            words = line.split()
            if len(words) < 4:
                raise NetlistError(f"cannot read the capacitor line '{line[:80]}'")
            a, b = sorted(words[1:3])
            if a != b:
                capacitors[a, b] += number(words[3])
        elif letter == "R":
            others.append(line)
        else:
            raise NetlistError(f"unexpected line in {cell}: '{line[:80]}'")
    cards = [line for line in lines[:start] if line.lower().startswith(".global")]
    return ports, devices, capacitors, others, cards


def merge(devices):
    """[(nodes, model, params, count)]: devices on the same nets with the same sizes become one."""
    groups, order = defaultdict(list), []
    for name, nodes, model, params in devices:
        if "m" in params and number(params["m"]) != 1:
            raise NetlistError(f"{name} already has m={params['m']}")
        params = {key: value for key, value in params.items() if key != "m"}
        if model.startswith("sg13_") and model.endswith("mos") and len(nodes) == 4 and nodes[0] > nodes[2]:
            nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
            params = {SWAPPED.get(key, key): value for key, value in params.items()}
        sizes = tuple(sorted((key, value) for key, value in params.items() if key not in AREAS))
        key = (model, tuple(nodes), sizes)
        if key not in groups:
            order.append(key)
        groups[key].append(params)
    merged = []
    for key in order:
        model, nodes, sizes = key
        members = groups[key]
        params = dict(sizes)
        for area in AREAS:
            values = [number(member[area]) for member in members if area in member]
            if values:
                params[area] = f"{sum(values) / len(members):.6g}"
        merged.append((list(nodes), model, params, len(members)))
    return merged


def write(path, cell, ports, merged, capacitors, others, cards, source):
    lines = [f"* {cell}, merged from {source}", *cards, f".subckt {cell} {' '.join(ports)}"]
    for index, (nodes, model, params, count) in enumerate(merged):
        words = " ".join(f"{key}={value}" for key, value in params.items())
        lines.append(f"X{index} {' '.join(nodes)} {model} {words} m={count}")
    lines += others
    lines += [f"C{index} {a} {b} {farads:.6g}" for index, ((a, b), farads) in enumerate(sorted(capacitors.items()))]
    lines += [f".ends {cell}", ""]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--cell", default="sc_array")
    args = parser.parse_args(argv)
    try:
        ports, devices, capacitors, others, cards = read(args.extracted, args.cell.lower())
        if not devices:
            raise NetlistError(f".subckt {args.cell} holds no device")
        merged = merge(devices)
    except NetlistError as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    write(args.merged, args.cell, ports, merged, capacitors, others, cards, args.extracted.name)
    farads = sum(capacitors.values())
    print(f"{len(devices)} devices as {len(merged)}, {farads * 1e15:.4g} fF of wiring in {len(capacitors)} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
