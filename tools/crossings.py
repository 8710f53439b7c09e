#!/usr/bin/env python3
"""Crossing and mismatch runs of the modulator, outside CI"""

import argparse
import csv
import datetime
import os
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/decant.toml"

# crossings of the specification's ranges beside the three sign-off corners
CROSSINGS = [
    ("ss_hv_cold", "slow devices, high supply, cold",
     {"process": "ss", "vdd": 1.98, "temp": -20}),
    ("ff_lv_hot", "fast devices, low supply, hot",
     {"process": "ff", "vdd": 1.62, "temp": 100}),
    ("tt_rclow_cold", "typical devices, low resistors and capacitors, cold",
     {"process": "tt", "vdd": 1.8, "temp": -20, "res": "low", "cap": "low"}),
    ("tt_rchigh_hot", "typical devices, high resistors and capacitors, hot",
     {"process": "tt", "vdd": 1.8, "temp": 100, "res": "high", "cap": "high"}),
    ("ss_lv_hot", "slow devices, low supply, hot",
     {"process": "ss", "vdd": 1.62, "temp": 100}),
]
RESISTOR_CROSSINGS = ["tt_rclow_cold", "tt_rchigh_hot"]

# the shortest bench of each block
SHORT_BENCHES = ["startup", "gm1", "window", "noise1", "cmfb1", "cmfb2", "loop_ac", "dac_noise",
                 "quantizer", "sequencer_count", "powerdown"]

# mismatch rows recorded here only
MISMATCH_ROWS = """
[[spec]]
name = "cmfb1_margin_mismatch"
figure = "cmfb1.pm_deg"
min = 55
unit = "deg"
samples = 10
corners = ["tt"]
reason = "recorded outside CI"
about = "CMFB1 phase margin of each of 10 mismatch samples"

[[spec]]
name = "cmfb2_margin_mismatch"
figure = "cmfb2.pm_deg"
min = 55
unit = "deg"
samples = 10
corners = ["tt"]
reason = "recorded outside CI"
about = "CMFB2 phase margin of each of 10 mismatch samples"
"""


def log(message):
    print(f"crossings: {message}", file=sys.stderr, flush=True)


def write_config(build):
    """A configuration that adds the crossings and the mismatch rows to the modulator's."""
    lines = [f'include = "{CONFIG}"', 'name = "decant_crossings"', ""]
    for name, _, settings in CROSSINGS:
        lines.append("[[corner]]")
        lines.append(f'name = "{name}"')
        for key, value in settings.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
        lines.append("")
    path = build / "crossings.toml"
    path.write_text("\n".join(lines) + MISMATCH_ROWS)
    return path


def row_names(config):
    """Map each row's description, which signoff's table shows, to its name."""
    data = tomllib.loads(Path(config).read_text())
    names = {}
    if "include" in data:
        names.update(row_names(data["include"]))
    names.update({row["about"]: row["name"] for row in data.get("spec", [])})
    return names


def run_errors(out):
    """Bench lines of a finished run that report a simulator error."""
    errors = [line.strip() for line in out.with_suffix(".log").read_text().splitlines()
              if ": ngspice:" in line or ": error" in line.lower()]
    if not (out / "spec" / "values.csv").is_file():
        errors.append(f"{out.name}: signoff sim wrote no table")
    return errors


def bench_figures(out, bench):
    """Figures that signoff sim printed for one bench, by place: {place: {name: value}}."""
    figures = {}
    for line in out.with_suffix(".log").read_text().splitlines():
        head, colon, rest = line.partition(": ")
        words = head.split()
        if not colon or len(words) < 2 or words[0] != bench or "ngspice" in rest:
            continue
        pairs = [item.split("=", 1) for item in rest.split(", ") if "=" in item]
        figures[" ".join(words[1:])] = {name: value for name, value in pairs}
    return figures


def simulate(config, benches, out, jobs, extra):
    """One signoff sim; returns the benches that did not run, with signoff's reason.

    signoff sim also exits non-zero when a row is missed, so a run counts as failed only
    where a bench line reports a simulator error or no table was written.
    """
    command = ["signoff", "sim", str(config), *benches, "--out", str(out), "-j", str(jobs), *extra]
    log(" ".join(command))
    with open(out.with_suffix(".log"), "w") as handle:
        subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    return run_errors(out)


