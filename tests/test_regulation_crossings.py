import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import regulation_crossings as rx  # noqa: E402
from loopmeas import MeasureError  # noqa: E402

COLD, HOT = "ss_cold_capbcs_vdd132", "ff_hot_capbcs"

# what settle.py prints at a settled point
OUT = """trip_low_mv = -20.13
trip_high_mv = 19.63
error_mv = 18.128
equilibrium_mv = 17.824
code_span = 0
ripple_mv = 1.3593
eff_pct = {eff}
iq_ua = 128
counter_ua = 4.7792
ivin_ua = 975.15
ivdd_ua = {ivdd}
code_held = 94
restarts = 0
runs = 2
cpu_s = 214.97
"""
ERR = """settle: own code 100, predicted code 95 with V_inf 518.64 mV from the segments
decks: run0 stopped on a time step too small, run again with reltol=1e-4
settle: run 0 preset 94 start 517.80 mV, code 94 held 20 cycles, flags at 0 edges, V_inf none: code still moving, run continues
settle: run 1 preset 94 start 517.80 mV, code 94 held 60 cycles, flags at 0 edges, V_inf 517.84 mV: settled, VOUT 0.05 mV from V_inf, which moved 0.00 mV
"""


def record(name, eff, ivdd=149.62):
    return rx.parse(name, OUT.format(eff=eff, ivdd=ivdd), ERR)


def test_crossings_move_one_section_of_a_locked_corner():
    cold, hot = rx.crossing_settings(COLD), rx.crossing_settings(HOT)
    assert (cold["process"], cold["temp"], cold["vdd"]) == ("ss", 0, 1.32)
    assert (cold["cap"], cold["res"], cold["hbt"]) == ("bcs", "wcs", "wcs")
    assert (hot["process"], hot["temp"], hot["vdd"]) == ("ff", 70, 1.32)
    assert (hot["cap"], hot["res"], hot["hbt"]) == ("bcs", "bcs", "bcs")
    assert rx.efficiency_limit() == 85


def test_known_output_gives_its_figures_and_verdict():
    found = record(COLD, 88.531)
    assert found.figures["eff_pct"] == 88.531 and found.figures["ivdd_ua"] == 149.62
    assert found.figures["code_held"] == 94 and found.figures["error_mv"] == 18.128
    assert found.settled and found.verdict.startswith("settled, VOUT 0.05 mV")
    assert found.mended == ["run0"]

    lines = rx.section([found], 85, "ngspice 45")
    assert f"{COLD} regulation eff_pct = 88.531" in lines
    assert f"{COLD} regulation ivin_ua = 975.15" in lines
    assert f"{COLD} regulation code_held = 94" in lines
    assert f"{COLD} regulation efficiency 88.53% met" in lines
    assert any("run0 stopped on a time step too small" in line for line in lines)
    assert lines[-1] == "# Efficiency at least 85% at every crossing."


@pytest.mark.parametrize("order", [(COLD, HOT), (HOT, COLD)])
def test_crossing_under_the_limit_is_printed_as_under(order):
    effs = {COLD: 83.2, HOT: 88.5}
    lines = rx.section([record(name, effs[name]) for name in order], 85, "ngspice 45")
    assert f"{COLD} regulation efficiency 83.20% under 85%" in lines
    assert f"{HOT} regulation efficiency 88.50% met" in lines
    assert lines[-1] == f"# {COLD} efficiency 83.20% under 85%"
    summary = {name: next(line for line in lines if line.startswith(f"# {name} ") and "efficiency" not in line)
               for name in order}
    assert summary[COLD].split()[2:4] == ["83.20", "!"] and "!" not in summary[HOT]


def test_limit_itself_is_met():
    assert rx.judged(record(HOT, 85.0), 85) == "efficiency 85.00% met"
    assert rx.judged(record(HOT, 84.99), 85) == "efficiency 84.99% under 85%"


@pytest.mark.parametrize("out, err", [
    ("", ERR),
    (OUT.format(eff=88.5, ivdd=149.6).replace("eff_pct", "eff"), ERR),
    (OUT.format(eff="8x.5", ivdd=149.6), ERR),
    (OUT.format(eff=88.5, ivdd=149.6), ""),
    (OUT.format(eff=88.5, ivdd=149.6), ERR.rsplit("settle: run 1", 1)[0]),
])
def test_missing_or_garbled_output_fails(out, err):
    with pytest.raises(MeasureError):
        rx.parse(COLD, out, err)


@pytest.fixture
def fake_settle(tmp_path, monkeypatch):
    """settle.py replaced by its printout and exit status, with what it was given kept."""
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", str(tmp_path / "pdk")))
    monkeypatch.setenv("GAUBREL_TRIP_CHECK", "1")
    netlist = tmp_path / "sc_array_merged.spice"
    netlist.write_text(".subckt sc_array\n.ends\n")
    given = {"out": OUT.format(eff=88.5, ivdd=149.6), "err": ERR, "status": 0}

    def run(command, cwd, stdout, stderr, env):
        given["env"] = env
        stdout.write(given["out"])
        stderr.write(given["err"])
        return type("Done", (), {"returncode": given["status"]})()

    monkeypatch.setattr(rx.subprocess, "run", run)
    return tmp_path, netlist, given


def test_run_gives_settle_the_environment_of_signoff(fake_settle):
    build, netlist, given = fake_settle
    found = rx.run(COLD, build, netlist)
    assert found.figures["eff_pct"] == 88.5
    env = given["env"]
    folder = build / COLD
    assert env["SIGNOFF_DIR"] == str(folder.resolve()) and env["SIGNOFF_CORNER"] == COLD
    assert (env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"], env["SIGNOFF_PROCESS"]) == ("1.32", "0", "ss")
    assert (env["SIGNOFF_VIN"], env["SIGNOFF_ILOAD"], env["SIGNOFF_SEED"]) == ("0.7", "0.001", "1")
    assert "GAUBREL_TRIP_CHECK" not in env
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    assert "cornerCAP.lib cap_bcs" in header and "cornerMOSlv.lib mos_ss" in header
    assert ".param vdd=1.32" in header and ".param vin=0.7" in header and ".param iload=0.001" in header
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    for cell in (netlist, rx.COMPARATOR, *rx.segments.BLOCKS):
        assert f".include {Path(cell).resolve()}" in cells


def test_run_that_failed_or_did_not_settle_fails(fake_settle):
    build, netlist, given = fake_settle
    given.update(status=1, out="", err="settle: ngspice failed in run0, see run.log\n")
    with pytest.raises(MeasureError, match="ngspice failed"):
        rx.run(HOT, build, netlist)
    given.update(status=0, out=OUT.format(eff=88.5, ivdd=149.6),
                 err=ERR.replace("settled, VOUT", "not settled after the last restart, VOUT"))
    with pytest.raises(MeasureError, match="not settled"):
        rx.run(HOT, build, netlist)


def test_unknown_crossing_fails(tmp_path):
    with pytest.raises(MeasureError):
        rx.record(["nokit"], tmp_path, 1)
