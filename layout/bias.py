#!/usr/bin/env python3
"""Layout of the bias mirror tree"""

import argparse
from pathlib import Path

import gdstk

from layers import label, rect, snap
from ota import BAR, BAR_GAP, LINE, Row, squares, stack, tap_strip, via1, via2

MIM_UNIT = 4.5
MIM_UNITS = 8

# Bands from the bottom, each over its own body tie: (kind, groups). A group is (finger width,
# length, gate net, rows), and a row lists its strip nets from left to right, with a finger
# between each two neighbouring strips. Source, drain and gate nets leave on met2 tracks to a
# channel of met3 trunks, one per net, right of the rows.
#
# The replica that sets vcmref copies one OTA half at 1/16 with the OTA's own source (20.7/0.75),
# tail (5.5/0.5), pmos cascode (6.6/0.35) and sink (1.32/0.25) fingers, drawn in the same
# orientation with a dummy gate at each row end, so it shares the OTA's width bin and edge effects.
# Each replica finger shares a diffusion with the diode that sets its gate, so its current follows
# the diodes' at short distance as the OTA's does. The input mirror interleaves its 18 fingers (4 of
# the diode, 9 to vbn, 5 to vbcn) symmetrically about the row's middle, so a gradient along the row
# moves all three alike. The series gate sits on both sides of the well edge right below the input
# mirror and next to the channel, which keeps bd, the mirrors' gate node, short.
NMOS_BANDS = [
    # vbn: the vbn diode (bnm), the vbp diode's pull (bpn), the vbcp pull and the replica tail (rim)
    ("n", [(5.5, 0.5, "vbn", [["rim", "vss", "bnm", "vss", "bpn", "vss", "vbcp"]])]),
    # vbcn cascodes of the vbn and vbp diodes, each drain on both ends of its row
    ("n", [(4.0, 1.0, "vbcn", [["vbn", "bnm", "vbn"], ["vbp", "bpn", "vbp"]])]),
    # the vbcn diode between the replica's two nmos cascodes
    ("n", [(4.0, 1.0, "vbcn", [["rfold", "rim"], ["vbcn", "cnm"], ["vcmref", "rlow"]])]),
    # the vbcn diode's triode foot
    ("n", [(1.0, 1.6, "vbcn", [["cnm", "vss"]])]),
    # the replica sink, closed through its gate
    ("n", [(1.32, 0.25, "vcmref", [["rlow", "vss"]])]),
    # power-down: the clamps to vss and the pd inverter's nmos, then the series gate's nmos
    ("n", [(0.42, 0.15, "pd", [["vbn", "vss", "vbcn"], ["vcmref", "vss", "pdb"],
                               ["vss", "ibias"]]),
           (1.0, 0.15, "pdb", [["ibias", "bd"]])]),
]
PMOS_BANDS = [
    # power-down: the pd inverter's pmos, the clamps to vdd, the series gate's pmos by bd's clamp
    ("p", [(0.84, 0.15, "pd", [["pdb", "vdd"]]),
           (0.84, 0.15, "pdb", [["vbp", "vdd", "vbcp"]]),
           (2.0, 0.15, "pd", [["ibias", "bd"]]),
           (0.84, 0.15, "pdb", [["bd", "vdd"]])]),
    # input mirror: diode (bd), vbn feed and vbcn feed interleaved
    ("p", [(2.0, 1.0, "bd", [["vbn", "vdd", "vbn", "vdd", "vbcn", "vdd", "bd", "vdd", "vbn",
                              "vdd", "vbn", "vdd", "bd", "vdd", "vbcn", "vdd", "vbn", "vdd",
                              "vbcn"]])]),
    # vbp source finger and the replica's source finger, sharing their vdd strip
    ("p", [(20.7, 0.75, "vbp", [["bpm", "vdd", "rfold"]])]),
    # vbcp cascodes: the vbp diode's two, the vbcp diode, the replica's
    ("p", [(6.6, 0.35, "vbcp", [["vbp", "bpm", "vbp"], ["vbcp", "cpt"], ["vcmref", "rfold"]])]),
    # the vbcp diode's triode foot
    ("p", [(1.6, 1.0, "vbcp", [["cpt", "vdd"]])]),
]

