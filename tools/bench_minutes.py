#!/usr/bin/env python3
"""Wall-clock minutes of each bench run of the last `signoff run` of every configuration, from its run folders."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

# CI budget in bench-minutes, a line for one bench or a group, summed over corners and samples.
# The faults line takes every bench run of every planted fault; the reserve has no runs.
BUDGET = {
    "stage": (["stage"], 32),
    "subadc": (["subadc"], 26),
    "sampler": (["sampler"], 26),
    "stress": (["stress"], 18),
    "startup": (["startup"], 12),
    "model": (["model"], 14),
    "vgs": (["vgs"], 10),
    "sampler_stress": (["sampler_stress"], 10),
    "ota_step, ota_loop, ron, deadline": (["ota_step", "ota_loop", "ron", "deadline", "ron_mdac"], 8),
    "powerdown": (["powerdown"], 2),
    "logic and flow": (["logic", "flow"], 4),
}
FAULTS_BUDGET = 26
RESERVE = 12


def minutes(folder):
    """From the start of a deck's or a command's log to its end, or to the end of its post."""
    for log in ("run.log", "command.log"):
        start, end = folder / f"{log}.cmd", folder / log
        if start.is_file() and end.is_file():
            break
    else:
        return None
    finished = max([end.stat().st_mtime] + [path.stat().st_mtime for path in folder.glob("post.log")])
    return (finished - start.stat().st_mtime) / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", nargs="+", default=["build/signoff/stage/spec", "build/signoff/sampler/spec"])
    parser.add_argument("--faults", nargs="*", default=["build/signoff/stage/faults", "build/signoff/sampler/faults"],
                        help="folders whose */run/spec hold the planted faults' reruns")
    arguments = parser.parse_args()
    table = defaultdict(dict)
    folders = [folder for runs in arguments.runs for folder in sorted(Path(runs).glob("*/*"))]
    for folder in folders:
        if folder.is_dir() and (value := minutes(folder)) is not None:
            corner = folder.name.split("_sample_")[0]
            table[folder.parent.name].setdefault(corner, []).append(value)
    if not table:
        print(f"no bench runs under {' '.join(arguments.runs)}", file=sys.stderr)
        return 1
    totals = {bench: sum(sum(values) for values in runs.values()) for bench, runs in table.items()}
    corners = ["tt", "ss_cold", "ss_hot", "ff_cold"]
    print("| Bench | " + " | ".join(corners) + " | minutes in all |")
    print("|---|" + "---|" * (len(corners) + 1))
    for bench, runs in sorted(table.items()):
        cells = []
        for corner in corners:
            values = runs.get(corner, [])
            cells.append("" if not values else f"{values[0]:.1f}" if len(values) == 1 else f"{len(values)} x {max(values):.1f}")
        print(f"| {bench} | " + " | ".join(cells) + f" | {totals[bench]:.0f} |")
    print(f"| all | | | | | {sum(totals.values()):.0f} |")

    print()
    print("| Line | budget | measured |")
    print("|---|---|---|")
    for line, (benches, budget) in BUDGET.items():
        print(f"| {line} | {budget} | {sum(totals.get(bench, 0) for bench in benches):.0f} |")
    fault_runs = [folder for faults in arguments.faults for folder in sorted(Path(faults).glob("*/run/spec/*/*"))]
    fault_minutes = [value for folder in fault_runs if folder.is_dir() and (value := minutes(folder)) is not None]
    print(f"| faults | {FAULTS_BUDGET} | {sum(fault_minutes):.0f} |")
    spent = sum(totals.values()) + sum(fault_minutes)
    print(f"| all | {sum(budget for _, budget in BUDGET.values()) + FAULTS_BUDGET} and a reserve of {RESERVE} | {spent:.0f} |")
    unlisted = sorted(set(table) - {bench for benches, _ in BUDGET.values() for bench in benches})
    if unlisted:
        print(f"benches with no line: {', '.join(unlisted)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
