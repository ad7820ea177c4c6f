import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import decks  # noqa: E402
import segments  # noqa: E402
import settle  # noqa: E402
from loopmeas import MeasureError  # noqa: E402

# per-unit lines of the seven segments, unequal and with offsets of both signs
UNIT_G = [61.5e-6, 60.6e-6, 58.6e-6, 58.1e-6, 57.9e-6, 56.6e-6, 56.1e-6]
UNIT_I = [0.9e-6, -0.3e-6, 0.5e-6, 0.2e-6, -0.1e-6, 0.6e-6, 0.4e-6]
REST = (2e-8, -5e-9)


def fit_of(unit_g, unit_i, rest=REST):
    return settle.ArrayFit(segments=[(2 ** k * g, 2 ** k * i) for k, (g, i) in enumerate(zip(unit_g, unit_i))],
                           rest=rest, unit_cap=0.25e-12)


def array_log(vin, garble=None):
    lines = ["bench_co = 2.5e-13"]
    for base, vout in decks.ARRAY_LEVELS:
        headroom = vin - vout
        rest = REST[0] * headroom + REST[1]
        lines.append(f"window_{base} = 1e-6 1e-5 {rest:.9e} {headroom:.6f}")
        for k in range(segments.SEGMENTS):
            current = rest + 2 ** k * (UNIT_G[k] * headroom + UNIT_I[k])
            lines.append(f"window_{base + k + 1} = 1e-4 2e-5 {current:.9e} {headroom:.6f}")
    lines.append("window_8 = -7e-5 8e-6 -7e-5 0.3")
    text = "\n".join(lines) + "\n"
    if garble:
        text = garble(text)
    return text


