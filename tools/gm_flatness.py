#!/usr/bin/env python3
"""First transconductor gm flatness"""

import math
import os
import sys

import numpy as np

HALF_RANGE = 0.25
WINDOW = 0.010


def fail(message):
    print(f"gm_flatness: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_sweep(path):
    if not os.path.isfile(path):
        fail(f"{path}: no such sweep file")
    points = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line_number, line in enumerate(handle, 1):
            tokens = line.split()
            if not tokens:
                continue
            try:
                values = [float(token) for token in tokens]
            except ValueError:
                fail(f"{path}:{line_number}: not a number in {line.strip()!r}")
            if len(values) != 2 or not all(math.isfinite(value) for value in values):
                fail(f"{path}:{line_number}: expected two finite columns (v_id, short current)")
            points.append(values)
    if len(points) < 21:
        fail(f"{path}: only {len(points)} points")
    data = np.array(points)
    data = data[np.argsort(data[:, 0], kind="stable")]
    if np.any(np.diff(data[:, 0]) <= 0):
        fail(f"{path}: repeated v_id values")
    return data[:, 0], data[:, 1]


def local_slope(voltage, current, centre):
    """Slope of a straight line through the points within WINDOW of centre."""
    near = np.abs(voltage - centre) <= WINDOW + 1e-12
    if np.count_nonzero(near) < 3:
        fail(f"fewer than 3 points within {1000 * WINDOW:g} mV of {1000 * centre:g} mV")
    return np.polyfit(voltage[near], current[near], 1)[0]


def main(argv):
    arguments = argv[1:]
    suffix = ""
    if len(arguments) == 3 and arguments[0] == "--suffix":
        suffix = arguments[1]
        arguments = arguments[2:]
        if not suffix.replace("_", "").isalnum():
            fail(f"suffix {suffix!r} is not a plain name")
    if len(arguments) != 1:
        fail("usage: gm_flatness.py [--suffix SUFFIX] SWEEP")
    path = arguments[0]
    print(f"gm_flatness: reading {path}", flush=True)
    voltage, current = read_sweep(path)
    if voltage[0] > -HALF_RANGE - WINDOW + 1e-9 or voltage[-1] < HALF_RANGE + WINDOW - 1e-9:
        fail(f"sweep {voltage[0]:g} to {voltage[-1]:g} V does not cover +-{HALF_RANGE + WINDOW:g} V")

    # gm is twice the short current slope
    centres = voltage[np.abs(voltage) <= HALF_RANGE + 1e-12]
    gm = np.array([2 * local_slope(voltage, current, centre) for centre in centres])
    gm0 = 2 * local_slope(voltage, current, 0.0)
    print(f"gm_flatness: {len(centres)} points over +-{1000 * HALF_RANGE:g} mV", flush=True)
    if not gm0 > 0:
        fail(f"gm at zero input is {gm0:.4g} S, not positive: check the sweep's polarity")

    deviation = 100 * np.max(np.abs(gm / gm0 - 1))
    print(f"gm0_us{suffix} = {1e6 * gm0:.4f}")
    print(f"gm_dev_pct{suffix} = {deviation:.4f}")


if __name__ == "__main__":
    main(sys.argv)
