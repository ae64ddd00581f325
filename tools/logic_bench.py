#!/usr/bin/env python3

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCHES = ROOT / "tests/logic"


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """Integer figures printed as 'name = N', each exactly once."""
    figures = {}
    for line in text.splitlines():
        head = re.match(r"\s*(\w+)\s*=", line)
        if not head or head.group(1) not in names:
            continue
        name = head.group(1)
        match = re.fullmatch(r"\s*\w+\s*=\s*(\d+)\s*", line)
        if not match:
            raise BenchError(f"garbled figure line: {line!r}")
        if name in figures:
            raise BenchError(f"{name} printed twice")
        figures[name] = int(match.group(1))

    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the simulator output")
    return figures


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def simulate(work, name, sources, plusargs=()):
    image = work / f"{name}.vvp"
    log = work / f"{name}.log"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed on {name}:\n{compiled.stderr.strip()}")

    run = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True, cwd=work)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on {name} (exit {run.returncode}):\n{(run.stdout + run.stderr).strip()}")
    return run.stdout


def bench(work, rtl, vectors):
    if not vectors.is_file():
        raise BenchError(f"no vectors at {vectors}")

    output = simulate(work, "vectors", [rtl, TESTBENCHES / "stage_code_tb.sv"], [f"+vectors={vectors.resolve()}"])
    checked = parse_figures(output, ["vectors", "failures"])
    if checked["vectors"] == 0:
        raise BenchError("no vector ran")

    output = simulate(work, "reset", [rtl, TESTBENCHES / "stage_code_reset_tb.sv"])
    reset = parse_figures(output, ["unknown_outputs"])
    return checked["vectors"], checked["failures"], reset["unknown_outputs"]


def main():
    parser = argparse.ArgumentParser(description="Logic bench of the stage code in Icarus")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl/stage_code.sv")
    parser.add_argument("--vectors", type=Path, default=ROOT / "tests/cases/logic_vectors.txt")
    arguments = parser.parse_args()

    try:
        if os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"])
            work.mkdir(parents=True, exist_ok=True)
            vectors, failures, unknown = bench(work, arguments.rtl, arguments.vectors)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_bench.") as folder:
                vectors, failures, unknown = bench(Path(folder), arguments.rtl, arguments.vectors)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"logic_bench: {vectors} vectors checked", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
