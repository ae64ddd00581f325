import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Capacitors:  # per half
    cs_f: float
    cf_f: float
    summing_f: float
    unit_area_um2: float
    units_cs: int
    units_cf: int
    mismatch_pct_um: float


@dataclass(frozen=True)
class Transfer:  # OTA open loop, amplify phase
    vout_v: np.ndarray
    vin_v: np.ndarray


@dataclass(frozen=True)
class Step:
    size_v: float
    error_v: float
    time_s: float


@dataclass(frozen=True)
class Switch:
    vin_v: np.ndarray
    ron_ohm: np.ndarray
    source_ohm: float
    track_f: float


@dataclass(frozen=True)
class Noise:
    ota_out_v2: float
    estimate: str


@dataclass(frozen=True)
class Thresholds:
    high: float
    low: float


@dataclass(frozen=True)
class Offsets:  # residue offset at each D: charge injection, OTA offset and reference kick
    minus: float
    zero: float
    plus: float


@dataclass(frozen=True)
class Parameters:
    corner: str
    temp_c: float
    vdd_v: float
    vref_v: float
    capacitors: Capacitors
    ota: Transfer
    step: Step
    offsets_v: Offsets
    switch: Switch
    noise: Noise
    thresholds_v: Thresholds
    sample_rate_hz: float


# READING

def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        document = json.loads(path.read_text(), parse_constant=_refuse_constant)
        return parse(document)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not valid JSON ({error})") from None
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def parse(document):
    fields = _group(document, "", {
        "corner": str, "temp_c": float, "vdd_v": float, "vref_v": float,
        "capacitors": dict, "ota": dict, "step": dict, "offsets_v": dict,
        "switch": dict, "noise": dict, "thresholds_v": dict, "sample_rate_hz": float,
    }, optional=("note",))

    capacitors = Capacitors(**_group(fields["capacitors"], "capacitors.", {
        "cs_f": float, "cf_f": float, "summing_f": float, "unit_area_um2": float,
        "units_cs": int, "units_cf": int, "mismatch_pct_um": float,
    }))
    ota = Transfer(*_ordered("ota", _group(fields["ota"], "ota.", {"vout_v": list, "vin_v": list})))
    step = Step(**_group(fields["step"], "step.", {"size_v": float, "error_v": float, "time_s": float}))
    switch_fields = _group(fields["switch"], "switch.", {
        "vin_v": list, "ron_ohm": list, "source_ohm": float, "track_f": float,
    })
    vin, ron = _ordered("switch", {key: switch_fields[key] for key in ("vin_v", "ron_ohm")})
    switch = Switch(vin, ron, switch_fields["source_ohm"], switch_fields["track_f"])
    noise = Noise(**_group(fields["noise"], "noise.", {"ota_out_v2": float, "estimate": str}))
    offsets = Offsets(**_group(fields["offsets_v"], "offsets_v.", {"minus": float, "zero": float, "plus": float}))
    thresholds = Thresholds(**_group(fields["thresholds_v"], "thresholds_v.", {"high": float, "low": float}))

    fields.update(capacitors=capacitors, ota=ota, step=step, offsets_v=offsets, switch=switch, noise=noise,
                  thresholds_v=thresholds)
    fields.pop("note", None)
    params = Parameters(**fields)
    _check_ranges(params)
    return params


def _refuse_constant(name):
    raise ParameterError(f"{name} is not a number")


def _group(document, prefix, kinds, optional=()):
    if not isinstance(document, dict):
        raise ParameterError(f"{prefix.rstrip('.') or 'the file'} is not an object")
    missing = [key for key in kinds if key not in document]
    if missing:
        raise ParameterError("missing " + ", ".join(prefix + key for key in missing))
    unknown = [key for key in document if key not in kinds and key not in optional]
    if unknown:
        raise ParameterError("unknown key " + ", ".join(prefix + key for key in unknown))
    fields = {key: _value(document[key], kind, prefix + key) for key, kind in kinds.items()}
    for key in optional:
        if key in document and not isinstance(document[key], str):
            raise ParameterError(f"{prefix}{key} is not text")
    return fields


def _value(value, kind, name):
    if kind is float:
        return _number(value, name)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise ParameterError(f"{name} = {value!r} is not a whole number")
        return value
    if kind is list:
        if not isinstance(value, list) or not value:
            raise ParameterError(f"{name} is not a list of numbers")
        return np.array([_number(item, f"{name}[{index}]") for index, item in enumerate(value)])
    if not isinstance(value, kind):
        raise ParameterError(f"{name} = {value!r} is not {'text' if kind is str else 'an object'}")
    return value


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{name} = {value!r} is not finite")
    return float(value)


# RANGES

def _check_ranges(params):
    capacitors = params.capacitors
    positive = {
        "vdd_v": params.vdd_v, "vref_v": params.vref_v, "sample_rate_hz": params.sample_rate_hz,
        "capacitors.cs_f": capacitors.cs_f, "capacitors.cf_f": capacitors.cf_f,
        "capacitors.unit_area_um2": capacitors.unit_area_um2,
        "capacitors.units_cs": capacitors.units_cs, "capacitors.units_cf": capacitors.units_cf,
        "step.size_v": abs(params.step.size_v), "step.time_s": params.step.time_s,
        "switch.track_f": params.switch.track_f,
    }
    not_negative = {
        "capacitors.summing_f": capacitors.summing_f, "capacitors.mismatch_pct_um": capacitors.mismatch_pct_um,
        "switch.source_ohm": params.switch.source_ohm, "noise.ota_out_v2": params.noise.ota_out_v2,
    }
    for name, value in positive.items():
        if not value > 0:
            raise ParameterError(f"{name} = {value} must be positive")
    for name, value in not_negative.items():
        if value < 0:
            raise ParameterError(f"{name} = {value} must not be negative")

    if params.temp_c <= -273.15:
        raise ParameterError(f"temp_c = {params.temp_c} is below absolute zero")

    # D = 0 puts half of the Cs units on each reference
    if capacitors.units_cs % 2:
        raise ParameterError(f"capacitors.units_cs = {capacitors.units_cs} must be even")
    if not params.thresholds_v.high > params.thresholds_v.low:
        raise ParameterError("thresholds_v.high must lie above thresholds_v.low")

    if np.any(params.switch.ron_ohm < 0):
        raise ParameterError("switch.ron_ohm holds a negative resistance")
    steps = np.diff(params.ota.vin_v)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ParameterError("ota.vin_v is not monotonic against ota.vout_v")


def _ordered(group, table):
    """The two lists of a table, rising in the first, which must be strictly monotonic."""
    (abscissa, x), (ordinate, y) = table.items()
    if len(x) != len(y):
        raise ParameterError(f"{group}.{abscissa} has {len(x)} values and {group}.{ordinate} {len(y)}")
    if len(x) < 2:
        raise ParameterError(f"{group}.{abscissa} needs at least two points")
    steps = np.diff(x)
    if np.all(steps < 0):
        return x[::-1].copy(), y[::-1].copy()
    if not np.all(steps > 0):
        raise ParameterError(f"{group}.{abscissa} is not strictly monotonic")
    return x, y
