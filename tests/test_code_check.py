import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "code_check.awk"

SETTLED = """\
trip_low_mv = -20.4
trip_high_mv = 19.75
settle: own code 20, predicted code 17 with V_inf 510.30 mV from the segments
settle: code 18 measured, predicted code 17 with V_inf 507.91 mV
settle: code 17 measured, predicted code 17 with V_inf 510.10 mV
settle: run 0 preset 17 start 510.30 mV, code 17 held 55 cycles, flags at 0 edges, V_inf 510.84 mV: settled, VOUT 0.74 mV from V_inf, which moved 0.73 mV
error_mv = 10.84
"""


def line(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    result = subprocess.run(["awk", "-v", "point=tt_iload_0.0002_vin_0.7", "-f", str(SCRIPT), str(log)],
                            capture_output=True, text=True, check=True)
    return result.stdout.strip()


def figure(text, name):
    return float(text.split(f"{name} = ")[1].split(",")[0])


def test_last_measured_code_against_run_0(tmp_path):
    text = line(tmp_path, SETTLED)
    assert text.startswith("tt_iload_0.0002_vin_0.7: code 17,")
    assert figure(text, "bench_mv") == pytest.approx(510.10)
    assert figure(text, "loop_mv") == pytest.approx(510.84)
    # the loop less the bench, so a bench below the loop is positive
    assert figure(text, "difference_mv") == pytest.approx(0.74)


def test_negative_difference(tmp_path):
    text = line(tmp_path, SETTLED.replace("V_inf 510.84 mV: settled", "V_inf 509.60 mV: settled"))
    assert figure(text, "difference_mv") == pytest.approx(-0.50)


@pytest.mark.parametrize("text,reason", [
    ("", "printed no equilibrium"),
    (SETTLED.replace("settle: run 0", "settle: run 1"), "no run 0"),
    (SETTLED.replace("V_inf 510.84 mV", "V_inf none"), "gave no V_inf"),
    (SETTLED.replace("preset 17", "preset 16"), "another code"),
    (SETTLED.replace("code 17 held", "code 16 held"), "left its code"),
    (SETTLED.replace("code 17 measured", "code 17 measurd"), "another code"),
])
def test_missing_or_garbled_log_gives_no_figures(tmp_path, text, reason):
    result = line(tmp_path, text)
    assert "no figures" in result and reason in result
    assert "difference_mv" not in result
