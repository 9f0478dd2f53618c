#!/usr/bin/env python3
"""Layout of the bias mirror tree"""

# Every device is a row of fingers from the OTA's script (layout/ota.py), one band of rows above
# another over its own body tie, with its source, drain and gate nets on met2 tracks run right to a
# channel of met3 trunks, one per net. The eight vcmref decoupling units sit right of the channel.
#
# Matching. The replica that sets vcmref copies one OTA half at 1/16, finger for finger: its source
# finger (20.7/0.75), tail finger (5.5/0.5), pmos cascode finger (6.6/0.35) and sink finger
# (1.32/0.25) are the OTA's own, drawn in the same orientation with a dummy gate at each row end,
# so they share the OTA's width bin and edge effects. Inside the bias each replica finger shares a
# diffusion with the diode that sets its gate: the replica source with the vbp source finger, the
# replica tail with the vbn diode's two fingers, the replica cascodes with the vbcn and vbcp
# diodes. So the replica's current follows the diodes' at short distance, as the OTA's does. The
# input mirror interleaves its 18 fingers (4 of the diode, 9 to vbn, 5 to vbcn) symmetrically about
# the row's middle, so a gradient along the row moves all three alike.

import argparse
from pathlib import Path

import gdstk

from layers import label, rect, snap
from ota import BAR, BAR_GAP, LINE, Row, squares, stack, tap_strip, via1, via2

MIM_UNIT = 4.5

# Bands from the bottom: (kind, finger width, length, gate net, rows), each row a list of strip
# nets from left to right; a finger lies between two neighbouring strips.
NMOS_BANDS = [
    # vbn: the vbn diode (bnm), the vbp diode's pull (bpn), the vbcp pull and the replica tail (rim)
    ("n", 5.5, 0.5, "vbn", [["rim", "vss", "bnm", "vss", "bpn", "vss", "vbcp"]]),
    # vbcn cascodes of the vbn and vbp diodes, each drain on both ends of its row
    ("n", 4.0, 1.0, "vbcn", [["vbn", "bnm", "vbn"], ["vbp", "bpn", "vbp"]]),
    # the vbcn diode between the replica's two nmos cascodes
    ("n", 4.0, 1.0, "vbcn", [["rfold", "rim"], ["vbcn", "cnm"], ["vcmref", "rlow"]]),
    # the vbcn diode's triode foot
    ("n", 1.0, 1.6, "vbcn", [["cnm", "vss"]]),
    # the replica sink, closed through its gate
    ("n", 1.32, 0.25, "vcmref", [["rlow", "vss"]]),
]
PMOS_BANDS = [
    # input mirror: diode (ibias), vbn feed and vbcn feed interleaved
    ("p", 2.0, 1.0, "ibias", [["vbn", "vdd", "vbn", "vdd", "vbcn", "vdd", "ibias", "vdd", "vbn",
                               "vdd", "vbn", "vdd", "ibias", "vdd", "vbcn", "vdd", "vbn", "vdd",
                               "vbcn"]]),
    # vbp source finger and the replica's source finger, sharing their vdd strip
    ("p", 20.7, 0.75, "vbp", [["bpm", "vdd", "rfold"]]),
    # vbcp cascodes: the vbp diode's two, the vbcp diode, the replica's
    ("p", 6.6, 0.35, "vbcp", [["vbp", "bpm", "vbp"], ["vbcp", "cpt"], ["vcmref", "rfold"]]),
    # the vbcp diode's triode foot
    ("p", 1.6, 1.0, "vbcp", [["cpt", "vdd"]]),
]

# trunks of the channel, left to right; the ports first, vss and vdd last beside the capacitors
TRUNKS = ["ibias", "vbn", "vbcn", "vbp", "vbcp", "bnm", "bpn", "cnm", "rim", "rlow", "rfold",
          "bpm", "cpt", "vcmref", "vdd", "vss"]
PORTS = ["ibias", "vbn", "vbp", "vbcn", "vbcp", "vcmref", "vdd", "vss"]

X0 = 2.0
ROW_GAP = 1.6
TAP_TO_DIFF = 1.0
BAND_TOP = 0.9
WELL_GAP = 1.2
CHANNEL_GAP = 1.5
TRUNK_PITCH = 1.0
TRUNK = 0.6
TRACK = 0.3


