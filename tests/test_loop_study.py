"""Known answers of the loop difference-equation model."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop_study as ls  # noqa: E402

NAN = float("nan")


def test_fixed_code_settles_at_vin_minus_i_over_g():
    # 20 units of 50 uS are 1 mS, so 0.3 mA drops 0.3 V from 0.75 V
    plant = ls.Plant(vin=0.75)
    vout, _ = ls.simulate(plant, ls.Law(), lambda t: 0.3e-3, 4000, 0.5, 0, fixed_code=20)
    assert vout[-1] == pytest.approx(0.45, abs=20e-6)


def test_gate_current_adds_to_the_unit_current():
    # 20 units at 2 uA each carry 40 uA of the 0.3 mA load
    plant = ls.Plant(vin=0.75, i_gate=2e-6)
    vout, _ = ls.simulate(plant, ls.Law(), lambda t: 0.3e-3, 4000, 0.5, 0, fixed_code=20)
    assert vout[-1] == pytest.approx(0.49, abs=20e-6)
    assert plant.settled_vout(20, 0.3e-3) == pytest.approx(0.49, abs=1e-9)


def test_output_time_constant_is_c_over_g():
    # tau = 5 nF / 1 mS = 5 us = 250 cycles
    plant = ls.Plant(vin=0.75)
    vout, _ = ls.simulate(plant, ls.Law(), lambda t: 0.3e-3, 250, 0.5, 0, fixed_code=20)
    ratio = (vout[250] - 0.45) / (0.5 - 0.45)
    assert ratio == pytest.approx(math.exp(-1), abs=2e-3)


def test_load_discharges_output_at_i_over_c():
    # 1 mA on 5 nF for 1 us with every unit off: 200 mV down
    vout, _ = ls.simulate(ls.Plant(), ls.Law(), lambda t: 1e-3, 50, 0.5, 0, fixed_code=0)
    assert vout[50] == pytest.approx(0.3, abs=1e-9)


def test_ramp_load_edges():
    load = ls.ramp_load(0.2e-3, 0.8e-3, 1e-6)
    assert load(1e-6) == pytest.approx(0.2e-3)
    assert load(1.05e-6) == pytest.approx(0.5e-3)
    assert load(1.1e-6) == pytest.approx(0.8e-3)


def test_counter_clamps_code():
    counter = ls.Counter(ls.Law(), 0)
    assert counter.step(True, False) == 0
    counter = ls.Counter(ls.Law(), 85)
    assert counter.step(False, True) == 127
    counter = ls.Counter(ls.Law(), 127)
    assert counter.step(False, True) == 127
    assert counter.step(False, False) == 127


def test_unclamped_counter_wraps():
    assert ls.Counter(ls.Law(clamp=False), 0).step(True, False) == 127
    assert ls.Counter(ls.Law(clamp=False), 85).step(False, True) == 1


def test_counter_kick_uses_count_after_the_step():
    counter = ls.Counter(ls.Law(), 40)
    assert counter.step(False, True) == 41 + 20
    assert counter.step(False, False) == 41
    assert counter.step(True, True) == 41


def test_counter_down_rate():
    counter = ls.Counter(ls.Law(), 10)
    for _ in range(32):
        counter.step(True, False)
    assert counter.step(False, False) == 6

    counter = ls.Counter(ls.Law(down_interval=16, halving_span=0, restart=False), 10)
    for _ in range(3):
        counter.step(True, False)
        counter.step(False, False)
    assert counter.count == 9

    counter = ls.Counter(ls.Law(), 10)
    for _ in range(3):
        counter.step(True, False)
        counter.step(False, False)
    assert counter.count == 7


def test_judge_figures_of_a_known_dip():
    # VOUT dips to 0.44 V over cycles 10 to 20, the code moves at cycle 25
    vout = [0.5] * 200
    for n in range(10, 21):
        vout[n] = 0.44
    codes = [30] * 25 + [31] * 175
    outcome = ls.judge(vout, codes, 5)
    assert outcome.undershoot_mv == pytest.approx(60.0)
    assert outcome.overshoot_mv == pytest.approx(0.0, abs=1e-9)
    assert outcome.in_window_us == pytest.approx((21 - 5) * 0.02)
    assert outcome.settle_us == pytest.approx((25 - 5) * 0.02)
    assert outcome.final_us == pytest.approx((25 - 5) * 0.02)


def test_judge_overshoot_sign_and_no_hold():
    vout = [0.5, 0.53, 0.55, 0.5] * 40
    codes = list(range(160))
    outcome = ls.judge(vout, codes, 0)
    assert outcome.overshoot_mv == pytest.approx(50.0)
    assert outcome.undershoot_mv == pytest.approx(0.0, abs=1e-9)
    assert math.isnan(outcome.settle_us) and math.isnan(outcome.final_us)


def test_worst_is_independent_of_order():
    plant = ls.Plant()
    early = ls.Outcome(30.0, 10.0, 1.0, 2.0, 2.0)
    late = ls.Outcome(20.0, 15.0, 3.0, NAN, NAN)
    for order in ((early, late), (late, early)):
        worst = ls.Worst()
        for outcome in order:
            worst.add(outcome, plant)
        assert worst.undershoot_mv == 30.0
        assert worst.overshoot_mv == 15.0
        assert worst.in_window_us == 3.0
        assert math.isinf(worst.settle_us)
        assert worst.unsettled == 1


def test_unclamped_law_locks_up_at_light_load():
    # ABOVE at N = 0 wraps to code 127 and VOUT runs towards VIN
    plant = ls.Plant(vin=0.8)
    runs = {}
    for clamp in (True, False):
        vout, codes = ls.simulate(plant, ls.Law(clamp=clamp), lambda t: 0.2e-3, 1500, 0.56, 1)
        runs[clamp] = (vout, ls.judge(vout, codes, 0))
    assert runs[True][1].settled()
    assert not runs[False][1].settled()
    assert runs[False][0][-1] > 0.65


def test_plain_counter_rings_after_the_reverse_step():
    plant = ls.Plant(vin=0.8, co_scale=0.9, latency=2)
    plain = ls.run_step(plant, ls.Law(kick_shift=0, down_interval=1, halving_span=0),
                        reverse=True)
    chosen = ls.run_step(plant, ls.Law(), reverse=True)
    assert math.isnan(plain.final_us)
    assert chosen.final_us < 10


def test_fine_sweep_finds_a_load_without_code():
    plain = ls.Plant(vin=0.8, co_scale=1.1)
    largest, missing = ls.fine_load_sweep(plain)
    assert missing == []
    assert 0.020 < largest < 0.040

    # 15 uA per unit pushes the step past the 40 mV window
    leaky = ls.Plant(vin=0.8, co_scale=1.1, i_gate=15e-6)
    largest, missing = ls.fine_load_sweep(leaky)
    assert largest > 0.040
    assert missing


@pytest.mark.parametrize("bad", [
    dict(latency=3), dict(co_scale=0.0), dict(transfer=1.5), dict(vin=0.4), dict(i_gate=-1e-6),
])
def test_invalid_plant_is_refused(bad):
    with pytest.raises(ValueError):
        ls.Plant(**bad)


def test_invalid_law_and_inputs_are_refused():
    with pytest.raises(ValueError):
        ls.Law(down_interval=3)
    with pytest.raises(ValueError):
        ls.Counter(ls.Law(), 128)
    with pytest.raises(ValueError):
        ls.judge([0.5] * 10, [1] * 10, 10)
    with pytest.raises(ValueError):
        ls.judge([], [], 0)
