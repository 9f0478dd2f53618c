#!/usr/bin/env python3
"""Loop gain from a Tian probe"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("vx_v", "vy_v", "ip_v", "vx_i", "vy_i", "ip_i")


class LoopError(Exception):
    pass


def read_ac(path):
    """Complex columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise LoopError(f"{path}: no such file") from None
    if len(lines) < 3:
        raise LoopError(f"{path}: {max(len(lines) - 1, 0)} data rows, too few for a loop gain")
    # Drop the plot prefix ngspice puts on vectors of earlier runs (ac1.vx_v)
    header = [field.rsplit(".", 1)[-1] for field in lines[0]]
    if header[0] != "frequency":
        raise LoopError(f"{path}: the first column is '{header[0]}', not 'frequency'")
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise LoopError(f"{path}: a data row does not parse as numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise LoopError(f"{path}: rows do not match the {len(header)} names of the header")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: the data hold NaN or inf")
    columns = {"frequency": data[:, 0]}
    for name in COLUMNS:
        where = [i for i, field in enumerate(header) if field == name]
        if len(where) != 2 or where[1] != where[0] + 1:
            raise LoopError(f"{path}: '{name}' needs a real and an imaginary column")
        columns[name] = data[:, where[0]] + 1j * data[:, where[1]]
    if np.any(np.diff(columns["frequency"]) <= 0):
        raise LoopError(f"{path}: frequency does not increase")
    return columns


def return_ratio(vx_v, vy_v, ip_v, vx_i, vy_i, ip_i):
    """Loop gain of the amplifier whose output y drives the load x through the probe.

    The probe is a voltage source with V(x) - V(y) equal to its value and a current source into
    x; ip is the current from y into x. The voltage run excites the first, the current run the
    second. The driver is V(y) = -H V(x) - Zd ip and the load V(x) = Zl (ip + injected current),
    so the loop gain is H Zl / (Zl + Zd), positive at DC for negative feedback.
    """
    load = vx_v / ip_v
    det = vx_v * ip_i - ip_v * vx_i
    if np.any(det == 0):
        raise LoopError("the two probe runs are not independent")
    gain = (-vy_v * ip_i + ip_v * vy_i) / det
    driver = (vy_v * vx_i - vx_v * vy_i) / det
    return gain * load / (load + driver)


def margin(frequency, loop):
    """Unity-gain frequency and phase margin at the first downward crossing of |T| = 1."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, "
                        "below one from the start")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise LoopError(f"the loop gain stays above one up to {frequency[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1
    fraction = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    crossing = math.exp(math.log(frequency[lower])
                        + fraction * (math.log(frequency[upper]) - math.log(frequency[lower])))
    phase_at = phase[lower] + fraction * (phase[upper] - phase[lower])
    return crossing, 180.0 + phase_at


def analyse(path):
    columns = read_ac(path)
    loop = return_ratio(*(columns[name] for name in COLUMNS))
    crossing, pm = margin(columns["frequency"], loop)
    return {"deg": pm, "ugf_mhz": crossing / 1e6, "low_db": 20 * math.log10(abs(loop[0]))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin from Tian probe runs.")
    parser.add_argument("loops", nargs="+", metavar="NAME=FILE",
                        help="a figure prefix and the wrdata file of its two runs")
    parser.add_argument("--shift", action="append", default=[], metavar="NAME=OTHER",
                        help="print NAME_shift_deg, the margin difference of two loops")
    options = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    margins = {}
    try:
        for item in options.loops:
            name, _, file = item.partition("=")
            if not name or not file:
                raise LoopError(f"'{item}' is not NAME=FILE")
            result = analyse(folder / file)
            print(f"loop: {name} from {file}: {result['low_db']:.1f} dB at the lowest frequency")
            margins[name] = result["deg"]
            figures[f"{name}_deg"] = result["deg"]
            figures[f"{name}_ugf_mhz"] = result["ugf_mhz"]
            figures[f"{name}_low_db"] = result["low_db"]
        for item in options.shift:
            name, _, other = item.partition("=")
            if name not in margins or other not in margins:
                raise LoopError(f"--shift {item} names a loop that was not given")
            figures[f"{name}_shift_deg"] = abs(margins[name] - margins[other])
    except LoopError as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