def row_span(nets, length):
    fingers = len(nets) - 1
    return 2 * 0.29 + fingers * length + (fingers - 1) * 0.37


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
    widest = max(sum(row_span(nets, length) for nets in rows) + ROW_GAP * (len(rows) - 1)
                 for _, _, length, _, rows in bands)
    channel = X0 + widest + CHANNEL_GAP
    trunk_x = {net: channel + TRUNK_PITCH * index for index, net in enumerate(TRUNKS)}
    taps = {net: [] for net in TRUNKS}
    tap_lines = {"vss": [], "vdd": []}
    y = 1.0
    well_low = None

    for index, (kind, width, length, gate, rows) in enumerate(bands):
        if kind == "p" and well_low is None:
            y += WELL_GAP
            well_low = y - 0.6

        # body tie under the band
        tie = "vss" if kind == "n" else "vdd"
        tap_strip(cell, "p" if kind == "n" else "n", 0.3, X0 + widest, y)
        rect(cell, "met1", 0.3, y - 0.2, trunk_x[tie] + 0.3, y + 0.2)
        tap_lines[tie].append(y)

        # rows of the band, side by side
        y0 = y + TAP_TO_DIFF
        x = X0
        placed = []
        for nets in rows:
            row = Row(cell, x, y0, width, length, nets)
            bar = gate_bar(cell, row)
            placed.append((row, bar))
            x = row.x1 + ROW_GAP + length
        implant = "nsdm" if kind == "n" else "psdm"
        rect(cell, implant, X0 - 0.2, y0 - 0.125, placed[-1][0].x1 + 0.2, y0 + width + 0.125)

        # a met2 track for each source and drain net, inside the diffusion's height
        nets = []
        for row, _ in placed:
            for net, _ in row.strips:
                if net not in nets:
                    nets.append(net)
        pitch = width / len(nets)
        if pitch < TRACK + 0.15:
            raise SystemExit(f"band {index}: {len(nets)} tracks do not fit in {width} um")
        for order, net in enumerate(nets):
            ty = snap(y0 + pitch * (order + 0.5))
            xs = [x for row, _ in placed for x in row.at(net)]
            rect(cell, "met2", min(xs) - 0.2, ty - TRACK / 2, trunk_x[net] + 0.3, ty + TRACK / 2)
            for sx in xs:
                via1(cell, sx, ty)
            taps[net].append(ty)

        # the gate line on met2 along every bar
        line = placed[0][0].line
        rect(cell, "met2", placed[0][1][0], line - LINE / 2, trunk_x[gate] + 0.3, line + LINE / 2)
        for row, (bx0, bx1) in placed:
            count = max(1, int((bx1 - bx0 - 0.35) / 0.5) + 1)
            first = (bx0 + bx1) / 2 - (count - 1) * 0.25
            for k in range(count):
                via1(cell, first + 0.5 * k, line)
        taps[gate].append(line)
        y = line + LINE / 2 + BAND_TOP + 0.3

    top = y + 0.5
    rect(cell, "nwell", 0.0, well_low, X0 + widest + 0.9, top - 0.3)

    # body ties up to their trunks
    for net, ys in tap_lines.items():
        for ty in ys:
            stack(cell, trunk_x[net], ty)

    # trunks, vcmref's down to the decoupling units' met4
    for net, x in trunk_x.items():
        ys = taps[net] + tap_lines.get(net, [])
        low = 1.0 if net == "vcmref" else min(ys) - 0.3
        rect(cell, "met3", x - TRUNK / 2, low, x + TRUNK / 2, top)
        for ty in taps[net]:
            via2(cell, x, ty)

    # decoupling units right of the channel: one vss sheet on met3, top plates on one met4 sheet
    # that reaches back over the vdd and vss trunks to drop onto the vcmref trunk
    caps_x = trunk_x["vss"] + TRUNK / 2 + 1.5
    pitch = MIM_UNIT + 1.5
    sheet = (caps_x, 1.0, caps_x + 2 * pitch - 1.5 + 0.28, 1.0 + 4 * pitch - 1.5 + 0.28)
    rect(cell, "met3", *sheet)
    rect(cell, "met3", trunk_x["vss"], 1.0, caps_x + 0.1, 4.0)
    for column in range(2):
        for row_index in range(4):
            cx = caps_x + 0.14 + column * pitch
            cy = 1.14 + row_index * pitch
            rect(cell, "capm", cx, cy, cx + MIM_UNIT, cy + MIM_UNIT)
            squares(cell, "via3", cx + 0.8, cy + 0.8, cx + MIM_UNIT - 0.8, cy + MIM_UNIT - 0.8,
                    0.2, 0.8)
    rect(cell, "met4", trunk_x["vcmref"] - 0.3, 1.0, sheet[2], sheet[3])
    for k in range(4):
        via = 2.0 + 4.0 * k
        rect(cell, "via3", trunk_x["vcmref"] - 0.1, via, trunk_x["vcmref"] + 0.1, via + 0.2)

    # ports on the trunks' top ends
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
