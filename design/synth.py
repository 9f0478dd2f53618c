#!/usr/bin/env python3
"""Low-Q biquad synthesis"""

import argparse
import itertools
import math
import re
import sys
from pathlib import Path

import numpy as np

FS = 10e6
FC = 500e3
UNIT_FF = 2.0 * (4.5 + 0.15) ** 2
KT = 1.380649e-23 * 300.15

ROOT = Path(__file__).resolve().parent.parent
ARRAYS = {1: ROOT / "cells" / "arrays1.sp", 2: ROOT / "cells" / "arrays2.sp"}
BENCH_UNITS = ROOT / "benches" / "units.sp"

# A branch's kT/C charge lands on the integrating island. The charge that C_E holds short sits on
# G, and S keeps the complement, which the short to G carried until it opened.
NOISE_LANDING = {"k1": {"S1": 1.0}, "k4": {"S1": 1.0}, "ce1": {"S1": 1.0, "G1": -1.0},
                 "k5": {"S2": 1.0}, "k6": {"S2": 1.0}, "ce2": {"S2": 1.0, "G2": -1.0}}


class SynthError(Exception):
    pass


def unit_counts(paths=None):
    """Units of every array, counted from the generated netlists."""
    counts = {}
    for path in paths or ARRAYS.values():
        current = None
        for line in Path(path).read_text().splitlines():
            head = re.match(r"\.subckt\s+array_(\w+)", line)
            if head:
                current = head.group(1)
                counts[current] = 0
            elif line.startswith(".ends"):
                current = None
            elif current and line.startswith("xu"):
                counts[current] += 1
    missing = {"ca", "k1", "k4", "ce1", "cb", "k5", "k6", "k3", "ce2"} - set(counts)
    if missing:
        raise SynthError(f"no array for {', '.join(sorted(missing))} in the netlists")
    return counts


def target(fs=FS, fc=FC):
    """Prewarped bilinear Butterworth: K (1 + z^-1)^2 / (1 + a1 z^-1 + a2 z^-2)."""
    omega = math.tan(math.pi * fc / fs)
    den = 1 + math.sqrt(2) * omega + omega**2
    k = omega**2 / den
    a1 = 2 * (omega**2 - 1) / den
    a2 = (1 - math.sqrt(2) * omega + omega**2) / den
    return omega, k, a1, a2


def coefficients(k, a1, a2):
    """Low-Q biquad design equations, denominator scaled to a constant term of 1."""
    b2, b1 = 1 / a2, a1 / a2
    n2 = n0 = k / a2
    n1 = 2 * k / a2
    return {
        "k3": n0,
        "k2": n2 - n0,
        "k1k5": n0 + n1 + n2,
        "k6": b2 - 1,
        "k4k5": 1 + b1 + b2,
    }


