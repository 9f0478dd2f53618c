# OTA layout

import argparse
import math

import gdstk

from layers import GRID, LABELS, LAYERS, rect, snap



# finger geometry
CONTACT = 0.17
SD = 0.37
SD_END = 0.29
ENDCAP = 0.13
DUMMY_GAP = 0.08
BAR = 0.35
BAR_GAP = 0.2
LINE = 0.37
STRIP = 0.26
TRACK = 0.4
TRUNK = 0.6
PAD = 0.37

# fingers and widths per row, as in the schematic: tail, sink, pmos cascode and folding source
# fingers repeat the bias replica's finger
TAIL_FINGERS, TAIL_WIDTH = 32, 5.5
PAIR_UNITS, PAIR_WIDTH = 12, 8.335
SINK_FINGERS, SINK_WIDTH = 16, 1.32
NCASC_FINGERS, NCASC_WIDTH = 8, 8.0
PCASC_FINGERS, PCASC_WIDTH = 16, 6.6
SOURCE_UNITS, SOURCE_WIDTH = 16, 20.7

# floorplan: the sinks sit left and right of the tail on the bottom row
WIDTH = 56.4
SIDE = 2.6
CENTER = WIDTH / 2
RAIL = 2.0
EDGE = 1.2
BASE = 3.3


def span(fingers, length):
    return 2 * SD_END + fingers * length + (fingers - 1) * SD


def squares(cell, layer, x0, y0, x1, y1, size, space):
    """Fill a box with as many centred cuts as fit."""
    count_x = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    count_y = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    start_x = math.floor((x0 + (x1 - x0 - count_x * size - (count_x - 1) * space) / 2) / GRID + 1e-6) * GRID
    start_y = math.floor((y0 + (y1 - y0 - count_y * size - (count_y - 1) * space) / 2) / GRID + 1e-6) * GRID
    for column in range(count_x):
        for row in range(count_y):
            x = start_x + column * (size + space)
            y = start_y + row * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def licons(cell, x0, y0, x1, y1):
    squares(cell, "licon", x0, y0, x1, y1, CONTACT, 0.17)


def mcons(cell, x0, y0, x1, y1):
    squares(cell, "mcon", x0, y0, x1, y1, CONTACT, 0.19)


