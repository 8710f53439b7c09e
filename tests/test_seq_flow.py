"""Sequencer flow report parser"""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import seq_flow  # noqa: E402

STAGE = ("sky130hd", "decant_sequencer", "base")


def place(work, folder, name, case=None, text=None):
    path = work.joinpath(folder, *STAGE, name)
    path.parent.mkdir(parents=True, exist_ok=True)
    if case is not None:
        shutil.copy(CASES / case, path)
    else:
        path.write_text(text)
    return path


@pytest.fixture
def work(tmp_path):
    place(tmp_path, "logs", "5_2_route.json", "seq_route_metrics.json")
    place(tmp_path, "reports", "5_route_drc.rpt", "seq_route_drc_three.rpt")
    place(tmp_path, "logs", "6_report.json", "seq_final_metrics.json")
    place(tmp_path, "logs", "6_report.log", "seq_report_log.rpt")
    place(tmp_path, "results", "6_final.sdc", "seq_final.sdc")
    return tmp_path


def edit_json(work, folder, name, change):
    path = work.joinpath(folder, *STAGE, name)
    metrics = json.loads(path.read_text())
    change(metrics)
    path.write_text(json.dumps(metrics))


def test_figures_from_the_reports(work):
    figures = seq_flow.flow_figures(work)
    assert figures == {"route_violations": 3, "setup_slack_ns": 9.88235, "hold_slack_ns": 0.214611}


def test_empty_drc_report_is_no_violation(work):
    place(work, "reports", "5_route_drc.rpt", text="")
    edit_json(work, "logs", "5_2_route.json", lambda m: m.update({"detailedroute__route__drc_errors": 0}))
    assert seq_flow.flow_figures(work)["route_violations"] == 0


def test_figures_are_printed(work, capsys):
    assert seq_flow.main([str(work)]) == 0
    out = capsys.readouterr().out
    assert "route_violations = 3" in out
    assert "setup_slack_ns = 9.8824" in out
    assert "hold_slack_ns = 0.2146" in out


@pytest.mark.parametrize("folder, name", [
    ("logs", "5_2_route.json"),
    ("reports", "5_route_drc.rpt"),
    ("logs", "6_report.json"),
    ("logs", "6_report.log"),
    ("results", "6_final.sdc"),
])
def test_missing_report_fails(work, folder, name):
    work.joinpath(folder, *STAGE, name).unlink()
    with pytest.raises(seq_flow.ReportError, match="missing"):
        seq_flow.flow_figures(work)


def test_garbled_drc_report_fails(work):
    place(work, "reports", "5_route_drc.rpt", "seq_route_drc_garbled.rpt")
    with pytest.raises(seq_flow.ReportError, match="not a violation entry"):
        seq_flow.flow_figures(work)


def test_drc_count_must_match_the_router(work):
    edit_json(work, "logs", "5_2_route.json", lambda m: m.update({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(seq_flow.ReportError, match="lists 3"):
        seq_flow.flow_figures(work)


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_missing_slack_fails(work, key):
    edit_json(work, "logs", "6_report.json", lambda m: m.pop(key))
    with pytest.raises(seq_flow.ReportError, match=key):
        seq_flow.flow_figures(work)


@pytest.mark.parametrize("value", ["N/A", None, float("inf"), True])
def test_slack_that_is_not_a_number_fails(work, value):
    edit_json(work, "logs", "6_report.json", lambda m: m.update({"finish__timing__hold__ws": value}))
    with pytest.raises(seq_flow.ReportError, match="finite number"):
        seq_flow.flow_figures(work)


def test_garbled_metrics_fail(work):
    place(work, "logs", "6_report.json", text='{"finish__timing__setup__ws": 9.8')
    with pytest.raises(seq_flow.ReportError, match="not JSON"):
        seq_flow.flow_figures(work)


@pytest.mark.parametrize("old, new", [
    ("set_timing_derate -late 1.0500\n", ""),
    ("set_timing_derate -early 0.9500", "set_timing_derate -early 0.9000"),
])
def test_final_sdc_must_keep_the_derate(work, old, new):
    path = work.joinpath("results", *STAGE, "6_final.sdc")
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(seq_flow.ReportError, match="derate"):
        seq_flow.flow_figures(work)


def test_both_corners_must_be_read(work):
    path = work.joinpath("logs", *STAGE, "6_report.log")
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if "-corner fast" not in line))
    with pytest.raises(seq_flow.ReportError, match="fast corner"):
        seq_flow.flow_figures(work)


def test_failure_prints_no_figure(work):
    work.joinpath("logs", *STAGE, "6_report.json").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "seq_flow.py"), str(work)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "missing" in result.stderr


def test_cases_are_reproduced(tmp_path):
    result = subprocess.run([sys.executable, str(CASES / "make_seq_cases.py"), "--out", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
