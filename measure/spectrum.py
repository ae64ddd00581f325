"""Spectrum of a coherently sampled tone."""

import math

import numpy as np

from .records import RecordError


def sfdr_db(samples, cycles):
    """Fundamental power over the largest other bin (DC excluded), in dB.

    The record must hold exactly `cycles` periods of the tone, with cycles and the
    record length coprime, so every harmonic lands on a bin of its own and no window
    is needed.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 16 or not 0 < cycles < count / 2 or math.gcd(count, cycles) != 1:
        raise RecordError(f"{count} samples with {cycles} cycles is not a coherent record")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    fundamental = power[cycles]
    others = np.delete(power, cycles)
    if fundamental <= others.max():
        raise RecordError(f"the tone at bin {cycles} is not the largest component")
    spur = max(others.max(), fundamental * 1e-30)
    return 10 * math.log10(fundamental / spur)


def harmonic_bin(order, cycles, count):
    """Bin where the harmonic of this order folds in a record of `count` samples."""
    place = (order * cycles) % count
    return min(place, count - place)
