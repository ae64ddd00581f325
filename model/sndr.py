import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import stage
from .digital import OUTPUT_BITS, back_end, correct, decisions, ideal_code, stage_code
from .params import ParameterError, load

SAMPLES = 4096
TONE_FRACTION = 0.475  # of the sample rate, near Nyquist
AMPLITUDE_DBFS = -0.5
PHASE = 0.3  # rad, keeps samples off exact zeros
SEED = 1
TERMS = ("ktc", "ota", "mismatch", "offsets", "switch")
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "stage.limits.toml"


# TONE

def tone_cycles(count=SAMPLES):
    """Odd cycle count nearest the target, so the record is coherent and visits every phase."""
    return 2 * round((count * TONE_FRACTION - 1) / 2) + 1


def tone(params, count=SAMPLES):
    cycles = tone_cycles(count)
    amplitude = params.vref_v * 10 ** (AMPLITUDE_DBFS / 20)
    phase = 2 * math.pi * cycles * np.arange(count) / count + PHASE
    angular = 2 * math.pi * cycles / count * params.sample_rate_hz
    return amplitude * np.sin(phase), amplitude * angular * np.cos(phase), cycles


def ideal_sndr_db():
    return 6.02 * OUTPUT_BITS + 1.76 + AMPLITUDE_DBFS


# COMPARATORS

def comparator_offsets_v(limits=LIMITS):
    """Offsets at the threshold rows' limits, the high comparator up and the low one down."""
    path = Path(limits)
    if not path.is_file():
        raise ParameterError(f"{path}: no such limits file")
    rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
    try:
        return rows["threshold_high"]["max"] / 1e3, rows["threshold_low"]["min"] / 1e3
    except KeyError as error:
        raise ParameterError(f"{path}: no threshold row limit {error}") from None


def stage_codes(params, vin, offset_high=0.0, offset_low=0.0):
    quarter = params.vref_v / 4
    high, low = decisions(vin, params.vref_v,
                          params.thresholds_v.high - quarter + offset_high,
                          params.thresholds_v.low + quarter + offset_low)
    return np.array([stage_code(h, l) for h, l in zip(high, low)])


# CONVERSION

def output_codes(params, terms, seed=SEED, count=SAMPLES):
    unknown = set(terms) - set(TERMS)
    if unknown:
        raise ValueError(f"unknown terms {sorted(unknown)}")
    vin, slope, cycles = tone(params, count)
    mdac = worst_mdac(params, vin) if "mismatch" in terms else stage.nominal_mdac(params)

    # Both noise records are drawn every time so that one term never moves the other's.
    generator = np.random.default_rng(seed)
    sampled_noise = generator.normal(0.0, math.sqrt(stage.sampled_noise_variance(params)), count)
    ota_noise = generator.normal(0.0, math.sqrt(stage.ota_noise_variance(params)), count)

    if "switch" in terms:
        vin = stage.sampled(params, vin, slope)
    if "ktc" in terms:
        vin = vin + sampled_noise

    offset_high, offset_low = comparator_offsets_v() if "offsets" in terms else (0.0, 0.0)
    residue_noise = ota_noise if "ota" in terms else 0.0
    return convert(params, vin, offset_high, offset_low, mdac, residue_noise), cycles


def worst_mdac(params, vin):
    """The point of the 3-sigma mismatch circle that gives the tone the lowest SNDR
    with no noise, so the noise draw never chooses it."""
    cycles = tone_cycles(len(vin))
    return min(stage.three_sigma_mdacs(params), key=lambda mdac: sndr_of_codes(convert(params, vin, mdac=mdac), cycles))


def convert(params, vin, offset_high=0.0, offset_low=0.0, mdac=None, residue_noise=0.0):
    """10-bit codes of the stage and an ideal 9-bit back end."""
    d = stage_codes(params, vin, offset_high, offset_low)
    residue = stage.residue(params, vin, d, mdac) + residue_noise
    codes = [correct(int(code), back_end(value, params.vref_v)) for code, value in zip(d, residue)]
    return np.array(codes, dtype=float)


def sndr_of_codes(codes, cycles):
    """Tone bin against every other bin but DC, one-sided, no window."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:] *= 2
    if len(codes) % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise ValueError("no noise or distortion in the record")
    return 10 * math.log10(signal / rest)


def sndr_db(params, noise=True, mismatch=True, offsets=True, switch=True, seed=SEED):
    terms = {"ktc", "ota"} if noise else set()
    terms |= {name for name, wanted in (("mismatch", mismatch), ("offsets", offsets), ("switch", switch)) if wanted}
    return sndr_of_codes(*output_codes(params, terms, seed))


def ideal_quantiser_sndr_db(params, count=SAMPLES):
    vin, _, cycles = tone(params, count)
    return sndr_of_codes([ideal_code(value, params.vref_v) for value in vin], cycles)


# TERMS

def mismatch_ratio_error_pct(params):
    vin, _, _ = tone(params)
    return 100 * (worst_mdac(params, vin).ratio / stage.nominal_mdac(params).ratio - 1)


def terms_db(params, seed=SEED):
    """SNDR of the nominal stage alone, with each term on top of it, and with all of them."""
    figures = {
        "sndr_quantiser_db": ideal_quantiser_sndr_db(params),
        "sndr_stage_db": sndr_of_codes(*output_codes(params, (), seed)),
    }
    for term in TERMS:
        figures[f"sndr_{term}_db"] = sndr_of_codes(*output_codes(params, (term,), seed))
    figures["sndr_db"] = sndr_of_codes(*output_codes(params, TERMS, seed))
    figures["mismatch_ratio_error_pct"] = mismatch_ratio_error_pct(params)
    figures["ktc_input_uv"] = 1e6 * math.sqrt(stage.sampled_noise_variance(params))
    gain = stage.stage_gain(params, stage.nominal_mdac(params))
    figures["ota_input_uv"] = 1e6 * math.sqrt(stage.ota_noise_variance(params)) / gain
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="SNDR of the stage with an ideal 9-bit back end")
    parser.add_argument("params", help="parameter file (JSON)")
    parser.add_argument("--seed", type=int, default=SEED)
    options = parser.parse_args(arguments)
    try:
        figures = terms_db(load(options.params), options.seed)
    except (ParameterError, stage.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
