"""Budget checks and corner table of scripts/crossings.py."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings as cx  # noqa: E402

GATE = {"first_edge_ns": 70.2, "gated_pulse_ns": 9.99, "held_pulse_ns": 9.98, "off_peak_v": 0.03}


def test_every_crossing_and_deck_is_known():
    table = cx.corner_table()
    for corner in cx.CORNERS:
        assert corner in table
    assert "vdd 1.08 vin 0.7" in table["ff_hot_vdd108"]
    assert "mos ss" in table["ss_cold_capwcs_vdd132"] and "vdd 1.32" in table["ss_cold_capwcs_vdd132"]
    for deck in cx.DECKS:
        assert (ROOT / f"benches/blocks/{deck}.sp").is_file()
        assert cx.checks(deck, "4")


def test_transfer_below_ninety_percent_misses():
    good = {"transfer_048": 0.95, "settle_048": 0.93}
    assert cx.judge("unit_transfer", good, "4") == []
    failures = cx.judge("unit_transfer", dict(good, settle_048=0.89), "4")
    assert failures == ["settle_048 0.89 < 0.9"]


def test_slow_decision_and_wrong_steady_state_miss():
    times = {"td_hi_ns_52": 3.2, "td_lo_ns_52": 3.1, "td_hi_ns_48": 2.7, "td_lo_ns_48": 2.7, "hi_steady": 1e-8}
    assert cx.judge("comparator", times, "4") == []
    assert len(cx.judge("comparator", dict(times, td_lo_ns_48=4.2), "4")) == 1
    assert len(cx.judge("comparator", dict(times, hi_steady=1.1), "4")) == 1


def test_overlap_and_gate_glitch_miss():
    assert cx.judge("segment_overlap", {"gap_min_ps": 35.0}, "4") == []
    assert cx.judge("segment_overlap", {"gap_min_ps": -5.0}, "4") == ["gap_min_ps -5 < 0"]
    assert cx.judge("clock_gate", GATE, "4") == []
    assert len(cx.judge("clock_gate", dict(GATE, off_peak_v=0.6), "4")) == 1
    assert len(cx.judge("clock_gate", dict(GATE, held_pulse_ns=4.0), "4")) == 1


def test_missing_figure_fails():
    assert cx.judge("unit_transfer", {"transfer_048": 0.95}, "4") == ["no figure settle_048"]
    assert cx.judge("unit_current", {}, "4") == ["no figure step_mv_body_vout_wn_4"]
    assert cx.judge("comparator_offset", {}, "4") == ["no figure offset_mv"]


def test_step_row_follows_the_array_width():
    assert cx.switch_width_um() in {f"{w:g}" for w in (2, 3, 4, 6)}
    assert cx.judge("unit_current", {"step_mv_body_vout_wn_4": 33.0}, "4") == ["step_mv_body_vout_wn_4 33 > 32"]
