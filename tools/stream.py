#!/usr/bin/env python3
"""Sinc² means, spectra and DAC agreement of the modulator's bit stream"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

BOXCAR = 64
TAPS = 2 * BOXCAR - 1


class StreamError(Exception):
    pass


def log(message):
    print(f"stream: {message}", file=sys.stderr, flush=True)


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise StreamError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise StreamError(f"{path}: file is empty")

    names = lines[0].split()
    try:
        float(names[0])
        raise StreamError(f"{path}: no header line; write it with 'set wr_vecnames'")
    except ValueError:
        pass

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise StreamError(f"{path}:{number}: {len(words)} values under {len(names)} column names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise StreamError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if not rows:
        raise StreamError(f"{path}: header but no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise StreamError(f"{path}: data holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise StreamError(f"{path}: the first column ({names[0]}) is not a rising time scale")
    return [name.lower() for name in names], data


def column(names, data, signal):
    """Return the column named v(signal) or signal."""
    for candidate in (f"v({signal})".lower(), signal.lower()):
        if candidate in names[1:]:
            return data[:, names.index(candidate)]
    raise StreamError(f"no column for {signal} (columns: {' '.join(names)})")


def crossings(time, values, threshold, rising):
    """Times at which values cross threshold, linearly interpolated."""
    above = values >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = values[index], values[index + 1]
    fraction = (threshold - start) / (end - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_stream(time, clock, dout, valid):
    """Sample dout at each falling clock edge from the first one after valid rises.

    Returns the samples as ±1 and the edge times.
    """
    high = float(np.max(clock))
    if high <= 0:
        raise StreamError("the clock never goes high")
    threshold = high / 2
    log(f"clock high level {high:.3f} V, threshold {threshold:.3f} V")

    if valid[0] >= threshold:
        raise StreamError("valid is high at the start of the record, so its rise cannot be found")
    valid_rises = crossings(time, valid, threshold, rising=True)
    if valid_rises.size == 0:
        raise StreamError("valid never rises")
    valid_rise = valid_rises[0]
    log(f"valid rises at {valid_rise * 1e6:.4f} us")

    falling = crossings(time, clock, threshold, rising=False)
    falling = falling[falling > valid_rise]
    valid_falls = crossings(time, valid, threshold, rising=False)
    valid_falls = valid_falls[valid_falls > valid_rise]
    if valid_falls.size:
        log(f"valid falls at {valid_falls[0] * 1e6:.4f} us; samples stop there")
        falling = falling[falling < valid_falls[0]]

    levels = np.interp(falling, time, dout)
    unclear = np.nonzero(np.abs(levels - threshold) < 0.2 * high)[0]
    if unclear.size:
        first = unclear[0]
        raise StreamError(f"dout is {levels[first]:.3f} V at the falling edge at "
                          f"{falling[first] * 1e6:.4f} us, neither low nor high")
    log(f"{falling.size} falling clock edges after valid")
    return np.where(levels > threshold, 1.0, -1.0), falling


def release_time(time, values):
    """Time at which a single step crosses halfway between the record's first and last levels."""
    first, last = values[0], values[-1]
    span = float(np.max(values) - np.min(values))
    if span <= 0 or abs(last - first) < 0.5 * span:
        raise StreamError("the release signal holds no step from one level to another")
    steps = crossings(time, values, (first + last) / 2, rising=last > first)
    if steps.size != 1:
        raise StreamError(f"the release signal crosses its midpoint {steps.size} times, not once")
    return float(steps[0])


def read_bits(path):
    """Read a plain bit file: one 0 or 1 per line, as the model writes it. Returns ±1."""
    path = Path(path)
    if not path.is_file():
        raise StreamError(f"{path}: no such file")
    bits = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        word = line.strip()
        if not word:
            continue
        if word not in ("0", "1"):
            raise StreamError(f"{path}:{number}: '{word[:20]}' is not a bit")
        bits.append(1.0 if word == "1" else -1.0)
    if not bits:
        raise StreamError(f"{path}: file is empty")
    return np.array(bits)


def sinc2_window():
    """Two 64-clock boxcars convolved: 127 taps that sum to 1."""
    box = np.ones(BOXCAR)
    window = np.convolve(box, box)
    return window / window.sum()


def sinc2_mean(bits, settle):
    window = sinc2_window()
    needed = settle + TAPS
    if bits.size < needed:
        raise StreamError(f"too few samples after valid: {bits.size}, need {settle} to settle and {TAPS} to average")
    log(f"skipping {settle} clocks, averaging samples {settle} to {needed - 1}")
    return float(np.dot(window, bits[settle:needed]))


