import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import counter_power  # noqa: E402
import model_bench as mb  # noqa: E402
from loopmeas import MeasureError  # noqa: E402

VDD = 1.2
VIN = 0.75
PERIOD = 20e-9


# array windows

def window_lines(g_unit, offset, losses, rest=9e-6, leak=1e-8):
    """The array deck's window lines for an array with known figures and 0.5 ohm drops left out."""
    lines = []
    for base, level in mb.ARRAY_LEVELS:
        headroom = VIN - level
        lines.append(f"window_{base} = {rest * 0.001:.9e} {rest * 0.999 + leak:.9e} {leak:.9e} {headroom:.9e}")
        for k in range(mb.SEGMENTS):
            units = 2 ** k
            delivered = units * (g_unit * headroom + offset)
            supply = delivered + losses[k] + rest
            lines.append(f"window_{base + k + 1} = {0.9 * supply:.9e} {0.1 * supply + leak:.9e} "
                         f"{delivered + leak:.9e} {headroom:.9e}")
    lines.append(f"window_8 = 0 0 0 {VIN - 0.5:.9e}")
    return "\n".join(lines)


LOSSES = [4.8e-6, 7.8e-6, 11e-6, 14e-6, 28e-6, 39e-6, 80e-6]


def test_array_figures_known_answer():
    windows = mb.read_windows(window_lines(56e-6, 0.45e-6, LOSSES))
    g_unit, offset, losses, rest = mb.array_figures(windows)
    assert g_unit == pytest.approx(56e-6, rel=1e-6)
    assert offset == pytest.approx(0.45e-6, rel=1e-4)
    assert losses == pytest.approx(LOSSES, rel=1e-6)
    assert rest == pytest.approx(9e-6 + 1e-8, rel=1e-6)


def test_array_figures_offset_sign():
    # gate charge that reaches VOUT adds to the delivered current, it does not take away
    _, offset, _, _ = mb.array_figures(mb.read_windows(window_lines(50e-6, -0.3e-6, LOSSES)))
    assert offset == pytest.approx(-0.3e-6, rel=1e-4)


def test_array_window_missing_fails():
    text = "\n".join(line for line in window_lines(56e-6, 0.45e-6, LOSSES).splitlines()
                     if not line.startswith("window_12 "))
    with pytest.raises(MeasureError, match="window 12"):
        mb.read_windows(text)


def test_array_garbled_log_fails():
    with pytest.raises(MeasureError):
        mb.read_windows((CASES / "model_array_garbled.log").read_text())


def test_array_conductance_must_be_positive():
    windows = mb.read_windows(window_lines(56e-6, 0.45e-6, LOSSES))
    # the segment delivers more at the higher VOUT
    windows[10][2], windows[1][2] = windows[1][2], windows[10][2]
    with pytest.raises(MeasureError, match="segment 0"):
        mb.array_figures(windows)


# comparators

def comparator_table(sig_of_time, threshold, upwards, delay=2.5e-9, cycles=60, step=0.05e-9):
    """Clock at the pin and buffered 0.1 ns later, a flag that follows each decision after delay."""
    time = np.arange(0, cycles * PERIOD, step)
    phase = np.mod(time - 10e-9, PERIOD)
    clk_pin = np.where((time >= 10e-9) & (phase < PERIOD / 2), VDD, 0.0)
    clk = np.interp(time - 0.1e-9, time, clk_pin)
    sig = sig_of_time(time)
    flag = np.zeros_like(time)
    for edge in np.arange(10e-9, cycles * PERIOD, PERIOD):
        value = np.interp(edge + 0.1e-9, time, sig)
        set_ = value > threshold if upwards else value < threshold
        flag[time >= edge + delay] = VDD if set_ else 0.0
    return {"time": time, "clk_pin": clk_pin, "clk": clk, "sig": sig, "flag": flag}


@pytest.mark.parametrize("offset", [12.3e-3, -141.7e-3, 0.4e-3, 187e-3])
def test_trip_offset_on_the_coarse_ramps(offset):
    lines, begin, end = mb.coarse_sources()
    cycles = int(end / PERIOD) + 2
    for line, reference, upwards in ((lines[0], 0.52, True), (lines[1], 0.48, False)):
        times, values = source_points(line)
        trip = reference + (offset if upwards else -offset)
        table = comparator_table(lambda t: np.interp(t, times, values), trip, upwards, cycles=cycles)
        found = mb.trip_offset(table, "sig", "flag", reference, VDD, begin, end)
        assert found == pytest.approx(trip - reference, abs=mb.COARSE_STEP / 2 + 1e-6)


