"""Prints sfdr_db of the held samples that the sampler bench wrote."""

import os
import sys
from pathlib import Path

from .records import RecordError, read_values
from .spectrum import sfdr_db

SAMPLES = 32
CYCLES = 15


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        held = read_values(folder / "held.txt", SAMPLES)
        print(f"sfdr_db = {sfdr_db(held, CYCLES):.3f}")
    except RecordError as error:
        print(f"sfdr_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
