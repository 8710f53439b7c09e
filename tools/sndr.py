#!/usr/bin/env python3
"""SNDR, DC agreement and level sweeps of the real-number model"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
import stream  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "decant_model.sv", ROOT / "model" / "decant_model_tb.sv"]
RATE = 1.024e6
RECORD = 65536
SETTLE = 2048
TONE_BIN = 65
BAND = 4000.0
HALF_SCALE = 0.5
DC_INPUT = 0.125
DC_SETTLE = 30
SWEEP_LEVELS = [-60, -50, -40, -30, -20, -12, -9, -6, -3, -1, 0]
PULSE_LOSS_DB = 0.1


class ModelError(Exception):
    pass


def log(message):
    sys.stderr.write(f"sndr: {message}\n")
    sys.stderr.flush()


# build and run the model

def build_model(folder, simulator):
    """Compile the model and its testbench into folder; returns the command that runs it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    if simulator == "icarus":
        image = folder / "decant_model.vvp"
        command = ["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in SOURCES]
        run_command = ["vvp", "-n", str(image)]
    else:
        build = folder / "verilator"
        command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   "--top-module", "decant_model_tb", "--Mdir", str(build), "-o", "decant_model",
                   "-j", "1"] + [str(path) for path in SOURCES]
        run_command = [str(build / "decant_model")]
    log(f"building the model with {simulator}")
    with open(folder / f"build_{simulator}.log", "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0:
        raise ModelError(f"{simulator} build failed (see {folder / f'build_{simulator}.log'})")
    log(f"model built in {time.monotonic() - start:.1f} s")
    return run_command


def run_model(run_command, params, stream_path, clocks, amplitude=0.0, frequency=0.0, offset=0.0,
              range_high=False, seed=None, phase=0.0):
    """Run the model testbench and return its ±1 samples from valid on."""
    stream_path = Path(stream_path)
    if stream_path.exists():
        stream_path.unlink()
    arguments = [f"+params={params}", f"+stream={stream_path}", f"+clocks={clocks}",
                 f"+amplitude_v={amplitude:.9e}", f"+frequency_hz={frequency:.9e}",
                 f"+offset_v={offset:.9e}", f"+range_high={1 if range_high else 0}",
                 f"+phase_rad={phase:.9e}"]
    if seed is not None:
        arguments.append(f"+seed={seed}")
    start = time.monotonic()
    result = subprocess.run(run_command + arguments, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith(("decant_model", "%Fatal", "FATAL", "ERROR")) or "error" in line.lower():
            log(line.strip())
    fatal = [line for line in (result.stdout + result.stderr).splitlines()
             if "fatal" in line.lower() or "error" in line.lower()]
    if result.returncode != 0 or fatal:
        raise ModelError(f"the model stopped ({result.returncode}): {' | '.join(fatal[-3:])}")
    try:
        bits = stream.read_bits(stream_path)
    except stream.StreamError as error:
        raise ModelError(str(error)) from None
    if bits.size != clocks:
        raise ModelError(f"{stream_path}: {bits.size} samples, not {clocks}")
    log(f"{stream_path.name}: {clocks} clocks in {time.monotonic() - start:.1f} s, mean {bits.mean():+.4f}")
    return bits


# measurements

def tone_amplitude(tables, i_dac, level, table="gm_table"):
    """Input amplitude whose ideal stream amplitude is level times the DAC level, through the gm curve."""
    upper = model_params.input_for_level(tables, level, i_dac, table)
    lower = model_params.input_for_level(tables, -level, i_dac, table)
    return (upper - lower) / 2


def measure_sndr(bits, tone, output=None):
    """In-band SNDR of RECORD samples after SETTLE, with the tone on its own bin."""
    if bits.size < SETTLE + RECORD:
        raise ModelError(f"{bits.size} samples, need {SETTLE + RECORD}")
    frequency, power = stream.spectrum(bits[SETTLE:SETTLE + RECORD], RATE)
    if output:
        decibels = 10 * np.log10(np.maximum(power, 1e-30))
        np.savetxt(output, np.column_stack([frequency, decibels]), header="frequency_hz power_dbfs",
                   fmt="%.6e")
        log(f"wrote {output}")
    try:
        sndr, found = stream.in_band_sndr(frequency, power, BAND, tone)
    except stream.StreamError as error:
        raise ModelError(str(error)) from None
    return sndr


def tone_frequency():
    return TONE_BIN * RATE / RECORD


def run_tone(run_command, params, tables, folder, suffix, range_high, level, seed):
    name = "gm_table_high" if range_high else "gm_table"
    values = tables["values"]
    i_dac = values["i_dac_high_a" if range_high else "i_dac_a"]
    try:
        amplitude = tone_amplitude(tables, i_dac, level, name)
    except model_params.ParameterError as error:
        raise ModelError(str(error)) from None
    frequency = tone_frequency()
    log(f"range {'high' if range_high else 'low'}: {20 * math.log10(level):.2f} dBFS is "
        f"{1e3 * amplitude:.3f} mV at {frequency:.3f} Hz (bin {TONE_BIN})")
    bits = run_model(run_command, params, folder / f"stream{suffix}.txt", SETTLE + RECORD,
                     amplitude=amplitude, frequency=frequency, range_high=range_high, seed=seed)
    return measure_sndr(bits, frequency, folder / f"spectrum{suffix}.txt")


def load_parameters(params):
    try:
        values, tables = model_params.read_parameters(params)
    except model_params.ParameterError as error:
        raise ModelError(str(error)) from None
    tables["values"] = values
    return tables


def run_folder(args):
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR", "")).resolve()
    if not str(folder) or not folder.is_dir():
        raise ModelError("give --out or run inside a signoff command bench (SIGNOFF_DIR)")
    return folder


def log_times(times, decks_seconds, model_seconds):
    for name, seconds in times.items():
        log(f"time: {name} deck {seconds:.0f} s")
    log(f"time: decks and build {decks_seconds:.0f} s, model {model_seconds:.1f} s")


# commands

def command_sndr(args):
    folder = run_folder(args)
    started = time.monotonic()

    # build the model while the block decks run
    with ThreadPoolExecutor(max_workers=1) as pool:
        build = pool.submit(build_model, folder / "model", args.simulator)
        try:
            _, times = model_params.extract(folder, jobs=2)
        except model_params.ParameterError as error:
            raise ModelError(str(error)) from None
        run_command = build.result()
    extracted = time.monotonic()
    params = folder / "params.txt"
    tables = load_parameters(params)

    # range low, then range high
    low = run_tone(run_command, params, tables, folder, "", False, HALF_SCALE, args.seed)
    high = run_tone(run_command, params, tables, folder, "_high", True, HALF_SCALE, args.seed)
    log_times(times, extracted - started, time.monotonic() - extracted)
    print(f"sndr_db = {low:.3f}")
    print(f"sndr_db_high = {high:.3f}")


def command_model_dc(args):
    folder = run_folder(args)
    started = time.monotonic()

    # run the whole-circuit dc deck beside the block decks
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    try:
        dc_deck = model_params.write_deck("benches/dc.sp", folder / "dc", header, netlist)
    except model_params.ParameterError as error:
        raise ModelError(str(error)) from None
    with ThreadPoolExecutor(max_workers=2) as pool:
        build = pool.submit(build_model, folder / "model", args.simulator)
        dc_run = pool.submit(model_params.run_deck, "dc", dc_deck)
        try:
            _, times = model_params.extract(folder, jobs=1)
            _, times["dc"] = dc_run.result()
        except model_params.ParameterError as error:
            raise ModelError(str(error)) from None
        run_command = build.result()
    extracted = time.monotonic()

    # transistor mean, exactly as the dc bench's post takes it
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "stream.py"), "mean",
                             str(folder / "dc" / "stream.txt"), "--settle", str(DC_SETTLE),
                             "--name", "mean_transistor"], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise ModelError("the transistor stream could not be read")
    label, _, value = result.stdout.strip().partition(" = ")
    if label != "mean_transistor":
        raise ModelError(f"unexpected output from stream.py: {result.stdout.strip()[:80]}")
    transistor = float(value)

    # model at the same input and window
    params = folder / "params.txt"
    load_parameters(params)
    bits = run_model(run_command, params, folder / "stream_model.txt", DC_SETTLE + stream.TAPS,
                     offset=DC_INPUT, seed=args.seed)
    model = stream.sinc2_mean(bits, DC_SETTLE)
    log_times(times, extracted - started, time.monotonic() - extracted)
    print(f"mean_transistor = {transistor:.6f}")
    print(f"mean_model = {model:.6f}")
    print(f"mean_diff = {model - transistor:.6f}")