class Biquad:
    """Charge equations of the two CDS integrators, phase by phase.

    Every capacitor has one plate on an island node (S or G) in some phase and the other on a
    driven node (vin, vcm, O1, O2). Each OTA drives its output so that V(G) = vos - V(O)/A, with G
    on the inverting input of that side. Integrator 1 integrates in phi2, integrator 2 in phi1.
    """

    def __init__(self, units, gain=(math.inf, math.inf), offset=(0.0, 0.0), cds=True,
                 settling=(0.0, 0.0), parasitic=None):
        self.units = dict(units)
        self.gain = gain
        self.offset = offset
        self.settling = settling
        u = self.units
        vs = {1: "vcm", 2: "vcm"}

        # plates: (units, island-side node per phase, driven-side node per phase)
        plates = {
            "ca": (u["ca"], {1: "S1", 2: "S1"}, {1: "O1", 2: "O1"}),
            "k1": (u["k1"], {1: "vcm", 2: "S1"}, {1: "vin", 2: "vcm"}),
            "k4": (u["k4"], {1: "vcm", 2: "S1"}, {1: "-O2", 2: "vcm"}),
            "cb": (u["cb"], {1: "S2", 2: "S2"}, {1: "O2", 2: "O2"}),
            "k5": (u["k5"], {1: "S2", 2: "vcm"}, {1: "vcm", 2: "O1"}),
            "k6": (u["k6"], {1: "S2", 2: "vcm"}, {1: "O2", 2: "vcm"}),
            "k3": (u["k3"], {1: "S2", 2: "S2"}, {1: "-vin", 2: "-vin"}),
        }
        if cds:
            plates["ce1"] = (u["ce1"], {1: "G1", 2: "G1"}, {1: "vcm", 2: "S1"})
            plates["ce2"] = (u["ce2"], {1: "G2", 2: "G2"}, {1: "S2", 2: "vcm"})
            self.alias = {1: {"G1": "S1"}, 2: {"G2": "S2"}}
        else:
            self.alias = {phase: {"G1": "S1", "G2": "S2"} for phase in (1, 2)}
        self.plates = plates
        caps = list(plates.values())
        for node, value in (parasitic or {}).items():
            caps.append((value, {1: node, 2: node}, dict(vs)))
        self.caps = caps

    def _node(self, name, phase):
        return self.alias[phase].get(name, name)

    def _value(self, name, volts):
        if name.startswith("-"):
            return -volts[name[1:]]
        return volts[name]

    def _solve(self, phase, charges, vin, fixed=None):
        """Node voltages of one phase from the charges its islands carry in.

        With fixed = {output: volts}, that output is held instead of settled by its amplifier.
        """
        fixed = fixed or {}
        islands = sorted({self._node(n, phase) for n in ("S1", "G1", "S2", "G2")})
        unknowns = islands + ["O1", "O2"]
        index = {name: i for i, name in enumerate(unknowns)}
        size = len(unknowns)
        matrix = np.zeros((size, size))
        rhs = np.zeros(size)

        # charge conservation on every island
        for row, island in enumerate(islands):
            rhs[row] = charges.get(island, 0.0)
            for c, top, bottom in self.caps:
                if self._node(top[phase], phase) != island:
                    continue
                matrix[row, index[island]] += c
                other = bottom[phase]
                sign = -1.0 if other.startswith("-") else 1.0
                other = other.lstrip("-")
                if other == "vin":
                    rhs[row] += c * sign * vin
                elif other in index:
                    matrix[row, index[other]] -= c * sign

        # amplifiers: V(G) + V(O)/A = vos
        for row, (gate, out, gain, vos) in enumerate(
                (("G1", "O1", self.gain[0], self.offset[0]),
                 ("G2", "O2", self.gain[1], self.offset[1])), start=len(islands)):
            if out in fixed:
                matrix[row, index[out]] = 1.0
                rhs[row] = fixed[out]
                continue
            matrix[row, index[self._node(gate, phase)]] = 1.0
            matrix[row, index[out]] = 0.0 if math.isinf(gain) else 1.0 / gain
            rhs[row] = vos
        solution = np.linalg.solve(matrix, rhs)
        volts = {name: solution[i] for name, i in index.items()}
        for name in ("S1", "G1", "S2", "G2"):
            volts[name] = volts[self._node(name, phase)]
        volts["vcm"] = 0.0
        volts["vin"] = vin
        return volts

    def _charges(self, volts, phase_before, phase_after):
        """Charge each island of the next phase carries in from the plates that form it."""
        charges = {}
        for c, top, bottom in self.caps:
            island = self._node(top[phase_after], phase_after)
            if island not in ("S1", "G1", "S2", "G2"):
                continue
            before = self._value(top[phase_before], volts) - self._value(bottom[phase_before], volts)
            charges[island] = charges.get(island, 0.0) + c * before
        return charges

    def run(self, u1, u2=None):
        """Outputs at the end of phi1 (V2) and at the end of phi2 (V1) for input sequences.

        u1[n] is the input at the end of phi1 of period n, u2[n] at the end of phi2.
        """
        u1 = np.asarray(u1, dtype=float)
        u2 = np.zeros_like(u1) if u2 is None else np.asarray(u2, dtype=float)
        volts = {name: 0.0 for name in ("S1", "G1", "S2", "G2", "O1", "O2", "vin", "vcm")}
        volts["G1"], volts["G2"] = self.offset
        volts["S1"], volts["S2"] = self.offset
        phase = 2
        out2 = np.zeros(len(u1))
        out1 = np.zeros(len(u1))
        for n in range(len(u1)):
            for nxt, vin in ((1, u1[n]), (2, u2[n])):
                charges = self._charges(volts, phase, nxt)
                settled = self._solve(nxt, charges, vin)
                # incomplete linear settling of the integrating output
                eps = self.settling[0 if nxt == 2 else 1]
                if eps:
                    out = "O1" if nxt == 2 else "O2"
                    other = "O2" if nxt == 2 else "O1"
                    frozen = self._solve(nxt, charges, vin, {out: volts[out], other: settled[other]})
                    settled = {name: frozen[name] + (1 - eps) * (settled[name] - frozen[name])
                               for name in settled}
                volts, phase = settled, nxt
                if nxt == 1:
                    out2[n] = volts["O2"]
                else:
                    out1[n] = volts["O1"]
        return out2, out1


