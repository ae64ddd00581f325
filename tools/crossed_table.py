#!/usr/bin/env python3
"""Prints the rows of a `make crossed` run as a Markdown table, one column a crossed corner."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["ss_cold_high", "ff_hot_low", "ss_hot_bcs", "ff_cold_wcs", "sf_cold", "fs_hot"]


def limits(config):
    """{row: (min, max, unit)} from the configuration and the files it includes."""
    found = {}
    data = tomllib.loads(Path(config).read_text())
    if "include" in data:
        found.update(limits(data["include"]))
    for spec in data.get("spec", []):
        found[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("stretch", False),
                               spec["figure"])
    return found


def printed(run_log):
    """{name: value} of every 'name = number' line of a run's log."""
    found = {}
    for line in Path(run_log).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = ([-+0-9.eE]+)\s*", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/crossed")
    parser.add_argument("--config", default="signoff/stage.toml")
    arguments = parser.parse_args()
    bounds = limits(arguments.config)
    values = {}
    for path in sorted(Path(arguments.runs).glob("*/spec/values.csv")):
        bench = path.parent.parent.name
        with open(path) as table:
            for row in csv.DictReader(table):
                values.setdefault((bench, row["row"]), {})[row["where"]] = float(row["value"])
        # Rows of another bench whose figure this bench prints too (the phase order of the stage
        # bench, which the vgs bench repeats)
        for corner_log in sorted(path.parent.glob(f"{bench}/*/run.log")):
            figures = printed(corner_log)
            for name, (_, _, _, _, figure) in bounds.items():
                source, _, figure_name = figure.partition(".")
                if source != bench and figure_name in figures:
                    values.setdefault((bench, name), {})[corner_log.parent.name] = figures[figure_name]
    if not values:
        print(f"no crossed runs under {arguments.runs}", file=sys.stderr)
        return 1
    print("| Bench | Row | Limit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for (bench, row), by_corner in sorted(values.items()):
        low, high, unit, stretch, _ = bounds[row]
        limit = " ".join(part for part in (f"min {low}" if low is not None else "", f"max {high}" if high is not None else "") if part)
        cells = []
        for corner in CORNERS:
            if corner not in by_corner:
                cells.append("not run")
                continue
            value = by_corner[corner]
            missed = (low is not None and value < low) or (high is not None and value > high)
            cells.append(f"{value:.4g}" + (" (stretch, missed)" if missed and stretch else " (missed)" if missed else ""))
        print(f"| {bench} | {row} | {limit} {unit} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
