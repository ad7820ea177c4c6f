"""Budget checks, corner table and record sections of scripts/crossings.py."""

import sys
from pathlib import Path

import pytest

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


# sections of the record

BLOCKS, REGULATION = cx.SECTIONS["blocks"], cx.SECTIONS["regulation"]


def test_each_target_rewrites_only_its_own_section(tmp_path):
    out = tmp_path / "crossings.txt"
    cx.write_section(out, BLOCKS, ["tt comparator met"])
    cx.write_section(out, REGULATION, ["ff_hot_capbcs regulation eff_pct = 88.5"])
    cx.write_section(out, BLOCKS, ["tt comparator MISSED td_hi_ns_52 4.2 > 4", ""])
    text = out.read_text()
    assert text.splitlines()[0] == cx.HEADER
    assert cx.sections(text) == {BLOCKS: ["tt comparator MISSED td_hi_ns_52 4.2 > 4"],
                                 REGULATION: ["ff_hot_capbcs regulation eff_pct = 88.5"]}
    cx.write_section(out, REGULATION, ["ss_cold_capbcs_vdd132 regulation eff_pct = 83.2"])
    assert list(cx.sections(out.read_text())) == [BLOCKS, REGULATION]
    assert "tt comparator MISSED" in out.read_text() and "88.5" not in out.read_text()


def test_record_with_a_line_outside_every_section_fails(tmp_path):
    out = tmp_path / "crossings.txt"
    old = "# Written by scripts/crossings.py from the block decks comparator\ntt comparator met\n"
    out.write_text(old)
    with pytest.raises(ValueError):
        cx.write_section(out, REGULATION, ["ff_hot_capbcs regulation eff_pct = 88.5"])
    assert out.read_text() == old
    out.write_text(f"{cx.HEADER}\n{BLOCKS}\na\n{BLOCKS}\nb\n")
    with pytest.raises(ValueError):
        cx.sections(out.read_text())


def test_committed_record_holds_both_sections():
    found = cx.sections((ROOT / "results/crossings.txt").read_text())
    assert list(found) == [BLOCKS, REGULATION]
    assert any(line.endswith(" met") for line in found[BLOCKS])
    for name in cx.regulation_crossings.CROSSINGS:
        assert any(line.startswith(f"{name} regulation efficiency ") for line in found[REGULATION])


def test_failed_regulation_run_keeps_the_record(tmp_path, monkeypatch, capsys):
    out = tmp_path / "crossings.txt"
    cx.write_section(out, BLOCKS, ["tt comparator met"])
    before = out.read_text()

    def failed(names, build, jobs):
        raise cx.MeasureError("ff_hot_capbcs: settle.py exited 1, settle: ngspice failed")

    monkeypatch.setattr(cx.regulation_crossings, "record", failed)
    assert cx.main(["regulation", "--out", str(out), "--build", str(tmp_path)]) == 1
    assert out.read_text() == before
    assert "ngspice failed" in capsys.readouterr().err

    monkeypatch.setattr(cx.regulation_crossings, "record", lambda names, build, jobs: [f"{n} regulation" for n in names])
    assert cx.main(["regulation", "--out", str(out), "--build", str(tmp_path)]) == 0
    found = cx.sections(out.read_text())
    assert found[BLOCKS] == ["tt comparator met"]
    assert found[REGULATION] == [f"{name} regulation" for name in cx.regulation_crossings.CROSSINGS]