def identify(impulse):
    """Second-order H(z) = (n0 + n1 z^-1 + n2 z^-2) / (1 + d1 z^-1 + d2 z^-2) from an impulse response."""
    h = np.asarray(impulse)
    rows = [[-h[n - 1], -h[n - 2]] for n in range(3, len(h))]
    d1, d2 = np.linalg.lstsq(np.array(rows), h[3:], rcond=None)[0]
    n0 = h[0]
    n1 = h[1] + d1 * h[0]
    n2 = h[2] + d1 * h[1] + d2 * h[0]
    return np.array([n0, n1, n2]), np.array([1.0, d1, d2])


def response(num, den, freqs, fs=FS):
    z = np.exp(-2j * np.pi * np.asarray(freqs) / fs)
    return np.polyval(num[::-1], z) / np.polyval(den[::-1], z)


def f3db(num, den, fs=FS):
    """-3.0103 dB point against the 50 kHz gain, by bisection on the exact response."""
    ref = abs(response(num, den, [50e3], fs)[0])
    low, high = 50e3, fs / 2
    for _ in range(200):
        mid = 0.5 * (low + high)
        if 20 * math.log10(abs(response(num, den, [mid], fs)[0]) / ref) > -3.0103:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def pole_q(den):
    """Q of the poles, mapped back through the bilinear transform."""
    poles = np.roots(den)
    s = (poles - 1) / (poles + 1)
    return abs(s[0]) / (-2 * s[0].real)


def closed_form(u):
    """The low-Q biquad's H(z) in z^-1 for unit counts u (k2 = 0)."""
    k1, k4 = u["k1"] / u["ca"], u["k4"] / u["ca"]
    k5, k6, k3 = u["k5"] / u["cb"], u["k6"] / u["cb"], u["k3"] / u["cb"]
    lead = 1 + k6
    num = np.array([k3, k1 * k5 - 2 * k3, k3]) / lead
    den = np.array([1.0, (k4 * k5 - k6 - 2) / lead, 1 / lead])
    return num, den


def swing(u, points=4000):
    """Peak gains of V1 and V2 over 0 to fs/2 from the charge equations."""
    model = Biquad(u)
    impulse = np.zeros(400)
    impulse[0] = 1.0
    v2, v1 = model.run(impulse)
    spectrum = lambda h: np.abs(np.fft.rfft(h, 8 * points))
    return spectrum(v1).max(), spectrum(v2).max()


def ktc_samples(model):
    """kT/C samples of every capacitor at the end of each phase, from its charge islands.

    The edge that ends a phase samples a capacitor when it moves one of its plates to another node,
    so that the charge the switches left on it is frozen. A capacitor that is alone on an island
    during the phase is not sampled at its end, because the island has held its charge since it
    was formed, and the next short of that island sets the charge again.
    """

    # find the nodes of both plates, shorts included
    def nodes(name, phase):
        _, top, bottom = model.plates[name]
        return model._node(top[phase], phase), model._node(bottom[phase].lstrip("-"), phase)

    # find an island that holds this capacitor and no other
    def alone(name, phase):
        islands = {model._node(node, phase) for node in ("S1", "G1", "S2", "G2")}
        for island in islands.intersection(nodes(name, phase)):
            sharing = [other for other in model.plates if island in nodes(other, phase)]
            if sharing == [name]:
                return True
        return False

    # count each edge that moves a plate of a capacitor whose charge the switches set
    samples = {}
    for name in model.plates:
        samples[name] = {}
        for phase, after in ((1, 2), (2, 1)):
            moved = nodes(name, phase) != nodes(name, after)
            samples[name][phase] = int(moved and not alone(name, phase))
    return samples


