#!/usr/bin/env python3
"""Compare every row of two sign-off runs of the filter, corner by corner, against its margin"""

# Each row's value at each corner before and after, and its move as a share of the margin it had
# before (the distance from the value to the nearer limit). A move over a tenth of the margin is
# marked, and the caller explains each marked move.

import argparse
import csv
import sys
from pathlib import Path

import results_table


class CompareError(Exception):
    pass


def read_rows(root):
    """The rows of the filter's configuration, as the results table reads them."""
    try:
        return results_table.read_rows(root)
    except results_table.TableError as error:
        raise CompareError(str(error)) from None


def read_values(run):
    """Values by (row, where), each row's values at one place in the order the run wrote them."""
    path = Path(run) / "spec" / "values.csv"
    try:
        with path.open(newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise CompareError(f"{path}: {error}") from None
    if not records:
        raise CompareError(f"{path}: no values")
    values = {}
    for number, record in enumerate(records, 2):
        try:
            value = float(record["value"])
        except (KeyError, TypeError, ValueError):
            raise CompareError(f"{path}, line {number}: no number in {record}") from None
        values.setdefault((record["row"], record["where"]), []).append(value)
    return values


def margin(spec, value):
    sides = [value - spec["min"]] if "min" in spec else []
    sides += [spec["max"] - value] if "max" in spec else []
    if not sides:
        raise CompareError(f"row {spec['name']} has no limit")
    return min(sides)


def compare(rows, before, after, new_rows=()):
    lines = []
    for key in before:
        if key not in after:
            raise CompareError(f"row {key[0]} at {key[1]} is in the first run only")
    for key in after:
        if key not in before and key[0] not in new_rows:
            raise CompareError(f"row {key[0]} at {key[1]} is in the second run only")
    for row in new_rows:
        if any(key[0] == row for key in before):
            raise CompareError(f"row {row} is named new but is in the first run")
        if not any(key[0] == row for key in after):
            raise CompareError(f"row {row} is named new but is not in the second run")
    for (row, where), old_values in before.items():
        spec = rows.get(row)
        if spec is None:
            raise CompareError(f"row {row} is in no configuration")
        new_values = after[(row, where)]
        if len(new_values) != len(old_values):
            raise CompareError(f"row {row} at {where}: {len(old_values)} values against "
                               f"{len(new_values)}")
        for index, (old, new) in enumerate(zip(old_values, new_values)):
            room = margin(spec, old)
            share = abs(new - old) / room if room > 0 else None
            place = where if len(old_values) == 1 else f"{where} ({'low' if index == 0 else 'high'})"
            lines.append((row, place, old, new, room, share, spec.get("stretch", False)))
    return lines


def added(after, new_rows):
    """The values of the rows that only the second run has, as (row, where, value)."""
    return [(row, where, value) for (row, where), values in after.items() if row in new_rows
            for value in values]


def rst(lines, title_before, title_after, heading, new_lines=()):
    out = [
        heading,
        "=" * len(heading),
        "",
        "Written by tools/compare_runs.py from two sign-off runs; do not edit. Before: "
        f"{title_before}. After: {title_after}. Margin is the distance from the value before to the "
        "nearer limit; a move over a tenth of it is marked, and explained below the table. A stretch "
        "row that was missed before has no margin.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - row",
        "     - where",
        "     - before",
        "     - after",
        "     - margin before",
        "     - move / margin",
    ]
    for row, place, old, new, room, share, stretch in lines:
        if share is None:
            moved = "missed before"
        else:
            moved = f"{share:.3f}" + (" (over a tenth)" if share > 0.1 else "")
        name = f"{row} (stretch)" if stretch else row
        out += [f"   * - {name}", f"     - {place}", f"     - {old:.6g}", f"     - {new:.6g}",
                f"     - {room:.4g}", f"     - {moved}"]
    if new_lines:
        out += ["", "Rows that only the second run has:", "", ".. list-table::",
                "   :header-rows: 1", "", "   * - row", "     - where", "     - after"]
        for row, where, value in new_lines:
            out += [f"   * - {row}", f"     - {where}", f"     - {value:.6g}"]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", type=Path, help="folder of the first run (build/signoff/NAME)")
    parser.add_argument("after", type=Path, help="folder of the second run")
    parser.add_argument("--title-before", required=True)
    parser.add_argument("--title-after", required=True)
    parser.add_argument("--out", type=Path, required=True, help="reStructuredText file to write")
    parser.add_argument("--notes", type=Path, help="text appended below the table")
    parser.add_argument("--heading", default="Filter rows of two sign-off runs",
                        help="the document's title")
    parser.add_argument("--new", nargs="+", default=[], metavar="ROW",
                        help="rows that only the second run may have")
    args = parser.parse_args()
    root = Path(__file__).resolve().parent.parent
    try:
        after = read_values(args.after)
        lines = compare(read_rows(root), read_values(args.before), after, args.new)
    except CompareError as error:
        print(f"compare_runs: error: {error}", file=sys.stderr)
        return 1
    text = rst(lines, args.title_before, args.title_after, args.heading, added(after, args.new))
    if args.notes:
        text += "\n" + args.notes.read_text()
    args.out.write_text(text)
    marked = sum(1 for line in lines if line[5] is not None and line[5] > 0.1)
    missed = sum(1 for line in lines if line[5] is None)
    print(f"compare_runs: {len(lines)} values, {marked} moved over a tenth of their margin, "
          f"{missed} missed before; wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
