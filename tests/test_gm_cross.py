"""First transconductor cross-term tests"""

import numpy as np
import pytest

from model_tools import gm_cross, model_params

VOLTAGE = np.round(np.arange(-0.26, 0.2601, 0.004), 6)
LEVELS = np.round(np.arange(-0.2, 0.2001, 0.02), 6)


def write_sweep(path, current, voltage=VOLTAGE, levels=LEVELS, i_dac=1.5e-6):
    rows = [(v, (current(v, level) - i_dac) / 2, level) for level in levels for v in voltage]
    np.savetxt(path, np.array(rows))
    return path


# known answers
def test_sweep_gives_the_current_and_its_grids(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", lambda v, level: 6e-6 * v - 40e-9 * level)
    voltage, levels, current = gm_cross.sweep_table(path, 1.5e-6)
    assert np.allclose(voltage, VOLTAGE) and np.allclose(levels, LEVELS)
    assert np.allclose(current[0], 6e-6 * VOLTAGE + 40e-9 * 0.2, atol=1e-15)


def test_separable_current_has_no_cross_term(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt",
                       lambda v, level: 6e-6 * v - 1e-5 * v ** 3 - 40e-9 * level + 3e-7 * level ** 2)
    result = gm_cross.figures(*gm_cross.sweep_table(path, 1.5e-6), 0.1)
    assert result["cross_na"] == pytest.approx(0.0, abs=1e-9)
    assert result["g_v1_ns"] == pytest.approx(40.0, rel=1e-6)
    assert result["bow_na"] == pytest.approx(3.0, rel=1e-6)
    assert result["gm_us"] == pytest.approx(6.0, rel=1e-3)


def test_cross_term_and_conductance_follow_the_input(tmp_path):
    # g = 40 nS + 30 nS/V^2 · v_id^2, so the cross term is 30e-9 · v_id^2 · v1
    path = write_sweep(tmp_path / "sweep.txt", lambda v, level: 6e-6 * v - (40e-9 + 30e-9 * v ** 2) * level)
    result = gm_cross.figures(*gm_cross.sweep_table(path, 1.5e-6), 0.1)
    assert result["g_v1_ns"] == pytest.approx(40.0, rel=1e-6)
    assert result["g_v1_pos_ns"] == pytest.approx(40.0 + 30.0 * 0.25 ** 2, rel=1e-4)
    assert result["cross_na"] == pytest.approx(1e9 * 30e-9 * 0.248 ** 2 * 0.1, rel=1e-6)
    assert result["gm_v1_pct"] == pytest.approx(0.0, abs=1e-6)


def test_post_prints_figures_with_the_suffix(tmp_path, capsys):
    path = write_sweep(tmp_path / "sweep.txt", lambda v, level: 6e-6 * v - 40e-9 * level)
    assert gm_cross.main([str(path), "--suffix", "_high"]) == 0
    assert "cross_na_high = 0.0000" in capsys.readouterr().out


# files that must fail
def test_missing_sweep_fails(tmp_path):
    with pytest.raises(model_params.ParameterError, match="no such file"):
        gm_cross.sweep_table(tmp_path / "none.txt", 1.5e-6)


def test_garbled_sweep_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", lambda v, level: 6e-6 * v)
    lines = path.read_text().splitlines()
    lines[40] = "0.1 nan-ish 0.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_params.ParameterError, match="not a number"):
        gm_cross.sweep_table(path, 1.5e-6)


def test_sweep_with_a_short_level_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", lambda v, level: 6e-6 * v)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(model_params.ParameterError, match="differs from the first"):
        gm_cross.sweep_table(path, 1.5e-6)


def test_uneven_levels_fail(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", lambda v, level: 6e-6 * v, levels=[-0.1, 0.0, 0.05])
    with pytest.raises(model_params.ParameterError, match="evenly spaced"):
        gm_cross.sweep_table(path, 1.5e-6)


def test_sweep_without_zero_level_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", lambda v, level: 6e-6 * v, levels=[0.01, 0.03, 0.05])
    assert gm_cross.main([str(path)]) == 1
