#!/usr/bin/env python3
"""Real-number model parameters from the block benches"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CLOCK_PERIOD = 1 / 1.024e6
BAND = (100.0, 4000.0)
DAC_NOISE_BAND = 4000.0
BENCHES = ["gm1", "loop_ac", "noise1", "dac_noise", "quantizer", "dac_pulse", "dac_v1"]
TABLE_STEP = 0.002
TABLE_HALF_SPAN = 0.26
TIMING_OVERDRIVES = [0.1, 0.01, 0.001, 0.0001]
TIMING_LABELS = ["100mv", "10mv", "1mv", "0p1mv"]
DAC_V1_HALF = 0.05
DAC_V1_FULL = 0.1
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)


class ParameterError(Exception):
    pass


def log(message):
    sys.stderr.write(f"model_params: {message}\n")
    sys.stderr.flush()


# parameter file

PARAMETER_NAMES = [
    "clock_period_s", "c1_f", "i_dac_a", "i_dac_high_a", "gm_table", "gm_table_high",
    "int1_leak_per_s", "int1_leak_high_per_s",
    "int2_rate_per_s", "int2_rate_high_per_s", "int2_leak_per_s", "int2_leak_high_per_s",
    "int2_zero_s", "int2_zero_high_s",
    "quantizer_table", "quantizer_offset_v", "quantizer_hysteresis_v", "quantizer_hold_v",
    "noise_white_v2_per_hz", "noise_flicker_v2",
    "dac_noise_white_per_hz", "dac_noise_flicker", "dac_noise_white_high_per_hz",
    "dac_noise_flicker_high", "dac_noise_band_hz",
    "dac_pulse_even_ppm", "dac_pulse_odd_ppm", "dac_pulse_even_high_ppm", "dac_pulse_odd_high_ppm",
    "dac_v1_even_ppm_per_v", "dac_v1_even_ppm_per_v3", "dac_v1_odd_ppm_per_v2", "dac_v1_odd_ppm_per_v4",
    "dac_v1_even_high_ppm_per_v", "dac_v1_even_high_ppm_per_v3", "dac_v1_odd_high_ppm_per_v2",
    "dac_v1_odd_high_ppm_per_v4",
]
TABLE_NAMES = ["gm_table", "gm_table_high", "quantizer_table"]


def write_parameters(folder, values, tables, title):
    """Write params.txt, its gm tables and its switching-time table into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [name for name in PARAMETER_NAMES if name not in values and name not in TABLE_NAMES]
    if missing:
        raise ParameterError(f"no value for {', '.join(missing)}")
    lines = [f"# {title}"]
    for name in PARAMETER_NAMES:
        if name in TABLE_NAMES:
            file_name = f"{name}.txt"
            if name == "quantizer_table":
                write_timing(folder / file_name, *tables[name])
            else:
                write_table(folder / file_name, *tables[name])
            lines.append(f"{name} = {file_name}")
        else:
            value = float(values[name])
            if not math.isfinite(value):
                raise ParameterError(f"{name} is {value}")
            lines.append(f"{name} = {value:.9e}")
    (folder / "params.txt").write_text("\n".join(lines) + "\n")
    log(f"wrote {folder / 'params.txt'}")


def write_table(path, voltage, current):
    with open(path, "w") as handle:
        handle.write("# v_id_v i_od_a\n")
        for v, i in zip(voltage, current):
            handle.write(f"{v:.6f} {i:.9e}\n")


def write_timing(path, overdrive, time_up, time_down):
    with open(path, "w") as handle:
        handle.write("# overdrive_v t_up_s t_down_s\n")
        for v, up, down in zip(overdrive, time_up, time_down):
            handle.write(f"{v:.6g} {up:.9e} {down:.9e}\n")


