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
    projected, projected_tau = settle.project(time, vout, edges, VIN, ILOAD, CLOAD)
    assert projected == pytest.approx(final, abs=0.2e-3)
    assert projected_tau == pytest.approx(tau, rel=0.05)


def test_projection_sign_of_drift():
    # a drift up projects above the mean, a drift down below it
    up = exponential(0.52, 0.50)
    down = exponential(0.48, 0.50)
    assert settle.project(*up[:3], VIN, ILOAD, CLOAD)[0] > np.mean(up[1])
    assert settle.project(*down[:3], VIN, ILOAD, CLOAD)[0] < np.mean(down[1])


def test_projection_with_offset_current_closes_in():
    # gate charge adds a current that G (VIN - VOUT) leaves out; the projection
    # then lands between the mean and the final value, on the right side
    conductance, offset = 0.9e-3, 20e-6
    final = VIN - (ILOAD - offset) / conductance
    tau = CLOAD / conductance
    time = np.arange(0, 50 * PERIOD + 1e-12, PERIOD / 200)
    vout = final + (0.5 - final) * np.exp(-time / tau)
    edges = np.arange(0, 50 * PERIOD + 1e-12, PERIOD)
    projected, _ = settle.project(time, vout, edges, VIN, ILOAD, CLOAD)
    assert np.mean(vout) < projected < final + 0.2e-3
    assert final - projected < 0.5 * (final - np.mean(vout))


def test_projection_refuses_no_current():
    time, vout, edges, _ = exponential(0.47, 0.50)
    with pytest.raises(loopmeas.MeasureError):
        settle.project(time, vout, edges, VIN, 0.0, CLOAD)


# restart rule

def record(v_inf, preset=11, code=11, held=50, through=True, tau=3e-6, vout_end=0.5, count=None,
           vout_mean=None, delivered=None, flagged=False):
    return settle.RunRecord(preset=preset, vstart=0.5, code_end=code, count_end=code if count is None else count,
                            held_cycles=held, code_held_through=through, vout_end=vout_end,
                            v_inf=v_inf, tau=tau, vout_mean=vout_mean, delivered=delivered, flagged=flagged)


def test_inside_starts_at_equilibrium():
    decision = settle.decide(record(0.5100), TRIPS, previous_v_inf=0.5, restarts=0)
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


def test_not_settled_when_equilibrium_moves():
    decision = settle.decide(record(0.5042), TRIPS, previous_v_inf=0.5020, restarts=1)
    assert not decision.done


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
    decision = settle.decide(record(0.5042), TRIPS, previous_v_inf=0.5020, restarts=settle.MAX_RESTARTS)
    assert decision.done and not decision.reason.startswith("settled")


# trip points

def trip_table(low_trip, high_trip):
    points, switch, stop = settle.trip_ramp()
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
    return {"time": time, "v(vout)": vout, "v(clk)": clock, "v(xdut.above)": above,
            "v(xdut.below)": below}, switch


@pytest.mark.parametrize("low,high", [(0.4772, 0.5231), (0.4831, 0.5162)])
def test_trip_points_found_within_a_step(low, high):
    table, switch = trip_table(low, high)
    trips = settle.trip_points(table, VDD, switch)
    assert trips.high == pytest.approx(high, abs=settle.TRIP_STEP * 1.01)
    assert trips.low == pytest.approx(low, abs=settle.TRIP_STEP * 1.01)
    assert trips.high >= high and trips.low <= low


def test_trip_beyond_ramp_fails():
    table, switch = trip_table(0.4700, 0.5400)
    with pytest.raises(loopmeas.MeasureError):
        settle.trip_points(table, VDD, switch)


def test_trip_record_missing_flag_fails():
    table, switch = trip_table(0.48, 0.52)
    del table["v(xdut.below)"]
    with pytest.raises(loopmeas.MeasureError):
        settle.trip_points(table, VDD, switch)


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
    settings = {"vdd": VDD, "treset": 100e-9, "co": CO, "cload": CLOAD, "vin": VIN, "iload": ILOAD}
    return columns, settings


