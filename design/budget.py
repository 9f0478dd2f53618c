#!/usr/bin/env python3
"""Error budget of gleam-biquad"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import synth  # noqa: E402

PHASE_NS = 44.0
MIM_SIGMA = 0.0047
UNIT_SIDE_UM = 4.5 + 0.15
COX_FF_UM2 = 3.9 * 8.854e-3 / 4.148e-3
AVT_MV_UM = {"nfet_01v8_lvt": 5.456, "pfet_01v8_lvt": 10.89}
GATE = {"nfet_01v8_lvt": (4.0, 0.15), "pfet_01v8_lvt": (8.0, 0.35)}
MISMATCH_DRAWS = 400

# gate units whose charge lands on each summing node every period, per side
SUMMING_NODE_GATES = {
    "S1": {"k1 to S1": 2, "k4 to S1": 2, "k1 top plate to vcm": 1, "k4 top plate to vcm": 1,
           "C_E to S1": 1, "C_E to vcm": 1, "S1 to G1": 1},
    "S2": {"k5 to S2": 2, "k6 to S2": 2, "k5 top plate to vcm": 1, "k6 top plate to vcm": 1,
           "C_E to S2": 1, "C_E to vcm": 1, "S2 to G2": 1},
}


def figures_from_log(path, names):
    """The named "name = number" figures of a bench's run.log."""
    text = Path(path).read_text()
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match:
            raise synth.SynthError(f"{path}: no figure {name}")
        found[name] = float(match.group(1))
    return found


def response_db(model, freqs, length=600):
    impulse = np.zeros(length)
    impulse[0] = 1.0
    v2, _ = model.run(impulse)
    n = np.arange(length)
    return np.array([20 * math.log10(abs(np.sum(v2 * np.exp(-2j * np.pi * f / synth.FS * n))))
                     for f in freqs])


def corner_and_gain(model):
    """-3 dB frequency against the 50 kHz gain, and the 50 kHz gain, from the charge equations."""
    freqs = np.linspace(400e3, 600e3, 401)
    gains = response_db(model, np.concatenate(([50e3], freqs)))
    reference, curve = gains[0], gains[1:] - gains[0]
    i = int(np.argmax(curve < -10 * math.log10(2)))
    corner = np.interp(-10 * math.log10(2), [curve[i], curve[i - 1]], [freqs[i], freqs[i - 1]])
    return corner, reference


