#!/usr/bin/env python3
"""The settled regulation bench at corner crossings that no locked corner covers."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import segments  # noqa: E402
from loopmeas import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SETTLE = ROOT / "scripts" / "settle.py"
COMPARATOR = ROOT / "circuits" / "window_comparator.spice"
SEED = 1

VIN = 0.7
ILOAD = 1e-3

# each crossing is a locked corner with one section or rail moved
CROSSINGS = {
    "ss_cold_capbcs_vdd132": ("slow", {"vdd": 1.32}),
    "ff_hot_capbcs": ("fast", {"cap": "bcs"}),
}

# figures of the record, in this order
FIGURES = ("eff_pct", "ivin_ua", "ivdd_ua", "counter_ua", "code_held", "error_mv", "runs", "restarts", "cpu_s")

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
RUN = re.compile(r"^settle: run (\d+) .*, V_inf (?:none|\S+ mV): (.+)$")
MENDED = re.compile(r"^decks: (\S+) stopped on a time step too small")


@dataclass
class Record:
    name: str
    figures: dict
    verdict: str
    mended: list = field(default_factory=list)

    @property
    def settled(self):
        return self.verdict.startswith("settled")


def efficiency_limit(limits=segments.LIMITS):
    """Least efficiency of the locked efficiency row, in percent."""
    try:
        rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{limits}: {error}") from None
    found = [row for row in rows if row.get("name") == "efficiency"]
    if len(found) != 1 or "min" not in found[0]:
        raise MeasureError(f"{Path(limits).name} holds no single efficiency row with a min")
    return float(found[0]["min"])


def crossing_settings(name, limits=segments.LIMITS):
    base, moved = CROSSINGS[name]
    corner = segments.corner_settings(base, limits)
    corner.update(moved)
    return corner


def describe(corner):
    return (f"mos {corner['process']} cap {corner['cap']} res {corner['res']} hbt {corner['hbt']} "
            f"temp {corner['temp']:g} vdd {corner['vdd']:g}")


# run folder

def cells_text(netlist=segments.NETLIST):
    """The cells of the bench regulation: the segments' netlist and the window comparator's schematic."""
    if not COMPARATOR.is_file():
        raise MeasureError(f"{COMPARATOR} is missing")
    return segments.cells_text(netlist) + f"* window comparators from their schematic\n.include {COMPARATOR}\n"


def environment(name, corner, folder, header, cells):
    """What signoff sets for a command bench at one point, on top of this process's own environment."""
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_") and not key.startswith("GAUBREL_")}
    env.update({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(folder),
                "SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": corner["process"], "SIGNOFF_VDD": f"{corner['vdd']:g}",
                "SIGNOFF_TEMP": f"{corner['temp']:g}", "SIGNOFF_SEED": str(SEED),
                "SIGNOFF_VIN": f"{VIN:g}", "SIGNOFF_ILOAD": f"{ILOAD:g}"})
    return env


def run(name, build, netlist=segments.NETLIST):
    """settle.py in a fresh folder of its own; its record, or MeasureError when it failed."""
    corner = crossing_settings(name)
    folder = Path(build).resolve() / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text(segments.header_text(name, corner, VIN, ILOAD))
    cells.write_text(cells_text(netlist))
    with open(folder / "settle.out", "w") as out, open(folder / "settle.err", "w") as err:
        status = subprocess.run([sys.executable, str(SETTLE)], cwd=ROOT, stdout=out, stderr=err,
                                env=environment(name, corner, folder, header, cells)).returncode
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    err = (folder / "settle.err").read_text(errors="replace")
    if status != 0:
        said = [line for line in err.splitlines() if line.startswith("settle:")]
        raise MeasureError(f"{name}: settle.py exited {status}, {said[-1] if said else 'saying nothing'} "
                           f"(see {shown}/settle.err)")
    record = parse(name, (folder / "settle.out").read_text(errors="replace"), err, f"{shown}/settle.err")
    if not record.settled:
        raise MeasureError(f"{name}: {record.verdict} (see {shown}/settle.err)")
    return record


# settle.py's output

