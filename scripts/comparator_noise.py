#!/usr/bin/env python3
"""Decision noise of the window comparators, estimated from .noise, and the odds of a false trip."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import comparator_offset  # noqa: E402
import decks  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "blocks" / "comparator_noise.sp"
SPICEINIT = ROOT / "benches" / "blocks" / "spiceinit"
COMPARATOR_CELL = ROOT / "circuits" / "window_comparator.spice"

BOLTZMANN = 1.380649e-23
PERIOD = 20e-9
# figure suffix of each comparator in the deck (its reference in units of 10 mV)
COMPARATORS = {"high": "52", "low": "48"}

FIGURE = re.compile(r"^([a-z_0-9]+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^(error|.*fatal)|timestep too small|not \(yet\) supported", re.IGNORECASE)


class NoiseError(Exception):
    pass


# figures

def parse_figures(text, source="log"):
    """Every `name = number` line; a figure line whose value is not a finite number is an error."""
    try:
        return comparator_offset.parse_figures(text, source)
    except comparator_offset.OffsetError as error:
        raise NoiseError(str(error)) from None


def decision_sigma(density, t_int):
    """Input-referred sigma of one decision, sqrt(S / (2 T_int)), from a one-sided density in V^2/Hz."""
    if not math.isfinite(density) or density < 0:
        raise NoiseError(f"noise density {density!r} V^2/Hz is negative or not finite")
    if not math.isfinite(t_int) or t_int <= 0:
        raise NoiseError(f"integration time {t_int!r} s is not positive")
    return math.sqrt(density / (2 * t_int))


def thermal_sigma(gm, t_int, temp_c, gamma=1.0):
    """Cross-check sigma, sqrt(4 k T gamma / (gm T_int)), with gm of one input device."""
    if not (math.isfinite(gm) and gm > 0):
        raise NoiseError(f"gm {gm!r} S is not positive")
    if not math.isfinite(t_int) or t_int <= 0:
        raise NoiseError(f"integration time {t_int!r} s is not positive")
    kelvin = temp_c + 273.15
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise NoiseError(f"temperature {temp_c!r} C is not physical")
    return math.sqrt(4 * BOLTZMANN * kelvin * gamma / (gm * t_int))


def comparator_noise(text, source="log"):
    """Density, T_int, gm, sigma and the 4kT cross-check of both comparators from the deck's log."""
    figures = parse_figures(text, source)
    if "temp_c" not in figures:
        raise NoiseError(f"{source}: no temp_c")
    result = {}
    for name, tag in COMPARATORS.items():
        wanted = [f"density_v2hz_{tag}", f"tint_ns_{tag}", f"gm_us_{tag}"]
        missing = [figure for figure in wanted if figure not in figures]
        if missing:
            raise NoiseError(f"{source}: no {', '.join(missing)}")
        density = figures[f"density_v2hz_{tag}"]
        t_int = figures[f"tint_ns_{tag}"] * 1e-9
        gm = figures[f"gm_us_{tag}"] * 1e-6
        sigma = decision_sigma(density, t_int)
        check = thermal_sigma(gm, t_int, figures["temp_c"])
        result[name] = {"density": density, "t_int": t_int, "gm": gm, "sigma": sigma,
                        "sigma_4kt": check, "gamma": (sigma / check) ** 2}
    return result


# trip odds

def margin_sigma(margin_volts, sigma):
    """Distance from the input to a trip point in units of the decision sigma."""
    if not (math.isfinite(sigma) and sigma > 0):
        raise NoiseError(f"sigma {sigma!r} V is not positive")
    if not math.isfinite(margin_volts):
        raise NoiseError(f"margin {margin_volts!r} V is not finite")
    return margin_volts / sigma


def tail(margin):
    """One-sided Gaussian tail beyond margin sigmas."""
    if math.isnan(margin):
        raise NoiseError("margin is not a number")
    return 0.5 * math.erfc(margin / math.sqrt(2))


def trip_probability(margin_high_sigma, margin_low_sigma):
    """Chance that one decision trips either comparator: the two tails summed, at most 1."""
    return min(1.0, tail(margin_high_sigma) + tail(margin_low_sigma))