def load_bits(path, clock, data, valid, release=None):
    """Samples after valid and their edge times; with release, also the step's time."""
    names, table = read_wrdata(path)
    log(f"read {path}: {table.shape[0]} rows, columns {' '.join(names)}")
    time = table[:, 0]
    clock_values, valid_values = column(names, table, clock), column(names, table, valid)
    bits, edges = sample_stream(time, clock_values, column(names, table, data), valid_values)
    if release is None:
        return bits, edges, None

    released = release_time(time, column(names, table, release))
    valid_rise = crossings(time, valid_values, float(np.max(clock_values)) / 2, rising=True)[0]
    if released <= valid_rise:
        raise StreamError(f"the release at {released * 1e6:.4f} us comes before valid "
                          f"at {valid_rise * 1e6:.4f} us")
    return bits, edges, released


def command_mean(args):
    if args.bits:
        if args.release:
            raise StreamError("--release needs a simulator record, not a bit file")
        bits = read_bits(args.file)
        log(f"read {args.file}: {bits.size} bits after valid")
        print(f"{args.name} = {sinc2_mean(bits, args.settle):.6f}")
        return
    bits, edges, released = load_bits(args.file, args.clock, args.data, args.valid, args.release)

    # count the settling clocks from the release instead of from valid
    if released is not None:
        first = int(np.searchsorted(edges, released))
        log(f"release at {released * 1e6:.4f} us, {first} sampling edges after valid")
        bits = bits[first:]
    mean = sinc2_mean(bits, args.settle)
    log(f"{np.count_nonzero(bits[args.settle:args.settle + TAPS] > 0)} ones in the window")
    print(f"{args.name} = {mean:.6f}")


def dac_states(dp, dn):
    """DAC state from its switch gates: +1 for dp high and dn low, -1 for the reverse, 0 otherwise."""
    high = float(max(np.max(dp), np.max(dn)))
    if high <= 0:
        raise StreamError("the DAC switch gates never go high")
    level_high, level_low = 0.7 * high, 0.3 * high
    dp_high, dp_low = dp >= level_high, dp <= level_low
    dn_high, dn_low = dn >= level_high, dn <= level_low
    return np.where(dp_high & dn_low, 1.0, np.where(dp_low & dn_high, -1.0, 0.0)), high


def command_dac(args):
    names, table = read_wrdata(args.file)
    log(f"read {args.file}: {table.shape[0]} rows, columns {' '.join(names)}")
    time = table[:, 0]
    bits, edges = sample_stream(time, column(names, table, args.clock), column(names, table, args.data),
                                column(names, table, args.valid))
    if edges.size == 0:
        raise StreamError("no sampling edge after valid")

    # read the DAC state at the same edges that sample dout
    dp = np.interp(edges, time, column(names, table, args.dp))
    dn = np.interp(edges, time, column(names, table, args.dn))
    states, high = dac_states(dp, dn)
    log(f"DAC gate high level {high:.3f} V")

    # count and describe the mismatches
    wrong = np.nonzero(states != bits)[0]
    undefined = np.count_nonzero(states[wrong] == 0)
    one_over_zero = np.count_nonzero((bits[wrong] > 0) & (states[wrong] < 0))
    zero_over_one = np.count_nonzero((bits[wrong] < 0) & (states[wrong] > 0))
    log(f"{edges.size} sampling edges: {one_over_zero} with dout 1 and the DAC at 0, "
        f"{zero_over_one} with dout 0 and the DAC at 1, {undefined} with the DAC in neither state")
    if wrong.size:
        first = wrong[0]
        log(f"first mismatch at {edges[first] * 1e6:.4f} us: dout {int(bits[first] > 0)}, "
            f"dp {dp[first]:.3f} V, dn {dn[first]:.3f} V")
    print(f"{args.name} = {wrong.size}")


def blackman_harris(count):
    phase = 2 * math.pi * np.arange(count) / count
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def spectrum(bits, rate):
    """One-sided power spectrum of the ±1 samples, Blackman-Harris window, in dBFS per bin."""
    window = blackman_harris(bits.size)
    transform = np.fft.rfft(bits * window)
    power = np.abs(transform) ** 2 / np.sum(window) ** 2
    power[1:] *= 2
    frequency = np.fft.rfftfreq(bits.size, d=1 / rate)
    return frequency, power


