#!/usr/bin/env python3
"""The datasheet's transistor curves from one sign-off run: THD spectrum at the worst corner,
offset histogram of the mismatch samples, start-up and wake-up from power-down at every corner.
Each plot names the run."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import fft  # noqa: E402

FS = 10e6
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def figure_of(log, name):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)$", Path(log).read_text(), re.MULTILINE)
    if not match:
        raise SystemExit(f"datasheet_plots: {log} holds no {name}")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/gleam_biquad")
    parser.add_argument("--title", required=True, help="the run named on each plot")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    spec = Path(args.run) / "spec"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # THD spectrum at the corner with the highest THD
    worst = max(CORNERS, key=lambda c: figure_of(spec / "thd" / c / "post.log", "thd_dbc"))
    wave = fft.read_wave(spec / "thd" / worst / "wave.txt")
    _, samples = fft.sample_held(wave, FS)
    record = samples["vout"][-256:]
    spectrum = fft.amplitude_spectrum(record)
    db = 20 * np.log10(np.maximum(spectrum, 1e-12) / spectrum[3])
    freqs = np.arange(len(spectrum)) * FS / 256
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.vlines(freqs / 1e3, -160, db, lw=1)
    ax.set_ylim(-140, 5)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dBc")
    thd = figure_of(spec / "thd" / worst / "post.log", "thd_dbc")
    ax.set_title(f"Output spectrum, 1 Vpp at 117.1875 kHz, {worst} (THD {thd:.1f} dBc), {args.title}",
                 fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out / "thd_spectrum.png")
    plt.close(fig)

    # offset of the mismatch samples
    logs = sorted((spec / "offset").glob("tt_sample_*/post.log"), key=lambda p: int(p.parent.name.split("_")[-1]))
    if not logs:
        raise SystemExit(f"datasheet_plots: no offset samples in {spec / 'offset'}")
    offsets = np.array([figure_of(log, "vos_mv") for log in logs])
    mean, sigma = offsets.mean(), offsets.std(ddof=1)
    fig, ax = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    ax.hist(offsets, bins=12, edgecolor="black", lw=0.5)
    ax.axvline(mean - 3 * sigma, ls="--", lw=0.8)
    ax.axvline(mean + 3 * sigma, ls="--", lw=0.8)
    ax.set_xlabel("differential output offset (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"{len(offsets)} mismatch samples at tt: mean {mean:+.3f} mV, 3 sigma {3 * sigma:.3f} mV, "
                 f"{args.title}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "offset_histogram.png")
    plt.close(fig)

    # start-up from the supply ramp
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner in CORNERS:
        wave = fft.read_wave(spec / "startup" / corner / "wave.txt", names=("time", "vout", "pa", "p1"))
        instants, samples = fft.sample_held(wave, FS, names=("vout",), steady_from=2e-6)
        ax.plot(instants * 1e6, samples["vout"] * 1e3, ".-", ms=3, lw=0.8, label=corner)
    ax.set_xlabel("time from the start of the supply ramp (us)")
    ax.set_ylabel("sampled output (mV)")
    ax.set_title(f"Start-up, 1 us supply ramp, 0.2 V input, {args.title}", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "startup.png")
    plt.close(fig)
    # wake-up from power-down: the output's distance from its settled tone
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner in CORNERS:
        names = ("time", "vout", "pa", "p1", "pd")
        wave = fft.read_wave(spec / "wake" / corner / "wave.txt", names=names)
        released = fft.crossings(wave["time"], wave["pd"], "pd", rising=False)[0]
        instants, samples = fft.sample_held(wave, FS, names=("vout",), steady_from=released + 0.3e-6)
        keep = instants > released
        instants, vout = instants[keep], samples["vout"][keep]
        window = instants >= released + 5e-6
        fit = fft.tone_fit(instants[window], vout[window], 500e3)
        error = vout - fft.tone_wave(instants, fit, 500e3)
        wake = figure_of(spec / "wake" / corner / "post.log", "wake_us")
        ax.plot((instants - released) * 1e6, np.abs(error) * 1e3, ".-", ms=3, lw=0.8,
                label=f"{corner} ({wake:.2f} us)")
    ax.axhline(3, ls="--", lw=0.8, color="black")
    ax.set_yscale("log")
    ax.set_ylim(1e-3, 1e3)
    ax.set_xlabel("time from the fall of pd (us)")
    ax.set_ylabel("|output - settled tone| (mV)")
    ax.set_title(f"Wake-up from power-down, 1 Vpp at 500 kHz, {args.title}", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "wake.png")
    plt.close(fig)
    print(f"datasheet_plots: wrote thd_spectrum.png, offset_histogram.png, startup.png and wake.png "
          f"in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
