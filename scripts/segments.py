#!/usr/bin/env python3
"""Per-unit lines of the array's segments, the code's current at the major carries and the mode step."""

import argparse
import hashlib
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import settle  # noqa: E402
from loopmeas import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gaubrel.limits.toml"
NETLIST = ROOT / "build" / "extracted" / "sc_array_merged.spice"
BLOCKS = [ROOT / "circuits" / "nol_gen.spice", ROOT / "circuits" / "clock_gate.spice"]
CORNERS = ("tt", "slow", "fast")
MAX_JOBS = 3

VREF = settle.VREF
SEGMENTS = settle.SEGMENTS
CODE_MAX = settle.CODE_MAX

# light load of the code bench and the mode step
LOAD = 0.2e-3

# code bench at the major carries, VOUT either side of VREF
CODE_VIN = 0.8
CODE_SPAN = 3e-3
CARRIES = (32, 64, 96)

# mode step of the adaptive clock
MODE_VINS = (0.7, 0.8)
MODES = (0, 1, 2)


@dataclass
class Carry:
    lower: int
    upper: int
    step: float

    @property
    def monotonic(self):
        return self.step > 0


# corners and decks

def corner_settings(name, limits=LIMITS):
    """Process, VDD, temperature, kit sections and VIN of one corner of the locked limits."""
    try:
        corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{limits}: {error}") from None
    found = [corner for corner in corners if corner.get("name") == name]
    if len(found) != 1:
        raise MeasureError(f"{Path(limits).name} holds {len(found)} corners named {name}")
    corner = found[0]
    try:
        settings = {"process": str(corner["process"]), "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
                    "vin": float(corner["params"]["vin"])}
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"corner {name} of {Path(limits).name} lacks {error}") from None
    for section in ("res", "cap", "hbt"):
        settings[section] = str(corner.get(section, "typ"))
    return settings


def header_text(name, corner, vin, iload):
    """The corner as signoff writes it for a bench, with VIN and the load set."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    lines = [f"* {name} iload={iload:g} vin={vin:g}"]
    for library, section in (("cornerMOSlv", f"mos_{process}"), ("cornerMOShv", f"mos_{process}"),
                             ("cornerRES", f"res_{corner['res']}"), ("cornerCAP", f"cap_{corner['cap']}"),
                             ("cornerHBT", f"hbt_{corner['hbt']}"), ("cornerDIO", f"dio_{process}")):
        lines.append(f".lib {models / library}.lib {section}")
    lines += [f".include {models / 'sg13g2_bondpad.lib'}",
              ".option seed=1 method=gear",
              f".temp {corner['temp']:g}",
              f".param vdd={corner['vdd']:g}",
              f".param vin={vin:g}",
              f".param iload={iload:g}"]
    return "\n".join(lines) + "\n"


def cells_text(netlist):
    lines = ["* sc_array from its merged extraction, phase generators and clock gates from their schematics"]
    for path in (Path(netlist), *BLOCKS):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        lines.append(f".include {path.resolve()}")
    return "\n".join(lines) + "\n"


def prepare(folder, name, corner, vin, iload, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text(header_text(name, corner, vin, iload))
    cells.write_text(cells_text(netlist))
    return header, cells


# figures

def per_unit(segments):
    """G_k / 2^k and I_k / 2^k of each segment."""
    if len(segments) != SEGMENTS:
        raise MeasureError(f"{len(segments)} segment lines, not {SEGMENTS}")
    return [(conductance / 2 ** k, offset / 2 ** k) for k, (conductance, offset) in enumerate(segments)]


def spread(units):
    """max/min - 1 of the per-unit conductance and max - min of the per-unit offset current."""
    conductances = [conductance for conductance, _ in units]
    offsets = [offset for _, offset in units]
    if min(conductances) <= 0:
        raise MeasureError("a segment has no positive conductance per unit")
    return max(conductances) / min(conductances) - 1, max(offsets) - min(offsets)


def held_spread(units, vin, vout=VREF):
    """max/min - 1 of each segment's current per unit at the held output."""
    currents = [current_at(unit, vin, vout) for unit in units]
    if min(currents) <= 0:
        raise MeasureError(f"a segment delivers no current per unit at VOUT {vout:g} V")
    return max(currents) / min(currents) - 1


def current_at(line, vin, vout=VREF):
    conductance, offset = line
    return conductance * (vin - vout) + offset


def carries(currents, uppers=CARRIES):
    """The current step from code c - 1 to c at each carry."""
    missing = [code for upper in uppers for code in (upper - 1, upper) if code not in currents]
    if missing:
        raise MeasureError(f"no current for code {missing[0]}")
    return [Carry(upper - 1, upper, currents[upper] - currents[upper - 1]) for upper in uppers]


