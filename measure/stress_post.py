"""Prints excess_mv and forward_mv of the stress bench's run."""

import argparse
import os
import sys
from collections import Counter
from pathlib import Path

from .records import RecordError, read_raw
from .stress import block, device_stress, devices

# Devices past this are counted by block, to show where the next offenders sit.
COUNT_ABOVE_V = 0.05
SHOWN = 3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--under", help="judge only the devices inside this instance (x1, or x1.x2 for one inside it)")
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
        rows = device_stress(found, read_raw(folder / "stress.raw"), vdd)
    except (KeyError, ValueError, RecordError) as error:
        print(f"stress_post: {error}", file=sys.stderr)
        return 1
    print(f"stress devices: {len(found)}")
    for title, value, where in (("oxide", 1, 2), ("junction", 3, 4)):
        ranked = sorted(rows, key=lambda row: row[value], reverse=True)
        for row in ranked[:SHOWN]:
            device = row[0]
            terminals = f"d {device.drain} g {device.gate} s {device.source} b {device.body}"
            print(f"worst {title}: {row[value] * 1e3:.1f} mV, {row[where]} ({terminals})")
        over = [row for row in rows if row[value] > COUNT_ABOVE_V]
        if arguments.under:
            print(f"{title} over {COUNT_ABOVE_V * 1e3:.0f} mV: {len(over)} devices")
        else:
            counts = Counter(block(row[0]) for row in over)
            listed = ", ".join(f"{name} {count}" for name, count in sorted(counts.items())) or "none"
            print(f"{title} over {COUNT_ABOVE_V * 1e3:.0f} mV by block: {listed}")
    excess = max(row[1] for row in rows)
    forward = max(row[3] for row in rows)
    print(f"excess_mv = {excess * 1e3:.2f}")
    print(f"forward_mv = {forward * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
