#!/usr/bin/env python3
"""Whole-modulator tone spectrum at transistor level beside the model's"""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
import sndr  # noqa: E402
import stream  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = "benches/tone.sp"
RATE = 1.024e6
RECORD = 4096
SETTLE = 64
VALID_CLOCKS = 20
EN_TIME = 1e-6
TONE_BIN = 5
AMPLITUDE = 0.125
BAND = 4000.0
NOISE_BAND = (4000.0, 64000.0)
PHASES = 8
QUIET = ["noise_white_v2_per_hz", "noise_flicker_v2", "dac_noise_white_per_hz", "dac_noise_flicker",
         "dac_noise_white_high_per_hz", "dac_noise_flicker_high"]

# the model testbench's clock: rising edges at (k + 1/2)·T, valid at the sixteenth,
# samples on the falling edges from then on
MODEL_FIRST_SAMPLE = 16


class ToneError(Exception):
    pass


def log(message):
    sys.stderr.write(f"tone: {message}\n")
    sys.stderr.flush()


def tone_frequency():
    return TONE_BIN * RATE / RECORD


def record_length():
    """Clocks in the record: 4,096, or a shorter diagnostic record from TONE_CLOCKS."""
    text = os.environ.get("TONE_CLOCKS", str(RECORD))
    try:
        clocks = int(text)
    except ValueError:
        raise ToneError(f"TONE_CLOCKS = {text} is not a whole number") from None
    if clocks < 256:
        raise ToneError(f"TONE_CLOCKS = {clocks} is too short for a spectrum")
    return clocks


# spectra

def spectrum(bits):
    """One-sided power spectrum with a Hann window, in full-scale power per bin.

    A tone on an exact bin falls into that bin and its two neighbours alone, so a tone
    near DC keeps every other in-band bin for the noise.
    """
    window = np.hanning(bits.size + 1)[:-1]
    power = np.abs(np.fft.rfft(bits * window)) ** 2 / np.sum(window) ** 2
    power[1:] *= 2
    return np.fft.rfftfreq(bits.size, d=1 / RATE), power, bits.size * np.sum(window ** 2) / np.sum(window) ** 2


