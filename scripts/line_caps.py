#!/usr/bin/env python3
"""Wiring capacitance of the array's gate lines and plates, from two flat extractions."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SEGMENTS = 7
PHASES = ("PA", "PB", "NA", "NB")
GATE_LINES = [f"{phase}{segment}" for segment in range(SEGMENTS) for phase in PHASES]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class WiringError(Exception):
    pass


def capacitance(text):
    """Total capacitance on each net of a flat netlist; a capacitor between two nets counts on both."""
    totals = defaultdict(float)
    found = 0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        match = len(words) >= 4 and re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", words[3].lower())
        if not match:
            raise WiringError(f"cannot read the capacitor '{line.strip()[:60]}'")
        value = float(match.group(1)) * SCALE[match.group(2)]
        totals[words[1]] += value
        totals[words[2]] += value
        found += 1
    if not found:
        raise WiringError("the netlist holds no capacitor")
    return totals


def figures(totals):
    """Each gate line's wiring, and per unit each segment's NMOS line pair and plates, in fF."""
    missing = [net for net in GATE_LINES + [f"xs{k}_{plate}" for k in range(SEGMENTS) for plate in ("top", "bottom")]
               if net not in totals]
    if missing:
        raise WiringError(f"no capacitance on {missing[0]}")
    lines = {net: 1e15 * totals[net] for net in GATE_LINES}
    units = {}
    for k in range(SEGMENTS):
        units[k] = {"nmos_lines": (lines[f"NA{k}"] + lines[f"NB{k}"]) / 2 ** k,
                    "top": 1e15 * totals[f"xs{k}_top"] / 2 ** k,
                    "bottom": 1e15 * totals[f"xs{k}_bottom"] / 2 ** k}
    return lines, units


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} is missing")
    return figures(capacitance(path.read_text()))


def report(first, compact, first_name, compact_name):
    first_lines, first_units = first
    lines, units = compact
    total_first, total = sum(first_lines.values()), sum(lines.values())
    out = [f"# first: {first_name}", f"# compact: {compact_name}",
           "# Wiring capacitance from the extraction, every capacitor on the net counted, in fF.",
           "",
           f"{'line':<6}{'first_ff':>10}{'compact_ff':>12}{'ratio':>8}"]
    for net in GATE_LINES:
        out.append(f"{net:<6}{first_lines[net]:>10.1f}{lines[net]:>12.1f}{lines[net] / first_lines[net]:>8.2f}")
    out.append(f"{'all':<6}{total_first:>10.1f}{total:>12.1f}{total / total_first:>8.3f}")
    out += ["", "# per unit: NA and NB lines together, and each plate",
            f"{'segment':<8}{'units':>6}{'nmos_first':>12}{'nmos_compact':>14}{'top_first':>11}{'top_compact':>13}"
            f"{'bottom_first':>14}{'bottom_compact':>16}"]
    for k in range(SEGMENTS):
        out.append(f"{k:<8}{2 ** k:>6}{first_units[k]['nmos_lines']:>12.2f}{units[k]['nmos_lines']:>14.2f}"
                   f"{first_units[k]['top']:>11.2f}{units[k]['top']:>13.2f}"
                   f"{first_units[k]['bottom']:>14.2f}{units[k]['bottom']:>16.2f}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first", type=Path)
    parser.add_argument("compact", type=Path)
    parser.add_argument("--first-name", default="first drawn array")
    parser.add_argument("--compact-name", default="compact array")
    args = parser.parse_args(argv)
    try:
        text = report(read(args.first), read(args.compact), args.first_name, args.compact_name)
    except WiringError as error:
        print(f"line_caps: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
