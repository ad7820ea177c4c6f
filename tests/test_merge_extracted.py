"""Known answers and bad inputs of scripts/merge_extracted.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import merge_extracted as me  # noqa: E402


def merged(tmp_path, case, cell="seg"):
    out = tmp_path / "merged.spice"
    code = me.main([str(CASES / case), str(out), "--cell", cell])
    return code, out.read_text() if out.exists() else ""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_three_fingers_become_one_with_m3(tmp_path):
    code, text = merged(tmp_path, "merge_extracted_three.spice")
    assert code == 0
    pmos = [words for words in devices(text) if words[5] == "sg13_lv_pmos"]
    assert len(pmos) == 1
    words = pmos[0]
    assert words[1:5] == ["VIN", "G", "top", "VIN"]
    assert "m=3" in words and "w=2u" in words and "l=0.13u" in words
    # the turned finger's drain and source sizes are swapped back before averaging
    params = dict(word.split("=") for word in words[6:])
    assert float(params["ad"]) == pytest.approx(0.38e-12)
    assert float(params["as"]) == pytest.approx(0.68e-12)


def test_caps_kept_and_summed(tmp_path):
    code, text = merged(tmp_path, "merge_extracted_three.spice")
    assert code == 0
    mim = [words for words in devices(text) if words[3] == "cap_cmim"]
    assert len(mim) == 1 and mim[0][1:3] == ["top", "bottom"] and "m=2" in mim[0]
    wires = {tuple(line.split()[1:3]): float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}
    assert wires == {("G", "top"): pytest.approx(4e-16), ("VIN", "bottom"): pytest.approx(1e-15)}


def test_ports_dummy_and_resistors_kept(tmp_path):
    _, text = merged(tmp_path, "merge_extracted_three.spice")
    assert ".subckt seg VIN VOUT G" in text
    assert any(words[1:5] == ["VOUT"] * 4 and "m=1" in words for words in devices(text))
    assert "Rfloat0 lonely 0 1e15" in text


def test_missing_input_fails(tmp_path):
    assert merged(tmp_path, "no_such_file.spice")[0] == 1


def test_garbled_input_fails(tmp_path):
    assert merged(tmp_path, "merge_extracted_garbled.spice")[0] == 1


def test_wrong_cell_fails(tmp_path):
    assert merged(tmp_path, "merge_extracted_three.spice", cell="sc_array")[0] == 1
