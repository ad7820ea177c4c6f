import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loopmeas  # noqa: E402
import settle  # noqa: E402

PERIOD = 20e-9
VDD = 1.2
CO = 0.25e-12
CLOAD = 5e-9
TRIPS = settle.Trips(low=0.4815, high=0.5185)


VIN = 0.75
ILOAD = 0.2e-3


def exponential(final, start, cycles=50, ripple=0.0):
    # an array of conductance G from VIN into the load, settling at final
    conductance = ILOAD / (VIN - final)
    tau = CLOAD / conductance
    time = np.arange(0, cycles * PERIOD + 1e-12, PERIOD / 200)
    vout = final + (start - final) * np.exp(-time / tau)
    vout += ripple * (np.abs(np.mod(time, PERIOD) / PERIOD - 0.5) - 0.25) * 2
    edges = np.arange(0, cycles * PERIOD + 1e-12, PERIOD)
    return time, vout, edges, tau


# projection

@pytest.mark.parametrize("final,start", [(0.4683, 0.5), (0.5247, 0.49), (0.503, 0.503), (0.51, 0.48)])
def test_projection_gives_final_value(final, start):
    time, vout, edges, tau = exponential(final, start, ripple=2e-3)
    projected, projected_tau = settle.project(time, vout, edges[0], edges[-1], ILOAD / (VIN - final), CLOAD)
    assert projected == pytest.approx(final, abs=0.2e-3)
    assert projected_tau == pytest.approx(tau, rel=1e-9)


def test_projection_sign_of_drift():
    # a drift up projects above the mean, a drift down below it
    for final in (0.52, 0.48):
        time, vout, edges, _ = exponential(final, 0.50)
        projected, _ = settle.project(time, vout, edges[0], edges[-1], ILOAD / (VIN - final), CLOAD)
        assert (projected - np.mean(vout)) * (final - 0.5) > 0


def test_projection_error_scales_with_conductance_error():
    # G 10% high shortens C/G by a tenth: the projection falls short by about
    # a tenth of the distance still to go, on the right side
    final, start = 0.47, 0.50
    time, vout, edges, _ = exponential(final, start)
    exact = settle.project(time, vout, edges[0], edges[-1], ILOAD / (VIN - final), CLOAD)[0]
    high = settle.project(time, vout, edges[0], edges[-1], 1.1 * ILOAD / (VIN - final), CLOAD)[0]
    mean = settle.loopmeas.mean_over(time, vout, edges[0], edges[-1])
    assert exact == pytest.approx(final, abs=0.05e-3)
    assert high > final
    assert high - final == pytest.approx((mean - final) / 11, rel=0.05)


def test_projection_refuses_no_conductance():
    time, vout, edges, _ = exponential(0.47, 0.50)
    with pytest.raises(loopmeas.MeasureError):
        settle.project(time, vout, edges[0], edges[-1], 0.0, CLOAD)


# prediction from the array bench

# a unit of 56 uS with 0.5 uA of gate charge, binary segments, a small rest current
FIT = settle.ArrayFit(segments=[(2 ** k * 56e-6, 2 ** k * 0.5e-6) for k in range(7)], rest=(1e-8, 5e-9),
                      unit_cap=0.25e-12)


def test_array_line_adds_the_enabled_segments():
    conductance, offset = FIT.line(0b1011)
    assert conductance == pytest.approx(11 * 56e-6 + 1e-8)
    assert offset == pytest.approx(11 * 0.5e-6 + 5e-9)


def test_equilibrium_of_a_code():
    # code 11 at VIN 0.8 V, 0.2 mA: 616 uS delivers (0.2 mA - 5.5 uA) over 315.8 mV
    v_inf, conductance = settle.equilibrium(FIT, 11, 0.8, 0.2e-3)
    expected = 0.8 - 0.5 * 0.2e-3 - (0.2e-3 - 11 * 0.5e-6 - 5e-9) / (11 * 56e-6 + 1e-8)
    assert v_inf == pytest.approx(expected, abs=1e-9)
    assert conductance == pytest.approx(11 * 56e-6 + 1e-8)


