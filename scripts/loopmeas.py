#!/usr/bin/env python3
"""Whole-loop bench figures."""

import os
import re
import sys
from pathlib import Path

import numpy as np

HOLD_CYCLES = 50
WINDOW_HALF_V = 0.020
CODE_BITS = 7


class MeasureError(Exception):
    pass


# input files

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: first column must be time, got {names[:1]}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # ngspice repeats a time point at some breakpoints; the later row stands
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    return {name: data[:, index] for index, name in enumerate(names)}


def read_settings(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no simulator log")
    settings = {}
    pattern = re.compile(r"^\s*bench_([a-z0-9_]+)\s*=\s*(\S+)\s*$")
    for line in path.read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            try:
                settings[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: bench_{match.group(1)} is not a number") from None
    return settings


def need(table, name):
    for key in (name, f"v({name})", f"v(xdut.{name})"):
        if key in table:
            return table[key]
    raise MeasureError(f"waveform file has no column {name}")


def setting(settings, name):
    if name not in settings:
        raise MeasureError(f"run.log has no bench_{name} line")
    return settings[name]


# signal helpers

def rising_edges(time, signal, threshold):
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def sample(time, signal, at):
    return np.interp(at, time, signal)


def codes_at(table, at, vdd):
    code = np.zeros(len(at), dtype=int)
    for bit in range(CODE_BITS):
        level = sample(table["time"], need(table, f"code{bit}"), at)
        code += (level > vdd / 2).astype(int) << bit
    return code


def mean_over(time, signal, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("too few points to average")
    return np.trapezoid(signal[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def clock_edges(table, vdd):
    edges = rising_edges(table["time"], need(table, "clk"), vdd / 2)
    if len(edges) < 2:
        raise MeasureError("no clock in the record")
    return edges


def judged_cycles(edges):
    if len(edges) < HOLD_CYCLES + 1:
        raise MeasureError(f"record holds {len(edges) - 1} cycles, {HOLD_CYCLES} are judged")
    return edges[-HOLD_CYCLES - 1:]


def settle_time(table, settings, start):
    """First time after which VOUT stays in the window and the code holds to the end."""
    vdd = setting(settings, "vdd")
    vref = setting(settings, "vref")
    time = table["time"]
    vout = need(table, "vout")
    edges = clock_edges(table, vdd)
    period = float(np.median(np.diff(edges)))

    outside = np.nonzero((time >= start) & (np.abs(vout - vref) > WINDOW_HALF_V))[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise MeasureError("VOUT is outside the window at the end of the record")
    last_out = time[outside[-1] + 1] if len(outside) else start

    late = edges[edges >= start]
    if len(late) == 0:
        raise MeasureError("no clock edge after the start")
    codes = codes_at(table, late, vdd)
    changed = np.nonzero(codes != codes[-1])[0]
    last_change = late[changed[-1] + 1] if len(changed) else start

    settled = max(last_out, last_change, start)
    held = (time[-1] - settled) / period
    if held < HOLD_CYCLES:
        raise MeasureError(f"not settled: VOUT in the window with the code held for {held:.1f} cycles only")
    return settled - start


def project(time, vout, start, stop, vin, iload, cload):
    """Equilibrium of the held code and the output time constant, from the record itself.

    The array delivers G (VIN - VOUT), and over whole cycles it carried the load
    plus C dVOUT/dt, which gives G at the mean VOUT. VOUT then settles where
    G (VIN - VOUT) equals the load, which is the mean plus the drift over C/G.
    An offset current (gate charge) makes this G a little high, so the
    projection falls short of the final value and the next restart closes in.
    """
    slope = (sample(time, vout, stop) - sample(time, vout, start)) / (stop - start)
    mean = mean_over(time, vout, start, stop)
    delivered = iload + cload * slope
    if delivered <= 0 or mean >= vin:
        raise MeasureError("the array delivers no current, so the held code has no equilibrium")
    conductance = delivered / (vin - mean)
    return vin - iload / conductance, cload / conductance


# figures

def regulation(table, settings, counter_ua, conductance=None):
    vdd = setting(settings, "vdd")
    vref = setting(settings, "vref")
    iload = setting(settings, "iload")
    cload = setting(settings, "cload")
    time = table["time"]
    vout = need(table, "vout")

    edges = judged_cycles(clock_edges(table, vdd))
    start, stop = edges[0], edges[-1]
    keep = (time >= start) & (time <= stop)
    codes = codes_at(table, edges, vdd)

    ivin = -mean_over(time, need(table, "i(vvin)"), start, stop)
    ivdd = -mean_over(time, need(table, "i(vvdd)"), start, stop)
    start_v, stop_v = sample(time, vout, start), sample(time, vout, stop)
    drift = cload * (stop_v - start_v) / (stop - start)
    supply = ivin + ivdd + counter_ua * 1e-6
    delivered = iload + drift

    if conductance is None:
        equilibrium, _ = project(time, vout, start, stop, setting(settings, "vin"), iload, cload)
    else:
        # the held code's conductance from the array bench
        equilibrium = mean_over(time, vout, start, stop) + cload / conductance * (stop_v - start_v) / (stop - start)

    return {
        "error_mv": 1e3 * float(np.max(np.abs(vout[keep] - vref))),
        "equilibrium_mv": 1e3 * abs(equilibrium - vref),
        "code_span": int(codes.max() - codes.min()),
        "ripple_mv": 1e3 * float(vout[keep].max() - vout[keep].min()),
        # the load current alone counts as output here, while the quiescent
        # figure also takes off what the capacitor gained in the window
        "eff_pct": 100.0 * iload / supply,
        "iq_ua": 1e6 * (supply - delivered),
        "counter_ua": counter_ua,
        "ivin_ua": 1e6 * ivin,
        "ivdd_ua": 1e6 * ivdd,
        "code_held": int(codes[-1]),
    }


def enabled_cycles(table, settings):
    """Falling edges in the judged cycles at which the counter's code register was clocked."""
    vdd = setting(settings, "vdd")
    edges = judged_cycles(clock_edges(table, vdd))
    falls = falling_edges(table["time"], need(table, "clk"), vdd / 2)
    falls = falls[(falls > edges[0]) & (falls <= edges[-1])]
    # the enable is read just before the edge that it gates
    enable = sample(table["time"], need(table, "cken"), falls - 0.5e-9)
    return len(falls), int(np.count_nonzero(enable > vdd / 2)), 1.0 / float(np.median(np.diff(edges)))


def startup(table, settings):
    return {"settle_us": 1e6 * settle_time(table, settings, setting(settings, "treset"))}


def approach(table, settings):
    vdd = setting(settings, "vdd")
    vref = setting(settings, "vref")
    edges = judged_cycles(clock_edges(table, vdd))
    keep = (table["time"] >= edges[0]) & (table["time"] <= edges[-1])
    codes = codes_at(table, edges, vdd)
    figures = {
        "error_mv": 1e3 * float(np.max(np.abs(need(table, "vout")[keep] - vref))),
        "code_span": int(codes.max() - codes.min()),
        "code_held": int(codes[-1]),
    }
    figures["settle_us"] = 1e6 * settle_time(table, settings, setting(settings, "treset"))
    return figures


def step(table, settings):
    vref = setting(settings, "vref")
    tstep = setting(settings, "tstep")
    time = table["time"]
    vout = need(table, "vout")
    after = time >= tstep
    if np.count_nonzero(after) < 2:
        raise MeasureError("record ends before the step")
    lowest = int(np.argmin(np.where(after, vout, np.inf)))
    undershoot = vref - vout[lowest]
    if undershoot <= WINDOW_HALF_V:
        recovery = 0.0
    else:
        back = np.nonzero((time > time[lowest]) & (vout >= vref - WINDOW_HALF_V))[0]
        if len(back) == 0:
            raise MeasureError("VOUT never returns to the window after the step")
        recovery = time[back[0]] - tstep
    return {
        "undershoot_mv": 1e3 * undershoot,
        "recovery_us": 1e6 * recovery,
        "settle_us": 1e6 * settle_time(table, settings, tstep),
    }


def counter_current(table, settings):
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import counter_power

    total, enabled, frequency = enabled_cycles(table, settings)
    cells = Path(__file__).resolve().parents[1] / "results" / "counter_cells.txt"
    try:
        return counter_power.counter_current_ua(
            total, enabled, setting(settings, "vdd"), frequency, str(cells))
    except (ValueError, counter_power.LibertyError) as error:
        raise MeasureError(f"counter current: {error}") from None


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("startup", "regulation", "step", "approach"):
        print("usage: loopmeas.py startup|regulation|step|approach [RUNDIR]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_table(folder / "loop.txt")
        settings = read_settings(folder / "run.log")
        if argv[1] == "startup":
            figures = startup(table, settings)
        elif argv[1] == "step":
            figures = step(table, settings)
        elif argv[1] == "approach":
            figures = approach(table, settings)
        else:
            figures = regulation(table, settings, counter_current(table, settings))
    except MeasureError as error:
        print(f"loopmeas: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
