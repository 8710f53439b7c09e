#!/usr/bin/env python3
"""Flow report cases for the sequencer flow parser"""

import argparse
import json
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent

# entries in the detailed router's DRC report layout
VIOLATIONS = [
    ("Metal Spacing", "net:clk_regs", "(41.7000, 34.2400) - (41.9300, 34.3800) on Layer met1"),
    ("Metal Spacing", "net:clk", "(0.3100, 44.6900) - (0.6100, 45.0700) on Layer met3"),
    ("Short", "net:_00_ net:net2", "(48.3700, 38.5200) - (48.3850, 38.7050) on Layer met1"),
]

FINAL_METRICS = {
    "finish__timing__setup__tns": 0,
    "finish__timing__hold__tns": 0,
    "finish__timing__setup__ws": 9.88235,
    "finish__timing__hold__ws": 0.214611,
    "finish__timing__drv__setup_violation_count": 0,
    "finish__timing__drv__hold_violation_count": 0,
}

FINAL_SDC = """current_design sequencer
create_clock -name clk -period 976.5623 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_false_path -hold\\
    -from [get_ports {en}]
set_load -pin_load 0.1000 [get_ports {valid}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

REPORT_LOG = """OpenROAD
read_liberty -corner slow /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db final.odb
"""


def drc_report(violations):
    lines = []
    for kind, sources, box in violations:
        lines += [f"violation type: {kind}", f"\tsrcs: {sources}", f"\tbbox = {box}"]
    return "\n".join(lines) + "\n"


def cases():
    clean = drc_report(VIOLATIONS)

    # cut the last entry's box line and lose its indent
    garbled = clean.rstrip("\n").rsplit("\n", 1)[0] + "\nbbox = (48.3700, 38.52\n"
    return {
        "seq_route_drc_three.rpt": clean,
        "seq_route_drc_garbled.rpt": garbled,
        "seq_route_metrics.json": json.dumps({"detailedroute__route__drc_errors__iter:0": 17,
                                              "detailedroute__route__drc_errors": len(VIOLATIONS)},
                                             indent=2) + "\n",
        "seq_final_metrics.json": json.dumps(FINAL_METRICS, indent=2) + "\n",
        "seq_final.sdc": FINAL_SDC,
        "seq_report_log.rpt": REPORT_LOG,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=HERE)
    args = parser.parse_args(argv)
    if not args.out.is_dir():
        print(f"error: {args.out} is not a folder", file=sys.stderr)
        return 1
    written = cases()
    for name, text in written.items():
        path = args.out / name
        print(f"writing {path}")
        path.write_text(text)
    print(f"{len(written)} files written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