def test_code_differs_from_preset_at_release_fails():
    columns, settings = run_table([0] * 60, preset=0)
    with pytest.raises(loopmeas.MeasureError, match="PRESET"):
        settle.summarize(columns, settings, preset=12)


def test_kick_at_release_is_not_a_missed_preset():
    # VOUT beyond a trip point at release: CODE shows the kick (half of 12) from the first edge
    columns, settings = run_table([6, 6, 11] + [11] * 57, preset=12)
    summary = settle.summarize(columns, settings, preset=12)
    assert summary.code_end == 11 and not summary.code_held_through


def test_summary_of_held_run():
    columns, settings = run_table([12] * 60, preset=12)
    summary = settle.summarize(columns, settings, preset=12)
    assert summary.code_end == 12 and summary.code_held_through
    assert summary.v_inf == pytest.approx(0.5, abs=1e-6)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "loop.txt").write_text("time v(vout)\n0 0.5\n1e-9 half\n2e-9 0.5\n")
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_table(tmp_path / "loop.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_table(tmp_path / "loop.txt")


def test_secant_finds_equilibrium_with_offset_current():
    # delivered = g (VIN - V) + offset; one run alone overestimates G, two find it
    conductance, offset = 0.9e-3, 20e-6
    final = VIN - (ILOAD - offset) / conductance

    def run(mean):
        delivered = conductance * (VIN - mean) + offset
        single = VIN - ILOAD / (delivered / (VIN - mean))
        return record(single, vout_mean=mean, delivered=delivered)

    first, second = run(0.500), run(0.506)
    assert abs(second.v_inf - final) > 1e-3
    refined = settle.secant(second, first, ILOAD, CLOAD)
    assert refined.v_inf == pytest.approx(final, abs=1e-6)
    assert refined.tau == pytest.approx(CLOAD / conductance, rel=1e-6)
    # in the other order the line is the same
    assert settle.secant(first, second, ILOAD, CLOAD).v_inf == pytest.approx(final, abs=1e-6)


def test_secant_needs_the_same_code():
    first = record(0.51, code=11, vout_mean=0.500, delivered=0.21e-3)
    second = record(0.52, code=12, vout_mean=0.506, delivered=0.20e-3)
    assert settle.secant(second, first, ILOAD, CLOAD).v_inf == pytest.approx(0.52)


def test_not_settled_while_equilibrium_lies_beyond_a_trip():
    # the code held and V_inf stayed, but the loop would still leave: one more run
    decision = settle.decide(record(TRIPS.high + 0.5e-3), TRIPS, previous_v_inf=TRIPS.high + 0.2e-3, restarts=1)
    assert not decision.done
    assert decision.vstart < TRIPS.high


def test_just_beyond_a_trip_starts_just_inside_it():
    # V_inf 0.15 mV past the high trip with a 7.5 us pole: the path meets the
    # trip 0.5 us after a point only 0.01 mV inside it
    decision = settle.decide(record(TRIPS.high + 0.15e-3, tau=7.5e-6), TRIPS, previous_v_inf=0.5, restarts=0)
    assert TRIPS.high - 0.02e-3 < decision.vstart < TRIPS.high


def test_counting_runs_stop_at_the_run_limit():
    moving = record(None, code=16, count=11, held=2, through=False, vout_end=0.478)
    assert not settle.decide(moving, TRIPS, 0.5, restarts=0, runs=settle.MAX_RUNS - 1).done
    assert settle.decide(moving, TRIPS, 0.5, restarts=0, runs=settle.MAX_RUNS).done


def test_held_beyond_a_trip_on_the_path_to_it_is_settled():
    # the run started 0.5 us before the high trip, VOUT met it and the code held
    decision = settle.decide(record(TRIPS.high + 0.5e-3), TRIPS, previous_v_inf=TRIPS.high + 0.2e-3,
                             restarts=2, towards="high")
    assert decision.done
    assert decision.reason.startswith("settled at the high trip point")


def test_held_far_beyond_a_trip_on_the_path_to_it_is_not_settled():
    # a frozen counter holds its code 30 mV past the trip point: beyond the bench's 1 mV
    decision = settle.decide(record(TRIPS.high + 1.5e-3), TRIPS, previous_v_inf=TRIPS.high + 1.5e-3,
                             restarts=2, towards="high")
    assert not decision.done


def test_held_beyond_a_trip_with_a_flag_set_is_not_settled():
    # the comparator tripped and the code did not move: the counter ignored it
    decision = settle.decide(record(TRIPS.high + 0.5e-3, flagged=True), TRIPS, previous_v_inf=TRIPS.high + 0.2e-3,
                             restarts=2, towards="high")
    assert not decision.done


@pytest.mark.parametrize("flag", ["above", "below"])
def test_flag_at_an_edge_is_recorded(flag):
    columns, settings = run_table([12] * 60, preset=12)
    time = columns["time"]
    columns[f"v(xdut.{flag})"] = np.where((time > 500e-9) & (time < 520e-9), VDD, 0.0)
    assert settle.summarize(columns, settings, preset=12).flagged
    assert not settle.summarize(*run_table([12] * 60, preset=12), preset=12).flagged


def test_held_beyond_the_other_trip_is_not_settled():
    # a path towards the low trip says nothing of the high one
    decision = settle.decide(record(TRIPS.high + 0.5e-3), TRIPS, previous_v_inf=TRIPS.high + 0.2e-3,
                             restarts=2, towards="low")
    assert not decision.done
    assert decision.towards == "high"


def test_code_moved_on_the_path_to_a_trip_is_not_settled():
    decision = settle.decide(record(TRIPS.low - 2e-3, preset=12, code=13, held=30, through=False),
                             TRIPS, previous_v_inf=TRIPS.low - 2e-3, restarts=2, towards="low")
    assert not decision.done


# trip points shared by the points of one corner and sample

HEADER = """* tt iload=0.001 vin=0.7 sample 1
.lib models.lib mos_tt_mismatch
.option seed=1 method=gear
.temp 27
.param vdd=1.2
.param vin=0.7
.param iload=0.001
"""


def test_trips_key_ignores_vin_and_load_alone():
    key = settle.trips_key(HEADER, "cells")
    other_point = HEADER.replace("vin=0.7", "vin=0.8").replace("iload=0.001", "iload=0.0002")
    assert settle.trips_key(other_point, "cells") == key
    assert settle.trips_key(HEADER.replace("seed=1", "seed=2"), "cells") != key
    assert settle.trips_key(HEADER.replace("vdd=1.2", "vdd=1.08"), "cells") != key
    assert settle.trips_key(HEADER.replace(".temp 27", ".temp 70"), "cells") != key
    assert settle.trips_key(HEADER, "cells changed") != key


def test_shared_trips_found_once(tmp_path):
    calls = []

    def find():
        calls.append(1)
        return settle.Trips(low=0.4794, high=0.5191)

    first, shared_first = settle.shared_trips(tmp_path, "k", find)
    second, shared_second = settle.shared_trips(tmp_path, "k", find)
    assert len(calls) == 1
    assert (shared_first, shared_second) == (False, True)
    assert (second.low, second.high) == (0.4794, 0.5191)


def test_shared_trips_garbled_record_fails(tmp_path):
    (tmp_path / "k.txt").write_text("low = 0.48\n")
    with pytest.raises(settle.MeasureError):
        settle.shared_trips(tmp_path, "k", lambda: settle.Trips(low=0.48, high=0.52))


def test_shared_trips_failure_leaves_no_record(tmp_path):
    def find():
        raise settle.MeasureError("BELOW never set")

    with pytest.raises(settle.MeasureError):
        settle.shared_trips(tmp_path, "k", find)
    assert not (tmp_path / "k.txt").exists()


def test_counting_run_goes_on_in_a_shorter_run():
    moving = record(None, code=16, count=11, held=2, through=False, vout_end=0.478)
    assert settle.decide(moving, TRIPS, 0.5, restarts=0, runs=1).goes_on
    assert not settle.decide(record(0.5100), TRIPS, previous_v_inf=0.5, restarts=0).goes_on


def test_not_settled_with_fewer_held_cycles_than_judged():
    # a shorter run that held 35 cycles can't give the 50 judged ones
    decision = settle.decide(record(0.5042, held=35), TRIPS, previous_v_inf=0.5038, restarts=1)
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