def worst(found):
    return min(found, key=lambda carry: carry.step)


def mode_fit(fit, mode):
    """The array's line at mode m: each segment makes one cycle in 2^m, the rest line runs on."""
    scale = 2.0 ** -mode
    return settle.ArrayFit(segments=[(conductance * scale, offset * scale) for conductance, offset in fit.segments],
                           rest=fit.rest, unit_cap=fit.unit_cap)


def held_output(fit, code, vin, iload, mode=0):
    """VOUT at which code delivers the load, VIN - (Iload - I) / G, with the enables code << mode."""
    enables = code << mode
    if enables > CODE_MAX:
        raise MeasureError(f"code {code} at mode {mode} needs enables {enables}, beyond {CODE_MAX}")
    conductance, offset = mode_fit(fit, mode).line(enables)
    if conductance <= 0:
        raise MeasureError(f"code {code} at mode {mode} has no conductance")
    return vin - (iload - offset) / conductance


def held_code(fit, vin, iload):
    """The code whose held output lies nearest VREF."""
    return min(range(1, CODE_MAX + 1), key=lambda code: abs(held_output(fit, code, vin, iload) - VREF))


def mode_steps(fit, vin, iload, modes=MODES):
    """The held code and VOUT at each mode."""
    code = held_code(fit, vin, iload)
    return code, {mode: held_output(fit, code, vin, iload, mode) for mode in modes}


# runs

def measure(build, names, netlist, jobs):
    """Array deck at the corner's VIN and at each VIN of the mode step, and the code deck at the
    carries, at most jobs runs at once."""
    tasks = {}
    for name in names:
        corner = corner_settings(name)
        folder = build / name
        files = {}
        for vin in sorted({corner["vin"], CODE_VIN, *MODE_VINS}):
            files[vin] = prepare(folder / f"vin{vin:g}", name, corner, vin, LOAD, netlist)
            if vin in (corner["vin"], *MODE_VINS):
                tasks[name, "array", vin] = (settle.find_array, (folder / f"vin{vin:g}", *files[vin]))
        code_folder, code_files = folder / f"vin{CODE_VIN:g}", files[CODE_VIN]
        for upper in CARRIES:
            for code in (upper - 1, upper):
                tasks[name, code] = (settle.measure_code, (code_folder, *code_files, code, VREF, CODE_SPAN))

    def run(key):
        function, arguments = tasks[key]
        try:
            return key, function(*arguments), None
        except MeasureError as error:
            return key, None, str(error)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(run, tasks))
    failures = [f"{key[0]} {f'array at VIN {key[2]:g} V' if key[1] == 'array' else f'code {key[1]}'}: {error}"
                for key, _, error in done if error]
    if failures:
        raise MeasureError("; ".join(failures))
    return {key: value for key, value, _ in done}


def simulator():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except OSError as error:
        raise MeasureError(f"ngspice: {error}") from None
    match = re.search(r"ngspice-(\S+)", text)
    if not match:
        raise MeasureError("ngspice -v printed no version")
    return f"ngspice {match.group(1)}"


# record

def unit_section(names, results):
    out = ["## Segments per unit",
           "# benches/model/array.sp with KLU, each segment alone at VOUT 0.48 and 0.52 V, VIN of the corner.",
           f"# g_unit_us is G_k / 2^k, i_unit_ua is I_k / 2^k, held_ua the unit's current at VOUT {VREF:g} V.",
           f"{'corner':<7}{'vin_v':>6}{'segment':>9}{'units':>7}{'g_unit_us':>11}{'i_unit_ua':>11}{'held_ua':>10}"]
    spreads = []
    for name in names:
        vin = corner_settings(name)["vin"]
        fit = results[name, "array", vin]
        units = per_unit(fit.segments)
        for k, (conductance, offset) in enumerate(units):
            out.append(f"{name:<7}{vin:>6.2f}{k:>9}{2 ** k:>7}{1e6 * conductance:>11.3f}{1e6 * offset:>11.4f}"
                       f"{1e6 * current_at((conductance, offset), vin):>10.3f}")
        spreads.append((name, vin, *spread(units), held_spread(units, vin), fit.rest))

    out += ["", "# g_spread_pct is max/min - 1 of g_unit_us, i_spread_ua is max - min of i_unit_ua,",
            "# held_spread_pct is max/min - 1 of held_ua, and the rest line is the array's with every segment off.",
            f"{'corner':<7}{'vin_v':>6}{'g_spread_pct':>14}{'i_spread_ua':>13}{'held_spread_pct':>17}"
            f"{'g_rest_us':>11}{'i_rest_ua':>11}"]
    for name, vin, conductance, offset, held, rest in spreads:
        out.append(f"{name:<7}{vin:>6.2f}{100 * conductance:>14.2f}{1e6 * offset:>13.4f}{100 * held:>17.2f}"
                   f"{1e6 * rest[0]:>11.4f}{1e6 * rest[1]:>11.4f}")
    return out


