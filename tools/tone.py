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
SOURCES_INCLUDE = ".include benches/sequencer_sources.spice"
CELLS_INCLUDE = ".include build/sequencer/sequencer.spice"
RATE = 1.024e6
PERIOD = 1 / RATE
RECORD = 4096
SETTLE = 64
VALID_CLOCKS = 20
EDGE_CLOCKS = 21
EN_TIME = 1e-6
TONE_FREQUENCY = 1000.0
AMPLITUDE = 0.125
BAND = 4000.0
NOISE_BANDS = {"noise_4_16": (4000.0, 16000.0), "noise_16_64": (16000.0, 64000.0),
               "noise_4_64": (4000.0, 64000.0)}
HARMONICS = (2, 3, 4, 5)
PHASES = 8
SMALL_DECISION = 1e-3
SWITCH_MATCH = 50e-12
QUIET = ["noise_white_v2_per_hz", "noise_flicker_v2", "dac_noise_white_per_hz", "dac_noise_flicker",
         "dac_noise_white_high_per_hz", "dac_noise_flicker_high"]
SEQUENCER_OUTPUTS = ["bias_en", "rst", "boost", "cmp_clk", "valid_core"]

# the model testbench's clock: rising edges at (k + 1/2)·T, valid at the sixteenth,
# samples on the falling edges from then on
MODEL_FIRST_SAMPLE = 16


class ToneError(Exception):
    pass


def log(message):
    sys.stderr.write(f"tone: {message}\n")
    sys.stderr.flush()


def tone_bin(clocks):
    """The 1 kHz tone's bin in a record of clocks; it must fall on one."""
    position = TONE_FREQUENCY * clocks / RATE
    if abs(position - round(position)) > 1e-9 or round(position) < 2:
        raise ToneError(f"a 1 kHz tone is not on a bin of a {clocks}-clock record")
    return int(round(position))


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
    """In-band SNDR, H2 to H5, and the noise in the bands above 4 kHz of one record.

    A harmonic is its own bin against the tone's, which is exact for tones on a bin under
    the Hann window. A band's noise leaves out the tone's bins and four more each side.
    """
    frequency, power, noise_bandwidth = spectrum(bits)
    spacing = frequency[1] - frequency[0]
    center = tone_bin(bits.size)
    index = np.arange(frequency.size)

    # SNDR
    tone = np.abs(index - center) <= 1
    in_band = (index >= 2) & (frequency <= BAND)
    signal, noise = power[tone].sum(), power[in_band & ~tone].sum()
    if noise <= 0:
        raise ToneError("no noise power in band")
    if np.argmax(np.where(in_band, power, 0)) != center:
        raise ToneError("the largest in-band bin is not the tone's")
    figures = {"sndr": 10 * math.log10(signal / noise)}

    # harmonics
    for order in HARMONICS:
        if order * center >= power.size:
            raise ToneError(f"H{order} is beyond the record's bandwidth")
        figures[f"h{order}"] = 10 * math.log10(max(power[order * center], 1e-30) / power[center])

    # noise bands
    for name, (low, high) in NOISE_BANDS.items():
        band = ((frequency > low) & (frequency <= high)
                & (np.abs(frequency - TONE_FREQUENCY) > 4 * spacing))
        band_noise = power[band].sum() / noise_bandwidth
        if band_noise <= 0:
            raise ToneError(f"no noise power from {low / 1e3:g} to {high / 1e3:g} kHz")
        figures[name] = 10 * math.log10(band_noise)
    return figures, (frequency, power)


def write_spectrum(path, spectrum):
    frequency, power = spectrum
    np.savetxt(path, np.column_stack([frequency, 10 * np.log10(np.maximum(power, 1e-30))]),
               header="frequency_hz power_dbfs", fmt="%.6e")
    log(f"wrote {path}")


# transistor record

def transistor_record(path, clocks, settle=SETTLE):
    """The record after the settling clocks from valid, and the time of its first sample."""
    try:
        bits, edges, _ = stream.load_bits(path, "clk", "dout", "valid")
    except stream.StreamError as error:
        raise ToneError(str(error)) from None
    if bits.size < settle + clocks:
        raise ToneError(f"{path}: {bits.size} samples after valid, need {settle + clocks}")
    return bits[settle:settle + clocks], float(edges[settle])