def test_trip_offset_falling_ramp_low_comparator():
    reference, offset = 0.48, -7.1e-3
    table = comparator_table(lambda t: 0.56 - 0.2e-3 / PERIOD * t, reference + offset, False, cycles=500)
    found = mb.trip_offset(table, "sig", "flag", reference, VDD, 0, 500 * PERIOD)
    assert found == pytest.approx(offset, abs=0.1e-3 + 1e-6)


def test_trip_beyond_ramp_fails():
    table = comparator_table(lambda t: 0.44 + 1e-3 / PERIOD * t, 0.60, True)
    with pytest.raises(MeasureError, match="never set"):
        mb.trip_offset(table, "sig", "flag", 0.52, VDD, 0, 60 * PERIOD)


def test_trip_before_ramp_fails():
    table = comparator_table(lambda t: 0.44 + 1e-3 / PERIOD * t, 0.40, True)
    with pytest.raises(MeasureError, match="start of its ramp"):
        mb.trip_offset(table, "sig", "flag", 0.52, VDD, 0, 60 * PERIOD)


def test_flag_delay_known_answer():
    # alternate decisions, so the flag rises every second cycle 3.2 ns after the pin's edge
    table = comparator_table(lambda t: 0.52 + 2e-3 * np.where(np.mod(t - 14e-9, 2 * PERIOD) < PERIOD, 1, -1),
                             0.52, True, delay=3.2e-9, cycles=16)
    assert mb.flag_delay(table, "flag", VDD, 0, 16 * PERIOD) == pytest.approx(3.2e-9, abs=0.1e-9)


def test_flag_delay_without_decisions_fails():
    table = comparator_table(lambda t: 0.50 + 0 * t, 0.52, True, cycles=16)
    with pytest.raises(MeasureError, match="rose 0 times"):
        mb.flag_delay(table, "flag", VDD, 0, 16 * PERIOD)


