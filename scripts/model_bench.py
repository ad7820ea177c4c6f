#!/usr/bin/env python3
"""Block figures at the corner, then the regulator model against the transistor step (model) or over the load range (range)."""

import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import counter_power  # noqa: E402
import decks  # noqa: E402
import loopmeas  # noqa: E402
from decks import ARRAY_LEVELS, SEGMENTS, read_windows, segment_lines, spice_number, write_deck  # noqa: E402
from loopmeas import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
HARNESS = ROOT / "benches" / "loop_harness.spice"
COUNTER_CELLS = ROOT / "results" / "counter_cells.txt"
MODEL_SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "gaubrel_model.sv",
                 ROOT / "rtl" / "gaubrel_counter.sv"]

VREF = 0.5
WINDOW_HALF = 0.020
PERIOD = 20e-9
CLOAD = 5e-9
UNITS = 2 ** SEGMENTS - 1

# comparator ramps, relative to each reference source
# The coarse ramp spans 200 mV either side, because an unbalanced input pair
# (a finger width typed for the total width) moves the trip point by 140 mV.
QUIET_END = 244e-9
QUIET_FROM, QUIET_TO = 70.1e-9, 230.1e-9
COARSE_SPAN = 0.200
COARSE_STEP = 8e-3
FINE_LEAD = 84e-9
FINE_SPAN = 12e-3
FINE_STEP = 0.25e-3
DELAY_OVERDRIVE = 2e-3
DELAY_CYCLES = 12

# model runs
# A settling run ends once the code has held for 3000 cycles, 60 us or seven
# output time constants at 0.2 mA, so VOUT is then within 0.1% of the
# distance to its equilibrium. A run that reaches 20000 cycles has not settled.
SETTLE_LIMIT = 20000
SETTLE_HOLD = 3000
JUDGED = loopmeas.HOLD_CYCLES
LOADS = [round(0.1e-3 * n, 6) for n in range(2, 11)]
RAILS = (0.7, 0.8)
# each load point starts from its own code with VOUT this far above or below VREF
APPROACH = 2 * WINDOW_HALF
VREF_HIGH = 0.55
VREF_LOADS = (0.2e-3, 0.4e-3, 0.6e-3)
VREF_EDGE = 100e-9
VREF_UP_AT = 60e-6
VREF_DOWN_AT = 140e-6
VREF_HELD = 1000


@dataclass
class Figures:
    g_unit: float
    i_offset: float
    delay_high: float
    delay_low: float
    offset_high: float
    offset_low: float
    i_control: float
    i_segment: list
    e_counter_idle: float
    e_counter_active: float
    vdd: float


# decks and simulators

def simulate(folder):
    """ngspice on folder/run.sp; the log text and the CPU seconds it took."""
    return decks.run_ngspice(folder)