def test_own_code_from_the_unit_capacitance():
    # 0.2 mA at VIN 0.8 V with 4 Co / T = 50 uS a unit: 13.3 units
    assert settle.own_code(FIT, 0.8, 0.2e-3) == 13
    assert settle.own_code(FIT, 0.7, 1e-3) == 100


@pytest.mark.parametrize("own", [13, 8, 11])
def test_prediction_walks_to_the_first_code_inside(own):
    trips = settle.Trips(low=0.4795, high=0.5198)
    code, v_inf, conductance = settle.predict(FIT, own, 0.8, 0.2e-3, trips)
    assert trips.low < v_inf < trips.high
    assert v_inf == pytest.approx(settle.equilibrium(FIT, code, 0.8, 0.2e-3)[0])
    # from above the walk stops at the highest code inside, from below at the lowest
    inside = [c for c in range(1, 40) if trips.low < settle.equilibrium(FIT, c, 0.8, 0.2e-3)[0] < trips.high]
    assert code == (max(inside) if own > max(inside) else min(inside) if own < min(inside) else own)


def test_prediction_without_a_code_inside_returns_the_last_tried():
    trips = settle.Trips(low=0.4995, high=0.5005)
    code, v_inf, _ = settle.predict(FIT, 13, 0.8, 0.2e-3, trips)
    assert v_inf <= trips.low or v_inf >= trips.high


def test_header_value_missing_or_garbled():
    assert settle.header_value(".param vin=0.8\n", "vin") == 0.8
    with pytest.raises(settle.MeasureError):
        settle.header_value(".param vdd=1.2\n", "vin")
    with pytest.raises(settle.MeasureError):
        settle.header_value(".param vin=high\n", "vin")


def test_deck_value_reads_the_load_capacitor():
    assert settle.deck_value("cload") == pytest.approx(5e-9)
    with pytest.raises(settle.MeasureError):
        settle.deck_value("nosuchparameter")


# restart rule

def record(v_inf, preset=11, code=11, held=50, through=True, tau=3e-6, vout_end=0.5, count=None,
           vout_mean=None, flagged=False):
    return settle.RunRecord(preset=preset, vstart=0.5, code_end=code, count_end=code if count is None else count,
                            held_cycles=held, code_held_through=through, vout_end=vout_end,
                            v_inf=v_inf, tau=tau, vout_mean=v_inf if vout_mean is None else vout_mean,
                            flagged=flagged)


def test_inside_starts_at_equilibrium():
    decision = settle.decide(record(0.5100, vout_mean=0.5030), TRIPS, previous_v_inf=0.5, restarts=0)
    assert not decision.done
    assert decision.vstart == pytest.approx(0.5100)
    assert decision.preset == 11


def test_beyond_low_trip_starts_on_trajectory():
    tau = 3e-6
    decision = settle.decide(record(0.4683, tau=tau), TRIPS, previous_v_inf=0.5, restarts=0)
    expected = 0.4683 + (TRIPS.low - 0.4683) * math.exp(0.5e-6 / tau)
    assert decision.vstart == pytest.approx(expected, abs=1e-6)
    # inside the window, above the trip point it will cross
    assert TRIPS.low < decision.vstart < TRIPS.high


def test_beyond_high_trip_starts_below_it():
    decision = settle.decide(record(0.5247), TRIPS, previous_v_inf=0.5, restarts=0)
    assert TRIPS.low < decision.vstart < TRIPS.high
    assert decision.vstart > 0.5


def test_never_starts_beyond_a_trip_point():
    # a fast output pole pushes the trajectory start far back; it stays inside both trips
    decision = settle.decide(record(0.40, tau=0.3e-6), TRIPS, previous_v_inf=0.5, restarts=0)
    assert TRIPS.low < decision.vstart < TRIPS.high


def test_settled_when_code_holds_and_equilibrium_stays():
    decision = settle.decide(record(0.5042), TRIPS, previous_v_inf=0.5038, restarts=1)
    assert decision.done and decision.reason.startswith("settled")


def test_not_settled_while_vout_is_far_from_its_equilibrium():
    # the code held but VOUT was still 2.2 mV from V_inf over the judged cycles
    decision = settle.decide(record(0.5042, vout_mean=0.5020), TRIPS, previous_v_inf=0.5020, restarts=1)
    assert not decision.done
    assert decision.vstart == pytest.approx(0.5042)


