#!/usr/bin/env python3
"""Sampled-output figures of gleam-biquad"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

HOLD_LIMIT = 0.1
EDGE_TOLERANCE = 0.01
SETTLING_MARGIN = 10
LAST_HARMONIC = 10
HALF_POWER_DB = 10 * math.log10(2)


class MeasureError(Exception):
    pass


# Read the wrdata file

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wave(path, names=("time", "vout", "vin", "pa", "p1")):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    header_number, header = numbered[0]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: line {header_number} holds numbers where the column names "
                           "belong (the bench must set wr_vecnames)")
    for name in names:
        count = header.count(name)
        if count == 0:
            raise MeasureError(f"{path}: no column '{name}' (the header holds {' '.join(header)})")
        if count > 1:
            raise MeasureError(f"{path}: column '{name}' appears {count} times in the header")

    rows = numbered[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, too few samples to measure")

    data = np.empty((len(rows), len(header)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, "
                               f"the header names {len(header)}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} does not parse as numbers: "
                               f"{lines[number - 1].strip()[:80]!r}") from None

    wave = {}
    for name in names:
        column = data[:, header.index(name)]
        bad = np.flatnonzero(~np.isfinite(column))
        if bad.size:
            raise MeasureError(f"{path}: column '{name}' holds {column[bad[0]]} "
                               f"on line {rows[bad[0]][0]}")
        wave[name] = column

    if "time" in wave:
        steps = np.diff(wave["time"])
        bad = np.flatnonzero(steps <= 0)
        if bad.size:
            raise MeasureError(f"{path}: time does not increase from line {rows[bad[0]][0]} "
                               f"to line {rows[bad[0] + 1][0]}")
    return wave


# Find the clock edges

def high_level(time, clock, name="pa"):
    # Take the time-weighted median of the upper half, because the simulator packs its time
    # points into the edges and a plain median or maximum would follow ringing.
    middle = 0.5 * (clock.min() + clock.max())
    weight = np.zeros_like(time)
    weight[1:] += 0.5 * np.diff(time)
    weight[:-1] += 0.5 * np.diff(time)
    upper = clock > middle
    if not upper.any():
        raise MeasureError(f"{name} never goes high")
    values = clock[upper]
    order = np.argsort(values)
    cumulative = np.cumsum(weight[upper][order])
    return float(values[order][np.searchsorted(cumulative, 0.5 * cumulative[-1])])


def crossings(time, clock, name, rising):
    if clock.max() - clock.min() <= 0:
        raise MeasureError(f"{name} does not toggle")
    threshold = 0.5 * high_level(time, clock, name)
    above = clock >= threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    start, stop = time[index], time[index + 1]
    before, after = clock[index], clock[index + 1]
    return start + (threshold - before) * (stop - start) / (after - before)


def falling_edges(time, clock, name="pa"):
    return crossings(time, clock, name, rising=False)


def rising_edges(time, clock, name="p2"):
    return crossings(time, clock, name, rising=True)


def check_edges(edges, fs, name="pa"):
    if len(edges) < 2:
        raise MeasureError(f"{name} has {len(edges)} falling edge(s), too few for a clock")
    period = 1.0 / fs
    spacing = np.diff(edges)
    bad = np.flatnonzero(np.abs(spacing - period) > EDGE_TOLERANCE * period)
    if bad.size:
        first = bad[0]
        raise MeasureError(f"{name} falls at {edges[first] * 1e6:.6f} us and at "
                           f"{edges[first + 1] * 1e6:.6f} us, {spacing[first] * 1e9:.3f} ns apart "
                           f"where {period * 1e9:.3f} ns within 1 % is expected "
                           "(a missing or extra clock edge)")


def hold_instants(time, sample, close, fs, steady_from=None):
    """Instants between each fall of the ADC's sampling phase pa and the next fall of p1."""
    falls = falling_edges(time, sample, "pa")
    steady = falls if steady_from is None else falls[falls >= steady_from]
    check_edges(steady, fs, "pa")
    closes = falling_edges(time, close, "p1")
    following = np.searchsorted(closes, falls, side="right")
    instants = []
    for fall, index in zip(falls, following):
        if index == len(closes):
            continue
        gap = closes[index] - fall
        if not 0 < gap < HOLD_LIMIT / fs:
            if steady_from is not None and fall < steady_from:
                continue
            raise MeasureError(f"p1 falls {gap * 1e9:.3f} ns after pa falls at {fall * 1e6:.6f} us, "
                               f"outside the hold window of 0 to {HOLD_LIMIT / fs * 1e9:.1f} ns")

        # Read midway, clear of both edges. Once pa has fallen the bottom plate floats and holds
        # the sample. When p1 falls the top plate floats too, and the top gate's channel charge
        # and junctions then move both plates by more than the bottom-plate correction covers.
        instants.append(fall + 0.5 * gap)
    if not instants:
        raise MeasureError("p1 never falls after pa falls, so no sample is held")
    return np.array(instants)


