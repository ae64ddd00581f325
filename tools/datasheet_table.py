#!/usr/bin/env python3
"""Writes the datasheet's table of results from the folders of one `signoff run` of each configuration."""

import argparse
import csv
import json
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CONFIGS = ("stage", "sampler")
BEGIN = "<!-- results: written by tools/datasheet_table.py, do not edit by hand -->"
END = "<!-- end of results -->"
SOURCES = {
    "model": "model, parameters from block runs on the extracted core",
    "logic": "RTL in Icarus",
    "flow": "routed logic",
}


# Command benches that run once; signoff files their figures under tt.
NO_CORNER = ("logic", "flow")


class TableError(RuntimeError):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and of the files it includes."""
    document = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    rows = list(document.get("spec", []))
    include = document.get("include")
    if include:
        rows = tomllib.loads((ROOT / include).read_text()).get("spec", []) + rows
    return rows


def values_of(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"no {path}")
    values = defaultdict(lambda: defaultdict(list))
    with path.open() as table:
        for record in csv.DictReader(table):
            corner = record["where"].split(",")[0].strip()
            values[record["row"]][corner].append(float(record["value"]))
    return values


def statuses_of(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise TableError(f"no {path}")
    checks = json.loads(path.read_text())["checks"]
    found = {}
    for check, body in checks.items():
        for item in body["items"]:
            found[(check, item["name"])] = (item["status"], item["text"])
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def figure_text(values):
    if not values:
        return ""
    return " / ".join(f"{value:.4g}" for value in sorted(values))


def worst(row, per_corner):
    """Corner and figure furthest past or nearest to the limit."""
    candidates = [(corner, value) for corner, values in per_corner.items() for value in values]
    if not candidates:
        return ""
    if row["figure"].split(".")[0] in NO_CORNER:
        return f"{candidates[0][1]:.4g}"
    if "max" in row and "min" in row:
        corner, value = max(candidates, key=lambda item: max(item[1] - row["max"], row["min"] - item[1]))
    elif "max" in row:
        corner, value = max(candidates, key=lambda item: item[1])
    else:
        corner, value = min(candidates, key=lambda item: item[1])
    return f"{value:.4g} ({corner})"


def source(config, row):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    return "extracted sampler alone" if config == "sampler" else "extracted core, other blocks schematic"


def status(row, per_corner):
    values = [value for values in per_corner.values() for value in values]
    if not values:
        state = "not measured"
    elif all(row.get("min", -float("inf")) <= value <= row.get("max", float("inf")) for value in values):
        state = "met"
    else:
        state = "missed"
    return state + (" (stretch)" if row.get("stretch") else "")


def table(runs):
    lines = ["| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Worst | From | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for config in CONFIGS:
        folder = Path(runs) / config
        values, statuses = values_of(folder), statuses_of(folder)
        for row in rows_of(config):
            per_corner = values.get(row["name"], {})
            cells = [figure_text(per_corner.get(corner, [])) for corner in CORNERS]
            about = row.get("about", row["name"]).replace("|", "\\|")
            lines.append(f"| {about} | {limit_text(row)} | " + " | ".join(cells)
                         + f" | {worst(row, per_corner)} | {source(config, row)} | {status(row, per_corner)} |")
        for check in ("drc", "lvs"):
            if (check, "sampler") in statuses:
                state, text = statuses[(check, "sampler")]
                lines.append(f"| {check.upper()} of the drawn sampler | {'0 errors' if check == 'drc' else 'match'} |"
                             f" {text} | | | | | layout | {'met' if state == 'pass' else 'missed'} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff", help="folder holding stage/ and sampler/ of the run")
    parser.add_argument("--label", required=True, help="names the run under the table")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    arguments = parser.parse_args()
    path = Path(arguments.datasheet)
    try:
        text = path.read_text()
        if BEGIN not in text or END not in text:
            raise TableError(f"{path} has no results markers")
        body = table(arguments.runs) + f"\nEvery figure is from {arguments.label}.\n"
    except (TableError, OSError, KeyError, ValueError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    path.write_text(f"{head}{BEGIN}\n{body}{END}{tail}")
    print(f"wrote the results of {arguments.runs} into {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