def harness_esr(text):
    match = re.search(r"^RESR\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise MeasureError("the loop harness has no RESR line")
    return spice_number(match.group(1))


# array

def array_figures(windows):
    """Unit conductance, offset current, per-segment loss and the array's rest current.

    The figures per unit are those of every unit enabled, the sums over the
    segments over 127.
    """
    segments, _ = segment_lines(windows)
    losses = []
    for k in range(SEGMENTS):
        loss = []
        for base, _ in ARRAY_LEVELS:
            rest, on = windows[base], windows[base + k + 1]
            loss.append((on[0] + on[1] - on[2]) - (rest[0] + rest[1] - rest[2]))
        losses.append(0.5 * sum(loss))
    conductance = sum(g_k for g_k, _ in segments)
    offset = sum(i_k for _, i_k in segments)
    rest = 0.5 * sum(windows[base][0] + windows[base][1] for base, _ in ARRAY_LEVELS)
    return conductance / UNITS, offset / UNITS, losses, rest


# comparators

def rising(time, signal, threshold):
    return loopmeas.rising_edges(time, signal, threshold)


def trip_offset(table, sig, flag, reference, vdd, start, stop):
    """Trip point less its reference: halfway between the last edge that left flag clear and the first that set it.

    A decision counts when the counter sees it, so the flag is read 0.5 ns
    before the falling edge after each rising edge of the comparators' clock.
    """
    time = table["time"]
    edges = rising(time, loopmeas.need(table, "clk"), vdd / 2)
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 3:
        raise MeasureError(f"{flag}: too few clock edges on the ramp")
    level = loopmeas.sample(time, loopmeas.need(table, flag), edges + PERIOD / 2 - 0.5e-9) > vdd / 2
    first = np.nonzero(level)[0]
    if len(first) == 0:
        raise MeasureError(f"{flag} never set on its ramp, the trip point lies beyond it")
    if first[0] < 2:
        raise MeasureError(f"{flag} set from the start of its ramp, the trip point lies before it")
    values = loopmeas.sample(time, loopmeas.need(table, sig), edges[first[0] - 1:first[0] + 1])
    return 0.5 * (values[0] + values[1]) - reference


def flag_delay(table, flag, vdd, start, stop):
    """Mean time from the clock pin's rising edge to each rise of flag within that cycle."""
    time = table["time"]
    edges = rising(time, loopmeas.need(table, "clk_pin"), vdd / 2)
    edges = edges[(edges > start) & (edges < stop)]
    rises = rising(time, loopmeas.need(table, flag), vdd / 2)
    delays = []
    for edge in edges:
        after = rises[(rises > edge) & (rises < edge + PERIOD)]
        if len(after):
            delays.append(after[0] - edge)
    if len(delays) < 2:
        raise MeasureError(f"{flag} rose {len(delays)} times in the delay cycles, the overdrive did not decide it")
    return float(np.mean(delays[-4:]))


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def coarse_sources():
    """Quiet at VREF, then each comparator's ramp across its reference, the high one upwards."""
    cycles = round(2 * COARSE_SPAN / COARSE_STEP)
    begin = QUIET_END + 1e-9
    end = begin + cycles * PERIOD
    high, low = VREF + WINDOW_HALF, VREF - WINDOW_HALF
    sources = [f"VSIGH sigh_source 0 {pwl([(0, VREF), (QUIET_END, VREF), (begin, high - COARSE_SPAN), (end, high + COARSE_SPAN)])}",
               f"VSIGL sigl_source 0 {pwl([(0, VREF), (QUIET_END, VREF), (begin, low + COARSE_SPAN), (end, low - COARSE_SPAN)])}"]
    return sources, begin, end


def fine_sources(trip_high, trip_low):
    """Slow ramps across each coarse trip point."""
    cycles = round(2 * FINE_SPAN / FINE_STEP)
    begin = FINE_LEAD + 1e-9
    end = begin + cycles * PERIOD
    high, low = VREF + WINDOW_HALF + trip_high, VREF - WINDOW_HALF + trip_low
    sources = [f"VSIGH sigh_source 0 {pwl([(0, high - FINE_SPAN), (begin, high - FINE_SPAN), (end, high + FINE_SPAN)])}",
               f"VSIGL sigl_source 0 {pwl([(0, low + FINE_SPAN), (begin, low + FINE_SPAN), (end, low - FINE_SPAN)])}"]
    return sources, begin, end


def delay_sources(trip_high, trip_low):
    """Decisions alternating 2 mV either side of each trip point, the level changing 4 ns after each falling edge."""
    def source(name, node, centre, sign):
        points = [(0, centre - sign * DELAY_OVERDRIVE)]
        for cycle in range(DELAY_CYCLES):
            level = centre + sign * DELAY_OVERDRIVE * (1 if cycle % 2 == 0 else -1)
            at = FINE_LEAD + cycle * PERIOD
            points += [(at, points[-1][1]), (at + 0.1e-9, level)]
        return f"{name} {node} 0 {pwl(points)}"

    sources = [source("VSIGH", "sigh_source", VREF + WINDOW_HALF + trip_high, 1),
               source("VSIGL", "sigl_source", VREF - WINDOW_HALF + trip_low, -1)]
    return sources, FINE_LEAD, FINE_LEAD + DELAY_CYCLES * PERIOD


def comparator_figures(work, header, netlist, vdd):
    """Trip offsets, flag delays and the quiet supply of both comparators."""
    template = DECKS / "comparator.sp"
    cpu = 0.0

    coarse, begin, end = coarse_sources()
    folder = work / "comparator_coarse"
    write_deck(folder, template, header, netlist, {"tstop": end + 10e-9}, coarse)
    _, seconds = simulate(folder)
    cpu += seconds
    table = loopmeas.read_table(folder / "comparators.txt")
    coarse_high = trip_offset(table, "sigh", "above_cnt", VREF + WINDOW_HALF, vdd, begin, end)
    coarse_low = trip_offset(table, "sigl", "below_cnt", VREF - WINDOW_HALF, vdd, begin, end)
    quiet = -loopmeas.mean_over(table["time"], loopmeas.need(table, "i(vvdd)"), QUIET_FROM, QUIET_TO)

    fine, begin, end = fine_sources(coarse_high, coarse_low)
    folder = work / "comparator_fine"
    write_deck(folder, template, header, netlist, {"tstop": end + 10e-9}, fine)
    _, seconds = simulate(folder)
    cpu += seconds
    table = loopmeas.read_table(folder / "comparators.txt")
    offset_high = trip_offset(table, "sigh", "above_cnt", VREF + WINDOW_HALF, vdd, begin, end)
    offset_low = trip_offset(table, "sigl", "below_cnt", VREF - WINDOW_HALF, vdd, begin, end)

    alternating, begin, end = delay_sources(offset_high, offset_low)
    folder = work / "comparator_delay"
    write_deck(folder, template, header, netlist, {"tstop": end + 10e-9}, alternating)
    _, seconds = simulate(folder)
    cpu += seconds
    table = loopmeas.read_table(folder / "comparators.txt")
    delay_high = flag_delay(table, "above_cnt", vdd, begin, end)
    delay_low = flag_delay(table, "below_cnt", vdd, begin, end)
    return {"offset_high": offset_high, "offset_low": offset_low, "delay_high": delay_high,
            "delay_low": delay_low, "quiet": quiet, "coarse_high": coarse_high, "coarse_low": coarse_low}, cpu


# counter

def counter_energies(vdd, cells=COUNTER_CELLS, liberty=counter_power.DEFAULT_LIBERTY):
    """Energy of a cycle without and with the code register clocked, at vdd, leakage included."""
    try:
        counts = counter_power.read_counts(str(cells))
        counter_power.check_counts(counts)
        names = sorted({name for group in counts.values() for name in group})
        library = counter_power.read_liberty(liberty, names)
        parts = counter_power.energies(counts, library)
    except (ValueError, counter_power.LibertyError) as error:
        raise MeasureError(f"counter energy: {error}") from None
    scale = (vdd / library.voltage) ** 2
    idle = parts.every_cycle_j * scale + parts.leakage_a * vdd * PERIOD
    return idle, idle + parts.enabled_cycle_j * scale


# block benches together

def block_figures(work, header, netlist, vdd):
    folder = work / "array"
    write_deck(folder, DECKS / "array.sp", header, netlist)
    text, array_cpu = simulate(folder)
    g_unit, i_offset, losses, rest = array_figures(read_windows(text))
    comparators, comparator_cpu = comparator_figures(work, header, netlist, vdd)
    idle, active = counter_energies(vdd)
    figures = Figures(g_unit=g_unit, i_offset=i_offset,
                      delay_high=comparators["delay_high"], delay_low=comparators["delay_low"],
                      offset_high=comparators["offset_high"], offset_low=comparators["offset_low"],
                      i_control=rest + comparators["quiet"], i_segment=losses,
                      e_counter_idle=idle, e_counter_active=active, vdd=vdd)
    print(f"model_bench: array deck {array_cpu:.1f} s, comparator decks {comparator_cpu:.1f} s of CPU",
          file=sys.stderr)
    return figures, {"array": array_cpu, "comparator": comparator_cpu}


def parameter_lines(figures):
    lines = {
        "g_unit_us": 1e6 * figures.g_unit,
        "i_offset_ua": 1e6 * figures.i_offset,
        "delay_high_ns": 1e9 * figures.delay_high,
        "delay_low_ns": 1e9 * figures.delay_low,
        "offset_high_mv": 1e3 * figures.offset_high,
        "offset_low_mv": 1e3 * figures.offset_low,
        "i_control_ua": 1e6 * figures.i_control,
    }
    for k, loss in enumerate(figures.i_segment):
        lines[f"i_segment{k}_ua"] = 1e6 * loss
    lines["e_counter_idle_fj"] = 1e15 * figures.e_counter_idle
    lines["e_counter_active_fj"] = 1e15 * figures.e_counter_active
    return lines


# the model

def model_plusargs(figures, c_out, esr, vout_start):
    values = {"g_unit": figures.g_unit, "i_offset": figures.i_offset, "c_out": c_out, "esr": esr,
              "vout_start": vout_start, "delay_high": figures.delay_high, "delay_low": figures.delay_low,
              "offset_high": figures.offset_high, "offset_low": figures.offset_low,
              "i_control": figures.i_control}
    for k, loss in enumerate(figures.i_segment):
        values[f"i_segment{k}"] = loss
    values.update({"e_counter_idle": figures.e_counter_idle, "e_counter_active": figures.e_counter_active,
                   "vdd": figures.vdd})
    return [f"+{name}={value:.9g}" for name, value in values.items()]


def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp")] + [str(p) for p in MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()[:200]}")
    return folder / "model.vvp"