def sample_held(wave, fs, names=("vout", "vin"), steady_from=None):
    time = wave["time"]
    instants = hold_instants(time, wave["pa"], wave["p1"], fs, steady_from)
    samples = {name: np.interp(instants, time, wave[name]) for name in names}
    return instants, samples


def last_record(samples, count):
    if count < 1:
        raise MeasureError(f"a record of {count} samples is empty")
    if len(samples) < count + SETTLING_MARGIN:
        raise MeasureError(f"{len(samples)} samples, a record of {count} needs at least "
                           f"{count + SETTLING_MARGIN} (the record is too short)")
    return samples[-count:]


# Analyze the spectrum

def _check_tone_bin(k, n):
    if k != int(k) or not 0 < k < n / 2:
        raise MeasureError(f"bin {k} is not a tone bin of a {n}-sample record "
                           f"(it must lie between 1 and {(n - 1) // 2})")


def bin_amplitude(record, k):
    record = np.asarray(record, dtype=float)
    n = len(record)
    if k != int(k) or not 0 <= k <= n // 2:
        raise MeasureError(f"bin {k} lies outside 0 to {n // 2} of a {n}-sample record")
    k = int(k)
    turns = (k * np.arange(n)) % n / n
    scale = 1.0 / n if k == 0 or 2 * k == n else 2.0 / n
    return scale * np.dot(record, np.exp(-2j * np.pi * turns))


def amplitude_spectrum(record):
    record = np.asarray(record, dtype=float)
    n = len(record)
    spectrum = np.abs(np.fft.rfft(record)) * 2.0 / n
    spectrum[0] /= 2
    if n % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def fold_bin(index, n):
    index %= n
    return n - index if index > n / 2 else index


def harmonic_bins(k, n, last=LAST_HARMONIC):
    _check_tone_bin(k, n)
    bins = {}
    clashes = []
    for h in range(2, last + 1):
        folded = fold_bin(h * k, n)
        if folded == 0:
            clashes.append(f"{h} onto DC")
        elif folded == k:
            clashes.append(f"{h} onto the fundamental")
        bins[h] = folded
    if clashes:
        raise MeasureError(f"harmonics of bin {k} in a {n}-sample record fold "
                           f"({', '.join(clashes)})")
    return bins


def _dbc(amplitude, reference, what):
    if amplitude <= 0 or reference <= 0:
        raise MeasureError(f"{what} has zero amplitude, no dB figure exists")
    return 20 * math.log10(amplitude / reference)


def gain_db(vout, vin, k):
    out = abs(bin_amplitude(vout, k))
    source = abs(bin_amplitude(vin, k))
    if source <= 0:
        raise MeasureError(f"the sampled source has no tone at bin {k}")
    return _dbc(out, source, f"the output at bin {k}")


