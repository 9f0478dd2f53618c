#!/usr/bin/env python3
"""The model bench: block benches and a short transistor record at one corner, then the model.

Run by signoff as a command bench from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set. It simulates the OTA bench, the transmission-gate bench, the clock generator
bench and the input-step record (benches/model_step.sp) at the corner, turns the blocks' figures
into the model's parameters, runs the real-number model on the record's input samples, fits a
second-order H(z) to the transistors' samples and to the model's in the same way, and prints the
-3 dB frequency of each. Figures: model.f3db_khz, model.f3db_tr_khz (the transistors' fit) and
model.f3db_err_pct.
"""

import argparse
import fcntl
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import fft  # noqa: E402
import synth  # noqa: E402

MODEL = ROOT / "build" / "model" / "tb_biquad"
FS = 10e6

# Capacitances of the OTA's networks, in units of one MIM unit (synth.UNIT_FF)
ADC_UNITS = 2.0 * 22.2**2 / synth.UNIT_FF      # the ADC's 22.2 um square MIM capacitor
GATE_UNITS = 200.0 / synth.UNIT_FF             # input pair, 100 um by 0.35 um in saturation
WIRE_O2_UNITS = 95.0 / synth.UNIT_FF           # integrator 2's output wiring (cells/integ2.sp, biquad.sp)
WIRE_O1_UNITS = 40.0 / synth.UNIT_FF           # integrator 1's output wiring, estimated


class BenchError(Exception):
    pass


# Decks

def expand(path, seen=()):
    """A deck's text with its .include lines replaced by the files, found from the project root
    or from the including file's folder, as signoff finds them."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        name = match.group(1).strip("'\"")
        for candidate in (ROOT / name, path.parent / name):
            if candidate.exists():
                lines += expand(candidate, seen + (path,)).splitlines()
                break
        else:
            raise BenchError(f"{path}: cannot find {name}")
    return "\n".join(lines) + "\n"


def simulate(deck, folder, header, netlist):
    """Run one deck with the corner's header and cells; its printed figures as a dict."""
    folder.mkdir(parents=True, exist_ok=True)
    body = expand(ROOT / deck).splitlines()
    text = [f"* {deck} for the model bench", f".include {header}", f".include {netlist}"] + body[1:]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(init))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{deck} failed at this corner (exit {result.returncode}); see {folder}/run.log")
    figures = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        figures[name] = float(value)
    return figures