def comparator_edges(path):
    """Comparator edges, the DAC's switching time after each, and v2 at each."""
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
    if edges.size < 2:
        raise ToneError(f"{path}: {edges.size} comparator edges")

    # pair each DAC transition with the comparator edge before it
    switches = np.sort(np.concatenate([stream.crossings(time_axis, positive, half, rising=True),
                                       stream.crossings(time_axis, positive, half, rising=False)]))
    index = np.searchsorted(edges, switches) - 1
    keep = index >= 0
    switch_time = np.full(edges.size, np.nan)
    switch_time[index[keep]] = switches[keep] - edges[index[keep]]
    if np.all(np.isnan(switch_time)):
        raise ToneError(f"{path}: the DAC never switched")
    if np.nanmax(switch_time) > 0.5 * PERIOD:
        raise ToneError(f"{path}: a DAC transition comes more than half a period after its edge")

    # the DAC's state half a period after each edge
    state = np.interp(edges + 0.5 * PERIOD, time_axis, positive) > half
    return edges, switch_time, np.interp(edges, time_axis, v2), state


def probe_figures(path):
    """DAC switching times after each comparator edge, and v2 at those edges."""
    edges, switch_time, levels, _ = comparator_edges(path)
    if edges.size < SETTLE:
        raise ToneError(f"{path}: {edges.size} comparator edges, fewer than the settling clocks")
    delays = switch_time[~np.isnan(switch_time)]
    return {
        "dac_delay_min_ns": 1e9 * delays.min(),
        "dac_delay_max_ns": 1e9 * delays.max(),
        "dac_delay_sigma_ns": 1e9 * delays.std(),
        "v2_small_pct": 100.0 * np.mean(np.abs(levels) < 1e-3),
        "v2_min_mv": 1e3 * levels.min(),
        "v2_max_mv": 1e3 * levels.max(),
    }


# sequencer edges

def ramp_ends(at_10, at_90, rising):
    """The ends of a straight ramp through the 10 % and 90 % crossings of one edge."""
    first, last = (at_10, at_90) if rising else (at_90, at_10)
    span = last - first
    if span <= 0:
        raise ToneError("an edge's 90 % crossing comes before its 10 % crossing")
    return first - span / 8, last + span / 8


def sequencer_edges(path):
    """Source parameters that repeat the kit-cell sequencer's edges in a short run."""
    try:
        names, table = stream.read_wrdata(path)
        signals = {name: stream.column(names, table, f"xdut.{name}") for name in SEQUENCER_OUTPUTS}
        clock = stream.column(names, table, "clk")
    except stream.StreamError as error:
        raise ToneError(str(error)) from None
    time_axis = table[:, 0]
    high = float(np.max(clock))

    def edges(name, rising, count):
        at_10 = stream.crossings(time_axis, signals[name], 0.1 * high, rising)
        at_90 = stream.crossings(time_axis, signals[name], 0.9 * high, rising)
        if at_10.size < count or at_90.size < count:
            raise ToneError(f"{path}: {name} has {min(at_10.size, at_90.size)} "
                            f"{'rising' if rising else 'falling'} edges, need {count}")
        return [ramp_ends(at_10[k], at_90[k], rising) for k in range(count)]

    clock_edges = stream.crossings(time_axis, clock, high / 2, rising=True)
    clock_edges = clock_edges[clock_edges > EN_TIME]

    def clock_number(when):
        return int(np.searchsorted(clock_edges, when))

    parameters = {}
    (parameters["bias_en_on"], parameters["bias_en_high"]), = edges("bias_en", True, 1)
    (parameters["rst_off"], parameters["rst_low"]), = edges("rst", False, 1)
    (parameters["boost_on"], parameters["boost_high"]), = edges("boost", True, 1)
    (parameters["boost_off"], parameters["boost_low"]), = edges("boost", False, 1)
    (parameters["valid_on"], parameters["valid_high"]), = edges("valid_core", True, 1)
    (rise_start, rise_end), second = edges("cmp_clk", True, 2)
    (fall_start, fall_end), = edges("cmp_clk", False, 1)
    parameters.update({"cmp_clk_on": rise_start, "cmp_clk_rise": rise_end - rise_start,
                       "cmp_clk_fall": fall_end - fall_start, "cmp_clk_width": fall_start - rise_end})
    repeat = second[0] - rise_start - PERIOD
    if abs(repeat) > 5e-12:
        raise ToneError(f"{path}: cmp_clk's second pulse is {repeat * 1e12:.1f} ps off a clock period")
    for name, when in (("bias_en", parameters["bias_en_high"]), ("rst", parameters["rst_low"]),
                       ("boost on", parameters["boost_high"]), ("boost off", parameters["boost_low"]),
                       ("cmp_clk", rise_end), ("valid", parameters["valid_high"])):
        log(f"kit-cell {name} edge at {when * 1e6:.4f} us, clock {clock_number(when)} after en")
    log(f"kit-cell cmp_clk: rise {parameters['cmp_clk_rise'] * 1e12:.1f} ps, fall "
        f"{parameters['cmp_clk_fall'] * 1e12:.1f} ps, width {parameters['cmp_clk_width'] * 1e9:.3f} ns")
    return parameters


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


