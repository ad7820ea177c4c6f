"""Known answers and bad inputs of scripts/comparator_offset.py."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import comparator_offset as co  # noqa: E402

HEADER = """window comparator: input offset by slow ramp
* corner tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerCAP.lib cap_typ
.temp 27
"""

LOG = """Circuit: window comparator: input offset by slow ramp
tfirst              =  5.205483e-09
vup                 =  6.438481e-04
ista                =  -6.8e-06 from=  1.45e-07 to=  2.25e-07
offset_up_mv = 0.75
offset_down_mv = 0.25
offset_mv = 0.5
hysteresis_mv = 0.5
"""


def test_mismatch_section_and_seed_replace_the_corner_section():
    deck = co.mismatch_deck(HEADER, 7)
    lines = deck.splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in lines
    assert lines[lines.index(".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch") + 1] == ".option seed=7"
    # the high-voltage section is left alone
    assert ".lib /kit/models/cornerMOShv.lib mos_tt" in lines
    fast = co.mismatch_deck(HEADER.replace("mos_tt", "mos_ff"), 3)
    assert "cornerMOSlv.lib mos_ff_mismatch" in fast


def test_deck_without_or_with_two_mos_sections_fails():
    with pytest.raises(co.OffsetError, match="one cornerMOSlv.lib"):
        co.mismatch_deck("title\n.temp 27\n", 1)
    doubled = HEADER + ".lib /kit/models/cornerMOSlv.lib mos_ss\n"
    with pytest.raises(co.OffsetError, match="found 2"):
        co.mismatch_deck(doubled, 1)
    with pytest.raises(co.OffsetError):
        co.mismatch_deck(HEADER.replace("mos_tt\n", "mos_tt_mismatch\n", 1), 1)


def test_sample_is_the_mean_of_both_ramps_and_hysteresis_is_up_minus_down():
    sample = co.sample_figures(LOG)
    assert sample["offset_mv"] == pytest.approx(0.5)
    assert sample["hysteresis_mv"] == pytest.approx(0.5)
    swapped = co.sample_figures("offset_up_mv = 0.25\noffset_down_mv = 0.75\n")
    assert swapped["hysteresis_mv"] == pytest.approx(-0.5)
    assert swapped["offset_mv"] == pytest.approx(0.5)


def test_sigma_mean_and_worst_of_known_offsets():
    summary = co.summarize([1.0, -1.0, 1.0, -1.0])
    assert summary["offset_mean_mv"] == pytest.approx(0.0)
    assert summary["offset_sigma_mv"] == pytest.approx(math.sqrt(4 / 3))
    shifted = co.summarize([2.5, 0.5])
    assert shifted["offset_mean_mv"] == pytest.approx(1.5)
    assert shifted["offset_sigma_mv"] == pytest.approx(math.sqrt(2))
    assert shifted["samples"] == 2


def test_worst_keeps_its_sign_in_either_order():
    values = [0.5, -2.0, 1.0]
    for order in (values, list(reversed(values))):
        summary = co.summarize(order)
        assert summary["offset_worst_mv"] == -2.0
        assert summary["offset_min_mv"] == -2.0
        assert summary["offset_max_mv"] == 1.0
    assert co.summarize([-1.5, 1.6])["offset_worst_mv"] == 1.6
    assert co.summarize([1.6, -1.5])["offset_worst_mv"] == 1.6


def test_one_sample_gives_no_sigma():
    with pytest.raises(co.OffsetError, match="at least two"):
        co.summarize([0.3])


def test_garbled_figure_fails():
    with pytest.raises(co.OffsetError, match="offset_up_mv"):
        co.sample_figures(LOG.replace("offset_up_mv = 0.75", "offset_up_mv = 0.7.5"))
    with pytest.raises(co.OffsetError, match="offset_down_mv"):
        co.sample_figures(LOG.replace("offset_down_mv = 0.25", "offset_down_mv = nan"))


def test_missing_threshold_fails():
    with pytest.raises(co.OffsetError, match="no offset_down_mv"):
        co.sample_figures(LOG.replace("offset_down_mv = 0.25\n", "offset_down_mv = \n"))


def test_missing_log_and_ngspice_error_fail(tmp_path):
    with pytest.raises(co.OffsetError, match="missing log"):
        co.read_log(tmp_path / "seed1" / "run.log")
    log = tmp_path / "run.log"
    log.write_text(LOG + "Error: measure  thi  when : out of interval\n")
    with pytest.raises(co.OffsetError, match="out of interval"):
        co.read_log(log)
    log.write_text(LOG)
    assert co.sample_figures(co.read_log(log))["offset_mv"] == pytest.approx(0.5)


def test_reduce_command_fails_on_a_missing_log(tmp_path, capsys):
    good = tmp_path / "good.log"
    good.write_text(LOG)
    assert co.main(["reduce", str(good), str(tmp_path / "absent.log")]) == 1
    assert "missing log" in capsys.readouterr().err
    other = tmp_path / "other.log"
    other.write_text(LOG.replace("0.75", "1.75").replace("0.25", "1.25"))
    assert co.main(["reduce", str(good), str(other)]) == 0
    out = capsys.readouterr().out
    assert "offset_mean_mv = 1" in out
    assert "offset_sigma_mv = 0.7071" in out