def main():
    parser = argparse.ArgumentParser(description="Predicted fc, gain and offset errors.")
    parser.add_argument("--ota-log", required=True, help="run.log of the ota bench at the corner")
    parser.add_argument("--tg-log", required=True, help="run.log of the tg bench at the corner")
    parser.add_argument("--source-ohm", type=float, default=100.0)
    parser.add_argument("--gate-ff", type=float, default=240.0,
                        help="OTA input capacitance on G1, fF (from the CDS voltage step in a DC run)")
    args = parser.parse_args()

    try:
        ota = figures_from_log(args.ota_log, ("a0_db", "ugf_mhz", "settle_ns"))
        ron = figures_from_log(args.tg_log, ("ron_max_ohm",))["ron_max_ohm"]
        units = synth.unit_counts()
    except (OSError, synth.SynthError) as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    gain = 10 ** (ota["a0_db"] / 20)
    print(f"budget: units {units}")
    print(f"budget: OTA gain {ota['a0_db']:.1f} dB, loop crossover {ota['ugf_mhz']:.1f} MHz, "
          f"0.1 % settling {ota['settle_ns']:.1f} ns; gate on-resistance up to {ron:.0f} ohm")

    # ideal response of the rounded array, and the exact design
    _, k, a1, a2 = synth.target()
    ideal_fc, ideal_gain = corner_and_gain(synth.Biquad(units))
    rows = [("rounding to whole units", 100 * (ideal_fc / synth.FC - 1), ideal_gain)]

    # finite OTA gain, with and without CDS
    for label, cds in (("finite gain, with CDS", True), ("finite gain, without CDS", False)):
        fc, level = corner_and_gain(synth.Biquad(units, gain=(gain, gain), cds=cds))
        rows.append((label, 100 * (fc / ideal_fc - 1), level - ideal_gain))

    # finite bandwidth: linear settling left after the integrating phase
    eps = math.exp(-2 * math.pi * ota["ugf_mhz"] * 1e6 * PHASE_NS * 1e-9)
    fc, level = corner_and_gain(synth.Biquad(units, settling=(eps, eps)))
    rows.append((f"settling, {eps:.1e} left", 100 * (fc / ideal_fc - 1), level - ideal_gain))

    # sampling through the gates and the source: the largest branch on two gates a side
    worst = 0.0
    for key, gates in (("k1", 2), ("k4", 2), ("k5", 2), ("k6", 2)):
        farad = units[key] * synth.UNIT_FF * 1e-15
        tau = (ron / gates + ron + (args.source_ohm if key == "k1" else 0.0)) * farad
        worst = max(worst, tau)
    left = math.exp(-PHASE_NS * 1e-9 / worst)
    fc, level = corner_and_gain(synth.Biquad(units, settling=(left, left)))
    rows.append((f"gate RC {worst * 1e9:.2f} ns, {left:.1e} left", 100 * (fc / ideal_fc - 1),
                 level - ideal_gain))

    # capacitor mismatch against unit area, fixed seed
    sigma = MIM_SIGMA / UNIT_SIDE_UM
    rng = np.random.default_rng(7)
    fcs, levels = [], []
    for _ in range(MISMATCH_DRAWS):
        drawn = {key: value + sigma * math.sqrt(value) * rng.normal() for key, value in units.items()}
        fc, level = corner_and_gain(synth.Biquad(drawn))
        fcs.append(100 * (fc / ideal_fc - 1))
        levels.append(level - ideal_gain)
    rows.append((f"MIM mismatch, 3 sigma of {MISMATCH_DRAWS} draws",
                 3 * float(np.std(fcs)), 3 * float(np.std(levels))))

    print()
    print(f"{'source':<44} {'fc error %':>11} {'gain at 50 kHz dB':>18}")
    for label, fc_error, level in rows:
        print(f"{label:<44} {fc_error:>+11.3f} {level:>+18.4f}")
    fc_total = sum(abs(row[1]) for row in rows if "without CDS" not in row[0])
    gain_total = sum(abs(row[2]) for row in rows if "without CDS" not in row[0])
    print(f"{'sum of magnitudes (CDS)':<44} {fc_total:>11.3f} {gain_total:>18.4f}")

    # offset from gate charge mismatch on the summing nodes, divided by the branch that balances it
    def gate_sigma_fc(units_on_node):
        total = 0.0
        for device, (width, length) in GATE.items():
            per_gate = COX_FF_UM2 * AVT_MV_UM[device] * math.sqrt(width * length) * 1e-3
            total += units_on_node * (per_gate / 2) ** 2
        return math.sqrt(total)

    # At DC integrator 1 balances k1 vin against k4 vout, so charge on S1 moves the output by
    # itself over C_k4, and charge the S1-G1 gate leaves on G1 shifts the CDS voltage, which
    # acts on S1 through k1 + k4, twice over C_k4. Charge on S2 only moves v1.
    print()
    count = sum(SUMMING_NODE_GATES["S1"].values())
    charge_s = math.sqrt(2) * gate_sigma_fc(count)
    from_s = charge_s / (units["k4"] * synth.UNIT_FF) * 1e3
    charge_g = math.sqrt(2) * gate_sigma_fc(1)
    from_g = 2 * charge_g / (units["ce1"] * synth.UNIT_FF + args.gate_ff) * 1e3
    print(f"offset from {count} gate units a side on S1: {charge_s:.3f} fC differential over k4 "
          f"({units['k4']} units), sigma {from_s:.2f} mV")
    print(f"offset from the S1-G1 gate on G1: {charge_g:.3f} fC differential over C_E "
          f"({units['ce1']} units) and {args.gate_ff:.0f} fF of OTA input, sigma {from_g:.2f} mV")
    sigma_mv = math.hypot(from_s, from_g)
    print(f"predicted offset: sigma {sigma_mv:.2f} mV, 3 sigma {3 * sigma_mv:.2f} mV "
          "(half of every gate's channel charge assumed on the node)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
