#!/usr/bin/env python3
"""Faster ngspice settings for the loop decks, checked against the baseline run for run."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
import decks  # noqa: E402
import settle  # noqa: E402
from loopmeas import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "settings"
MAX_JOBS = 4

CURRENT_LIMIT_PCT = 0.3
VOUT_LIMIT_MV = 0.2

# corner table as signoff writes its headers
CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", temp=27, vdd=1.2, vin=0.75),
    "slow": dict(mos="mos_ss", res="res_wcs", cap="cap_bcs", hbt="hbt_wcs", dio="dio_ss", temp=0, vdd=1.08, vin=0.7),
    "fast": dict(mos="mos_ff", res="res_bcs", cap="cap_wcs", hbt="hbt_bcs", dio="dio_ff", temp=70, vdd=1.32, vin=0.8),
}

CELLS = ["build/extracted/sc_array_merged.spice", "circuits/nol_gen.spice",
         "circuits/window_comparator.spice", "circuits/clock_gate.spice"]


@dataclass(frozen=True)
class Setting:
    name: str
    options: tuple = ()
    control: tuple = ()


# maxord above 2 is left out: ngspice raises the integration order only from 1
# to 2, and a run with maxord=3 wrote the same record as one without it.
SETTINGS = [
    Setting("baseline"),
    Setting("klu", (".options klu",)),
    Setting("klu_xtrtol2", (".options klu",), ("set xtrtol=2",)),
]


@dataclass(frozen=True)
class Point:
    name: str
    bench: str
    corner: str
    vin: float | None = None
    iload: float | None = None
    preset: int | None = None


# regulation presets are the codes that the loop holds at each point
POINTS = [
    Point("regulation_tt_0.7V_1mA", "regulation", "tt", 0.7, 1e-3, 92),
    Point("regulation_tt_0.8V_0.2mA", "regulation", "tt", 0.8, 0.2e-3, 11),
    Point("regulation_slow_0.7V_1mA", "regulation", "slow", 0.7, 1e-3, 111),
    Point("regulation_slow_0.8V_0.2mA", "regulation", "slow", 0.8, 0.2e-3, 15),
    Point("regulation_fast_0.8V_1mA", "regulation", "fast", 0.8, 1e-3, 55),
    Point("regulation_fast_0.8V_0.2mA", "regulation", "fast", 0.8, 0.2e-3, 10),
    Point("step_tt", "step", "tt"),
    Point("startup_tt", "startup", "tt"),
]

REGULATION_START = 0.5
REGULATION_RECORD = 1.2e-6


# headers and decks

def header_text(point):
    corner = CORNERS[point.corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    vin = corner["vin"] if point.vin is None else point.vin
    title = f"* {point.corner}" + ("" if point.iload is None else f" iload={point.iload:g}") + f" vin={vin:g}"
    lines = [title]
    for library, section in (("cornerMOSlv", "mos"), ("cornerMOShv", "mos"), ("cornerRES", "res"),
                             ("cornerCAP", "cap"), ("cornerHBT", "hbt"), ("cornerDIO", "dio")):
        lines.append(f".lib {models / library}.lib {corner[section]}")
    lines.append(f".include {models / 'sg13g2_bondpad.lib'}")
    lines.append(".option seed=1 method=gear")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']:g}")
    lines.append(f".param vin={vin:g}")
    if point.iload is not None:
        lines.append(f".param iload={point.iload:g}")
    return "\n".join(lines) + "\n"


def cells_text():
    lines = ["* loop cells, sc_array from its merged extraction"]
    for cell in CELLS:
        path = ROOT / cell
        if not path.is_file():
            raise MeasureError(f"{cell} is missing")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


SETTING_LINE = re.compile(r"^\s*(\.options?\s+klu\b.*|set\s+xtrtol\s*=.*)$", re.IGNORECASE)


def without_settings(text):
    """The deck with every solver setting taken out, so that each setting adds its own."""
    return "\n".join(line for line in text.splitlines() if not SETTING_LINE.match(line)) + "\n"


def with_control(text, control):
    if not control:
        return text
    lines = text.splitlines()
    at = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    lines[at + 1:at + 1] = list(control)
    return "\n".join(lines) + "\n"


def loop_deck(deck, header, netlist, options):
    lines = without_settings((ROOT / "benches" / deck).read_text()).splitlines()
    body = decks.inline(lines[1:])
    tran = next(index for index, line in enumerate(body) if line.lower().startswith(".tran"))
    # the start-up and step decks record no supply current of their own
    body[tran:tran] = [".save i(vvin) i(vvdd)", *options]
    if not any(line.startswith(".meas tran bench_treset") for line in body):
        body[tran:tran] = [".meas tran bench_treset param='treset'"]
    body = [line + " i(vvin) i(vvdd)" if line.startswith("wrdata loop.txt") else line for line in body]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def prepare(point, setting):
    base = WORK / point.name
    base.mkdir(parents=True, exist_ok=True)
    header, netlist = base / "header.spice", base / "cells.spice"
    header.write_text(header_text(point))
    netlist.write_text(cells_text())
    folder = base / setting.name
    if point.bench == "regulation":
        params = dict(preset_given=point.preset, vstart=REGULATION_START, trecord=REGULATION_RECORD)
        staging = base / f".{setting.name}.new"
        settle.write_deck(staging, header, netlist, params)
        text = without_settings((staging / "run.sp").read_text())
        shutil.rmtree(staging)
        tran = text.index("\n.tran") + 1
        text = text[:tran] + "".join(line + "\n" for line in setting.options) + text[tran:]
    else:
        text = loop_deck(f"{point.bench}.sp", header, netlist, setting.options)
    return folder, with_control(text, setting.control)


# runs

def run_ngspice(folder, text, reuse):
    """Run the deck in folder and return its CPU seconds, from the child's own resource usage."""
    record = folder / "cpu.txt"
    if reuse and record.is_file() and (folder / "run.sp").is_file():
        return read_cpu(record)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(settle.SPICEINIT, folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    record.write_text(f"cpu_s = {cpu:.2f}\nstatus = {process.returncode}\n")
    return read_cpu(record)


def read_cpu(record):
    values = dict(re.findall(r"^(\w+) = (\S+)$", record.read_text(), re.MULTILINE))
    if "cpu_s" not in values or values.get("status") != "0":
        raise MeasureError(f"{record}: ngspice did not finish")
    return float(values["cpu_s"])


def same_deck(folder, base_folder):
    """A run is compared only with a baseline of the same deck, its setting aside."""
    try:
        decks = [without_settings((path / "run.sp").read_text()) for path in (folder, base_folder)]
    except OSError:
        raise MeasureError(f"{folder}: no deck") from None
    if decks[0] != decks[1]:
        raise MeasureError(f"{folder}: deck differs from the baseline's beyond its setting")


def load_run(folder, setting):
    """Waveforms and bench settings of a finished run; a failed or garbled run raises MeasureError."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{folder}: no simulator log")
    text = log.read_text(errors="replace")
    if re.search(r"^(error|.*fatal)|timestep too small", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{folder}: ngspice failed, see run.log")
    # ngspice reads xtrtol only when the deck holds XSPICE devices, so its note proves the setting took
    for line in setting.control:
        match = re.match(r"set xtrtol=(\d+)", line)
        if match and f"Override trtol to {match.group(1)}" not in text:
            raise MeasureError(f"{folder}: ngspice did not take xtrtol")
    return loopmeas.read_table(folder / "loop.txt"), loopmeas.read_settings(log)


# comparison

@dataclass
class Difference:
    ivin_pct: float
    ivdd_pct: float
    vout_mean_mv: float
    vout_end_mv: float
    code_edges: int = 0


def supply(table, start, stop):
    time = table["time"]
    return (-loopmeas.mean_over(time, loopmeas.need(table, "i(vvin)"), start, stop),
            -loopmeas.mean_over(time, loopmeas.need(table, "i(vvdd)"), start, stop))


def compare(baseline, candidate, start, stop, edges=(), vdd=1.2):
    """Candidate minus baseline over the window [start, stop], and the clock edges at which CODE differs."""
    for table in (baseline, candidate):
        if table["time"][0] > start or table["time"][-1] < stop:
            raise MeasureError("record does not span the window")
    base_vin, base_vdd = supply(baseline, start, stop)
    new_vin, new_vdd = supply(candidate, start, stop)
    if base_vin <= 0 or base_vdd <= 0:
        raise MeasureError("baseline draws no supply current in the window")
    vout = [loopmeas.need(table, "vout") for table in (baseline, candidate)]
    means = [loopmeas.mean_over(table["time"], v, start, stop) for table, v in zip((baseline, candidate), vout)]
    ends = [loopmeas.sample(table["time"], v, stop) for table, v in zip((baseline, candidate), vout)]
    code_edges = 0
    if len(edges):
        edges = np.asarray(edges)
        code_edges = int(np.count_nonzero(loopmeas.codes_at(baseline, edges, vdd)
                                          != loopmeas.codes_at(candidate, edges, vdd)))
    return Difference(ivin_pct=100 * (new_vin - base_vin) / base_vin,
                      ivdd_pct=100 * (new_vdd - base_vdd) / base_vdd,
                      vout_mean_mv=1e3 * (means[1] - means[0]),
                      vout_end_mv=1e3 * (ends[1] - ends[0]),
                      code_edges=code_edges)


def worst(differences):
    """Largest magnitude of each figure over the runs, with its sign."""
    if not differences:
        raise MeasureError("no comparison to judge")
    picked = {}
    for field in fields(Difference):
        values = [getattr(difference, field.name) for difference in differences]
        picked[field.name] = max(values, key=abs)
    return Difference(**picked)


def within_limits(difference):
    return bool(abs(difference.ivin_pct) <= CURRENT_LIMIT_PCT and abs(difference.ivdd_pct) <= CURRENT_LIMIT_PCT
                and abs(difference.vout_mean_mv) <= VOUT_LIMIT_MV and abs(difference.vout_end_mv) <= VOUT_LIMIT_MV)


def window(point, baseline, candidate, settings):
    """Judged window and the clock edges to compare, from the baseline's clock."""
    vdd = loopmeas.setting(settings, "vdd")
    treset = loopmeas.setting(settings, "treset")
    end = min(baseline["time"][-1], candidate["time"][-1])
    edges = loopmeas.clock_edges(baseline, vdd)
    edges = edges[(edges > treset) & (edges < end - 1e-9)]
    if point.bench == "regulation":
        judged = loopmeas.judged_cycles(edges)
        return judged[0], judged[-1], edges, vdd
    if len(edges) < 2:
        raise MeasureError("no whole cycle after reset")
    return edges[0], edges[-1], edges, vdd


def bench_figures(point, table, settings):
    try:
        if point.bench == "startup":
            return loopmeas.startup(table, settings)
        if point.bench == "step":
            return loopmeas.step(table, settings)
    except MeasureError as error:
        return {"error": str(error)}
    return {}


# report

def format_figures(figures):
    return " ".join(f"{name}={value:.4g}" if isinstance(value, float) else f"{name}='{value}'"
                    for name, value in figures.items())


def span(folder):
    """Wall-clock start and end of a run, from its deck and its CPU record."""
    return (folder / "run.sp").stat().st_mtime, (folder / "cpu.txt").stat().st_mtime


def overlap(folder, base_folder):
    """Share of the run's wall time during which the baseline ran too."""
    try:
        (start, stop), (base_start, base_stop) = span(folder), span(base_folder)
    except OSError:
        return float("nan")
    shared = max(0.0, min(stop, base_stop) - max(start, base_start))
    return shared / (stop - start) if stop > start else float("nan")


INTRODUCTION = """\
Loop decks with sc_array from its merged extraction and the other blocks from their schematics,
ngspice 45 on one thread. The baseline is each deck as signoff writes it (header options seed=1
method=gear) with any solver setting of the bench taken out, and every setting runs the same deck
from the same start: the regulation bench from the code that the loop holds at the point, VOUT
{start} V, {record} us, the start-up and step decks at tt with their own early stop. Differences
are the setting's minus the baseline's: supply currents averaged over time (trapezoid), VOUT mean
and at the end of the window, and the clock edges at which CODE differs. The regulation window is
the 50 judged cycles, the start-up and step window every whole cycle after reset that both records
hold. CPU is the user and system time of the ngspice process, and overlap is the share of a run's
wall time during which its baseline ran too, because CPU speed here varies by up to 26% with the
load. A setting is kept with both currents within {current}% and VOUT within {vout} mV in every run."""


def report(points, cpu, out, command):
    text = INTRODUCTION.format(start=REGULATION_START, record=REGULATION_RECORD * 1e6,
                               current=CURRENT_LIMIT_PCT, vout=VOUT_LIMIT_MV)
    lines = [f"# Written by make sim-settings: {command}"] + [f"# {line}" for line in text.splitlines()] + [""]
    lines.append(f"{'run':<28} {'setting':<12} {'window_us':>9} {'ivin':>10} {'ivdd':>10} {'vout_mean':>10} "
                 f"{'vout_end':>10} {'code':>4} {'cpu_s':>7} {'speedup':>7} {'overlap':>7}  figures")
    judged = {setting.name: [] for setting in SETTINGS[1:]}
    totals = {(setting.name, bench): [0.0, 0.0] for setting in SETTINGS[1:] for bench in ("all", "regulation")}
    for point in points:
        base_folder = WORK / point.name / "baseline"
        base_cpu = cpu.get((point.name, "baseline"), float("nan"))
        try:
            baseline, settings = load_run(base_folder, SETTINGS[0])
            start, stop = window(point, baseline, baseline, settings)[:2]
            ivin, ivdd = supply(baseline, start, stop)
            vout = 1e3 * loopmeas.mean_over(baseline["time"], loopmeas.need(baseline, "vout"), start, stop)
        except MeasureError as error:
            lines.append(f"{point.name:<28} {'baseline':<12} FAILED: {error}")
            for setting in SETTINGS[1:]:
                judged[setting.name].append(None)
            continue
        lines.append(f"{point.name:<28} {'baseline':<12} {1e6 * (stop - start):>9.3f} {1e6 * ivin:>8.2f}uA "
                     f"{1e6 * ivdd:>8.2f}uA {vout:>8.3f}mV {'':>10} {'':>4} {base_cpu:>7.1f} {'':>7} {'':>7}  "
                     f"{format_figures(bench_figures(point, baseline, settings))}".rstrip())

        for setting in SETTINGS[1:]:
            folder = WORK / point.name / setting.name
            try:
                same_deck(folder, base_folder)
                candidate, _ = load_run(folder, setting)
                begin, end, edges, vdd = window(point, baseline, candidate, settings)
                difference = compare(baseline, candidate, begin, end, edges, vdd)
            except MeasureError as error:
                lines.append(f"{point.name:<28} {setting.name:<12} FAILED: {error}")
                judged[setting.name].append(None)
                continue
            judged[setting.name].append((point.name, difference))
            new_cpu = cpu.get((point.name, setting.name), float("nan"))
            for bench in ("all", point.bench):
                if (setting.name, bench) in totals and np.isfinite(base_cpu) and np.isfinite(new_cpu):
                    totals[(setting.name, bench)][0] += base_cpu
                    totals[(setting.name, bench)][1] += new_cpu
            lines.append(f"{point.name:<28} {setting.name:<12} {1e6 * (end - begin):>9.3f} "
                         f"{difference.ivin_pct:>+9.3f}% {difference.ivdd_pct:>+9.3f}% "
                         f"{difference.vout_mean_mv:>+8.4f}mV {difference.vout_end_mv:>+8.4f}mV "
                         f"{difference.code_edges:>4d} {new_cpu:>7.1f} {base_cpu / new_cpu:>7.3f} "
                         f"{overlap(folder, base_folder):>7.2f}  "
                         f"{format_figures(bench_figures(point, candidate, settings))}".rstrip())

    lines.append("")
    for (name, bench), (base_total, new_total) in totals.items():
        if new_total:
            runs = "every run" if bench == "all" else "the regulation runs"
            lines.append(f"speedup {name} {base_total / new_total:.3f} over {runs}: {new_total:.0f} s of CPU "
                         f"against {base_total:.0f} s")
    lines.append("")
    for name, results in judged.items():
        lines.append(verdict(name, results))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


def verdict(name, results):
    if not results or any(result is None for result in results):
        return f"verdict {name} rejected: a run failed or could not be compared"
    differences = [difference for _, difference in results]
    picked = worst(differences)
    where = {}
    for field in fields(Difference):
        value = getattr(picked, field.name)
        where[field.name] = next(point for point, difference in results if getattr(difference, field.name) == value)
    status = "kept" if within_limits(picked) else "rejected"
    return (f"verdict {name} {status}: worst IVIN {picked.ivin_pct:+.3f}% ({where['ivin_pct']}), "
            f"IVDD {picked.ivdd_pct:+.3f}% ({where['ivdd_pct']}), "
            f"VOUT mean {picked.vout_mean_mv:+.4f} mV ({where['vout_mean_mv']}), "
            f"VOUT end {picked.vout_end_mv:+.4f} mV ({where['vout_end_mv']}), "
            f"{picked.code_edges} clock edges with another code at worst")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "results" / "sim_settings.txt")
    parser.add_argument("--only", nargs="*", help="names of the points to run, all by default")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--reuse", action="store_true",
                        help="keep finished runs, each compared only with a baseline of the same deck")
    arguments = parser.parse_args(argv)
    points = [point for point in POINTS if not arguments.only or point.name in arguments.only]
    if arguments.only and len(points) != len(arguments.only):
        print(f"sim_settings: unknown point among {arguments.only}", file=sys.stderr)
        return 2
    jobs = min(arguments.jobs, MAX_JOBS)
    if jobs < len(SETTINGS):
        print(f"sim_settings: the {len(SETTINGS)} settings of a point need as many jobs", file=sys.stderr)
        return 2

    try:
        decks = [(point, setting, *prepare(point, setting)) for point in points for setting in SETTINGS]
    except MeasureError as error:
        print(f"sim_settings: {error}", file=sys.stderr)
        return 1

    cpu = {}
    lock = threading.Lock()

    def run(job):
        point, setting, folder, text = job
        try:
            seconds = run_ngspice(folder, text, arguments.reuse)
        except MeasureError as error:
            print(f"sim_settings: {error}", file=sys.stderr)
            return
        with lock:
            cpu[(point.name, setting.name)] = seconds
        print(f"sim_settings: {point.name} {setting.name} {seconds:.1f} s of CPU", file=sys.stderr)

    # A point starts only when all of its settings can start at once, so that
    # their CPU times are taken under the same load. The longest benches go first.
    first = {"startup": 0, "step": 1, "regulation": 2}
    groups = sorted(({point.name: [job for job in decks if job[0] is point] for point in points}).values(),
                    key=lambda group: first[group[0][0].bench])
    free = [jobs]
    slots = threading.Condition()

    def run_and_release(job):
        try:
            run(job)
        finally:
            with slots:
                free[0] += 1
                slots.notify_all()

    threads = []
    for group in groups:
        with slots:
            slots.wait_for(lambda: free[0] >= len(group))
            free[0] -= len(group)
        for job in group:
            thread = threading.Thread(target=run_and_release, args=(job,))
            thread.start()
            threads.append(thread)
    for thread in threads:
        thread.join()

    command = "python3 scripts/sim_settings.py" + (" --reuse" if arguments.reuse else "") \
        + (f" --only {' '.join(arguments.only)}" if arguments.only else "")
    report(points, cpu, arguments.out, command)
    print(arguments.out.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
