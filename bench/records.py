#!/usr/bin/env python3
"""Writes the mismatch records and the crossings table from signoff sim run folders.

Each command prints to stdout and exits non-zero when a run left no figure.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "elaramp.limits.toml"

# the rows of the crossings table, by bench
CROSSING_ROWS = [
    ("phase_margin", "Phase margin (deg)"),
    ("ramp", "Ramp error (LSB)"),
    ("slope_error", "Slope error (%)"),
    ("slope_error_untrimmed", "Untrimmed (%)"),
    ("leak_corner", "Leak corner (kHz)"),
]


def limits():
    with open(LIMITS, "rb") as stream:
        return {row["name"]: row for row in tomllib.load(stream)["spec"]}


def printed(path):
    """Figures printed as 'name = number' in a log, an empty dict when it is missing."""
    figures = {}
    if not path.exists():
        return figures
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures


def header(run):
    """Process, passives, supply, temperature, seed and mismatch of one run's deck."""
    for name in ("run.sp", "header.spice"):
        path = run / name
        if path.exists():
            text = path.read_text(errors="replace")
            break
    else:
        return {}

    def find(pattern):
        match = re.search(pattern, text, re.MULTILINE)
        return match[1] if match else "?"

    return {
        "process": find(r"cornerMOSlv\.lib mos_([a-z]+)"),
        "res": find(r"cornerRES\.lib res_([a-z]+)"),
        "cap": find(r"cornerCAP\.lib cap_([a-z]+)"),
        "vdd": find(r"^\.param vdd=(\S+)"),
        "temp": find(r"^\.temp (\S+)"),
        "seed": find(r"seed=(\d+)"),
        "mismatch": "_mismatch" in text,
    }


def netlists(outs):
    """Cells that the runs took from a layout, and those from a schematic."""
    extracted, schematic = set(), set()
    for out in outs:
        for path in (out / "netlists").glob("*.spice"):
            name = path.name.split(".")[0]
            (schematic if ".schematic." in path.name else extracted).add(name)
    if not extracted and not schematic:
        return "no netlists found"
    if not extracted:
        return f"every cell from its schematic ({', '.join(sorted(schematic))})"
    return (f"{', '.join(sorted(extracted))} extracted from the layout, "
            f"{', '.join(sorted(schematic)) or 'nothing'} from the schematic")


def runs(out, bench):
    folder = out / "spec" / bench
    if not folder.is_dir():
        return []
    return sorted((path for path in folder.iterdir() if path.is_dir()), key=sample_number)


def sample_number(run):
    match = re.search(r"sample_(\d+)", run.name)
    return int(match[1]) if match else 0


def verdicts(log):
    """signoff's own row lines and the exit status that the make target appended."""
    if not log.exists():
        return [f"{log}: no log"]
    return [line for line in log.read_text(errors="replace").splitlines()
            if line.startswith(("row ", "exit status", "SIGNOFF", "Not a sign-off"))]


def sample_records(outs, bench, log_name, figure, samples, columns):
    """Lines of one record, and the number of runs that left no figure."""
    bar = limits()[{"ramp": "ramp", "trim": "slope_error"}[bench]]["max"]
    lines, failed = [], 0
    for out in outs:
        found = runs(out, bench)
        if len(found) != samples + 1:
            lines.append(f"{out}: {len(found)} run folders, {samples + 1} expected")
            failed += 1
        for run in found:
            deck = header(run)
            figures = printed(run / log_name)
            number = sample_number(run)
            name = f"sample {number}" if number else "nominal"
            seed = deck.get("seed", "?") if deck.get("mismatch") else "-"
            cells = [deck.get("vdd", "?"), name, seed]
            if figure in figures:
                value = figures[figure]
                cells += [column(figures) for column in columns]
                cells.append("missed" if value > bar else "met")
            else:
                cells += ["-"] * len(columns)
                cells.append(f"failed, no {figure} in {run / log_name}")
                failed += 1
            lines.append(cells)
    return lines, failed, bar


def table(rows, titles):
    cells = [row for row in rows if not isinstance(row, str)] + [titles]
    widths = [max(len(str(row[k])) for row in cells) for k in range(len(titles))]
    text = ["  ".join(str(title).ljust(width) for title, width in zip(titles, widths)).rstrip()]
    for row in rows:
        if isinstance(row, str):
            text.append(row)
        else:
            text.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    return text


def print_record(text, rows, headers, failed, outs):
    """The table, the counts of misses and failed runs, and signoff's verdicts; non-zero when a run failed."""
    misses = sum(1 for row in rows if not isinstance(row, str) and row[-1] == "missed")
    text += table(rows, headers)
    text += ["", f"Runs that missed the row: {misses}. Runs that left no figure: {failed}.", ""]
    for out in outs:
        text += [f"signoff sim, {out}:"] + [f"  {line}" for line in verdicts(Path(f"{out}.log"))]
    print("\n".join(text))
    return 1 if failed else 0


