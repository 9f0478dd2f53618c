#!/usr/bin/env python3
"""Records too long for CI, run on the real-number model.

The model's parameters come from a sign-off run's model bench (params.json in each corner's run
folder), so the records take the block benches' figures of that run. Writes doc/model_records.rst
and, with --plots, the datasheet's model curves as PNG files.

Records: the response from 1 kHz to 5 MHz and of tones near 10 and 20 MHz, which the input
sampler folds into the band; THD at 117.1875 kHz against amplitude; fc and the 50 kHz gain over
1,000 draws of unit mismatch; two filters in cascade as a fourth-order channel filter.
"""

import argparse
import json
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fft  # noqa: E402
import synth  # noqa: E402

FS = synth.FS
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
# one MIM unit's relative sigma: the kit's sw_mm_cmim (4.7e-3) over the square root of its area in
# um^2 (4.5 um square), as models_capacitors.spice draws it
UNIT_SIGMA = 4.7e-3 / 4.5
SEED = 1


def load_params(run, corner):
    path = Path(run) / "spec" / "model" / corner / "params.json"
    if not path.exists():
        raise SystemExit(f"model_records: {path} does not exist (run the model bench first)")
    return json.loads(path.read_text())


def response(units, params, work, length=1 << 15, amplitude=1e-3):
    """Frequency response of the model from its response to a small impulse (no slewing)."""
    x = np.zeros(length)
    x[0] = amplitude
    y = bench.run_model(units, params, x, work)
    return np.fft.rfft(y / amplitude), np.fft.rfftfreq(length, 1 / FS)


def gain_at(spectrum, grid, freqs):
    """Gain of tones at freqs, folded by the input sampler into 0 to fs/2."""
    folded = np.abs((np.asarray(freqs) + FS / 2) % FS - FS / 2)
    return np.interp(folded, grid, np.abs(spectrum))


def f3db_exact(units, params, work, length=600, amplitude=1e-3):
    """-3 dB frequency of the second-order H(z) that the model's impulse response follows."""
    x = np.zeros(length)
    x[0] = amplitude
    y = bench.run_model(units, params, x, work) / amplitude
    return synth.f3db(*synth.identify(y))


def f3db_of(spectrum, grid):
    """-3 dB frequency read off a response on a grid (for the cascade, which is fourth order)."""
    db = 20 * np.log10(np.abs(spectrum) / np.interp(50e3, grid, np.abs(spectrum)))
    above = np.flatnonzero((grid > 50e3) & (db < -10 * math.log10(2)))
    i = above[0]
    return float(np.interp(-10 * math.log10(2), [db[i], db[i - 1]], [grid[i], grid[i - 1]]))


def thd_record(units, params, work, vpp, settle=400, count=256, bin_=3):
    t = np.arange(settle + count) / FS
    freq = bin_ * FS / count
    x = vpp / 2 * np.sin(2 * math.pi * freq * t)
    y = bench.run_model(units, params, x, work)[-count:]
    spectrum = fft.amplitude_spectrum(y)
    power = sum(spectrum[b] ** 2 for b in set(fft.harmonic_bins(bin_, count).values()))
    # below -200 dBc a record's harmonics are rounding, which is reported as None, not as a number
    thd = 10 * math.log10(power) - 20 * math.log10(spectrum[bin_]) if power > 0 else -math.inf
    return thd if thd > -200 else None


def mismatch(units, params, work, draws, length=1 << 13):
    """fc and 50 kHz gain of the model with each array drawn as a sum of mismatched units; each
    side's arrays drawn apart and averaged, as the differential circuit averages them."""
    rng = np.random.default_rng(SEED)
    fcs, gains = [], []
    for _ in range(draws):
        drawn = {}
        for name, count in units.items():
            sides = [count + UNIT_SIGMA * math.sqrt(count) * rng.standard_normal() for _ in range(2)]
            drawn[name] = float(np.mean(sides))
        fcs.append(f3db_exact(drawn, params, work))
        spectrum, grid = response(drawn, params, work, length)
        gains.append(20 * math.log10(np.interp(50e3, grid, np.abs(spectrum))))
    return np.array(fcs), np.array(gains)


def cascade(units, params, work, length=1 << 17, amplitude=1e-3):
    """Two filters in series: the second samples the first's held output at the end of phi1."""
    x = np.zeros(length)
    x[0] = amplitude
    first = bench.run_model(units, params, x, work)
    second = bench.run_model(units, params, first, work)
    return np.fft.rfft(second / amplitude), np.fft.rfftfreq(length, 1 / FS)