def carry_section(names, results):
    out = ["## Code current at the major carries",
           f"# benches/array_code.sp, VOUT {1e3 * (VREF - CODE_SPAN):.0f} and {1e3 * (VREF + CODE_SPAN):.0f} mV, "
           f"VIN {CODE_VIN:g} V, load {1e3 * LOAD:g} mA at every corner.",
           f"# current_ua is G (VIN - {VREF:g}) + I of the code's line.",
           f"{'corner':<7}{'vin_v':>6}{'code':>6}{'g_ms':>9}{'i_ua':>11}{'current_ua':>12}"]
    steps = []
    for name in names:
        currents = {}
        for upper in CARRIES:
            for code in (upper - 1, upper):
                line = results[name, code]
                currents[code] = current_at(line, CODE_VIN)
                out.append(f"{name:<7}{CODE_VIN:>6.2f}{code:>6}{1e3 * line[0]:>9.4f}{1e6 * line[1]:>11.3f}"
                           f"{1e6 * currents[code]:>12.3f}")
        steps.append((name, carries(currents)))

    out += ["", f"{'corner':<7}{'vin_v':>6}{'carry':>8}{'step_ua':>9}  monotonic"]
    for name, found in steps:
        for carry in found:
            out.append(f"{name:<7}{CODE_VIN:>6.2f}{f'{carry.lower}-{carry.upper}':>8}{1e6 * carry.step:>9.3f}  "
                       f"{'yes' if carry.monotonic else 'no'}")
    for name, found in steps:
        least = worst(found)
        out.append(f"# {name} at VIN {CODE_VIN:g} V: least step {1e6 * least.step:.3f} uA at {least.lower} to "
                   f"{least.upper}, {'monotonic at every carry' if least.monotonic else 'not monotonic'}")
    return out


def mode_section(names, results):
    out = ["## Mode step of the adaptive clock",
           "# From the segments' lines and the rest line above. Code c at mode m enables c << m at 1/2^m of the",
           "# rate, and VOUT = VIN - (Iload - I) / G. The held code is the one whose VOUT lies nearest",
           f"# {1e3 * VREF:.0f} mV at mode 0, load {1e3 * LOAD:g} mA, each row from the array deck at its own VIN.",
           f"{'corner':<7}{'vin_v':>6}{'code':>6}{'mode':>6}{'enables':>9}{'vout_mv':>10}{'shift_mv':>10}"]
    for name in names:
        for vin in MODE_VINS:
            fit = results[name, "array", vin]
            code, outputs = mode_steps(fit, vin, LOAD)
            for mode in MODES:
                shift = outputs[mode] - outputs[0]
                out.append(f"{name:<7}{vin:>6.2f}{code:>6}{mode:>6}{code << mode:>9}"
                           f"{1e3 * outputs[mode]:>10.2f}{1e3 * shift:>+10.2f}")
    return out


def report(names, results, netlist, written_by, version, cpu):
    digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()[:12]
    shown = Path(netlist).resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    out = [f"# Written by {written_by} (scripts/segments.py) from {shown}, the merged extraction of the drawn",
           f"# array (Magic, capacitance kept, sha256 {digest}), with the phase generators and clock gates from their",
           f"# schematics, {version} on one thread, header seed=1 method=gear. ngspice took {cpu:.0f} CPU s in all.",
           "# Corners from signoff/gaubrel.limits.toml. Currents are into VOUT, as G (VIN - VOUT) + I.",
           ""]
    out += unit_section(names, results) + [""] + carry_section(names, results) + [""] + mode_section(names, results)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "segments")
    parser.add_argument("--out", type=Path, default=ROOT / "results" / "segments.txt")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    parser.add_argument("--written-by", default="scripts/segments.py")
    args = parser.parse_args(argv)

    try:
        if not args.netlist.is_file():
            raise MeasureError(f"{args.netlist} is missing")
        version = simulator()
        results = measure(args.build.resolve(), args.corners, args.netlist, args.jobs)
        text = report(args.corners, results, args.netlist, args.written_by, version, decks.child_cpu())
    except MeasureError as error:
        print(f"segments: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
