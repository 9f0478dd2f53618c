#!/usr/bin/env python3
"""Switch block of an integrator: its CDS and branch gates with the CMFB's."""

import argparse
import math
from pathlib import Path

import gdstk

from layers import GRID, LABELS, LAYERS, rect, snap


# devices
NFET_W, NFET_L = 4.0, 0.15
PFET_W, PFET_L = 8.0, 0.35
SD_OFFSET = 0.4
DIFF_HALF = 0.545
PITCH = 2.0

# rows and lines, as distance from the vdd rail's center line
RAIL = 1.8
# The pfet row starts well past the vdd rail's edge because its source and drain met1
# strips would otherwise merge with the rail and short every switch to vdd.
PFET_START = 1.25
LINE = 0.4
LINE_PITCH = 0.7
WIRE = 0.3

# left joiners, right risers and stubs
JOIN_PITCH = 0.8
FIRST_GATE = 10.0
STUB = 0.7

# Each integrator's switch block is one plan: its columns of the p side (instance, left net, right
# net, phase), the names the n side takes, the nets brought in at the left edge, the top-plate nets
# (met2 stubs at the right edge; the other right nets are bottom plates on met1), and the summing
# nodes and cmc raised to the OTA above (side p's summing node, side n's, then cmc).
INTEG1 = {
    "name": "integ1_sw",
    "columns": [
        ("xs1", "a1p", "vinp", "p1d"),
        ("xs2", "a1p", "vinp", "p1d"),
        ("xs15", "a4p", "v2n", "p1d"),
        ("xs16", "a4p", "v2n", "p1d"),
        ("xs3", "a1p", "vcm", "p2d"),
        ("xs4", "a1p", "vcm", "p2d"),
        ("xs17", "a4p", "vcm", "p2d"),
        ("xs18", "a4p", "vcm", "p2d"),
        ("xs5", "b1p", "vcm", "p1"),
        ("xs19", "b4p", "vcm", "p1"),
        ("xs30", "e1p", "vcm", "p1"),
        ("xcbp", "rbp", "vcm", "p2"),
        ("xctp", "rtp", "vcmref", "p2"),
        ("xs6", "b1p", "s1p", "p2"),
        ("xs7", "b1p", "s1p", "p2"),
        ("xs20", "b4p", "s1p", "p2"),
        ("xs21", "b4p", "s1p", "p2"),
        ("xs29", "e1p", "s1p", "p2"),
        ("xs31", "g1p", "s1p", "p1"),
        ("xsbp", "rbp", "v1p", "p1"),
        ("xstp", "rtp", "cmc", "p1"),
    ],
    "n_side": {"a1p": "a1n", "vinp": "vinn", "a4p": "a4n", "v2n": "v2p", "b1p": "b1n",
               "b4p": "b4n", "e1p": "e1n", "s1p": "s1n", "g1p": "g1n", "rbp": "rbn",
               "rtp": "rtn", "v1p": "v1n"},
    "left": ["vinp", "v2n", "vcm", "vcmref"],
    "top_plate": ["s1p", "b1p", "b4p", "g1p", "cmc", "rtp"],
    "risers": ["g1p", "g1n", "cmc"],
}

