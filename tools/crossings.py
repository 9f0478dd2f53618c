#!/usr/bin/env python3
"""Block benches at the crossings of the supply, temperature and process ranges"""

import argparse
import csv
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "gleam_biquad.toml"
LIMITS = ROOT / "signoff" / "gleam_biquad.limits.toml"

# The corners of the sign-off hold each extreme with its own supply and passives; these cross them.
CROSSINGS = [
    ("ss_cold_lowcap", "ss", 1.71, -40, "low", "Slow and cold at the low supply, with low passives"),
    ("ff_hot_lowvdd", "ff", 1.71, 85, None, "Fast and hot at the low supply"),
    ("ff_hot_highcap", "ff", 1.89, 85, "high", "Fast and hot at the high supply, with high passives"),
    ("ff_cold_lowcap", "ff", 1.89, -40, "low", "Fast and cold at the high supply, with low passives"),
    ("tt_cold", "tt", 1.8, -40, None, "Typical at -40 C"),
    ("tt_hot", "tt", 1.8, 85, None, "Typical at 85 C"),
]
BENCHES = ["tg", "clkgen", "ota", "pm_ota", "pm_cmfb", "atten"]


def strip_blocks(text, header):
    # Drop every [[header]] table, up to the next table header
    out, skipping = [], False
    for line in text.splitlines():
        if line.startswith("["):
            skipping = line.strip() == f"[[{header}]]"
        if not skipping:
            out.append(line)
    return "\n".join(out)


def crossing_config():
    limits = strip_blocks(LIMITS.read_text(), "corner")
    config = strip_blocks(CONFIG.read_text(), "fault")
    config = "\n".join(line for line in config.splitlines() if not line.startswith("include"))
    corners = []
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        lines = ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                 f"temp = {temp}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        corners.append("\n".join(lines))

    # Rows limited to some corners of the sign-off hold at every crossing here
    text = limits + "\n\n" + "\n\n".join(corners) + "\n\n" + config + "\n"
    return re.sub(r'^corners = \[[^\]]*\]\n', "", text, flags=re.M)


def run(jobs, out):
    out.mkdir(parents=True, exist_ok=True)
    config = out / "crossings.toml"
    config.write_text(crossing_config())
    runs = out / "runs"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *BENCHES,
               "--corner", ",".join(c[0] for c in CROSSINGS), "-j", str(jobs),
               "--out", str(runs.relative_to(ROOT))]
    print("crossings:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)
    print(result.stdout[-3000:], result.stderr[-2000:], sep="\n")
    values = runs / "spec" / "values.csv"
    table = runs / "spec" / "table.md"
    if not values.is_file() or not table.is_file():
        raise SystemExit(f"crossings: signoff sim left no {values.name} or {table.name} "
                         f"(exit {result.returncode})")
    with values.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"crossings: {values} holds no figure")
    return command, rows, table.read_text(), result.returncode, result.stdout + result.stderr


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def table_verdicts(table):
    # The status column of table.md, one line per row in the order of values.csv
    lines = [line for line in table.splitlines()[2:] if line.startswith("|")]
    return [line.strip(" |").split("|")[-1].strip() for line in lines]


def values_of(rows, name):
    return [float(row["value"]) for row in rows if row["row"] == name]


def simulated_as_schematic(log):
    found = re.search(r"Schematic of ([^;]+);", log)
    if not found:
        raise SystemExit("crossings: signoff sim's log does not name the blocks it simulated as "
                         "schematics")
    return found.group(1)


def write_report(path, command, rows, table, returncode, log):
    corners = [c[0] for c in CROSSINGS]
    names = list(dict.fromkeys(row["row"] for row in rows))
    figures = {(row["row"], row["where"]): f"{float(row['value']):.5g}" for row in rows}
    units = {row["row"]: row["unit"] for row in rows}
    lines = ["Crossings", "=========", "",
             "The block benches and one short filter record (the attenuation record) were run once",
             f"on {datetime.date.today().isoformat()} at the crossings below, outside CI, with "
             "every drawn block extracted from its layout:", "", ".. code-block:: sh", "",
             "   " + " ".join(command), "", f"signoff sim exited with {returncode}.", ""]
    lines += list_table(["corner", "process", "supply", "temperature", "passives"],
                        [[name, process, f"{vdd} V", f"{temp} C", passives or "typical"]
                         for name, process, vdd, temp, passives, _ in CROSSINGS])
    lines += ["Every figure, by row and crossing, as signoff sim wrote it to values.csv:", ""]
    lines += list_table(["row", "unit"] + corners,
                        [[name, units[name] or "-"] + [figures.get((name, corner), "not run")
                                                       for corner in corners] for name in names])
    lines += ["The verdict of each row over the crossings, as signoff sim wrote it to table.md. signoff",
              "sim is not a sign-off, so it says \"on the schematic\" of every row; its log names the",
              "blocks simulated as schematics (" + simulated_as_schematic(log) + "), so every other block",
              "ran as its extraction:", "",
              ".. code-block:: text", ""] + ["   " + line for line in table.strip().splitlines()]
    verdicts = table_verdicts(table)
    misses = [(name, verdict) for name, verdict in zip(names, verdicts)
              if not verdict.startswith("met")]
    lines += ["", "What failed", "-----------", ""]
    lines += [f"- {name}: {verdict}, from {min(values_of(rows, name)):.5g} to "
              f"{max(values_of(rows, name)):.5g} {units[name]} over the crossings"
              for name, verdict in misses] or ["Nothing: every row was met at every crossing."]
    path.write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {path}, {len(misses)} rows not met")
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--report", type=Path, default=ROOT / "doc" / "crossings.rst")
    args = parser.parse_args()
    command, rows, table, returncode, log = run(args.jobs, args.out.resolve())
    if len(table_verdicts(table)) != len(dict.fromkeys(row["row"] for row in rows)):
        raise SystemExit("crossings: table.md and values.csv hold different numbers of rows")
    write_report(args.report, command, rows, table, returncode, log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