def code_log(text, vin):
    line = next(line for line in text.splitlines() if line.startswith(".param code="))
    params = dict(re.findall(r"(\w+)=(\S+)", line))
    code, cload = int(float(params["code"])), float(params["cload"])
    conductance, offset = fit_of(UNIT_G, UNIT_I).line(code)
    # VOUT rises in the free window, which the deck's capacitor term must give back
    rise = 2e-3
    span = settle.deck_value("cycles", settle.CODE_DECK) * settle.deck_value("window", settle.CODE_DECK)
    lines = []
    for level, vout in (("low", float(params["vlow"])), ("high", float(params["vhigh"]))):
        delivered = conductance * (vin - vout) + offset
        lines += [f"{level}_source = {delivered - cload * rise / span:.9e}", f"{level}_vout_start = {vout:.6f}",
                  f"{level}_vout_end = {vout + rise:.6f}", f"{level}_vin = {vin:.6f}", f"{level}_vout = {vout:.6f}"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    """ngspice replaced by the known lines, at the VIN that each run's header sets."""
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", str(tmp_path / "pdk")))
    monkeypatch.setattr(segments, "simulator", lambda: "ngspice test")
    garbles = {}

    def run(folder):
        folder = Path(folder)
        text = (folder / "run.sp").read_text()
        header = re.search(r"^\.include (\S*header\.spice)$", text, re.MULTILINE).group(1)
        vin = float(re.search(r"^\.param vin=(\S+)$", Path(header).read_text(), re.MULTILINE).group(1))
        corner = folder.relative_to(tmp_path / "build").parts[0]
        if (corner, "stop") in garbles and "reltol=1e-4" not in text:
            (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise MeasureError(f"ngspice failed in {folder}, see run.log")
        if ".param code=" in text:
            log = code_log(text, vin)
            if (corner, "code") in garbles:
                log = garbles[corner, "code"](log)
        else:
            log = array_log(vin, garbles.get(corner))
        (folder / "run.log").write_text(log)
        return log, 0.0

    monkeypatch.setattr(decks, "run_ngspice", run)
    netlist = tmp_path / "sc_array_merged.spice"
    netlist.write_text(".subckt sc_array\n.ends\n")
    return garbles, netlist


def run_main(tmp_path, netlist, *extra):
    out = tmp_path / "segments.txt"
    status = segments.main(["--build", str(tmp_path / "build"), "--out", str(out), "--netlist", str(netlist),
                            "--jobs", "2", *extra])
    return status, out


# per-unit figures

def test_array_log_gives_each_segments_own_unit_line(fake_ngspice, tmp_path):
    _, netlist = fake_ngspice
    corner = segments.corner_settings("slow")
    files = segments.prepare(tmp_path / "build" / "slow", "slow", corner, corner["vin"], 0.2e-3, netlist)
    fit = settle.find_array(tmp_path / "build" / "slow", *files)
    units = segments.per_unit(fit.segments)
    for k in range(segments.SEGMENTS):
        assert units[k][0] == pytest.approx(UNIT_G[k], rel=1e-6)
        assert units[k][1] == pytest.approx(UNIT_I[k], abs=1e-12)
    assert fit.rest[0] == pytest.approx(REST[0], rel=1e-3)
    assert fit.rest[1] == pytest.approx(REST[1], abs=1e-12)


def test_spread_of_unit_lines():
    units = segments.per_unit(fit_of(UNIT_G, UNIT_I).segments)
    conductance, offset = segments.spread(units)
    assert conductance == pytest.approx(61.5 / 56.1 - 1, rel=1e-9)
    assert offset == pytest.approx(1.2e-6, rel=1e-9)
    assert segments.spread(list(reversed(units))) == pytest.approx((conductance, offset))


def test_held_spread_both_orders():
    units = [(50e-6, 1e-6), (55e-6, 0.0), (50e-6, 2e-6)]
    # at VIN 0.8 V: 16, 16.5 and 17 uA a unit
    assert segments.held_spread(units, 0.8) == pytest.approx(17 / 16 - 1)
    assert segments.held_spread(list(reversed(units)), 0.8) == pytest.approx(17 / 16 - 1)
    with pytest.raises(MeasureError):
        segments.held_spread([(50e-6, -20e-6), *units], 0.8)


def test_per_unit_needs_seven_segments():
    with pytest.raises(MeasureError):
        segments.per_unit(fit_of(UNIT_G, UNIT_I).segments[:6])


# carries

@pytest.mark.parametrize("steps,least,monotonic", [
    ((6.2e-6, -3.6e-6, 2e-6), 64, [True, False, True]),
    ((-3.6e-6, 6.2e-6, 2e-6), 32, [False, True, True]),
    ((5e-6, 2e-6, 8e-6), 64, [True, True, True]),
    ((8e-6, 5e-6, 2e-6), 96, [True, True, True]),
])
def test_carry_steps_and_the_least(steps, least, monotonic):
    currents = {}
    for upper, step in zip(segments.CARRIES, steps):
        currents[upper - 1] = upper * 17e-6
        currents[upper] = currents[upper - 1] + step
    found = segments.carries(currents)
    assert [carry.step for carry in found] == pytest.approx(list(steps))
    assert [carry.monotonic for carry in found] == monotonic
    assert segments.worst(found).upper == least


def test_carry_without_its_code_fails():
    with pytest.raises(MeasureError):
        segments.carries({31: 1e-3, 32: 1.1e-3, 63: 2e-3, 95: 3e-3, 96: 3.1e-3})


def test_current_at_half_a_volt():
    assert segments.current_at((3.743e-3, 10e-6), 0.8) == pytest.approx(3.743e-3 * 0.3 + 10e-6)


# mode step

HAND = fit_of([60e-6, 58e-6, 56e-6] + [55e-6] * 4, [1.0e-6, 0.8e-6, 0.6e-6] + [0.5e-6] * 4, rest=(1e-6, -2e-6))


def test_mode_step_by_hand():
    # code 3: 177 uS and 0.6 uA; enables 6 at half rate: 171 uS and 0 uA;
    # enables 12 at a quarter: 167 uS and -0.4 uA
    assert segments.held_output(HAND, 3, 0.8, 50e-6, 0) == pytest.approx(0.8 - 49.4 / 177, abs=1e-9)
    assert segments.held_output(HAND, 3, 0.8, 50e-6, 1) == pytest.approx(0.8 - 50.0 / 171, abs=1e-9)
    assert segments.held_output(HAND, 3, 0.8, 50e-6, 2) == pytest.approx(0.8 - 50.4 / 167, abs=1e-9)
    shift = segments.held_output(HAND, 3, 0.8, 50e-6, 1) - segments.held_output(HAND, 3, 0.8, 50e-6, 0)
    assert shift == pytest.approx(-13.302e-3, abs=1e-6)


def test_equal_units_give_no_shift():
    fit = fit_of([58e-6] * 7, [0.5e-6] * 7, rest=(3e-6, 4e-6))
    code, outputs = segments.mode_steps(fit, 0.8, 0.2e-3)
    assert outputs[1] == pytest.approx(outputs[0], abs=1e-12)
    assert outputs[2] == pytest.approx(outputs[0], abs=1e-12)


@pytest.mark.parametrize("iload,code", [(0.303 * 500e-6, 10), (0.297 * 550e-6, 11)])
def test_held_code_is_the_nearest_on_either_side(iload, code):
    fit = fit_of([50e-6] * 7, [0.0] * 7, rest=(0.0, 0.0))
    assert segments.held_code(fit, 0.8, iload) == code


def test_mode_step_beyond_the_array_fails():
    with pytest.raises(MeasureError):
        segments.held_output(HAND, 40, 0.8, 1e-3, 2)


# corners

def test_corner_vin_from_the_limits():
    assert [segments.corner_settings(name)["vin"] for name in ("tt", "slow", "fast")] == [0.75, 0.7, 0.8]
    assert segments.corner_settings("slow")["cap"] == "bcs"


def test_corner_without_vin_or_garbled_limits_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(MeasureError):
        segments.corner_settings("tt", limits)
    limits.write_text('[[corner]\nname = "tt"\n')
    with pytest.raises(MeasureError):
        segments.corner_settings("tt", limits)
    with pytest.raises(MeasureError):
        segments.corner_settings("nokit")


# the whole record

def test_record_at_every_corner(fake_ngspice, tmp_path):
    _, netlist = fake_ngspice
    status, out = run_main(tmp_path, netlist)
    assert status == 0
    text = out.read_text()
    assert "merged extraction" in text and "ngspice test" in text
    assert re.search(r"^slow\s+0\.70\s+6\s+64\s+56\.100\s+0\.4000\s+11\.620$", text, re.MULTILINE)
    assert re.search(r"^fast\s+0\.80\s+31-32\s+\S+\s+yes$", text, re.MULTILINE)
    modes = re.findall(r"^(tt|slow|fast)\s+0\.[78]0\s+\d+\s+[012]\s+\d+\s+\d+\.\d\d\s+[-+]\d", text, re.MULTILINE)
    assert len(modes) == 18
    code = fit_of(UNIT_G, UNIT_I).line(63)
    assert re.search(rf"^tt\s+0\.80\s+63\s+\S+\s+\S+\s+{1e6 * (0.3 * code[0] + code[1]):.3f}$", text, re.MULTILINE)

    # the array at the corner's own VIN and at each VIN of the mode step, the codes at 0.8 V and 0.2 mA
    build = tmp_path / "build"
    assert ".param vin=0.75\n" in (build / "tt" / "vin0.75" / "header.spice").read_text()
    assert ".param vin=0.7\n" in (build / "fast" / "vin0.7" / "header.spice").read_text()
    assert ".param vin=0.8\n.param iload=0.0002\n" in (build / "tt" / "vin0.8" / "header.spice").read_text()


def test_run_stopped_on_a_time_step_is_mended(fake_ngspice, tmp_path):
    garbles, netlist = fake_ngspice
    garbles["slow", "stop"] = True
    status, out = run_main(tmp_path, netlist)
    assert status == 0
    assert ".options reltol=1e-4" in (tmp_path / "build" / "slow" / "vin0.7" / "array" / "run.sp").read_text()
    assert re.search(r"^slow\s+0\.70\s+6\s+64\s+56\.100\s+0\.4000\s+11\.620$", out.read_text(), re.MULTILINE)


def test_garbled_window_fails_and_writes_nothing(fake_ngspice, tmp_path, capsys):
    garbles, netlist = fake_ngspice
    garbles["fast"] = lambda text: text.replace("window_3 = 1e-4", "window_3 = 1e-4x")
    status, out = run_main(tmp_path, netlist)
    assert status == 1
    assert not out.exists()
    assert "fast array at VIN 0.8 V: garbled window line" in capsys.readouterr().err


def test_missing_window_fails(fake_ngspice, tmp_path, capsys):
    garbles, netlist = fake_ngspice
    garbles["tt"] = lambda text: re.sub(r"^window_12 = .*\n", "", text, flags=re.MULTILINE)
    assert run_main(tmp_path, netlist)[0] == 1
    assert "tt array at VIN 0.75 V: array deck printed no window 12" in capsys.readouterr().err


def test_code_log_without_a_level_fails(fake_ngspice, tmp_path, capsys):
    garbles, netlist = fake_ngspice
    garbles["slow", "code"] = lambda text: re.sub(r"^high_vout_end = .*\n", "", text, flags=re.MULTILINE)
    status, out = run_main(tmp_path, netlist)
    assert status == 1
    assert not out.exists()
    assert "slow code 31: array_code deck printed no high_vout_end" in capsys.readouterr().err


def test_missing_netlist_fails(fake_ngspice, tmp_path):
    status, out = run_main(tmp_path, tmp_path / "none.spice")
    assert status == 1
    assert not out.exists()
