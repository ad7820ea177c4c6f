#!/usr/bin/env python3
"""Fixed-seed Monte-Carlo offset of the window comparator, and its reduction."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = "comparator_offset"
FIGURE = re.compile(r"^([a-z_0-9]+)\s*=\s*(\S+)\s*$")
MOS_LIB = re.compile(r"^(\.lib\s+\S*cornerMOSlv\.lib\s+mos_)([a-z]{2})\s*$")
ERROR = re.compile(r"^(error|.*fatal)|timestep too small|failed", re.IGNORECASE)


class OffsetError(Exception):
    pass


def mismatch_deck(deck, seed):
    """Swap the low-voltage MOS section for its mismatch twin and fix the seed."""
    lines = deck.splitlines()
    hits = [i for i, line in enumerate(lines) if MOS_LIB.match(line)]
    if len(hits) != 1:
        raise OffsetError(f"expected one cornerMOSlv.lib line in the deck, found {len(hits)}")
    i = hits[0]
    lines[i] = MOS_LIB.sub(r"\1\2_mismatch", lines[i])
    lines.insert(i + 1, f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def parse_figures(text, source="log"):
    """Every `name = number` line; a figure line whose value is not a number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise OffsetError(f"{source}: figure {name} has no numeric value: {value!r}")
        figures[name] = number
    return figures


def sample_figures(text, source="log"):
    """Offset, its two ramp directions and the hysteresis of one sample."""
    figures = parse_figures(text, source)
    missing = [n for n in ("offset_up_mv", "offset_down_mv") if n not in figures]
    if missing:
        raise OffsetError(f"{source}: no {', '.join(missing)} (the ramp found no threshold)")
    up, down = figures["offset_up_mv"], figures["offset_down_mv"]
    return {"offset_mv": 0.5 * (up + down), "hysteresis_mv": up - down,
            "offset_up_mv": up, "offset_down_mv": down}


def summarize(offsets):
    """Mean, sample sigma and the worst (largest magnitude, sign kept) of the offsets."""
    values = [float(v) for v in offsets]
    if len(values) < 2:
        raise OffsetError(f"need at least two samples for a sigma, got {len(values)}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    worst = max(values, key=abs)
    return {"samples": len(values), "offset_mean_mv": mean, "offset_sigma_mv": sigma,
            "offset_worst_mv": worst, "offset_min_mv": min(values), "offset_max_mv": max(values)}


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"missing log {path}")
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        if ERROR.search(line) and not FIGURE.match(line.strip()):
            raise OffsetError(f"{path}: ngspice reported: {line.strip()}")
    return text


def run_sample(corner, seed, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches/blocks/spiceinit", folder / ".spiceinit")
    deck = subprocess.run(["tclsh", str(ROOT / "scripts/corner_deck.tcl"), corner,
                           str(ROOT / f"benches/blocks/{DECK}.sp")],
                          check=True, capture_output=True, text=True).stdout
    (folder / "run.sp").write_text(mismatch_deck(deck, seed))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise OffsetError(f"ngspice failed for seed {seed} at {corner}, see {folder}/run.log")
    return sample_figures(read_log(folder / "run.log"), f"{folder}/run.log")


def report(rows, summary, out):
    lines = ["# seed offset_mv offset_up_mv offset_down_mv hysteresis_mv"]
    lines += [f"{seed} {r['offset_mv']:.3f} {r['offset_up_mv']:.3f} {r['offset_down_mv']:.3f} "
              f"{r['hysteresis_mv']:.3f}" for seed, r in rows]
    (out / "samples.txt").write_text("\n".join(lines) + "\n")
    worst_hysteresis = max((r["hysteresis_mv"] for _, r in rows), key=abs)
    for name, value in summary.items():
        print(f"{name} = {value:.4g}" if name != "samples" else f"{name} = {value}")
    print(f"hysteresis_worst_mv = {worst_hysteresis:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("run", help="simulate fixed seeds and reduce them")
    run.add_argument("--corner", required=True)
    run.add_argument("--samples", type=int, default=30)
    run.add_argument("--first-seed", type=int, default=1)
    run.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    run.add_argument("--out", type=Path, required=True)
    red = sub.add_parser("reduce", help="reduce logs of earlier samples")
    red.add_argument("logs", nargs="+", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            seeds = range(args.first_seed, args.first_seed + args.samples)
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                results = list(pool.map(
                    lambda s: run_sample(args.corner, s, args.out / f"seed{s}"), seeds))
            rows = list(zip(seeds, results))
            report(rows, summarize(r["offset_mv"] for _, r in rows), args.out)
        else:
            rows = [(i, sample_figures(read_log(p), str(p))) for i, p in enumerate(args.logs, 1)]
            summary = summarize(r["offset_mv"] for _, r in rows)
            for name, value in summary.items():
                print(f"{name} = {value:.4g}" if name != "samples" else f"{name} = {value}")
    except (OffsetError, subprocess.CalledProcessError) as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
