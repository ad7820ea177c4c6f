#!/usr/bin/env python3
"""Each block's shortest bench at the corner crossings, judged against its budget, and the settled
regulation bench at the crossings that no locked corner covers."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import regulation_crossings  # noqa: E402
from loopmeas import MeasureError  # noqa: E402

FIGURE = re.compile(r"^(\S+) ([a-z_0-9]+) *= *([-+0-9.eE]+)\s*$")
CORNER = re.compile(r"^\s+([a-z_0-9]+)\s+\{([^}]*)\}", re.MULTILINE)

CORNERS = ["ss_cold_capwcs", "ss_cold_capwcs_vdd132", "ff_hot_vin07", "ff_hot_vdd108",
           "ff_capbcs", "ss_cold_capwcs_resbcs", "ff_capbcs_reswcs"]
DECKS = ["unit_transfer", "unit_current", "comparator", "comparator_offset",
         "segment_overlap", "clock_gate"]

# the figure that stands for each deck in the summary table
KEY = {"unit_transfer": "settle_048", "unit_current": "step_mv_body_vout_wn_{wn}",
       "comparator": "td_hi_ns_52", "comparator_offset": "offset_mv",
       "segment_overlap": "gap_min_ps", "clock_gate": "held_pulse_ns"}
# decks with no budget of their own, only recorded
RECORDED = {"comparator_offset"}


# record sections, one for each make target
HEADER = "# Corner crossings, run outside CI. Each make target rewrites only its own '## ' section of this file."
SECTIONS = {"blocks": "## Block benches (make crossings)",
            "regulation": "## Settled regulation (make crossings-regulation)"}


def sections(text):
    """The record's sections as {title line: body lines}, in file order."""
    found = {}
    title = None
    for line in text.splitlines():
        if line.startswith("## "):
            if line in found:
                raise ValueError(f"section {line!r} appears twice")
            title = line
            found[title] = []
        elif title is not None:
            found[title].append(line)
        elif line.strip() and line != HEADER:
            # a line here would belong to no target and be lost on the next write
            raise ValueError(f"line outside every section: {line[:60]}")
    for body in found.values():
        while body and not body[-1].strip():
            body.pop()
    return found


def readable(path):
    if Path(path).is_file():
        sections(Path(path).read_text())


def write_section(path, title, lines):
    """Replaces one section of the record (or adds it at the end) and keeps every other one."""
    path = Path(path)
    found = sections(path.read_text()) if path.is_file() else {}
    found[title] = list(lines)
    text = [HEADER]
    for name, body in found.items():
        text += ["", name, *body]
    path.write_text("\n".join(text) + "\n")


def switch_width_um():
    """NMOS width of the unit as the array netlist sets it, which names the unit_current row."""
    text = (ROOT / "circuits/sc_array.spice").read_text()
    match = re.search(r"^\.subckt sc_segment .*\bwn=([0-9.]+)u", text, re.MULTILINE)
    if not match:
        raise ValueError("circuits/sc_array.spice: no wn default on sc_segment")
    return f"{float(match.group(1)):g}"


def at_least(name, limit):
    return lambda f: None if f[name] >= limit else f"{name} {f[name]:.4g} < {limit:g}"


def at_most(name, limit):
    return lambda f: None if f[name] <= limit else f"{name} {f[name]:.4g} > {limit:g}"


def within(name, low, high):
    return lambda f: None if low <= f[name] <= high else f"{name} {f[name]:.4g} outside {low:g} to {high:g}"


def present(name):
    return lambda f: None if name in f else f"no figure {name}"


def checks(deck, wn):
    """Budget checks of one deck; every check names the figures it reads."""
    if deck == "unit_transfer":
        return [at_least("transfer_048", 0.9), at_least("settle_048", 0.9)]
    if deck == "unit_current":
        return [at_most(f"step_mv_body_vout_wn_{wn}", 32)]
    if deck == "comparator":
        return [at_most(name, 4) for name in ("td_hi_ns_52", "td_lo_ns_52", "td_hi_ns_48", "td_lo_ns_48")] \
            + [at_most("hi_steady", 0.1)]
    if deck == "comparator_offset":
        return [present("offset_mv")]
    if deck == "segment_overlap":
        return [at_least("gap_min_ps", 0)]
    if deck == "clock_gate":
        # enable set 1 ns after a falling edge, so the first gated edge is the rise at 70 ns
        return [within("first_edge_ns", 69, 72), within("gated_pulse_ns", 9, 11),
                within("held_pulse_ns", 9, 11), at_most("off_peak_v", 0.1)]
    raise ValueError(f"no budget for deck {deck}")