def read_parameters(path):
    """Read params.txt and its tables; every name must be there and every value a number."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise ParameterError(f"{path}:{number}: not a 'name = value' line: {line.strip()[:60]}")
        values[words[0]] = words[2]
    if not values:
        raise ParameterError(f"{path}: holds no parameters")
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    numbers, tables = {}, {}
    for name in PARAMETER_NAMES:
        if name == "quantizer_table":
            tables[name] = read_timing(path.parent / values[name])
            continue
        if name in TABLE_NAMES:
            tables[name] = read_table(path.parent / values[name])
            continue
        try:
            numbers[name] = float(values[name])
        except ValueError:
            raise ParameterError(f"{path}: {name} = {values[name]} is not a number") from None
        if not math.isfinite(numbers[name]):
            raise ParameterError(f"{path}: {name} is {values[name]}")
    return numbers, tables


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such table")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise ParameterError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise ParameterError(f"{path}:{number}: expected 'v_id i_od'")
        rows.append(row)
    if len(rows) < 3:
        raise ParameterError(f"{path}: {len(rows)} rows, too few for a table")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ParameterError(f"{path}: v_id does not rise")
    return table[:, 0], table[:, 1]


def read_timing(path):
    """Switching times up and down at 100, 10, 1 and 0.1 mV of overdrive, in that order."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such table")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise ParameterError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise ParameterError(f"{path}:{number}: expected 'overdrive t_up t_down'")
        if row[1] < 0 or row[2] < 0:
            raise ParameterError(f"{path}:{number}: negative switching time")
        rows.append((number, row))
    if len(rows) != len(TIMING_OVERDRIVES):
        raise ParameterError(f"{path}: {len(rows)} overdrives, not the {len(TIMING_OVERDRIVES)} "
                             "decades from 100 mV to 0.1 mV")
    for (number, row), expected in zip(rows, TIMING_OVERDRIVES):
        if abs(row[0] - expected) > 1e-6 * expected:
            raise ParameterError(f"{path}:{number}: overdrive {row[0]:g} V where {expected:g} V belongs "
                                 "(the rows run from 100 mV down to 0.1 mV)")
    table = np.array([row for _, row in rows])
    return table[:, 0], table[:, 1], table[:, 2]


def input_for_level(tables, level, i_dac, name="gm_table"):
    """Input voltage whose i_od is level times the DAC current, from the gm table."""
    voltage, current = tables[name]
    target = level * i_dac
    if not current[0] < target < current[-1]:
        raise ParameterError(f"{level:g} of the DAC current lies outside the gm table")
    if np.any(np.diff(current) <= 0):
        raise ParameterError("i_od does not rise with v_id, so the table has no inverse")
    return float(np.interp(target, current, voltage))


# ideal set

def ideal_parameters():
    i_dac = 1.5e-6
    gm1 = i_dac / 0.25
    voltage = np.round(np.arange(-0.4, 0.4 + 1e-9, TABLE_STEP), 9)
    table = (voltage, gm1 * voltage)
    values = {
        "clock_period_s": CLOCK_PERIOD,
        "c1_f": 20e-12,
        "i_dac_a": i_dac,
        "i_dac_high_a": 1.25 * i_dac,
        "int1_leak_per_s": 0.0,
        "int1_leak_high_per_s": 0.0,
        "int2_rate_per_s": 1 / CLOCK_PERIOD,
        "int2_rate_high_per_s": 1 / CLOCK_PERIOD,
        "int2_leak_per_s": 0.0,
        "int2_leak_high_per_s": 0.0,
        "int2_zero_s": 1.5 * CLOCK_PERIOD,
        "int2_zero_high_s": 1.5 * CLOCK_PERIOD,
        "quantizer_offset_v": 0.0,
        "quantizer_hysteresis_v": 0.0,
        "quantizer_hold_v": 0.0,
        "noise_white_v2_per_hz": 0.0,
        "noise_flicker_v2": 0.0,
        "dac_noise_white_per_hz": 0.0,
        "dac_noise_flicker": 0.0,
        "dac_noise_white_high_per_hz": 0.0,
        "dac_noise_flicker_high": 0.0,
        "dac_noise_band_hz": DAC_NOISE_BAND,
        "dac_pulse_even_ppm": 0.0,
        "dac_pulse_odd_ppm": 0.0,
        "dac_pulse_even_high_ppm": 0.0,
        "dac_pulse_odd_high_ppm": 0.0,
        **{name: 0.0 for name in PARAMETER_NAMES if name.startswith("dac_v1_")},
    }
    zero = np.zeros(len(TIMING_OVERDRIVES))
    timing = (np.array(TIMING_OVERDRIVES), zero, zero)
    return values, {"gm_table": table, "gm_table_high": table, "quantizer_table": timing}