def harmonic_distortion(record, k, last=LAST_HARMONIC):
    n = len(record)
    bins = harmonic_bins(k, n, last)
    spectrum = amplitude_spectrum(record)
    fundamental = spectrum[k]
    if fundamental <= 0:
        raise MeasureError(f"the output has no tone at bin {k}")
    levels = {h: _dbc(spectrum[b], fundamental, f"harmonic {h} (bin {b})") for h, b in bins.items()}

    # Count each bin once where two harmonics fold together
    power = sum(spectrum[b] ** 2 for b in set(bins.values()))
    return _dbc(math.sqrt(power), fundamental, "the harmonic sum"), levels


def largest_spur(record, tones, reference, last=LAST_HARMONIC, others=()):
    n = len(record)
    excluded = {0} | set(others)
    for k in tones:
        excluded.add(k)
        excluded.update(harmonic_bins(k, n, last).values())
    spectrum = amplitude_spectrum(record)
    empty = [b for b in range(len(spectrum)) if b not in excluded]
    if not empty:
        raise MeasureError(f"no empty bin is left in a {n}-sample record")
    worst = max(empty, key=lambda b: spectrum[b])
    return _dbc(spectrum[worst], reference, f"the largest spur (bin {worst})"), worst


def corner_frequency(reference_db, frequencies, gains_db):
    if len(frequencies) != len(gains_db) or len(frequencies) < 2:
        raise MeasureError("the corner needs at least two tones, each with one gain")
    order = np.argsort(frequencies)
    frequency = np.asarray(frequencies, dtype=float)[order]
    gain = np.asarray(gains_db, dtype=float)[order]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("two corner tones share one frequency")
    target = reference_db - HALF_POWER_DB

    # Take the lowest tone at or below the target, bracketed by the tone under it
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise MeasureError(f"every tone up to {frequency[-1]:g} Hz stays above "
                           f"{target:.4f} dB, no pair brackets the corner")
    upper = below[0]
    if upper == 0:
        if gain[0] == target:
            return float(frequency[0])
        raise MeasureError(f"the lowest tone ({frequency[0]:g} Hz) is already below "
                           f"{target:.4f} dB, no pair brackets the corner")
    lower = upper - 1
    slope = (frequency[upper] - frequency[lower]) / (gain[upper] - gain[lower])
    return float(frequency[lower] + (target - gain[lower]) * slope)


def offset_mv(record):
    return 1e3 * float(np.mean(record))


def settle_time(instants, vout, common_modes, output_band=3e-3, common_band=25e-3, final=10):
    """Time after which the output stays within its band of the final value and every common
    mode within its band of vcm; the final value is the mean of the last samples."""
    if len(vout) < 2 * final:
        raise MeasureError(f"{len(vout)} samples, the settling check needs at least {2 * final}")
    target = float(np.mean(vout[-final:]))
    inside = np.abs(vout - target) <= output_band
    for values in common_modes:
        inside &= np.abs(values) <= common_band
    if not inside[-final:].all():
        raise MeasureError(f"the output is still outside its band in the last {final} samples "
                           "(it never settles within the run)")
    outside = np.flatnonzero(~inside)
    return float(instants[0] if outside.size == 0 else instants[outside[-1] + 1])


# Run a mode from the command line

