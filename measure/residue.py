"""Residue error and stage codes of a 1.5-bit stage."""

import numpy as np

from .records import RecordError

VREF = 0.5
STAGE_BITS = 10
BACK_END_BITS = 9


def decisions(dh, dl):
    """D = dh + dl - 1 from logic levels. The pair dh = 1, dl = 0 cannot occur."""
    dh, dl = np.asarray(dh, dtype=int), np.asarray(dl, dtype=int)
    if np.any((dh == 1) & (dl == 0)):
        raise RecordError("dh = 1 with dl = 0 is an impossible decision pair")
    return dh + dl - 1


def ideal_residue(vin, d, vref=VREF):
    return 2 * np.asarray(vin, dtype=float) - np.asarray(d, dtype=float) * vref


def residue_errors(vin, d, residue, vref=VREF):
    """Residue minus 2 VIN - D VREF, each conversion with its own D."""
    vin, d, residue = (np.asarray(array, dtype=float) for array in (vin, d, residue))
    if not len(vin) or not len(vin) == len(d) == len(residue):
        raise RecordError(f"{len(vin)} inputs, {len(d)} decisions and {len(residue)} residues")
    if not np.all(np.isin(d, (-1, 0, 1))):
        raise RecordError("a decision is not -1, 0 or +1")
    return residue - ideal_residue(vin, d, vref)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if not len(values):
        raise RecordError("no values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def ideal_code(vin, vref=VREF, bits=STAGE_BITS):
    """Code of an ideal converter over +-vref, clipped to its range."""
    levels = 2 ** bits
    return np.clip(np.floor((np.asarray(vin, dtype=float) + vref) / (2 * vref) * levels), 0, levels - 1).astype(int)


def stage_code(d, residue, vref=VREF):
    """Stage decision plus an ideal back end quantising the residue, with redundancy correction."""
    back_end = ideal_code(residue, vref, BACK_END_BITS)
    shift = 2 ** (BACK_END_BITS - 1)
    return np.clip(back_end + shift * (np.asarray(d, dtype=int) + 1), 0, 2 ** STAGE_BITS - 1)


def code_errors(vin, d, residue, vref=VREF):
    """Conversions whose stage code misses the ideal code by more than 1 LSB."""
    miss = np.abs(stage_code(d, residue, vref) - ideal_code(vin, vref))
    return int(np.count_nonzero(miss > 1))
