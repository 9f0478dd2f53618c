"""Known-answer tests of the output measurement"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "design" / "fft.py"
sys.path.insert(0, str(ROOT / "design"))

import fft  # noqa: E402

FS = 10e6
PERIOD = 1 / FS
VDD = 1.8
HALF_POWER = 10 * math.log10(2)

# Time points of one period in ns, uneven as a simulator leaves them
OFFSETS_NS = [0.0, 0.4, 1.0, 2.0, 17.0, 46.2, 47.0, 47.2, 47.9, 48.0, 48.5, 49.0, 49.5, 50.6,
              52.0, 52.3, 53.0, 75.0, 97.0, 97.6, 98.0, 99.0]

# pa falls at 47.5 ns and p1 at 49.0 ns, so each sample is read at 48.25 ns
HOLD_NS = 48.25


def db(ratio):
    return 20 * math.log10(ratio)


def clock_wave(periods, fs=FS, high=VDD):
    # Build a pa that rises over 0 to 1 ns and falls over 47 to 48 ns of each period, a p1 that
    # rises with it and falls over 48.5 to 49.5 ns, and a p2 that rises over 52 to 53 ns and falls
    # over 97 to 98 ns
    period = 1 / fs
    offsets = np.array(OFFSETS_NS) * 1e-9 * (period / PERIOD)
    time = (np.arange(periods)[:, None] * period + offsets[None, :]).ravel()
    phase = (time % period) / period * 100e-9
    pa = np.interp(phase, [0, 1e-9, 47e-9, 48e-9, 100e-9], [0, high, high, 0, 0])
    p1 = np.interp(phase, [0, 1e-9, 48.5e-9, 49.5e-9, 100e-9], [0, high, high, 0, 0])
    p2 = np.interp(phase, [0, 52e-9, 53e-9, 97e-9, 98e-9, 100e-9], [0, 0, high, high, 0, 0])
    return {"time": time, "pa": pa, "p1": p1, "p2": p2}


def write_wave(path, columns):
    # Write columns in the layout of ngspice's wrdata with wr_vecnames and wr_singlescale
    names = list(columns)
    lines = [" " + " ".join(name.ljust(15) for name in names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def tone(amplitude, k, n, phase=0.0):
    return amplitude * np.cos(2 * np.pi * k * np.arange(n) / n + phase)


# Clock edges and sampling instant

def test_edges_interpolated_at_half_the_high_level():
    for high in (1.71, 1.8, 1.89):
        wave = clock_wave(12, high=high)
        falls = fft.falling_edges(wave["time"], wave["pa"])
        closes = fft.falling_edges(wave["time"], wave["p1"], "p1")
        rises = fft.rising_edges(wave["time"], wave["p2"])
        print(f"high level {high} V: {len(falls)} falls of pa, {len(closes)} of p1, "
              f"{len(rises)} rises of p2")
        assert len(falls) == 12 and len(closes) == 12 and len(rises) == 12
        assert np.max(np.abs(falls - (np.arange(12) * PERIOD + 47.5e-9))) < 1e-15
        assert np.max(np.abs(closes - (np.arange(12) * PERIOD + 49.0e-9))) < 1e-15
        assert np.max(np.abs(rises - (np.arange(12) * PERIOD + 52.5e-9))) < 1e-15


def test_overshoot_does_not_move_the_threshold():
    wave = clock_wave(12)
    spike = np.isclose(wave["time"] % PERIOD, 2e-9, rtol=0, atol=1e-13)
    wave["pa"][spike] = 2.6
    edges = fft.falling_edges(wave["time"], wave["pa"])
    assert np.max(np.abs(edges - (np.arange(12) * PERIOD + 47.5e-9))) < 1e-15


def test_samples_taken_halfway_between_the_falls_of_pa_and_p1():
    wave = clock_wave(30)
    wave["vout"] = wave["time"] * 1e6
    wave["vin"] = -2 * wave["time"] * 1e6
    instants, samples = fft.sample_held(wave, FS)
    expected = np.arange(30) * PERIOD + HOLD_NS * 1e-9
    assert np.max(np.abs(instants - expected)) < 1e-15
    assert np.max(np.abs(samples["vout"] - expected * 1e6)) < 1e-9
    assert np.max(np.abs(samples["vin"] + 2 * expected * 1e6)) < 1e-9


def test_held_value_read_after_pa_falls_and_before_p1_falls():
    wave = clock_wave(30)
    phase = wave["time"] % PERIOD
    held = (phase >= 48e-9 - 1e-15) & (phase <= 52e-9 + 1e-15)
    wave["vout"] = np.where(held, 0.25, -0.75)
    wave["vin"] = np.zeros_like(wave["time"])
    _, samples = fft.sample_held(wave, FS)
    assert np.all(samples["vout"] == 0.25)


def shift_p1(wave, delay):
    # Move p1's edges later by delay
    wave["p1"] = np.interp((wave["time"] - delay) % PERIOD, wave["time"] % PERIOD, wave["p1"],
                           period=PERIOD)
    print(f"p1 now falls {fft.falling_edges(wave['time'], wave['p1'], 'p1')[0] * 1e9:.2f} ns in")


def test_p1_falling_late_fails():
    wave = clock_wave(30)
    shift_p1(wave, 26e-9)
    with pytest.raises(fft.MeasureError, match="outside the hold window"):
        fft.sample_held(wave, FS, ("p2",))


def test_p1_falling_before_pa_fails():
    wave = clock_wave(30)
    shift_p1(wave, -2.0e-9)
    with pytest.raises(fft.MeasureError, match="p1 falls 99.500 ns after pa"):
        fft.sample_held(wave, FS, ("p2",))


def test_fall_without_a_following_p1_fall_is_dropped():
    wave = clock_wave(12)
    early = wave["time"] <= 11 * PERIOD + 48.0e-9
    wave = {name: values[early] for name, values in wave.items()}
    wave["vout"] = wave["time"] * 1e6
    instants, samples = fft.sample_held(wave, FS, ("vout",))
    assert len(instants) == 11
    assert abs(instants[-1] - (10 * PERIOD + HOLD_NS * 1e-9)) < 1e-15
    assert abs(samples["vout"][-1] - instants[-1] * 1e6) < 1e-9


def test_record_is_the_last_samples():
    samples = np.arange(50.0)
    assert np.array_equal(fft.last_record(samples, 16), np.arange(34.0, 50.0))
    assert len(fft.last_record(np.arange(26.0), 16)) == 16
    with pytest.raises(fft.MeasureError, match="too short"):
        fft.last_record(np.arange(25.0), 16)


def test_clock_off_frequency():
    slow = clock_wave(20, fs=10.2e6)
    with pytest.raises(fft.MeasureError, match="missing or extra"):
        fft.check_edges(fft.falling_edges(slow["time"], slow["pa"]), FS)
    close = clock_wave(20, fs=10.05e6)
    fft.check_edges(fft.falling_edges(close["time"], close["pa"]), FS)


# Single-bin DFT and gain

@pytest.mark.parametrize("n, k", [(200, 1), (200, 10), (256, 3), (32, 8), (200, 99)])
def test_tone_amplitude_and_phase(n, k):
    x = tone(0.37, k, n, 0.6)
    value = fft.bin_amplitude(x, k)
    assert abs(value - 0.37 * np.exp(0.6j)) < 1e-12
    assert abs(fft.amplitude_spectrum(x)[k] - 0.37) < 1e-12
    assert abs(fft.bin_amplitude(x, k + 1)) < 1e-12


def test_dc_bin():
    assert abs(fft.bin_amplitude(np.full(16, -2e-3), 0) + 2e-3) < 1e-15
    assert abs(fft.amplitude_spectrum(np.full(16, -2e-3))[0] - 2e-3) < 1e-15


def test_gain_of_half_and_double():
    vin = tone(0.5, 1, 200, 0.3)
    assert abs(fft.gain_db(0.5 * vin, vin, 1) - (-6.020599913)) < 1e-6
    assert abs(fft.gain_db(2.0 * vin, vin, 1) - 6.020599913) < 1e-6
    assert abs(fft.gain_db(-0.5 * vin, vin, 1) - (-6.020599913)) < 1e-6
    shifted = tone(0.25, 1, 200, -1.0)
    assert abs(fft.gain_db(shifted, vin, 1) - (-6.020599913)) < 1e-6


def test_gain_reads_its_own_bin():
    n = 200
    vin = tone(0.1, 1, n) + tone(0.1, 10, n)
    vout = tone(0.1, 1, n) + tone(0.1 / math.sqrt(2), 10, n)
    assert abs(fft.gain_db(vout, vin, 1)) < 1e-9
    assert abs(fft.gain_db(vout, vin, 10) + 3.0103) < 1e-4


def test_gain_without_source_tone_fails():
    with pytest.raises(fft.MeasureError, match="no tone"):
        fft.gain_db(tone(0.1, 1, 200), np.zeros(200), 1)


# Harmonic distortion

def test_third_harmonic_at_minus_50():
    n, k = 256, 3
    x = tone(0.5, k, n, 0.2) + tone(0.5 * 10 ** (-50 / 20), 3 * k, n, 1.1)
    thd, levels = fft.harmonic_distortion(x, k)
    print(f"thd {thd:.4f} dBc, h3 {levels[3]:.4f} dBc")
    assert abs(thd + 50) < 0.01
    assert abs(levels[3] + 50) < 0.01
    assert levels[2] < -200


def test_second_and_third_harmonic():
    n, k = 256, 3
    x = tone(0.5, k, n) + tone(0.5e-3, 2 * k, n, 0.7) + tone(0.5 * 10 ** (-55 / 20), 3 * k, n, 2.0)
    thd, levels = fft.harmonic_distortion(x, k)
    assert abs(levels[2] + 60) < 0.01
    assert abs(levels[3] + 55) < 0.01
    assert abs(thd - 10 * math.log10(1e-6 + 10 ** -5.5)) < 0.01


def test_folded_harmonic_lands_on_its_alias():
    n, k = 32, 7
    bins = fft.harmonic_bins(k, n)
    assert bins == {2: 14, 3: 11, 4: 4, 5: 3, 6: 10, 7: 15, 8: 8, 9: 1, 10: 6}

    # Sample the true 3rd harmonic at 21/32 of fs, which aliases to bin 11
    x = tone(0.5, k, n) + tone(0.5 * 10 ** (-40 / 20), 3 * k, n, 0.4)
    thd, levels = fft.harmonic_distortion(x, k)
    assert abs(levels[3] + 40) < 0.01
    assert abs(thd + 40) < 0.01
    assert abs(fft.amplitude_spectrum(x)[11] - 0.005) < 1e-12


def test_folded_harmonic_of_a_high_tone():
    n, k = 256, 50
    assert fft.harmonic_bins(k, n)[3] == 106
    x = tone(0.5, k, n) + tone(0.5 * 10 ** (-62 / 20), 3 * k, n, 0.9)
    thd, levels = fft.harmonic_distortion(x, k)
    assert abs(levels[3] + 62) < 0.01
    assert abs(thd + 62) < 0.01


def test_harmonic_onto_dc_or_fundamental_fails():
    with pytest.raises(fft.MeasureError) as error:
        fft.harmonic_bins(8, 32)
    assert "3 onto the fundamental" in str(error.value)
    assert "4 onto DC" in str(error.value)
    with pytest.raises(fft.MeasureError, match="fundamental"):
        fft.harmonic_distortion(tone(0.5, 8, 32), 8)


def test_coinciding_harmonics_counted_once():
    # Harmonics 3 and 10 of bin 1 share bin 3 of a 13-sample record
    n = 13
    assert fft.harmonic_bins(1, n)[10] == 3
    x = tone(0.5, 1, n) + tone(0.5e-3, 3, n)
    thd, _ = fft.harmonic_distortion(x, 1)
    assert abs(thd + 60) < 0.01


# Largest spur

@pytest.mark.parametrize("high_bin, low_bin", [(37, 61), (61, 37)])
def test_spur_picks_the_higher_of_two(high_bin, low_bin):
    n = 200
    x = tone(0.5, 1, n) + tone(0.5 * 10 ** (-70 / 20), high_bin, n) + tone(0.5e-4, low_bin, n)
    spur, where = fft.largest_spur(x, [1], 0.5)
    assert where == high_bin
    assert abs(spur + 70) < 1e-6


def test_spur_skips_dc_tones_and_folded_harmonics():
    n, k = 256, 50
    x = (tone(0.5, k, n) + 0.1 + tone(0.5e-2, 2 * k, n) + tone(0.5e-2, 3 * k, n)
         + tone(0.5 * 10 ** (-90 / 20), 77, n))
    spur, where = fft.largest_spur(x, [k], 0.5)
    assert where == 77
    assert abs(spur + 90) < 1e-4


def test_spur_skips_every_tone_of_a_multitone():
    n = 200
    x = sum(tone(0.1, k, n) for k in (1, 9, 10, 11)) + tone(1e-5, 37, n)
    spur, where = fft.largest_spur(x, [1, 9, 10, 11], 0.1)
    assert where == 37
    assert abs(spur + 80) < 1e-4


def test_spur_skips_a_stopband_tone_at_a_quarter_of_the_sample_rate():
    n = 200
    x = tone(0.1, 1, n) + tone(2e-3, 50, n) + tone(1e-5, 37, n)
    with pytest.raises(fft.MeasureError, match="onto the fundamental"):
        fft.largest_spur(x, [1, 50], 0.1)
    spur, where = fft.largest_spur(x, [1], 0.1)
    assert where == 50
    spur, where = fft.largest_spur(x, [1], 0.1, others=[50])
    assert where == 37
    assert abs(spur + 80) < 1e-4


# Corner frequency

def test_corner_on_a_straight_line():
    frequencies = [400e3, 450e3, 500e3, 550e3, 600e3]
    gains = [0.2 - 6.0206 * (f - 250e3) / 500e3 for f in frequencies]
    expected = 250e3 + HALF_POWER * 500e3 / 6.0206
    for order in (slice(None), slice(None, None, -1)):
        assert abs(fft.corner_frequency(0.2, frequencies[order], gains[order]) - expected) < 1e-6
    shuffled = [2, 0, 4, 1, 3]
    corner = fft.corner_frequency(0.2, [frequencies[i] for i in shuffled],
                                  [gains[i] for i in shuffled])
    assert abs(corner - expected) < 1e-6


def test_corner_on_a_decreasing_list():
    frequencies = [400e3, 450e3, 500e3, 550e3]
    gains = [-1.0, -2.2, -3.4, -5.0]
    expected = 450e3 + (HALF_POWER - 2.2) / 1.2 * 50e3
    assert abs(fft.corner_frequency(0.0, frequencies, gains) - expected) < 1e-6
    assert abs(fft.corner_frequency(0.0, frequencies[::-1], gains[::-1]) - expected) < 1e-6


def test_corner_on_a_non_monotonic_list_takes_the_first_crossing():
    frequencies = [400e3, 450e3, 500e3, 550e3]
    gains = [-1.0, -3.5, -2.0, -5.0]
    expected = 400e3 + (HALF_POWER - 1.0) / 2.5 * 50e3
    assert abs(fft.corner_frequency(0.0, frequencies, gains) - expected) < 1e-6
    assert abs(fft.corner_frequency(0.0, frequencies[::-1], gains[::-1]) - expected) < 1e-6

    # Move the dip above the target and the crossing moves to the last pair
    gains = [-1.0, -2.9, -2.0, -4.0]
    expected = 500e3 + (HALF_POWER - 2.0) / 2.0 * 50e3
    assert abs(fft.corner_frequency(0.0, frequencies, gains) - expected) < 1e-6
    assert abs(fft.corner_frequency(0.0, frequencies[::-1], gains[::-1]) - expected) < 1e-6


def test_corner_follows_the_reference():
    frequencies = [450e3, 500e3, 550e3]
    gains = [-2.0, -3.2, -4.5]
    expected = 450e3 + (HALF_POWER + 0.05 - 2.0) / 1.2 * 50e3
    assert abs(fft.corner_frequency(-0.05, frequencies, gains) - expected) < 1e-6


def test_corner_on_a_tone():
    target = -0.1 - HALF_POWER
    corner = fft.corner_frequency(-0.1, [450e3, 500e3, 550e3], [-2.0, target, -4.0])
    assert corner == pytest.approx(500e3, abs=1e-6)
    assert fft.corner_frequency(-0.1, [450e3, 500e3], [target, -4.0]) == 450e3


def test_corner_without_a_bracket_fails():
    with pytest.raises(fft.MeasureError, match="stays above"):
        fft.corner_frequency(0.0, [450e3, 500e3, 550e3], [-1.0, -2.0, -2.9])
    with pytest.raises(fft.MeasureError, match="already below"):
        fft.corner_frequency(0.0, [450e3, 500e3, 550e3], [-3.1, -2.0, -4.0])
    with pytest.raises(fft.MeasureError, match="share"):
        fft.corner_frequency(0.0, [450e3, 450e3], [-2.0, -4.0])


def test_offset_in_millivolts():
    assert abs(fft.offset_mv(np.full(16, -1.25e-3)) + 1.25) < 1e-12


# Garbled and missing input

def good_columns(periods=40):
    wave = clock_wave(periods)
    wave["vout"] = np.sin(wave["time"] * 1e6)
    wave["vin"] = np.cos(wave["time"] * 1e6)
    return {"time": wave["time"], "vout": wave["vout"], "vin": wave["vin"], "pa": wave["pa"],
            "p1": wave["p1"]}


def test_good_file_reads_back(tmp_path):
    columns = good_columns()
    path = write_wave(tmp_path / "wave.txt", {"v(outp)": columns["vout"] / 2, **columns})
    wave = fft.read_wave(path)
    assert set(wave) == {"time", "vout", "vin", "pa", "p1"}
    assert np.allclose(wave["vin"], columns["vin"], rtol=1e-8, atol=1e-12)


def test_ngspice_file_reads():
    wave = fft.read_wave(CASES / "offset.txt", ("time", "vout", "pa", "p2"))
    assert len(wave["time"]) > 100
    assert wave["pa"].max() == pytest.approx(VDD)
    assert wave["p2"].max() == pytest.approx(VDD)


def test_missing_file(tmp_path):
    path = tmp_path / "none.txt"
    with pytest.raises(fft.MeasureError, match="no such file") as error:
        fft.read_wave(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n  \n", "empty file"),
    (" time vout vin pa p1\n", "too few"),
    (" time vout vin pa p1\n 0 0 0 0 0\n", "too few"),
    (" 0.0 0.0 0.0 0.0 0.0\n 1e-9 0 0 0 0\n 2e-9 0 0 0 0\n", "wr_vecnames"),
])
def test_empty_or_headerless_file(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(fft.MeasureError, match=message) as error:
        fft.read_wave(path)
    assert str(path) in str(error.value)


def test_missing_column(tmp_path):
    columns = good_columns()
    del columns["vin"]
    path = write_wave(tmp_path / "wave.txt", columns)
    with pytest.raises(fft.MeasureError, match="no column 'vin'"):
        fft.read_wave(path)


def test_duplicate_column(tmp_path):
    columns = good_columns()
    path = write_wave(tmp_path / "wave.txt", columns)
    text = path.read_text().replace("vin ", "vout", 1)
    path.write_text(text)
    with pytest.raises(fft.MeasureError, match="appears 2 times"):
        fft.read_wave(path)


@pytest.mark.parametrize("bad, message", [
    (" 1.00000000e-09  abc  0.0  1.8  0.0", "does not parse"),
    (" 1.00000000e-09  0.0  0.0  1.8", "has 4 fields"),
    (" 1.00000000e-09  nan  0.0  1.8  0.0", "nan"),
    (" 1.00000000e-09  -nan  0.0  1.8  0.0", "nan"),
    (" 1.00000000e-09  0.0  inf  1.8  0.0", "inf"),
])
def test_garbled_line(tmp_path, bad, message):
    path = write_wave(tmp_path / "wave.txt", good_columns())
    lines = path.read_text().splitlines()
    lines[6] = bad.replace("1.00000000e-09", lines[6].split()[0])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fft.MeasureError, match=message) as error:
        fft.read_wave(path)
    assert "line 7" in str(error.value)


def test_time_not_increasing(tmp_path):
    columns = good_columns()
    columns["time"][9] = columns["time"][8]
    path = write_wave(tmp_path / "wave.txt", columns)
    with pytest.raises(fft.MeasureError, match="time does not increase from line 10"):
        fft.read_wave(path)


def test_clock_with_a_missing_edge(tmp_path):
    columns = good_columns()
    time = columns["time"]
    stuck = (time >= 5 * PERIOD + 47e-9) & (time <= 6 * PERIOD + 1e-9)
    columns["pa"][stuck] = VDD
    path = write_wave(tmp_path / "wave.txt", columns)
    with pytest.raises(fft.MeasureError, match="missing or extra") as error:
        fft.load_record(path, FS, 16, ("vout", "vin"))
    assert str(path) in str(error.value)


def test_clock_with_an_extra_edge(tmp_path):
    columns = good_columns()
    glitch = np.isclose(columns["time"], 7 * PERIOD + 17e-9, rtol=0, atol=1e-13)
    columns["pa"][glitch] = 0.0
    path = write_wave(tmp_path / "wave.txt", columns)
    with pytest.raises(fft.MeasureError, match="missing or extra"):
        fft.load_record(path, FS, 16, ("vout", "vin"))


def test_clock_that_never_toggles(tmp_path):
    columns = good_columns()
    columns["pa"][:] = VDD
    path = write_wave(tmp_path / "wave.txt", columns)
    with pytest.raises(fft.MeasureError, match="does not toggle"):
        fft.load_record(path, FS, 16, ("vout", "vin"))


def test_record_too_short(tmp_path):
    path = write_wave(tmp_path / "wave.txt", good_columns(25))
    with pytest.raises(fft.MeasureError, match="too short") as error:
        fft.load_record(path, FS, 16, ("vout",))
    assert str(path) in str(error.value)
    assert len(fft.load_record(write_wave(tmp_path / "ok.txt", good_columns(26)),
                               FS, 16, ("vout",))["vout"]) == 16


# Start-up settling

def settle_samples(settle_index, count=60, final=0.25):
    instants = np.arange(count) * PERIOD
    vout = np.full(count, final)
    vout[:settle_index] = final + 0.1
    return instants, vout, np.zeros(count), np.zeros(count)


def test_settle_time_is_the_first_sample_after_the_last_miss():
    instants, vout, cm1, cm2 = settle_samples(23)
    assert fft.settle_time(instants, vout, (cm1, cm2)) == pytest.approx(23 * PERIOD)


def test_settle_bands_are_3mv_and_25mv():
    instants, vout, cm1, cm2 = settle_samples(0)
    vout[30] += 2.9e-3
    assert fft.settle_time(instants, vout, (cm1, cm2)) == pytest.approx(0.0)
    vout[30] += 0.2e-3
    assert fft.settle_time(instants, vout, (cm1, cm2)) == pytest.approx(31 * PERIOD)
    vout[30] -= 0.2e-3
    cm2[40] = -25.1e-3
    assert fft.settle_time(instants, vout, (cm1, cm2)) == pytest.approx(41 * PERIOD)


@pytest.mark.parametrize("late, early", [(1, 2), (2, 1)])
def test_settle_takes_the_later_of_two_misses(late, early):
    instants, vout, cm1, cm2 = settle_samples(0)
    common = [cm1, cm2]
    common[late - 1][44] = 0.03
    common[early - 1][12] = -0.03
    assert fft.settle_time(instants, vout, common) == pytest.approx(45 * PERIOD)


def test_settle_fails_when_the_end_still_moves():
    instants, vout, cm1, cm2 = settle_samples(0)
    cm1[-3] = 0.05
    with pytest.raises(fft.MeasureError, match="never settles"):
        fft.settle_time(instants, vout, (cm1, cm2))


def test_settle_fails_on_a_short_record():
    instants, vout, cm1, cm2 = settle_samples(0, count=15)
    with pytest.raises(fft.MeasureError, match="at least 20"):
        fft.settle_time(instants, vout, (cm1, cm2))


def test_settle_command_line(tmp_path):
    # Output steps to 0.2 V at 3.05 us; the clock is missing before 1 us, as under a ramp
    wave = clock_wave(80)
    time = wave["time"]
    wave["pa"][time < 1e-6] = 0.0
    wave["p1"][time < 1e-6] = 0.0
    vout = np.where(time < 3.05e-6, 0.0, 0.2)
    cm1 = np.where(time < 2.0e-6, -0.3, 0.001)
    columns = {"time": time, "vout": vout, "cm1": cm1, "cm2": np.zeros_like(time),
               "pa": wave["pa"], "p1": wave["p1"]}
    path = write_wave(tmp_path / "wave.txt", columns)
    result = run_cli("settle", "--file", str(path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    # samples lie at 48.25 ns of each period, so the first inside is at 3.14825 us
    assert found["settle_us"] == pytest.approx(3.14825, abs=1e-6)
    assert found["vout_final_mv"] == pytest.approx(200.0, abs=1e-6)



def wake_columns(error_until, tone_hz=500e3, amplitude=0.2, common_until=0.0):
    # Build 80 periods with pd falling from 1 us to 1.001 us, so that it crosses half its level at
    # 1.0005 us between two time points; the clock gates are held low before, as the held
    # generator leaves pa and p1
    wave = clock_wave(80)
    time = wave["time"]
    held = time < 1e-6
    wave["pa"][held] = 0.0
    wave["p1"][held] = 0.0
    pd = np.interp(time, [0.0, 1e-6, 1.001e-6, time[-1]], [VDD, VDD, 0.0, 0.0])
    vin = 0.5 * np.sin(2 * np.pi * tone_hz * time)
    vout = amplitude * np.sin(2 * np.pi * tone_hz * time + 0.3) + 0.001
    vout = np.where(time < error_until, vout + 0.05, vout)
    cm1 = np.where(time < common_until, 0.03, 0.0)
    return {"time": time, "vout": vout, "vin": vin, "cm1": cm1, "cm2": np.zeros_like(time),
            "pa": wave["pa"], "p1": wave["p1"], "pd": pd}


def test_wake_counts_from_the_fall_of_pd(tmp_path):
    # Output off its tone until 3.05 us, common mode off until 3.55 us
    path = write_wave(tmp_path / "wave.txt", wake_columns(3.05e-6, common_until=3.55e-6))
    result = run_cli("wake", "--file", str(path), "--fit-after", "5e-6")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    # the first sample inside is at 3.64825 us, 2.64775 us after pd falls at 1.0005 us
    assert found["wake_us"] == pytest.approx(2.64775, abs=1e-6)
    assert found["tone_gain_db"] == pytest.approx(db(0.2 / 0.5), abs=1e-3)
    assert found["fit_rms_mv"] < 1e-6


def test_wake_output_off_its_tone(tmp_path):
    path = write_wave(tmp_path / "wave.txt", wake_columns(4.55e-6))
    found = figures(run_cli("wake", "--file", str(path), "--fit-after", "5e-6").stdout)
    assert found["wake_us"] == pytest.approx(3.64775, abs=1e-6)


def test_wake_that_never_settles_fails(tmp_path):
    # Step the output by 20 mV in the last five periods
    columns = wake_columns(0.0)
    columns["vout"] = np.where(columns["time"] > 7.5e-6, columns["vout"] + 0.02, columns["vout"])
    path = write_wave(tmp_path / "wave.txt", columns)
    result = run_cli("wake", "--file", str(path), "--fit-after", "5e-6")
    assert result.returncode == 1
    assert "never settles" in result.stderr


def test_wake_without_a_fall_of_pd_fails(tmp_path):
    columns = wake_columns(0.0)
    columns["pd"] = np.zeros_like(columns["time"])
    path = write_wave(tmp_path / "wave.txt", columns)
    result = run_cli("wake", "--file", str(path))
    assert result.returncode == 1
    assert "pd does not toggle" in result.stderr


def test_wake_fit_needs_its_samples(tmp_path):
    path = write_wave(tmp_path / "wave.txt", wake_columns(0.0))
    result = run_cli("wake", "--file", str(path), "--fit-after", "6.5e-6")
    assert result.returncode == 1
    assert "the fit needs 20" in result.stderr


# Command line

FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")


def case(name, folder):
    """A stored case with its p2 column turned into p1.

    The stored cases hold each sample from 48 to 52 ns, between the fall of pa at 47.5 ns and the
    rise of p2 at 52.5 ns. The complement of that p2 falls at 52.5 ns, so it stands in for p1."""
    lines = (CASES / name).read_text().splitlines()
    header = lines[0].split()
    column = header.index("p2")
    header[column] = "p1"
    rows = []
    for line in lines[1:]:
        fields = [float(field) for field in line.split()]
        fields[column] = VDD - fields[column]
        rows.append(fields)
    path = folder / name
    write_wave(path, {name: [row[index] for row in rows] for index, name in enumerate(header)})
    return path


def run_cli(*arguments, env=None):
    print("running fft.py", *arguments)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True,
                          text=True, env=env, cwd=ROOT)


def figures(output):
    found = {}
    for line in output.splitlines():
        if "=" in line:
            match = FIGURE.match(line)
            assert match, f"not a figure line: {line!r}"
            assert match.group(1) not in found
            found[match.group(1)] = float(match.group(2))
    return found


F3DB_TARGET = -0.05 - HALF_POWER
THD_EXPECTED = 10 * math.log10(10 ** -7.2 + 10 ** -6.5 + 10 ** -8)

F3DB_EXPECTED = {
    "f3db_khz": (450 + (F3DB_TARGET + 2.0) / (-1.2) * 50, 1e-3),
    "gain_ref_db": (-0.05, 1e-4),
    "spur_dbc": (-70.0, 1e-3),
    "gain_bin9_db": (-2.0, 1e-4),
    "gain_bin10_db": (-3.2, 1e-4),
    "gain_bin11_db": (-4.5, 1e-4),
}

CLI_CASES = [
    ("f3db", "f3db.txt", F3DB_EXPECTED),
    ("f3db --atten-bin 50", "f3db.txt", {**F3DB_EXPECTED, "atten_db": (34.8, 1e-4)}),
    ("thd", "thd.txt", {
        "thd_dbc": (THD_EXPECTED, 1e-3),
        "vout_vpp": (1.0, 1e-5),
        "h2_dbc": (-72.0, 1e-3),
        "h3_dbc": (-65.0, 1e-3),
    }),
    ("atten", "atten.txt", {"atten_db": (31.5, 1e-4)}),
    ("atten --image-bin 1", "atten.txt", {"atten_db": (31.5, 1e-4), "image_gain_db": (-0.7, 1e-4)}),
    ("offset", "offset.txt", {"vos_mv": (2.5, 1e-5)}),
]


@pytest.mark.parametrize("mode, name, expected", CLI_CASES)
def test_command_line(tmp_path, mode, name, expected):
    result = run_cli(*mode.split(), "--file", str(case(name, tmp_path)))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == set(expected)
    for name, (value, tolerance) in expected.items():
        assert abs(found[name] - value) < tolerance, f"{name} = {found[name]}, expected {value}"


def test_command_line_reads_signoff_dir(tmp_path):
    (tmp_path / "wave.txt").write_text(case("atten.txt", tmp_path).read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_cli("atten", env=env)
    assert result.returncode == 0, result.stderr
    assert abs(figures(result.stdout)["atten_db"] - 31.5) < 1e-4


def test_command_line_without_input():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_cli("offset", env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert not figures(result.stdout)


def test_command_line_missing_file(tmp_path):
    path = tmp_path / "none.txt"
    result = run_cli("thd", "--file", str(path))
    assert result.returncode != 0
    assert str(path) in result.stderr and "no such file" in result.stderr
    assert not figures(result.stdout)


def test_command_line_wrong_sample_rate(tmp_path):
    result = run_cli("atten", "--file", str(case("atten.txt", tmp_path)), "--fs", "20e6")
    assert result.returncode != 0
    assert "missing or extra" in result.stderr
    assert not figures(result.stdout)


def test_command_line_reference_among_the_corner_bins(tmp_path):
    result = run_cli("f3db", "--file", str(case("f3db.txt", tmp_path)), "--bins", "1", "10")
    assert result.returncode != 0
    assert "must all differ" in result.stderr and "f3db.txt" in result.stderr
    assert not figures(result.stdout)


def test_command_line_attenuation_among_the_corner_bins(tmp_path):
    result = run_cli("f3db", "--file", str(case("f3db.txt", tmp_path)), "--atten-bin", "10")
    assert result.returncode != 0
    assert "must all differ" in result.stderr
    assert not figures(result.stdout)


def test_command_line_options(tmp_path):
    result = run_cli("f3db", "--file", str(case("f3db.txt", tmp_path)), "--bins", "11", "9")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == {"f3db_khz", "gain_ref_db", "spur_dbc", "gain_bin9_db", "gain_bin11_db"}
    assert abs(found["f3db_khz"] - (450 + (F3DB_TARGET + 2.0) / (-2.5) * 100)) < 1e-3


def test_image_on_the_attenuation_bin_fails(tmp_path):
    result = run_cli("atten", "--file", str(case("atten.txt", tmp_path)), "--image-bin", "8")
    assert result.returncode == 1
    assert "must differ" in result.stderr