@dataclass
class Schedule:
    vin: float
    preset: int
    load: float
    load_to: float = None
    load_at: float = 1.0
    load_edge: float = 100e-9
    vref: float = VREF
    vref_to: float = None
    vref_up_at: float = 0.0
    vref_down_at: float = 0.0
    reset_at: float = 100e-9
    cycles: int = SETTLE_LIMIT
    hold: int = SETTLE_HOLD
    window: float = WINDOW_HALF

    def plusargs(self, record):
        values = {"vin": self.vin, "vref": self.vref,
                  "vref_to": self.vref if self.vref_to is None else self.vref_to,
                  "vref_up_at": self.vref_up_at, "vref_down_at": self.vref_down_at, "vref_edge": VREF_EDGE,
                  "window": self.window, "load": self.load,
                  "load_to": self.load if self.load_to is None else self.load_to,
                  "load_at": self.load_at, "load_edge": self.load_edge, "reset_at": self.reset_at,
                  "preset": self.preset, "cycles": self.cycles, "hold": self.hold}
        return [f"+{name}={value:.9g}" for name, value in values.items()] + [f"+record={record}"]


ROW_FIELDS = ("time_ns", "vout", "vout_min", "vout_max", "code", "above", "below", "isupply", "iload", "vref",
              "clocked")