def source_points(line):
    numbers = [float(n) for n in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_fine_sources_cross_each_coarse_trip():
    lines, begin, end = mb.fine_sources(12e-3, -30e-3)
    for line, centre, sign in ((lines[0], 0.52 + 12e-3, 1), (lines[1], 0.48 - 30e-3, -1)):
        times, values = source_points(line)
        assert np.interp(begin, times, values) == pytest.approx(centre - sign * mb.FINE_SPAN)
        assert np.interp(end, times, values) == pytest.approx(centre + sign * mb.FINE_SPAN)
        assert np.all(np.diff(times) > 0)


def test_delay_sources_alternate_about_each_trip_point():
    lines, begin, end = mb.delay_sources(12e-3, -30e-3)
    edges = begin + 6e-9 + mb.PERIOD * np.arange(mb.DELAY_CYCLES)
    for line, centre, sign in ((lines[0], 0.52 + 12e-3, 1), (lines[1], 0.48 - 30e-3, -1)):
        times, values = source_points(line)
        at_edges = np.interp(edges, times, values) - centre
        # the flag's side of the trip point on every second edge, 2 mV either way
        assert at_edges[0::2] == pytest.approx(sign * 2e-3)
        assert at_edges[1::2] == pytest.approx(-sign * 2e-3)
        assert np.all(np.diff(times) > 0)


# counter

def test_counter_energies_agree_with_counter_current(tmp_path):
    counts = {"free": {"ff_a": 2}, "gated": {"ff_a": 10}, "clock_gate": {"icg_a": 1},
              "clock_tree": {"inv_a": 1}, "static": {"nand_a": 4}}
    cells = tmp_path / "cells.txt"
    with open(cells, "w") as out:
        counter_power.write_counts(counts, out, ["test"])
    liberty = str(CASES / "counter_power_tiny.lib")
    idle, active = mb.counter_energies(1.0, cells, liberty)
    # the tiny library's hand figures: 0.101 pJ every cycle, 0.430 pJ more when clocked, 15.5 nW
    assert idle == pytest.approx(0.101e-12 + 15.5e-9 * 20e-9, rel=1e-6)
    assert active == pytest.approx(idle + 0.430e-12, rel=1e-6)
    expected = counter_power.counter_current_ua(1000, 300, 1.1, 50e6, counts, liberty)
    idle, active = mb.counter_energies(1.1, cells, liberty)
    assert (700 * idle + 300 * active) / 1000 / (1.1 * PERIOD) * 1e6 == pytest.approx(expected, rel=1e-9)


def test_counter_energies_missing_counts_fail(tmp_path):
    with pytest.raises(MeasureError):
        mb.counter_energies(1.2, tmp_path / "none.txt")


# model records

def test_read_rows_garbled_fails():
    with pytest.raises(MeasureError, match="not a number"):
        mb.read_rows(CASES / "model_rows_garbled.csv")


def test_read_rows_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no model record"):
        mb.read_rows(tmp_path / "none.csv")


def test_read_rows_wrong_header_fails(tmp_path):
    path = tmp_path / "rows.csv"
    path.write_text("time_ns,vout\n10,0.5\n30,0.5\n")
    with pytest.raises(MeasureError, match="header"):
        mb.read_rows(path)


def rows(time_ns, vout, code, isupply=1.25e-3, iload=1e-3, vref=0.5):
    count = len(time_ns)
    full = lambda value: np.full(count, value, dtype=float)  # noqa: E731
    return {"time_ns": np.asarray(time_ns, float), "vout": np.asarray(vout, float),
            "vout_min": np.asarray(vout, float) - 0.1e-3, "vout_max": np.asarray(vout, float) + 0.2e-3,
            "code": np.asarray(code, float), "above": full(0), "below": full(0), "isupply": full(isupply),
            "iload": full(iload), "vref": full(vref), "clocked": full(0)}


# measurements

def dip(tstep=0.5e-6, low=0.46):
    time = np.arange(0, 3e-6, 1e-9)
    vout = np.interp(time, [0, tstep, 1.0e-6, 2.0e-6, 3e-6], [0.5, 0.5, low, 0.5, 0.5])
    return time, vout


def test_undershoot_and_recovery_known_answer():
    time, vout = dip()
    low = mb.undershoot(time, vout, 0.5, 0.5e-6)
    assert low == pytest.approx(0.040, abs=1e-6)
    # back at 0.48 V on the way up, not where VOUT first left the window
    assert mb.recovery(time, vout, 0.5, 0.5e-6, low) == pytest.approx(1.0e-6, abs=2e-9)


def test_small_undershoot_has_no_recovery():
    time, vout = dip(low=0.49)
    low = mb.undershoot(time, vout, 0.5, 0.5e-6)
    assert low == pytest.approx(0.010, abs=1e-6)
    assert mb.recovery(time, vout, 0.5, 0.5e-6, low) == 0.0


def test_recovery_never_back_fails():
    time = np.arange(0, 3e-6, 1e-9)
    vout = np.interp(time, [0, 0.5e-6, 1e-6, 3e-6], [0.5, 0.5, 0.45, 0.46])
    with pytest.raises(MeasureError, match="never returns"):
        mb.recovery(time, vout, 0.5, 0.5e-6, 0.05)


def test_undershoot_ignores_the_time_before_the_step():
    time, vout = dip()
    vout[:100] = 0.3
    assert mb.undershoot(time, vout, 0.5, 0.5e-6) == pytest.approx(0.040, abs=1e-6)


@pytest.mark.parametrize("end, past", [(1.25e-6, True), (1.15e-6, False), (0.9e-6, False)])
def test_record_cut_short_must_be_past_the_lowest_point(end, past):
    # lowest at 1.0 us, so a cut needs 0.2 us more; 0.9 us is still on the way down
    time, vout = dip()
    keep = time <= end
    if past:
        mb.past_undershoot(time[keep], vout[keep], 0.5e-6, 2.5e-6, 0.2e-6)
    else:
        with pytest.raises(MeasureError, match="before the undershoot is past"):
            mb.past_undershoot(time[keep], vout[keep], 0.5e-6, 2.5e-6, 0.2e-6)


def test_full_record_needs_no_rise():
    time = np.arange(0, 2.5e-6 + 0.5e-9, 1e-9)
    vout = np.interp(time, [0, 0.5e-6, 2.5e-6], [0.5, 0.5, 0.45])
    mb.past_undershoot(time, vout, 0.5e-6, 2.5e-6, 0.2e-6)
    with pytest.raises(MeasureError, match="before the undershoot"):
        mb.past_undershoot(time[:-10], vout[:-10], 0.5e-6, 2.5e-6, 0.2e-6)


def test_record_cut_before_the_step_fails():
    time, vout = dip()
    keep = time < 0.4e-6
    with pytest.raises(MeasureError, match="before the step"):
        mb.past_undershoot(time[keep], vout[keep], 0.5e-6, 2.5e-6, 0.2e-6)


def test_settled_known_answer():
    count = 4000
    time_ns = 10 + 20 * np.arange(count)
    vout = np.full(count, 0.517)
    result = mb.settled(rows(time_ns, vout, np.full(count, 42)), 0.5, 5e-9)
    assert result["error_mv"] == pytest.approx(17.2, abs=1e-6)
    assert result["code"] == 42
    assert result["eff_pct"] == pytest.approx(80.0)
    assert result["iq_ua"] == pytest.approx(250.0)


def test_settled_takes_drift_off_the_quiescent_current():
    # VOUT rising 1 mV over the judged cycles: C dV/dt of the capacitor is not quiescent
    count = 4000
    time_ns = 10 + 20 * np.arange(count)
    vout = 0.5 + 1e-3 * (time_ns - time_ns[-51]) / (time_ns[-1] - time_ns[-51])
    result = mb.settled(rows(time_ns, vout, np.full(count, 42)), 0.5, 5e-9)
    assert result["iq_ua"] == pytest.approx(250.0 - 5e-9 * 1e-3 / 1e-6 * 1e6, abs=0.01)


def test_settled_code_still_moving_fails():
    count = 4000
    code = np.full(count, 42)
    code[-100] = 43
    with pytest.raises(MeasureError, match="not settled"):
        mb.settled(rows(10 + 20 * np.arange(count), np.full(count, 0.5), code), 0.5, 5e-9)



def test_hunting_loop_is_unsettled_with_its_error():
    # a code that toggles 8, 10 every 500 cycles while VOUT swings 310 to 340 mV
    count = 4000
    time_ns = 10 + 20 * np.arange(count)
    code = np.where((np.arange(count) // 500) % 2 == 0, 8, 10)
    vout = 0.325 + 0.015 * np.sin(np.arange(count) / 30.0)
    record = rows(time_ns, vout, code)
    assert not mb.held(record)
    assert mb.held(rows(time_ns, vout, np.full(count, 8)))
    assert mb.last_cycles(record, 0.5, 5e-9)["error_mv"] == pytest.approx(
        1e3 * np.max(0.5 - (vout[-50:] - 0.1e-3)), abs=1e-6)
    with pytest.raises(MeasureError):
        mb.held(rows(time_ns[:100], vout[:100], code[:100]))

def vref_rows():
    time_ns = 10 + 20 * np.arange(20000)
    t = time_ns * 1e-9
    vout = np.interp(t, [0, 100e-6, 100.5e-6, 101e-6, 200e-6, 200.4e-6, 201e-6, 400e-6],
                     [0.5, 0.5, 0.565, 0.552, 0.552, 0.488, 0.497, 0.497])
    code = np.where(t < 100e-6, 20, np.where(t < 200e-6, 30, 18))
    return rows(time_ns, vout, code)


def test_vref_edges_known_answer():
    record = vref_rows()
    up = mb.vref_edge(record, 100e-6, 200e-6, 0.55, True)
    assert up["back_us"] == pytest.approx(0.5 * 0.03 / 0.065, abs=0.02)
    assert up["overshoot_mv"] == pytest.approx(15.0 + 0.2, abs=0.3)
    assert up["code"] == 30
    down = mb.vref_edge(record, 200e-6, math.inf, 0.5, False)
    assert down["back_us"] == pytest.approx(0.4 * 0.032 / 0.064, abs=0.02)
    assert down["overshoot_mv"] == pytest.approx(12.0 + 0.1, abs=0.3)
    assert down["code"] == 18


def test_vref_edge_takes_the_comparators_own_window():
    # trip points 10 mV low move the window's lower edge from 0.53 to 0.52 V
    record = vref_rows()
    up = mb.vref_edge(record, 100e-6, 200e-6, 0.55, True, trips=(-10e-3, -10e-3))
    assert up["back_us"] == pytest.approx(0.5 * 0.02 / 0.065, abs=0.02)
    down = mb.vref_edge(record, 200e-6, math.inf, 0.5, False, trips=(-10e-3, -10e-3))
    assert down["back_us"] == pytest.approx(0.4 * 0.042 / 0.064, abs=0.02)


def test_vref_edge_never_in_window_fails():
    record = vref_rows()
    with pytest.raises(MeasureError, match="never reaches"):
        mb.vref_edge(record, 100e-6, 200e-6, 0.60, True)


def test_vref_edge_code_not_held_fails():
    record = vref_rows()
    record["code"][9990] = 31
    with pytest.raises(MeasureError, match="did not hold"):
        mb.vref_edge(record, 100e-6, 200e-6, 0.55, True)


# worst cases

def point(vin, load, error, eff=90.0, iq=50.0):
    return {"vin": vin, "load": load, "error_mv": error, "eff_pct": eff, "iq_ua": iq}


@pytest.mark.parametrize("flip", [False, True])
def test_load_summary_picks_worst_in_either_order(flip):
    points = [point(0.7, 1e-3, 12.0, eff=86.0), point(0.8, 1e-3, 19.0, eff=88.0),
              point(0.8, 0.2e-3, 3.0, iq=61.0), point(0.8, 0.2e-3, 5.0, iq=55.0),
              point(0.7, 0.2e-3, 4.0, iq=99.0)]
    summary = mb.load_summary(points[::-1] if flip else points)
    assert summary == {"error_mv": 19.0, "eff_min_pct": 86.0, "iq_ua": 61.0}


def test_load_summary_without_full_load_fails():
    with pytest.raises(MeasureError, match="1 mA"):
        mb.load_summary([point(0.8, 0.2e-3, 3.0)])


@pytest.mark.parametrize("flip", [False, True])
def test_edge_summary_picks_worst_in_either_order(flip):
    up = [{"back_us": 0.4, "overshoot_mv": 21.0}, {"back_us": 0.6, "overshoot_mv": 19.0}]
    down = [{"back_us": 1.7, "overshoot_mv": 20.0}, {"back_us": 0.7, "overshoot_mv": 22.0}]
    if flip:
        up, down = up[::-1], down[::-1]
    assert mb.edge_summary({"up": up, "down": down}) == {
        "vref_up_back_us": 0.6, "vref_up_overshoot_mv": 21.0,
        "vref_down_back_us": 1.7, "vref_down_overshoot_mv": 22.0}


def test_edge_summary_missing_edge_fails():
    with pytest.raises(MeasureError, match="down"):
        mb.edge_summary({"up": [{"back_us": 0.4, "overshoot_mv": 21.0}], "down": []})


# decks and settings

def test_harness_esr():
    assert mb.harness_esr(mb.HARNESS.read_text()) == pytest.approx(0.010)
    with pytest.raises(MeasureError, match="RESR"):
        mb.harness_esr("CLOAD vout esr 5n\n")


@pytest.mark.parametrize("text,value", [("10m", 0.01), ("5k", 5e3), ("1meg", 1e6), ("2.5e-3", 2.5e-3), ("0.5", 0.5)])
def test_spice_number(text, value):
    assert mb.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled_fails():
    with pytest.raises(MeasureError):
        mb.spice_number("ten")


def test_own_code():
    figures = figures_for_model()
    # 0.2 mA over 50 uS * 0.25 V + 1 uA per unit is 14.8 units
    assert mb.own_code(figures, 0.2e-3, 0.75) == 15
    assert mb.own_code(figures, 5e-3, 0.75) == 127


def test_write_deck_inlines_and_places_lines(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include $ROOT/benches/loop_harness.spice\n.include $PDK_ROOT/x.spice\n"
                        ".control\nrun\n.endc\n.end\n")
    mb.write_deck(tmp_path / "run", template, "/h.spice", "/n.spice", {"tstop": 1e-6}, ["VX a 0 1"])
    text = (tmp_path / "run" / "run.sp").read_text().splitlines()
    assert text[:4] == ["title", ".include /h.spice", ".include /n.spice", ".param tstop=1e-06"]
    assert "RESR esr 0 10m" in text
    assert ".include /nokit/x.spice" in text
    assert text.index("VX a 0 1") < text.index(".control")
    assert (tmp_path / "run" / ".spiceinit").is_file()


# the model itself, in Icarus

def figures_for_model(**changes):
    values = dict(g_unit=50e-6, i_offset=1e-6, delay_high=2e-9, delay_low=2e-9, offset_high=0.0, offset_low=0.0,
                  i_control=20e-6, i_segment=[1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6, 7e-6],
                  e_counter_idle=120e-15, e_counter_active=600e-15, vdd=VDD)
    values.update(changes)
    return mb.Figures(**values)


def test_plusargs_cover_every_figure_of_the_model_and_testbench():
    model = (ROOT / "model" / "gaubrel_model.sv").read_text()
    names = set(re.findall(r'figure\("(\w+)"\)', model)) | {f"i_segment{k}" for k in range(7)}
    given = {arg[1:].split("=")[0] for arg in mb.model_plusargs(figures_for_model(), 5e-9, 0.01, 0.5)}
    assert given == names
    bench = (ROOT / "model" / "model_tb.sv").read_text()
    names = set(re.findall(r'setting\("(\w+)"\)', bench)) | {"record"}
    given = {arg[1:].split("=")[0] for arg in mb.Schedule(vin=0.75, preset=3, load=1e-3).plusargs("r.csv")}
    assert given == names


@pytest.fixture(scope="module")
def model_vvp(tmp_path_factory):
    return mb.compile_model(tmp_path_factory.mktemp("model"))


def test_model_open_loop_settles_at_its_equation(model_vvp, tmp_path):
    # a window wide open holds PRESET 20 (segments 2 and 4): VOUT settles at
    # VIN - (I - 20 i_offset) / (20 g_unit) = 0.47 V with C / (20 g_unit) = 5 us,
    # from 0.4994 V at the first rising edge, the load alone having drawn 10 ns
    figures = figures_for_model()
    schedule = mb.Schedule(vin=0.75, preset=20, load=0.3e-3, cycles=1000, hold=0, window=0.45)
    record = mb.run_model(model_vvp, tmp_path, "open", mb.model_plusargs(figures, 5e-9, 0.0, 0.5), schedule)
    time = record["time_ns"] * 1e-9
    expected = 0.47 + 0.0294 * np.exp(-(time - 10e-9) / 5e-6)
    late = time > 1e-6
    assert np.all(record["code"][late] == 20)
    assert record["vout"][late] == pytest.approx(expected[late], abs=0.1e-3)
    # supply: the array's current, the control blocks, segments 2 and 4, and the idle counter
    array = 20 * (50e-6 * (0.75 - record["vout"]) + 1e-6)
    supply = array + 20e-6 + 3e-6 + 5e-6 + 120e-15 / (VDD * PERIOD)
    assert record["isupply"][late] == pytest.approx(supply[late], rel=2e-3)


def test_model_offsets_move_the_trip_point(model_vvp, tmp_path):
    # VOUT starts at 0.56 V: above VREFH, so ABOVE sets and the code falls,
    # unless the high comparator's offset puts its trip point above 0.56 V
    schedule = mb.Schedule(vin=0.75, preset=40, load=0.4e-3, cycles=20, hold=0)
    tripped = mb.run_model(model_vvp, tmp_path, "tripped",
                           mb.model_plusargs(figures_for_model(), 5e-9, 0.0, 0.56), schedule)
    assert tripped["above"][2] == 1 and tripped["below"][2] == 0
    assert tripped["code"][-1] < 40
    held = mb.run_model(model_vvp, tmp_path, "held",
                        mb.model_plusargs(figures_for_model(offset_high=0.1), 5e-9, 0.0, 0.56), schedule)
    assert np.all(held["above"] == 0)
    assert np.all(held["code"][1:] == 40)


@pytest.mark.parametrize("change", [lambda args: [a for a in args if not a.startswith("+g_unit=")],
                                    lambda args: [a if not a.startswith("+esr=") else "+esr=10m" for a in args]])
def test_model_missing_or_garbled_plusarg_fails(model_vvp, tmp_path, change):
    args = change(mb.model_plusargs(figures_for_model(), 5e-9, 0.01, 0.5))
    with pytest.raises(MeasureError, match="model failed"):
        mb.run_model(model_vvp, tmp_path, "broken", args, mb.Schedule(vin=0.75, preset=3, load=1e-3, cycles=5))