def log10_tail(margin):
    """log10 of the one-sided tail, through its asymptote where the tail itself underflows."""
    if math.isnan(margin):
        raise NoiseError("margin is not a number")
    if margin < 30:
        return math.log10(tail(margin))
    return -margin * margin / (2 * math.log(10)) - math.log10(margin * math.sqrt(2 * math.pi))


def log10_trip_probability(margin_high_sigma, margin_low_sigma):
    """log10 of trip_probability, finite however wide the margins."""
    larger, smaller = sorted((log10_tail(margin_high_sigma), log10_tail(margin_low_sigma)), reverse=True)
    return min(0.0, larger + math.log10(1 + 10 ** (smaller - larger)))


def mean_time_between_trips(probability, period=PERIOD):
    """Mean time between false trips, one decision a period (infinite for a probability of 0)."""
    if not (0 <= probability <= 1):
        raise NoiseError(f"probability {probability!r} is not within 0 to 1")
    if not (math.isfinite(period) and period > 0):
        raise NoiseError(f"period {period!r} s is not positive")
    return math.inf if probability == 0 else period / probability


# deck and ngspice

def write_deck(folder, header, netlist):
    lines = DECK.read_text().splitlines()
    text = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    text += decks.inline(lines[1:], (COMPARATOR_CELL,))
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "run.sp").write_text("\n".join(text) + "\n")


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing log {path}")
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        if ERROR.search(line) and not FIGURE.match(line.strip()):
            raise NoiseError(f"{path}: ngspice reported: {line.strip()}")
    return text


def simulate(folder):
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise NoiseError(f"ngspice failed in {folder}, see run.log")
    return read_log(folder / "run.log")


def sigma_for(header_path, netlist_path, folder):
    """Decision sigma in volts of the high and the low comparator, (high, low), for a header and a cells netlist."""
    folder = Path(folder)
    write_deck(folder, header_path, netlist_path)
    noise = comparator_noise(simulate(folder), f"{folder}/run.log")
    return noise["high"]["sigma"], noise["low"]["sigma"]


# record

def report(logs):
    """Lines of the record for {corner: log path}."""
    lines = ["# Window comparator decision noise, estimate from .noise (schematic), ngspice, "
             "written by make comparator-noise (mk/comparator.mk).",
             "# Figures are 'corner name = value'. sigma = sqrt(S / (2 T_int)) with S the input-referred "
             "density over 20 to 100 MHz.",
             "# sigma_4kt = sqrt(4kT / (gm T_int)) with gm of one input device, "
             "gamma = (sigma / sigma_4kt)^2."]
    for corner, path in logs.items():
        noise = comparator_noise(read_log(path), str(path))
        for name, tag in COMPARATORS.items():
            row = noise[name]
            lines += [f"{corner} sigma_uv_{tag} = {row['sigma'] * 1e6:.1f}",
                      f"{corner} sigma_4kt_uv_{tag} = {row['sigma_4kt'] * 1e6:.1f}",
                      f"{corner} gamma_{tag} = {row['gamma']:.3f}",
                      f"{corner} density_v2hz_{tag} = {row['density']:.4g}",
                      f"{corner} tint_ns_{tag} = {row['t_int'] * 1e9:.3f}",
                      f"{corner} gm_us_{tag} = {row['gm'] * 1e6:.1f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    rep = sub.add_parser("report", help="reduce logs of the noise deck, given as CORNER=LOG")
    rep.add_argument("logs", nargs="+")
    run = sub.add_parser("sigma", help="run the noise deck with a header and a cells netlist")
    run.add_argument("--header", type=Path, required=True)
    run.add_argument("--netlist", type=Path, required=True)
    run.add_argument("--folder", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "report":
            logs = {}
            for item in args.logs:
                corner, separator, path = item.partition("=")
                if not separator or not corner or not path:
                    raise NoiseError(f"'{item}' is not CORNER=LOG")
                logs[corner] = Path(path)
            print("\n".join(report(logs)))
        else:
            high, low = sigma_for(args.header, args.netlist, args.folder)
            print(f"sigma_uv_52 = {high * 1e6:.1f}")
            print(f"sigma_uv_48 = {low * 1e6:.1f}")
    except NoiseError as error:
        print(f"comparator_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
