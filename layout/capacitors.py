#!/usr/bin/env python3
"""Capacitor array of an integrator"""

import argparse
import math
from pathlib import Path

import gdstk

from layers import GRID, LABELS, LAYERS, rect, snap

ROOT = Path(__file__).resolve().parent.parent
CMFB = ROOT / "cells" / "cmfb.sp"
MIM = "sky130_fd_pr__cap_mim_m3_1"


# unit cell
UNIT = 4.5
PITCH_X = 6.40
PITCH_Y = 6.00
PICKUP = 0.50
ENCLOSURE = 0.14
PLATE_W = UNIT + PICKUP + ENCLOSURE
PLATE_H = UNIT + 2 * ENCLOSURE
PICKUP_X = 0.26
TOP_VIAS_X = (1.0, 2.0, 3.0, 4.0)

# Tracks sit over the capm so that every unit can drop a via3 onto its own one. The last track
# of every row is kept for the vss pickups of the dummies.
TRACK_FIRST = ENCLOSURE + 0.25
TRACK_PITCH = 0.64
TRACKS = 7
VSS_TRACK = TRACKS - 1

# buses and margins
BUS_W = 0.60
BUS_PITCH = 1.00
BAND_EDGE = 0.50
BAND_GAP = 0.90
ARRAY_GAP = 2.40
STRAP_H = 2.00
EDGE = 1.00

# Each integrator's array is one plan: its capacitors (subcircuit in the generated arrays, top
# plate p and n, bottom plate p and n), the CMFB's (plates of the p and n units in cmfb.sp, then
# the nets here), the order of the buses in the top-plate and bottom-plate bands, and the
# capacitors placed first at the array's centre.
#
# Each band of buses mirrors side p onto side n about its middle, so every net of one side has the
# other side's twin as its neighbours' twin: the summing nodes both face cmc and their own s node,
# and no coupling between buses reaches one side alone.
INTEG1 = {
    "arrays": ROOT / "cells" / "arrays1.sp",
    "capacitors": [
        ("array_ca", "s1p", "s1n", "v1p", "v1n"),
        ("array_k1", "b1p", "b1n", "a1p", "a1n"),
        ("array_k4", "b4p", "b4n", "a4p", "a4n"),
        ("array_ce1", "g1p", "g1n", "e1p", "e1n"),
    ],
    "cmfb": [
        ("sense", ("cmc", "outp"), ("cmc", "outn"), "cmc", "cmc", "v1p", "v1n"),
        ("refresh", ("rtp", "rbp"), ("rtn", "rbn"), "rtp", "rtn", "rbp", "rbn"),
    ],
    "top_nets": ["rtp", "b4p", "b1p", "s1p", "g1p", "cmc", "g1n", "s1n", "b1n", "b4n", "rtn"],
    "bottom_nets": ["rbp", "a4p", "a1p", "v1p", "e1p", "e1n", "v1n", "a1n", "a4n", "rbn"],
    "centre": [],
    "column_singles": False,
}

# Integrator 2's k3 is one unit a side and its C_E eight, the two whose ratios to C_B one unit of
# gradient moves most, so both go first: k3's units into the quad at the centre, then C_E's quads
# next to it. k3 is cross-coupled (side p's top plate s2p takes its bottom plate from vinn), and
# the two input buses go to the outer edges of the bottom band, away from the floating plates.
INTEG2 = {
    "arrays": ROOT / "cells" / "arrays2.sp",
    "capacitors": [
        ("array_k5", "b5p", "b5n", "a5p", "a5n"),
        ("array_k6", "b6p", "b6n", "a6p", "a6n"),
        ("array_cb", "s2p", "s2n", "v2p", "v2n"),
        ("array_ce2", "g2p", "g2n", "e2p", "e2n"),
        ("array_k3", "s2p", "s2n", "vinn", "vinp"),
    ],
    "cmfb": [
        ("sense", ("cmc", "outp"), ("cmc", "outn"), "cmc", "cmc", "v2p", "v2n"),
        ("refresh", ("rtp", "rbp"), ("rtn", "rbn"), "rtp", "rtn", "rbp", "rbn"),
    ],
    "top_nets": ["rtp", "b6p", "b5p", "s2p", "g2p", "cmc", "g2n", "s2n", "b5n", "b6n", "rtn"],
    "bottom_nets": ["vinn", "rbp", "a6p", "a5p", "v2p", "e2p", "e2n", "v2n", "a5n", "a6n", "rbn",
                    "vinp"],
    "centre": ["array_k3", "array_ce2"],
    # Four capacitors have an odd count (C_B, k5, k6, k3), so two quads at the centre hold single
    # pairs of two capacitors. Stacked in rows, such a quad's mirrored row held the other
    # capacitor, and a top-plate track of one side ran over the other side's units with no twin:
    # g2n to s2p coupled 8.4 fF against 0.3 fF for g2p to s2n. In columns the mirrored row is
    # again the row with p and n swapped.
    "column_singles": True,
}
PLANS = {"integ1": INTEG1, "integ2": INTEG2}