def parse(name, out, err, where="settle.py"):
    """Figures from settle.py's standard output and its verdict from the last run line on its error output."""
    figures = {}
    for line in out.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{name}: {match.group(1)} is not a number: {match.group(2)}") from None
    missing = [figure for figure in FIGURES if figure not in figures]
    if missing:
        raise MeasureError(f"{name}: settle.py printed no {', '.join(missing)} ({where})")
    runs = [match for match in map(RUN.match, err.splitlines()) if match]
    if not runs:
        raise MeasureError(f"{name}: settle.py printed no run line ({where})")
    if int(runs[-1].group(1)) != int(figures["runs"]) - 1:
        raise MeasureError(f"{name}: the last run line is run {runs[-1].group(1)}, "
                           f"settle.py counted {figures['runs']:g} runs ({where})")
    mended = [match.group(1) for match in map(MENDED.match, err.splitlines()) if match]
    return Record(name=name, figures=figures, verdict=runs[-1].group(2).strip(), mended=mended)


# record

def judged(record, limit):
    efficiency = record.figures["eff_pct"]
    if efficiency < limit:
        return f"efficiency {efficiency:.2f}% under {limit:g}%"
    return f"efficiency {efficiency:.2f}% met"


def section(records, limit, version):
    """Lines of the regulation section for the crossings' records, in their order."""
    lines = ["# Written by scripts/crossings.py regulation, which runs scripts/settle.py as signoff runs the bench",
             "# regulation (its SIGNOFF_* environment, a header from scripts/segments.py), on the merged extraction of",
             f"# sc_array with nol_gen, window_comparator and clock_gate from their schematics, {version} on one thread,",
             f"# seed {SEED}. VIN {VIN:g} V, load {1e3 * ILOAD:g} mA. eff_pct is the load current over the current from VIN",
             f"# and VDD together (the counter's included), at least {limit:g}% by the efficiency row."]
    for record in records:
        lines.append(f"# {record.name}: {describe(crossing_settings(record.name))} vin {VIN:g}")
    for record in records:
        for folder in record.mended:
            lines.append(f"# {record.name}: {folder} stopped on a time step too small and was rerun at reltol=1e-4")
    under = []
    for record in records:
        for name in FIGURES:
            value = record.figures[name]
            shown = f"{value:.0f}" if name in ("code_held", "runs", "restarts") else f"{value:.6g}"
            lines.append(f"{record.name} regulation {name} = {shown}")
        lines.append(f"{record.name} regulation {record.verdict}")
        verdict = judged(record, limit)
        if "under" in verdict:
            under.append(f"# {record.name} {verdict}")
        lines.append(f"{record.name} regulation {verdict}")

    columns = ("eff_pct", "ivin_ua", "ivdd_ua", "code_held", "error_mv")
    lines.append("# Summary ('!' marks an efficiency under the row's limit)")
    lines.append("# " + " " * 22 + "".join(f"{name:>11}" for name in columns))
    for record in records:
        mark = " !" if record.figures["eff_pct"] < limit else ""
        cells = [f"{record.figures['eff_pct']:.2f}{mark}", f"{record.figures['ivin_ua']:.1f}",
                 f"{record.figures['ivdd_ua']:.1f}", f"{record.figures['code_held']:.0f}",
                 f"{record.figures['error_mv']:.2f}"]
        lines.append(f"# {record.name:22s}" + "".join(f"{cell:>11}" for cell in cells))
    lines += under if under else [f"# Efficiency at least {limit:g}% at every crossing."]
    return lines


def record(names, build, jobs):
    """Runs the crossings, at most jobs at once, and returns the section's lines."""
    unknown = [name for name in names if name not in CROSSINGS]
    if unknown:
        raise MeasureError(f"unknown regulation crossings {unknown}")
    limit = efficiency_limit()
    version = segments.simulator()

    def one(name):
        try:
            return run(name, build), None
        except MeasureError as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(one, names))
    failures = [error for _, error in done if error]
    if failures:
        raise MeasureError("; ".join(failures))
    return section([found for found, _ in done], limit, version)
