#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist"""

# Magic writes every finger of a transistor as its own instance, and ngspice spends most of a
# transient on them. Fingers with the same nets, model, W and L are written once with m (the
# electrical count) and mult (which the kit's mismatch draw divides by), so the netlist is the
# same circuit. Every capacitor is kept, except MIM units with both plates on one net.

import argparse
import sys
from pathlib import Path

MOSFET = "fet_"
MIM = "cap_mim"
SUMMED = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def parse_instance(line, number):
    words = line.split()
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise MergeError(f"line {number}: no single kit model in {line.strip()[:80]!r}")
    at = models[0]
    params = {}
    for word in words[at + 1:]:
        if "=" not in word:
            raise MergeError(f"line {number}: {word!r} is not a parameter")
        name, value = word.split("=", 1)
        params[name.lower()] = value
    return words[0], words[1:at], words[at], params


def merge(lines):
    out, groups, order = [], {}, []
    dropped = merged = 0
    inside = False
    for number, line in enumerate(lines, 1):
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            inside = True
        elif lower.startswith(".ends"):
            for key in order:
                out.append(write_group(groups[key]))
            groups, order = {}, []
            inside = False
        elif inside and lower.startswith("x") and "sky130_fd_pr__" in lower:
            name, nodes, model, params = parse_instance(line, number)
            if MIM in model and len(nodes) == 2 and nodes[0] == nodes[1]:
                dropped += 1
                continue
            if MOSFET in model:
                if len(nodes) != 4:
                    raise MergeError(f"line {number}: {name} has {len(nodes)} nodes, not 4")
                if "m" in params or "mult" in params:
                    raise MergeError(f"line {number}: {name} already carries m or mult")
                drain, gate, source, body = nodes
                key = (model, frozenset((drain, source)), gate, body, params.get("w"),
                       params.get("l"))
                if key in groups:
                    groups[key]["count"] += 1
                    merged += 1
                    for name_ in SUMMED:
                        groups[key]["sums"][name_] += float(params.get(name_, 0))
                else:
                    groups[key] = {"name": name, "nodes": nodes, "model": model,
                                   "params": params, "count": 1,
                                   "sums": {n: float(params.get(n, 0)) for n in SUMMED}}
                    order.append(key)
                continue
        out.append(line)
    if inside:
        raise MergeError("the netlist ends inside a .subckt")
    return out, merged, dropped


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def farads(text, number):
    """A capacitor's value as Magic writes it: a plain number or one with a unit prefix."""
    scale = SUFFIX.get(text[-1:].lower(), 1.0) if not text[-1:].isdigit() else 1.0
    body = text[:-1] if scale != 1.0 else text
    try:
        return float(body) * scale
    except ValueError:
        raise MergeError(f"line {number}: capacitance {text!r} does not parse") from None


def ground_couplings(lines, below, ground="vss"):
    """Move each coupling capacitor under BELOW farads to ground at both its nets.

    Every net keeps its capacitance; only the coupling is lost. The couplings under 0.1 fF are
    about a fifth of an integrator's and two fifths of the bias's, and on a 1.5 us record of the whole
    filter they cost a third of its time, in the factoring of the denser matrix.
    """
    out, moved = [], 0
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            inside = True
        elif lower.startswith(".ends"):
            inside = False
        elif inside and words and words[0][0] in "cC":
            if len(words) != 4:
                raise MergeError(f"line {number}: capacitor {words[0]} is not 'name net net value'")
            name, first, second, value = words
            if ground not in (first, second) and first != second and farads(value, number) < below:
                out.append(f"{name}a {first} {ground} {value}")
                out.append(f"{name}b {second} {ground} {value}")
                moved += 1
                continue
        out.append(line)
    return out, moved


def write_group(group):
    count = group["count"]
    params = dict(group["params"])
    for name in SUMMED:
        if name in params:
            params[name] = f"{group['sums'][name] / count:.6g}"
    if count > 1:
        params["m"] = str(count)
        params["mult"] = str(count)
    text = " ".join(f"{name}={value}" for name, value in params.items())
    return f"{group['name']} {' '.join(group['nodes'])} {group['model']} {text}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="extracted netlist from Magic")
    parser.add_argument("output", type=Path)
    parser.add_argument("--ground-below", type=float, metavar="FARADS",
                        help="move coupling capacitors under this value to vss at both nets")
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise MergeError(f"{args.netlist}: no such file")
        lines = args.netlist.read_text().splitlines()
        out, merged, dropped = merge(lines)
        if not any(MOSFET in line for line in out):
            raise MergeError(f"{args.netlist}: no transistor found")
        moved = 0
        if args.ground_below is not None:
            out, moved = ground_couplings(out, args.ground_below)
    except MergeError as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    header = [f"* {args.output.name}: generated by tools/merge_fingers.py from {args.netlist.name}"]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(header + out) + "\n")
    grounded = f", {moved} couplings moved to vss" if args.ground_below is not None else ""
    print(f"merge_fingers: {merged} fingers merged, {dropped} shorted MIM units dropped"
          f"{grounded}, wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
