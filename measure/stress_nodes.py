"""Writes the ngspice script that writes every MOS terminal of the listing given to stress.raw."""

import sys

from .records import RecordError
from .stress import devices, write_script


def main():
    if len(sys.argv) != 3:
        print("usage: python3 -m measure.stress_nodes LISTING SCRIPT", file=sys.stderr)
        return 2
    try:
        script = write_script(devices(sys.argv[1]), "stress.raw")
    except RecordError as error:
        print(f"stress_nodes: {error}", file=sys.stderr)
        return 1
    with open(sys.argv[2], "w") as out:
        out.write(script)
    return 0


if __name__ == "__main__":
    sys.exit(main())