def ktc_noise(u, temp=300.15, band=(1e3, 500e3), fs=FS):
    """Output noise of every switched branch from sampled kT/C, counted from its charge islands."""
    kt = 1.380649e-23 * temp
    unit = UNIT_FF * 1e-15
    freqs = np.linspace(band[0], band[1], 2000)
    length = 4000
    result = {}

    # check that every sampled capacitor has its landing
    samples = ktc_samples(Biquad(u))
    sampled = {name for name, count in samples.items() if sum(count.values())}
    if sampled != set(NOISE_LANDING):
        raise SynthError(f"kT/C samples on {', '.join(sorted(sampled))}, "
                         f"noise landings for {', '.join(sorted(NOISE_LANDING))}")

    # inject a unit charge once and follow it to the output
    for branch, islands in NOISE_LANDING.items():
        model = Biquad(u)
        gain = charge_response(model, islands, length)
        transfer = np.abs(np.fft.rfft(gain, 16 * length))
        grid = np.fft.rfftfreq(16 * length, 1 / fs)
        band_gain = np.interp(freqs, grid, transfer) ** 2
        # each kT/C sample of a branch of C units adds a charge variance of kT C
        variance = sum(samples[branch].values()) * kt * u[branch] * unit / (unit**2)
        psd = variance / (fs / 2)
        # a differential output of two sides with independent noise doubles the variance
        result[branch] = math.sqrt(2 * psd * np.trapezoid(band_gain, freqs))
    return result


def charge_response(model, island, length):
    """Output (V2 at the end of phi1, differential) per unit charge dropped once on an island, or on
    the islands of a dict in its proportions, as the integrating phase of their integrator begins."""
    landing = {island: 1.0} if isinstance(island, str) else island
    response_ = np.zeros(length)
    volts = {name: 0.0 for name in ("S1", "G1", "S2", "G2", "O1", "O2", "vin", "vcm")}
    phase = 2
    for n in range(length):
        for nxt in (1, 2):
            charges = model._charges(volts, phase, nxt)
            for name, charge in landing.items():
                if n == 0 and name.endswith("1") == (nxt == 2):
                    charges[name] = charges.get(name, 0.0) + charge
            volts = model._solve(nxt, charges, 0.0)
            phase = nxt
            if nxt == 1:
                response_[n] = volts["O2"]
    return response_


def search(coeff, split, branch, swing_ratio=(0.9, 1.1), fc_tol=0.003, q_tol=0.005):
    """Smallest array with k1 = k4 of at least branch units whose rounded ratios keep fc and Q
    within tolerance; k3 is one unit, so C_B sits near 1/k3 units."""
    q0 = 1 / math.sqrt(2)
    best = []
    for k1 in range(branch, branch + 3):
        centre = k1 / split
        for ca in range(int(0.85 * centre), int(1.15 * centre) + 2):
            for cb in range(int(0.85 / coeff["k3"]), int(1.15 / coeff["k3"]) + 2):
                k5_centre = coeff["k4k5"] * ca / k1 * cb
                k6_centre = coeff["k6"] * cb
                for k5, k6 in itertools.product(range(int(0.85 * k5_centre), int(1.15 * k5_centre) + 2),
                                                range(int(0.9 * k6_centre), int(1.1 * k6_centre) + 2)):
                    u = {"ca": ca, "k1": k1, "k4": k1, "cb": cb, "k5": k5, "k6": k6, "k3": 1}
                    num, den = closed_form(u)
                    q_error = pole_q(den) / q0 - 1
                    if abs(q_error) > q_tol:
                        continue
                    fc_error = f3db_fast(num, den) / FC - 1
                    if abs(fc_error) > fc_tol:
                        continue
                    best.append((ca + 2 * k1 + cb + k5 + k6 + 1, abs(fc_error), u, fc_error, q_error))
    best.sort(key=lambda row: (row[0], row[1]))
    for total, _, u, fc_error, q_error in best:
        v1, v2 = swing({**u, "ce1": 8, "ce2": 8})
        if swing_ratio[0] <= v1 / v2 <= swing_ratio[1]:
            return u, fc_error, q_error, v1 / v2, total
    raise SystemExit("synth: no unit array meets the rounding tolerances")


def f3db_fast(num, den):
    freqs = np.linspace(300e3, 800e3, 5001)
    ref = abs(response(num, den, [50e3])[0])
    gains = 20 * np.log10(np.abs(response(num, den, freqs)) / ref)
    i = np.argmax(gains < -3.0103)
    if i == 0:
        return math.nan
    return float(np.interp(-3.0103, [gains[i], gains[i - 1]], [freqs[i], freqs[i - 1]]))


