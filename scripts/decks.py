#!/usr/bin/env python3
"""ngspice decks of the command benches: written out in a run folder, run, and read back."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from loopmeas import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = ROOT / "benches" / "blocks" / "spiceinit"
SEGMENTS = 7

# array deck: windows of one cycle, 0 idle, k + 1 segment k, 8 idle while VOUT moves
ARRAY_WINDOWS = 17
ARRAY_LEVELS = ((0, 0.48), (9, 0.52))


def spice_number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip(), re.IGNORECASE)
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * suffixes.get((match.group(2) or "").lower(), 1.0)


def deck_value(name, deck):
    """A number that a deck sets on its .param lines, such as cload."""
    match = re.search(rf"^\.param\b.*\b{name}=(\S+)", Path(deck).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError(f"{Path(deck).name} sets no {name}")
    return spice_number(match.group(1))


def inline(lines, netlisted=()):
    """The project's own includes written out, so that a run folder holds its whole deck; the
    files in netlisted are left to the cells netlist that signoff writes."""
    out = []
    for line in lines:
        line = line.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match and Path(match.group(1)) in netlisted:
            out.append(f"* {match.group(1)} comes from the netlist")
        elif match and match.group(1).startswith(str(ROOT)):
            out.append(f"* {match.group(1)}")
            out.extend(inline(Path(match.group(1)).read_text().splitlines(), netlisted))
        else:
            out.append(line)
    return out


def write_deck(folder, template, header, netlist, params=None, extra=(), before=".control"):
    """The template's title, the corner and the cells, then its body with extra lines ahead of
    its first line that starts with before (or at its end)."""
    lines = Path(template).read_text().splitlines()
    body = inline(lines[1:])
    at = next((index for index, line in enumerate(body) if line.lower().startswith(before)), len(body))
    body[at:at] = list(extra)
    text = [lines[0], f".include {header}", f".include {netlist}"]
    if params:
        text.append(".param " + " ".join(f"{name}={value:.9g}" for name, value in params.items()))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "run.sp").write_text("\n".join(text + body) + "\n")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(folder):
    """ngspice on folder/run.sp; its log text, which must hold no error, and the CPU seconds it took."""
    folder = Path(folder)
    before = child_cpu()
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0 or re.search(r"^(error|.*fatal)|timestep too small", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice failed in {folder}, see run.log")
    return text, child_cpu() - before


def mended(folder, write, run):
    """write(extra) then run(); a run that stops on a time step too small is
    written again at a relative tolerance of 1e-4 and run once more, which the
    kit's MOS models need at some mismatch samples."""
    write([])
    try:
        return run()
    except MeasureError:
        if "timestep too small" not in (Path(folder) / "run.log").read_text(errors="replace").lower():
            raise
    print(f"decks: {Path(folder).name} stopped on a time step too small, run again with reltol=1e-4", file=sys.stderr)
    write([".options reltol=1e-4"])
    return run()


# array deck

def read_windows(text):
    """Window lines of the array deck: supply from VIN and VDD, current into VOUT and VIN - VOUT."""
    windows = {}
    for line in text.splitlines():
        match = re.match(r"^window_(\d+) = (.*)$", line.strip())
        if not match:
            continue
        try:
            values = [float(field) for field in match.group(2).split()]
        except ValueError:
            raise MeasureError(f"garbled window line: {line.strip()[:60]}") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"window line needs four numbers: {line.strip()[:60]}")
        windows[int(match.group(1))] = values
    missing = sorted(set(range(ARRAY_WINDOWS)) - set(windows))
    if missing:
        raise MeasureError(f"array deck printed no window {missing[0]}")
    return windows


def segment_lines(windows):
    """Each segment's current into VOUT as G_k (VIN - VOUT) + I_k, and the array's rest current the same way.

    Each segment delivers beyond the rest current of its window's level, so the
    two levels give G_k and I_k; the rest windows give the line of the array at
    rest (phase generators and switches of every segment off).
    """
    def line(currents, headroom, name):
        if abs(headroom[0] - headroom[1]) < 1e-3:
            raise MeasureError(f"{name}: the two VOUT levels give the same headroom")
        slope = (currents[0] - currents[1]) / (headroom[0] - headroom[1])
        return slope, 0.5 * sum(current - slope * drop for current, drop in zip(currents, headroom))

    segments = []
    for k in range(SEGMENTS):
        delivered, headroom = [], []
        for base, _ in ARRAY_LEVELS:
            rest, on = windows[base], windows[base + k + 1]
            delivered.append(on[2] - rest[2])
            headroom.append(on[3])
        g_k, i_k = line(delivered, headroom, f"segment {k}")
        if g_k <= 0:
            raise MeasureError(f"segment {k} conducts {g_k:.3g} S, not a positive conductance")
        segments.append((g_k, i_k))
    rest = line([windows[base][2] for base, _ in ARRAY_LEVELS], [windows[base][3] for base, _ in ARRAY_LEVELS],
                "rest")
    return segments, rest
