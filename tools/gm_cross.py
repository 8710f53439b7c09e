#!/usr/bin/env python3
"""Output conductance and cross term of the first transconductor"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402

SPAN = 0.25
SWING = 0.1


def sweep_table(path, i_dac):
    """v_id, v1 and i_od[v1, v_id] from a gm1_v1 sweep, on the sweep's own grids.

    The file holds v_id, the short current and v1, one v_id sweep for each v1. The short
    carries (i_od - I_dac) / 2 with the DAC on v1p.
    """
    sweep = model_params.read_columns(path, 3)
    levels = np.unique(np.round(sweep[:, 2], 6))
    if levels.size < 3:
        raise model_params.ParameterError(f"{path}: {levels.size} v1 levels, too few for a table")
    if np.any(np.abs(np.diff(levels) - (levels[1] - levels[0])) > 1e-6):
        raise model_params.ParameterError(f"{path}: the v1 levels are not evenly spaced")
    voltage, rows = None, []
    for level in levels:
        block = sweep[np.abs(sweep[:, 2] - level) < 5e-7]
        block = block[np.argsort(block[:, 0], kind="stable")]
        if voltage is None:
            voltage = block[:, 0]
        elif block.shape[0] != voltage.size or np.any(np.abs(block[:, 0] - voltage) > 1e-6):
            raise model_params.ParameterError(f"{path}: the v_id sweep at v1 = {level:g} V differs from the first")
        rows.append(2 * block[:, 1] + i_dac)
    if np.any(np.diff(voltage) <= 0):
        raise model_params.ParameterError(f"{path}: repeated v_id values")
    if voltage[0] > -SPAN or voltage[-1] < SPAN:
        raise model_params.ParameterError(f"{path}: the sweep does not cover +-250 mV")
    return voltage, levels, np.array(rows)


def conductance(voltage, levels, current, at_voltage):
    """Small-signal output conductance -di_od/dv1 at one v_id and v1 = 0, from the levels either side."""
    zero = int(np.argmin(np.abs(levels)))
    if abs(levels[zero]) > 1e-9 or zero == 0 or zero == levels.size - 1:
        raise model_params.ParameterError("the sweep has no v1 = 0 level with a level either side")
    below, above = (np.interp(at_voltage, voltage, current[index]) for index in (zero - 1, zero + 1))
    return -float((above - below) / (levels[zero + 1] - levels[zero - 1]))


def figures(voltage, levels, current, swing):
    """Conductance at three inputs, gm change with v1, the bow in v1 and the cross term, within swing.

    The cross term is what is left of i_od(v_id, v1) once a part in v_id alone and a part
    in v1 alone are taken out: i(v_id, v1) - i(v_id, 0) - i(0, v1) + i(0, 0). The bow is
    the part in v1 alone beyond the small-signal conductance at zero input.
    """
    g_zero = conductance(voltage, levels, current, 0.0)
    zero = int(np.argmin(np.abs(levels)))
    inside = np.abs(levels) <= swing + 1e-9
    span = np.abs(voltage) <= SPAN + 1e-9
    at_zero = np.array([np.interp(0.0, voltage, row) for row in current])
    bow = (at_zero - at_zero[zero] + g_zero * levels)[inside]
    cross = current - current[zero][None, :] - (at_zero - at_zero[zero])[:, None]
    cross = cross[inside][:, span]
    gm = np.gradient(current, voltage, axis=1)
    gm_zero = np.array([np.interp(0.0, voltage, row) for row in gm])
    return {
        "g_v1_ns": 1e9 * g_zero,
        "g_v1_neg_ns": 1e9 * conductance(voltage, levels, current, -SPAN),
        "g_v1_pos_ns": 1e9 * conductance(voltage, levels, current, SPAN),
        "gm_us": 1e6 * gm_zero[zero],
        "gm_v1_pct": 100 * float(np.max(np.abs(gm_zero[inside] / gm_zero[zero] - 1))),
        "bow_na": 1e9 * float(np.max(np.abs(bow))),
        "cross_na": 1e9 * float(np.max(np.abs(cross))),
        "cross_rms_na": 1e9 * float(np.sqrt(np.mean(cross ** 2))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", help="gm1_v1 sweep: v_id, short current, v1")
    parser.add_argument("--suffix", default="", help="appended to every figure name")
    parser.add_argument("--swing", type=float,
                        help="largest abs(v1) taken, volts (default 0.1, and 1.25 times that for _high)")
    args = parser.parse_args(argv)
    swing = args.swing or (1.25 * SWING if args.suffix == "_high" else SWING)
    try:
        voltage, levels, current = sweep_table(args.sweep, 0.0)
        result = figures(voltage, levels, current, swing)
    except model_params.ParameterError as error:
        print(f"gm_cross: error: {error}", file=sys.stderr)
        return 1
    sys.stderr.write(f"gm_cross: {len(levels)} v1 levels, {len(voltage)} v_id points, swing +-{swing:g} V\n")
    for name, value in result.items():
        print(f"{name}{args.suffix} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