# Integrator 2 samples in phi2 and integrates in phi1, so its phases are integrator 1's swapped;
# its CMFB refreshes in phi1 and shares in phi2. Its k3 branch has no gates (it is in the array
# alone), and its output v2p is a bottom plate that the k6 and CMFB gates also reach. The CMFB's
# gate from rbp to v2p stands beside k6's gates on v2p, not beside the summing node's: rbp swings
# from vcm to v2p between the phases, and next to s2p's gate it coupled 2.2 fF into the summing
# node, which acts as k6 with the opposite sign (0.3 % of DC gain).
INTEG2 = {
    "name": "integ2_sw",
    "columns": [
        ("xs1", "a5p", "v1p", "p2d"),
        ("xs2", "a5p", "v1p", "p2d"),
        ("xs15", "a6p", "v2p", "p1d"),
        ("xs16", "a6p", "v2p", "p1d"),
        ("xsbp", "rbp", "v2p", "p2"),
        ("xs3", "a5p", "vcm", "p1d"),
        ("xs4", "a5p", "vcm", "p1d"),
        ("xs17", "a6p", "vcm", "p2d"),
        ("xs18", "a6p", "vcm", "p2d"),
        ("xs5", "b5p", "vcm", "p2"),
        ("xs21", "b6p", "vcm", "p2"),
        ("xs30", "e2p", "vcm", "p2"),
        ("xcbp", "rbp", "vcm", "p1"),
        ("xctp", "rtp", "vcmref", "p1"),
        ("xs6", "b5p", "s2p", "p1"),
        ("xs7", "b5p", "s2p", "p1"),
        ("xs19", "b6p", "s2p", "p1"),
        ("xs20", "b6p", "s2p", "p1"),
        ("xs29", "e2p", "s2p", "p1"),
        ("xs31", "g2p", "s2p", "p2"),
        ("xstp", "rtp", "cmc", "p2"),
    ],
    "n_side": {"a5p": "a5n", "v1p": "v1n", "a6p": "a6n", "v2p": "v2n", "b5p": "b5n",
               "b6p": "b6n", "e2p": "e2n", "s2p": "s2n", "g2p": "g2n", "rbp": "rbn",
               "rtp": "rtn"},
    "left": ["v1p", "vcm", "vcmref"],
    "top_plate": ["s2p", "b5p", "b6p", "g2p", "cmc", "rtp"],
    "risers": ["g2p", "g2n", "cmc"],
    # Tracks in order from the pmos row. The bottom plates that step with the signal between the
    # phases (a5p, a6p, and the CMFB's rbp, which swings from vcm to v2p) lie together, away from
    # the nodes that integrate (b5p, b6p, e2p, s2p, g2p), behind v2p and the common-mode nets: a
    # coupling from rbp to the summing node takes charge in proportion to v2 as k6 does, so with
    # the tracks packed in column order (rbp between e2p and g2p) the DC gain read 2.2 % high.
    "tracks": [["v1p", "a6p"], ["a5p"], ["rbp"], ["v2p"], ["vcm", "rtp"], ["b5p"], ["b6p"],
               ["e2p"], ["vcmref", "s2p"], ["g2p"], ["cmc"]],
}
PLANS = {"integ1": INTEG1, "integ2": INTEG2}

# bus order, from the pfet row outwards and from the nfet row inwards
PFET_BUSES = ["p1b", "p1db", "p2b", "p2db"]
NFET_BUSES = ["p1", "p1d", "p2", "p2d"]
COMPLEMENT = dict(zip(NFET_BUSES, PFET_BUSES))



def spread(low, high, size, pitch):
    count = int((high - low - size) / pitch + 1e-9) + 1
    offset = math.floor((high - low - size - (count - 1) * pitch) / 2 / GRID + 1e-9) * GRID
    return [low + offset + index * pitch for index in range(count)]


def via(cell, x, y):
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


class Half:
    """One side of the block, drawn in (x, u) with u growing away from the vdd rail."""

    def __init__(self, cell, center, sign):
        self.cell = cell
        self.center = center
        self.sign = sign

    def y(self, u):
        return self.center + self.sign * u

    def box(self, layer, x0, u0, x1, u1):
        y0, y1 = sorted((self.y(u0), self.y(u1)))
        rect(self.cell, layer, x0, y0, x1, y1)

    def contacts(self, x, low, high):
        # place the licon column inside the diffusion
        licons = spread(low + 0.06, high - 0.06, 0.17, 0.34)
        for u in licons:
            self.box("licon", x - 0.085, u, x + 0.085, u + 0.17)
        li_low, li_high = licons[0] - 0.08, licons[-1] + 0.25
        self.box("li", x - 0.085, li_low, x + 0.085, li_high)

        # add the mcons and the met1 strip
        mcons = spread(li_low, li_high, 0.17, 0.36)
        for u in mcons:
            self.box("mcon", x - 0.085, u, x + 0.085, u + 0.17)
        metal_low, metal_high = mcons[0] - 0.06, mcons[-1] + 0.23
        self.box("met1", x - 0.145, metal_low, x + 0.145, metal_high)

        # add vias up to the vertical met2
        for u in spread(metal_low + 0.085, metal_high - 0.085, 0.15, 0.32):
            self.box("via", x - 0.075, u, x + 0.075, u + 0.15)
        return metal_low, metal_high

    def gate_contact(self, x, u):
        self.box("poly", x - 0.175, u - 0.175, x + 0.175, u + 0.175)
        self.box("npc", x - 0.185, u - 0.185, x + 0.185, u + 0.185)
        self.box("licon", x - 0.085, u - 0.085, x + 0.085, u + 0.085)
        self.box("li", x - 0.165, u - 0.165, x + 0.165, u + 0.165)
        self.box("mcon", x - 0.085, u - 0.085, x + 0.085, u + 0.085)