def read_values(out, names):
    """Rows of one run: {(row, where): (value, unit, netlist)} and each row's status."""
    values_path, table_path = out / "spec" / "values.csv", out / "spec" / "table.md"
    if not values_path.is_file() or not table_path.is_file():
        return None, None
    values = {}
    with values_path.open() as handle:
        for record in csv.DictReader(handle):
            values[record["row"], record["where"]] = (record["value"], record["unit"], record["netlist"])
    status = {}
    for line in table_path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8:
            status[names.get(cells[0], cells[0])] = (cells[7], cells[4])
    return values, status


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    out.append(rule)
    return out


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def section(title, values, wanted_where):
    """One table of row figures against the places they were taken.

    Mismatch samples of one corner are folded into one column of their least and greatest.
    """
    samples = {}
    for row, where in list(values):
        if " sample " in where:
            corner = where.split(" sample ")[0]
            samples.setdefault((row, f"{corner}, samples"), []).append(float(values.pop((row, where))[0]))
    columns = [where for where in wanted_where if " sample " not in where]
    columns += sorted({where for _, where in samples})
    rows = sorted({row for row, _ in values} | {row for row, _ in samples})
    units = {row: unit for (row, _), (_, unit, _) in values.items()}
    body = []
    for row in rows:
        cells = []
        for where in columns:
            if (row, where) in samples:
                spread = samples[row, where]
                cells.append(f"{min(spread):.4g} to {max(spread):.4g} ({len(spread)})")
            else:
                entry = values.get((row, where))
                cells.append(f"{float(entry[0]):.4g}" if entry else "")
        body.append([row, *cells, units.get(row, "")])
    return [title, "-" * len(title), ""] + rst_table(["row", *columns, "unit"], body) + [""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--report-only", action="store_true",
                        help="rewrite the table from the run folders of the last run, simulating nothing")
    args = parser.parse_args()
    build = Path(args.build)
    build.mkdir(parents=True, exist_ok=True)
    config = write_config(build)
    failures = []

    # run the short benches at every crossing
    corners = ",".join(name for name, _, _ in CROSSINGS)
    short = build / "short"
    run = (lambda benches, out, extra: run_errors(out)) if args.report_only else \
        (lambda benches, out, extra: simulate(config, benches, out, args.jobs, extra))
    stamp = build / "run_stamp.txt"
    if not args.report_only:
        stamp.write_text(f"{datetime.date.today().isoformat()} {commit()}\n")
    if not stamp.is_file():
        sys.exit(f"crossings: no {stamp}; run without --report-only first")
    run_date, run_commit = stamp.read_text().strip().split(" ", 1)
    failures += run(SHORT_BENCHES, short, ["--corner", corners, "--samples", "0"])

    # run dc at +250 mV, range low and high, at the resistor crossings
    full = build / "full_scale"
    failures += run(["dc"], full,
                    ["--corner", ",".join(RESISTOR_CROSSINGS), "--at", "vid=0.25", "--at", "range_high=0,1"])

    # draw mismatch: offset at the outer corners, both common-mode margins at tt
    offset = build / "offset"
    failures += run(["offset"], offset, ["--corner", "ss_cold,ff_hot", "--samples", "30"])
    margins = build / "margins"
    failures += run(["cmfb1", "cmfb2"], margins, ["--corner", "tt", "--samples", "10"])

    # collect every run into one table
    crossing_names = [name for name, _, _ in CROSSINGS]
    names = row_names(config)
    text = [".. generated by tools/crossings.py (make crossings); do not edit by hand", "",
            "Crossings and mismatch", "======================", "",
            f"Written by ``make crossings``, whose simulations ran on {run_date} at commit {run_commit}. "
            "Every figure is a row of the modulator's configuration (or one of the two mismatch rows "
            "that the generator adds), judged by ``signoff sim`` on the netlists that the configuration "
            "names: integrator1 extracted where it has a layout, the other cells as schematics.", "",
            "Crossings", "---------", ""]
    text += rst_table(["crossing", "process", "supply", "temperature", "resistors and capacitors"],
                      [[name, settings["process"], f'{settings["vdd"]} V', f'{settings["temp"]} C',
                        settings.get("res", "typical")] for name, _, settings in CROSSINGS])
    text.append("")
    for title, out, wanted, judged in (
            ("Short benches at the crossings", short, crossing_names, True),
            ("dc at +250 mV at the resistor crossings", full, None, False),
            ("Offset under mismatch, 30 samples", offset, None, True),
            ("Common-mode margins under mismatch, 10 samples at tt", margins, None, True)):
        values, status = read_values(out, names)
        if values is None:
            text += [title, "-" * len(title), "", f"The run did not finish; its log is {out}.log.", ""]
            failures.append(f"{title}: no values")
            continue
        if not judged:
            # keep the stream mean alone; the +50 % rows do not apply at +250 mV
            values = {("mean at +250 mV", where): entry for (row, where), entry in values.items()
                      if row == "main_corners"}
        places = wanted or sorted({where for _, where in values})
        text += section(title, values, places)
        missed = [f"{row} ({state}" + (f", worst at {where})" if where else ")") for row, (state, where) in status.items()
                  if judged and ("missed" in state or "fail" in state or "not measured" in state)]
        if missed:
            text += ["Rows not met in this run: " + "; ".join(missed) + ".", ""]
        if out == short:
            # print the loop figures too, because a row with one run missing has no values
            loop = bench_figures(short, "loop_ac")
            loop_names = ["int1_gain_db", "int1_gain_db_high", "int2_gain_db", "c1_pf", "gm2_us", "r2c2_us"]
            body = [[name] + [loop.get(place, {}).get(name, "not measured") for place in crossing_names]
                    for name in loop_names]
            text += ["``loop_ac`` as printed at each crossing:", ""]
            text += rst_table(["figure", *crossing_names], body) + [""]
    if failures:
        text += ["Runs that did not complete", "--------------------------", ""]
        text += [f"- ``{failure}``" for failure in failures] + [""]
    Path(args.doc).write_text("\n".join(text))
    log(f"wrote {args.doc}")
    if failures:
        log(f"{len(failures)} runs did not complete; see {args.doc}")
        sys.exit(1)


if __name__ == "__main__":
    main()