def write_arrays(u, paths=ARRAYS):
    names = {
        1: {"ca": "integrating capacitor", "k1": "input branch",
            "k4": "feedback branch from the filter output", "ce1": "CDS capacitor"},
        2: {"cb": "integrating capacitor", "k5": "branch from integrator 1",
            "k6": "damping branch", "k3": "unswitched input branch", "ce2": "CDS capacitor"},
    }
    for stage, path in paths.items():
        lines = [f"* capacitor arrays of integrator {stage}",
                 "* Generated by design/synth.py --write from its unit counts; edit the script, not this file.",
                 "* Every unit is its own cap_mim_m3_1 instance, top plate (first node) on top."]
        for key, about in names[stage].items():
            lines += ["", f"* {about}, {u[key]} units", f".subckt array_{key} top bottom"]
            lines += [f"xu{i + 1} top bottom sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5" for i in range(u[key])]
            lines.append(".ends")
        path.write_text("\n".join(lines) + "\n")
        print(f"wrote {path.relative_to(ROOT)}")

    # unit counts for the benches' DC paths
    lines = ["* unit counts of the capacitor arrays",
             "* Generated by design/synth.py --write; edit the script, not this file.",
             ".param " + " ".join(f"n_{key}={value}" for key, value in u.items())]
    BENCH_UNITS.write_text("\n".join(lines) + "\n")
    print(f"wrote {BENCH_UNITS.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="write cells/arrays.sp")
    parser.add_argument("--ce1", type=int, default=24,
                        help="CDS capacitor units of integrator 1, set by the offset of gate charge on G1")
    parser.add_argument("--ce2", type=int, default=8, help="CDS capacitor units of integrator 2")
    parser.add_argument("--branch", type=int, default=20,
                        help="fewest units of k1 and k4, set by the offset of switch charge on S1")
    args = parser.parse_args()

    # target
    ideal = target()
    omega, k, a1, a2 = ideal
    print(f"target: Omega = {omega:.6f}, K = {k:.7f}, a1 = {a1:.6f}, a2 = {a2:.6f}")
    coeff = coefficients(k, a1, a2)
    print("coefficients: " + ", ".join(f"{name} = {value:.6f}" for name, value in coeff.items()))

    # check the phasing's charge equations against the target
    split = 0.25
    exact = {"ca": 1 / split, "k1": 1.0, "k4": 1.0, "cb": 1.0,
             "k5": coeff["k4k5"] / split, "k6": coeff["k6"], "k3": coeff["k3"], "ce1": 1.0, "ce2": 1.0}
    impulse = np.zeros(60)
    impulse[0] = 1.0
    rng = np.random.default_rng(1)
    v2, _ = Biquad(exact).run(impulse, rng.normal(size=60))
    num, den = identify(v2)
    want_num = np.array([k, 2 * k, k])
    want_den = np.array([1.0, a1, a2])
    error = max(np.abs(num - want_num).max(), np.abs(den - want_den).max())
    print(f"charge equations: H(z) num = {np.round(num, 7)}, den = {np.round(den, 7)}, "
          f"largest coefficient error {error:.1e}")
    if error > 1e-9:
        sys.exit("synth: the phasing does not give the target H(z)")

    # split k1 k5 and k4 k5 for equal peaks at V1 and V2
    v1_peak, v2_peak = swing(exact)
    split_equal = split * v2_peak / v1_peak
    print(f"equal swing: k1 = k4 = {split_equal:.6f}, k5 = {coeff['k4k5'] / split_equal:.6f}")

    # scale and round
    units, fc_error, q_error, ratio, total = search(coeff, split_equal, args.branch)
    units["ce1"], units["ce2"] = args.ce1, args.ce2
    print("units: " + ", ".join(f"{name} = {value}" for name, value in units.items()))
    print(f"rounding: fc {100 * fc_error:+.3f} %, Q {100 * q_error:+.3f} %, "
          f"V1/V2 peak {ratio:.3f}, {total} units a side without CDS")
    num, den = closed_form(units)
    ref = abs(response(num, den, [50e3])[0])
    for freq in (50e3, 117.1875e3, 500e3, 2.5e6):
        gain = 20 * math.log10(abs(response(num, den, [freq])[0]))
        print(f"response at {freq / 1e3:g} kHz: {gain:.4f} dB")
    print(f"f3db of the rounded array: {f3db(num, den) / 1e3:.3f} kHz (ref {20 * math.log10(ref):.4f} dB)")

    # kT/C of every branch
    noise = ktc_noise(units)
    for branch, value in noise.items():
        print(f"kT/C {branch}: {value * 1e6:.1f} uVrms differential, 1 kHz to 500 kHz")
    print(f"kT/C total: {math.sqrt(sum(v * v for v in noise.values())) * 1e6:.1f} uVrms")

    if args.write:
        write_arrays(units)


if __name__ == "__main__":
    main()