def command_sweep(args):
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()
    tables = load_parameters(params)
    run_command = build_model(folder / "model", args.simulator)
    rows, failed = [], 0
    for level in SWEEP_LEVELS:
        log(f"level {level} dBFS")
        try:
            sndr = run_tone(run_command, params, tables, folder, f"_{-level}dB", False, 10 ** (level / 20),
                            args.seed)
        except ModelError as error:
            log(f"level {level} dBFS: no SNDR: {error}")
            sndr, failed = math.nan, failed + 1
        rows.append((level, sndr))
    with open(folder / "sndr_sweep.csv", "w") as handle:
        handle.write("level_dbfs,sndr_db\n")
        for level, sndr in rows:
            handle.write(f"{level},{sndr:.3f}\n")
    log(f"wrote {folder / 'sndr_sweep.csv'}")
    if failed:
        raise ModelError(f"{failed} levels gave no SNDR")


def pulse_losses(rows):
    """Mean SNDR loss over the seeds at each charge, against the same seeds at zero charge."""
    reference = {seed: sndr for charge, seed, sndr in rows if charge == 0}
    if not reference:
        raise ModelError("the charges hold no 0, so there is no reference SNDR")
    losses = {}
    for charge in sorted({charge for charge, _, _ in rows}):
        seeds = [(seed, sndr) for value, seed, sndr in rows if value == charge]
        if any(seed not in reference for seed, _ in seeds):
            raise ModelError(f"{charge:g} ppm has a seed without a reference run")
        losses[charge] = float(np.mean([reference[seed] - sndr for seed, sndr in seeds]))
    return losses