# bench decks run through the sign-off header and netlist

def kit_cells_file():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.environ.get("PDK", "sky130A")
    path = Path(root) / kit / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise ParameterError(f"{path}: the kit's standard-cell netlist is missing")
    return path


def expand_deck(path, seen=()):
    """Lines of a deck with relative includes inlined and cell netlists dropped."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such deck or include")
    if path in seen:
        raise ParameterError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc") and len(words) == 2:
            target = words[1].strip("'\"")
            if target.startswith("build/netlist/"):
                continue
            if not os.path.isabs(target):
                lines.append(f"* {line.strip()}")
                lines += expand_deck(ROOT / target, seen + (path,))
                continue
        lines.append(line)
    return lines


def write_deck(bench_deck, folder, header, netlist):
    """Copy a bench deck into folder, behind the sign-off header and netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = expand_deck(ROOT / bench_deck)
    title, body = lines[0], lines[1:]
    uses_kit_cells = any(re.search(r"\bsky130_fd_sc_hd__\w+", line) for line in body
                         if line[:1].lower() == "x")
    deck = [title, f".include {header}", f".include {netlist}"]
    if uses_kit_cells:
        deck.append(f".include {kit_cells_file()}")
    deck += body
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                                       "set norefvalue\nset numdgt=10\n")
    return folder / "run.sp"


def run_deck(name, deck):
    """Run one deck in its own folder; any error or a non-zero exit stops the extraction."""
    folder = deck.parent
    start = time.monotonic()
    log(f"{name}: ngspice -b in {folder}")
    with open(folder / "run.log", "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if result.returncode != 0:
        raise ParameterError(f"{name}: ngspice exited with {result.returncode} after {elapsed:.0f} s "
                             f"(see {folder / 'run.log'}): {' | '.join(errors[-3:])}")
    if errors:
        raise ParameterError(f"{name}: ngspice reported '{errors[0]}' (see {folder / 'run.log'})")
    log(f"{name}: done in {elapsed:.0f} s")
    return figures_of(text), elapsed


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def figure(figures, bench, name):
    if name not in figures:
        raise ParameterError(f"{bench}: figure {name} is missing from its log")
    value = figures[name]
    if not math.isfinite(value):
        raise ParameterError(f"{bench}: figure {name} is {value}")
    return value


# readers of what the decks write

def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ParameterError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise ParameterError(f"{path}:{number}: expected {columns} finite columns")
        rows.append(row)
    if len(rows) < 3:
        raise ParameterError(f"{path}: only {len(rows)} rows")
    return np.array(rows)


def gm_table(path, i_dac):
    """i_od against v_id on a uniform grid, from a gm1 sweep of the short current.

    The short carries (i_od - I_dac) / 2 with the DAC on v1p.
    """
    sweep = read_columns(path, 2)
    sweep = sweep[np.argsort(sweep[:, 0], kind="stable")]
    voltage, short = sweep[:, 0], sweep[:, 1]
    if np.any(np.diff(voltage) <= 0):
        raise ParameterError(f"{path}: repeated v_id values")
    if voltage[0] > -0.25 or voltage[-1] < 0.25:
        raise ParameterError(f"{path}: the sweep does not cover +-250 mV")
    grid = np.round(np.arange(-TABLE_HALF_SPAN, TABLE_HALF_SPAN + 1e-9, TABLE_STEP), 9)
    grid = grid[(grid >= voltage[0] - 1e-9) & (grid <= voltage[-1] + 1e-9)]
    current = 2 * np.interp(grid, voltage, short) + i_dac
    return grid, current


def fit_density(path, band, scale, total_rms):
    """White and 1/f parts (w + c / f) of a density file, scaled to total_rms over band.

    The file holds frequency and rms density; scale divides the density first.
    """
    data = read_columns(path, 2)
    frequency, density = data[:, 0], (data[:, 1] / scale) ** 2
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if np.count_nonzero(inside) < 5:
        raise ParameterError(f"{path}: fewer than 5 points between {band[0]:g} and {band[1]:g} Hz")
    frequency, density = frequency[inside], density[inside]

    # fit in relative terms so that every point weighs alike
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    white, flicker = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)[0]
    if white < 0 or flicker < 0:
        white, flicker = max(white, 0.0), max(flicker, 0.0)
        if white == 0 and flicker == 0:
            raise ParameterError(f"{path}: the density fits neither white nor 1/f noise")
    fitted = white + flicker / frequency
    worst = float(np.max(np.abs(10 * np.log10(fitted / density))))
    power = white * (band[1] - band[0]) + flicker * math.log(band[1] / band[0])
    factor = total_rms ** 2 / power
    corner = flicker / white if white > 0 else math.inf
    log(f"{Path(path).name}: white + 1/f within {worst:.2f} dB of the density, 1/f corner "
        f"{corner:.0f} Hz, scaled by {factor:.4f} to {total_rms:.4g} rms")
    return white * factor, flicker * factor


