"""Layout of an integrator: its switch block, OTA and capacitor array, joined"""

import argparse
from pathlib import Path

import gdstk

import capacitors
import ota
import switches
from layers import label, rect

# The switch block sits at the origin, the OTA above it and the capacitor array to the right.
CHANNEL = 3.8
ARRAY_GAP = 3.2
TRACK = 0.4
TRACK_PITCH = 0.8
STRAP = 1.6

# Per integrator: the nets its OTA pins carry, its summing nodes and cmc in the order of their
# tracks in the channel, and its ports at the switch block, the OTA and the array.
PLANS = {
    "integ1": {
        "ota": {"inp": "g1n", "inn": "g1p", "outp": "o1p", "outn": "o1n"},
        "channel": ("g1p", "cmc", "g1n"),
        "switch_ports": ("vinp", "vinn", "v2p", "v2n", "vcm", "vcmref",
                         "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"),
        "ota_ports": ("o1p", "o1n", "vbn", "vbp", "vbcn", "vbcp"),
        "array_ports": ("v1p", "v1n", "s1p", "s1n", "g1p", "g1n", "cmc"),
    },
    "integ2": {
        "ota": {"inp": "g2n", "inn": "g2p", "outp": "o2p", "outn": "o2n"},
        "channel": ("g2p", "cmc", "g2n"),
        "switch_ports": ("v1p", "v1n", "vcm", "vcmref",
                         "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"),
        "ota_ports": ("o2p", "o2n", "vbn", "vbp", "vbcn", "vbcp"),
        "array_ports": ("v2p", "v2n", "s2p", "s2n", "g2p", "g2n", "cmc", "vinp", "vinn"),
    },
}


def box(shape, dx, dy):
    layer, x0, y0, x1, y1 = shape
    return layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy


def via1(cell, x, y):
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via1_array(cell, x0, y0, x1, y1):
    x = x0 + 0.2
    while x + 0.35 <= x1:
        y = y0 + 0.2
        while y + 0.35 <= y1:
            rect(cell, "via", x, y, x + 0.15, y + 0.15)
            y += 0.32
        x += 0.32


def pin(cell, net, shape):
    # Repeat the pin's metal in the top cell so that the label sits on paint of its own cell.
    layer, x0, y0, x1, y1 = shape
    rect(cell, layer, x0, y0, x1, y1)
    label(cell, net, layer, (x0 + x1) / 2, (y0 + y1) / 2)


def draw(lib, name):
    plan = PLANS[name]
    top = lib.new_cell(name)
    sw_cell, sw_pins = switches.draw(lib, switches.PLANS[name])
    ota_cell, ota_pins = ota.draw(lib)
    cap_cell, cap_pins = capacitors.draw(lib, f"{name}_caps", capacitors.PLANS[name])

    # place the three parts
    (_, _), (sw_width, sw_height) = sw_cell.bounding_box()
    (_, _), (ota_width, ota_height) = ota_cell.bounding_box()
    ota_y = sw_height + CHANNEL
    cap_x = max(sw_width, ota_width) + ARRAY_GAP
    top.add(gdstk.Reference(sw_cell, (0, 0)))
    top.add(gdstk.Reference(ota_cell, (0, ota_y)))
    top.add(gdstk.Reference(cap_cell, (cap_x, 0)))
    ota_at = {plan["ota"].get(net, net): [box(s, 0, ota_y) for s in shapes]
              for net, shapes in ota_pins.items()}
    cap_at = {net: [box(s, cap_x, 0) for s in shapes] for net, shapes in cap_pins.items()}

    # run each plate net from the switch block's right edge to its bus in the array
    for net, shapes in sw_pins.items():
        for layer, x0, y0, x1, y1 in shapes:
            if x1 != sw_width or net not in cap_at or net == "vss":
                continue
            _, bx0, _, bx1, _ = cap_at[net][0]
            x = (bx0 + bx1) / 2
            y = (y0 + y1) / 2
            rect(top, layer, x0, y0, x + 0.25, y1)
            if layer == "met2":
                via2(top, x, y)
            else:
                via1(top, x, y)

    # join the summing nodes and cmc to the OTA through met3 tracks in the channel
    risers = {net: s for net, shapes in sw_pins.items() for s in shapes
              if s[4] == sw_height and net in plan["channel"]}
    for index, net in enumerate(plan["channel"]):
        y = sw_height + 0.9 + index * TRACK_PITCH
        _, rx0, _, rx1, _ = risers[net]
        _, ox0, oy0, ox1, _ = ota_at[net][0]
        rise, drop = (rx0 + rx1) / 2, (ox0 + ox1) / 2
        rect(top, "met2", rx0, sw_height - 0.5, rx1, y + TRACK / 2 + 0.05)
        rect(top, "met2", ox0, y - TRACK / 2 - 0.05, ox1, oy0 + 0.5)
        rect(top, "met3", min(rise, drop) - 0.2, y - TRACK / 2, max(rise, drop) + 0.2, y + TRACK / 2)
        via2(top, rise, y)
        via2(top, drop, y)

    # tie the vss rails: switch bottom to the array strap, switch top to the OTA
    sw_vss = sorted(sw_pins["vss"], key=lambda s: s[2])
    _, _, low_y0, _, low_y1 = sw_vss[0]
    rect(top, "met1", sw_width - 1.0, low_y0, cap_x + 1.0, low_y1)
    _, _, high_y0, _, _ = sw_vss[1]
    _, _, ota_vss_y0, _, ota_vss_y1 = ota_at["vss"][0]
    rect(top, "met1", 0, high_y0, 1.2, ota_vss_y1)

    # tie the vdd rails through a met2 strap left of both parts
    strap_x0, strap_x1 = -1.2 - STRAP, -1.2
    rails = [sw_pins["vdd"][0], ota_at["vdd"][0]]
    for _, _, y0, _, y1 in rails:
        rect(top, "met1", strap_x0, y0, 0.5, y1)
        via1_array(top, strap_x0, y0, strap_x1, y1)
    low = min(s[2] for s in rails)
    high = max(s[4] for s in rails)
    rect(top, "met2", strap_x0, low, strap_x1, high)

    # label every port of the schematic
    for net in plan["switch_ports"]:
        pin(top, net, sw_pins[net][0])
    for net in plan["ota_ports"]:
        pin(top, net, ota_at[net][0])
    for net in plan["array_ports"]:
        layer, x0, y0, x1, y1 = cap_at[net][0]
        pin(top, net, (layer, x0, y1 - 2.0, x1, y1))
    pin(top, "vdd", ("met2", strap_x0, low, strap_x1, low + 2.0))
    pin(top, "vss", ("met1", 2.0, low_y0, 6.0, low_y1))
    return top


def main(name):
    parser = argparse.ArgumentParser(description=f"Layout of {name}")
    parser.add_argument("--out", type=Path, required=True, help="GDS file to write")
    args = parser.parse_args()

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw(lib, name)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(args.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {len(lib.cells)} cells")
    print(f"wrote {args.out}")