def load_record(path, fs, count, names):
    wave = read_wave(path, ("time", "pa", "p1") + tuple(names))
    print(f"fft: read {len(wave['time'])} time points from {path}")
    try:
        instants, samples = sample_held(wave, fs, names)
        print(f"fft: {len(instants)} samples held between the falls of pa and p1, "
              f"keeping the last {count}")
        return {name: last_record(values, count) for name, values in samples.items()}
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def run_f3db(options, path):
    n = options.samples
    record = load_record(path, options.fs, n, ("vout", "vin"))
    tones = [options.ref_bin] + options.bins
    if options.atten_bin is not None:
        tones.append(options.atten_bin)
    if len(set(tones)) != len(tones):
        raise MeasureError("the reference, corner and attenuation bins must all differ")
    for k in tones:
        _check_tone_bin(k, n)

    reference_db = gain_db(record["vout"], record["vin"], options.ref_bin)
    gains = [gain_db(record["vout"], record["vin"], k) for k in options.bins]
    frequencies = [k * options.fs / n for k in options.bins]
    corner = corner_frequency(reference_db, frequencies, gains)
    reference = abs(bin_amplitude(record["vout"], options.ref_bin))

    # Leave the stopband tone out of the spur search without its harmonics, which lie far under it
    # and fold onto the tone itself at a quarter of the sample rate
    others = [] if options.atten_bin is None else [options.atten_bin]
    spur, _ = largest_spur(record["vout"], [options.ref_bin] + options.bins, reference, others=others)

    figures = {"f3db_khz": corner / 1e3, "gain_ref_db": reference_db, "spur_dbc": spur}
    figures.update({f"gain_bin{k}_db": gain for k, gain in zip(options.bins, gains)})
    if options.atten_bin is not None:
        figures["atten_db"] = -gain_db(record["vout"], record["vin"], options.atten_bin)
    return figures


def run_thd(options, path):
    record = load_record(path, options.fs, options.samples, ("vout",))
    thd, levels = harmonic_distortion(record["vout"], options.bin)
    vpp = 2 * abs(bin_amplitude(record["vout"], options.bin))
    return {"thd_dbc": thd, "vout_vpp": vpp, "h2_dbc": levels[2], "h3_dbc": levels[3]}


def run_atten(options, path):
    record = load_record(path, options.fs, options.samples, ("vout", "vin"))
    _check_tone_bin(options.bin, options.samples)
    figures = {"atten_db": -gain_db(record["vout"], record["vin"], options.bin)}

    # An input tone near the sample rate folds onto its own bin in both records alike
    if options.image_bin is not None:
        _check_tone_bin(options.image_bin, options.samples)
        if options.image_bin == options.bin:
            raise MeasureError("the image and attenuation bins must differ")
        figures["image_gain_db"] = gain_db(record["vout"], record["vin"], options.image_bin)
    return figures


def run_settle(options, path):
    names = ("vout", "cm1", "cm2")
    wave = read_wave(path, ("time", "pa", "p1") + names)
    print(f"fft: read {len(wave['time'])} time points from {path}")
    try:
        # Clock edges under the supply ramp may be irregular; hold the rest to the period
        instants, samples = sample_held(wave, options.fs, names, options.steady_from)
        print(f"fft: {len(instants)} samples held between the falls of pa and p1")
        settled = settle_time(instants, samples["vout"], (samples["cm1"], samples["cm2"]))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return {"settle_us": settled * 1e6, "vout_final_mv": 1e3 * float(np.mean(samples["vout"][-10:]))}


def tone_fit(instants, values, frequency):
    """Least-squares fit of a cosine, a sine at the known frequency and a constant."""
    phase = 2 * np.pi * frequency * instants
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise MeasureError(f"the tone fit over {len(values)} samples is singular")
    return coefficients


def tone_wave(instants, coefficients, frequency):
    phase = 2 * np.pi * frequency * instants
    return coefficients[0] * np.cos(phase) + coefficients[1] * np.sin(phase) + coefficients[2]


