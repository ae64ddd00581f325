"""Prints residue_err_mv and code_errors of the conversions that the stage bench wrote."""

import os
import sys
from pathlib import Path

import numpy as np

from .records import RecordError, read_table
from .residue import code_errors, decisions, residue_errors, worst

COLUMNS = ("vin_v", "dh_v", "dl_v", "residue_v")


def logic(volts, vdd):
    """0 or 1 from a latched output, -1 where it sits between 30 and 70 percent of vdd."""
    level = np.full(len(volts), -1)
    level[volts < 0.3 * vdd] = 0
    level[volts > 0.7 * vdd] = 1
    return level


def evaluate(table, vdd):
    dh, dl = logic(table["dh_v"], vdd), logic(table["dl_v"], vdd)
    undecided = (dh < 0) | (dl < 0)
    settled = ~undecided
    d = decisions(dh[settled], dl[settled])
    errors = residue_errors(table["vin_v"][settled], d, table["residue_v"][settled])
    misses = code_errors(table["vin_v"][settled], d, table["residue_v"][settled])
    return {"residue_err_mv": abs(worst(errors)) * 1e3 if settled.any() else float("nan"),
            "residue_err_signed_mv": worst(errors) * 1e3 if settled.any() else float("nan"),
            "code_errors": misses + int(np.count_nonzero(undecided)),
            "undecided": int(np.count_nonzero(undecided)),
            "conversions": len(undecided)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = evaluate(read_table(folder / "conversions.txt", COLUMNS), vdd)
    except (KeyError, ValueError, RecordError) as error:
        print(f"stage_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
