"""Vector tests of rtl/gaubrel_counter.sv in Icarus Verilog."""

import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "gaubrel_counter.sv"
BENCH = ROOT / "tests" / "cases" / "counter_tb.sv"

sys.path.insert(0, str(ROOT / "scripts"))
import loop_study  # noqa: E402


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    work = tmp_path_factory.mktemp("counter")
    image = work / "counter_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), str(RTL)],
                           capture_output=True, text=True)
    assert build.returncode == 0, f"iverilog failed:\n{build.stderr}"

    def run(lines):
        stimulus = work / "stimulus.txt"
        stimulus.write_text("".join(f"{r} {a} {b} {p}\n" for r, a, b, p in lines))
        result = subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus}"],
                                capture_output=True, text=True)
        assert result.returncode == 0, f"vvp failed:\n{result.stdout}\n{result.stderr}"
        rows = []
        for line in result.stdout.splitlines():
            fields = line.split()
            if len(fields) == 4 and fields[0].isdigit():
                assert all(field.isdigit() for field in fields[1:]), f"unknown output: {line}"
                rows.append(tuple(int(field) for field in fields[1:]))
        assert len(rows) == len(lines), f"expected {len(lines)} cycles:\n{result.stdout}"
        return rows
    return run


def test_verilator_lint():
    assert shutil.which("verilator"), "verilator is not on PATH"
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "gaubrel_cosim",
                             str(ROOT / "rtl" / "gaubrel_cosim.sv"), str(RTL)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def reset(preset, cycles=2):
    return [(0, 0, 0, preset)] * cycles


def flags(above, below, cycles, preset=0):
    return [(1, above, below, preset)] * cycles


def after_edge(rows):
    return [row[1] for row in rows]


def kick(count):
    return max(1, count // 2)


def test_reset_loads_preset_asynchronously(simulator):
    rows = simulator(reset(37) + flags(0, 0, 3, preset=37) + flags(0, 0, 2, preset=5)
                     + [(0, 0, 0, 100)] + flags(0, 0, 2, preset=100))
    assert rows[0][0] == 37, "CODE must follow PRESET before the falling edge"
    assert after_edge(rows)[:7] == [37] * 7, "a PRESET change after reset must not move CODE"
    assert rows[7][0] == 100, "reset must load PRESET without waiting for a clock edge"
    assert after_edge(rows)[7:] == [100] * 3


def test_above_at_zero_gives_zero(simulator):
    rows = simulator(reset(0) + flags(1, 0, 4) + flags(0, 0, 2))
    assert after_edge(rows)[2:] == [0] * 6


def test_below_at_85_saturates(simulator):
    rows = simulator(reset(85) + flags(0, 1, 1, 85) + flags(0, 0, 1, 85))
    assert after_edge(rows)[2] == 127
    assert after_edge(rows)[3] == 86


def test_below_at_127_saturates(simulator):
    rows = simulator(reset(127) + flags(0, 1, 3, 127) + flags(0, 0, 2, 127))
    assert after_edge(rows)[2:] == [127] * 5


def test_both_flags_hold(simulator):
    rows = simulator(reset(40) + flags(0, 1, 1) + flags(1, 1, 5) + flags(0, 0, 1)
                     + flags(1, 1, 3))
    codes = after_edge(rows)
    assert codes[2] == 41 + kick(41)
    assert codes[3:8] == [codes[2]] * 5
    assert codes[8] == 41
    assert codes[9:] == [41] * 3


def test_downward_count_is_rate_limited(simulator):
    # below N = 16 one count per 8 ABOVE cycles, the first cycle counts
    rows = simulator(reset(10) + flags(1, 0, 32) + flags(0, 0, 1))
    codes = after_edge(rows)
    expected = []
    count = 10
    for cycle in range(32):
        if cycle % 8 == 0:
            count -= 1
        expected.append(count - kick(count))
    assert codes[2:34] == expected
    assert codes[34] == 6


def test_downward_interval_halves_with_count(simulator):
    for preset, interval in ((20, 4), (40, 2), (60, 1)):
        rows = simulator(reset(preset) + flags(1, 0, 8) + flags(0, 0, 1))
        assert after_edge(rows)[-1] == preset - 8 // interval, f"N = {preset}"


def test_upward_count_is_not_rate_limited(simulator):
    rows = simulator(reset(10) + flags(0, 1, 20) + flags(0, 0, 1))
    codes = after_edge(rows)
    assert codes[2:22] == [min(127, n + kick(n)) for n in range(11, 31)]
    assert codes[22] == 30


def test_code_returns_to_count_and_clock_stops(simulator):
    rows = simulator(reset(50) + flags(0, 1, 2) + flags(0, 0, 4))
    codes = after_edge(rows)
    enables = [row[2] for row in rows]
    assert codes[4:] == [52] * 4
    assert enables == [0, 0, 1, 1, 1, 0, 0, 0]


def test_restarted_interval_counts_first_above_of_each_run(simulator):
    rows = simulator(reset(10) + (flags(1, 0, 1) + flags(0, 0, 1)) * 3)
    assert after_edge(rows)[-1] == 7


def test_matches_study_model(simulator):
    generator = random.Random(20261223)
    lines = reset(64)
    for _ in range(1500):
        roll = generator.random()
        if roll < 0.01:
            lines.append((0, 0, 0, generator.randrange(128)))
            continue
        above = int(roll < 0.35)
        below = int(0.3 < roll < 0.65)
        lines.append((1, above, below, generator.randrange(128)))
    rows = simulator(lines)

    counter = None
    for number, ((reset_n, above, below, preset), row) in enumerate(zip(lines, rows)):
        if not reset_n:
            counter = loop_study.Counter(loop_study.Law(), preset)
            expected = preset
        else:
            expected = counter.step(bool(above), bool(below))
        assert row[1] == expected, f"cycle {number}: RTL {row[1]}, model {expected}"