def run_wake(options, path):
    names = ("vout", "vin", "cm1", "cm2")
    wave = read_wave(path, ("time", "pa", "p1", "pd") + names)
    print(f"fft: read {len(wave['time'])} time points from {path}")
    try:
        falls = crossings(wave["time"], wave["pd"], "pd", rising=False)
        if len(falls) != 1:
            raise MeasureError(f"pd falls {len(falls)} times, once is expected")
        released = falls[0]
        print(f"fft: pd falls at {released * 1e6:.4f} us")

        # The first phases after the release may be short; hold the rest to the period
        instants, samples = sample_held(wave, options.fs, names, released + options.steady_after)
        keep = instants > released
        instants = instants[keep]
        samples = {name: values[keep] for name, values in samples.items()}
        print(f"fft: {len(instants)} samples held after pd falls")

        # Fit the settled tone from the limit on, and judge every sample against it
        window = instants >= released + options.fit_after
        if np.count_nonzero(window) < options.fit_samples:
            raise MeasureError(f"{np.count_nonzero(window)} samples after "
                               f"{options.fit_after * 1e6:.2f} us, the fit needs "
                               f"{options.fit_samples}")
        output = tone_fit(instants[window], samples["vout"][window], options.tone)
        source = tone_fit(instants[window], samples["vin"][window], options.tone)
        error = samples["vout"] - tone_wave(instants, output, options.tone)
        settled = settle_time(instants, error, (samples["cm1"], samples["cm2"]))
    except MeasureError as failure:
        raise MeasureError(f"{path}: {failure}") from None
    return {"wake_us": (settled - released) * 1e6,
            "tone_gain_db": 20 * np.log10(np.hypot(*output[:2]) / np.hypot(*source[:2])),
            "fit_rms_mv": 1e3 * float(np.sqrt(np.mean(error[window] ** 2)))}


def run_offset(options, path):
    record = load_record(path, options.fs, options.samples, ("vout",))
    return {"vos_mv": offset_mv(record["vout"])}


MODES = {
    "f3db": (run_f3db, 200),
    "thd": (run_thd, 256),
    "atten": (run_atten, 32),
    "offset": (run_offset, 8),
    "settle": (run_settle, 0),
    "wake": (run_wake, 0),
}


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Figures from the sampled filter output.")
    modes = parser.add_subparsers(dest="mode", required=True)
    for mode, (_, samples) in MODES.items():
        sub = modes.add_parser(mode)
        sub.add_argument("--file", help="wrdata file (default $SIGNOFF_DIR/wave.txt)")
        sub.add_argument("--fs", type=float, default=10e6, help="sample rate in Hz")
        sub.add_argument("--samples", type=int, default=samples, help="record length")
        if mode == "f3db":
            sub.add_argument("--ref-bin", type=int, default=1)
            sub.add_argument("--bins", type=int, nargs="+", default=[9, 10, 11])
            sub.add_argument("--atten-bin", type=int, help="bin of a stopband tone")
        elif mode == "thd":
            sub.add_argument("--bin", type=int, default=3)
        elif mode == "atten":
            sub.add_argument("--bin", type=int, default=8)
            sub.add_argument("--image-bin", type=int, help="bin of a folded input tone")
        elif mode == "settle":
            sub.add_argument("--steady-from", type=float, default=2e-6,
                             help="time in s after which the clock must be regular")
        elif mode == "wake":
            sub.add_argument("--tone", type=float, default=500e3, help="input tone in Hz")
            sub.add_argument("--steady-after", type=float, default=0.3e-6,
                             help="time in s after pd falls from which the clock must be regular")
            sub.add_argument("--fit-after", type=float, default=5e-6,
                             help="time in s after pd falls from which the tone is fitted")
            sub.add_argument("--fit-samples", type=int, default=20,
                             help="fewest samples in the fit")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse_arguments(argv)
    path = None
    try:
        if options.file:
            path = Path(options.file)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "wave.txt"
        else:
            raise MeasureError("no input: give --file or set SIGNOFF_DIR")
        if not options.fs > 0:
            raise MeasureError(f"--fs must be positive, not {options.fs}")
        figures = MODES[options.mode][0](options, path)

        # Check every figure before printing any
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except MeasureError as error:
        message = str(error)
        if path is not None and not message.startswith(str(path)):
            message = f"{path}: {message}"
        print(f"fft: error: {message}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