def figures_of(bits):
    """In-band SNDR and the noise power from 4 to 64 kHz of one record.

    The SNDR needs the tone on a bin, which holds for the 4,096-clock record only; a shorter
    record gives the noise alone, taken clear of the window's spread of the tone.
    """
    frequency, power, noise_bandwidth = spectrum(bits)
    spacing = frequency[1] - frequency[0]
    tone_bin = tone_frequency() / spacing
    sndr_db = None
    if bits.size == RECORD:
        if abs(tone_bin - round(tone_bin)) > 1e-9:
            raise ToneError(f"the tone at {tone_frequency():g} Hz is not on a bin of the record")
        index = np.arange(frequency.size)
        tone = np.abs(index - round(tone_bin)) <= 1
        in_band = (index >= 2) & (frequency <= BAND)
        signal, noise = power[tone].sum(), power[in_band & ~tone].sum()
        if noise <= 0:
            raise ToneError("no noise power in band")
        if np.argmax(np.where(in_band, power, 0)) != round(tone_bin):
            raise ToneError("the largest in-band bin is not the tone's")
        sndr_db = 10 * math.log10(signal / noise)
    upper = ((frequency > NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
             & (np.abs(frequency - tone_frequency()) > 4 * spacing))
    noise = power[upper].sum() / noise_bandwidth
    if noise <= 0:
        raise ToneError("no noise power from 4 to 64 kHz")
    return sndr_db, 10 * math.log10(noise), (frequency, power)


def write_spectrum(path, spectrum):
    frequency, power = spectrum
    np.savetxt(path, np.column_stack([frequency, 10 * np.log10(np.maximum(power, 1e-30))]),
               header="frequency_hz power_dbfs", fmt="%.6e")
    log(f"wrote {path}")


# transistor record

def transistor_record(path, clocks):
    """The record after 64 settling clocks from valid, and the time of its first sample."""
    try:
        bits, edges, _ = stream.load_bits(path, "clk", "dout", "valid")
    except stream.StreamError as error:
        raise ToneError(str(error)) from None
    if bits.size < SETTLE + clocks:
        raise ToneError(f"{path}: {bits.size} samples after valid, need {SETTLE + clocks}")
    return bits[SETTLE:SETTLE + clocks], float(edges[SETTLE])


def probe_figures(path):
    """DAC switching times after each comparator edge, and v2 at those edges."""
    try:
        names, table = stream.read_wrdata(path)
        clock = stream.column(names, table, "xdut.cmp_clk")
        positive = stream.column(names, table, "xdut.dp")
        v2 = stream.column(names, table, "v2")
    except stream.StreamError as error:
        raise ToneError(str(error)) from None
    time_axis = table[:, 0]
    half = float(np.max(clock)) / 2
    edges = stream.crossings(time_axis, clock, half, rising=True)
    if edges.size < SETTLE:
        raise ToneError(f"{path}: {edges.size} comparator edges, fewer than the settling clocks")

    # pair each DAC transition with the comparator edge before it
    switches = np.sort(np.concatenate([stream.crossings(time_axis, positive, half, rising=True),
                                       stream.crossings(time_axis, positive, half, rising=False)]))
    index = np.searchsorted(edges, switches) - 1
    keep = index >= 0
    delays = switches[keep] - edges[index[keep]]
    if delays.size == 0:
        raise ToneError(f"{path}: the DAC never switched")
    if np.any(delays > 0.5 / RATE):
        raise ToneError(f"{path}: a DAC transition comes more than half a period after its edge")
    levels = np.interp(edges, time_axis, v2)
    return {
        "dac_delay_min_ns": 1e9 * delays.min(),
        "dac_delay_max_ns": 1e9 * delays.max(),
        "dac_delay_sigma_ns": 1e9 * delays.std(),
        "v2_small_pct": 100.0 * np.mean(np.abs(levels) < 1e-3),
        "v2_min_mv": 1e3 * levels.min(),
        "v2_max_mv": 1e3 * levels.max(),
    }


# model records

def quiet_parameters(params):
    """A copy of the parameter file with every noise density at zero, beside its tables."""
    params = Path(params)
    lines, found = [], set()
    for line in params.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in QUIET:
            line = f"{words[0]} = 0"
            found.add(words[0])
        lines.append(line)
    missing = sorted(set(QUIET) - found)
    if missing:
        raise ToneError(f"{params}: no {', '.join(missing)} to turn off")
    quiet = params.parent / "params_quiet.txt"
    quiet.write_text("\n".join(lines) + "\n")
    try:
        model_params.read_parameters(quiet)
    except model_params.ParameterError as error:
        raise ToneError(str(error)) from None
    log(f"wrote {quiet}")
    return quiet


def model_records(run_command, params, folder, record_start, clocks):
    """Model records at the transistor run's tone phase and seven more, 45 degrees apart."""
    frequency = tone_frequency()
    model_start = (MODEL_FIRST_SAMPLE + SETTLE) / RATE
    aligned = 2 * math.pi * frequency * (record_start - model_start)
    records = []
    for step in range(PHASES):
        phase = math.remainder(aligned + 2 * math.pi * step / PHASES, 2 * math.pi)
        try:
            bits = sndr.run_model(run_command, params, folder / f"stream_model_{step}.txt", SETTLE + clocks,
                                  amplitude=AMPLITUDE, frequency=frequency, phase=phase)
        except sndr.ModelError as error:
            raise ToneError(str(error)) from None
        records.append(bits[SETTLE:])
    return records


# comparison

def describe(sndr_db, noise_db):
    sndr_text = "no SNDR off the 4,096-clock record" if sndr_db is None else f"SNDR {sndr_db:.2f} dB"
    return f"{sndr_text}, noise from 4 to 64 kHz {noise_db:.2f} dBFS"


def compare(transistor_stream, params, folder, run_command, clocks, probe=None):
    folder.mkdir(parents=True, exist_ok=True)
    bits, record_start = transistor_record(transistor_stream, clocks)
    transistor_sndr, transistor_noise, spectrum = figures_of(bits)
    write_spectrum(folder / "spectrum_transistor.txt", spectrum)
    log(f"transistors, {clocks} clocks: {describe(transistor_sndr, transistor_noise)}")

    quiet = quiet_parameters(params)
    results = []
    for step, record in enumerate(model_records(run_command, quiet, folder, record_start, clocks)):
        model_sndr, model_noise, spectrum = figures_of(record)
        if step == 0:
            write_spectrum(folder / "spectrum_model.txt", spectrum)
        log(f"model, phase {45 * step} degrees: {describe(model_sndr, model_noise)}")
        results.append((math.nan if model_sndr is None else model_sndr, model_noise))
    results = np.array(results)

    # compare with the mean over the phases, within twice their standard deviation
    mean = results.mean(axis=0)
    tolerance = 2 * results.std(axis=0, ddof=1)
    figures = {"record_clocks": clocks}
    if transistor_sndr is not None:
        figures.update({
            "sndr_transistor_db": transistor_sndr,
            "sndr_model_same_phase_db": results[0, 0],
            "sndr_model_db": mean[0],
            "sndr_tolerance_db": tolerance[0],
            "sndr_diff_db": transistor_sndr - mean[0],
        })
        figures["sndr_agrees"] = float(abs(figures["sndr_diff_db"]) <= tolerance[0])
    figures.update({
        "noise_transistor_dbfs": transistor_noise,
        "noise_model_same_phase_dbfs": results[0, 1],
        "noise_model_dbfs": mean[1],
        "noise_tolerance_db": tolerance[1],
        "noise_diff_db": transistor_noise - mean[1],
    })
    figures["noise_agrees"] = float(abs(figures["noise_diff_db"]) <= tolerance[1])
    if probe is not None:
        figures.update(probe_figures(probe))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


# commands

def set_stop_time(deck, clocks):
    """End the transient a few clocks after the record: en, the wake-up, settling, record."""
    stop = EN_TIME + (VALID_CLOCKS + SETTLE + clocks) / RATE
    lines = deck.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(".param tstop=")]
    if len(found) != 1:
        raise ToneError(f"{deck}: expected one '.param tstop=' line, found {len(found)}")
    words = lines[found[0]].split()
    words[1] = f"tstop={stop:.6e}"
    lines[found[0]] = " ".join(words)
    deck.write_text("\n".join(lines) + "\n")
    log(f"record of {clocks} clocks, transient to {stop * 1e3:.4f} ms")


