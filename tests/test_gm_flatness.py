"""gm flatness measurement tests"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "gm_flatness.py"


def run(path):
    result = subprocess.run([sys.executable, str(TOOL), str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def test_known_transconductance_comes_back():
    result, figures = run(CASES / "gm_linear_6us.txt")
    assert result.returncode == 0, result.stderr
    assert figures["gm0_us"] == pytest.approx(6.0, rel=1e-4)
    assert figures["gm_dev_pct"] == pytest.approx(0.0, abs=1e-3)


def test_swapped_sign_fails():
    result, figures = run(CASES / "gm_negative.txt")
    assert result.returncode != 0
    assert "gm0_us" not in figures


def test_known_deviation_is_reported():
    result, figures = run(CASES / "gm_cubic_1pct.txt")
    assert result.returncode == 0, result.stderr
    assert figures["gm0_us"] == pytest.approx(6.0, rel=1e-4)
    assert figures["gm_dev_pct"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("case", ["gm_missing.txt", "gm_garbled.txt", "gm_short_range.txt"])
def test_bad_sweep_fails(case):
    result, figures = run(CASES / case)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not figures


def test_suffix_names_the_figures():
    result = subprocess.run([sys.executable, str(TOOL), "--suffix", "_high", str(CASES / "gm_linear_6us.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "gm0_us_high = 6.0000" in result.stdout
    assert "gm_dev_pct_high = " in result.stdout
    assert "gm0_us = " not in result.stdout


def test_bad_suffix_fails():
    result = subprocess.run([sys.executable, str(TOOL), "--suffix", "_high=1", str(CASES / "gm_linear_6us.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
