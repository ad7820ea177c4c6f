"""Loop-level gates on the difference-equation model at the corners' own parameters.

The unit figures are typed in from results/unit_current.txt (deck unit_current at
the fast corner, schematic): I_u = 17.71 uA and g = 56.79 uS at VIN 0.8 V, VOUT 0.5 V.
The model takes g as 4*Co/T with Co +10% (55 uS) and puts the rest of I_u into
I_gate, which overstates the code step slightly.
"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop_study  # noqa: E402

UNIT_CURRENT_FAST = 17.71e-6

FAST = [loop_study.Plant(vin=0.8, co_scale=1.1, latency=latency,
                         i_gate=UNIT_CURRENT_FAST - 4 * 0.25e-12 * 1.1 / 20e-9 * 0.3)
        for latency in (1, 2)]
CORNERS = {
    "tt": [loop_study.Plant(vin=vin, co_scale=1.0, latency=latency)
           for vin in (0.7, 0.8) for latency in (1, 2)],
    "slow": [loop_study.Plant(vin=vin, co_scale=0.9, transfer=0.9, latency=latency)
             for vin in (0.7, 0.8) for latency in (1, 2)],
    "fast": FAST,
}


def test_fast_corner_fine_sweep_keeps_a_code_in_the_window():
    largest_step, missing = loop_study.fine_load_sweep(FAST[0])
    assert missing == []
    assert largest_step <= 0.032


@pytest.mark.parametrize("plant", FAST, ids=lambda plant: f"latency{plant.latency}")
def test_fast_corner_fine_sweep_never_hunts(plant):
    assert loop_study.hunting_loads(plant, loop_study.CHOSEN) == []


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("side", (+1, -1), ids=("from_above", "from_below"))
def test_light_load_approach_settles(corner, side):
    for plant in CORNERS[corner]:
        outcome = loop_study.run_approach(plant, loop_study.CHOSEN, side)
        assert outcome.settled(), plant.label()
        assert not math.isnan(outcome.final_us), plant.label()