def read_rows(path):
    """The model testbench's rows, one a cycle, as arrays by column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no model record")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split(",")) != ROW_FIELDS:
        raise MeasureError(f"{path}: header is not {','.join(ROW_FIELDS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(ROW_FIELDS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(ROW_FIELDS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(ROW_FIELDS)}


def run_model(vvp, folder, name, plusargs, schedule):
    record = folder / f"{name}.csv"
    command = ["vvp", "-n", str(vvp)] + plusargs + schedule.plusargs(record)
    (folder / f"{name}.cmd").write_text(" ".join(command) + "\n")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or "model_tb: rows" not in result.stdout:
        raise MeasureError(f"the model failed in {name}, see {folder / (name + '.log')}")
    return read_rows(record)


def own_code(figures, load, vin, vref=VREF):
    """The code whose delivered current at VREF is nearest the load."""
    unit = figures.g_unit * (vin - vref) + figures.i_offset
    if unit <= 0:
        raise MeasureError("a unit delivers no current at VREF")
    return min(UNITS, max(0, round(load / unit)))


# measurements

def undershoot(time, lowest, vref, tstep):
    after = time >= tstep
    if np.count_nonzero(after) < 2:
        raise MeasureError("record ends before the step")
    return vref - float(np.min(lowest[after]))


def past_undershoot(time, vout, tstep, tlast, hold):
    """A record cut short must end at least hold after VOUT's lowest point since the step."""
    if time[-1] >= tlast - 1e-9:
        return
    after = np.nonzero(time >= tstep)[0]
    if len(after) < 2:
        raise MeasureError("record ends before the step")
    lowest = time[after[int(np.argmin(vout[after]))]]
    if time[-1] - lowest < hold:
        raise MeasureError(f"record stops {1e9 * (time[-1] - lowest):.0f} ns after VOUT's lowest point, "
                           f"before the undershoot is past")


