#!/usr/bin/env python3
"""Plot of the first transconductor's gm over full scale, one curve per corner"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gm_flatness  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def gm_curve(sweep, centres):
    """gm at each centre and at zero input, from one gm1 sweep."""
    voltage, current = gm_flatness.read_sweep(str(sweep))

    # gm is twice the slope of the short current (the short carries half of i_od)
    gm = np.array([2 * gm_flatness.local_slope(voltage, current, c) for c in centres])
    return gm, 2 * gm_flatness.local_slope(voltage, current, 0.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="signoff run folder, such as build/signoff/decant")
    parser.add_argument("--out", default="doc/gm1_flatness.png")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    centres = np.arange(-0.25, 0.2501, 0.005)
    for corner in args.corners.split(","):
        # read this corner's sweep of the gm1 bench
        sweep = Path(args.run_dir) / "spec" / "gm1" / corner / "gm1_sweep.txt"
        print(f"plot_gm: reading {sweep}", file=sys.stderr)
        gm, gm0 = gm_curve(sweep, centres)
        axes.plot(1000 * centres, 100 * (gm / gm0 - 1),
                  label=f"{corner} (gm0 {1e6 * gm0:.2f} µS)")

    axes.axhline(1.5, color="grey", linestyle=":")
    axes.axhline(-1.5, color="grey", linestyle=":")
    axes.set_xlabel("differential input v_id (mV)")
    axes.set_ylabel("gm / gm0 − 1 (%)")
    axes.set_title("First transconductor gm, integrator1 extracted")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"plot_gm: wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