def via1(cell, x, y):
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def stack(cell, x, y):
    """Climb from a met1 line to met3."""
    via1(cell, x, y)
    rect(cell, "met2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    via2(cell, x, y)


def track(cell, y, x0, x1, vias):
    rect(cell, "met2", x0, y - TRACK / 2, x1, y + TRACK / 2)
    for x in vias:
        via1(cell, x, y)


def trunk(cell, x, taps):
    """Vertical met3 with a via2 onto each met2 tap."""
    rect(cell, "met3", x - TRUNK / 2, min(taps) - 0.2, x + TRUNK / 2, max(taps) + 0.2)
    for y in taps:
        via2(cell, x, y)


class Row:
    """One diffusion with its fingers, contact strips and optional gate bar."""

    def __init__(self, cell, x0, y0, width, length, nets, bar=None, reach=None):
        self.x0, self.y0, self.width, self.length = x0, y0, width, length
        fingers = len(nets) - 1
        self.x1 = x0 + 2 * SD_END + fingers * length + (fingers - 1) * SD
        self.y1 = y0 + width
        self.gates = [x0 + SD_END + index * (length + SD) for index in range(fingers)]
        self.strips = []
        reach = reach or {}

        # draw diffusion, gates and dummies
        rect(cell, "diff", x0, y0, self.x1, self.y1)
        low, high = y0 - ENDCAP, self.y1 + ENDCAP
        if bar == "top":
            high = self.y1 + BAR_GAP + BAR
        elif bar == "bottom":
            low = y0 - BAR_GAP - BAR
        for gate in self.gates:
            rect(cell, "poly", gate, low, gate + length, high)
        for x in (x0 - DUMMY_GAP - length, self.x1 + DUMMY_GAP):
            rect(cell, "poly", x, y0 - ENDCAP, x + length, self.y1 + ENDCAP)

        # contact sources and drains
        centres = [x0 + SD_END / 2]
        centres += [gate + length + SD / 2 for gate in self.gates[:-1]]
        centres += [self.x1 - SD_END / 2]
        for net, x in zip(nets, centres):
            half = CONTACT / 2
            rect(cell, "li", x - half, y0 - 0.02, x + half, self.y1 + 0.02)
            licons(cell, x - half, y0 + 0.06, x + half, self.y1 - 0.06)
            mcons(cell, x - half, y0 + 0.06, x + half, self.y1 - 0.06)
            bottom, top = reach.get(net, (y0, self.y1))
            rect(cell, "met1", x - STRIP / 2, bottom, x + STRIP / 2, top)
            self.strips.append((net, x))

        # tie the gates together
        self.line = None
        if bar:
            bar_low = self.y1 + BAR_GAP if bar == "top" else y0 - BAR_GAP - BAR
            self.line = bar_low + BAR / 2
            self.bar(cell, self.gates[0], self.gates[-1] + length, bar_low)

    def bar(self, cell, x0, x1, y0):
        rect(cell, "poly", x0, y0, x1, y0 + BAR)
        licons(cell, x0 + 0.1, y0 + 0.09, x1 - 0.1, y0 + BAR - 0.09)
        rect(cell, "npc", x0, y0 - 0.01, x1, y0 + BAR + 0.01)
        rect(cell, "li", x0, y0, x1, y0 + BAR)
        mcons(cell, x0 + 0.1, y0 + 0.09, x1 - 0.1, y0 + BAR - 0.09)
        middle = y0 + BAR / 2
        rect(cell, "met1", x0, middle - LINE / 2, x1, middle + LINE / 2)

    def at(self, net):
        return [x for name, x in self.strips if name == net]

    def bus(self, cell, net, y):
        track(cell, y, self.x0, self.x1, self.at(net))

    def gate_track(self, cell, x0, x1=None):
        """Run met2 along the gate line, from x0 when that is left of the bar."""
        start, end = self.gates[0], self.gates[-1] + self.length
        x1 = end if x1 is None else x1
        rect(cell, "met2", x0, self.line - LINE / 2, x1, self.line + LINE / 2)
        count = int((end - start - 0.4) / 0.5) + 1
        for index in range(count):
            via1(cell, start + 0.2 + index * 0.5, self.line)


def tap_strip(cell, kind, x0, x1, y):
    """Body tie along x, centred on y, contacted up to met1."""
    rect(cell, "tap", x0, y - 0.25, x1, y + 0.25)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.375, x1 + 0.125, y + 0.375)
    licons(cell, x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085)
    rect(cell, "li", x0 + 0.04, y - 0.165, x1 - 0.04, y + 0.165)
    mcons(cell, x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085)


def mirror(x):
    return WIDTH - x


def pattern(units, first, second, source):
    """Strip nets of paired fingers that share a drain, in units of ABBA."""
    nets = [source]
    for index in range(units):
        drain = first if index % 4 in (0, 3) else second
        nets += [drain, source]
    return nets


def alternate(fingers, source, drain):
    return [source if index % 2 == 0 else drain for index in range(fingers + 1)]


