"""Sequencer count rows against the RTL"""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / \
    "libs.ref" / "sky130_fd_sc_hd" / "verilog"
LIMITS = (50, 20, 10)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_enable_time(deck):
    """Return the deck's ten parameter in seconds."""
    for line in (ROOT / deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            match = re.search(r"\bten=(\S+)", line)
            if match:
                return spice_number(match.group(1))
    raise AssertionError(f"{deck} sets no ten parameter")


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        assert (KIT_VERILOG / name).is_file(), f"kit Verilog model {KIT_VERILOG / name} is missing"

    # compile the RTL with the kit's cell models
    build = tmp_path_factory.mktemp("sequencer")
    image = build / "sequencer_count.vvp"
    print(f"compile rtl/sequencer.sv with the kit models into {image}")
    result = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
         "-s", "sequencer_count_tb",
         str(ROOT / "tests" / "sequencer_count_tb.sv"), str(ROOT / "rtl" / "sequencer.sv"),
         str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v")],
        capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    return image


def rtl_counts(image, enable_time):
    print(f"simulate the RTL with en rising at {enable_time * 1e6:g} us")
    result = subprocess.run(["vvp", "-n", str(image), f"+ten={enable_time * 1e9:.6f}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "error" not in result.stdout, result.stdout
    counts = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    assert set(counts) == {"rst_clocks", "valid_clocks"}, result.stdout
    print(f"RTL counts {counts}")
    return {name: int(value) for name, value in counts.items()}


def spec_rows():
    config = tomllib.loads((ROOT / "signoff" / "decant.toml").read_text())
    return {row["figure"]: row for row in config.get("spec", [])}


def assert_row_holds(rows, figure, count):
    assert figure in rows, f"no [[spec]] row for {figure} in signoff/decant.toml"
    row = rows[figure]
    assert row.get("min") == count and row.get("max") == count, \
        f"row {row['name']} allows {row.get('min')} to {row.get('max')}, the RTL counts {count}"


def test_sequencer_count_rows_match_the_rtl(simulator):
    counts = rtl_counts(simulator, deck_enable_time("benches/sequencer_count.sp"))
    rows = spec_rows()
    for limit in LIMITS:
        for name in ("rst_clocks", "valid_clocks"):
            assert_row_holds(rows, f"sequencer_count.{name}_{limit}", counts[name])


def test_wakeup_row_matches_the_rtl(simulator):
    counts = rtl_counts(simulator, deck_enable_time("benches/wakeup.sp"))
    assert_row_holds(spec_rows(), "wakeup.valid_clocks", counts["valid_clocks"])


def test_rtl_count_is_the_same_either_side_of_an_edge(simulator):
    # en just after a rising edge waits almost a whole clock longer but counts the same edges
    early = rtl_counts(simulator, 1.9e-6)
    late = rtl_counts(simulator, 1.96e-6)
    assert early == late


def test_a_wrong_row_is_caught():
    rows = {"sequencer_count.rst_clocks_50": {"name": "seq_rst_clocks_50", "min": 9, "max": 10}}
    with pytest.raises(AssertionError):
        assert_row_holds(rows, "sequencer_count.rst_clocks_50", 10)
    with pytest.raises(AssertionError):
        assert_row_holds({}, "sequencer_count.rst_clocks_50", 10)


def test_deck_without_enable_time_fails(tmp_path, monkeypatch):
    deck = tmp_path / "benches" / "bare.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.param vid=0\n.end\n")
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(AssertionError):
        deck_enable_time("benches/bare.sp")