def model_records(run_command, params, folder, record_start, clocks, phase_deg=0.0):
    """Model records at the transistor run's tone phase and seven more, 45 degrees apart."""
    model_start = (MODEL_FIRST_SAMPLE + SETTLE) / RATE
    aligned = 2 * math.pi * TONE_FREQUENCY * (record_start - model_start) + math.radians(phase_deg)
    records = []
    for step in range(PHASES):
        phase = math.remainder(aligned + 2 * math.pi * step / PHASES, 2 * math.pi)
        try:
            bits = sndr.run_model(run_command, params, folder / f"stream_model_{step}.txt", SETTLE + clocks,
                                  amplitude=AMPLITUDE, frequency=TONE_FREQUENCY, phase=phase)
        except sndr.ModelError as error:
            raise ToneError(str(error)) from None
        records.append(bits[SETTLE:])
    return records


# comparison

def describe(figures):
    harmonics = ", ".join(f"H{order} {figures[f'h{order}']:.1f}" for order in HARMONICS)
    return (f"SNDR {figures['sndr']:.2f} dB, {harmonics} dBc, noise {figures['noise_4_16']:.2f} dBFS "
            f"from 4 to 16 kHz and {figures['noise_16_64']:.2f} dBFS from 16 to 64 kHz")


def compare(transistor_stream, params, folder, run_command, clocks, probe=None, phase_deg=0.0):
    folder.mkdir(parents=True, exist_ok=True)
    bits, record_start = transistor_record(transistor_stream, clocks)
    transistor, spectrum = figures_of(bits)
    write_spectrum(folder / "spectrum_transistor.txt", spectrum)
    log(f"transistors, {clocks} clocks: {describe(transistor)}")

    quiet = quiet_parameters(params)
    results = {name: [] for name in transistor}
    for step, record in enumerate(model_records(run_command, quiet, folder, record_start, clocks, phase_deg)):
        model, spectrum = figures_of(record)
        if step == 0:
            write_spectrum(folder / "spectrum_model.txt", spectrum)
        log(f"model, phase {45 * step} degrees: {describe(model)}")
        for name, value in model.items():
            results[name].append(value)

    # compare with the mean over the phases, within twice their standard deviation
    center = tone_bin(clocks)
    figures = {"record_clocks": clocks, "tone_bin": center}
    for order in HARMONICS:
        figures[f"h{order}_in_band"] = float(order * TONE_FREQUENCY <= BAND)
    for name, value in transistor.items():
        values = np.array(results[name])
        mean, tolerance = values.mean(), 2 * values.std(ddof=1)
        figures.update({
            f"{name}_transistor": value,
            f"{name}_model_same_phase": values[0],
            f"{name}_model": mean,
            f"{name}_tolerance": tolerance,
            f"{name}_diff": value - mean,
            f"{name}_agrees": float(abs(value - mean) <= tolerance),
        })
    if probe is not None:
        figures.update(probe_figures(probe))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


