import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loopmeas  # noqa: E402

PERIOD = 20e-9
VDD = 1.2
VREF = 0.5


def clock(time):
    phase = np.mod(time - 10e-9, PERIOD)
    return np.where(phase < PERIOD / 2, VDD, 0.0)


def code_columns(time, code_of_time):
    codes = code_of_time(time)
    return {f"v(code{bit})": VDD * ((codes >> bit) & 1) for bit in range(7)}


def table(stop, vout, code_of_time, extra=None, step=0.1e-9):
    time = np.arange(0, stop, step)
    columns = {"time": time, "v(vout)": vout(time), "v(clk)": clock(time)}
    columns.update(code_columns(time, code_of_time))
    for name, function in (extra or {}).items():
        columns[name] = function(time)
    return columns


def write(folder, columns, settings):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "loop.txt").write_text("\n".join(lines) + "\n")
    log = ["Circuit: test"] + [f"bench_{key}           =  {value:.6e}" for key, value in settings.items()]
    (folder / "run.log").write_text("\n".join(log) + "\n")


def constant(value):
    return lambda time: np.full(len(time), value, dtype=int)


# regulation

def regulation_table(vout, code=constant(37), ivin=-1.0e-3, ivdd=-0.05e-3, cken=0.0):
    return table(4e-6, vout, code, {
        "i(vvin)": lambda time: np.full(len(time), ivin),
        "i(vvdd)": lambda time: np.full(len(time), ivdd),
        "v(xdut.cken)": lambda time: np.full(len(time), cken),
    })


REGULATION = {"vdd": VDD, "vref": VREF, "vin": 0.75, "iload": 1e-3, "cload": 5e-9, "co": 0.25e-12}


def ripple(offset, peak_to_peak):
    # a triangle locked to the clock, so the judged window holds whole periods
    return lambda time: VREF + offset + peak_to_peak * (np.abs(np.mod(time, PERIOD) / PERIOD - 0.5) - 0.25) * 2