# trunks from left to right, the ports first and the rails last beside the capacitors
TRUNKS = ["ibias", "pd", "bd", "pdb", "vbn", "vbcn", "vbp", "vbcp", "bnm", "bpn", "cnm", "rim",
          "rlow", "rfold", "bpm", "cpt", "vcmref", "vdd", "vss"]
PORTS = ["ibias", "pd", "vbn", "vbp", "vbcn", "vbcp", "vcmref", "vdd", "vss"]

X0 = 2.0
ROW_GAP = 1.6
TAP_TO_DIFF = 1.0
BAND_TOP = 0.9
WELL_GAP = 1.2
CHANNEL_GAP = 1.5
TRUNK_PITCH = 1.0
TRUNK = 0.6
TRACK = 0.3
TRACK_PITCH = 0.45
GATE_PITCH = 0.55


def row_span(nets, length):
    fingers = len(nets) - 1
    return 2 * 0.29 + fingers * length + (fingers - 1) * 0.37


def band_rows(groups):
    return [(width, length, gate, nets) for width, length, gate, rows in groups for nets in rows]


def row_gaps(rows):
    """Room between neighbouring rows for both rows' dummy gates."""
    return [ROW_GAP + max(left[1], right[1]) for left, right in zip(rows, rows[1:])]


def band_span(groups):
    rows = band_rows(groups)
    return sum(row_span(nets, length) for _, length, _, nets in rows) + sum(row_gaps(rows))


def gate_bar(cell, row):
    """Poly bar above the fingers, kept 0.15 inside the diffusion's ends to clear the dummies."""
    low = row.y1 + BAR_GAP
    for gate in row.gates:
        rect(cell, "poly", gate, row.y1, gate + row.length, low + BAR)
    x0 = min(row.gates[0], row.x0 + 0.15)
    x1 = max(row.gates[-1] + row.length, row.x1 - 0.15)
    row.bar(cell, x0, x1, low)
    row.line = low + BAR / 2
    return x0, x1


