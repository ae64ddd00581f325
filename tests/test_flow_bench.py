import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tools/flow_bench.py"
CASES = ROOT / "tests/cases"

specification = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow_bench)

CORNERS = (CASES / "flow_corners.log").read_text()


def flow_run(tmp_path):
    folders = flow_bench.stage_folders(tmp_path)
    for folder in folders.values():
        folder.mkdir(parents=True)
    shutil.copy(CASES / "flow_6_report.json", folders["logs"] / "6_report.json")
    shutil.copy(CASES / "flow_5_2_route.json", folders["logs"] / "5_2_route.json")
    shutil.copy(CASES / "flow_5_route_drc.rpt", folders["reports"] / "5_route_drc.rpt")
    return folders


# KNOWN ANSWERS
def test_known_run(tmp_path):
    result = flow_bench.figures(flow_run(tmp_path), CORNERS)
    assert result["setup_slack_ns"] == pytest.approx(33.9878)
    assert result["hold_slack_ns"] == pytest.approx(0.20529)
    assert result["violations"] == 10


def test_drc_report_markers():
    assert flow_bench.parse_drc_report((CASES / "flow_5_route_drc.rpt").read_text()) == 9
    assert flow_bench.parse_drc_report("") == 0


def test_worse_corner_wins(tmp_path):
    corners = CORNERS.replace("setup 34.5932", "setup -0.3000")
    assert flow_bench.figures(flow_run(tmp_path), corners)["setup_slack_ns"] == pytest.approx(-0.3)


# MISSING INPUT
@pytest.mark.parametrize("report", ["logs/6_report.json", "logs/5_2_route.json", "reports/5_route_drc.rpt"])
def test_missing_report(tmp_path, report):
    folders = flow_run(tmp_path)
    stage, name = report.split("/")
    (folders[stage] / name).unlink()
    with pytest.raises(flow_bench.BenchError, match="no report"):
        flow_bench.figures(folders, CORNERS)


def test_missing_corner():
    with pytest.raises(flow_bench.BenchError, match="no slack at the fast corner"):
        flow_bench.parse_corners(CORNERS.splitlines()[0])


def test_missing_metric():
    with pytest.raises(flow_bench.BenchError, match="no finish__timing__hold__ws"):
        flow_bench.parse_metrics('{"finish__timing__setup__ws": 1.0}', ["finish__timing__setup__ws", "finish__timing__hold__ws"])


def test_bench_fails_without_a_flow_run(tmp_path):
    result = subprocess.run([sys.executable, str(BENCH), "--out", str(tmp_path), "--reports-only"],
                            capture_output=True, text=True, env=dict(os.environ))
    assert result.returncode != 0
    assert "slack" not in result.stdout


# GARBLED INPUT
@pytest.mark.parametrize("line", ["corner slow setup abc hold 0.5097", "corner slow setup INF hold 0.5097",
                                  "corner slow setup 1e30 hold 0.5097", "corner slow setup 33.9878",
                                  "corner typical setup 1.0 hold 1.0"])
def test_garbled_corner_line(line):
    with pytest.raises(flow_bench.BenchError, match="garbled"):
        flow_bench.parse_corners(CORNERS.replace("corner slow setup 33.9878 hold 0.5097", line))


@pytest.mark.parametrize("value", ['"n/a"', "null", "NaN", "[1]"])
def test_garbled_metric(value):
    with pytest.raises(flow_bench.BenchError, match="garbled"):
        flow_bench.parse_metrics('{"finish__timing__setup__ws": ' + value + "}", ["finish__timing__setup__ws"])


def test_garbled_metrics_file():
    with pytest.raises(flow_bench.BenchError, match="garbled"):
        flow_bench.parse_metrics('{"finish__timing__setup__ws": 33.98', ["finish__timing__setup__ws"])


def test_garbled_drc_report():
    with pytest.raises(flow_bench.BenchError, match="garbled"):
        flow_bench.parse_drc_report("Error: cannot open the design\n")


def test_fractional_violation_count(tmp_path):
    folders = flow_run(tmp_path)
    route = folders["logs"] / "5_2_route.json"
    route.write_text(route.read_text().replace('"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": 1.5'))
    with pytest.raises(flow_bench.BenchError, match="garbled"):
        flow_bench.figures(folders, CORNERS)


# SYNTHESIS
def test_clean_synthesis_log():
    assert flow_bench.synthesis_warnings((CASES / "flow_yosys_canonicalize.log").read_text()) == []


def test_synthesis_warning_fails(tmp_path):
    folders = flow_run(tmp_path)
    clean = (CASES / "flow_yosys_canonicalize.log").read_text()
    (folders["logs"] / "1_1_yosys_canonicalize.log").write_text(clean)
    (folders["logs"] / "1_2_yosys.log").write_text("3.3. Executing CHECK pass (checking for obvious problems).\n"
                                                   "Warning: Wire stage_code.\\impossible is used but has no driver.\n")
    with pytest.raises(flow_bench.BenchError, match="no driver"):
        flow_bench.check_synthesis(folders)


def test_missing_synthesis_log(tmp_path):
    with pytest.raises(flow_bench.BenchError, match="no report"):
        flow_bench.check_synthesis(flow_run(tmp_path))
