#!/usr/bin/env python3
"""gm/ID tables of the sky130A core devices."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gmid"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
WIDTH = 10.0

# device: (polarity, lengths in um)
DEVICES = {
    "nfet_01v8": (1, [0.15, 0.25, 0.35, 0.5, 1.0, 2.0]),
    "pfet_01v8": (-1, [0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0]),
    "nfet_01v8_lvt": (1, [0.15, 0.25, 0.35, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": (-1, [0.35, 0.5, 1.0, 2.0]),
}

# corner: (section, vdd, temperature)
CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.71, -40)}

PARAMETERS = ["id", "gm", "gds", "cgg", "vdsat", "vth"]
COLUMNS = ["vds", "vgs", "id_w", "gm_id", "gm_gds", "ft_ghz", "vdsat", "vth", "cgg_w"]


def drain_voltages(vdd):
    return [round(vdd * share, 3) for share in (0.25, 1 / 3, 0.5)]


def instance(device, index, length):
    polarity = DEVICES[device][0]
    drain = "d" if polarity > 0 else "dp"
    gate = "g" if polarity > 0 else "gp"
    diffusion = 0.29 * WIDTH
    return (f"x{device}_{index} {drain} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
            f"ad={diffusion:.3f} as={diffusion:.3f} pd={2 * WIDTH + 0.58:.2f} ps={2 * WIDTH + 0.58:.2f}")


def vector(device, index, parameter):
    return f"@m.x{device}_{index}.msky130_fd_pr__{device}[{parameter}]"


def write_deck(corner, folder):
    section, vdd, temp = CORNERS[corner]

    # pmos runs with source and bulk at 0, so its gate and drain sweep negative
    lines = [f"gm/ID sweep {corner}", f".lib {LIBRARY} {section}", f".temp {temp}",
             "vd d 0 0", "vg g 0 0", "edp dp 0 d 0 -1", "egp gp 0 g 0 -1"]
    saves = []
    for device, (_, lengths) in DEVICES.items():
        for index, length in enumerate(lengths):
            lines.append(instance(device, index, length))
            saves += [vector(device, index, p) for p in PARAMETERS]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves)]
    for vds in drain_voltages(vdd):
        lines += [f"alter vd dc={vds}", f"dc vg 0 {vdd} 0.01",
                  f"echo progress {corner} vds={vds}",
                  f"wrdata {folder}/sweep_{vds}.txt " + " ".join(saves)]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    deck = folder / "sweep.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_sweep(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    return names, data


def build(corner):
    folder = BUILD / f"run_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(corner, folder)
    print(f"simulating {corner}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith("progress"):
            print("  " + line, flush=True)
    if result.returncode != 0:
        sys.exit(f"ngspice failed for {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    # gather one table per device and corner
    _, vdd, _ = CORNERS[corner]
    for device, (polarity, lengths) in DEVICES.items():
        rows = []
        for vds in drain_voltages(vdd):
            names, data = read_sweep(folder / f"sweep_{vds}.txt")
            column = {name: data[:, i] for i, name in enumerate(names)}
            vgs = np.abs(column[names[0]])
            for index, length in enumerate(lengths):
                value = {p: np.abs(column[vector(device, index, p)]) for p in PARAMETERS}
                current = np.maximum(value["id"], 1e-18)
                table = np.column_stack([
                    np.full_like(vgs, length), np.full_like(vgs, vds), vgs, current / WIDTH,
                    value["gm"] / current, value["gm"] / np.maximum(value["gds"], 1e-18),
                    value["gm"] / (2 * np.pi * np.maximum(value["cgg"], 1e-21)) / 1e9,
                    value["vdsat"], value["vth"], value["cgg"] / WIDTH * 1e15])
                rows.append(table[vgs > 0.05])
        path = BUILD / f"{device}_{corner}.csv"
        np.savetxt(path, np.vstack(rows), delimiter=",", fmt="%.6g",
                   header="l," + ",".join(COLUMNS), comments="")
        print(f"  wrote {path.relative_to(ROOT)}", flush=True)


def load(device, corner):
    path = BUILD / f"{device}_{corner}.csv"
    if not path.exists():
        sys.exit(f"missing {path}: run design/gmid.py first")
    data = np.loadtxt(path, delimiter=",", skiprows=1)
    return {name: data[:, i] for i, name in enumerate(["l"] + COLUMNS)}


def lookup(device, length, gm_id):
    print(f"{device} L={length} gm/ID={gm_id}")
    print(f"{'corner':8} {'vds':>6} {'vgs':>6} {'id/w uA/um':>11} {'gm/gds':>7} {'fT GHz':>7} "
          f"{'vdsat':>6} {'cgg fF/um':>9}")
    for corner in CORNERS:
        table = load(device, corner)
        for vds in np.unique(table["vds"]):
            pick = (np.abs(table["l"] - length) < 1e-6) & (table["vds"] == vds)
            if not pick.any():
                sys.exit(f"no L={length} in the {device} table, which has {DEVICES[device][1]}")
            column = {name: values[pick] for name, values in table.items()}

            # above the gm/ID peak, gm/ID falls monotonically with vgs
            start = int(np.argmax(column["gm_id"]))
            falling = {name: values[start:][::-1] for name, values in column.items()}
            if not falling["gm_id"][0] <= gm_id <= falling["gm_id"][-1]:
                print(f"{corner:8} {vds:6.3f}  gm/ID out of range "
                      f"{falling['gm_id'][0]:.1f} to {falling['gm_id'][-1]:.1f}")
                continue
            value = {name: np.interp(gm_id, falling["gm_id"], falling[name]) for name in COLUMNS}
            print(f"{corner:8} {vds:6.3f} {value['vgs']:6.3f} {value['id_w'] * 1e6:11.3f} "
                  f"{value['gm_gds']:7.1f} {value['ft_ghz']:7.2f} {value['vdsat']:6.3f} "
                  f"{value['cgg_w']:9.3f}")


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables from ngspice sweeps")
    parser.add_argument("--lookup", nargs=3, metavar=("DEVICE", "L", "GM_ID"),
                        help="print ID/W, gm/gds and fT at length L (um) and gm/ID (1/V)")
    parser.add_argument("--corner", choices=list(CORNERS), action="append",
                        help="build only this corner")
    arguments = parser.parse_args()

    if arguments.lookup:
        device, length, gm_id = arguments.lookup
        if device not in DEVICES:
            sys.exit(f"unknown device {device}")
        lookup(device, float(length), float(gm_id))
        return

    BUILD.mkdir(parents=True, exist_ok=True)
    for corner in arguments.corner or CORNERS:
        build(corner)


if __name__ == "__main__":
    main()