def test_first_run_close_to_its_equilibrium_settles():
    # started 1.2 mV off at 1 mA, VOUT ended its judged cycles 0.4 mV from V_inf
    decision = settle.decide(record(0.5044, vout_mean=0.5048), TRIPS, previous_v_inf=0.5056, restarts=0)
    assert decision.done and decision.reason.startswith("settled, VOUT 0.40 mV from V_inf")


def test_code_changed_in_last_run_restarts_with_new_code():
    # the held code is 12 now, so the run is not settled even though V_inf did not move
    decision = settle.decide(record(0.5042, preset=11, code=12, held=30, through=False),
                             TRIPS, previous_v_inf=0.5042, restarts=1)
    assert not decision.done
    assert decision.preset == 12


def test_moving_code_continues_from_count():
    # the run ends while the counter still counts, so the next starts at N and VOUT as it stands
    decision = settle.decide(record(None, code=16, count=11, held=2, through=False, vout_end=0.478),
                             TRIPS, previous_v_inf=0.5, restarts=1)
    assert not decision.done
    assert decision.preset == 11
    assert decision.vstart == pytest.approx(0.478)


def test_gives_up_after_last_restart():
    decision = settle.decide(record(0.5042, vout_mean=0.5020), TRIPS, previous_v_inf=0.5020,
                             restarts=settle.MAX_RESTARTS)
    assert decision.done and not decision.reason.startswith("settled")


# trip points

def trip_table(low_trip, high_trip, ramp):
    """One input ramped across both edges in turn, as in the whole loop's check."""
    points, switch, stop = ramp
    time = np.arange(0, stop, 0.1e-9)
    vout = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    phase = np.mod(time - 10e-9, PERIOD)
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    rises = np.arange(10e-9, stop, PERIOD)
    above = np.zeros_like(time)
    below = np.zeros_like(time)
    for rise in rises:
        decided = np.interp(rise, time, vout)
        latch = (time >= rise) & (time < rise + PERIOD)
        if rise < switch and decided > high_trip:
            above[latch] = VDD
        if rise > switch and decided < low_trip:
            below[latch] = VDD
    return {"time": time, "v(vout)": vout, "v(clk)": clock, "v(above)": above,
            "v(below)": below}, switch


def own_table(low_trip, high_trip, step=settle.TRIP_STEP):
    """Each comparator on its own input, both ramped at once, as in the trip bench."""
    high, low, start, stop = settle.own_ramps(step)
    time = np.arange(0, stop + 10e-9, 0.1e-9)
    inputs = {name: np.interp(time, [p[0] for p in points], [p[1] for p in points])
              for name, points in (("vout_high", high), ("vout_low", low))}
    clock = np.where(np.mod(time - 10e-9, PERIOD) < PERIOD / 2, VDD, 0.0)
    above = np.zeros_like(time)
    below = np.zeros_like(time)
    for rise in np.arange(10e-9, stop, PERIOD):
        latch = (time >= rise) & (time < rise + PERIOD)
        if np.interp(rise, time, inputs["vout_high"]) > high_trip:
            above[latch] = VDD
        if np.interp(rise, time, inputs["vout_low"]) < low_trip:
            below[latch] = VDD
    table = {"time": time, "v(clk)": clock, "v(above)": above, "v(below)": below}
    table.update({f"v({name})": value for name, value in inputs.items()})
    return table, start


def test_own_ramps_cross_each_edge_at_the_step():
    high, low, start, stop = settle.own_ramps()
    assert high[1] == (start, pytest.approx(0.52 - settle.TRIP_SPAN))
    assert high[2] == (stop, pytest.approx(0.52 + settle.TRIP_SPAN))
    assert low[1] == (start, pytest.approx(0.48 + settle.TRIP_SPAN))
    assert low[2] == (stop, pytest.approx(0.48 - settle.TRIP_SPAN))
    slope = (high[2][1] - high[1][1]) / (stop - start)
    assert slope * PERIOD == pytest.approx(settle.TRIP_STEP)