# decks

def write_tone_deck(folder, header, netlist, options, stop, sources=None):
    """The tone deck with the kit-cell sequencer, or with sources at the given edges."""
    text = (ROOT / DECK).read_text()
    if text.count(SOURCES_INCLUDE) != 1:
        raise ToneError(f"{DECK}: expected one '{SOURCES_INCLUDE}' line")
    if sources is None:
        text = text.replace(SOURCES_INCLUDE, CELLS_INCLUDE)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tone.sp").write_text(text)
    try:
        deck = model_params.write_deck(folder / "tone.sp", folder, header, netlist)
    except model_params.ParameterError as error:
        raise ToneError(str(error)) from None

    lines = deck.read_text().splitlines()
    replace_line(lines, ".param tstop=", lambda words: [words[0], f"tstop={stop:.9e}"] + words[2:])
    replace_line(lines, ".param tphase=", lambda words: [words[0], f"tphase={options.phase:g}"])
    replace_line(lines, ".options reltol=", lambda words: [
        ".options", f"reltol={options.reltol:g}", f"vntol={options.vntol:g}", f"abstol={options.abstol:g}"])
    if sources is not None:
        lines[1:1] = [f".param {name}={value:.12e}" for name, value in sources.items()]
    deck.write_text("\n".join(lines) + "\n")
    log(f"{folder.name}: {'sources' if sources else 'kit-cell'} sequencer, reltol {options.reltol:g}, "
        f"vntol {options.vntol:g}, abstol {options.abstol:g}, transient to {stop * 1e6:.3f} us")
    return deck


def replace_line(lines, start, change):
    found = [index for index, line in enumerate(lines) if line.startswith(start)]
    if len(found) != 1:
        raise ToneError(f"expected one '{start}' line in the tone deck, found {len(found)}")
    lines[found[0]] = " ".join(change(lines[found[0]].split()))


def stop_time(clocks, settle=SETTLE):
    """End the transient a clock after the record: en, the wake-up, settling, record."""
    return EN_TIME + (VALID_CLOCKS + settle + clocks) / RATE


def run_tone_deck(name, deck):
    try:
        model_params.run_deck(name, deck)
    except model_params.ParameterError as error:
        raise ToneError(str(error)) from None


def signoff_setting():
    folder = Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise ToneError("run inside a signoff command bench (SIGNOFF_DIR)")
    if not header or not netlist:
        raise ToneError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return folder, header, netlist


def kit_cell_edges(folder, header, netlist, options):
    """Run the kit-cell deck to just past valid and read its sequencer's edges."""
    deck = write_tone_deck(folder / "sequencer_cells", header, netlist, options,
                           EN_TIME + EDGE_CLOCKS * PERIOD)
    run_tone_deck("kit-cell sequencer edges", deck)
    return sequencer_edges(deck.parent / "sequencer.txt")


# commands

def command_run(args):
    folder, header, netlist = signoff_setting()
    started = time.monotonic()
    edges = kit_cell_edges(folder, header, netlist, args)

    # run the whole modulator beside the block decks and the model build
    deck = write_tone_deck(folder / "transistors", header, netlist, args, stop_time(args.clocks), edges)
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            build = pool.submit(sndr.build_model, folder / "model", "verilator")
            whole = pool.submit(run_tone_deck, "tone", deck)
            model_params.extract(folder, jobs=1)
            whole.result()
            run_command = build.result()
    except (model_params.ParameterError, sndr.ModelError) as error:
        raise ToneError(str(error)) from None
    log(f"time: transistors and block decks {time.monotonic() - started:.0f} s")
    compare(folder / "transistors" / "stream.txt", folder / "params.txt", folder, run_command, args.clocks,
            probe=folder / "transistors" / "probe.txt", phase_deg=args.phase)