def draw(lib, name="bias"):
    cell = lib.new_cell(name)
    bands = NMOS_BANDS + PMOS_BANDS
    widest = max(band_span(groups) for _, groups in bands)
    channel = X0 + widest + CHANNEL_GAP
    trunk_x = {net: channel + TRUNK_PITCH * index for index, net in enumerate(TRUNKS)}
    taps = {net: [] for net in TRUNKS}
    tap_lines = {"vss": [], "vdd": []}
    y = 1.0
    well_low = None

    for kind, groups in bands:
        if kind == "p" and well_low is None:
            y += WELL_GAP
            well_low = y - 0.6

        # tie the body under the band
        tie = "vss" if kind == "n" else "vdd"
        tap_strip(cell, "p" if kind == "n" else "n", 0.3, X0 + widest, y)
        rect(cell, "met1", 0.3, y - 0.2, trunk_x[tie] + 0.3, y + 0.2)
        tap_lines[tie].append(y)

        # give each source and drain net a met2 track
        # The body's own strips drop straight to the tie instead. Where narrow fingers leave too
        # little height, the tracks run below them and the strips reach down.
        rows = band_rows(groups)
        nets = []
        for *_, strips in rows:
            for net in strips:
                if net != tie and net not in nets:
                    nets.append(net)
        tallest = max(width for width, *_ in rows)
        height = max(tallest, TRACK_PITCH * len(nets))
        low = y + TAP_TO_DIFF
        top = low + height
        pitch = height / len(nets)
        tracks = {net: snap(low + pitch * (order + 0.5)) for order, net in enumerate(nets)}

        # place the rows up to the channel with their tops level
        x = X0 + widest - band_span(groups)
        placed = []
        for (width, length, gate, strips), gap in zip(rows, row_gaps(rows) + [0]):
            y0 = top - width
            reach = {tie: (y, top)}
            for net in strips:
                if net != tie and tracks[net] - 0.2 < y0:
                    reach[net] = (tracks[net] - 0.2, top)
            row = Row(cell, x, y0, width, length, strips, reach=reach)
            placed.append((gate, row, gate_bar(cell, row)))
            x = row.x1 + gap
        implant = "nsdm" if kind == "n" else "psdm"
        rect(cell, implant, placed[0][1].x0 - 0.2, top - tallest - 0.125, placed[-1][1].x1 + 0.2,
             top + 0.125)

        # run the tracks to the trunks
        for net, ty in tracks.items():
            xs = [x for _, row, _ in placed for x in row.at(net)]
            rect(cell, "met2", min(xs) - 0.2, ty - TRACK / 2, trunk_x[net] + 0.3, ty + TRACK / 2)
            for sx in xs:
                via1(cell, sx, ty)
            taps[net].append(ty)

        # run one gate line per gate net
        # Each further gate net climbs from its bars on met1 to its own line a step higher.
        gates = []
        for gate, _, _ in placed:
            if gate not in gates:
                gates.append(gate)
        bar_line = placed[0][1].line
        for level, gate in enumerate(gates):
            line = bar_line + GATE_PITCH * level
            bars = [(row, bar) for name, row, bar in placed if name == gate]
            start = bars[0][1][0]
            rect(cell, "met2", start, line - LINE / 2, trunk_x[gate] + 0.3, line + LINE / 2)
            for row, (bx0, bx1) in bars:
                if level:
                    rect(cell, "met1", bx0, row.line - LINE / 2, bx1, line + LINE / 2)
                count = max(1, int((bx1 - bx0 - 0.35) / 0.5) + 1)
                first = (bx0 + bx1) / 2 - (count - 1) * 0.25
                for k in range(count):
                    via1(cell, first + 0.5 * k, line)
            taps[gate].append(line)
        y = bar_line + GATE_PITCH * (len(gates) - 1) + LINE / 2 + BAND_TOP + 0.3

    top = y + 0.5
    rect(cell, "nwell", 0.0, well_low, X0 + widest + 0.9, top - 0.3)

    # lift the body ties to their trunks
    for net, ys in tap_lines.items():
        for ty in ys:
            stack(cell, trunk_x[net], ty)

    # draw the trunks, the ports' up to the top edge
    for net, x in trunk_x.items():
        ys = taps[net] + tap_lines.get(net, [])
        low = 1.0 if net == "vcmref" else min(ys) - 0.3
        high = top if net in PORTS else max(ys) + 0.3
        rect(cell, "met3", x - TRUNK / 2, low, x + TRUNK / 2, high)
        for ty in taps[net]:
            via2(cell, x, ty)

    # stack the decoupling units right of the channel
    # The vss sheet of met3 joins the vss trunk at the bottom, and the met4 over the top plates
    # reaches back over the vdd and vss trunks onto the vcmref trunk, which runs down to meet it.
    caps_x = trunk_x["vss"] + TRUNK / 2 + 1.5
    pitch = MIM_UNIT + 1.5
    sheet = (caps_x, 1.0, caps_x + MIM_UNIT + 0.28, 1.0 + MIM_UNITS * pitch - 1.5 + 0.28)
    rect(cell, "met3", *sheet)
    rect(cell, "met3", trunk_x["vss"], 1.0, caps_x + 0.1, 4.0)
    for unit in range(MIM_UNITS):
        cx = caps_x + 0.14
        cy = 1.14 + unit * pitch
        rect(cell, "capm", cx, cy, cx + MIM_UNIT, cy + MIM_UNIT)
        squares(cell, "via3", cx + 0.8, cy + 0.8, cx + MIM_UNIT - 0.8, cy + MIM_UNIT - 0.8,
                0.2, 0.8)
    rect(cell, "met4", *sheet)
    rect(cell, "met4", trunk_x["vcmref"] - 0.3, 1.0, sheet[2], 17.0)
    for k in range(4):
        via = 2.0 + 4.0 * k
        rect(cell, "via3", trunk_x["vcmref"] - 0.1, via, trunk_x["vcmref"] + 0.1, via + 0.2)

    # label the ports
    for net in PORTS:
        x = trunk_x[net]
        label(cell, net, "met3", x, top - 0.5)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True, help="GDS file to write")
    args = parser.parse_args()

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw(lib)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(args.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"bias: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
