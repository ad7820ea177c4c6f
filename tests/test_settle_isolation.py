import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import comparator_noise  # noqa: E402
import decks  # noqa: E402
import settle  # noqa: E402

PERIOD = 20e-9
VDD = 1.2
VIN = 0.8
ILOAD = 0.2e-3
UNIT_G, UNIT_I = 56e-6, 0.5e-6
TRIP_LOW, TRIP_HIGH = 0.4797, 0.5195


# stand-ins for ngspice: each answers in the folder that it is given, as ngspice does

def clock(time):
    return np.where(np.mod(time - 10e-9, PERIOD) < PERIOD / 2, VDD, 0.0)


def trip_record(folder):
    text = (folder / "run.sp").read_text()
    assert "VFORCEH force_high" in text and "VFORCEL force_low" in text
    high, low, _, stop = settle.own_ramps()
    time = np.arange(0, stop + 10e-9, 0.1e-9)
    table = {"time": time, "v(clk)": clock(time)}
    flags = {}
    for node, points, flag, trip, sign in (("vout_high", high, "above", TRIP_HIGH, 1),
                                           ("vout_low", low, "below", TRIP_LOW, -1)):
        table[f"v({node})"] = np.interp(time, [p[0] for p in points], [p[1] for p in points])
        flags[flag] = np.zeros_like(time)
        for rise in np.arange(10e-9, stop, PERIOD):
            if sign * (np.interp(rise, time, table[f"v({node})"]) - trip) > 0:
                flags[flag][(time >= rise) & (time < rise + PERIOD)] = VDD
    table.update({f"v({flag})": level for flag, level in flags.items()})
    return table, {"vdd": VDD}


def loop_record(folder):
    text = (folder / "run.sp").read_text()
    params = dict(re.findall(r"(\w+)=([-0-9.e]+)", next(line for line in text.splitlines()
                                                          if line.startswith(".param preset_given"))))
    preset, vstart = int(float(params["preset_given"])), float(params["vstart"])
    time = np.arange(0, float(params["trecord"]), 0.1e-9)
    columns = {"time": time, "v(vout)": np.full(len(time), vstart), "v(clk)": clock(time),
               "i(vvin)": np.full(len(time), -ILOAD), "i(vvdd)": np.full(len(time), -20e-6)}
    for name in ("cken", "above", "below"):
        columns[f"v(xdut.{name})"] = np.zeros(len(time))
    for bit in range(7):
        columns[f"v(code{bit})"] = np.full(len(time), VDD * ((preset >> bit) & 1))
    settings = {"vdd": VDD, "vref": 0.5, "iload": ILOAD, "cload": 5e-9, "vin": VIN, "treset": 100e-9,
                "preset": preset, "vstart": vstart, "co": 0.25e-12}
    return columns, settings


def simulate(folder):
    folder = Path(folder)
    title = (folder / "run.sp").read_text().splitlines()[0]
    (folder / "run.log").write_text("stand-in\n")
    return trip_record(folder) if title.startswith("Gaubrel trip points") else loop_record(folder)


def array_log():
    lines = ["bench_co = 2.5e-13"]
    for base, level in decks.ARRAY_LEVELS:
        headroom = VIN - level
        lines.append(f"window_{base} = 1e-9 1e-6 0 {headroom:.9e}")
        for k in range(decks.SEGMENTS):
            delivered = 2 ** k * (UNIT_G * headroom + UNIT_I)
            lines.append(f"window_{base + k + 1} = {delivered:.9e} 1e-6 {delivered:.9e} {headroom:.9e}")
    lines.append(f"window_8 = 0 0 0 {VIN - 0.5:.9e}")
    return "\n".join(lines) + "\n"


def code_log(text):
    params = dict(re.findall(r"(\w+)=([-0-9.e]+)", next(line for line in text.splitlines()
                                                          if line.startswith(".param code"))))
    units = int(float(params["code"]))
    lines = []
    for level in ("low", "high"):
        vout = float(params[f"v{level}"])
        current = units * (UNIT_G * (VIN - vout) + UNIT_I)
        lines += [f"{level}_source = {current:.9e}", f"{level}_vout_start = {vout}", f"{level}_vout_end = {vout}",
                  f"{level}_vin = {VIN}", f"{level}_vout = {vout}"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder):
    folder = Path(folder)
    text = (folder / "run.sp").read_text()
    log = array_log() if text.startswith("Gaubrel model bench") else code_log(text)
    (folder / "run.log").write_text(log)
    return log, 0.0


def noise_simulate(folder):
    folder = Path(folder)
    assert (folder / "run.sp").is_file()
    log = "temp_c = 27\n" + "".join(f"density_v2hz_{tag} = 1.8e-16\ntint_ns_{tag} = 0.8\ngm_us_{tag} = 150\n"
                                    for tag in ("52", "48"))
    (folder / "run.log").write_text(log)
    return log


# one point among others, with a planted store beside it

