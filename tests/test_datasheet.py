"""Datasheet writer tests"""

import filecmp
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "datasheet.py"
CASES = ROOT / "tests" / "cases"
GENERATOR = CASES / "make_datasheet_run.py"
RUN = CASES / "datasheet_run"
PLOTS = ("gm1_corners.png", "model_spectrum.png", "sndr_level.png", "wakeup.png")


@pytest.fixture
def sheet(tmp_path):
    """A copy of the synthetic run and of the datasheet, in a temporary folder."""
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "doc").mkdir()
    shutil.copy(ROOT / "doc" / "datasheet.rst", tmp_path / "doc" / "datasheet.rst")
    shutil.copy(ROOT / "doc" / "integrator1_layout.png", tmp_path / "doc" / "integrator1_layout.png")
    return tmp_path


def write(folder, *extra, runs=None):
    run = folder / "run"
    if runs is None:
        runs = [f"{run / 'decant.toml'}={run / 'decant'}",
                f"{run / 'integrator1.toml'}={run / 'integrator1'}"]
    command = [sys.executable, str(TOOL), *runs, "--sweep", str(run / "sndr_sweep.csv"),
               "--pending", str(run / "pending"), "--datasheet", str(folder / "doc" / "datasheet.rst"),
               "--layout-plot", str(folder / "doc" / "integrator1_layout.png"), *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def assert_fails(result, words):
    assert result.returncode != 0, result.stderr
    assert "datasheet: error:" in result.stderr
    assert words in result.stderr, result.stderr


def assert_nothing_written(folder):
    assert not any((folder / "doc" / name).exists() for name in PLOTS)
    assert filecmp.cmp(folder / "doc" / "datasheet.rst", ROOT / "doc" / "datasheet.rst", shallow=False)


def test_generator_reproduces_the_committed_run(tmp_path):
    result = subprocess.run([sys.executable, str(GENERATOR), "--out", str(tmp_path / "run")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    committed = sorted(path.relative_to(RUN) for path in RUN.rglob("*") if path.is_file())
    fresh = sorted(path.relative_to(tmp_path / "run") for path in (tmp_path / "run").rglob("*")
                   if path.is_file())
    assert committed == fresh
    for name in committed:
        assert (RUN / name).read_text() == (tmp_path / "run" / name).read_text(), name


def test_writes_every_plot_and_section(sheet):
    result = write(sheet)
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        path = sheet / "doc" / name
        assert path.is_file(), name
        assert path.stat().st_size < 100_000, name
        width = int.from_bytes(path.read_bytes()[16:20], "big")
        assert 600 <= width <= 900, (name, width)
    text = (sheet / "doc" / "datasheet.rst").read_text()
    for words in ("``active_current``", "integrator1 extracted", "- model, integrator1", "- logic",
                  "- not built", "synthetic reason for model_agreement", "synthetic open item",
                  ".. figure:: wakeup.png", "make sndr-sweep", "SNDR of 70.5 dB"):
        assert words in text, words


def test_source_follows_the_configuration(sheet):
    result = write(sheet)
    assert result.returncode == 0, result.stderr
    text = (sheet / "doc" / "datasheet.rst").read_text()
    rows = {}
    for block in text.split("   * - ``")[1:]:
        fields = [line.strip()[2:] for line in block.splitlines()[1:9]]
        rows[block.split("``")[0]] = fields[6]
    assert rows["active_current"] == "integrator1 extracted"
    assert rows["sndr"] == "model, integrator1 extracted"
    assert rows["logic_bench"] == "logic"
    assert rows["model_agreement"] == "not built"
    assert rows["wakeup_clocks"] == "schematics"
    assert rows["integrator1: gm_flatness_drawn"] == "integrator1 extracted"


def test_missing_run_folder(sheet):
    result = write(sheet, runs=[str(sheet / "run" / "absent")])
    assert_fails(result, "no run folder")
    assert_nothing_written(sheet)


def test_missing_spectrum(sheet):
    (sheet / "run" / "decant" / "spec" / "sndr" / "tt" / "spectrum.txt").unlink()
    result = write(sheet)
    assert_fails(result, "spectrum.txt")
    assert_nothing_written(sheet)


def test_missing_sweep(sheet):
    (sheet / "run" / "sndr_sweep.csv").unlink()
    result = write(sheet)
    assert_fails(result, "sndr_sweep.csv")
    assert_nothing_written(sheet)


def test_missing_wakeup_waveform(sheet):
    (sheet / "run" / "decant" / "spec" / "wakeup" / "tt" / "wakeup_wave.txt").unlink()
    result = write(sheet)
    assert_fails(result, "wakeup_wave.txt")
    assert_nothing_written(sheet)


def test_garbled_values(sheet):
    values = sheet / "run" / "decant" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("14.0", "fourteen"))
    result = write(sheet)
    assert_fails(result, "values.csv:2")
    assert_nothing_written(sheet)


def test_values_without_header(sheet):
    values = sheet / "run" / "decant" / "spec" / "values.csv"
    values.write_text("\n".join(values.read_text().splitlines()[1:]) + "\n")
    result = write(sheet)
    assert_fails(result, "values.csv")
    assert_nothing_written(sheet)


def test_garbled_sweep(sheet):
    sweep = sheet / "run" / "sndr_sweep.csv"
    sweep.write_text(sweep.read_text().replace("-40,36.00", "-40,x"))
    result = write(sheet)
    assert_fails(result, "sndr_sweep.csv")
    assert_nothing_written(sheet)


def test_sweep_with_an_unmeasured_level(sheet):
    sweep = sheet / "run" / "sndr_sweep.csv"
    sweep.write_text(sweep.read_text().replace("-40,36.00", "-40,nan"))
    result = write(sheet)
    assert_fails(result, "no SNDR at -40 dBFS")
    assert_nothing_written(sheet)


def test_garbled_spectrum(sheet):
    spectrum = sheet / "run" / "decant" / "spec" / "sndr" / "tt" / "spectrum.txt"
    lines = spectrum.read_text().splitlines()
    lines[100] = lines[100].split()[0]
    spectrum.write_text("\n".join(lines) + "\n")
    result = write(sheet)
    assert_fails(result, "spectrum.txt:101")
    assert_nothing_written(sheet)


def test_row_count_must_match_the_configuration(sheet):
    table = sheet / "run" / "decant" / "spec" / "table.md"
    table.write_text("\n".join(table.read_text().splitlines()[:-1]) + "\n")
    result = write(sheet)
    assert_fails(result, "rows")
    assert_nothing_written(sheet)


def test_without_names_the_missing_input(sheet):
    (sheet / "run" / "decant" / "spec" / "sndr" / "tt" / "spectrum.txt").unlink()
    result = write(sheet, "--without", "spectrum")
    assert result.returncode == 0, result.stderr
    text = (sheet / "doc" / "datasheet.rst").read_text()
    assert "The model spectrum plot is not in this edition: the run has no ``spectrum.txt``." in text
    assert not (sheet / "doc" / "model_spectrum.png").exists()


def test_without_refuses_an_input_that_exists(sheet):
    result = write(sheet, "--without", "spectrum")
    assert_fails(result, "--without spectrum")
    assert_nothing_written(sheet)


def test_missing_markers(sheet):
    datasheet = sheet / "doc" / "datasheet.rst"
    datasheet.write_text(datasheet.read_text().replace(".. end of plots", ""))
    result = write(sheet)
    assert_fails(result, "plots")
    assert not any((sheet / "doc" / name).exists() for name in PLOTS)
