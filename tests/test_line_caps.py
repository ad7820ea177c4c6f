import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import line_caps  # noqa: E402


def netlist(scale=1.0, skip=None, extra=()):
    """Every gate line and plate with a capacitor to VSS of a known size, NA and NB of each segment coupled."""
    lines = [".subckt sc_array VIN VOUT", "X0 VOUT NB6 xs6_top VOUT sg13_lv_nmos w=2u l=0.13u"]
    index = 0
    for k in range(line_caps.SEGMENTS):
        for position, phase in enumerate(line_caps.PHASES):
            net = f"{phase}{k}"
            if net != skip:
                lines.append(f"C{index} {net} VSS {scale * (10 + k + position):g}f")
                index += 1
        lines.append(f"C{index} NA{k} NB{k} 2f")
        lines.append(f"C{index + 1} xs{k}_top xs{k}_bottom {2 ** k * 3:g}f")
        lines.append(f"C{index + 2} xs{k}_bottom VIN {2 ** k * 4e-15:g}")
        index += 3
    return "\n".join([*lines, *extra, ".ends"]) + "\n"


def test_line_and_unit_figures():
    lines, units = line_caps.figures(line_caps.capacitance(netlist()))
    assert lines["PA0"] == pytest.approx(10.0)
    assert lines["NA3"] == pytest.approx(10 + 3 + 2 + 2)
    # NA6 and NB6 with their coupling counted on both, over 64 units
    assert units[6]["nmos_lines"] == pytest.approx((18 + 2 + 19 + 2) / 64)
    assert units[2]["top"] == pytest.approx(3.0)
    assert units[2]["bottom"] == pytest.approx(7.0)


def test_report_ratio_both_ways(tmp_path):
    first, compact = tmp_path / "first.spice", tmp_path / "compact.spice"
    first.write_text(netlist(2.0))
    compact.write_text(netlist(1.0))
    text = line_caps.report(line_caps.read(first), line_caps.read(compact), "first", "compact")
    assert "PA0         20.0        10.0    0.50" in text
    swapped = line_caps.report(line_caps.read(compact), line_caps.read(first), "compact", "first")
    assert "PA0         10.0        20.0    2.00" in swapped


def test_missing_line_fails(tmp_path):
    with pytest.raises(line_caps.WiringError, match="PB4"):
        line_caps.figures(line_caps.capacitance(netlist(skip="PB4")))


def test_garbled_capacitor_and_empty_netlist_fail(tmp_path):
    with pytest.raises(line_caps.WiringError, match="cannot read"):
        line_caps.capacitance(netlist(extra=["C99 PA0 VSS 1x"]))
    with pytest.raises(line_caps.WiringError, match="no capacitor"):
        line_caps.capacitance(".subckt sc_array\n.ends\n")
    assert line_caps.main([str(tmp_path / "none.spice"), str(tmp_path / "none.spice")]) == 1