@pytest.mark.parametrize("low,high", [(0.4772, 0.5231), (0.4831, 0.5162), (0.47943, 0.52017)])
def test_own_trip_points_within_a_step_inside(low, high):
    table, start = own_table(low, high)
    trips = settle.own_trip_points(table, VDD, start)
    assert high - settle.TRIP_STEP <= trips.high <= high
    assert low <= trips.low <= low + settle.TRIP_STEP


def test_own_trip_points_keep_each_flag_on_its_own_input():
    # the high edge 3 mV inside and the low one 2 mV outside: a swap of the inputs gives other figures
    table, start = own_table(0.478, 0.517)
    trips = settle.own_trip_points(table, VDD, start)
    assert 0.517 - settle.TRIP_STEP <= trips.high <= 0.517
    assert 0.478 <= trips.low <= 0.478 + settle.TRIP_STEP


def test_own_trip_point_before_the_ramp_fails():
    table, start = own_table(0.48, 0.513)
    with pytest.raises(loopmeas.MeasureError, match="ABOVE set before its ramp"):
        settle.own_trip_points(table, VDD, start)


def test_own_trip_point_beyond_the_ramp_fails():
    table, start = own_table(0.4730, 0.52)
    with pytest.raises(loopmeas.MeasureError, match="BELOW never set"):
        settle.own_trip_points(table, VDD, start)


def test_own_trip_record_missing_input_fails():
    table, start = own_table(0.48, 0.52)
    del table["v(vout_low)"]
    with pytest.raises(loopmeas.MeasureError):
        settle.own_trip_points(table, VDD, start)


# run records

