#!/usr/bin/env python3
"""Sequencer logic benches in Icarus"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
BENCH_GROUPS = (
    "power-down at start",
    "wake-up order and counts",
    "en falling at random times",
    "en high for less than a clock",
    "en low for less than a clock",
    "clock stopped",
    "zero-input mean after valid",
)


class BenchError(Exception):
    pass


def log(message):
    print(f"seq_sim: {message}", flush=True)


def kit_verilog():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / \
        "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"kit Verilog model {path} is missing")
    return files


def require_files(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")


def require_tools(*tools):
    for tool in tools:
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")


def compile_image(work, name, top, sources, defines):
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", *[f"-D{define}" for define in defines],
               "-o", str(image), "-s", top, *[str(source) for source in sources]]
    log(f"compile {top}: {' '.join(command)}")
    result = subprocess.run(command, capture_output=True, text=True)
    (work / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {top}:\n{result.stderr[-3000:]}")
    return image


def simulate(work, name, image, arguments=()):
    """Run vvp, echo its progress and return the figures it printed."""
    command = ["vvp", "-n", str(image), *arguments]
    log(f"simulate: {' '.join(command)}")
    figures = {}
    errors = []
    transcript = []
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, cwd=work) as process:
        for line in process.stdout:
            line = line.rstrip("\n")
            transcript.append(line)
            match = FIGURE.match(line)
            if match:
                if match.group(1) in figures:
                    errors.append(f"{match.group(1)} printed twice")
                figures[match.group(1)] = int(match.group(2))
                continue
            if line.startswith("error") or line.startswith("ERROR"):
                errors.append(line)
            print(line, flush=True)
    (work / f"{name}.log").write_text("\n".join(transcript) + "\n")
    if process.returncode != 0:
        raise BenchError(f"vvp exited with {process.returncode}")
    if errors:
        raise BenchError("; ".join(errors))
    return figures, transcript


def require_figures(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the simulation printed no {', '.join(missing)}")


def run_bench(work):
    require_tools("iverilog", "vvp")
    kit = kit_verilog()
    rtl = ROOT / "rtl" / "sequencer.sv"
    model = ROOT / "model" / "decant_model.sv"
    bench = ROOT / "benches" / "seq_bench.sv"
    params_tool = ROOT / "tools" / "model_params.py"
    require_files(rtl, model, bench, params_tool)

    # write the ideal model parameters
    params_dir = work / "model_params"
    log(f"write ideal model parameters into {params_dir}")
    result = subprocess.run([sys.executable, str(params_tool), "ideal", str(params_dir)],
                            capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise BenchError(f"model_params.py failed:\n{result.stderr[-2000:]}")
    params = params_dir / "params.txt"
    require_files(params)

    # simulate the RTL around the model with the kit's functional cells
    image = compile_image(work, "seq_bench", "seq_bench", [bench, rtl, model, *kit],
                          ["FUNCTIONAL", "UNIT_DELAY=#1"])
    figures, transcript = simulate(work, "seq_bench", image, [f"+params={params}"])
    require_figures(figures, ["failures"])

    # every group must have run and checked something
    counts = {}
    for line in transcript:
        match = re.match(r"^group (.+): (\d+) checks, (\d+) failed$", line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    for group in BENCH_GROUPS:
        if counts.get(group, 0) == 0:
            raise BenchError(f"group {group} ran no checks")
    print(f"failures = {figures['failures']}")


def run_reset(work):
    require_tools("iverilog", "vvp")
    kit = kit_verilog()
    netlist = ROOT / "build" / "sequencer" / "sequencer.v"
    bench = ROOT / "benches" / "seq_reset.sv"
    require_files(netlist, bench)

    # simulate the netlist with the kit's timing models
    # Icarus cannot elaborate the kit library with -gspecify (lpflow_bleeder_1 names a pin it lacks),
    # so the specify blocks are left out; every path delay in them is zero.
    image = compile_image(work, "seq_reset", "seq_reset", [bench, netlist, *kit], [])
    figures, _ = simulate(work, "seq_reset", image)
    require_figures(figures, ["samples", "unknown_outputs"])
    if figures["samples"] <= 0:
        raise BenchError("the reset test took no samples")
    print(f"samples = {figures['samples']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("bench", "reset"))
    parser.add_argument("--work", help="working folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    work = args.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("seq_sim: no --work given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 2
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        if args.bench == "bench":
            run_bench(work)
        else:
            run_reset(work)
    except BenchError as error:
        print(f"seq_sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
