import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K
ZERO_CELSIUS = 273.15  # K
INPUT_COMMON_MODE_V = 0.6  # vcm port level
ITERATIONS = 100
MISMATCH_ANGLES = 24
TOLERANCE_V = 1e-12


class ModelError(ValueError):
    """A stage equation that has no solution with the given parameters."""


@dataclass(frozen=True)
class Mdac:  # one half, in farads
    sampling: np.ndarray  # Cs units; at D = 0 the first half goes to vrefp, the rest to vrefn
    feedback: float  # Cf, its units on one switch
    summing: float

    @property
    def total(self):
        return self.sampling.sum() + self.feedback + self.summing

    @property
    def ratio(self):
        return self.sampling.sum() / self.feedback


def ideal_residue(vin, d, vref):
    return 2 * np.asarray(vin, dtype=float) - np.asarray(d, dtype=float) * vref


# CAPACITORS

def nominal_mdac(params):
    capacitors = params.capacitors
    units = np.full(capacitors.units_cs, capacitors.cs_f / capacitors.units_cs)
    return Mdac(units, capacitors.cf_f, capacitors.summing_f)


def unit_sigma(params):
    """Relative sigma of one capacitor unit from the PDK's matching coefficient (percent um)."""
    capacitors = params.capacitors
    return capacitors.mismatch_pct_um / 100 / math.sqrt(capacitors.unit_area_um2)


def differential_sigma(params):
    """Relative sigma of one unit as the differential residue sees it. The halves' units are
    independent and the residue is their difference, so each error enters halved, and the
    two halves together give the single-half sigma over the square root of 2."""
    return unit_sigma(params) / math.sqrt(2)


def ratio_sigma(params):
    """Relative sigma of the differential Cs/Cf. The units of Cs and of Cf add in quadrature."""
    capacitors = params.capacitors
    return differential_sigma(params) * math.sqrt(1 / capacitors.units_cs + 1 / capacitors.units_cf)


def mismatched_mdac(params, ratio_sigmas, split_sigmas):
    """Cs/Cf moved by ratio_sigmas of its sigma, and the two Cs groups pulled apart by
    split_sigmas of the sigma of their difference, both as the differential residue sees them."""
    nominal = nominal_mdac(params)
    ratio = ratio_sigmas * ratio_sigma(params)
    half = len(nominal.sampling) // 2
    difference_sigma = math.sqrt(2) * differential_sigma(params) / math.sqrt(half)
    apart = np.r_[np.ones(half), -np.ones(half)] * split_sigmas * difference_sigma / 2
    sampling = nominal.sampling * (1 + ratio / 2) * (1 + apart)
    feedback = nominal.feedback * (1 - ratio / 2)
    return Mdac(sampling, feedback, nominal.summing)


def three_sigma_mdacs(params, count=MISMATCH_ANGLES):
    """Mismatched MDACs around the 3-sigma circle of the two independent error modes."""
    angles = 2 * math.pi * np.arange(count) / count
    return [mismatched_mdac(params, 3 * math.cos(angle), 3 * math.sin(angle)) for angle in angles]


def stage_gain(params, mdac):
    """Residue slope against VIN at D = 0, over +-VREF/8 about zero."""
    span = params.vref_v / 8
    ends = residue(params, [-span, span], [0, 0], mdac)
    return (ends[1] - ends[0]) / (2 * span)


# AMPLIFY PHASE

def unit_references(d, units, vref):
    """Differential reference on each Cs unit: D VREF on every unit, or for D = 0 half at
    +VREF and half at -VREF."""
    d = np.asarray(d, dtype=float)[..., None]
    split = np.r_[np.ones(units // 2), -np.ones(units // 2)]
    return np.where(d == 0, split, d) * vref


def summing_node(params, vout):
    """Differential summing-node voltage that holds the OTA output at vout.

    The OTA's own offset is taken out of its transfer, because offsets_v already holds it."""
    ota = params.ota
    vin = np.interp(vout, ota.vout_v, ota.vin_v) - np.interp(0.0, ota.vout_v, ota.vin_v)
    inverting = ota.vin_v[-1] < ota.vin_v[0]
    return vin if inverting else -vin


def amplified(params, mdac, vin, d):
    """Output that carries the summing-node charge of the sampling phase into the amplify
    phase, with the OTA input from its open-loop transfer (fixed point).

    Cf vout = (Cs + Cf) vin - sum(Cs_k vref_k) + (Cs + Cf + Cp) vx(vout)
    """
    vin = np.asarray(vin, dtype=float)
    references = unit_references(d, len(mdac.sampling), params.vref_v)
    driven = (mdac.sampling.sum() + mdac.feedback) * vin - (mdac.sampling * references).sum(axis=-1)

    # The output saturates where the OTA's measured swing ends.
    low, high = params.ota.vout_v[0], params.ota.vout_v[-1]
    vout = np.clip(driven / mdac.feedback, low, high)
    for _ in range(ITERATIONS):
        following = np.clip((driven + mdac.total * summing_node(params, vout)) / mdac.feedback, low, high)
        if np.max(np.abs(following - vout)) < TOLERANCE_V:
            return following
        vout = following
    raise ModelError(f"charge balance did not converge in {ITERATIONS} steps (loop gain too low)")


def settled(params, final):
    """Value at the reading instant. The output starts from its reset at vcm (0 differential)
    and settles linearly, so the error scales with the residue."""
    step = params.step
    return final - final * step.error_v / step.size_v


def offsets(params, d):
    offsets = params.offsets_v
    d = np.asarray(d, dtype=float)
    return np.where(d < 0, offsets.minus, np.where(d > 0, offsets.plus, offsets.zero))


def residue(params, vin, d, mdac=None):
    mdac = nominal_mdac(params) if mdac is None else mdac
    return settled(params, amplified(params, mdac, vin, d)) + offsets(params, d)


# SAMPLING

def switch_time_constant(params, node_v):
    switch = params.switch
    return (np.interp(node_v, switch.vin_v, switch.ron_ohm) + switch.source_ohm) * switch.track_f


def sampled(params, vin, slope):
    """Differential value held at the sampling instant. Each half lags its own node by its
    own time constant, so the even orders cancel and the odd orders stay."""
    vin, slope = np.asarray(vin, dtype=float), np.asarray(slope, dtype=float)
    positive = INPUT_COMMON_MODE_V + vin / 2
    negative = INPUT_COMMON_MODE_V - vin / 2
    held_positive = positive - switch_time_constant(params, positive) * slope / 2
    held_negative = negative + switch_time_constant(params, negative) * slope / 2
    return held_positive - held_negative


# NOISE

def kelvin(temp_c):
    return temp_c + ZERO_CELSIUS


def sampled_noise_variance(params):
    """kT/C of both halves, input referred, per differential sample."""
    capacitors = params.capacitors
    return 2 * BOLTZMANN * kelvin(params.temp_c) / (capacitors.cs_f + capacitors.cf_f)


def ota_noise_variance(params):
    """Output-referred OTA noise at the residue.

    This is an estimate from .noise of the OTA in the amplify phase, integrated, because
    ngspice devices make no noise in a transient run."""
    return params.noise.ota_out_v2
