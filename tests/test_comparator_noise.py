"""Known answers and bad inputs of scripts/comparator_noise.py."""

import math
import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import comparator_noise as cn  # noqa: E402

LOG = """Circuit: window comparator: input-referred noise of both comparators
temp_c = 27
tedge               =  6.520926e-08
psmean              =  3.039943e-01 from=  6.520930e-08 to=  6.603903e-08
density_v2hz_52 = 1E-15
gm_us_52 = 250
id_ua_52 = 35.7457
tint_ns_52 = 2
sigma_uv_52 = 500
density_v2hz_48 = 4E-16
gm_us_48 = 500
tint_ns_48 = 0.5
sigma_uv_48 = 632.456
"""

# 4kT at 27 C over gm = 250 uS and T_int = 2 ns
THERMAL_52 = math.sqrt(4 * 1.380649e-23 * 300.15 / (250e-6 * 2e-9))


def test_sigma_of_known_density_and_time():
    assert cn.decision_sigma(1e-15, 2e-9) == pytest.approx(0.5e-3, rel=1e-9)
    assert cn.decision_sigma(4e-15, 2e-9) == pytest.approx(1e-3, rel=1e-9)
    assert cn.decision_sigma(1e-15, 0.5e-9) == pytest.approx(1e-3, rel=1e-9)
    assert cn.decision_sigma(0.0, 1e-9) == 0.0


def test_thermal_cross_check_of_known_gm():
    assert cn.thermal_sigma(250e-6, 2e-9, 27) == pytest.approx(THERMAL_52, rel=1e-9)
    assert THERMAL_52 == pytest.approx(182.0e-6, rel=1e-3)
    assert cn.thermal_sigma(250e-6, 2e-9, 27, gamma=4) == pytest.approx(2 * THERMAL_52, rel=1e-9)
    assert cn.thermal_sigma(1e-3, 2e-9, 27) == pytest.approx(THERMAL_52 / 2, rel=1e-9)


def test_both_comparators_from_the_log():
    noise = cn.comparator_noise(LOG)
    assert noise["high"]["sigma"] == pytest.approx(0.5e-3, rel=1e-9)
    assert noise["low"]["sigma"] == pytest.approx(math.sqrt(4e-16 / 1e-9), rel=1e-9)
    assert noise["high"]["t_int"] == pytest.approx(2e-9)
    assert noise["high"]["gm"] == pytest.approx(250e-6)
    assert noise["high"]["sigma_4kt"] == pytest.approx(THERMAL_52, rel=1e-9)
    assert noise["high"]["gamma"] == pytest.approx((0.5e-3 / THERMAL_52) ** 2, rel=1e-9)


def test_trip_probability_at_three_sigma():
    assert cn.trip_probability(3.0, 1e3) == pytest.approx(1.3499e-3, rel=1e-4)
    assert cn.trip_probability(1e3, 3.0) == pytest.approx(1.3499e-3, rel=1e-4)
    assert cn.trip_probability(3.0, 3.0) == pytest.approx(2 * 1.3499e-3, rel=1e-4)
    assert cn.trip_probability(math.inf, math.inf) == 0.0


def test_unequal_margins_in_either_order_give_the_same_sum():
    assert cn.trip_probability(2.5, 4.0) == pytest.approx(cn.trip_probability(4.0, 2.5), rel=1e-12)
    assert cn.trip_probability(2.5, 4.0) == pytest.approx(6.2097e-3 + 3.1671e-5, rel=1e-4)


def test_negative_margin_trips_more_often_than_not():
    assert cn.trip_probability(-1.0, 1e3) > 0.5
    assert cn.trip_probability(1e3, -0.1) > 0.5
    assert cn.trip_probability(-5.0, -5.0) == 1.0


def test_margin_in_sigmas():
    assert cn.margin_sigma(1.5e-3, 0.5e-3) == pytest.approx(3.0)
    assert cn.margin_sigma(-1e-3, 0.5e-3) == pytest.approx(-2.0)
    with pytest.raises(cn.NoiseError):
        cn.margin_sigma(1e-3, 0.0)
    with pytest.raises(cn.NoiseError):
        cn.margin_sigma(1e-3, math.nan)


def test_mean_time_between_trips():
    assert cn.mean_time_between_trips(1e-3) == pytest.approx(20e-6)
    assert cn.mean_time_between_trips(1e-3, period=10e-9) == pytest.approx(10e-6)
    assert cn.mean_time_between_trips(0.0) == math.inf
    with pytest.raises(cn.NoiseError):
        cn.mean_time_between_trips(1.5)
    with pytest.raises(cn.NoiseError):
        cn.mean_time_between_trips(math.nan)


def test_missing_figure_fails():
    with pytest.raises(cn.NoiseError, match="no density_v2hz_48"):
        cn.comparator_noise(LOG.replace("density_v2hz_48 = 4E-16\n", ""))
    with pytest.raises(cn.NoiseError, match="no tint_ns_52"):
        cn.comparator_noise(LOG.replace("tint_ns_52 = 2\n", "tint_ns_52 = \n"))
    with pytest.raises(cn.NoiseError, match="no temp_c"):
        cn.comparator_noise(LOG.replace("temp_c = 27\n", ""))


