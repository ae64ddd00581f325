"""Prints excess_mv and forward_mv of a stress run, over the whole run and, with --operation-from, on the ramp and in operation apart.

Each --window NAME:FROM:TO (ns) adds excess_NAME_mv and forward_NAME_mv over that part of the run.
"""

import argparse
import os
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from .records import RecordError, read_raw
from .stress import block, device_stress, devices

# Devices past this are counted by block, to show where the next offenders sit.
COUNT_ABOVE_V = 0.05
SHOWN = 3


def window(waves, start=None, stop=None):
    """The samples of a run from start (inclusive) to stop (exclusive), in seconds."""
    time = waves["time"]
    keep = np.ones(time.shape, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time < stop
    if not keep.any():
        raise RecordError(f"the run has no sample from {start} to {stop} s")
    return {name: values[keep] for name, values in waves.items()}


def parse_window(text):
    """NAME:FROM:TO in ns as (name, start, stop) in seconds."""
    fields = text.split(":")
    if len(fields) != 3 or not fields[0].isidentifier():
        raise RecordError(f"window '{text}' is not NAME:FROM:TO")
    start, stop = float(fields[1]) * 1e-9, float(fields[2]) * 1e-9
    if stop <= start:
        raise RecordError(f"window '{text}' ends before it starts")
    return fields[0], start, stop


def report(rows, label, by_block):
    """The worst devices of each kind and the count past COUNT_ABOVE_V, as log lines."""
    lines = []
    for title, value, where in (("oxide", 1, 2), ("junction", 3, 4)):
        ranked = sorted(rows, key=lambda row: row[value], reverse=True)
        for row in ranked[:SHOWN]:
            device = row[0]
            terminals = f"d {device.drain} g {device.gate} s {device.source} b {device.body}"
            lines.append(f"worst {title}{label}: {row[value] * 1e3:.1f} mV, {row[where]} ({terminals})")
        over = [row for row in rows if row[value] > COUNT_ABOVE_V]
        if by_block:
            counts = Counter(block(row[0]) for row in over)
            listed = ", ".join(f"{name} {count}" for name, count in sorted(counts.items())) or "none"
            lines.append(f"{title}{label} over {COUNT_ABOVE_V * 1e3:.0f} mV by block: {listed}")
        else:
            lines.append(f"{title}{label} over {COUNT_ABOVE_V * 1e3:.0f} mV: {len(over)} devices")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--under", help="judge only the devices inside this instance (x1, or x1.x2 for one inside it)")
    parser.add_argument("--operation-from", type=float, metavar="NS",
                        help="time in ns at which the ramp ends and operation begins")
    parser.add_argument("--window", action="append", default=[], metavar="NAME:FROM:TO",
                        help="a named part of the run, from and to in ns, judged on its own")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        found = devices(folder / "listing.txt")
        if arguments.under:
            path = arguments.under.lower().split(".")
            found = [device for device in found if device.name.split(".")[1:1 + len(path)] == path]
            if not found:
                raise RecordError(f"no MOS device inside {arguments.under}")
        waves = read_raw(folder / "stress.raw")
        parts = [("", device_stress(found, waves, vdd))]
        if arguments.operation_from is not None:
            boundary = arguments.operation_from * 1e-9
            parts.append(("_ramp", device_stress(found, window(waves, stop=boundary), vdd)))
            parts.append(("_operation", device_stress(found, window(waves, start=boundary), vdd)))
        for text in arguments.window:
            name, start, stop = parse_window(text)
            parts.append((f"_{name}", device_stress(found, window(waves, start, stop), vdd)))
    except (KeyError, ValueError, RecordError) as error:
        print(f"stress_post: {error}", file=sys.stderr)
        return 1

    print(f"stress devices: {len(found)}")
    if arguments.operation_from is not None:
        print(f"ramp before {arguments.operation_from:g} ns, operation from then on")
    for suffix, rows in parts:
        label = f" ({suffix[1:]})" if suffix else ""
        print("\n".join(report(rows, label, by_block=not arguments.under)))
    for suffix, rows in parts:
        print(f"excess{suffix}_mv = {max(row[1] for row in rows) * 1e3:.2f}")
        print(f"forward{suffix}_mv = {max(row[3] for row in rows) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
