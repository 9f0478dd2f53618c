#!/usr/bin/env python3
"""Layout of the clock generator"""

import argparse
import heapq
import math
from pathlib import Path

import gdstk

from layers import label, rect, snap
from ota import licons, squares, tap_strip, via1, via2

# Gates stand in two rows of fingers, each nmos below its gate bar and each pmos above it, their
# drains joined in li across the bar. The lower row holds the drivers, each beside the gates that
# feed it: the weak predrivers' outputs and the gap stages' are the nodes that set the skew between
# a phase and its complement, so they stay a few microns long. The upper row holds the input gates
# and the lag stages. The delay resistors stand left of the rows, their lower ends at the drivers'
# bar, and the capacitors lie on one vss sheet between the rows. Wires between gates run on a
# 0.7 um grid, met2 along x and met3 along y.

GRID = 0.7
PITCH = 0.52
SD_END = 0.29
GATE_L = 0.15
MARGIN = 0.6
BAR_GAP = 0.385
RAIL = 0.24

# res_high_po as the kit's generator draws it at w = 0.35, about its centre
RES_W = 0.35
RES_L = 29.2
RES_HEAD = 2.08
RES_RPM = 0.635
CAP_SPACE = 1.25

# cells of each row, left to right: (kind, name, gate net, output net, nmos, pmos), each side of
# an inverter as (fingers, width of one finger); an output of None is joined in met1 to the next
# cell's gate
DRIVERS = [
    ("hold", "hold2", "p1db", None, (0, 0), (1, 2.0)),
    ("inv", "gap2s", "gap2c", None, (1, 2.0), (1, 4.4)),
    ("inv", "p2a", "early2", None, (1, 1.4), (4, 2.275)),
    ("inv", "p2", "early2b", "p2", (4, 3.0), (4, 2.25)),
    ("inv", "p2b", "early2", "p2b", (4, 2.5), (4, 2.75)),
    ("hold", "hold1", "p2db", None, (0, 0), (1, 2.0)),
    ("inv", "gap1s", "gap1c", None, (1, 2.0), (1, 4.4)),
    ("inv", "p1a", "early1", None, (1, 2.1), (4, 3.5)),
    ("inv", "p1", "early1b", "p1", (4, 3.0), (4, 2.25)),
    ("inv", "p1b", "early1", "p1b", (4, 2.5), (4, 2.75)),
    ("inv", "pad", "panor", None, (1, 3.0), (2, 3.3)),
    ("inv", "pa", "pad", "pa", (1, 3.0), (2, 3.3)),
    ("inv", "pab", "panor", "pab", (1, 1.0), (1, 2.2)),
    ("inv", "p1da", "late1", None, (1, 0.9), (2, 3.5)),
    ("inv", "p1d", "late1b", "p1d", (3, 3.0), (3, 2.2)),
    ("inv", "p1db", "late1", "p1db", (2, 3.5), (2, 3.85)),
    ("inv", "p2da", "late2", None, (1, 0.9), (2, 3.5)),
    ("inv", "p2d", "late2b", "p2d", (3, 3.0), (3, 2.2)),
    ("inv", "p2db", "late2", "p2db", (2, 3.5), (2, 3.85)),
]
INPUTS = [
    ("inv", "pdb", "pd", None, (1, 0.42), (1, 0.84)),
    ("nand", "ckb", ("pdb", "clk"), "ckb", 4.0, (0.84, 4.4)),
    ("inv", "ck", "ckb", "ck", (1, 1.0), (1, 2.0)),
    ("inv", "lag1s", "lag1c", "late1", (1, 1.5), (1, 3.3)),
    ("inv", "lag2s", "lag2c", "late2", (1, 1.5), (1, 3.3)),
    ("nor", "panor", ("ckb", "early1b"), "panor", 2.0, 6.0),
]

# Phases leave at the right edge in the order the switch blocks take them on their left edge:
# from the drivers' bar out, the delayed phase first, phases above and complements below. Each
# pair lies mirrored about the bar, so a phase and its complement run equal lengths.
OUTPUTS = [("p2d", "p2db"), ("p2", "p2b"), ("p1d", "p1db"), ("p1", "p1b"), ("pa", "pab")]