def charge_for_loss(losses, sign, loss=PULSE_LOSS_DB):
    """Charge of one sign that loses loss, from a fit of the added error power to the charge squared.

    An even charge adds an error of its own, so 10^(loss/10) - 1 grows as the charge squared.
    The fit weighs the large charges most, whose loss stands clear of the scatter between runs.
    """
    points = [(charge, 10 ** (value / 10) - 1) for charge, value in losses.items() if charge * sign > 0]
    if not points:
        raise ModelError(f"no charge of sign {'+' if sign > 0 else '-'} was swept")
    slope = sum(power * charge ** 2 for charge, power in points) / sum(charge ** 4 for charge, _ in points)
    if not slope > 0:
        raise ModelError(f"the charges of sign {'+' if sign > 0 else '-'} lose no SNDR on average")
    for charge, power in points:
        log(f"{charge:+g} ppm: added error {power:.4f} of the noise, {slope * charge ** 2:.4f} by the fit")
    return sign * math.sqrt((10 ** (loss / 10) - 1) / slope)


def command_pulse_sweep(args):
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()
    try:
        values, tables = model_params.read_parameters(params)
    except model_params.ParameterError as error:
        raise ModelError(str(error)) from None
    if 0 not in args.charges:
        raise ModelError("the charges must hold 0, the reference")
    if args.fixed_timing:
        overdrive, up, down = tables["quantizer_table"]
        worst = float(max(np.max(up), np.max(down)))
        tables = {**tables, "quantizer_table": (overdrive, np.full_like(up, worst), np.full_like(down, worst))}
        log(f"every switching time set to the table's largest, {1e9 * worst:.3f} ns")
    name = "dac_pulse_even_high_ppm" if args.range_high else "dac_pulse_even_ppm"
    log(f"{name} from {params}: {values[name]:g} ppm, swept over {', '.join(f'{c:g}' for c in args.charges)}")
    run_command = build_model(folder / "model", args.simulator)

    # one parameter set per charge, each run with every seed
    rows = []
    for charge in args.charges:
        run = folder / f"even_{charge:+g}ppm"
        model_params.write_parameters(run, {**values, name: charge}, tables,
                                      f"{params} with {name} = {charge:g}")
        run_tables = load_parameters(run / "params.txt")
        for seed in args.seeds:
            sndr = run_tone(run_command, run / "params.txt", run_tables, run, f"_seed{seed}",
                            args.range_high, HALF_SCALE, seed)
            log(f"{charge:+g} ppm, seed {seed}: {sndr:.3f} dB")
            rows.append((charge, seed, sndr))
    with open(folder / "pulse_sweep.csv", "w") as handle:
        handle.write("even_ppm,seed,sndr_db\n")
        for charge, seed, sndr in rows:
            handle.write(f"{charge:g},{seed},{sndr:.3f}\n")
    log(f"wrote {folder / 'pulse_sweep.csv'}")

    # mean loss at each charge, and the charge of each sign that loses PULSE_LOSS_DB
    losses = pulse_losses(rows)
    for charge, loss in losses.items():
        log(f"{charge:+g} ppm: mean loss {loss:.3f} dB over {len(args.seeds)} seeds")
    reference = [sndr for charge, _, sndr in rows if charge == 0]
    print(f"sndr_db_mean = {np.mean(reference):.3f}")
    for sign, label in ((1, "positive"), (-1, "negative")):
        if any(charge * sign > 0 for charge in args.charges):
            print(f"even_ppm_{label} = {charge_for_loss(losses, sign):.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    sndr = commands.add_parser("sndr", help="extract parameters, then SNDR at -6 dBFS with range low and high")
    model_dc = commands.add_parser("model-dc", help="dc deck and model at +125 mV: sinc2 means and their difference")
    sweep = commands.add_parser("sweep", help="SNDR over input level from a parameter file")
    sweep.add_argument("--params", required=True)
    pulse = commands.add_parser("pulse-sweep", help="SNDR at -6 dBFS against the even DAC transition charge")
    pulse.add_argument("--params", required=True)
    pulse.add_argument("--charges", type=float, nargs="+", required=True, help="even charges in ppm, 0 among them")
    pulse.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4])
    pulse.add_argument("--range-high", action="store_true")
    pulse.add_argument("--fixed-timing", action="store_true",
                       help="switch at the table's largest time whatever the overdrive, as a retimed DAC does")
    for sub in (sndr, model_dc, sweep, pulse):
        sub.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
        sub.add_argument("--simulator", choices=["verilator", "icarus"], default="verilator")
    for sub in (sndr, model_dc, sweep):
        sub.add_argument("--seed", type=int, help="noise seed (default: the model's own)")
    sweep.set_defaults(out="build/sndr_sweep")
    pulse.set_defaults(out="build/pulse_sweep")
    args = parser.parse_args(argv)

    try:
        if shutil.which("verilator" if args.simulator == "verilator" else "iverilog") is None:
            raise ModelError(f"{args.simulator} is not on PATH")
        {"sndr": command_sndr, "model-dc": command_model_dc, "sweep": command_sweep,
         "pulse-sweep": command_pulse_sweep}[args.command](args)
    except ModelError as error:
        print(f"sndr: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