def command_run(args):
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR", "")).resolve()
    if not str(folder) or not folder.is_dir():
        raise ToneError("give --out or run inside a signoff command bench (SIGNOFF_DIR)")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ToneError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    started = time.monotonic()
    clocks = record_length()

    # run the whole modulator beside the block decks and the model build
    try:
        deck = model_params.write_deck(DECK, folder / "transistors", header, netlist)
        set_stop_time(deck, clocks)
        with ThreadPoolExecutor(max_workers=2) as pool:
            build = pool.submit(sndr.build_model, folder / "model", "verilator")
            whole = pool.submit(model_params.run_deck, "tone", deck)
            model_params.extract(folder, jobs=1)
            whole.result()
            run_command = build.result()
    except (model_params.ParameterError, sndr.ModelError) as error:
        raise ToneError(str(error)) from None
    log(f"time: transistors and block decks {time.monotonic() - started:.0f} s")
    compare(folder / "transistors" / "stream.txt", folder / "params.txt", folder, run_command, clocks,
            probe=folder / "transistors" / "probe.txt")


def command_compare(args):
    folder = Path(args.out).resolve()
    try:
        run_command = sndr.build_model(folder / "model", "verilator")
    except sndr.ModelError as error:
        raise ToneError(str(error)) from None
    compare(Path(args.stream), Path(args.params), folder, run_command, record_length(),
            probe=Path(args.probe) if args.probe else None)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="transistor run, block decks and model at one corner")
    run.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    again = commands.add_parser("compare", help="compare a finished transistor run with the model")
    again.add_argument("--stream", required=True, help="the tone deck's stream.txt")
    again.add_argument("--params", required=True, help="model parameters of the same corner")
    again.add_argument("--probe", help="the tone deck's probe.txt")
    again.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        {"run": command_run, "compare": command_compare}[args.command](args)
    except ToneError as error:
        print(f"tone: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