# resistors left to right: (net at the top end, net at the bottom end); the ends in the drivers'
# row nearest the first drivers, phi2's, whose predriver is the weakest
RESISTORS = [("ckb", "gap1c"), ("lag1c", "early1b"), ("ck", "gap2c"), ("lag2c", "early2b")]

# capacitors in two columns, each (lower, upper) as (top plate, side); the left column's arms
# leave to the left and the right column's to the right
CAPACITORS = [[("gap2c", 5.0), ("lag1c", 3.3)], [("gap1c", 5.0), ("lag2c", 3.3)]]

# nets routed first, each keeping the tracks beside it free: the RC nodes and both sides of each
# predriver; a predriver's input is routed before its output, whose pin can still leave upward
QUIET = ["gap2c", "early2", "early2b", "gap1c", "early1", "early1b", "lag1c", "lag2c"]


def on_grid(value):
    return round(value / GRID)


def grid_above(value):
    """The first grid position at or above value."""
    return GRID * math.ceil(value / GRID - 1e-6)


class Row:
    """One row of gates, drawn in local y from its vss rail (y = 0) up to its vdd rail (top)."""

    def __init__(self, cell, cells):
        self.cell, self.base = cell, 0
        self.y_n1 = MARGIN + max(width(c[4]) for c in cells)
        self.y_b = self.y_n1 + BAR_GAP
        self.y_p0 = self.y_n1 + 2 * BAR_GAP
        self.top = self.y_p0 + max(width(c[5]) for c in cells) + MARGIN
        self.diffs = {"n": [], "p": []}

    def y(self, local):
        return self.base + local

    def box(self, layer, x0, y0, x1, y1):
        rect(self.cell, layer, x0, self.y(y0), x1, self.y(y1))

    def cuts(self, fill, x0, y0, x1, y1):
        fill(self.cell, x0, self.y(y0), x1, self.y(y1))

    def diffusion(self, kind, x0, gates, width, strips):
        """One diffusion under the given gates; strips are 'S' (to the rail), 'D' (to the bar) or None."""
        x1 = gates[-1] + GATE_L + SD_END
        low, high = (self.y_n1 - width, self.y_n1) if kind == "n" else (self.y_p0, self.y_p0 + width)
        self.box("diff", x0, low, x1, high)
        self.diffs[kind].append((x0, low, x1, high))
        centres = [x0 + SD_END / 2]
        centres += [(left + GATE_L + right) / 2 for left, right in zip(gates, gates[1:])]
        centres += [x1 - SD_END / 2]
        drains = []
        for role, x in zip(strips, centres):
            if role is None:
                continue
            self.cuts(licons, x - 0.085, low + 0.06, x + 0.085, high - 0.06)
            # li runs 0.05 past the diffusion so that it covers the end cuts by 0.08
            if role == "S":
                rail = 0 if kind == "n" else self.top
                self.box("li", x - 0.085, min(rail, low - 0.05), x + 0.085, max(rail, high + 0.05))
            else:
                reach = self.y_b + 0.1 if kind == "n" else self.y_b - 0.1
                self.box("li", x - 0.085, min(reach, low - 0.05), x + 0.085, max(reach, high + 0.05))
                drains.append(x)
        return x1, drains

    def contacts(self, drains):
        """Contact the drain strips at the bar, once where an nmos and a pmos strip nearly meet."""
        placed = []
        for x in sorted(drains):
            if placed and x - placed[-1] < 0.36:
                continue
            self.box("mcon", x - 0.085, self.y_b - 0.085, x + 0.085, self.y_b + 0.085)
            placed.append(x)

    def column(self, x, n_width, p_width):
        low = self.y_n1 - n_width - 0.13 if n_width else self.y_b - 0.185
        high = self.y_p0 + p_width + 0.13 if p_width else self.y_b + 0.185
        self.box("poly", x, low, x + GATE_L, high)

    def bar(self, x0, x1):
        self.box("poly", x0, self.y_b - 0.185, x1, self.y_b + 0.185)

    def pad(self, x):
        """Contact the gate bar at x up to a met1 pad."""
        y = self.y_b
        self.box("poly", x - 0.165, y - 0.185, x + 0.165, y + 0.185)
        self.box("npc", x - 0.2, y - 0.21, x + 0.2, y + 0.21)
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("li", x - 0.165, y - 0.1, x + 0.165, y + 0.1)
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("met1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)

    def line(self, x0, x1):
        self.box("met1", x0 - 0.165, self.y_b - 0.145, x1 + 0.165, self.y_b + 0.145)


def inverter(row, pad_x, nmos, pmos):
    """Gate pad at pad_x, fingers to its right, each side (fingers, width of one finger).

    An nmos of fewer fingers takes the first columns only. The predrivers' narrow nmos stay one
    finger each, because narrow fingers drive less current per micron (failure note "Clock
    generator skew on the extraction").
    """
    x0 = pad_x + 0.06
    columns = max(nmos[0], pmos[0])
    gates = [x0 + SD_END + index * PITCH for index in range(columns)]
    drains = []
    right = x0
    for kind, (fingers, width) in (("n", nmos), ("p", pmos)):
        if not fingers:
            continue
        strips = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
        end, found = row.diffusion(kind, x0, gates[:fingers], width, strips)
        right = max(right, end)
        drains += found
    for index, gate in enumerate(gates):
        row.column(gate, nmos[1] if index < nmos[0] else 0, pmos[1] if index < pmos[0] else 0)
    row.contacts(drains)
    row.bar(pad_x, gates[-1] + GATE_L)
    row.pad(pad_x)
    return right, sorted(drains)


def nand(row, pad_x, n_width, p_widths):
    """pdb on the left column, clk on the right, nmos in series from vss to ckb."""
    x0 = pad_x + 0.35
    left = x0 + SD_END
    right_gate = left + 1.05
    right, more = row.diffusion("n", x0, [left, right_gate], n_width, ["S", None, "D"])
    _, drains = row.diffusion("p", x0, [left], p_widths[0], ["D", "S"])
    right, most = row.diffusion("p", right_gate - SD_END, [right_gate], p_widths[1], ["S", "D"])
    drains = sorted(drains + more + most)
    row.contacts(drains)
    row.column(left, n_width, p_widths[0])
    row.column(right_gate, n_width, p_widths[1])
    second = grid_above(right + 0.35)
    row.bar(pad_x, left + GATE_L)
    row.bar(right_gate, second)
    row.pad(pad_x)
    row.pad(second)
    return right, drains, second


def nor(row, pad_x, n_width, p_width):
    """ckb on the left column, early1b on the right, pmos in series from vdd to panor."""
    x0 = pad_x + 0.06
    left = x0 + SD_END
    right_gate = left + PITCH
    right, drains = row.diffusion("n", x0, [left, right_gate], n_width, ["S", "D", "S"])
    right, more = row.diffusion("p", x0, [left, right_gate], p_width, ["S", None, "D"])
    drains = sorted(drains + more)
    row.contacts(drains)
    row.column(left, n_width, p_width)
    row.column(right_gate, n_width, p_width)
    second = grid_above(right + 0.35)
    row.bar(pad_x, left + GATE_L)
    row.bar(right_gate, second)
    row.pad(pad_x)
    row.pad(second)
    return right, drains, second


def place(row, cells, start):
    """Draw a row's cells from grid column start; returns the pins {net: [(x, y)]}, the right end
    and the outputs {net: (x, y)}."""
    pins, outs = {}, {}
    x = start * GRID
    pending = None
    for kind, name, gate, out, nmos, pmos in cells:
        # join the last cell's output to this gate in met1
        if pending is not None:
            row.line(pending, x)
            pending = None

        # draw the cell and its gate pins
        if kind == "nand":
            right, drains, second = nand(row, x, nmos, pmos)
            gates = [(gate[0], x), (gate[1], second)]
        elif kind == "nor":
            right, drains, second = nor(row, x, nmos, pmos)
            gates = [(gate[0], x), (gate[1], second)]
        else:
            right, drains = inverter(row, x, nmos, pmos)
            gates = [(gate, x)]
        for net, gx in gates:
            pins.setdefault(net, []).append((gx, row.y(row.y_b)))

        # bring the output to a grid column of its own, or hand it to the next gate
        if out is None:
            pending = drains[0]
            x = grid_above(right + 0.45)
            continue
        out_x = x + GRID
        if kind == "nand":
            out_x = x + 2 * GRID
        row.line(min(drains[0], out_x), max(drains[-1], out_x))
        pins.setdefault(out, []).append((out_x, row.y(row.y_b)))
        outs[out] = (out_x, row.y(row.y_b))
        last = max(right, out_x + 0.165, gates[-1][1] + 0.165)
        x = grid_above(last + 0.6)
    return pins, x, outs


def finish(row, x0, x1):
    """Rails, body ties, wells and implants along a row."""
    for kind, implant in (("n", "nsdm"), ("p", "psdm")):
        boxes = row.diffs[kind]
        low = min(b[1] for b in boxes) - 0.125
        high = max(b[3] for b in boxes) + 0.125
        if kind == "n":
            low = min(low, row.y_n1 - 0.42 - 0.125)
        else:
            high = max(high, row.y_p0 + 0.42 + 0.125)
        row.box(implant, min(b[0] for b in boxes) - 0.125, low, max(b[2] for b in boxes) + 0.125, high)
    tap_strip(row.cell, "p", x0 + 0.3, x1 - 0.3, row.y(0))
    tap_strip(row.cell, "n", x0 + 0.3, x1 - 0.3, row.y(row.top))


def resistor(cell, x, y):
    """A res_high_po of w 0.35 um and l 29.2 um, vertical about (x, y), as the kit draws it."""
    half = RES_L / 2
    end = half + RES_HEAD
    rect(cell, "poly", x - RES_W / 2, y - end, x + RES_W / 2, y + end)
    cell.add(gdstk.rectangle((snap(x - RES_W / 2), snap(y - half)), (snap(x + RES_W / 2), snap(y + half)),
                             layer=66, datatype=13))
    rect(cell, "psdm", x - 0.285, y - end - 0.11, x + 0.285, y + end + 0.11)
    rect(cell, "npc", x - 0.27, y - end - 0.095, x + 0.27, y + end + 0.095)
    for sign in (1, -1):
        a, b = sorted((y + sign * half, y + sign * (half + 2.0)))
        rect(cell, "licon", x - 0.095, a, x + 0.095, b)
        a, b = sorted((y + sign * (half - 0.08), y + sign * end))
        rect(cell, "li", x - 0.175, a, x + 0.175, b)
        a, b = sorted((y + sign * (half - 0.055), y + sign * (end - 0.03)))
        rect(cell, "met1", x - 0.16, a, x + 0.16, b)
        squares(cell, "mcon", x - 0.085, a + 0.01, x + 0.085, b - 0.01, 0.17, 0.19)
    return y + half + 1.0, y - half - 1.0


class Router:
    """Maze routing on the grid: met2 runs along x, met3 along y."""

    def __init__(self, columns, rows):
        self.columns, self.rows = columns, rows
        self.owner = {}
        self.edges = {}
        self.trees = {}
        self.pins = set()

    def block(self, layer, x0, y0, x1, y1, space=None):
        """Keep wires of any net off a shape of another."""
        space = space if space is not None else (0.14 if layer == 0 else 0.3)
        reach_x, reach_y = (GRID / 2 + space, 0.15 + space) if layer == 0 else (0.17 + space, GRID / 2 + space)
        for i in range(self.columns):
            for j in range(self.rows):
                x, y = i * GRID, j * GRID
                if x + reach_x > x0 and x - reach_x < x1 and y + reach_y > y0 and y - reach_y < y1:
                    self.owner[(layer, i, j)] = "#"

    def claim(self, net, path):
        for node in path:
            self.owner[node] = net
        self.trees.setdefault(net, set()).update(path)
        for a, b in zip(path, path[1:]):
            self.edges.setdefault(net, set()).add((a, b))

    def free(self, node, net):
        layer, i, j = node
        return 0 <= i < self.columns and 0 <= j < self.rows and self.owner.get(node, net) == net

    def search(self, net, sources, targets):
        targets = set(targets)
        ti = [t[1] for t in targets]
        tj = [t[2] for t in targets]

        def guess(node):
            return min(abs(node[1] - a) + abs(node[2] - b) for a, b in zip(ti, tj))

        queue = [(guess(node), 0, node) for node in sources]
        heapq.heapify(queue)
        came = {node: None for node in sources}
        cost = {node: 0 for node in sources}
        while queue:
            _, spent, node = heapq.heappop(queue)
            if node in targets:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            if spent > cost[node]:
                continue
            layer, i, j = node
            steps = [((layer, i + 1, j), 1), ((layer, i - 1, j), 1)] if layer == 0 else \
                [((layer, i, j + 1), 1), ((layer, i, j - 1), 1)]
            steps.append(((1 - layer, i, j), 4))
            for step, price in steps:
                if not self.free(step, net):
                    continue
                total = spent + price
                if total < cost.get(step, 1e9):
                    cost[step] = total
                    came[step] = node
                    heapq.heappush(queue, (total + guess(step), total, step))
        return None

    def connect(self, net, pins):
        tree = set(self.trees.get(net, ()))
        if not tree:
            tree = {pins[0]}
            pins = pins[1:]
        for pin in sorted(pins, key=lambda p: min(abs(p[1] - t[1]) + abs(p[2] - t[2]) for t in tree)):
            if pin in tree:
                continue
            path = self.search(net, tree, [pin])
            if path is None:
                raise SystemExit(f"clkgen: no route for {net} to ({pin[1] * GRID:.2f}, {pin[2] * GRID:.2f})")
            self.claim(net, path)
            tree |= set(path)
        self.trees.setdefault(net, set()).update(tree)

    def keep_clear(self, net):
        """Take the tracks beside a net's wires from every other net, but not a pin's way out."""
        for layer, i, j in self.trees.get(net, ()):
            beside = [(layer, i, j - 1), (layer, i, j + 1)] if layer == 0 else [(layer, i - 1, j), (layer, i + 1, j)]
            for node in beside:
                if any(abs(node[1] - a) + abs(node[2] - b) <= 1 for a, b in self.pins):
                    continue
                self.owner.setdefault(node, "#")

    def draw(self, cell):
        for net, edges in self.edges.items():
            for (la, ia, ja), (lb, ib, jb) in edges:
                if la != lb:
                    via2(cell, ia * GRID, ja * GRID)
                    continue
                x0, x1 = sorted((ia * GRID, ib * GRID))
                y0, y1 = sorted((ja * GRID, jb * GRID))
                if la == 0:
                    rect(cell, "met2", x0 - 0.185, y0 - 0.15, x1 + 0.185, y1 + 0.15)
                else:
                    rect(cell, "met3", x0 - 0.17, y0 - 0.17, x1 + 0.17, y1 + 0.17)
        for net, tree in self.trees.items():
            for layer, i, j in tree:
                if layer == 0:
                    rect(cell, "met2", i * GRID - 0.185, j * GRID - 0.15, i * GRID + 0.185, j * GRID + 0.15)


def width(side):
    """Tallest finger of one side of a cell: (fingers, width) for an inverter, else the widths."""
    if not isinstance(side, tuple):
        return side
    return side[1] if isinstance(side[0], int) else max(side)


def rail_vias(cell, x0, x1, y):
    """Climb from a met1 rail to met3."""
    rect(cell, "met2", x0, y - RAIL, x1, y + RAIL)
    squares(cell, "via", x0 + 0.1, y - 0.2, x1 - 0.1, y + 0.2, 0.15, 0.17)
    squares(cell, "via2", x0 + 0.1, y - 0.2, x1 - 0.1, y + 0.2, 0.2, 0.2)


def capacitor(cell, x, y, side, arm_y, pin_x):
    """A MIM capacitor on the sheet at (x, y), its top plate brought out on met4 to a met3 island."""
    c0x, c0y = x + 0.14, y + 0.14
    rect(cell, "capm", c0x, c0y, c0x + side, c0y + side)
    rect(cell, "met4", c0x, c0y, c0x + side, c0y + side)
    squares(cell, "via3", c0x + 0.8, c0y + 0.8, c0x + side - 0.8, c0y + side - 0.8, 0.2, 0.8)
    if pin_x < c0x:
        rect(cell, "met4", pin_x - 0.3, arm_y - 0.3, c0x + 1.0, arm_y + 0.3)
    else:
        rect(cell, "met4", c0x + side - 1.0, arm_y - 0.3, pin_x + 0.3, arm_y + 0.3)
    rect(cell, "met3", pin_x - 0.3, arm_y - 0.3, pin_x + 0.3, arm_y + 0.3)
    rect(cell, "via3", pin_x - 0.1, arm_y - 0.1, pin_x + 0.1, arm_y + 0.1)


def draw(lib, name="clkgen"):
    cell = lib.new_cell(name)

    # the drivers' row, its gate bar on a grid row
    drivers = Row(cell, DRIVERS)
    drivers.base = 8 * GRID - drivers.y_b
    bar = drivers.y(drivers.y_b)

    # resistors left of the rows, their bottom ends at the drivers' bar
    res_col = [2 + 2 * index for index in range(len(RESISTORS))]
    res_y = bar + RES_L / 2 + 1.0
    top_heads = GRID * on_grid(res_y + RES_L / 2 + 1.0)
    res_top = res_y + RES_L / 2 + RES_HEAD + 0.2

    # the upper row just under the resistors' top, its gate bar on a grid row
    inputs = Row(cell, INPUTS)
    inputs.base = GRID * math.floor((res_top - inputs.top + inputs.y_b) / GRID) - inputs.y_b

    # the vss sheet between the rows, right of the capacitors' left pins
    pin_left = res_col[-1] + 2
    sheet_x0 = pin_left * GRID + 0.3 + CAP_SPACE
    column_x = [sheet_x0, sheet_x0 + max(side for _, side in CAPACITORS[0]) + 0.28 + 0.6]
    sheet_x1 = column_x[1] + max(side for _, side in CAPACITORS[1]) + 0.28
    pin_right = math.ceil((sheet_x1 + CAP_SPACE + 0.3) / GRID - 1e-6)
    sheet_y0 = drivers.y(drivers.top) + 0.8
    sheet_y1 = inputs.y(0) + RAIL

    # draw the gates
    first = on_grid(grid_above(res_col[-1] * GRID + RES_RPM + 0.6 + 0.8))
    pins = {}
    ends = []
    for row, cells in ((drivers, DRIVERS), (inputs, INPUTS)):
        found, end, driven = place(row, cells, first)
        if row is drivers:
            driven_at = driven
        for net, points in found.items():
            pins.setdefault(net, []).extend(points)
        ends.append(end)
    row_x0 = first * GRID - 0.8
    row_x1 = max(ends)
    for row in (drivers, inputs):
        finish(row, row_x0, row_x1)
        rect(cell, "nwell", row_x0, row.y(row.y_p0 - 0.2), row_x1, row.y(row.top) + 0.5)

    # rails, and the vss and vdd straps past the rows' right end
    vss_x, vdd_x = row_x1 + 0.5, row_x1 + 2.0
    rails = {"vss": (drivers.y(0), inputs.y(0)), "vdd": (drivers.y(drivers.top), inputs.y(inputs.top))}
    for net, x in (("vss", vss_x), ("vdd", vdd_x)):
        low, high = rails[net]
        for y in (low, high):
            rect(cell, "met1", row_x0, y - RAIL, x + 1.0, y + RAIL)
            rail_vias(cell, x, x + 1.0, y)
        rect(cell, "met3", x, low - RAIL, x + 1.0, high + RAIL)
    rect(cell, "met1", sheet_x0, inputs.y(0) - RAIL, row_x0, inputs.y(0) + RAIL)
    rail_vias(cell, sheet_x0 + 0.1, sheet_x1 - 0.1, inputs.y(0))

    # resistors
    for column, (top_net, bottom_net) in zip(res_col, RESISTORS):
        x = column * GRID
        high, low = resistor(cell, x, res_y)
        pins.setdefault(top_net, []).append((x, top_heads))
        pins.setdefault(bottom_net, []).append((x, GRID * on_grid(low)))
    cell.add(gdstk.rectangle((snap(res_col[0] * GRID - RES_RPM), snap(res_y - RES_L / 2 - RES_HEAD - 0.2)),
                             (snap(res_col[-1] * GRID + RES_RPM), snap(res_top)),
                             layer=86, datatype=20))

    # capacitors on the sheet, the lower ones first; each arm runs out to a met3 island
    rect(cell, "met3", sheet_x0, sheet_y0, sheet_x1, sheet_y1)
    islands = {}
    for column, (x, plan) in enumerate(zip(column_x, CAPACITORS)):
        pin_x = (pin_left if column == 0 else pin_right) * GRID
        y = sheet_y0 + 0.3
        for net, side in plan:
            arm = GRID * on_grid(y + (side + 0.28) / 2)
            capacitor(cell, x, y, side, arm, pin_x)
            islands[net] = (pin_x, arm)
            y += side + 0.28 + 1.0
        if y > sheet_y1:
            raise SystemExit("clkgen: the capacitors do not fit between the rows")
    for net, point in islands.items():
        pins.setdefault(net, []).append(point)

    # outline the routing grid and keep wires off the sheet, the straps and their vias
    columns = on_grid(vdd_x + 1.0) + 3
    rows = on_grid(max(res_top, inputs.y(inputs.top))) + 2
    router = Router(columns, rows)
    router.block(1, sheet_x0, sheet_y0, sheet_x1, sheet_y1, CAP_SPACE)
    for net, x in (("vss", vss_x), ("vdd", vdd_x)):
        low, high = rails[net]
        router.block(1, x, low - RAIL, x + 1.0, high + RAIL)
        for y in (low, high):
            router.block(0, x, y - RAIL, x + 1.0, y + RAIL)
    router.block(0, sheet_x0, inputs.y(0) - RAIL, sheet_x1, inputs.y(0) + RAIL)

    # reserve every pin on both layers; a net with one pin is joined in met1 alone
    ports = {net for pair in OUTPUTS for net in pair} | {"clk", "pd"}
    pins = {net: points for net, points in pins.items() if len(points) > 1 or net in ports}
    nodes = {}
    for net, points in pins.items():
        for x, y in points:
            layer = 1 if islands.get(net) == (x, y) else 0
            node = (layer, on_grid(x), on_grid(y))
            nodes.setdefault(net, []).append(node)
            router.owner[(0, node[1], node[2])] = net
            router.owner[(1, node[1], node[2])] = net
            router.pins.add(node[1:])

    # drive the phases to the right edge, each pair mirrored about the drivers' bar
    bar_row = on_grid(bar)
    edge = columns - 1
    outputs = {}
    for offset, (phase, complement) in enumerate(OUTPUTS, start=1):
        for net, sign in ((phase, 1), (complement, -1)):
            i, j = on_grid(driven_at[net][0]), on_grid(driven_at[net][1])
            nodes[net] = [node for node in nodes[net] if node[1:] != (i, j)]
            if not nodes[net]:
                del nodes[net]
            track = bar_row + sign * offset
            step = 1 if track > j else -1
            path = [(0, i, j), (1, i, j)] + [(1, i, row) for row in range(j + step, track + step, step)]
            path += [(0, i, track)] + [(0, col, track) for col in range(i + 1, edge + 1)]
            router.claim(net, path)
            outputs[net] = (edge * GRID, track * GRID)

    # bring clk and pd out at the top edge over their gates
    for net in ("clk", "pd"):
        (_, i, j), = nodes[net]
        router.owner[(0, i, rows - 1)] = net
        nodes[net].append((0, i, rows - 1))

    # route the quiet nets first, each with a free track beside it, then the rest
    order = QUIET + ["ckb", "ck", "late1", "late2", "panor", "p2db", "p1db", "clk", "pd"]
    order += sorted(set(nodes) - set(order))
    for net in order:
        if net not in nodes:
            continue
        router.connect(net, nodes[net])
        if net in QUIET:
            router.keep_clear(net)
    router.draw(cell)
    for net, points in pins.items():
        for x, y in points:
            if islands.get(net) != (x, y):
                via1(cell, x, y)

    # label the ports
    for net, (x, y) in outputs.items():
        label(cell, net, "met2", x, y)
    for net in ("clk", "pd"):
        label(cell, net, "met2", nodes[net][-1][1] * GRID, (rows - 1) * GRID)
    label(cell, "vss", "met1", row_x1 - 1.0, drivers.y(0))
    label(cell, "vdd", "met1", row_x1 - 1.0, drivers.y(drivers.top))
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True, help="GDS file to write")
    args = parser.parse_args()

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw(lib)
    print(f"clkgen: {len(DRIVERS)} gates in the drivers' row, {len(INPUTS)} in the upper row, "
          f"{len(RESISTORS)} resistors, {sum(len(c) for c in CAPACITORS)} capacitors")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(args.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"clkgen: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
