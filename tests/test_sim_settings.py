import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sim_settings  # noqa: E402
from loopmeas import MeasureError  # noqa: E402

PERIOD = 20e-9
CYCLES = 60


def table(current_scale=1.0, vout_shift=0.0, crowded=False):
    # supply currents peak after every clock edge, where ngspice crowds its
    # time points, so a plain mean of the samples would weight the peaks
    time = np.linspace(0, CYCLES * PERIOD, 24001)
    if crowded:
        after = (np.arange(CYCLES)[:, None] * PERIOD + np.linspace(0.01e-9, 2e-9, 40)[None, :]).ravel()
        time = np.unique(np.concatenate([time, after]))
    phase = np.mod(time, PERIOD)
    pulse = phase / 3e-9 * np.exp(1 - phase / 3e-9)
    columns = {
        "time": time,
        "v(vout)": 0.5 + vout_shift + 2e-3 * np.sin(2 * np.pi * time / PERIOD),
        "v(clk)": np.where(phase < PERIOD / 2, 0.0, 1.2),
        "i(vvin)": -current_scale * (1e-3 + 4e-3 * pulse),
        "i(vvdd)": -current_scale * (1.5e-4 + 2e-3 * pulse),
    }
    for bit in range(7):
        columns[f"v(code{bit})"] = np.full(len(time), 1.2 * ((92 >> bit) & 1))
    return columns


def difference(candidate):
    return sim_settings.compare(table(), candidate, 10 * PERIOD, 50 * PERIOD)


def test_same_waveform_on_another_grid_has_no_difference():
    crowded = table(crowded=True)
    found = difference(crowded)
    assert abs(found.ivin_pct) < 0.01
    assert abs(found.ivdd_pct) < 0.01
    assert abs(np.mean(crowded["i(vvin)"]) / np.mean(table()["i(vvin)"]) - 1) > 0.01


@pytest.mark.parametrize("percent,kept", [(0.25, True), (0.35, False), (-0.25, True), (-0.35, False)])
def test_current_limit(percent, kept):
    found = difference(table(current_scale=1 + percent / 100))
    assert found.ivin_pct == pytest.approx(percent, abs=1e-6)
    assert found.ivdd_pct == pytest.approx(percent, abs=1e-6)
    assert sim_settings.within_limits(found) is kept


def test_vout_shift_of_a_quarter_millivolt_fails():
    found = difference(table(vout_shift=0.25e-3))
    assert found.vout_mean_mv == pytest.approx(0.25, abs=1e-6)
    assert found.vout_end_mv == pytest.approx(0.25, abs=1e-6)
    assert not sim_settings.within_limits(found)


def test_code_compared_at_every_edge():
    candidate = table()
    candidate["v(code0)"] = np.where(candidate["time"] > 30 * PERIOD, 1.2, 0.0)
    edges = np.arange(1, CYCLES) * PERIOD + PERIOD / 2
    found = sim_settings.compare(table(), candidate, 10 * PERIOD, 50 * PERIOD, edges, 1.2)
    assert found.code_edges == np.count_nonzero(edges > 30 * PERIOD)


@pytest.mark.parametrize("larger_first", [True, False])
def test_worst_is_the_largest_either_way(larger_first):
    small = sim_settings.Difference(0.05, -0.10, 0.01, -0.02, 0)
    large = sim_settings.Difference(-0.28, 0.20, -0.15, 0.12, 2)
    found = sim_settings.worst([large, small] if larger_first else [small, large])
    assert found == large
    mixed = sim_settings.worst([small, sim_settings.Difference(0.01, -0.31, 0.0, 0.0, 0)])
    assert mixed.ivin_pct == 0.05
    assert mixed.ivdd_pct == -0.31
    assert not sim_settings.within_limits(mixed)


def test_window_beyond_a_record_fails():
    short = {name: column[:len(column) // 2] for name, column in table().items()}
    with pytest.raises(MeasureError):
        difference(short)


def write_run(folder, loop_text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("bench_vdd = 1.2\nbench_treset = 1e-07\n")
    if loop_text is not None:
        (folder / "loop.txt").write_text(loop_text)
    return folder


@pytest.mark.parametrize("loop_text", [
    None,
    "",
    "time v(vout)\n0 0.5\n1e-9 abc\n2e-9 0.5\n",
    "time v(vout) i(vvin)\n0 0.5 -1e-3\n1e-9 0.5\n2e-9 0.5 -1e-3\n",
])
def test_missing_or_garbled_table_fails(tmp_path, loop_text):
    folder = write_run(tmp_path / "run", loop_text)
    with pytest.raises(MeasureError):
        sim_settings.load_run(folder, sim_settings.SETTINGS[0])


def test_xtrtol_not_taken_fails(tmp_path):
    folder = write_run(tmp_path / "run", "time v(vout)\n0 0.5\n1e-9 0.5\n2e-9 0.5\n")
    with pytest.raises(MeasureError):
        sim_settings.load_run(folder, sim_settings.SETTINGS[2])
    with open(folder / "run.log", "a") as log:
        log.write("Override trtol to 2 for xspice 'A' devices\n")
    table, settings = sim_settings.load_run(folder, sim_settings.SETTINGS[2])
    assert settings["vdd"] == 1.2


def test_settings_in_a_shared_deck_are_taken_out(tmp_path):
    deck = "title\n.options klu\nR1 a 0 1k\n.tran 1n 10n\n.control\nset xtrtol=2\nrun\n.endc\n"
    assert sim_settings.without_settings(deck) == "title\nR1 a 0 1k\n.tran 1n 10n\n.control\nrun\n.endc\n"
    for name, text in (("baseline", deck), ("klu", deck.replace("R1 a 0 1k", "R1 a 0 2k"))):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.sp").write_text(text)
    with pytest.raises(MeasureError):
        sim_settings.same_deck(tmp_path / "klu", tmp_path / "baseline")