def recovery(time, vout, vref, tstep, dip):
    """From the step until VOUT is back at the window's lower edge after its lowest point."""
    if dip <= WINDOW_HALF:
        return 0.0
    after = np.nonzero(time >= tstep)[0]
    lowest = after[int(np.argmin(vout[after]))]
    edge = vref - WINDOW_HALF
    back = np.nonzero((np.arange(len(time)) > lowest) & (vout >= edge))[0]
    if len(back) == 0:
        raise MeasureError("VOUT never returns to the window after the step")
    index = back[0]
    crossing = time[index - 1] + (edge - vout[index - 1]) / (vout[index] - vout[index - 1]) * (time[index] - time[index - 1])
    return crossing - tstep


def held(rows, hold=SETTLE_HOLD):
    """Whether the run ended with the code held for hold cycles."""
    codes = rows["code"]
    if len(codes) < max(hold, JUDGED + 1):
        raise MeasureError(f"a record of {len(codes)} cycles is shorter than the {hold} held ones it needs")
    return bool(np.all(codes[-hold:] == codes[-1]))


def settled(rows, vref, cload, hold=SETTLE_HOLD):
    """Figures of a run that ended with the code held, over its last judged cycles."""
    if not held(rows, hold):
        raise MeasureError(f"not settled: the code did not hold for {hold} cycles within the record")
    return last_cycles(rows, vref, cload)


def last_cycles(rows, vref, cload):
    """Error, output, code, efficiency and quiescent current over the last judged cycles."""
    codes = rows["code"]
    if len(codes) < JUDGED + 1:
        raise MeasureError(f"a record of {len(codes)} cycles is shorter than the {JUDGED} judged ones")
    tail = slice(-JUDGED - 1, None)
    time = rows["time_ns"][tail] * 1e-9
    vout = rows["vout"][tail]
    error = max(np.max(np.abs(rows["vout_min"][tail][1:] - vref)), np.max(np.abs(rows["vout_max"][tail][1:] - vref)))
    supply = float(np.mean(rows["isupply"][tail][1:]))
    load = float(np.mean(rows["iload"][tail][1:]))
    delivered = load + cload * (vout[-1] - vout[0]) / (time[-1] - time[0])
    return {"error_mv": 1e3 * float(error), "vout_mv": 1e3 * float(vout[-1]), "code": int(codes[-1]),
            "eff_pct": 100.0 * load / supply, "iq_ua": 1e6 * (supply - delivered)}


def vref_edge(rows, start, stop, vref_new, upwards, trips=(0.0, 0.0)):
    """Time back in the new window, the overshoot beyond the new VREF and the code held at the end.

    The window is the comparators' own, VREF +/- 20 mV moved by their trip
    offsets (low, high), so a loop that holds VOUT away from VREF still gives
    its time, and its settled error shows the distance.
    """
    time = rows["time_ns"] * 1e-9
    inside = (time > start) & (time <= stop)
    index = np.nonzero(inside)[0]
    if len(index) < VREF_HELD:
        raise MeasureError("too few cycles after the VREF edge")
    vout = rows["vout"]
    edge = vref_new - WINDOW_HALF + trips[0] if upwards else vref_new + WINDOW_HALF + trips[1]
    reached = index[(vout[index] >= edge) if upwards else (vout[index] <= edge)]
    if len(reached) == 0:
        raise MeasureError("VOUT never reaches the window after the VREF edge")
    first = reached[0]
    crossing = time[first - 1] + (edge - vout[first - 1]) / (vout[first] - vout[first - 1]) * (time[first] - time[first - 1])
    beyond = (np.max(rows["vout_max"][index]) - vref_new) if upwards else (vref_new - np.min(rows["vout_min"][index]))
    codes = rows["code"][index]
    if np.any(codes[-VREF_HELD:] != codes[-1]):
        raise MeasureError(f"the code did not hold for {VREF_HELD} cycles before the next VREF edge")
    return {"back_us": 1e6 * (crossing - start), "overshoot_mv": 1e3 * max(0.0, float(beyond)), "code": int(codes[-1])}