def plots(run, title, results, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # magnitude response: model lines at every corner, transistor points from the run
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, r in results.items():
        grid, spectrum = r["grid"], r["spectrum"]
        keep = (grid >= 1e3) & (grid <= 5e6)
        ax.semilogx(grid[keep], 20 * np.log10(np.abs(spectrum[keep])), lw=1, label=f"model {corner}")
    for corner in results:
        log = Path(run) / "spec" / "f3db" / corner / "post.log"
        if log.exists():
            figures = dict(line.split(" = ") for line in log.read_text().splitlines() if " = " in line)
            points = [(50e3, float(figures["gain_ref_db"]))]
            points += [(f, float(figures[f"gain_bin{b}_db"]) + float(figures["gain_ref_db"]))
                       for b, f in ((9, 450e3), (10, 500e3), (11, 550e3))]
            points.append((2.5e6, -float(figures["atten_db"])))
            ax.plot(*zip(*points), "o", ms=4, label=f"transistors {corner}")
    ax.set_ylim(-60, 5)
    ax.set_xlabel("input frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    ax.set_title(f"Magnitude response: model lines, transistor points; {title}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "response.png")
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/gleam_biquad",
                        help="sign-off output folder whose model bench gave the parameters")
    parser.add_argument("--title", required=True, help="the run named in the report")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--out", default="doc/model_records.rst")
    parser.add_argument("--plots", help="folder for the PNG curves")
    args = parser.parse_args()

    units = synth.unit_counts()
    results = {}
    with tempfile.TemporaryDirectory() as tmp:
        work = Path(tmp)
        for corner in CORNERS:
            params = load_params(args.run, corner)
            spectrum, grid = response(units, params, work)
            image_freqs = {"9.6875 MHz": 9.6875e6, "10.3125 MHz": 10.3125e6,
                           "19.6875 MHz": 19.6875e6, "20.3125 MHz": 20.3125e6}
            r = {"params": params, "spectrum": spectrum, "grid": grid,
                 "f3db_khz": f3db_exact(units, params, work) / 1e3,
                 "gain_50k_db": 20 * math.log10(gain_at(spectrum, grid, [50e3])[0]),
                 "gain_2m5_db": 20 * math.log10(gain_at(spectrum, grid, [2.5e6])[0]),
                 "images_db": {k: 20 * math.log10(gain_at(spectrum, grid, [f])[0])
                               for k, f in image_freqs.items()},
                 "thd": {vpp: thd_record(units, params, work, vpp) for vpp in (0.5, 1.0, 2.0, 3.0, 4.0)}}
            c_spec, c_grid = cascade(units, params, work)
            r["cascade_f3db_khz"] = f3db_of(c_spec, c_grid) / 1e3
            r["cascade_2m5_db"] = 20 * math.log10(gain_at(c_spec, c_grid, [2.5e6])[0])
            results[corner] = r
        fcs, gains = mismatch(units, load_params(args.run, "tt"), work, args.draws)

    lines = [
        "Model records",
        "=============",
        "",
        f"Generated by tools/model_records.py (``make model-records``) from the real-number model with",
        f"the parameters that the model bench of {args.title} took from its block benches at each",
        "corner. The model's only nonlinearity is the OTA's slew limit, so its THD shows where slewing",
        "starts, not the transistors' distortion (the thd row). The model samples its input ideally,",
        "so a tone near a multiple of 10 MHz comes out at the gain of its folded frequency.",
        "",
        "Response and images",
        "-------------------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - fc (kHz)",
        "     - 50 kHz (dB)",
        "     - 2.5 MHz (dB)",
    ] + [f"     - {k} (dB)" for k in results["tt"]["images_db"]] + [
        "     - cascade fc (kHz)",
        "     - cascade 2.5 MHz (dB)",
    ]
    for corner, r in results.items():
        lines += [f"   * - {corner}", f"     - {r['f3db_khz']:.2f}", f"     - {r['gain_50k_db']:+.4f}",
                  f"     - {r['gain_2m5_db']:.2f}"]
        lines += [f"     - {v:+.2f}" for v in r["images_db"].values()]
        lines += [f"     - {r['cascade_f3db_khz']:.2f}", f"     - {r['cascade_2m5_db']:.2f}"]
    lines += ["", "THD at 117.1875 kHz against amplitude (256-point coherent record)",
              "-----------------------------------------------------------------", "",
              "'none' is a record whose harmonics lie below -200 dBc, in double-precision rounding.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - corner"]
    lines += [f"     - {vpp:g} Vpp (dBc)" for vpp in results["tt"]["thd"]]
    for corner, r in results.items():
        lines += [f"   * - {corner}"] + [f"     - {v:.1f}" if v is not None else "     - none"
                                          for v in r["thd"].values()]
    three_sigma = 300 * np.std(fcs) / np.mean(fcs)
    lines += ["", f"Unit mismatch, {args.draws} draws at tt (seed {SEED})",
              "-" * len(f"Unit mismatch, {args.draws} draws at tt (seed {SEED})"), "",
              f"Each unit drawn with a relative sigma of {100 * UNIT_SIGMA:.3f} % (the kit's MIM mismatch",
              "for one 4.5 um unit), each side's arrays apart, the model taking their mean.", "",
              f"- fc: mean {np.mean(fcs) / 1e3:.3f} kHz, sigma {np.std(fcs) / 1e3:.4f} kHz, "
              f"3 sigma {three_sigma:.4f} %, range {fcs.min() / 1e3:.3f} to {fcs.max() / 1e3:.3f} kHz",
              f"- gain at 50 kHz: mean {np.mean(gains):+.5f} dB, sigma {np.std(gains):.5f} dB, "
              f"range {gains.min():+.5f} to {gains.max():+.5f} dB", ""]
    Path(args.out).write_text("\n".join(lines))
    print(f"model_records: wrote {args.out}")
    if args.plots:
        out = Path(args.plots)
        out.mkdir(parents=True, exist_ok=True)
        plots(args.run, args.title, results, out)
        print(f"model_records: wrote the curves in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