def ramp(args):
    columns = [lambda f: f"{f['error_lsb']:.3f}", lambda f: f"{f['worst_code']:.0f}"]
    rows, failed, bar = sample_records(args.outs, "ramp", "post.log", "error_lsb", args.samples, columns)
    text = [
        "Generated by make ramp-mismatch with bench/records.py from signoff sim runs. Do not edit.",
        "",
        f"Ramp bench at tt and 27 C, the nominal run and {args.samples} fixed-seed mismatch samples",
        "at each supply. signoff judges the nominal run only, and the status column holds",
        f"each run against the row ramp, error_lsb at most {bar:g} LSB.",
        "",
        f"Netlists: {netlists(args.outs)}.",
        "",
    ]
    return print_record(text, rows, ["vdd", "run", "seed", "error_lsb", "worst_code", "status"], failed, args.outs)


def trim(args):
    columns = [
        lambda f: f"{f['trim_code']:.0f}",
        lambda f: f"{f['tester_error_pct']:.3f}",
        lambda f: f"{f['slope_error_pct']:.3f}",
        lambda f: f"{f['worst_vdd']:g} V {f['worst_temp']:g} C",
    ]
    rows, failed, bar = sample_records(args.outs, "trim", "command.log", "slope_error_pct", args.samples, columns)
    text = [
        "Generated by make trim-mismatch with bench/records.py from signoff sim runs. Do not edit.",
        "",
        f"Trim bench at tt, the nominal run and {args.samples} fixed-seed mismatch samples. Each",
        "run trims once at 1.2 V and 27 C and then measures both slopes at",
        "1.08 V and 1.32 V, 0 C and 70 C. slope_error is the worst of the eight slopes.",
        "The untrimmed slopes and the leak corner are not measured in this mode, so signoff",
        "reports those rows as not measured. signoff judges the nominal run only, and the",
        f"status column holds each run against the row slope_error, at most {bar:g} %.",
        "",
        f"Netlists: {netlists(args.outs)}.",
        "",
    ]
    return print_record(text, rows, ["vdd", "run", "seed", "trim_code", "tester_pct", "slope_error_pct", "worst at", "status"],
                        failed, args.outs)


def crossings(args):
    about = {row["about"]: name for name, row in limits().items()}
    rows, failed = [], []
    for out in args.outs:
        values = {}
        path = out / "spec" / "values.csv"
        if path.exists():
            with open(path, newline="") as stream:
                for entry in csv.DictReader(stream):
                    values[entry["row"]] = entry["value"]
        missed = []
        path = out / "spec" / "table.md"
        if path.exists():
            for line in path.read_text().splitlines()[2:]:
                cells = [cell.strip() for cell in line.strip("|").split("|")]
                if len(cells) == 8 and cells[7].startswith("missed"):
                    missed.append(about.get(cells[0], cells[0]))
        decks = [header(run) for bench in ("stab", "ramp", "trim") for run in runs(out, bench)]
        deck = decks[0] if decks else {}
        cells = [out.name, deck.get("process", "?"), f"{deck.get('vdd', '?')} V", f"{deck.get('temp', '?')} C",
                 f"res {deck.get('res', '?')}, cap {deck.get('cap', '?')}"]
        for name, _ in CROSSING_ROWS:
            if name in values:
                cells.append(f"{float(values[name]):.3g}")
            else:
                cells.append("no figure")
                failed.append(f"{out.name}: no {name}")
        cells.append(", ".join(sorted(set(missed))) or "none")
        rows.append(cells)

    titles = ["Crossing", "MOS", "Supply", "Temperature", "Passives"] + [title for _, title in CROSSING_ROWS]
    titles.append("Rows missed")
    text = [
        "Corner crossings",
        "================",
        "",
        "This file is generated by make crossings (bench/records.py) from signoff sim runs",
        "of bench/crossings.toml, and must not be edited by hand.",
        "",
        "The shortest bench of each block ran once at each crossing of the specification's",
        "supply and temperature ranges with the process and passive corners: stab for the",
        "op-amp loop, ramp for the array and its logic, and trim for the capacitor bank and",
        "the leak. The trim is made at 1.2 V and 27 C and the slopes and leak corner are",
        "measured at the crossing. Rows missed names the rows that signoff reported as",
        f"missed in that run. Netlists: {netlists(args.outs)}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for row in [titles] + rows:
        text.append(f"   * - {row[0]}")
        text += [f"     - {cell}" for cell in row[1:]]
    if failed:
        text += ["", "Runs that left no figure:", ""] + [f"- {line}" for line in failed]
    print("\n".join(text))
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("ramp", "trim"):
        command = commands.add_parser(name)
        command.add_argument("--samples", type=int, required=True)
        command.add_argument("outs", type=Path, nargs="+")
    command = commands.add_parser("crossings")
    command.add_argument("outs", type=Path, nargs="+")
    args = parser.parse_args()
    return {"ramp": ramp, "trim": trim, "crossings": crossings}[args.command](args)


if __name__ == "__main__":
    sys.exit(main())