def equivalence(cells_probe, sources_probe, clocks):
    """Bits and DAC switching times of two decks, edge by edge, up to the first small decision."""
    cells, sources = comparator_edges(cells_probe), comparator_edges(sources_probe)
    count = min(cells[0].size, sources[0].size)
    if count < clocks:
        raise ToneError(f"{count} comparator edges in the shorter record, need {clocks}")
    shift = np.abs(cells[0][:count] - sources[0][:count])
    small = np.nonzero((np.abs(cells[2][:count]) < SMALL_DECISION)
                       | (np.abs(sources[2][:count]) < SMALL_DECISION))[0]
    compared = int(small[0]) if small.size else count
    same_bits = cells[3][:compared] == sources[3][:compared]
    switched = ~np.isnan(cells[1][:compared]) & ~np.isnan(sources[1][:compared])
    one_sided = np.isnan(cells[1][:compared]) != np.isnan(sources[1][:compared])
    switch_diff = np.abs((cells[0] + cells[1])[:compared] - (sources[0] + sources[1])[:compared])[switched]
    figures = {
        "edges_compared": compared,
        "first_small_decision": compared if small.size else -1,
        "small_v2_uv": 1e6 * min(abs(cells[2][compared]), abs(sources[2][compared])) if small.size else 0.0,
        "bit_mismatches": float(np.count_nonzero(~same_bits) + np.count_nonzero(one_sided)),
        "clock_edge_shift_max_ps": 1e12 * shift.max(),
        "switch_diff_max_ps": 1e12 * switch_diff.max() if switch_diff.size else 0.0,
        "switches_compared": float(switch_diff.size),
    }
    figures["switch_within_50ps"] = float(figures["switch_diff_max_ps"] <= 1e12 * SWITCH_MATCH)

    # how long the two decks make the same decisions past the first small one
    same = cells[3][:count] == sources[3][:count]
    figures["first_bit_mismatch"] = float(np.argmin(same)) if not same.all() else -1.0
    figures["bit_mismatches_all"] = float(np.count_nonzero(~same))
    figures["edges_all"] = float(count)
    return figures


def command_equivalence(args):
    folder, header, netlist = signoff_setting()
    edges = kit_cell_edges(folder, header, netlist, args)
    stop = stop_time(args.clocks, settle=0)
    cells = write_tone_deck(folder / "cells", header, netlist, args, stop)
    sources = write_tone_deck(folder / "sources", header, netlist, args, stop, edges)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_tone_deck, name, deck) for name, deck in (("kit cells", cells), ("sources", sources))]
        for run in runs:
            run.result()
    for name, value in equivalence(cells.parent / "probe.txt", sources.parent / "probe.txt", args.clocks).items():
        print(f"{name} = {value:.4f}")


def command_compare(args):
    folder = Path(args.out).resolve()
    try:
        run_command = sndr.build_model(folder / "model", "verilator")
    except sndr.ModelError as error:
        raise ToneError(str(error)) from None
    compare(Path(args.stream), Path(args.params), folder, run_command, args.clocks,
            probe=Path(args.probe) if args.probe else None, phase_deg=args.phase)


def add_options(parser, clocks):
    parser.add_argument("--clocks", type=int, default=clocks, help=f"clocks in the record (default {clocks})")
    parser.add_argument("--reltol", type=float, default=1e-3)
    parser.add_argument("--vntol", type=float, default=1e-6)
    parser.add_argument("--abstol", type=float, default=1e-12)
    parser.add_argument("--phase", type=float, default=0.0, help="the tone's phase at t = 0 in degrees")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="transistor run, block decks and model at one corner")
    add_options(run, RECORD)
    same = commands.add_parser("equivalence", help="kit-cell and source-driven sequencer from valid on")
    add_options(same, 200)
    again = commands.add_parser("compare", help="compare a finished transistor run with the model")
    again.add_argument("--stream", required=True, help="the tone deck's stream.txt")
    again.add_argument("--params", required=True, help="model parameters of the same corner")
    again.add_argument("--probe", help="the tone deck's probe.txt")
    again.add_argument("--out", required=True)
    again.add_argument("--clocks", type=int, default=RECORD)
    again.add_argument("--phase", type=float, default=0.0, help="the transistor tone's phase at t = 0 in degrees")
    args = parser.parse_args(argv)
    try:
        {"run": command_run, "equivalence": command_equivalence, "compare": command_compare}[args.command](args)
    except ToneError as error:
        print(f"tone: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