def draw(lib, name="ota"):
    cell = lib.new_cell(name)
    pins = {}

    # size the rows
    tail_span = span(TAIL_FINGERS, 0.5)
    pair_span = span(2 * PAIR_UNITS, 0.35)
    sink_span = span(SINK_FINGERS, 0.25)
    ncasc_span = span(NCASC_FINGERS, 1.0)
    pcasc_span = span(PCASC_FINGERS, 0.35)
    source_span = span(2 * SOURCE_UNITS, 0.75)

    # stack the rows
    pair_y = BASE + TAIL_WIDTH + 1.85
    low_tap = pair_y + PAIR_WIDTH + 2.15
    ncasc_y = low_tap - 1.3 - NCASC_WIDTH
    high_tap = low_tap + 1.15
    pcasc_y = high_tap + 1.2
    # An n tap between the pmos cascodes and the folding sources keeps every point of the tall
    # source fingers within 15 um of a tap (latch-up).
    mid_tap = pcasc_y + PCASC_WIDTH + 0.6
    source_y = pcasc_y + PCASC_WIDTH + 1.5
    height = source_y + SOURCE_WIDTH + 2.235

    # draw rails and body ties
    rect(cell, "met1", 0, 0, WIDTH, RAIL)
    rect(cell, "met1", 0, height - RAIL, WIDTH, height)
    tap_strip(cell, "p", 0.3, WIDTH - 0.3, 1.0)
    tap_strip(cell, "p", 0.3, WIDTH - 0.3, low_tap)
    rect(cell, "met1", 0, low_tap - 0.2, WIDTH, low_tap + 0.2)
    tap_strip(cell, "n", 1.6, WIDTH - 1.6, high_tap)
    rect(cell, "met1", 0, high_tap - 0.2, WIDTH, high_tap + 0.2)
    tap_strip(cell, "n", 1.6, WIDTH - 1.6, mid_tap)
    rect(cell, "met1", 0, mid_tap - 0.2, WIDTH, mid_tap + 0.2)
    tap_strip(cell, "n", 1.6, WIDTH - 1.6, height - 1.0)
    for x in (0, WIDTH - EDGE):
        rect(cell, "met1", x, 0, x + EDGE, low_tap + 0.2)
        rect(cell, "met1", x, high_tap - 0.2, x + EDGE, height)
    rect(cell, "nwell", 1.42, high_tap - 0.43, WIDTH - 1.42, height - 0.57)
    pins["vss"] = [("met1", 0, 0, WIDTH, RAIL)]
    pins["vdd"] = [("met1", 0, height - RAIL, WIDTH, height)]

    # place tail and sinks on vss
    # Align the sinks with the left end of the nmos cascodes to let the lown straps rise straight.
    ncasc_x = SIDE
    sink_x = SIDE
    to_vss = {"vss": (RAIL - 0.1, BASE + TAIL_WIDTH)}
    tail = Row(cell, CENTER - tail_span / 2, BASE, TAIL_WIDTH, 0.5,
               alternate(TAIL_FINGERS, "vss", "tail"), "top", to_vss)
    to_vss = {"vss": (RAIL - 0.1, BASE + SINK_WIDTH)}
    sinkn = Row(cell, sink_x, BASE, SINK_WIDTH, 0.25, alternate(SINK_FINGERS, "vss", "lown"),
                "top", to_vss)
    sinkp = Row(cell, mirror(sink_x) - sink_span, BASE, SINK_WIDTH, 0.25,
                alternate(SINK_FINGERS, "vss", "lowp"), "top", to_vss)
    tail_buses = [BASE + 1.4, BASE + TAIL_WIDTH - 1.4]
    for y in tail_buses:
        tail.bus(cell, "tail", y)
    sinkn.bus(cell, "lown", BASE + 1.07)
    sinkp.bus(cell, "lowp", BASE + 1.07)

    # take vbn to the left edge
    tail.gate_track(cell, 0)
    pins["vbn"] = [("met2", 0, tail.line - LINE / 2, 1.0, tail.line + LINE / 2)]

    # bring cmc down to its pin
    cmc_x = sink_x + 0.6
    track(cell, 2.6, cmc_x - 0.4, mirror(cmc_x - 0.4), [])
    for row, x in ((sinkn, cmc_x), (sinkp, mirror(cmc_x))):
        stack(cell, x, row.line)
        trunk(cell, x, [2.6, row.line])
    rect(cell, "met2", CENTER - 0.2, 0, CENTER + 0.2, 2.8)
    pins["cmc"] = [("met2", CENTER - 0.2, 0, CENTER + 0.2, 1.0)]

    # place the input pair
    gate_b, gate_a = pair_y - 0.9, pair_y - 0.45
    pair = Row(cell, CENTER - pair_span / 2, pair_y, PAIR_WIDTH, 0.35,
               pattern(PAIR_UNITS, "foldn", "foldp", "tail"))
    rect(cell, "lvtn", pair.x0 - 0.25, pair.y0 - 0.25, pair.x1 + 0.25, pair.y1 + 0.25)

    # contact both gates below the pair
    # The inn fingers run their poly under the inp line to a second line, so both inputs
    # leave on the same side and see the same wiring.
    for index, gate in enumerate(pair.gates):
        contact = gate_a if (index // 2) % 4 in (0, 3) else gate_b
        rect(cell, "poly", gate, contact - 0.08, gate + 0.35, pair.y0)
        licons(cell, gate + 0.09, contact, gate + 0.26, contact + CONTACT)
        mcons(cell, gate + 0.09, contact, gate + 0.26, contact + CONTACT)
    for contact in (gate_a, gate_b):
        rect(cell, "li", pair.gates[0], contact - 0.04, pair.gates[-1] + 0.35, contact + 0.21)
        rect(cell, "met1", pair.gates[0], contact - 0.06, pair.gates[-1] + 0.35, contact + 0.23)
    # one NPC over both contact lines, 0.1 um round every gate contact (licon.15)
    rect(cell, "npc", pair.gates[0] - 0.01, gate_b - 0.1, pair.gates[-1] + 0.36, gate_a + 0.27)
    pair_tail, pair_foldn, pair_foldp = pair_y + 1.2, pair_y + 4.15, pair_y + PAIR_WIDTH - 1.2
    pair.bus(cell, "tail", pair_tail)
    pair.bus(cell, "foldn", pair_foldn)
    pair.bus(cell, "foldp", pair_foldp)

    # strap the tail node
    for x in (CENTER - 6, CENTER - 2, CENTER + 2, CENTER + 6):
        trunk(cell, x, tail_buses + [pair_tail])

    # bring the inputs down
    input_x = pair.x0 + 0.75
    for net, contact, x in (("inp", gate_a, input_x), ("inn", gate_b, mirror(input_x))):
        y = contact + CONTACT / 2
        stack(cell, x, y)
        trunk(cell, x, [1.0, y])
        rect(cell, "met2", x - 0.2, 0, x + 0.2, 1.3)
        pins[net] = [("met2", x - 0.2, 0, x + 0.2, 1.0)]

    # place nmos cascodes
    ncn = Row(cell, ncasc_x, ncasc_y, NCASC_WIDTH, 1.0,
              alternate(NCASC_FINGERS, "lown", "outn"), "top")
    ncp = Row(cell, mirror(ncasc_x) - ncasc_span, ncasc_y, NCASC_WIDTH, 1.0,
              alternate(NCASC_FINGERS, "lowp", "outp"), "top")
    ncasc_low, ncasc_out = ncasc_y + 1.6, ncasc_y + NCASC_WIDTH - 1.6
    for row, low, out in ((ncn, "lown", "outn"), (ncp, "lowp", "outp")):
        row.bus(cell, low, ncasc_low)
        row.bus(cell, out, ncasc_out)
    ncn.gate_track(cell, 0, ncp.gates[-1] + 1.0)
    ncp.gate_track(cell, ncp.gates[0])
    pins["vbcn"] = [("met2", 0, ncn.line - LINE / 2, 1.0, ncn.line + LINE / 2)]
    for x in (sink_x + 1.9, sink_x + 3.2):
        trunk(cell, x, [BASE + 1.07, ncasc_low])
        trunk(cell, mirror(x), [BASE + 1.07, ncasc_low])

    # cover the nmos rows with n implant
    rect(cell, "nsdm", SIDE - 0.2, BASE - 0.125, WIDTH - SIDE + 0.2, max(pair.y1, ncn.y1) + 0.125)

    # place pmos cascodes
    pcn = Row(cell, CENTER - 0.7 - pcasc_span, pcasc_y, PCASC_WIDTH, 0.35,
              alternate(PCASC_FINGERS, "foldn", "outn"), "bottom")
    pcp = Row(cell, CENTER + 0.7, pcasc_y, PCASC_WIDTH, 0.35,
              alternate(PCASC_FINGERS, "foldp", "outp"), "bottom")
    pcasc_fold, pcasc_out = pcasc_y + 0.6, pcasc_y + PCASC_WIDTH - 0.6
    for row, fold, out in ((pcn, "foldn", "outn"), (pcp, "foldp", "outp")):
        row.bus(cell, fold, pcasc_fold)
        row.bus(cell, out, pcasc_out)
    pcn.gate_track(cell, 0, pcp.gates[-1] + 0.35)
    pcp.gate_track(cell, pcp.gates[0])
    pins["vbcp"] = [("met2", 0, pcn.line - LINE / 2, 1.0, pcn.line + LINE / 2)]

    # place the folding sources
    sources = Row(cell, CENTER - source_span / 2, source_y, SOURCE_WIDTH, 0.75,
                  pattern(SOURCE_UNITS, "foldn", "foldp", "vdd"), "bottom",
                  {"vdd": (source_y, height - RAIL + 0.3)})
    source_foldn, source_foldp = source_y + 5.6, source_y + 11.2
    sources.bus(cell, "foldn", source_foldn)
    sources.bus(cell, "foldp", source_foldp)
    sources.gate_track(cell, 0)
    pins["vbp"] = [("met2", 0, sources.line - LINE / 2, 1.0, sources.line + LINE / 2)]
    for row in (pcn, sources):
        rect(cell, "psdm", min(pcn.x0, sources.x0) - 0.4, row.y0 - 0.125,
             max(pcp.x1, sources.x1) + 0.4, row.y1 + 0.125)

    # join the folding nodes
    for x in (CENTER - 8, CENTER - 4):
        trunk(cell, x, [pair_foldn, pcasc_fold, source_foldn])
        trunk(cell, mirror(x), [pair_foldp, pcasc_fold, source_foldp])

    # bring the outputs down, past the right end of the nmos cascodes, with the pmos cascode bus
    # carried out to them
    out_x = snap(ncn.x1 - 1.0)
    rect(cell, "met2", out_x - 0.3, pcasc_out - TRACK / 2, pcn.x0 + 0.3, pcasc_out + TRACK / 2)
    rect(cell, "met2", pcp.x1 - 0.3, pcasc_out - TRACK / 2, mirror(out_x) + 0.3, pcasc_out + TRACK / 2)
    for net, x in (("outn", out_x), ("outp", mirror(out_x))):
        trunk(cell, x, [1.0, ncasc_out, pcasc_out])
        rect(cell, "met2", x - 0.2, 0, x + 0.2, 1.3)
        pins[net] = [("met2", x - 0.2, 0, x + 0.2, 1.0)]

    return cell, pins


def label(cell, pins):
    for net, shapes in pins.items():
        for layer, x0, y0, x1, y1 in shapes:
            number, datatype = LABELS[layer]
            cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=datatype))


def main():
    parser = argparse.ArgumentParser(description="Write the OTA layout alone.")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell, pins = draw(lib, "ota")
    label(cell, pins)
    lib.write_gds(args.out)

    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"ota: {x1 - x0:.3f} x {y1 - y0:.3f} um, origin ({x0:.3f}, {y0:.3f})")
    for net, shapes in pins.items():
        for layer, px0, py0, px1, py1 in shapes:
            print(f"  pin {net:5} {layer} ({px0:.3f}, {py0:.3f}) to ({px1:.3f}, {py1:.3f})")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