def run_table(codes_per_cycle, preset, vout=0.5):
    cycles = len(codes_per_cycle)
    time = np.arange(0, (cycles + 6) * PERIOD, 0.1e-9)
    phase = np.mod(time - 10e-9, PERIOD)
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    index = np.clip(((time - 10e-9) // PERIOD).astype(int) - 5, 0, cycles - 1)
    codes = np.where(time < 100e-9, preset, np.array(codes_per_cycle)[index])
    columns = {"time": time, "v(vout)": np.full(len(time), vout), "v(clk)": clock,
               "v(xdut.cken)": np.zeros(len(time)), "v(xdut.above)": np.zeros(len(time)),
               "v(xdut.below)": np.zeros(len(time))}
    for bit in range(7):
        columns[f"v(code{bit})"] = VDD * ((codes >> bit) & 1)
    settings = {"vdd": VDD, "treset": 100e-9, "co": CO, "cload": CLOAD, "vin": VIN, "iload": ILOAD, "vstart": vout}
    return columns, settings


def test_code_differs_from_preset_at_release_fails():
    columns, settings = run_table([0] * 60, preset=0)
    with pytest.raises(loopmeas.MeasureError, match="PRESET"):
        settle.summarize(columns, settings, preset=12, fit=FIT)


def test_kick_at_release_is_not_a_missed_preset():
    # VOUT beyond a trip point at release: CODE shows the kick (half of 12) from the first edge
    columns, settings = run_table([6, 6, 11] + [11] * 57, preset=12)
    summary = settle.summarize(columns, settings, preset=12, fit=FIT)
    assert summary.code_end == 11 and not summary.code_held_through


def test_summary_of_held_run():
    columns, settings = run_table([12] * 60, preset=12)
    summary = settle.summarize(columns, settings, preset=12, fit=FIT)
    assert summary.code_end == 12 and summary.code_held_through
    assert summary.v_inf == pytest.approx(0.5, abs=1e-6)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "loop.txt").write_text("time v(vout)\n0 0.5\n1e-9 half\n2e-9 0.5\n")
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_table(tmp_path / "loop.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_table(tmp_path / "loop.txt")


def test_not_settled_while_equilibrium_lies_beyond_a_trip():
    # the code held 1.5 mV past the trip point and V_inf stayed, but the loop
    # would still leave: one more run, on the path to the trip point
    decision = settle.decide(record(TRIPS.high + 1.5e-3), TRIPS, previous_v_inf=TRIPS.high + 1.4e-3, restarts=1)
    assert not decision.done
    assert decision.vstart < TRIPS.high


def test_just_beyond_a_trip_starts_just_inside_it():
    # V_inf 0.15 mV past the high trip with a 7.5 us pole: the path meets the
    # trip 0.5 us after a point only 0.01 mV inside it
    moved = record(TRIPS.high + 0.15e-3, preset=12, code=11, through=False, tau=7.5e-6)
    decision = settle.decide(moved, TRIPS, previous_v_inf=0.5, restarts=0)
    assert TRIPS.high - 0.02e-3 < decision.vstart < TRIPS.high


def test_counting_runs_stop_at_the_run_limit():
    moving = record(None, code=16, count=11, held=2, through=False, vout_end=0.478)
    assert not settle.decide(moving, TRIPS, 0.5, restarts=0, runs=settle.MAX_RUNS - 1).done
    assert settle.decide(moving, TRIPS, 0.5, restarts=0, runs=settle.MAX_RUNS).done


def test_held_beyond_a_trip_goes_on_at_its_equilibrium():
    # the code held 0.5 mV past the high trip point with no flag: the next run
    # starts at V_inf itself, and the circuit decides there
    decision = settle.decide(record(TRIPS.high + 0.5e-3, vout_mean=TRIPS.high + 0.1e-3), TRIPS,
                             previous_v_inf=TRIPS.high + 0.2e-3, restarts=2, towards="high")
    assert not decision.done
    assert decision.vstart == pytest.approx(TRIPS.high + 0.5e-3)


def test_held_at_its_equilibrium_past_a_trip_is_settled():
    # VOUT within 0.05 mV of an equilibrium 0.3 mV past the ramp's trip point,
    # neither flag set over the run
    decision = settle.decide(record(TRIPS.high + 0.3e-3, vout_mean=TRIPS.high + 0.25e-3), TRIPS,
                             previous_v_inf=TRIPS.high + 0.32e-3, restarts=2)
    assert decision.done
    assert decision.reason.startswith("settled at its equilibrium 0.30 mV past the ramp's high trip point")


def test_held_far_beyond_a_trip_on_the_path_to_it_is_not_settled():
    # a frozen counter holds its code 30 mV past the trip point: beyond the bench's 1 mV
    decision = settle.decide(record(TRIPS.high + 1.5e-3), TRIPS, previous_v_inf=TRIPS.high + 1.5e-3,
                             restarts=2, towards="high")
    assert not decision.done


def test_held_beyond_a_trip_with_a_flag_set_is_not_settled():
    # the comparator tripped and the code did not move: the counter ignored it
    decision = settle.decide(record(TRIPS.high + 0.5e-3, flagged=True), TRIPS, previous_v_inf=TRIPS.high + 0.5e-3,
                             restarts=2, towards="high")
    assert not decision.done
    assert decision.vstart < TRIPS.high


@pytest.mark.parametrize("flag", ["above", "below"])
def test_flag_at_an_edge_is_recorded(flag):
    columns, settings = run_table([12] * 60, preset=12)
    time = columns["time"]
    columns[f"v(xdut.{flag})"] = np.where((time > 500e-9) & (time < 520e-9), VDD, 0.0)
    assert settle.summarize(columns, settings, preset=12, fit=FIT).flagged
    assert not settle.summarize(*run_table([12] * 60, preset=12), preset=12, fit=FIT).flagged


def test_code_moved_on_the_path_to_a_trip_is_not_settled():
    decision = settle.decide(record(TRIPS.low - 2e-3, preset=12, code=13, held=30, through=False),
                             TRIPS, previous_v_inf=TRIPS.low - 2e-3, restarts=2, towards="low")
    assert not decision.done


def test_counting_run_goes_on_in_a_shorter_run():
    moving = record(None, code=16, count=11, held=2, through=False, vout_end=0.478)
    assert settle.decide(moving, TRIPS, 0.5, restarts=0, runs=1).goes_on
    assert not settle.decide(record(0.5100), TRIPS, previous_v_inf=0.5, restarts=0).goes_on


def test_not_settled_with_fewer_held_cycles_than_judged():
    # a shorter run that held 35 cycles can't give the 50 judged ones
    decision = settle.decide(record(0.5042, held=35), TRIPS, previous_v_inf=0.5042, restarts=1)
    assert not decision.done
    assert decision.vstart == pytest.approx(0.5042)


# the counter's count under a flag

def test_counter_step_down_moves_the_count_and_shows_the_kick():
    # count 83 above the window: the count drops to 82 and CODE shows 82 - 41
    assert settle.counter_step(83, 0, True, False) == (82, 1, 41)


def test_counter_step_up_moves_the_count_and_shows_the_kick():
    # count 10 below the window: the count rises to 11 and CODE shows 11 + 5
    assert settle.counter_step(10, 0, False, True) == (11, 0, 16)


def test_counter_step_downward_rate_below_16():
    # under 16 the count drops once in eight flagged cycles
    count, rate, code = settle.counter_step(14, 0, True, False)
    assert (count, code) == (13, 7)
    count, rate, code = settle.counter_step(count, rate, True, False)
    assert (count, code) == (13, 7)


def test_counter_step_no_flag_and_both_flags():
    assert settle.counter_step(40, 3, False, False) == (40, 0, 40)
    assert settle.counter_step(40, 3, True, True) == (40, 3, None)


def test_follow_count_refuses_a_code_the_rule_does_not_give():
    columns, settings = run_table([12] * 60, preset=12)
    time = columns["time"]
    columns["v(xdut.above)"] = np.where((time > 500e-9) & (time < 520e-9), VDD, 0.0)
    with pytest.raises(loopmeas.MeasureError, match="rule gives"):
        settle.follow_count(columns, VDD, 100e-9, 12)


def test_follow_count_without_flags_keeps_the_count():
    columns, _ = run_table([12] * 60, preset=12)
    assert settle.follow_count(columns, VDD, 100e-9, 12) == 12


def test_approach_code_starts_four_codes_beyond_the_own_code():
    assert settle.approach_code(12, "above") == 16
    assert settle.approach_code(12, "below") == 8


def test_approach_code_stays_inside_the_code_range():
    assert settle.approach_code(125, "above") == 127
    assert settle.approach_code(3, "below") == 1


def test_approach_code_refuses_an_unknown_side():
    with pytest.raises(settle.MeasureError):
        settle.approach_code(12, "sideways")
    with pytest.raises(settle.MeasureError):
        settle.approach_code(12, "")


# records that ended past a trip point short of their equilibrium must not settle

def settling_table(code, vin, iload, end_short, ripple):
    """A held code whose VOUT settles towards its equilibrium from the FIT array and ends end_short below it."""
    columns, settings = run_table([code] * 60, preset=code)
    settings.update({"vin": vin, "iload": iload})
    v_inf, conductance = settle.equilibrium(FIT, code, vin, iload)
    time = columns["time"]
    tau = CLOAD / conductance
    # from VREF's side, so it meets the trip point nearer its equilibrium
    vout = v_inf - np.sign(v_inf - 0.5) * end_short * np.exp((time[-1] - time) / tau)
    vout += ripple * (np.abs(np.mod(time - 10e-9, PERIOD) / PERIOD - 0.5) - 0.25) * 2
    columns["v(vout)"] = vout
    return columns, settings, v_inf


@pytest.mark.parametrize("code,vin,iload,past,short,ripple", [
    (11, 0.8, 0.2e-3, 0.11e-3, 0.19e-3, 0.3e-3),   # 0.2 mA, ending 0.11 mV past the trip point
    (92, 0.7, 1e-3, 0.44e-3, 0.42e-3, 2e-3),       # 1 mA, 0.44 mV past it and 0.42 mV short of V_inf
])
def test_run_ending_past_a_trip_short_of_its_equilibrium_does_not_settle(code, vin, iload, past, short, ripple):
    columns, settings, v_inf = settling_table(code, vin, iload, short, ripple)
    side = np.sign(v_inf - 0.5)
    trip = v_inf - side * (short + past)
    trips = settle.Trips(low=min(trip, 1 - trip), high=max(trip, 1 - trip))
    summary = settle.summarize(columns, settings, preset=code, fit=FIT)
    assert summary.v_inf == pytest.approx(v_inf, abs=0.05e-3)
    assert abs(summary.vout_end - trip) == pytest.approx(past, abs=0.2e-3)
    assert not summary.flagged and summary.code_held_through
    for previous in (summary.v_inf, summary.v_inf - side * 0.3e-3):
        decision = settle.decide(summary, trips, previous_v_inf=previous, restarts=1,
                                 towards="high" if side > 0 else "low")
        assert not decision.done
        assert decision.vstart == pytest.approx(summary.v_inf)


def test_the_same_run_at_its_equilibrium_settles():
    # the 1 mA record once VOUT has reached its equilibrium, with no flag: the
    # comparators held the code at V_inf, 0.86 mV past the ramp's trip point
    columns, settings, v_inf = settling_table(92, 0.7, 1e-3, 0.02e-3, 2e-3)
    trips = settle.Trips(low=0.4, high=v_inf - 0.86e-3)
    summary = settle.summarize(columns, settings, preset=92, fit=FIT)
    decision = settle.decide(summary, trips, previous_v_inf=v_inf, restarts=2)
    assert decision.done and "0.86 mV past" in decision.reason


# the whole loop's trip check

def test_trip_miss_is_zero_inside_the_brackets():
    bench = settle.Trips(low=0.4797, high=0.5195)
    assert settle.trip_miss(bench, settle.Trips(low=0.4794, high=0.5199)) == 0.0


@pytest.mark.parametrize("loop,miss", [((0.4797, 0.5192), 0.3e-3), ((0.4799, 0.5195), 0.2e-3),
                                       ((0.4797, 0.5204), 0.3e-3), ((0.4787, 0.5195), 0.4e-3)])
def test_trip_miss_on_either_side_of_either_bracket(loop, miss):
    bench = settle.Trips(low=0.4797, high=0.5195)
    assert settle.trip_miss(bench, settle.Trips(*loop)) == pytest.approx(miss, abs=1e-9)


def test_fine_ramp_brackets_the_given_trip_points():
    given = settle.Trips(low=0.4794, high=0.5201)
    points, switch, stop = settle.fine_ramp(given, 1e-3, 0.5e-3)
    assert points[1] == (settle.FINE_HOLD, pytest.approx(given.high - 1e-3))
    assert points[2][1] == pytest.approx(given.high + 0.5e-3)
    assert points[-1][1] == pytest.approx(given.low - 0.5e-3)
    # 0.1 mV a cycle
    slope = (points[2][1] - points[1][1]) / (points[2][0] - points[1][0])
    assert slope * PERIOD == pytest.approx(settle.FINE_STEP)


@pytest.mark.parametrize("low,high", [(0.47943, 0.52017), (0.47961, 0.51988)])
def test_fine_trip_points_within_a_tenth_of_a_millivolt(low, high):
    given = settle.Trips(low=low - 0.3e-3, high=high + 0.4e-3)
    table, switch = trip_table(low, high, settle.fine_ramp(given, 1e-3, 1e-3))
    trips = settle.trip_points(table, VDD, switch, 1e-3)
    assert high <= trips.high < high + 0.101e-3
    assert low - 0.101e-3 < trips.low <= low


def test_fine_trip_before_its_ramp_fails():
    # the given trip point lies 1.2 mV from the true one: the flag is set from the start
    given = settle.Trips(low=0.4807, high=0.5192)
    table, switch = trip_table(0.4795, 0.5180, settle.fine_ramp(given, 1e-3, 1e-3))
    with pytest.raises(loopmeas.MeasureError, match="before it"):
        settle.trip_points(table, VDD, switch, 1e-3)


def test_fine_trip_record_missing_flag_fails():
    table, switch = trip_table(0.48, 0.52, settle.fine_ramp(settle.Trips(0.48, 0.52), 1e-3, 1e-3))
    del table["v(below)"]
    with pytest.raises(loopmeas.MeasureError):
        settle.trip_points(table, VDD, switch, 1e-3)


def test_start_offset_is_the_first_cycles_against_the_given_start():
    # the deck was asked for 0.5003 V and the first cycles averaged 0.5 V
    columns, settings = run_table([12] * 60, preset=12)
    settings["vstart"] = 0.5003
    assert settle.summarize(columns, settings, preset=12, fit=FIT).start_offset == pytest.approx(-0.3e-3, abs=1e-9)
    settings["vstart"] = 0.4996
    assert settle.summarize(columns, settings, preset=12, fit=FIT).start_offset == pytest.approx(0.4e-3, abs=1e-9)
