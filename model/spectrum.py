"""Coherent tone records and their SNDR."""

import math

import numpy

from . import radix
from .cyclic import convert


SAMPLES = 4096
# 409 of 4096 is prime and near a tenth of the sample rate
CYCLES = 409
LEVEL_DBFS = -1.0
FULL_SCALE = 0.5
DECISIONS = 14
CAL_DECISIONS = 20
SEED = 20240


def tone(samples, cycles, amplitude, offset=0.0):
    """A coherent sine of cycles periods over samples points. cycles and samples share no factor."""
    if samples < 16 or not 0 < cycles < samples / 2 or math.gcd(samples, cycles) != 1:
        raise ValueError(f"{cycles} cycles over {samples} samples is not a coherent record")
    return [offset + amplitude * math.sin(2 * math.pi * cycles * index / samples) for index in range(samples)]


def sndr_db(codes, cycles):
    """Signal over everything else but DC, in dB, for a coherent record with its tone in bin cycles."""
    values = numpy.asarray(codes, dtype=float)
    if values.ndim != 1 or len(values) < 16 or not numpy.all(numpy.isfinite(values)):
        raise ValueError("the record is not a finite list of 16 or more codes")
    if not 0 < cycles < len(values) / 2:
        raise ValueError(f"bin {cycles} is not inside the record's band")
    power = numpy.abs(numpy.fft.rfft(values - values.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("the record holds no tone, or nothing but the tone")
    return 10 * math.log10(signal / rest)


def record(stage_a, stage_b, radices, rng, input_noise):
    """Codes of the tone's record, each sample with its own sampling noise."""
    codes = []
    for vin in tone(SAMPLES, CYCLES, FULL_SCALE * 10 ** (LEVEL_DBFS / 20)):
        bits = convert(vin + rng.normal(0.0, input_noise), stage_a, stage_b, DECISIONS, rng=rng)
        codes.append(radix.output_code(bits, *radices)[0])
    return codes