@pytest.fixture
def point(tmp_path, monkeypatch):
    runs = tmp_path / "spec" / "regulation"
    here = runs / "tt_iload_0.0002_vin_0.8"
    here.mkdir(parents=True)
    (here / "header.spice").write_text(f".param vdd={VDD}\n.param vin={VIN}\n.param iload={ILOAD}\n")
    (here / "cells.spice").write_text("* cells\n")
    # what another point or an older bench would have left: garbage that must not be read
    for name, text in (("shared/68b28cdb388d054dfc87.txt", "low = 0.1\nhigh = 0.9\n"),
                       ("tt_iload_0.001_vin_0.8/trips/loop.txt", "garbage\n"),
                       ("tt_iload_0.001_vin_0.8/command.log", "trip_low_mv = -5\n")):
        (runs / name).parent.mkdir(parents=True, exist_ok=True)
        (runs / name).write_text(text)
    for name, value in (("SIGNOFF_HEADER", here / "header.spice"), ("SIGNOFF_NETLIST", here / "cells.spice"),
                        ("SIGNOFF_DIR", here), ("SIGNOFF_ILOAD", ILOAD)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("GAUBREL_APPROACH", raising=False)
    monkeypatch.delenv("GAUBREL_TRIP_CHECK", raising=False)
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", str(tmp_path / "pdk")))
    monkeypatch.setattr(settle, "simulate", simulate)
    monkeypatch.setattr(decks, "run_ngspice", run_ngspice)
    monkeypatch.setattr(comparator_noise, "simulate", noise_simulate)
    return tmp_path, here


WATCH = {"active": False, "events": []}


def watch(event, args):
    if WATCH["active"] and event in ("open", "os.mkdir", "os.rename", "os.remove", "shutil.copyfile"):
        WATCH["events"].append((event, args))


sys.addaudithook(watch)


def paths_touched(events):
    reads, writes = [], []
    for event, args in events:
        if event == "open":
            path, mode, flags = args
            if isinstance(path, int):
                continue
            written = (mode and any(c in mode for c in "wax+")) or (flags or 0) & (os.O_WRONLY | os.O_RDWR | os.O_CREAT)
            (writes if written else reads).append(Path(os.fsdecode(path)).resolve())
        elif event == "shutil.copyfile":
            reads.append(Path(os.fsdecode(args[0])).resolve())
            writes.append(Path(os.fsdecode(args[1])).resolve())
        else:
            writes.append(Path(os.fsdecode(args[0])).resolve())
    return reads, writes


def test_a_point_writes_and_reads_only_its_own_folder(point, capsys):
    root, here = point
    WATCH["events"].clear()
    WATCH["active"] = True
    try:
        status = settle.main()
    finally:
        WATCH["active"] = False
    out = capsys.readouterr()
    assert status == 0, out.err
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out.out, re.MULTILINE))
    assert TRIP_HIGH - settle.TRIP_STEP <= 0.5 + 1e-3 * float(figures["trip_high_mv"]) <= TRIP_HIGH
    assert TRIP_LOW <= 0.5 + 1e-3 * float(figures["trip_low_mv"]) <= TRIP_LOW + settle.TRIP_STEP
    assert figures["restarts"] == "0" and "code_held" in figures

    reads, writes = paths_touched(WATCH["events"])
    assert writes and all(here.resolve() in path.parents for path in writes), writes
    outside = [path for path in reads if root.resolve() in path.parents and here.resolve() not in path.parents]
    assert not outside
    # each of the point's benches ran in its own folder below the point
    for folder in ("trips", "array", "noise", "run0"):
        assert (here / folder / "run.sp").is_file()
    assert not (root / "spec" / "regulation" / "shared" / "68b28cdb388d054dfc87.lock").exists()


def test_a_point_fails_when_its_trip_bench_fails(point, capsys, monkeypatch):
    def broken(folder):
        folder = Path(folder)
        (folder / "run.log").write_text("stand-in\n")
        if (folder / "run.sp").read_text().startswith("Gaubrel trip points"):
            raise settle.MeasureError(f"ngspice failed in {folder}, see run.log")
        return loop_record(folder)

    monkeypatch.setattr(settle, "simulate", broken)
    assert settle.main() == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_a_loop_run_stopped_on_a_time_step_is_mended(point, capsys, monkeypatch):
    root, here = point
    stopped = []

    def stops_once(folder):
        folder = Path(folder)
        text = (folder / "run.sp").read_text()
        if folder.name == "run0" and not stopped:
            stopped.append(".options reltol=1e-4" in text)
            (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.175e-06\n")
            raise settle.MeasureError(f"ngspice failed in {folder}, see run.log")
        if folder.name == "run0":
            assert ".options reltol=1e-4" in text
        return simulate(folder)

    monkeypatch.setattr(settle, "simulate", stops_once)
    assert settle.main() == 0
    assert stopped == [False]
    assert "run0 stopped on a time step too small" in capsys.readouterr().err
