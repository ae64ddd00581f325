import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tools/logic_bench.py"
VECTORS = ROOT / "tests/cases/logic_vectors.txt"
RTL = ROOT / "rtl/stage_code.sv"

specification = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_bench)

OUTPUT = """mismatch: vector 3 code is 1111111111, expected 1001000011
vectors = 309
failures = 1
stage_code_tb.sv:97: $finish called at 15600000 (1ps)
"""


def run_bench(tmp_path, rtl=RTL, vectors=VECTORS):
    result = subprocess.run([sys.executable, str(BENCH), "--rtl", str(rtl), "--vectors", str(vectors)],
                            capture_output=True, text=True, env={"PATH": os.environ["PATH"],
                                                                 "SIGNOFF_DIR": str(tmp_path / "run")})
    figures = {}
    if result.returncode == 0:
        figures = logic_bench.parse_figures(result.stdout, ["failures", "unknown_outputs"])
    return result, figures


# PARSER
def test_parse_known_output():
    assert logic_bench.parse_figures(OUTPUT, ["vectors", "failures"]) == {"vectors": 309, "failures": 1}


def test_parse_missing_line():
    with pytest.raises(logic_bench.BenchError, match="no unknown_outputs"):
        logic_bench.parse_figures(OUTPUT, ["failures", "unknown_outputs"])


@pytest.mark.parametrize("line", ["failures = x", "failures = ", "failures = 3 of 9", "failures = -1"])
def test_parse_garbled_line(line):
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.parse_figures(OUTPUT.replace("failures = 1", line), ["failures"])


def test_parse_repeated_line():
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.parse_figures(OUTPUT + "failures = 0\n", ["failures"])


# BENCH
def test_clean_rtl_passes(tmp_path):
    result, figures = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0}
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_wrong_expected_code_fails(tmp_path):
    lines = VECTORS.read_text().splitlines()
    fields = lines[10].split()
    fields[5] = str(int(fields[5]) ^ 1)
    lines[10] = " ".join(fields)
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("\n".join(lines) + "\n")

    result, figures = run_bench(tmp_path, vectors=vectors)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] == 1


def test_planted_fault_fails(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    patch = ROOT / "tests/faults/correction_weight_doubled.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)

    result, figures = run_bench(tmp_path, rtl=copy / "rtl/stage_code.sv")
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0


def test_code_without_reset_is_counted(tmp_path):
    reset = "always_ff @(posedge clk or negedge rst_n) begin\n    if (!rst_n) code <= 10'd512;\n    else if"
    text = RTL.read_text()
    assert reset in text
    rtl = tmp_path / "stage_code.sv"
    rtl.write_text(text.replace(reset, "always_ff @(posedge clk) begin\n    if"))

    result, figures = run_bench(tmp_path, rtl=rtl)
    assert result.returncode == 0, result.stderr
    assert figures["unknown_outputs"] == 10


@pytest.mark.parametrize("content", ["# dh dl back_word d impossible code\n", "0 1 3 0 0\n"])
def test_empty_or_cut_vectors_fail(tmp_path, content):
    vectors = tmp_path / "vectors.txt"
    vectors.write_text(content)
    result, _ = run_bench(tmp_path, vectors=vectors)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_simulator_fails(tmp_path):
    result = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True,
                            env={"PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr
