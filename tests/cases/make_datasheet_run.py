#!/usr/bin/env python3
"""Synthetic signoff run for the datasheet tests"""

import argparse
import json
import pathlib
import shutil
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ff_hot")
PERIOD = 976.5625e-9
SUPPLY = 1.8
FOLDER = "tests/cases/datasheet_run"

LIMITS = """# Synthetic limits for the datasheet tests, not the DECANT specification
kind = "models"
kit = "sky130"

[[spec]]
name = "active_current"
figure = "active.idd_ua"
max = 20
unit = "uA"
corners = ["tt"]
reason = "synthetic"
about = "synthetic supply current"

[[spec]]
name = "gm_flatness"
figure = "gm1.gm_dev_pct"
max = 1.5
unit = "%"
about = "synthetic gm flatness"

[[spec]]
name = "sndr"
figure = "sndr.sndr_db"
min = 66
unit = "dB"
about = "synthetic SNDR from the model"

[[spec]]
name = "model_agreement"
figure = "model_dc.mean_diff"
min = -0.01
max = 0.01
corners = ["tt"]
reason = "synthetic"
about = "synthetic row with no bench"

[[spec]]
name = "logic_bench"
figure = "seq_bench.failures"
max = 0
corners = ["tt"]
reason = "synthetic"
about = "synthetic logic row"
"""

CONFIG = f"""# Synthetic configuration for the datasheet tests
include = "{FOLDER}/synthetic_limits.toml"

[[cell]]
name = "integrator1"
schematic = "build/netlist/integrator1.spice"
layout = "build/layout/integrator1.gds"
bench = "gm1"
reason = "synthetic"

[[bench]]
name = "active"
deck = "benches/active.sp"

[[bench]]
name = "gm1"
deck = "benches/gm1.sp"

[[bench]]
name = "wakeup"
deck = "benches/wakeup.sp"

[[bench]]
name = "sndr"
command = "true"
cell = ["integrator1", "bias"]

[[bench]]
name = "seq_bench"
command = "true"
no_corners = "synthetic"

[[spec]]
name = "wakeup_clocks"
figure = "wakeup.valid_clocks"
min = 18
max = 18
about = "synthetic project row"
"""

DRAWN_LIMITS = """# Synthetic limits of the drawn cell for the datasheet tests
kind = "analog"
kit = "sky130"

[[spec]]
name = "gm_flatness_drawn"
figure = "gm1.gm_dev_pct"
max = 1.5
unit = "%"
about = "synthetic gm flatness of the drawn cell"
"""

DRAWN_CONFIG = f"""# Synthetic drawn-cell configuration for the datasheet tests
include = "{FOLDER}/synthetic_drawn_limits.toml"

[library]
cells = ["integrator1"]
layout = "build/layout/integrator1.gds"
schematic = "build/netlist/integrator1.spice"

[[bench]]
name = "gm1"
deck = "benches/gm1.sp"
"""