def loop_parameters(figures, suffix):
    """Leak, integration rate and zero of both integrators from the loop_ac figures."""
    name = lambda base: base + suffix
    gain1 = 10 ** (figure(figures, "loop_ac", name("int1_gain_db")) / 20)
    pole1 = figure(figures, "loop_ac", name("int1_pole_hz"))
    c1 = 1e-12 * figure(figures, "loop_ac", name("c1_pf"))
    gm1 = 1e-6 * figure(figures, "loop_ac", name("gm1_us"))

    # leak of v1 from the DC gain: A1 = Gm1 / (2 C1 a1)
    leak1 = gm1 / (2 * c1 * gain1)
    log(f"int1{suffix}: gain {gain1:.1f}, leak {leak1:.1f}/s from the gain, "
        f"{2 * math.pi * pole1:.1f}/s from the pole")

    gain2 = 10 ** (figure(figures, "loop_ac", name("int2_gain_db")) / 20)
    integrating = figure(figures, "loop_ac", name("int2_integrating"))
    pole2 = figure(figures, "loop_ac", name("int2_pole_hz"))
    if integrating > 0:
        zero2 = 1e-6 * figure(figures, "loop_ac", name("r2c2_us"))
        leak2 = 2 * math.pi * pole2
        log(f"int2{suffix}: integrating, gain {gain2:.1f}, pole {pole2:.2f} Hz, R2 C2 {1e6 * zero2:.4f} us")
    else:
        # a proportional stage: a flat gain up to its pole, or past the sweep when none was found
        zero2 = 0.0
        leak2 = 2 * math.pi * (pole2 if pole2 > 0 else 100e6)
        log(f"int2{suffix}: proportional, gain {gain2:.4f}, "
            + (f"pole {pole2:.4g} Hz" if pole2 > 0 else "no pole in the swept band"))
    return {
        "c1": c1,
        "gm1": gm1,
        "int1_leak": leak1,
        "int2_rate": gain2 * leak2,
        "int2_leak": leak2,
        "int2_zero": zero2,
    }


def quantizer_parameters(figures):
    """Trip point, hysteresis, hold overdrive and switching-time table from the quantizer figures."""
    times = {}
    for direction in ("up", "down"):
        times[direction] = np.array([1e-9 * figure(figures, "quantizer", f"t_{direction}_{label}_ns")
                                     for label in TIMING_LABELS])
        if np.any(times[direction] < 0):
            raise ParameterError(f"quantizer: a switching time {direction} is negative")
    hold = 1e-6 * figure(figures, "quantizer", "hold_uv")
    if hold < 0:
        raise ParameterError(f"quantizer: hold_uv is negative ({1e6 * hold:g})")
    values = {
        "quantizer_offset_v": 1e-3 * figure(figures, "quantizer", "vos_mv"),
        "quantizer_hysteresis_v": 1e-3 * figure(figures, "quantizer", "hysteresis_mv"),
        "quantizer_hold_v": hold,
    }
    log("quantizer: up " + ", ".join(f"{1e9 * value:.3f}" for value in times["up"]) + " ns, down "
        + ", ".join(f"{1e9 * value:.3f}" for value in times["down"]) + " ns at 100, 10, 1 and 0.1 mV; "
        f"hold {1e6 * hold:.2f} uV")
    return values, (np.array(TIMING_OVERDRIVES), times["up"], times["down"])


