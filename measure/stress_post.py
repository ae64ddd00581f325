"""Prints excess_mv and forward_mv of the stress bench's run."""

import os
import sys
from pathlib import Path

from .records import RecordError, read_raw
from .stress import devices, stress


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        found = devices(folder / "listing.txt")
        excess, excess_where, forward, forward_where = stress(found, read_raw(folder / "stress.raw"), vdd)
    except (KeyError, ValueError, RecordError) as error:
        print(f"stress_post: {error}", file=sys.stderr)
        return 1
    print(f"stress devices: {len(found)}")
    print(f"worst oxide: {excess_where}")
    print(f"worst junction: {forward_where}")
    print(f"excess_mv = {excess * 1e3:.2f}")
    print(f"forward_mv = {forward * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