def test_garbled_nan_or_negative_figure_fails():
    with pytest.raises(cn.NoiseError, match="gm_us_52"):
        cn.comparator_noise(LOG.replace("gm_us_52 = 250", "gm_us_52 = 2.5.0"))
    with pytest.raises(cn.NoiseError, match="density_v2hz_52"):
        cn.comparator_noise(LOG.replace("density_v2hz_52 = 1E-15", "density_v2hz_52 = nan"))
    with pytest.raises(cn.NoiseError, match="density_v2hz_52"):
        cn.comparator_noise(LOG.replace("density_v2hz_52 = 1E-15", "density_v2hz_52 = inf"))
    with pytest.raises(cn.NoiseError, match="negative"):
        cn.comparator_noise(LOG.replace("density_v2hz_48 = 4E-16", "density_v2hz_48 = -4E-16"))
    with pytest.raises(cn.NoiseError, match="not positive"):
        cn.comparator_noise(LOG.replace("tint_ns_48 = 0.5", "tint_ns_48 = 0"))


def test_missing_log_and_ngspice_error_fail(tmp_path):
    with pytest.raises(cn.NoiseError, match="missing log"):
        cn.read_log(tmp_path / "run.log")
    log = tmp_path / "run.log"
    log.write_text(LOG + "Error: Noise simulation is not (yet) supported with 'option KLU'.\n")
    with pytest.raises(cn.NoiseError, match="KLU"):
        cn.read_log(log)
    log.write_text(LOG)
    assert cn.comparator_noise(cn.read_log(log))["high"]["sigma"] == pytest.approx(0.5e-3)


def fake_ngspice(folder, text, status=0):
    """A stand-in for ngspice on PATH that prints text and exits with status."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "log.txt").write_text(text)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{folder / 'log.txt'}'\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return folder


@pytest.fixture
def files(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", str(tmp_path / "pdk")))
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt window_comparator SIG REF CLK HI LO VDD VSS\n.ends\n")
    return header, netlist


def test_sigma_for_writes_the_deck_and_reads_both_sigmas(tmp_path, monkeypatch, files):
    header, netlist = files
    bin_folder = fake_ngspice(tmp_path / "bin", LOG)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    high, low = cn.sigma_for(header, netlist, tmp_path / "run")
    assert high == pytest.approx(0.5e-3)
    assert low == pytest.approx(math.sqrt(4e-16 / 1e-9))
    deck = (tmp_path / "run" / "run.sp").read_text().splitlines()
    assert deck[1] == f".include {header.resolve()}"
    assert deck[2] == f".include {netlist.resolve()}"
    # the cell comes from the netlist alone
    assert not any(line.startswith(".subckt window_comparator") for line in deck)
    assert ".option sparse" in deck
    assert not any("klu" in line.lower() for line in deck if not line.startswith("*"))
    assert (tmp_path / "run" / ".spiceinit").is_file()


def test_sigma_for_fails_on_ngspice_failure_and_bad_figures(tmp_path, monkeypatch, files):
    header, netlist = files
    failing = fake_ngspice(tmp_path / "failing", LOG, status=1)
    monkeypatch.setenv("PATH", f"{failing}:{os.environ['PATH']}")
    with pytest.raises(cn.NoiseError, match="ngspice failed"):
        cn.sigma_for(header, netlist, tmp_path / "run1")
    negative = fake_ngspice(tmp_path / "negative", LOG.replace("= 1E-15", "= -1E-15"))
    monkeypatch.setenv("PATH", f"{negative}:{os.environ['PATH']}")
    with pytest.raises(cn.NoiseError, match="negative"):
        cn.sigma_for(header, netlist, tmp_path / "run2")
    short = fake_ngspice(tmp_path / "short", LOG.split("density_v2hz_48")[0])
    monkeypatch.setenv("PATH", f"{short}:{os.environ['PATH']}")
    with pytest.raises(cn.NoiseError, match="no density_v2hz_48"):
        cn.sigma_for(header, netlist, tmp_path / "run3")


def test_report_names_its_generator_and_every_corner(tmp_path):
    logs = {}
    for corner in ("tt", "slow", "fast"):
        logs[corner] = tmp_path / f"{corner}.log"
        logs[corner].write_text(LOG)
    lines = cn.report(logs)
    assert "make comparator-noise" in lines[0]
    assert "tt sigma_uv_52 = 500.0" in lines
    assert "fast sigma_uv_48 = 632.5" in lines
    assert sum(line.startswith("slow gamma_") for line in lines) == 2
    assert cn.main(["report", "tt=" + str(tmp_path / "absent.log")]) == 1
    assert cn.main(["report", str(logs["tt"])]) == 1


def test_log10_probability_matches_the_tail_and_stays_finite():
    assert cn.log10_trip_probability(3.0, 50.0) == pytest.approx(math.log10(1.3499e-3), abs=1e-3)
    assert cn.log10_trip_probability(50.0, 3.0) == cn.log10_trip_probability(3.0, 50.0)
    # 40 sigma either side: the tail underflows, its logarithm does not
    wide = cn.log10_trip_probability(40.0, 40.0)
    assert math.isfinite(wide) and wide == pytest.approx(math.log10(2) - 349.4, abs=0.2)
    # the asymptote meets the exact tail where it takes over
    assert cn.log10_tail(30.0) == pytest.approx(math.log10(cn.tail(30.0)), abs=0.01)
    with pytest.raises(cn.NoiseError):
        cn.log10_trip_probability(float("nan"), 3.0)
