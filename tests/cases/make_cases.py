#!/usr/bin/env python3
"""Command-line cases for the output measurement"""

# This script generated f3db.txt, thd.txt and atten.txt in this folder. Each file holds seven
# time points a clock period in the layout ngspice's wrdata writes: pa falls between 47 and 48 ns
# and p2 rises between 52 and 53 ns, the signals hold their sample from 48 to 52 ns and take a
# wrong value elsewhere, and the first samples carry a settling tail that the record must leave
# out.

import math
from pathlib import Path

FS = 10e6
VDD = 1.8
HERE = Path(__file__).resolve().parent


def tone(amplitude, k, n, phase_deg, m):
    return amplitude * math.cos(2 * math.pi * k * m / n + math.radians(phase_deg))


def write_case(name, periods, columns):
    # Write one wrdata file from per-period sample values
    period = 1 / FS
    names = ["time"] + list(columns) + ["pa", "p2"]
    lines = [" " + " ".join(column.ljust(15) for column in names)]
    steps = ((0.0, False, VDD, 0.0), (0.47, False, VDD, 0.0), (0.48, True, 0.0, 0.0),
             (0.52, True, 0.0, 0.0), (0.53, False, 0.0, VDD), (0.97, False, 0.0, VDD),
             (0.98, False, 0.0, 0.0))
    for m in range(periods):
        start = m * period
        held = [columns[column](m) for column in columns]
        wrong = [0.3 - value for value in held]
        for offset, holding, sample, reset in steps:
            row = [start + offset * period] + (held if holding else wrong) + [sample, reset]
            lines.append("".join(f"{value: .8e} " for value in row))
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {periods} periods")


def settling(m, skip):
    return 0.05 * math.exp(-m / 3) if m < skip else 0.0


def make_f3db():
    # Reference at bin 1, corner tones at bins 9, 10 and 11 and a stopband tone at bin 50 of 200
    n, skip = 200, 14
    gains = {1: -0.05, 9: -2.0, 10: -3.2, 11: -4.5, 50: -34.8}
    lags = {1: -5.0, 9: -50.0, 10: -60.0, 11: -70.0, 50: -200.0}
    spur = 0.1 * 10 ** (-0.05 / 20) * 10 ** (-70 / 20)

    def vin(m):
        return sum(tone(0.1, k, n, 10 * k, m) for k in gains)

    def vout(m):
        value = sum(tone(0.1 * 10 ** (gains[k] / 20), k, n, 10 * k + lags[k], m) for k in gains)
        return value + tone(spur, 37, n, 20, m) + 1e-3 + settling(m, skip)

    write_case("f3db.txt", n + skip, {"vout": vout, "vin": vin})


def make_thd():
    # Tone at bin 3 of 256, 1 Vpp, with harmonics 2, 3 and 5
    n, skip = 256, 12
    levels = {2: -72.0, 3: -65.0, 5: -80.0}

    def vout(m):
        value = tone(0.5, 3, n, 15, m)
        for h, level in levels.items():
            value += tone(0.5 * 10 ** (level / 20), 3 * h, n, 30 * h, m)
        return value + settling(m, skip)

    write_case("thd.txt", n + skip, {"vout": vout})


def make_atten():
    # Tone at bin 8 of 32 attenuated by 31.5 dB, and an image at bin 1 passed at -0.7 dB
    n, skip = 32, 11

    def vin(m):
        return tone(0.5, 8, n, 30, m) + tone(0.25, 1, n, 50, m)

    def vout(m):
        return (tone(0.5 * 10 ** (-31.5 / 20), 8, n, -100, m)
                + tone(0.25 * 10 ** (-0.7 / 20), 1, n, 20, m) + settling(m, skip))

    write_case("atten.txt", n + skip, {"vout": vout, "vin": vin})


if __name__ == "__main__":
    make_f3db()
    make_thd()
    make_atten()
