"""Sequencer Icarus runner"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "tools" / "seq_sim.py"
sys.path.insert(0, str(ROOT / "tools"))

import seq_sim  # noqa: E402



def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(RUNNER), *arguments], capture_output=True,
                          text=True, timeout=120, env=env)


def test_no_work_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run("reset", env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("bench, missing", [("bench", "decant_model.sv"), ("reset", "sequencer.v")])
def test_missing_source_fails(tmp_path, monkeypatch, bench, missing):
    monkeypatch.setattr(seq_sim, "ROOT", tmp_path)
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "sequencer.sv").write_text("module sequencer; endmodule\n")
    assert seq_sim.main([bench, "--work", str(tmp_path / "work")]) == 1


def test_compile_error_fails(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial $display(\"failures = 0\") endmodule\n")
    with pytest.raises(seq_sim.BenchError, match="iverilog failed"):
        seq_sim.compile_image(tmp_path, "broken", "broken", [source], [])
    assert not (tmp_path / "broken.vvp").exists()


def test_simulation_without_its_figure_fails(tmp_path):
    source = tmp_path / "quiet.sv"
    source.write_text("module quiet; initial begin $display(\"group done: 1 checks, 0 failed\"); $finish; end endmodule\n")
    image = seq_sim.compile_image(tmp_path, "quiet", "quiet", [source], [])
    figures, _ = seq_sim.simulate(tmp_path, "quiet", image)
    with pytest.raises(seq_sim.BenchError, match="printed no failures"):
        seq_sim.require_figures(figures, ["failures"])


def test_error_line_fails(tmp_path):
    source = tmp_path / "stuck.sv"
    source.write_text("module stuck; initial begin $display(\"error: still running\"); "
                      "$display(\"failures = 0\"); $finish; end endmodule\n")
    image = seq_sim.compile_image(tmp_path, "stuck", "stuck", [source], [])
    with pytest.raises(seq_sim.BenchError, match="still running"):
        seq_sim.simulate(tmp_path, "stuck", image)


def test_figure_printed_twice_fails(tmp_path):
    source = tmp_path / "twice.sv"
    source.write_text("module twice; initial begin $display(\"failures = 0\"); "
                      "$display(\"failures = 1\"); $finish; end endmodule\n")
    image = seq_sim.compile_image(tmp_path, "twice", "twice", [source], [])
    with pytest.raises(seq_sim.BenchError, match="twice"):
        seq_sim.simulate(tmp_path, "twice", image)
