import math

BACK_BITS = 9
OUTPUT_BITS = 10
BACK_TOP = 2**BACK_BITS - 1
OUTPUT_TOP = 2**OUTPUT_BITS - 1
# One stage decision moves the input by VREF/2, a quarter of the 10-bit range.
STAGE_WEIGHT = 2 ** (OUTPUT_BITS - 2)


def stage_code(dh, dl):
    """Stage code D of the decisions dh (above +VREF/4) and dl (above -VREF/4).

    The impossible pair, dh without dl, gives D = 0 and is flagged."""
    return int(dh) + int(dl) - 1


def impossible(dh, dl):
    return bool(dh) and not bool(dl)


def decisions(vin, vref, offset_high=0.0, offset_low=0.0):
    """Comparator decisions for a differential input, with input-referred offsets."""
    return vin > vref / 4 + offset_high, vin > -vref / 4 + offset_low


def back_end(residue, vref):
    """Ideal 9-bit quantiser of the residue over -VREF to +VREF."""
    level = math.floor((residue + vref) / (2 * vref) * 2**BACK_BITS)
    return min(max(level, 0), BACK_TOP)


def correct(d, back_word):
    """10-bit output code from the stage code and the back-end word, clipped at both ends."""
    code = back_word + STAGE_WEIGHT * (d + 1)
    return min(max(code, 0), OUTPUT_TOP)


def ideal_code(vin, vref):
    """Ideal 10-bit code of a differential input over -VREF to +VREF."""
    level = math.floor((vin + vref) / (2 * vref) * 2**OUTPUT_BITS)
    return min(max(level, 0), OUTPUT_TOP)
