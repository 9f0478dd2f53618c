#!/usr/bin/env python3
"""Results table of the README from a sign-off run"""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

BEGIN = "<!-- results: written by tools/results_table.py from a sign-off run; do not edit -->"
END = "<!-- results end -->"
CONFIGS = ("signoff/gleam_biquad.limits.toml", "signoff/gleam_biquad.toml")


class TableError(Exception):
    pass


# Read the rows of the configuration

def read_rows(root):
    rows = {}
    for name in CONFIGS:
        path = root / name
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise TableError(f"row {spec['name']} has no limit")


# Read the run

def read_values(run):
    path = run / "spec" / "values.csv"
    try:
        with path.open(newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    if not records:
        raise TableError(f"{path}: no values")
    values = defaultdict(list)
    for number, record in enumerate(records, 2):
        try:
            values[record["row"]].append((record["where"], float(record["value"]),
                                          record["netlist"]))
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}: line {number} does not parse: {record}") from None
    return values


# The drawn blocks, each with an instance name that only its schematic holds (an extraction is
# flat and numbers its devices)
DRAWN = {"integ1": "xota", "integ2": "xota", "bias": "xref", "clkgen": "xgap1r"}


def drawn_source(cells):
    """What a run simulated for the drawn blocks, read from the netlist it was given."""
    try:
        lines = cells.read_text().lower().splitlines()
    except OSError as error:
        raise TableError(f"{cells}: {error}") from None
    extracted = []
    for name, instance in DRAWN.items():
        start = next((i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name]),
                     None)
        if start is None:
            continue
        body = []
        for line in lines[start + 1:]:
            if line.startswith(".ends"):
                break
            body.append(line.split()[:1])
        if [instance] not in body:
            extracted.append(name)
    return f"extracted {', '.join(extracted)}" if extracted else "schematic"


def read_sources(run, rows):
    # The source of each row from the netlists of its bench's runs; signoff's values.csv says
    # "schematic" for every row of a configuration of kind models, with drawn blocks extracted too
    sources = {}
    for name, spec in rows.items():
        bench = spec["figure"].split(".")[0]
        runs = sorted((run / "spec" / bench).glob("*/cells.spice"))
        if not runs:
            continue
        found = sorted({drawn_source(cells) for cells in runs})
        if bench == "model":
            # the model bench prints the model's figures, and its agreement with the transistor
            # record that it simulates on the same netlists
            found = ([f"model against {source}" for source in found]
                     if spec["figure"].endswith("_err_pct") else ["model"])
        sources[name] = found
    return sources


def read_status(run, rows):
    # Take each row's status from the run's own table, matched by its description
    path = run / "spec" / "table.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    by_about = {spec.get("about"): name for name, spec in rows.items()}
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: a line has {len(cells)} cells, not 8: {line[:80]!r}")
        name = by_about.get(cells[0])
        if name is None:
            raise TableError(f"{path}: no row is described as {cells[0][:60]!r}")
        status[name] = cells[7]
    return status


def verdict(log):
    try:
        lines = [line.strip() for line in log.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise TableError(f"{log}: {error}") from None
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise TableError(f"{log}: the last line is not a sign-off verdict")
    return lines[-1]


# Write the table

def number(value):
    return f"{value:.5g}" if abs(value) < 1e5 else f"{value:.0f}"


def table(rows, values, status, sources):
    lines = ["| row | limit | unit | tt | least | greatest | corners | source | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, spec in rows.items():
        found = values.get(name)
        if not found:
            lines.append(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | | | | "
                         f"| | {status.get(name, 'not run')} |")
            continue
        typical = [value for where, value, _ in found if where == "tt"]
        numbers = [value for _, value, _ in found]
        corners = sorted({where for where, _, _ in found})
        if name not in sources:
            raise TableError(f"row {name} has values but its bench left no run folder")
        lines.append(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | "
                     f"{number(typical[0]) if typical else ''} | {number(min(numbers))} | "
                     f"{number(max(numbers))} | {' '.join(corners)} | {', '.join(sources[name])} | "
                     f"{status.get(name, '')} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Write the README's results table from a run.")
    parser.add_argument("run", type=Path, help="the run's folder, build/signoff/gleam_biquad")
    parser.add_argument("--log", type=Path, required=True, help="the run's log, for its verdict")
    parser.add_argument("--title", required=True, help="the line that names the run")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    options = parser.parse_args()
    root = Path(__file__).resolve().parents[1]

    try:
        rows = read_rows(root)
        values = read_values(options.run)
        status = read_status(options.run, rows)
        sources = read_sources(options.run, rows)
        unknown = sorted(set(values) - set(rows))
        if unknown:
            raise TableError(f"values of unknown rows: {' '.join(unknown)}")
        text = options.readme.read_text()
        pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
        if not pattern.search(text):
            raise TableError(f"{options.readme}: no results markers")
        block = [BEGIN, "", options.title, "", *table(rows, values, status, sources), "",
                 f"Verdict: {verdict(options.log)}", "", END]
        options.readme.write_text(pattern.sub(lambda _: "\n".join(block), text))
    except TableError as error:
        print(f"results_table: error: {error}", file=sys.stderr)
        return 1
    print(f"results_table: wrote {len(rows)} rows to {options.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