def load_summary(points):
    """Worst settled error, least efficiency at 1 mA and the quiescent current at 0.2 mA and VIN 0.8 V."""
    def at(load, vin=None):
        chosen = [p for p in points if abs(p["load"] - load) < 1e-9 and (vin is None or abs(p["vin"] - vin) < 1e-9)]
        if not chosen:
            raise MeasureError(f"no settled point at {1e3 * load:g} mA" + ("" if vin is None else f", VIN {vin:g} V"))
        return chosen

    if not points:
        raise MeasureError("no settled points")
    return {"error_mv": max(p["error_mv"] for p in points),
            "eff_min_pct": min(p["eff_pct"] for p in at(1e-3)),
            "iq_ua": max(p["iq_ua"] for p in at(0.2e-3, 0.8))}


def edge_summary(edges):
    """Longest time back in the window and largest overshoot of the up and the down edges."""
    out = {}
    for side in ("up", "down"):
        if not edges.get(side):
            raise MeasureError(f"no VREF {side} edge")
        out[f"vref_{side}_back_us"] = max(edge["back_us"] for edge in edges[side])
        out[f"vref_{side}_overshoot_mv"] = max(edge["overshoot_mv"] for edge in edges[side])
    return out


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


# transistor step

def transistor_step(work, header, netlist):
    folder = work / "step"
    write_deck(folder, DECKS / "step.sp", header, netlist)
    _, cpu = simulate(folder)
    table = loopmeas.read_table(folder / "loop.txt")
    settings = loopmeas.read_settings(folder / "run.log")
    return table, settings, cpu


# modes

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def mode_model(work, header, netlist, figures):
    table, settings, step_cpu = transistor_step(work, header, netlist)
    print(f"model_bench: transistor step {step_cpu:.1f} s of CPU", file=sys.stderr)
    vref = loopmeas.setting(settings, "vref")
    tstep = loopmeas.setting(settings, "tstep")
    time, vout = table["time"], loopmeas.need(table, "vout")
    past_undershoot(time, vout, tstep, loopmeas.setting(settings, "tlast"), loopmeas.setting(settings, "rise_hold"))
    transistor = undershoot(time, vout, vref, tstep)
    vdd = loopmeas.setting(settings, "vdd")

    schedule = Schedule(vin=loopmeas.setting(settings, "vin"), preset=int(round(loopmeas.setting(settings, "preset"))),
                        load=loopmeas.setting(settings, "ilight"), load_to=loopmeas.setting(settings, "iheavy"),
                        load_at=tstep, load_edge=loopmeas.setting(settings, "tedge"), vref=vref,
                        reset_at=loopmeas.setting(settings, "treset"),
                        cycles=int(round(loopmeas.setting(settings, "tlast") / PERIOD)), hold=0)
    vvp = compile_model(work / "model")
    plusargs = model_plusargs(figures, loopmeas.setting(settings, "cload"), harness_esr(HARNESS.read_text()), vref)
    rows = run_model(vvp, work / "model", "step", plusargs, schedule)
    model_time = rows["time_ns"] * 1e-9
    model = undershoot(model_time, rows["vout_min"], vref, tstep)
    model_recovery = recovery(model_time, rows["vout"], vref, tstep, model)

    # waveforms for the datasheet, the transistors' at every nanosecond
    grid = np.arange(0.0, time[-1], 1e-9)
    codes = loopmeas.codes_at(table, grid, vdd)
    write_csv(work / "model_step_transistor.csv", ("time_us", "vout_v", "code"),
              [(f"{1e6 * t:.4f}", f"{v:.6f}", c) for t, v, c in zip(grid, np.interp(grid, time, vout), codes)])
    write_csv(work / "model_step_model.csv", ("time_us", "vout_v", "code"),
              [(f"{1e6 * t:.4f}", f"{v:.6f}", int(c)) for t, v, c in zip(model_time, rows["vout"], rows["code"])])

    out = {"undershoot_transistor_mv": 1e3 * transistor, "undershoot_model_mv": 1e3 * model,
           "undershoot_delta_mv": 1e3 * abs(model - transistor), "recovery_us": 1e6 * model_recovery,
           "preset": schedule.preset, "step_cpu_s": step_cpu, "step_end_us": 1e6 * float(time[-1])}
    return out