def via(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def mim_units(path, subckt):
    """Plates (top, bottom) of every MIM unit in one subcircuit."""
    units, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == subckt
        elif keyword == ".ends":
            inside = False
        elif inside and MIM in words:
            sizes = dict(word.split("=") for word in words if "=" in word)
            if float(sizes["w"]) != UNIT or float(sizes["l"]) != UNIT:
                raise SystemExit(f"{path}: {words[0]} is not a {UNIT} um unit")
            units.append((words[1], words[2]))
    if not units:
        raise SystemExit(f"{path}: no {MIM} units in {subckt}")
    return units


def capacitors(plan=INTEG1):
    """Every capacitor with its units a side and its nets, matched ones first."""
    found = []
    for subckt, top_p, top_n, bottom_p, bottom_n in plan["capacitors"]:
        count = len(mim_units(plan["arrays"], subckt))
        found.append({"name": subckt, "count": count, "edge": False,
                      "top": (top_p, top_n), "bottom": (bottom_p, bottom_n)})

    cmfb_units = mim_units(CMFB, "cmfb")
    for name, plates_p, plates_n, top_p, top_n, bottom_p, bottom_n in plan["cmfb"]:
        count = cmfb_units.count(plates_p)
        if count != cmfb_units.count(plates_n):
            raise SystemExit(f"{CMFB}: the {name} units differ between the two sides")
        found.append({"name": name, "count": count, "edge": True,
                      "top": (top_p, top_n), "bottom": (bottom_p, bottom_n)})
    return found


def place(caps, centre=(), column_singles=False):
    """Grid size and a map of active positions (column, row) to (capacitor, side).

    Units go in quads: a column pair mirrored about the vertical centre line, in a row pair
    mirrored about the horizontal one. Side p takes one diagonal of a quad and side n the other,
    so both sides of every capacitor have their centroid on the array centre. An odd count leaves
    one unit pair, which is placed next to the centre (at the edge for the CMFB) and shares its
    quad with another such pair or a dummy pair; with column_singles the two pairs of such a quad
    stand in its two columns instead of its two rows. Positions left out of the map hold dummies.
    """
    singles = [cap for cap in caps if cap["count"] % 2 and not cap["edge"]]
    edge_singles = [cap for cap in caps if cap["count"] % 2 and cap["edge"]]
    # the capacitors named in centre go first, in that order
    first = {name: index for index, name in enumerate(centre)}
    singles.sort(key=lambda cap: first.get(cap["name"], len(first)))
    quads = (sum(cap["count"] // 2 for cap in caps) + math.ceil(len(singles) / 2)
             + len(edge_singles))
    slots = math.ceil(math.sqrt(quads * PITCH_Y / PITCH_X))
    pairs = math.ceil(quads / slots)
    positions = [(pair, slot) for pair in range(pairs) for slot in range(slots)]

    # fill singles, then matched capacitors from the centre out, and the CMFB from the edge in
    owners = {}
    for index in range(0, len(singles), 2):
        owners[positions.pop(0)] = singles[index:index + 2]
    for cap in sorted((cap for cap in caps if not cap["edge"]), key=lambda cap: (first.get(cap["name"], len(first)), -cap["count"])):
        for _ in range(cap["count"] // 2):
            owners[positions.pop(0)] = [cap, cap]
    for cap in (cap for cap in caps if cap["edge"]):
        for _ in range(cap["count"] // 2):
            owners[positions.pop()] = [cap, cap]
        if cap in edge_singles:
            owners[positions.pop()] = [cap]

    grid = {}
    for (pair, slot), (upper, *lower) in owners.items():
        row_up, row_down = pairs + pair, pairs - 1 - pair
        right, left = slots + slot, slots - 1 - slot
        if (pair + slot) % 2:
            left, right = right, left
        if column_singles and not upper["edge"] and (not lower or lower[0] is not upper):
            # a quad of single pairs holds each pair in one column, so that the row mirrored
            # about the array's middle is still this row with p and n swapped
            grid[(right, row_up)] = (upper, 0)
            grid[(right, row_down)] = (upper, 1)
            if lower:
                grid[(left, row_up)] = (lower[0], 1)
                grid[(left, row_down)] = (lower[0], 0)
            continue
        grid[(right, row_up)] = (upper, 0)
        grid[(left, row_up)] = (upper, 1)
        if lower:
            grid[(left, row_down)] = (lower[0], 0)
            grid[(right, row_down)] = (lower[0], 1)
    return 2 * slots, 2 * pairs, grid


def track_key(index, row, rows):
    """Sort key of a capacitor side's track in a row, from its place in the capacitor list.

    In the lower half the order flips on every row, so that tracks of one net face each other
    across the row gaps. The row mirrored about the array's middle holds the other side's units
    at the same columns, so it takes its twin's order upside down with p and n swapped (index ^ 1
    turns side p into side n): whatever a track of side p lies beside, in its row or across a gap,
    its twin of side n lies beside the twin.
    """
    if 2 * row >= rows:
        return -track_key(index ^ 1, rows - 1 - row, rows)
    return index if row % 2 == 0 else -index


def track_y(index):
    return TRACK_FIRST + index * TRACK_PITCH


def draw(lib, name, plan=INTEG1):
    caps = capacitors(plan)
    columns, rows, grid = place(caps, plan["centre"], plan["column_singles"])
    kind_order = [(cap["top"][side], cap["bottom"][side]) for cap in caps for side in (0, 1)]
    cell = gdstk.Cell(name)
    lib.add(cell)

    # floor plan
    top_bus = {net: BAND_EDGE + index * BUS_PITCH for index, net in enumerate(plan["top_nets"])}
    band2 = BAND_EDGE + len(plan["top_nets"]) * BUS_PITCH + BAND_GAP
    bottom_bus = {net: band2 + index * BUS_PITCH for index, net in enumerate(plan["bottom_nets"])}
    array_x = band2 + len(plan["bottom_nets"]) * BUS_PITCH + ARRAY_GAP
    array_y = STRAP_H + EDGE
    units_x, units_y = columns + 2, rows + 2
    width = snap(array_x + units_x * PITCH_X - (PITCH_X - PLATE_W) + EDGE)
    height = snap(array_y + units_y * PITCH_Y - (PITCH_Y - PLATE_H) + EDGE)
    join_x = array_x - 1.3

    # shield and vss strap
    rect(cell, "met1", 0, 0, width, STRAP_H)
    rect(cell, "met1", array_x - ARRAY_GAP + 0.5, 0, width, height)

    # vertical buses
    pins = {}
    for net, x in top_bus.items():
        rect(cell, "met3", x, 0, x + BUS_W, height)
        pins[net] = [("met3", snap(x), 0, snap(x + BUS_W), height)]
    for net, x in bottom_bus.items():
        rect(cell, "met2", x, 0, x + BUS_W, height)
        pins[net] = [("met2", snap(x), 0, snap(x + BUS_W), height)]
    pins["vss"] = [("met1", 0, 0, width, STRAP_H)]

    # units, row by row
    for j in range(units_y):
        y = array_y + j * PITCH_Y
        plates = []
        for i in range(units_x):
            owner = grid.get((i - 1, j - 1))
            if owner:
                cap, side = owner
                plates.append((cap["top"][side], cap["bottom"][side]))
            else:
                plates.append(("vss", "vss"))

        # Give the top and bottom plates of one capacitor side the same track and spread the
        # tracks apart, so that most coupling is across each capacitor itself.
        kinds = sorted(set(plates) - {("vss", "vss")},
                       key=lambda kind: track_key(kind_order.index(kind), j, units_y))
        if len(kinds) > VSS_TRACK:
            raise SystemExit(f"row {j} needs more than {VSS_TRACK} tracks")
        top_track, bottom_track = {}, {}
        for index, (top, bottom) in enumerate(kinds):
            track = round(index * (VSS_TRACK - 1) / max(len(kinds) - 1, 1))
            top_track.setdefault(top, track)
            bottom_track.setdefault(bottom, track)
        last_x = {}

        for i, (top, bottom) in enumerate(plates):
            x = array_x + i * PITCH_X
            rect(cell, "met3", x, y, x + PLATE_W, y + PLATE_H)
            rect(cell, "capm", x + PICKUP, y + ENCLOSURE, x + PICKUP + UNIT, y + ENCLOSURE + UNIT)
            if top == "vss":
                # tie both plates to the shield through one stack on the pickup strip
                ty = y + track_y(VSS_TRACK)
                for vx in TOP_VIAS_X:
                    via(cell, "via3", x + vx, ty, 0.2)
                via(cell, "via3", x + PICKUP_X, ty, 0.2)
                rect(cell, "met4", x + PICKUP_X - 0.17, ty - 0.17,
                     x + TOP_VIAS_X[-1] + 0.17, ty + 0.17)
                via(cell, "via2", x + PICKUP_X, ty, 0.2)
                rect(cell, "met2", x + PICKUP_X - 0.2, ty - 0.15, x + PICKUP_X + 0.2, ty + 0.15)
                via(cell, "via", x + PICKUP_X, ty, 0.15)
                continue
            for vx in TOP_VIAS_X:
                via(cell, "via3", x + vx, y + track_y(top_track[top]), 0.2)
            via(cell, "via2", x + PICKUP_X, y + track_y(bottom_track[bottom]), 0.2)
            last_x[top] = last_x[bottom] = x

        # top plates on met4 to the met3 buses
        for net, index in top_track.items():
            ty = y + track_y(index)
            bus = top_bus[net] + BUS_W / 2
            rect(cell, "met4", bus - 0.17, ty - 0.17,
                 last_x[net] + TOP_VIAS_X[-1] + 0.17, ty + 0.17)
            via(cell, "via3", bus, ty, 0.2)

        # bottom plates on met2, lifted to met3 to cross the met2 band
        for net, index in bottom_track.items():
            ty = y + track_y(index)
            bus = bottom_bus[net] + BUS_W / 2
            rect(cell, "met2", join_x - 0.2, ty - 0.15, last_x[net] + PICKUP_X + 0.2, ty + 0.15)
            via(cell, "via2", join_x, ty, 0.2)
            rect(cell, "met3", bus - 0.17, ty - 0.17, join_x + 0.17, ty + 0.17)
            via(cell, "via2", bus, ty, 0.2)

    return cell, pins


def centroids(caps, centre=(), column_singles=False):
    """Centroid of every capacitor side, in um from the array centre."""
    columns, rows, grid = place(caps, centre, column_singles)
    offsets = {}
    for (column, row), (cap, side) in grid.items():
        key = (cap["name"], side)
        x = (column - (columns - 1) / 2) * PITCH_X
        y = (row - (rows - 1) / 2) * PITCH_Y
        sum_x, sum_y, count = offsets.get(key, (0.0, 0.0, 0))
        offsets[key] = (sum_x + x, sum_y + y, count + 1)
    return {key: (sx / n, sy / n, n) for key, (sx, sy, n) in offsets.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="GDS file to write")
    parser.add_argument("--integrator", choices=sorted(PLANS), default="integ1")
    args = parser.parse_args()

    plan = PLANS[args.integrator]
    name = f"{args.integrator}_caps"
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell, pins = draw(lib, name, plan)

    # label every pin inside its metal
    for net, shapes in pins.items():
        for layer, x0, y0, x1, y1 in shapes:
            layer_no, texttype = LABELS[layer]
            cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                 layer=layer_no, texttype=texttype))

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(args.out)

    caps = capacitors(plan)
    columns, rows, grid = place(caps, plan["centre"], plan["column_singles"])
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {columns} x {rows} active units "
          f"and a ring of dummies, {len(grid)} active")
    for (name, side), (x, y, count) in sorted(centroids(caps, plan["centre"], plan["column_singles"]).items()):
        print(f"  {name:9s} {'pn'[side]}  {count:3d} units, centroid {x:+.3f} {y:+.3f} um")
    for net, shapes in pins.items():
        for layer, px0, py0, px1, py1 in shapes:
            print(f"  pin {net:4s} {layer} {px0:.2f} {py0:.2f} {px1:.2f} {py1:.2f}")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
