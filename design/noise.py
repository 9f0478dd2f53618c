#!/usr/bin/env python3
"""Output noise estimate of gleam-biquad"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import synth  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BAND = (1e3, 500e3)


class NoiseError(synth.SynthError):
    pass


def read_totals(path):
    """Integrated output noise of every generator from an ascii rawfile of the totals plot."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise NoiseError(f"{path}: no such file") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ascii rawfile") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != count + 1:
        raise NoiseError(f"{path}: {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise NoiseError(f"{path}: a value does not parse") from None
    return {re.sub(r"^v\((.*)\)$", r"\1", name): value for name, value in zip(names, values)}


def ota_pattern(cells, stage):
    """Names of one OTA's devices in the noise totals, from the netlist that the run simulated.

    On the schematic the OTA is instance xota of integrator STAGE, whether the integrator is a cell
    of the run's netlist or comes from the deck's includes. An extraction is flat: its OTA devices
    are those with a terminal on one of the OTA's inner nets (xota_tail, xota_foldp, ...).
    """
    try:
        lines = Path(cells).read_text().lower().splitlines()
    except FileNotFoundError:
        raise NoiseError(f"{cells}: no such file") from None
    schematic = re.compile(rf"^onoise_total\.(m\.xi{stage}\.xota\.[^.]+\.[^.]+)$")
    start = next((i for i, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", f"integ{stage}"]), None)
    if start is None:
        # not a cell of the configuration: the deck includes its schematic
        return schematic
    body = []
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            break
        body.append(line.split())
    if any(fields and fields[0] == "xota" for fields in body):
        return schematic
    names = [fields[0] for fields in body
             if len(fields) > 5 and fields[0].startswith("x") and "fet" in fields[5]
             and any(node.startswith("xota_") for node in fields[1:5])]
    if not names:
        raise NoiseError(f"{cells}: integ{stage} holds neither an instance xota nor devices on "
                         "the OTA's inner nets")
    alternatives = "|".join(re.escape(name) for name in names)
    return re.compile(rf"^onoise_total\.(m\.xi{stage}\.(?:{alternatives})\.[^.]+)$")


def ota_variance(totals, stage, pattern):
    """Thermal output noise (V^2) of one OTA's devices; CDS removes their flicker noise."""
    variance = 0.0
    devices = 0
    for name, value in totals.items():
        match = pattern.match(name)
        if not match:
            continue
        flicker = totals.get(f"{name}.1overf")
        if flicker is None:
            raise NoiseError(f"no flicker term for {match.group(1)}")
        variance += value**2 - flicker**2
        devices += 1
    if devices == 0:
        raise NoiseError(f"no device of OTA {stage} in the noise totals")
    print(f"noise: OTA {stage}: {devices} devices, {math.sqrt(variance) * 1e6:.1f} uVrms sampled at its output")
    return variance


def band_gain(units, island, fs=synth.FS):
    """Integral over the band of |output per unit charge dropped on an island each period|^2."""
    length = 4000
    response = synth.charge_response(synth.Biquad(units), island, length)
    transfer = np.abs(np.fft.rfft(response, 16 * length))
    grid = np.fft.rfftfreq(16 * length, 1 / fs)
    freqs = np.linspace(BAND[0], BAND[1], 2000)
    return float(np.trapezoid(np.interp(freqs, grid, transfer) ** 2, freqs))


def ota_noise(units, stage, variance, fs=synth.FS):
    """In-band output noise of one OTA from the variance of its sampled output noise.

    The OTA's input-referred noise at the end of the integrating phase leaves a charge error of
    the summing node's input capacitance times that noise on the integrating capacitor, and CDS
    doubles the power of white noise. The output sample itself also carries the noise once, into
    the next integrator's branch (and for integrator 2 into the filter output and k4).
    """
    u = units
    if stage == 1:
        inputs = u["k1"] + u["k4"] + u["ce1"]
        noise_gain = (u["ca"] + inputs) / u["ca"]
        retained = 2 * inputs**2 * variance / noise_gain**2 * band_gain(u, "S1")
        passed = u["k5"] ** 2 * variance * band_gain(u, "S2")
        direct = 0.0
    else:
        inputs = u["k5"] + u["k3"] + u["ce2"]
        noise_gain = (u["cb"] + u["k6"] + inputs) / (u["cb"] + u["k6"])
        retained = 2 * inputs**2 * variance / noise_gain**2 * band_gain(u, "S2")
        passed = u["k4"] ** 2 * variance * band_gain(u, "S1")
        direct = variance * (BAND[1] - BAND[0]) / (fs / 2)
    return math.sqrt((retained + passed) / (fs / 2) + direct)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    print("noise: an estimate from the thermal noise of each OTA in .noise plus sampled kT/C of "
          "every branch; ngspice has no periodic noise analysis")
    try:
        units = synth.unit_counts()
        samples = synth.ktc_samples(synth.Biquad(units))
        ktc = synth.ktc_noise(units, temp=temp)
        ktc_total = math.sqrt(sum(value**2 for value in ktc.values()))
        cells = folder / "cells.spice"
        ota1 = ota_noise(units, 1, ota_variance(read_totals(folder / "totals1.raw"), 1,
                                                ota_pattern(cells, 1)))
        ota2 = ota_noise(units, 2, ota_variance(read_totals(folder / "totals2.raw"), 2,
                                                ota_pattern(cells, 2)))
    except synth.SynthError as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    total = math.sqrt(ktc_total**2 + ota1**2 + ota2**2)
    for branch, value in ktc.items():
        count = sum(samples[branch].values())
        plural = "" if count == 1 else "s"
        print(f"noise: kT/C of {branch}: {value * 1e6:.1f} uVrms from {count} sample{plural} a period")
    figures = {"vn_uvrms": total * 1e6, "ktc_uvrms": ktc_total * 1e6,
               "ota1_uvrms": ota1 * 1e6, "ota2_uvrms": ota2 * 1e6}
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