def dac_pulse_parameters(figures):
    """Charge of a DAC transition, its even and odd parts in ppm of I_dac·T, both ranges."""
    values = {}
    for suffix, tail in (("", ""), ("_high", "_high")):
        values[f"dac_pulse_even{tail}_ppm"] = figure(figures, "dac_pulse", f"q_even_ppm{suffix}")
        values[f"dac_pulse_odd{tail}_ppm"] = figure(figures, "dac_pulse", f"q_odd_ppm{suffix}")
    return values


def dac_v1_parameters(figures):
    """Transition charge against v1, in ppm of I_dac·T, both ranges.

    The even part is put exactly through its figures at 50 and 100 mV of v1 as
    e1 v1 + e3 v1^3, and the odd part's change as o2 v1^2 + o4 v1^4.
    """
    values = {}
    for tail in ("", "_high"):
        even_half = figure(figures, "dac_v1", f"q_even_slope_half_ppm{tail}")
        even_full = figure(figures, "dac_v1", f"q_even_slope_ppm{tail}")
        odd_half = figure(figures, "dac_v1", f"q_odd_curve_half_ppm{tail}")
        odd_full = figure(figures, "dac_v1", f"q_odd_curve_ppm{tail}")
        spread = DAC_V1_FULL ** 2 - DAC_V1_HALF ** 2

        # even part: odd in v1
        even_cube = (even_full / DAC_V1_FULL - even_half / DAC_V1_HALF) / spread
        even_line = even_half / DAC_V1_HALF - even_cube * DAC_V1_HALF ** 2

        # odd part: even in v1
        odd_fourth = (odd_full / DAC_V1_FULL ** 2 - odd_half / DAC_V1_HALF ** 2) / spread
        odd_square = odd_half / DAC_V1_HALF ** 2 - odd_fourth * DAC_V1_HALF ** 2

        values[f"dac_v1_even{tail}_ppm_per_v"] = even_line
        values[f"dac_v1_even{tail}_ppm_per_v3"] = even_cube
        values[f"dac_v1_odd{tail}_ppm_per_v2"] = odd_square
        values[f"dac_v1_odd{tail}_ppm_per_v4"] = odd_fourth
        log(f"dac_v1{tail or '_low'}: even {even_half:.1f} and {even_full:.1f} ppm, odd {odd_half:.1f} and "
            f"{odd_full:.1f} ppm at 50 and 100 mV of v1")
    return values


def extract(out_dir, jobs=2):
    out_dir = Path(out_dir).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ParameterError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run inside a signoff command bench)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ParameterError(f"{path}: no such file")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    log(f"extracting at corner {corner} into {out_dir}")

    # run the decks, the long gm1 sweep first
    decks = {name: write_deck(f"benches/{name}.sp", out_dir / name, header, netlist) for name in BENCHES}
    results, times = {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_deck, name, deck) for name, deck in decks.items()}
        failures = []
        for name, future in futures.items():
            try:
                results[name], times[name] = future.result()
            except ParameterError as error:
                failures.append(str(error))
        if failures:
            raise ParameterError("; ".join(failures))
    return parameters_from(out_dir, results, corner), times