def assign_tracks(spans):
    """Pack net spans (net, start, stop) into as few tracks as fit, leftmost first."""
    tracks = []
    for net, start, stop in sorted(spans, key=lambda span: span[1]):
        for track in tracks:
            if track[-1][2] + 0.5 <= start:
                track.append((net, start, stop))
                break
        else:
            tracks.append([(net, start, stop)])
    return {net: index for index, track in enumerate(tracks) for net, _, _ in track}, len(tracks)


def check_tracks(tracks, edges):
    """A plan's own track order must hold every net once, with room between nets on a track."""
    listed = [net for nets in tracks for net in nets]
    if sorted(listed) != sorted(edges):
        raise SystemExit(f"the plan's tracks hold {sorted(listed)}, the gates need {sorted(edges)}")
    for nets in tracks:
        spans = sorted(edges[net] for net in nets)
        for (_, stop), (start, _) in zip(spans, spans[1:]):
            if stop + 0.5 > start:
                raise SystemExit(f"nets {nets} overlap on one track")


def draw(lib, plan=INTEG1):
    columns, n_side = plan["columns"], plan["n_side"]
    left_nets, top_plate, risers = plan["left"], plan["top_plate"], plan["risers"]
    summing_p, summing_n, _ = risers
    cell = lib.new_cell(plan["name"])
    pins = {}

    def pin(net, layer, x0, y0, x1, y1):
        pins.setdefault(net, []).append((layer, snap(x0), snap(y0), snap(x1), snap(y1)))

    # place the columns and size the block
    gates = [FIRST_GATE + index * PITCH for index in range(len(columns))]
    device_low = gates[0] - DIFF_HALF
    device_high = gates[-1] + DIFF_HALF
    tg_end = gates[-1] + SD_OFFSET + WIRE / 2
    vss_right = tg_end + 0.65
    riser_x = {net: tg_end + 1.45 + index * JOIN_PITCH for index, net in enumerate(risers)}
    width = math.ceil((riser_x[risers[-1]] + WIRE / 2 + 0.5 + STUB) / 0.1) * 0.1
    stub_via = width - 0.45

    # span every net along x and pack the tracks
    spans = {}
    for gate, (_, left, right, _) in zip(gates, columns):
        for net, x in ((left, gate - SD_OFFSET), (right, gate + SD_OFFSET)):
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    edges = {}
    for net, (low, high) in spans.items():
        if net in left_nets:
            edges[net] = (0.0, high + 0.3)
        elif net in top_plate:
            edges[net] = (low - 0.3, width - 0.25)
        else:
            edges[net] = (low - 0.3, width)
    if "tracks" in plan:
        track_of = {net: index for index, nets in enumerate(plan["tracks"]) for net in nets}
        track_count = len(plan["tracks"])
        check_tracks(plan["tracks"], edges)
    else:
        track_of, track_count = assign_tracks([(net, *edge) for net, edge in edges.items()])

    # stack the rows and lines of one half
    pfet_end = PFET_START + PFET_W
    line_count = len(PFET_BUSES) + track_count + len(NFET_BUSES)
    lines = [pfet_end + LINE_PITCH * (index + 1) for index in range(line_count)]
    bus_u = dict(zip(PFET_BUSES, lines[:len(PFET_BUSES)]))
    bus_u.update(zip(reversed(NFET_BUSES), lines[len(PFET_BUSES) + track_count:]))
    track_u = {net: lines[len(PFET_BUSES) + index] for net, index in track_of.items()}
    nfet_start = lines[-1] + LINE_PITCH
    nfet_end = nfet_start + NFET_W
    rail_low = nfet_end + 0.3
    tap_center = rail_low + RAIL / 2
    half_height = rail_low + RAIL
    center = snap(half_height)
    height = 2 * center

    halves = [(Half(cell, center, 1), lambda net: net), (Half(cell, center, -1),
              lambda net: n_side.get(net, net))]

    # draw the vdd rail over the well tap
    rect(cell, "met1", 0, center - RAIL / 2, width, center + RAIL / 2)
    pin("vdd", "met1", 0, center - RAIL / 2, width, center + RAIL / 2)
    tap_low, tap_high = 1.0, width - 1.0
    rect(cell, "tap", tap_low, center - 0.25, tap_high, center + 0.25)
    rect(cell, "nsdm", tap_low - 0.125, center - 0.375, tap_high + 0.125, center + 0.375)
    rect(cell, "nwell", 0.65, center - pfet_end - 0.4, width - 0.65, center + pfet_end + 0.4)
    licons = spread(tap_low + 0.12, tap_high - 0.12, 0.17, 0.34)
    for x in licons:
        rect(cell, "licon", x, center - 0.085, x + 0.17, center + 0.085)
    rect(cell, "li", licons[0] - 0.08, center - 0.165, licons[-1] + 0.25, center + 0.165)
    for x in spread(licons[0] - 0.08, licons[-1] + 0.25, 0.17, 0.36):
        rect(cell, "mcon", x, center - 0.085, x + 0.17, center + 0.085)

    for half, rename in halves:
        # draw the vss rail over the substrate tap
        half.box("met1", 0, rail_low, width, half_height)
        y0, y1 = sorted((half.y(rail_low), half.y(half_height)))
        pin("vss", "met1", 0, y0, width, y1)
        half.box("tap", tap_low, tap_center - 0.25, tap_high, tap_center + 0.25)
        half.box("psdm", tap_low - 0.125, tap_center - 0.375, tap_high + 0.125, tap_center + 0.375)
        for x in licons:
            half.box("licon", x, tap_center - 0.085, x + 0.17, tap_center + 0.085)
        half.box("li", licons[0] - 0.08, tap_center - 0.165, licons[-1] + 0.25, tap_center + 0.165)
        for x in spread(licons[0] - 0.08, licons[-1] + 0.25, 0.17, 0.36):
            half.box("mcon", x, tap_center - 0.085, x + 0.17, tap_center + 0.085)

        # cover the device rows with implants and lvtn
        half.box("psdm", device_low - 0.125, 0.375, device_high + 0.125, pfet_end + 0.125)
        half.box("nsdm", device_low - 0.125, nfet_start - 0.125, device_high + 0.125,
                 nfet_end + 0.125)
        half.box("lvtn", device_low - 0.18, PFET_START - 0.18, device_high + 0.18, pfet_end + 0.18)
        half.box("lvtn", device_low - 0.18, nfet_start - 0.18, device_high + 0.18, nfet_end + 0.18)

        # draw the transmission gates
        for gate, (_, left, right, phase) in zip(gates, columns):
            half.box("diff", gate - DIFF_HALF, PFET_START, gate + DIFF_HALF, pfet_end)
            half.box("diff", gate - DIFF_HALF, nfet_start, gate + DIFF_HALF, nfet_end)

            # strap the gates to their buses
            pfet_bus = bus_u[COMPLEMENT[phase]]
            nfet_bus = bus_u[phase]
            half.box("poly", gate - PFET_L / 2, PFET_START - 0.15, gate + PFET_L / 2, pfet_bus)
            half.gate_contact(gate, pfet_bus)
            half.box("poly", gate - NFET_L / 2, nfet_bus, gate + NFET_L / 2, nfet_end + 0.15)
            half.gate_contact(gate, nfet_bus)

            # join source and drain across the rows on met2
            for net, x in ((left, gate - SD_OFFSET), (right, gate + SD_OFFSET)):
                low, _ = half.contacts(x, PFET_START, pfet_end)
                _, high = half.contacts(x, nfet_start, nfet_end)
                half.box("met2", x - WIRE / 2, low, x + WIRE / 2, high)
                via(cell, x, half.y(track_u[net]))

        # run the phase buses from the left edge
        for phase, u in bus_u.items():
            users = [gate for gate, column in zip(gates, columns)
                     if phase in (column[3], COMPLEMENT[column[3]])]
            half.box("met1", 0, u - LINE / 2, users[-1] + 0.5, u + LINE / 2)
            y = half.y(u)
            pin(phase, "met1", 0, y - LINE / 2, 1.0, y + LINE / 2)

        # run the signal tracks, with met2 stubs for the top plates
        for net, u in track_u.items():
            start, stop = edges[net]
            half.box("met1", start, u - LINE / 2, stop, u + LINE / 2)
            y = half.y(u)
            if net in left_nets:
                pin(rename(net), "met1", 0, y - LINE / 2, 1.0, y + LINE / 2)
            elif net in top_plate:
                via(cell, stub_via, y)
                rect(cell, "met2", width - STUB, y - LINE / 2, width, y + LINE / 2)
                pin(rename(net), "met2", width - STUB, y - LINE / 2, width, y + LINE / 2)
            else:
                pin(rename(net), "met1", width - 1.0, y - LINE / 2, width, y + LINE / 2)

    # join the halves' phase buses, vcm and vcmref at the left
    joined = PFET_BUSES + NFET_BUSES + ["vcm", "vcmref"]
    for index, net in enumerate(joined):
        x = 1.3 + index * JOIN_PITCH
        u = bus_u[net] if net in bus_u else track_u[net]
        rect(cell, "met2", x - WIRE / 2, center - u - LINE / 2, x + WIRE / 2, center + u + LINE / 2)
        via(cell, x, center - u)
        via(cell, x, center + u)

    # tie the two vss rails at both ends
    for x in (0.5, vss_right):
        rect(cell, "met2", x - WIRE / 2, 0, x + WIRE / 2, height)
        for y in spread(0.1, RAIL - 0.1, 0.15, 0.32):
            rect(cell, "via", x - 0.075, y, x + 0.075, y + 0.15)
            rect(cell, "via", x - 0.075, height - y - 0.15, x + 0.075, height - y)

    # raise the summing nodes and cmc to the OTA above; side n's summing node lies on side p's
    # track mirrored
    for net, x in riser_x.items():
        u = track_u[summing_p if net == summing_n else net]
        low = center + u if net == summing_p else center - u
        rect(cell, "met2", x - WIRE / 2, low - LINE / 2, x + WIRE / 2, height)
        via(cell, x, low)
        if net == "cmc":
            via(cell, x, center + u)
        pin(net, "met2", x - WIRE / 2, height - 1.0, x + WIRE / 2, height)

    return cell, pins


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--integrator", choices=sorted(PLANS), default="integ1")
    args = parser.parse_args()

    plan = PLANS[args.integrator]
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell, pins = draw(lib, plan)

    # label every pin inside its metal
    for net, shapes in pins.items():
        for layer, x0, y0, x1, y1 in shapes:
            cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=LABELS[layer][0],
                                 texttype=LABELS[layer][1]))

    args.out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(args.out)
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"wrote {args.out}: cell {cell.name}, {x1 - x0:.3f} x {y1 - y0:.3f} um, "
          f"{2 * len(plan['columns'])} transmission gates")
    for net in sorted(pins):
        for layer, px0, py0, px1, py1 in pins[net]:
            print(f"  pin {net:7s} {layer:5s} ({px0:.3f}, {py0:.3f}) ({px1:.3f}, {py1:.3f})")


if __name__ == "__main__":
    main()
