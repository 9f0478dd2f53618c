"""Known-answer test of the ADC reading through the benches' sampling network"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

import fft  # noqa: E402

FS = 10e6
VDD = 1.8
# bin 1 of 85 samples is 117.647 kHz, within 0.4 % of the thd bench's tone at a third of its cost
SAMPLES = 85
TONE_BIN = 1
TONE_HZ = TONE_BIN * FS / SAMPLES
PERIODS = SAMPLES + fft.SETTLING_MARGIN + 2

PHASES = ("p1", "p2", "p1d", "p2d")


def library():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's models cannot be found"
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"the kit's library {path} is missing"
    return path


def clock_loads():
    # Load each phase with the integrators' gates on it and the filter's clock wiring
    cells = ROOT / "cells"
    text = (cells / "integ1.sp").read_text() + (cells / "integ2.sp").read_text()
    lines = []
    for phase in PHASES:
        count = len(re.findall(rf"^x\S+ \S+ \S+ {phase} {phase}b vdd vss tg\s*$", text, re.MULTILINE))
        assert count > 0, f"no gate of the integrators is driven by {phase}"
        lines += [f"xload_{phase}_{index} quiet quiet {phase} {phase}b vdd vss tg"
                  for index in range(1, count + 1)]
        print(f"{phase}: {count} gates of the integrators", flush=True)
    wiring = re.findall(r"^cw_p\S+ p\S+ vss \S+\s*$", (cells / "biquad.sp").read_text(), re.MULTILINE)
    assert len(wiring) == 2 * len(PHASES), "the filter's clock wiring is not where it was"
    return lines + wiring


def write_deck(folder):
    # Drive the ADC network from an ideal 1 Vpp differential output in place of the filter
    stop_us = PERIODS / FS * 1e6
    lines = [
        "ADC reading of an ideal output",
        f".lib {library()} tt",
        ".temp 27",
        f".param vdd={VDD}",
        ".option reltol=1e-4 seed=1",
        f".include {ROOT / 'cells' / 'tg.sp'}",
        f".include {ROOT / 'cells' / 'clkgen.sp'}",
        f".include {ROOT / 'benches' / 'sources.sp'}",
        "vvss vss 0 0",
        "rvcm vcmsrc vcm 50",
        "rclk clksrc clk 50",
        "vquiet quiet 0 {vdd/2}",
        "xclk clk 0 p1 p1b p1d p1db p2 p2b p2d p2db pa pab vdd vss clkgen",
        *clock_loads(),
        f"vop voutp vcmsrc sin(0 0.25 {TONE_HZ})",
        f"von voutn vcmsrc sin(0 -0.25 {TONE_HZ})",
        f".include {ROOT / 'benches' / 'adcgate.sp'}",
        f".include {ROOT / 'benches' / 'adc.sp'}",
        ".save v(adcp) v(adcn) v(adcbp) v(adcbn) v(vcm) v(voutp) v(voutn) v(pa) v(p1) v(p2)",
        ".control",
        "set num_threads=1",
        f"tran 2n {stop_us:.4f}u 0 2n",
        "let rp = @cadcbp[capacitance] / @c.xcadcp.c1[capacitance]",
        "let rn = @cadcbn[capacitance] / @c.xcadcn.c1[capacitance]",
        "let samplep = v(adcp) - v(adcbp) - rp * (v(adcbp) - v(vcm))",
        "let samplen = v(adcn) - v(adcbn) - rn * (v(adcbn) - v(vcm))",
        "let vout = samplep - samplen",
        "let vin = v(voutp) - v(voutn)",
        "let pa = v(pa)",
        "let p1 = v(p1)",
        "let p2 = v(p2)",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "wrdata wave.txt vout vin pa p1 p2",
        ".endc",
        ".end",
    ]
    deck = folder / "adc.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(folder):
    deck = write_deck(folder)
    init = folder / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(init))
    print(f"running ngspice on {deck} for {PERIODS} clock periods", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{log[-3000:]}"
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log[-3000:]
    return fft.read_wave(folder / "wave.txt", ("time", "vout", "vin", "pa", "p1", "p2"))


def reading(record, source):
    gain = fft.gain_db(record, source, TONE_BIN)
    thd, _ = fft.harmonic_distortion(record, TONE_BIN)
    return gain, thd


def test_ideal_output_reads_0db_and_no_distortion(tmp_path):
    wave = simulate(tmp_path)
    instants, samples = fft.sample_held(wave, FS)
    vout = fft.last_record(samples["vout"], SAMPLES)
    vin = fft.last_record(samples["vin"], SAMPLES)
    time = wave["time"]
    falls = fft.falling_edges(time, wave["pa"])
    lead = 2 * (instants[-1] - falls[falls < instants[-1]][-1])
    gain, thd = reading(vout, vin)
    print(f"{len(instants)} samples held, p1 falls {lead * 1e9:.3f} ns after pa; "
          f"{TONE_HZ / 1e3:.4f} kHz at 1 Vpp reads {gain:+.5f} dB and {thd:.2f} dBc")

    # Show the reading midway from the fall of pa to the rise of p2 for comparison
    rises = fft.rising_edges(time, wave["p2"])
    late = np.array([fall + 0.5 * (rises[rises > fall][0] - fall) for fall in falls
                     if np.any(rises > fall)])
    late_gain, late_thd = reading(np.interp(late, time, wave["vout"])[-SAMPLES:],
                                  np.interp(late, time, wave["vin"])[-SAMPLES:])
    print(f"read midway to the rise of p2 instead: {late_gain:+.5f} dB and {late_thd:.2f} dBc")

    assert abs(gain) < 0.002
    assert thd < -85