PENDING = """# Synthetic open list for the datasheet tests
decant:spec:sndr             synthetic reason for sndr
decant:spec:model_agreement  synthetic reason for model_agreement
decant:spec:logic_bench      synthetic reason for logic_bench
synthetic_item               synthetic open item
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def table(rows):
    return HEADER + "".join(f"| {about} | | | | | | | {status} |\n" for about, status in rows)


def values(records):
    return "row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},{unit},schematic\n" for row, where, value, unit in records)


def gm_sweep(gm):
    """Short current of a transconductor whose gm droops 0.2 % at 250 mV."""
    voltage = np.round(np.arange(-0.26, 0.26001, 0.005), 6)
    current = 0.5 * gm * (voltage - 0.002 * voltage**3 / (3 * 0.25**2))
    return "".join(f" {v: .6e} {i: .6e} \n" for v, i in zip(voltage, current))


def wakeup_records():
    """Ideal wake-up: en at 5 us, bias_en at clock 2, rst falls at 10, valid at 18."""
    time = np.round(np.arange(0, 50e-6, 50e-9), 12)
    t_en = 5e-6
    first = np.ceil(t_en / PERIOD) * PERIOD
    clk = SUPPLY * ((time % PERIOD) < PERIOD / 2)
    en = SUPPLY * (time >= t_en)
    bias_en = SUPPLY * (time >= first + PERIOD)
    rst = SUPPLY * (time < first + 9 * PERIOD)
    valid = SUPPLY * (time >= first + 17 * PERIOD)
    running = time >= first + 9 * PERIOD
    dout = SUPPLY * running * (np.floor(time / PERIOD) % 2)
    v1 = np.where(running, 0.02 * np.sin(np.pi * time / PERIOD), 0.0)
    v2 = 0.5 * v1
    stream = [" time v(clk) v(dout) v(valid) "]
    stream += [f" {t: .6e} {a: .6e} {b: .6e} {c: .6e} " for t, a, b, c in zip(time, clk, dout, valid)]
    wave = [" time v(en) v(xdut.bias_en) v(xdut.rst) v1 v2 "]
    wave += [f" {t: .6e} {a: .6e} {b: .6e} {c: .6e} {d: .6e} {e: .6e} "
             for t, a, b, c, d, e in zip(time, en, bias_en, rst, v1, v2)]
    return "\n".join(stream) + "\n", "\n".join(wave) + "\n"


def spectrum():
    """A second-order noise shape with a -6 dBFS tone at bin 4, near 1 kHz."""
    frequency = np.arange(2048) * (1 / PERIOD) / 4096
    shaped = -130 + 40 * np.log10(np.maximum(frequency, 250) / 1000)
    power = np.minimum(shaped, -20)
    power[4] = -6.0
    return "# frequency_hz power_dbfs\n" + "".join(
        f"{f:.6e} {p:.6e}\n" for f, p in zip(frequency, power))


def files():
    decant, drawn = "decant", "integrator1"
    stream, wave = wakeup_records()
    out = {
        "synthetic_limits.toml": LIMITS,
        "decant.toml": CONFIG,
        "synthetic_drawn_limits.toml": DRAWN_LIMITS,
        "integrator1.toml": DRAWN_CONFIG,
        "pending": PENDING,
        "sndr_sweep.csv": "level_dbfs,sndr_db\n" + "".join(
            f"{level},{level + 76.0:.2f}\n" for level in range(-80, 1, 10)),
        f"{decant}/report.json": json.dumps({"name": "decant", "synthetic": True}) + "\n",
        f"{decant}/spec/table.md": table([
            ("synthetic supply current", "met on the schematic"),
            ("synthetic gm flatness", "met on the schematic"),
            ("synthetic SNDR from the model", "met"),
            ("synthetic row with no bench", "not measured"),
            ("synthetic logic row", "not measured"),
            ("synthetic project row", "met on the schematic")]),
        f"{decant}/spec/values.csv": values(
            [("active_current", "tt", 14.0, "uA")]
            + [("gm_flatness", corner, 0.2, "%") for corner in CORNERS]
            + [("sndr", corner, 70.5, "dB") for corner in CORNERS]
            + [("wakeup_clocks", corner, 18, "") for corner in CORNERS]),
        f"{decant}/netlists/integrator1.spice": ".subckt integrator1 a b\n.ends\n",
        f"{decant}/netlists/bias.schematic.spice": ".subckt bias a b\n.ends\n",
        f"{decant}/spec/active/tt/cells.spice": ".subckt integrator1 a b\n.ends\n",
        f"{decant}/spec/wakeup/tt/cells.spice": ".subckt bias a b\n.ends\n",
        f"{decant}/spec/wakeup/tt/stream.txt": stream,
        f"{decant}/spec/wakeup/tt/wakeup_wave.txt": wave,
        f"{decant}/spec/sndr/tt/spectrum.txt": spectrum(),
        f"{drawn}/report.json": json.dumps({"name": "integrator1", "synthetic": True}) + "\n",
        f"{drawn}/spec/table.md": table([("synthetic gm flatness of the drawn cell", "met")]),
        f"{drawn}/spec/values.csv": values(
            [("gm_flatness_drawn", corner, 0.2, "%") for corner in CORNERS]),
        f"{drawn}/netlists/integrator1.spice": ".subckt integrator1 a b\n.ends\n",
    }
    for corner, gm in zip(CORNERS, (5.8e-6, 5.35e-6, 6.27e-6)):
        out[f"{decant}/spec/gm1/{corner}/gm1_sweep.txt"] = gm_sweep(gm)
        out[f"{decant}/spec/gm1/{corner}/cells.spice"] = ".subckt integrator1 a b\n.ends\n"
        out[f"{drawn}/spec/gm1/{corner}/gm1_sweep.txt"] = gm_sweep(gm)
    return out


def main(argv):
    parser = argparse.ArgumentParser(description="Write the synthetic run of the datasheet tests.")
    parser.add_argument("--out", type=pathlib.Path, default=HERE / "datasheet_run",
                        help="folder to write; it is emptied first")
    arguments = parser.parse_args(argv)
    if not arguments.out.parent.is_dir():
        print(f"make_datasheet_run: error: {arguments.out.parent}: no such folder", file=sys.stderr)
        return 1

    # write every file into an emptied folder
    shutil.rmtree(arguments.out, ignore_errors=True)
    written = files()
    for name, text in written.items():
        path = arguments.out / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    print(f"make_datasheet_run: wrote {len(written)} files into {arguments.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