def parameters_from(out_dir, results, corner):
    """The model's parameters from the figures and files of the block decks."""
    loop = results["loop_ac"]
    dac = results["dac_noise"]
    i_dac = 1e-6 * figure(dac, "dac_noise", "dac_ua")
    i_dac_high = 1e-6 * figure(dac, "dac_noise", "dac_ua_high")
    low = loop_parameters(loop, "")
    high = loop_parameters(loop, "_high")

    # gm tables, checked against loop_ac's Gm1
    tables = {
        "gm_table": gm_table(out_dir / "gm1" / "gm1_sweep.txt", i_dac),
        "gm_table_high": gm_table(out_dir / "gm1" / "gm1_sweep_high.txt", i_dac_high),
    }
    for (name, table), level in zip(tables.items(), (i_dac, i_dac_high)):
        voltage, current = table
        gm0 = float(np.interp(0.0, voltage, np.gradient(current, voltage)))
        log(f"{name}: gm {1e6 * gm0:.4f} uS at zero input, i_od zero at "
            f"{1e3 * input_for_level(tables, 0.0, 1.0, name):.3f} mV, untrimmed gain {gm0 * 0.25 / level:.4f}")

    # noise: input density and DAC level density
    vn = 1e-6 * figure(results["noise1"], "noise1", "vn_uv")
    noise_white, noise_flicker = fit_density(out_dir / "noise1" / "noise1_density.txt", BAND, 1.0, vn)
    dac_ppm = 1e-6 * figure(dac, "dac_noise", "dac_rel_ppm")
    dac_ppm_high = 1e-6 * figure(dac, "dac_noise", "dac_rel_ppm_high")
    dac_white, dac_flicker = fit_density(out_dir / "dac_noise" / "dac_density.txt", BAND, i_dac, dac_ppm)
    dac_white_high, dac_flicker_high = fit_density(out_dir / "dac_noise" / "dac_density_high.txt", BAND,
                                                   i_dac_high, dac_ppm_high)

    quantizer, timing = quantizer_parameters(results["quantizer"])
    tables["quantizer_table"] = timing
    values = {
        "clock_period_s": CLOCK_PERIOD,
        "c1_f": low["c1"],
        "i_dac_a": i_dac,
        "i_dac_high_a": i_dac_high,
        "int1_leak_per_s": low["int1_leak"],
        "int1_leak_high_per_s": high["int1_leak"],
        "int2_rate_per_s": low["int2_rate"],
        "int2_rate_high_per_s": high["int2_rate"],
        "int2_leak_per_s": low["int2_leak"],
        "int2_leak_high_per_s": high["int2_leak"],
        "int2_zero_s": low["int2_zero"],
        "int2_zero_high_s": high["int2_zero"],
        **quantizer,
        "noise_white_v2_per_hz": noise_white,
        "noise_flicker_v2": noise_flicker,
        "dac_noise_white_per_hz": dac_white,
        "dac_noise_flicker": dac_flicker,
        "dac_noise_white_high_per_hz": dac_white_high,
        "dac_noise_flicker_high": dac_flicker_high,
        "dac_noise_band_hz": DAC_NOISE_BAND,
        **dac_pulse_parameters(results["dac_pulse"]),
        **dac_v1_parameters(results["dac_v1"]),
    }
    for name, value in values.items():
        log(f"{name} = {value:.6g}")
    write_parameters(out_dir, values, tables,
                     f"DECANT model parameters at {corner}, extracted by tools/model_params.py")
    return values, tables


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    ideal = commands.add_parser("ideal", help="write the ideal parameter set")
    ideal.add_argument("folder")
    extraction = commands.add_parser("extract", help="run the block decks and write their parameters")
    extraction.add_argument("folder")
    extraction.add_argument("--jobs", type=int, default=2, help="decks run side by side (at most 2)")
    check = commands.add_parser("check", help="read a parameter file and its tables")
    check.add_argument("params")
    args = parser.parse_args(argv)

    try:
        if args.command == "ideal":
            values, tables = ideal_parameters()
            write_parameters(args.folder, values, tables, "DECANT model parameters, ideal set")
        elif args.command == "extract":
            if not 1 <= args.jobs <= 2:
                parser.error("--jobs must be 1 or 2")
            _, times = extract(args.folder, args.jobs)
            for name, seconds in times.items():
                log(f"{name} took {seconds:.0f} s")
        else:
            read_parameters(args.params)
            log(f"{args.params}: complete")
    except ParameterError as error:
        print(f"model_params: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
