import math
from typing import NamedTuple

import numpy as np

from . import stage
from .digital import impossible, stage_code


class PointError(ValueError):
    """A list of transistor-run conversions that is empty or garbled."""


class Agreement(NamedTuple):
    agreement_mv: float  # largest |model - transistor| residue
    model_mv: float  # largest |model residue - (2 VIN - D VREF)|
    transistor_mv: float  # the same for the transistor run


def conversions(points):
    """VIN, D and residue of each (vin_v, dh, dl, residue_v) point, in run order."""
    if points is None or isinstance(points, (str, bytes)) or not len(points):
        raise PointError("no conversions to compare")
    vin, d, residue = [], [], []
    for index, point in enumerate(points):
        if isinstance(point, (str, bytes)) or len(point) != 4:
            raise PointError(f"point {index} is not (vin_v, dh, dl, residue_v): {point!r}")
        level, high, low, value = point
        vin.append(_number(level, index, "vin_v"))
        residue.append(_number(value, index, "residue_v"))
        high, low = _decision(high, index, "dh"), _decision(low, index, "dl")
        if impossible(high, low):
            raise PointError(f"point {index} has dh = 1 with dl = 0, an impossible decision pair")
        d.append(stage_code(high, low))
    return np.array(vin), np.array(d), np.array(residue)


def _number(value, index, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise PointError(f"point {index}: {name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise PointError(f"point {index}: {name} = {value!r} is not finite")
    return float(value)


def _decision(value, index, name):
    if isinstance(value, (bool, np.bool_)):
        return int(value)
    if _number(value, index, name) not in (0.0, 1.0):
        raise PointError(f"point {index}: {name} = {value!r} is not a logic level")
    return int(value)


def largest_mv(errors):
    return 1e3 * float(np.max(np.abs(errors)))


def agreement_mv(params, points):
    """Model residue at each conversion's VIN and the transistor run's own D, with no noise,
    no comparator and no mismatch, against the transistor residue."""
    vin, d, measured = conversions(points)
    modelled = stage.residue(params, vin, d)
    ideal = stage.ideal_residue(vin, d, params.vref_v)
    return Agreement(largest_mv(modelled - measured), largest_mv(modelled - ideal), largest_mv(measured - ideal))