def test_regulation_known_figures():
    columns = regulation_table(ripple(0.007, 0.002))
    figures = loopmeas.regulation(columns, REGULATION, counter_ua=2.0)
    assert figures["error_mv"] == pytest.approx(8.0, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(2.0, abs=0.05)
    assert figures["code_span"] == 0
    assert figures["code_held"] == 37
    assert figures["iq_ua"] == pytest.approx(52.0, abs=0.1)
    assert figures["eff_pct"] == pytest.approx(100 * 1.0 / 1.052, abs=0.01)


def test_regulation_supply_sign():
    # a source that sinks current would give a negative supply, never a good efficiency
    columns = regulation_table(ripple(0.0, 0.001), ivin=1.0e-3, ivdd=0.05e-3)
    figures = loopmeas.regulation(columns, REGULATION, counter_ua=0.0)
    assert figures["eff_pct"] < 0


def test_regulation_error_picks_worst_either_side():
    high_first = lambda time: np.where(time < 3.5e-6, VREF + 0.009, VREF - 0.012)
    low_first = lambda time: np.where(time < 3.5e-6, VREF - 0.012, VREF + 0.009)
    for vout in (high_first, low_first):
        figures = loopmeas.regulation(regulation_table(vout), REGULATION, counter_ua=0.0)
        assert figures["error_mv"] == pytest.approx(12.0, abs=0.01)
        assert figures["ripple_mv"] == pytest.approx(21.0, abs=0.01)


def test_regulation_drift_counts_as_delivered():
    # 1 mV/us on 5 nF is 5 uA into the capacitor
    drifting = lambda time: VREF + 1e3 * (time - 3e-6)
    figures = loopmeas.regulation(regulation_table(drifting), REGULATION, counter_ua=0.0)
    assert figures["iq_ua"] == pytest.approx(45.0, abs=0.2)
    assert figures["eff_pct"] == pytest.approx(100 * 1.0 / 1.05, abs=0.01)


def test_regulation_code_span_in_window_only():
    early_move = lambda time: np.where(time < 2.5e-6, 30, 37)
    late_move = lambda time: np.where(time < 3.5e-6, 37, 39)
    assert loopmeas.regulation(regulation_table(ripple(0, 0.001), early_move), REGULATION, 0.0)["code_span"] == 0
    assert loopmeas.regulation(regulation_table(ripple(0, 0.001), late_move), REGULATION, 0.0)["code_span"] == 2


def test_enabled_cycles_counts_only_enabled_falling_edges():
    on_half = lambda time: np.where(time > 3.49e-6, VDD, 0.0)
    columns = regulation_table(ripple(0, 0.001))
    columns["v(xdut.cken)"] = on_half(columns["time"])
    total, enabled, frequency = loopmeas.enabled_cycles(columns, REGULATION)
    assert total == 50
    assert enabled == 25
    assert frequency == pytest.approx(50e6, rel=1e-3)


# start-up

STARTUP = {"vdd": VDD, "vref": VREF, "treset": 100e-9}


def test_startup_settle_takes_the_later_event():
    rising = lambda time: np.minimum(VREF, VREF * time / 2e-6)
    code_late = lambda time: np.where(time < 2.5e-6, 90, 100)
    code_early = lambda time: np.where(time < 1.0e-6, 90, 100)
    late = loopmeas.startup(table(6e-6, rising, code_late), STARTUP)["settle_us"]
    early = loopmeas.startup(table(6e-6, rising, code_early), STARTUP)["settle_us"]
    # VOUT enters the 20 mV window at 1.92 us; the code settles on the next rising edge
    assert late == pytest.approx(2.51 - 0.1, abs=0.02)
    assert early == pytest.approx(1.92 - 0.1, abs=0.02)


def test_startup_never_settled_fails():
    hunting = lambda time: np.where(np.mod(time, 400e-9) < 200e-9, 60, 61)
    with pytest.raises(loopmeas.MeasureError, match="not settled|held"):
        loopmeas.startup(table(6e-6, lambda time: np.full(len(time), VREF), hunting), STARTUP)


def test_startup_outside_at_end_fails():
    low = lambda time: np.full(len(time), VREF - 0.05)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.startup(table(3e-6, low, constant(5)), STARTUP)


# load step

STEP = {"vdd": VDD, "vref": VREF, "tstep": 1.5e-6}


def dip(depth, back_at):
    def vout(time):
        shape = np.where(time < 1.5e-6, VREF, VREF - depth)
        return np.where(time > back_at, VREF, shape)
    return vout


def test_step_known_undershoot_and_recovery():
    figures = loopmeas.step(table(8e-6, dip(0.045, 2.7e-6), constant(40)), STEP)
    assert figures["undershoot_mv"] == pytest.approx(45.0, abs=0.01)
    assert figures["recovery_us"] == pytest.approx(1.2, abs=0.01)


def test_step_inside_window_has_no_recovery_time():
    figures = loopmeas.step(table(8e-6, dip(0.010, 2.0e-6), constant(40)), STEP)
    assert figures["recovery_us"] == 0.0
    assert figures["undershoot_mv"] == pytest.approx(10.0, abs=0.01)


def test_step_never_back_fails():
    with pytest.raises(loopmeas.MeasureError, match="never returns"):
        loopmeas.step(table(4e-6, dip(0.045, 9e-6), constant(40)), STEP)


# inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(loopmeas.MeasureError, match="no waveform"):
        loopmeas.read_table(tmp_path / "loop.txt")
    assert loopmeas.main(["loopmeas.py", "step", str(tmp_path)]) == 1


def test_garbled_row_fails(tmp_path):
    (tmp_path / "loop.txt").write_text("time v(vout)\n0 0.5\n1e-9 nan(ind)x\n2e-9 0.5\n")
    with pytest.raises(loopmeas.MeasureError, match="not a number"):
        loopmeas.read_table(tmp_path / "loop.txt")


def test_short_row_fails(tmp_path):
    (tmp_path / "loop.txt").write_text("time v(vout) v(clk)\n0 0.5 0\n1e-9 0.5\n2e-9 0.5 0\n")
    with pytest.raises(loopmeas.MeasureError, match="fields"):
        loopmeas.read_table(tmp_path / "loop.txt")


def test_missing_setting_and_column_fail(tmp_path, capsys):
    columns = table(4e-6, dip(0.045, 2.7e-6), constant(40))
    write(tmp_path, columns, {"vdd": VDD, "vref": VREF})
    assert loopmeas.main(["loopmeas.py", "step", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
    del columns["v(code3)"]
    write(tmp_path, columns, STEP)
    assert loopmeas.main(["loopmeas.py", "step", str(tmp_path)]) == 1


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path, table(8e-6, dip(0.045, 2.7e-6), constant(40)), STEP)
    assert loopmeas.main(["loopmeas.py", "step", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "undershoot_mv = 45" in out
    assert "recovery_us = 1.2" in out


def test_main_regulation_adds_counter_current(tmp_path, capsys):
    # idle counter at 1.2 V: 114 fJ a cycle at 50 MHz plus leakage, from the kit Liberty
    write(tmp_path, regulation_table(ripple(0.0, 0.001)), REGULATION)
    assert loopmeas.main(["loopmeas.py", "regulation", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["counter_ua"]) == pytest.approx(4.78, abs=0.05)
    assert float(figures["iq_ua"]) == pytest.approx(50.0 + 4.78, abs=0.1)


def test_approach_reports_the_hold_and_its_start():
    settings = {"vdd": VDD, "vref": VREF, "treset": 100e-9}
    falling = lambda time: np.maximum(VREF + 0.005, VREF + 0.04 - 0.04 * time / 2e-6)
    code = lambda time: np.where(time < 3.0e-6, 12, 10)
    figures = loopmeas.approach(table(8e-6, falling, code), settings)
    assert figures["code_held"] == 10
    assert figures["code_span"] == 0
    assert figures["error_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(3.01 - 0.1, abs=0.02)


def test_equilibrium_projects_the_drift():
    # 1 mA with a rise of 1 mV/us on 5 nF means the array delivered 1.005 mA at
    # a mean of VREF + 2 mV, so G = 1.005 mA / 248 mV = 4.05 mS and C/G = 1.23 us:
    # VOUT settles 1.23 mV above the mean, at VREF + 3.23 mV
    rising = lambda time: VREF + 0.002 + 1e3 * (time - 3.49e-6)
    figures = loopmeas.regulation(regulation_table(rising), REGULATION, counter_ua=0.0)
    assert figures["equilibrium_mv"] == pytest.approx(3.234, abs=0.01)
    # falling from VREF - 2 mV: 0.995 mA at 252 mV, C/G = 1.266 us, VREF - 3.27 mV
    falling = lambda time: VREF - 0.002 - 1e3 * (time - 3.49e-6)
    figures = loopmeas.regulation(regulation_table(falling), REGULATION, counter_ua=0.0)
    assert figures["equilibrium_mv"] == pytest.approx(3.266, abs=0.01)
