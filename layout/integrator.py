"""Layout of an integrator: its switch block, OTA and capacitor array, joined"""

import argparse
from pathlib import Path

import gdstk

import capacitors
import ota
import switches
from layers import label, rect

# The switch block sits at the origin, the OTA above it and the capacitor array to the right.
# The channel between the switch block and the OTA is deep enough for the power-down clamps to
# stand above the summing nodes' tracks with 2 um between them.
CHANNEL = 6.6
ARRAY_GAP = 3.2
TRACK = 0.4
TRACK_PITCH = 0.8
STRAP = 1.6

# met3 legs that carry pd and vcm beside the OTA and over its vdd rail
LEG = 0.4
LEG_PITCH = 0.8
CLAMP_REACH = 0.9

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


def via1_pad(cell, x, y):
    via1(cell, x, y)
    rect(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2_stack(cell, x, y):
    """Climb from met1 to met3 at one point."""
    via1_pad(cell, x, y)
    rect(cell, "met2", x - LEG / 2, y - LEG / 2, x + LEG / 2, y + LEG / 2)
    via2(cell, x, y)


def clamp(cell, x, gate_y, outward, drain_to, source_to, source_via=True):
    """Minimum nfet on x: drain up on met2, source down on met1, gate out to the outward side.

    The source ends on a via1 at source_to, or without source_via runs into a vss rail there.
    """
    bottom = gate_y - 0.365
    gate_x = x + outward * CLAMP_REACH

    # diffusion, 0.29 um source and drain as in the schematic's ad and as
    rect(cell, "diff", x - 0.21, bottom, x + 0.21, bottom + 0.73)
    rect(cell, "nsdm", x - 0.335, bottom - 0.125, x + 0.335, bottom + 0.855)

    # gate and its contact on the outward side
    inner = x - outward * 0.34
    rect(cell, "poly", min(inner, gate_x), gate_y - 0.075, max(inner, gate_x), gate_y + 0.075)
    rect(cell, "poly", gate_x - 0.175, gate_y - 0.175, gate_x + 0.175, gate_y + 0.175)
    rect(cell, "npc", gate_x - 0.185, gate_y - 0.185, gate_x + 0.185, gate_y + 0.185)
    rect(cell, "licon", gate_x - 0.085, gate_y - 0.085, gate_x + 0.085, gate_y + 0.085)
    rect(cell, "li", gate_x - 0.165, gate_y - 0.165, gate_x + 0.165, gate_y + 0.165)
    rect(cell, "mcon", gate_x - 0.085, gate_y - 0.085, gate_x + 0.085, gate_y + 0.085)
    via1_pad(cell, gate_x, gate_y)

    # drain contact and its met2 up
    for layer in ("licon", "mcon"):
        rect(cell, layer, x - 0.085, bottom + 0.5, x + 0.085, bottom + 0.67)
    rect(cell, "li", x - 0.165, bottom + 0.5, x + 0.165, bottom + 0.7)
    rect(cell, "met1", x - 0.16, bottom + 0.47, x + 0.16, bottom + 0.82)
    via1(cell, x, bottom + 0.675)
    rect(cell, "met2", x - 0.2, bottom + 0.515, x + 0.2, drain_to)

    # source contact and its met1 down
    for layer in ("licon", "mcon"):
        rect(cell, layer, x - 0.085, bottom + 0.06, x + 0.085, bottom + 0.23)
    rect(cell, "li", x - 0.165, bottom + 0.03, x + 0.165, bottom + 0.23)
    rect(cell, "met1", x - 0.16, source_to - 0.16, x + 0.16, bottom + 0.26)
    if source_via:
        via1(cell, x, source_to)
    return gate_x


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

    # clamp each OTA output below its pin
    # pd and vcm reach each clamp from the legs on its own side of the OTA, and the legs meet over
    # the OTA's vdd rail, so neither line crosses the summing nodes' tracks or drops.
    ota_top = ota_y + ota_height
    gate_y = ota_y - 0.635
    vcm_y = gate_y - 1.0
    legs = {}
    for side, outward, edge in (("left", -1, 0.0), ("right", 1, ota_width)):
        out = plan["ota"]["outn" if side == "left" else "outp"]
        _, ox0, _, ox1, _ = ota_at[out][0]
        x = (ox0 + ox1) / 2
        gate_x = clamp(top, x, gate_y, outward, ota_y + 0.5, vcm_y)

        # run vcm and pd out to this side's legs
        vcm_x = edge + outward * (LEG / 2 + 0.2)
        pd_x = vcm_x + outward * LEG_PITCH
        legs[side] = (vcm_x, pd_x)
        rect(top, "met2", min(x, vcm_x) - 0.2, vcm_y - 0.2, max(x, vcm_x) + 0.2, vcm_y + 0.2)
        rect(top, "met2", min(gate_x, pd_x) - 0.2, gate_y - 0.2, max(gate_x, pd_x) + 0.2,
             gate_y + 0.2)
        via2(top, vcm_x, vcm_y)
        via2(top, pd_x, gate_y)

    # clamp cmc right of its riser, with the source on the switch block's vss rail
    _, rx0, _, rx1, _ = risers["cmc"]
    cmc_x = rx1 + 0.85
    cmc_gate_y = sw_height + 0.665
    jog_y = sw_height + 1.5
    gate_x = clamp(top, cmc_x, cmc_gate_y, 1, jog_y + 0.2, sw_height - 0.3, source_via=False)
    rect(top, "met2", rx0, jog_y - 0.2, cmc_x + 0.2, jog_y + 0.2)
    _, right_pd_x = legs["right"]
    rect(top, "met2", gate_x - 0.2, cmc_gate_y - 0.2, right_pd_x + 0.2, cmc_gate_y + 0.2)
    via2(top, right_pd_x, cmc_gate_y)

    # join the legs over the OTA's vdd rail
    (left_vcm_x, left_pd_x), (right_vcm_x, _) = legs["left"], legs["right"]
    vcm_top = ota_top - 1.3
    pd_top = vcm_top + LEG_PITCH
    for x, low, high in ((left_vcm_x, vcm_y, vcm_top), (right_vcm_x, vcm_y, vcm_top),
                         (left_pd_x, gate_y, pd_top), (right_pd_x, cmc_gate_y, pd_top)):
        rect(top, "met3", x - LEG / 2, low - LEG / 2, x + LEG / 2, high + LEG / 2)
    rect(top, "met3", left_vcm_x - LEG / 2, vcm_top - LEG / 2, right_vcm_x + LEG / 2,
         vcm_top + LEG / 2)
    rect(top, "met3", left_pd_x - LEG / 2, pd_top - LEG / 2, right_pd_x + LEG / 2,
         pd_top + LEG / 2)

    # bring the left vcm leg down to the switch block's vcm pin of side p
    _, _, vy0, _, vy1 = max(sw_pins["vcm"], key=lambda s: s[2])
    vy = (vy0 + vy1) / 2
    rect(top, "met3", left_vcm_x - LEG / 2, vy - LEG / 2, left_vcm_x + LEG / 2, vcm_y)
    via2_stack(top, left_vcm_x, vy)
    rect(top, "met1", left_vcm_x - 0.16, vy0, 0.5, vy1)

    # tie the vdd rails through a met2 strap left of both parts and the legs
    strap_x1 = left_pd_x - LEG / 2 - 0.4
    strap_x0 = strap_x1 - STRAP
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
    pin(top, "pd", ("met3", left_pd_x - LEG / 2, gate_y, left_pd_x + LEG / 2, gate_y + 2.0))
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