def in_band_sndr(frequency, power, band, tone=None):
    """SNDR in dB over (0, band], with the largest tone as signal.

    With tone (Hz), the largest in-band bin must be the tone's own bin.
    """
    # The window spreads a tone over about four bins each side, and DC over the first four.
    spread = 4
    in_band = np.nonzero((frequency > 0) & (frequency <= band))[0]
    in_band = in_band[in_band > spread]
    if in_band.size < 2 * spread + 2:
        raise StreamError("too few bins in band for an SNDR; record more clocks")
    peak = in_band[np.argmax(power[in_band])]
    if tone is not None:
        expected = int(round(tone / (frequency[1] - frequency[0])))
        if abs(tone - frequency[expected]) > 1e-6 * (frequency[1] - frequency[0]) + 1e-9 * tone:
            raise StreamError(f"the tone at {tone:g} Hz is not on a bin of this spectrum")
        if peak != expected:
            raise StreamError(f"the largest in-band tone is at {frequency[peak]:.3f} Hz, "
                              f"not on the tone's bin at {tone:.3f} Hz")
    tone = (in_band >= peak - spread) & (in_band <= peak + spread)
    signal = power[in_band[tone]].sum()
    noise = power[in_band[~tone]].sum()
    if noise <= 0:
        raise StreamError("no noise power in band")
    return 10 * math.log10(signal / noise), frequency[peak]


def command_spectrum(args):
    if args.bits:
        bits = read_bits(args.file)
        log(f"read {args.file}: {bits.size} bits")
        rate = args.rate
    else:
        bits, edges, _ = load_bits(args.file, args.clock, args.data, args.valid)
        rate = 1 / np.median(np.diff(edges))
    bits = bits[args.settle:]
    if args.count:
        if bits.size < args.count:
            raise StreamError(f"{bits.size} samples after settling, fewer than the {args.count} asked for")
        bits = bits[:args.count]
    if bits.size < 256:
        raise StreamError(f"too few samples for a spectrum: {bits.size}, need at least 256")
    log(f"{bits.size} samples at {rate / 1e6:.4f} MHz")
    frequency, power = spectrum(bits, rate)

    # write the spectrum
    if args.output:
        decibels = 10 * np.log10(np.maximum(power, 1e-30))
        np.savetxt(args.output, np.column_stack([frequency, decibels]),
                   header="frequency_hz power_dbfs", fmt="%.6e")
        log(f"wrote {args.output}")

    # report in-band SNDR, as a figure only when asked
    try:
        sndr, tone = in_band_sndr(frequency, power, args.band, args.tone)
    except StreamError as error:
        if args.name or args.tone:
            raise
        log(f"no SNDR: {error}")
        return
    log(f"largest in-band tone at {tone:.1f} Hz, SNDR {sndr:.2f} dB over {args.band:g} Hz")
    if args.name:
        print(f"{args.name} = {sndr:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    mean = commands.add_parser("mean", help="sinc² mean of 127 clocks after valid")
    spectral = commands.add_parser("spectrum", help="windowed FFT of the samples after valid")
    dac = commands.add_parser("dac", help="count sampling edges at which dout differs from the DAC state")
    for sub in (mean, spectral, dac):
        sub.add_argument("file", help="ngspice wrdata file (wr_singlescale, wr_vecnames)")
        sub.add_argument("--clock", default="clk")
        sub.add_argument("--data", default="dout")
        sub.add_argument("--valid", default="valid")
    for sub in (mean, spectral):
        sub.add_argument("--settle", type=int, default=0, help="clocks skipped after valid (or the release)")
        sub.add_argument("--bits", action="store_true",
                         help="file holds one 0 or 1 per line from valid on, as the model writes it")
    dac.add_argument("--dp", default="xdut.dp", help="DAC switch gate that is high for a 1")
    dac.add_argument("--dn", default="xdut.dn", help="DAC switch gate that is high for a 0")
    dac.add_argument("--name", default="dout_dac_mismatches", help="figure name to print")
    mean.add_argument("--name", required=True, help="figure name to print")
    mean.add_argument("--release", help="column holding one input step; --settle counts from it")
    spectral.add_argument("--count", type=int, default=0, help="samples used (default: all)")
    spectral.add_argument("--band", type=float, default=4000.0, help="signal band in Hz")
    spectral.add_argument("--output", help="write frequency and dBFS columns here")
    spectral.add_argument("--name", help="print the in-band SNDR in dB under this name")
    spectral.add_argument("--tone", type=float, help="tone frequency in Hz; it must be the largest in-band bin")
    spectral.add_argument("--rate", type=float, default=1.024e6, help="sample rate of a bit file in Hz")
    args = parser.parse_args(argv)

    if getattr(args, "settle", 0) < 0:
        parser.error("--settle must not be negative")
    try:
        if args.command == "mean":
            command_mean(args)
        elif args.command == "dac":
            command_dac(args)
        else:
            command_spectrum(args)
    except StreamError as error:
        print(f"stream: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
