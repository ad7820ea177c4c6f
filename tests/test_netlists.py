import re
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"


def nets(text):
    """Each subcircuit's nets by name as written: ports, device terminals and XSPICE vectors."""
    found, name = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = re.sub(r"\s\$\s.*", "", line).replace("[", " ").replace("]", " ").split()
        words = [word for word in words if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            name = words[1]
            found[name] = set(words[2:])
        elif first.startswith(".ends"):
            name = None
        elif name and first[0] in "xa":
            found[name] |= {word.lstrip("~") for word in words[1:-1]}
        elif name and first[0] in "rclvi":
            found[name] |= set(words[1:3])
    if not found:
        raise ValueError("no subcircuit")
    return found


def case_clashes(text):
    """Pairs of a subcircuit's net names that ngspice reads as one net."""
    clashes = []
    for subckt, names in nets(text).items():
        folded = {}
        for net in sorted(names):
            folded.setdefault(net.lower(), []).append(net)
        clashes += [(subckt, spellings) for spellings in folded.values() if len(spellings) > 1]
    return clashes


def test_a_buffer_on_its_own_port_is_a_clash():
    text = """.subckt top CLK VDD VSS
XCKB clk CLK VDD VSS sg13g2_buf_4  $ drives the network
XCMP vout ref clk out VDD VSS comparator
.ends top
"""
    assert case_clashes(text) == [("top", ["CLK", "clk"])]


def test_names_apart_are_no_clash():
    text = """.subckt top CLK VDD VSS
+ OUT
XCKB clk_buffered CLK VDD VSS sg13g2_buf_4
AOUT [d_out] [OUT] to_analog
.ends top
"""
    assert case_clashes(text) == []


def test_vectors_and_continuations_are_read():
    text = """.subckt top CLK
+ Code0
AOUT [d_cken ~d_c0]
+ [cken code0] to_analog
.ends top
"""
    assert case_clashes(text) == [("top", ["Code0", "code0"])]


def test_text_without_a_subcircuit_fails():
    with pytest.raises(ValueError):
        case_clashes("* only a comment\nR1 a b 1k\n")


@pytest.mark.parametrize("path", sorted(CIRCUITS.glob("*.spice")), ids=lambda path: path.name)
def test_no_net_of_a_circuit_is_joined_by_case(path):
    assert case_clashes(path.read_text()) == []