def mode_range(work, figures, vin_corner):
    vvp = compile_model(work / "model")
    esr = harness_esr(HARNESS.read_text())
    table, points, unsettled = [], [], 0
    for vin in RAILS:
        for load in LOADS:
            for approach, sign in (("above", 1), ("below", -1)):
                vout_start = VREF + sign * APPROACH
                schedule = Schedule(vin=vin, preset=own_code(figures, load, vin), load=load)
                name = f"load_{vin:.2f}v_{1e3 * load:.1f}ma_{approach}"
                rows = run_model(vvp, work / "model", name, model_plusargs(figures, CLOAD, esr, vout_start), schedule)
                # A loop that never holds its code (a faulty comparator, say) still
                # gives its error over the last cycles, and counts as unsettled.
                point = last_cycles(rows, VREF, CLOAD)
                point["held"] = held(rows)
                unsettled += not point["held"]
                table.append((vin, 1e3 * load, approach, point["code"], f"{point['error_mv']:.3f}",
                              f"{point['vout_mv']:.3f}", f"{point['eff_pct']:.3f}", f"{point['iq_ua']:.3f}",
                              len(rows["time_ns"]), int(point["held"])))
                points.append({**point, "vin": vin, "load": load})
    write_csv(work / "model_range_loads.csv",
              ("vin_v", "iload_ma", "approach", "code", "error_mv", "vout_mv", "eff_pct", "iq_ua", "cycles", "held"),
              table)

    out = load_summary(points)
    edges = {"up": [], "down": []}
    steps = []
    for load in VREF_LOADS:
        schedule = Schedule(vin=vin_corner, preset=own_code(figures, load, vin_corner), load=load,
                            vref_to=VREF_HIGH, vref_up_at=VREF_UP_AT, vref_down_at=VREF_DOWN_AT,
                            cycles=round((VREF_DOWN_AT + VREF_EDGE) / PERIOD) + SETTLE_LIMIT)
        name = f"vref_{1e3 * load:.1f}ma"
        rows = run_model(vvp, work / "model", name, model_plusargs(figures, CLOAD, esr, VREF), schedule)
        # the run must end with the code held after the down edge
        if not held(rows):
            unsettled += 1
            continue
        trips = (figures.offset_low, figures.offset_high)
        try:
            up = vref_edge(rows, VREF_UP_AT, VREF_DOWN_AT, VREF_HIGH, True, trips)
            down = vref_edge(rows, VREF_DOWN_AT, math.inf, VREF, False, trips)
        except MeasureError as error:
            print(f"model_bench: VREF step at {1e3 * load:.1f} mA counted as unsettled: {error}", file=sys.stderr)
            unsettled += 1
            continue
        edges["up"].append(up)
        edges["down"].append(down)
        label = f"{round(1e4 * load):02d}ma"
        out[f"vref_up_code_{label}"] = up["code"]
        out[f"vref_down_code_{label}"] = down["code"]
        steps.append((1e3 * load, f"{up['back_us']:.4f}", f"{up['overshoot_mv']:.3f}", up["code"],
                      f"{down['back_us']:.4f}", f"{down['overshoot_mv']:.3f}", down["code"]))
        keep = rows["time_ns"] <= 1e9 * (VREF_DOWN_AT + 30e-6)
        write_csv(work / f"model_range_vref_{label}.csv", ("time_us", "vref_v", "vout_v", "code"),
                  [(f"{1e-3 * t:.4f}", f"{r:.4f}", f"{v:.6f}", int(c)) for t, r, v, c in
                   zip(rows["time_ns"][keep], rows["vref"][keep], rows["vout"][keep], rows["code"][keep])])
    write_csv(work / "model_range_vref.csv",
              ("iload_ma", "up_back_us", "up_overshoot_mv", "up_code", "down_back_us", "down_overshoot_mv",
               "down_code"), steps)
    if edges["up"]:
        out.update(edge_summary(edges))
    out["unsettled_runs"] = unsettled
    return out


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "range"):
        print("usage: model_bench.py model|range", file=sys.stderr)
        return 2
    try:
        header, netlist, work = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        vin = float(os.environ["SIGNOFF_VIN"])
    except KeyError as missing:
        print(f"model_bench: {missing} is not set", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 2
    work = Path(work)
    try:
        figures, cpu = block_figures(work, header, netlist, vdd)
        if argv[1] == "model":
            out = mode_model(work, header, netlist, figures)
        else:
            out = mode_range(work, figures, vin)
    except MeasureError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print_figures(out)
    print_figures(parameter_lines(figures))
    print_figures({"block_cpu_s": cpu["array"] + cpu["comparator"]})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