def judge(deck, figures, wn):
    """Failed checks of one run; a figure that a check needs and the run did not print is a failure."""
    failures = []
    for check in checks(deck, wn):
        try:
            reason = check(figures)
        except KeyError as missing:
            reason = f"no figure {missing.args[0]}"
        if reason:
            failures.append(reason)
    return failures


def corner_table():
    text = (ROOT / "scripts/corner_deck.tcl").read_text()
    text = text[text.index("set corners {"):]
    text = text[:text.index("\n}\n")]
    return {name: " ".join(f"{k} {v}" for k, v in zip(body.split()[::2], body.split()[1::2]))
            for name, body in CORNER.findall(text)}


def run(deck, corner, build):
    folder = build / deck / corner
    done = subprocess.run([str(ROOT / "scripts/run_block.sh"), deck, corner, str(folder)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == corner:
            figures[match.group(2)] = float(match.group(3))
    error = None
    if done.returncode != 0:
        error = f"FAILED (see {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}/run.log)"
    return deck, corner, figures, error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?", choices=tuple(SECTIONS), default="blocks")
    parser.add_argument("--out", type=Path, default=ROOT / "results/crossings.txt")
    parser.add_argument("--build", type=Path)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--decks", nargs="+", default=DECKS)
    args = parser.parse_args(argv)
    if args.bench == "regulation":
        return regulation(args)
    args.build = args.build or ROOT / "build/crossings"
    args.corners = args.corners or CORNERS
    try:
        readable(args.out)
    except ValueError as error:
        print(f"crossings: {args.out}: {error}", file=sys.stderr)
        return 1

    known = corner_table()
    unknown = [c for c in args.corners if c not in known]
    if unknown:
        print(f"crossings: unknown corners {unknown}", file=sys.stderr)
        return 2
    wn = switch_width_um()
    jobs = [(deck, corner) for deck in args.decks for corner in args.corners]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, args.build), jobs))

    lines = [f"# Written by scripts/crossings.py from the block decks {', '.join(args.decks)} "
             "(schematic, ngspice).",
             "# Figures are 'corner deck name = value'; each run ends with its verdict against the budget."]
    lines += [f"# {name}: {known[name]}" for name in args.corners]
    resistors = [path.name for path in sorted((ROOT / "circuits").glob("*.spice"))
                 if re.search(r"\b(rsil|rppd|rhigh)\b", path.read_text())]
    if not resistors:
        lines.append("# No block holds a kit resistor, so a resistor corner alone moves no figure.")
    table = {}
    missed = []
    for deck, corner, figures, error in results:
        lines += [f"{corner} {deck} {name} = {value:.6g}" for name, value in figures.items()]
        if error:
            verdict = error
        else:
            failures = judge(deck, figures, wn)
            verdict = "MISSED " + "; ".join(failures) if failures else \
                "recorded" if deck in RECORDED else "met"
        if verdict not in ("met", "recorded"):
            missed.append(f"# {corner} {deck} {verdict}")
        lines.append(f"{corner} {deck} {verdict}")
        key = KEY[deck].format(wn=wn)
        mark = "" if verdict in ("met", "recorded") else " !"
        table[corner, deck] = f"{figures[key]:.4g}{mark}" if key in figures else "failed"

    keys = [KEY[deck].format(wn=wn) for deck in args.decks]
    widths = [len(k) + 2 for k in keys]
    lines.append("# Summary, one figure per deck ('!' marks a missed budget)")
    lines.append("# " + " " * 22 + "".join(f"{k:>{w}}" for k, w in zip(keys, widths)))
    for corner in args.corners:
        lines.append(f"# {corner:22s}" + "".join(f"{table[corner, deck]:>{w}}"
                                                 for deck, w in zip(args.decks, widths)))
    lines += missed if missed else ["# Every budget met at every crossing."]
    status = 1 if missed else 0
    try:
        write_section(args.out, SECTIONS["blocks"], lines)
    except ValueError as error:
        print(f"crossings: {args.out}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return status


def regulation(args):
    names = args.corners or list(regulation_crossings.CROSSINGS)
    build = args.build or ROOT / "build/crossings_regulation"
    try:
        readable(args.out)
        lines = regulation_crossings.record(names, build, args.jobs)
        write_section(args.out, SECTIONS["regulation"], lines)
    except (MeasureError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