def need(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{deck} printed no {name}")
    return figures[name]


# Parameters of the model from the block benches

def loop_share(feedback, summing, load):
    """Feedback factor over effective load of an OTA network (a unity-gain frequency per gm/C)."""
    beta = feedback / (feedback + summing)
    return beta / (load + feedback * (1.0 - beta))


def parameters(units, ota, tg, clock):
    """The model's OTA, switch and phase parameters from the OTA, transmission-gate and clock
    generator benches.

    The OTA bench measures the loop crossover of integrator 2 in its integrating phase (ugf_mhz)
    and in its holding phase (ugf_hold_mhz). Integrator 1 has the same OTA in other networks, so
    its crossovers are these scaled by feedback factor over effective load. In each integrating
    phase the switches add the charging time of the largest branch (two gates in parallel at each
    plate, Ron in all) to the loop's time constant, to first order. Each phase settles for the
    high time of its early clock (p1, p2) at the mid-rail crossings.
    """
    u = units
    gate2 = u["ce2"] * GATE_UNITS / (u["ce2"] + GATE_UNITS)
    gate1 = u["ce1"] * GATE_UNITS / (u["ce1"] + GATE_UNITS)
    share2_int = loop_share(u["cb"] + u["k6"], u["k5"] + u["k3"] + gate2, u["k4"] + ADC_UNITS + WIRE_O2_UNITS)
    share2_hold = loop_share(u["cb"], u["k3"] + u["ce2"] + GATE_UNITS, WIRE_O2_UNITS)
    share1_int = loop_share(u["ca"], u["k1"] + u["k4"] + gate1, u["k5"] + WIRE_O1_UNITS)
    share1_hold = loop_share(u["ca"], u["ce1"] + GATE_UNITS, WIRE_O1_UNITS)

    f2_int = need(ota, "ugf_mhz", "the OTA bench") * 1e6
    f2_hold = need(ota, "ugf_hold_mhz", "the OTA bench") * 1e6
    f1_int = f2_int * share1_int / share2_int
    f1_hold = f2_hold * share1_hold / share2_hold

    ron = need(tg, "ron_vcm_ohm", "the transmission-gate bench")
    unit = synth.UNIT_FF * 1e-15
    switch1 = ron * max(u["k1"], u["k4"]) * unit
    switch2 = ron * u["k5"] * unit

    return {
        "gain": 10 ** (need(ota, "a0_db", "the OTA bench") / 20),
        "slew": need(ota, "slew_vus", "the OTA bench") * 1e6,
        "tau1_int": 1 / (2 * math.pi * f1_int) + switch1,
        "tau1_hold": 1 / (2 * math.pi * f1_hold),
        "tau2_int": 1 / (2 * math.pi * f2_int) + switch2,
        "tau2_hold": 1 / (2 * math.pi * f2_hold),
        "t_phi1": need(clock, "high1_ns", "the clock generator bench") * 1e-9,
        "t_phi2": need(clock, "high2_ns", "the clock generator bench") * 1e-9,
    }


def build_model():
    """make model, once at a time: the corners run at once and may find it unbuilt (in a copy)."""
    MODEL.parent.mkdir(parents=True, exist_ok=True)
    with open(MODEL.parent / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(["make", "-s", "-C", str(ROOT), "model"], capture_output=True, text=True)
    if result.returncode != 0 or not MODEL.exists():
        raise BenchError(f"make model failed: {result.stdout.strip()[-400:]} {result.stderr.strip()[-400:]}")


def run_model(units, params, u1, folder, u2=None):
    """The model's output samples for an input record (input at the end of phi1 and phi2)."""
    if not MODEL.exists():
        raise BenchError(f"{MODEL.relative_to(ROOT)} is not built (make model)")
    folder.mkdir(parents=True, exist_ok=True)
    u2 = u1 if u2 is None else u2
    np.savetxt(folder / "model_in.txt", np.column_stack([u1, u2]), fmt="%.12e")
    args = [str(MODEL), f"+in={folder / 'model_in.txt'}", f"+out={folder / 'model_out.txt'}"]
    args += [f"+{name}={value}" for name, value in units.items()]
    args += [f"+{name}={value:.9e}" for name, value in params.items()]
    result = subprocess.run(args, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the model failed: {result.stdout.strip()} {result.stderr.strip()}")
    out = np.loadtxt(folder / "model_out.txt", ndmin=2)
    if out.shape[0] != len(u1):
        raise BenchError(f"the model wrote {out.shape[0]} samples for {len(u1)} inputs")
    return out[:, 0]


# Second-order fit and its -3 dB frequency

def fit(y, u, start):
    """y[n] + d1 y[n-1] + d2 y[n-2] = b0 u[n] + b1 u[n-1] + b2 u[n-2] + c, by least squares
    over n >= start; returns num, den and the largest residual."""
    y = np.asarray(y, dtype=float)
    u = np.asarray(u, dtype=float)
    if start < 2 or len(y) - start < 12:
        raise BenchError(f"{len(y)} samples from {start} are too few to fit six coefficients")
    rows = [[-y[n - 1], -y[n - 2], u[n], u[n - 1], u[n - 2], 1.0] for n in range(start, len(y))]
    rows = np.array(rows)
    coef, *_ = np.linalg.lstsq(rows, y[start:], rcond=None)
    residual = float(np.abs(rows @ coef - y[start:]).max())
    d1, d2, b0, b1, b2, _ = coef
    return np.array([b0, b1, b2]), np.array([1.0, d1, d2]), residual


def f3db_khz(num, den):
    poles = np.roots(den)
    if np.any(np.abs(poles) >= 1):
        raise BenchError(f"the fitted H(z) is unstable (poles {poles})")
    return synth.f3db(num, den) / 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    # the first samples hold the start from the initial condition, which at ff_hot moves the output
    # by 0.6 mV over three samples with dynamics of its own; the fit starts past them
    parser.add_argument("--start", type=int, default=5, help="first sample of the fit")
    options = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: error: {missing} is not set (run by signoff)", file=sys.stderr)
        return 1
    try:
        build_model()
        units = synth.unit_counts()
        ota = simulate("benches/ota.sp", folder / "ota", header, netlist)
        tg = simulate("benches/tg.sp", folder / "tg", header, netlist)
        clock = simulate("benches/clkgen.sp", folder / "clkgen", header, netlist)
        simulate("benches/model_step.sp", folder / "step", header, netlist)
        wave = fft.read_wave(folder / "step" / "wave.txt", ("time", "vout", "vin", "pa", "p1"))
        _, samples = fft.sample_held(wave, FS)
        params = parameters(units, ota, tg, clock)
        (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        y_model = run_model(units, params, samples["vin"], folder / "model")

        num, den, res_tr = fit(samples["vout"], samples["vin"], options.start)
        f_tr = f3db_khz(num, den)
        num, den, res_model = fit(y_model, samples["vin"], options.start)
        f_model = f3db_khz(num, den)
    except (BenchError, fft.MeasureError, synth.SynthError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    print(f"model: {len(samples['vout'])} samples held, fit from sample {options.start}; "
          f"largest residual {1e3 * res_tr:.4f} mV (transistors), {1e3 * res_model:.6f} mV (model)")
    print("model: parameters " + ", ".join(f"{k} = {v:.4g}" for k, v in params.items()))
    print(f"f3db_khz = {f_model:.6f}")
    print(f"f3db_tr_khz = {f_tr:.6f}")
    print(f"f3db_err_pct = {100 * (f_model / f_tr - 1):.6f}")
    print(f"fit_residual_mv = {1e3 * res_tr:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
