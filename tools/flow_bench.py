#!/usr/bin/env python3

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "stage_code"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
STAGES = ("results", "logs", "reports", "objects")


class BenchError(Exception):
    pass


# PARSERS
def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"garbled {what}: {text!r}") from None
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise BenchError(f"garbled {what}: {text!r}")
    return value


def read_text(path):
    if not path.is_file():
        raise BenchError(f"no report at {path}")
    return path.read_text(errors="replace")


def parse_metrics(text, names, source="metrics"):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"garbled {source}: {error}") from None
    if not isinstance(metrics, dict):
        raise BenchError(f"garbled {source}: not an object")

    values = {}
    for name in names:
        if name not in metrics:
            raise BenchError(f"no {name} in {source}")
        raw = metrics[name]
        if isinstance(raw, bool) or not isinstance(raw, (int, float, str)):
            raise BenchError(f"garbled {name} in {source}: {raw!r}")
        values[name] = number(raw, f"{name} in {source}")
    return values


def parse_corners(text):
    """Setup and hold slack of each corner from the lines that corners.tcl prints."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("corner "):
            continue
        match = re.fullmatch(r"corner (\w+) setup (\S+) hold (\S+)\s*", line)
        if not match or match[1] not in CORNERS:
            raise BenchError(f"garbled corner line: {line!r}")
        if match[1] in slacks:
            raise BenchError(f"corner {match[1]} timed twice")
        slacks[match[1]] = (number(match[2], f"setup slack at {match[1]}"), number(match[3], f"hold slack at {match[1]}"))

    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise BenchError(f"no slack at the {', '.join(missing)} corner")
    return slacks


def parse_drc_report(text):
    """Markers in the detailed router's DRC report. An empty report is a clean route."""
    entries = [line for line in text.splitlines() if line.strip()]
    markers = sum(1 for line in entries if line.startswith("violation type:"))
    if entries and markers == 0:
        raise BenchError("garbled DRC report: no 'violation type' line")
    if entries and not entries[0].startswith("violation type:"):
        raise BenchError(f"garbled DRC report: {entries[0]!r}")
    return markers


def synthesis_warnings(text):
    """Yosys warnings, less the canonicalize step's note that it skips modules with processes."""
    return [line.strip() for line in text.splitlines()
            if re.search(r"\bWarning:", line) and "because it contains processes" not in line]


def check_synthesis(folders):
    warnings = []
    for name in ("1_1_yosys_canonicalize.log", "1_2_yosys.log"):
        warnings += synthesis_warnings(read_text(folders["logs"] / name))
    if warnings:
        raise BenchError("synthesis warned:\n" + "\n".join(warnings))


def figures(folders, corner_output):
    """The bench's three figures from the flow's own reports and the corner timing."""
    final = parse_metrics(read_text(folders["logs"] / "6_report.json"),
                          ["finish__timing__setup__ws", "finish__timing__hold__ws"], "6_report.json")
    route = parse_metrics(read_text(folders["logs"] / "5_2_route.json"),
                          ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"], "5_2_route.json")
    markers = parse_drc_report(read_text(folders["reports"] / "5_route_drc.rpt"))
    slacks = parse_corners(corner_output)

    for name, value in route.items():
        if value < 0 or value != int(value):
            raise BenchError(f"garbled {name}: {value}")
    drc = max(markers, int(route["detailedroute__route__drc_errors"]))
    antenna = int(route["detailedroute__antenna__violating__nets"])

    for corner, (setup, hold) in slacks.items():
        print(f"flow: {corner} corner setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)
    print(f"flow: flow's own worst setup {final['finish__timing__setup__ws']:.4f} ns, "
          f"hold {final['finish__timing__hold__ws']:.4f} ns", file=sys.stderr)
    print(f"flow: {markers} DRC markers in the report, {drc} counted, {antenna} antenna nets", file=sys.stderr)

    setup = min([final["finish__timing__setup__ws"]] + [slack[0] for slack in slacks.values()])
    hold = min([final["finish__timing__hold__ws"]] + [slack[1] for slack in slacks.values()])
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": drc + antenna}


# FLOW
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(home)


def stage_folders(work):
    return {stage: work / stage / PLATFORM / DESIGN / "base" for stage in STAGES}


def run_flow(work, home):
    for stage in STAGES:
        shutil.rmtree(work / stage, ignore_errors=True)

    # make runs in the work folder, because extraction writes a scratch file into its current folder.
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"]
    with open(work / "flow.log", "w") as log:
        run = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-30:]
        raise BenchError(f"the flow failed (exit {run.returncode}), see {work / 'flow.log'}:\n" + "\n".join(tail))


def time_corners(work, home, folders):
    results = folders["results"]
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {name}")

    libraries = home / "platforms" / PLATFORM / "lib"
    environment = dict(os.environ,
                       SLOW_LIB=str(libraries / "sg13g2_stdcell_slow_1p08V_125C.lib"),
                       FAST_LIB=str(libraries / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
                       FINAL_ODB=str(results / "6_final.odb"),
                       FINAL_SPEF=str(results / "6_final.spef"),
                       FLOW_SDC=str(FLOW / "constraint.sdc"))
    run = subprocess.run([tool("openroad"), "-no_init", "-no_splash", "-exit", str(FLOW / "corners.tcl")],
                         cwd=work, env=environment, capture_output=True, text=True)
    (work / "corners.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\[?ERROR", run.stdout + run.stderr, re.M):
        raise BenchError(f"corner timing failed (exit {run.returncode}), see {work / 'corners.log'}")
    return run.stdout


def main():
    parser = argparse.ArgumentParser(description="Stage code through the stock OpenROAD flow")
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--reports-only", action="store_true", help="read an earlier run's reports without running the flow")
    arguments = parser.parse_args()

    work = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        home = flow_home()
        for name in ("make", "yosys", "openroad", "klayout"):
            tool(name)
        folders = stage_folders(work)
        if not arguments.reports_only:
            run_flow(work, home)
        check_synthesis(folders)
        result = figures(folders, time_corners(work, home, folders))
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: {(time.monotonic() - start) / 60:.1f} minutes in {work}", file=sys.stderr)
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
