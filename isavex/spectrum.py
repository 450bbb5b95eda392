"""Coherent spectra of the converter's codes: SFDR and SNDR of one tone."""

import math

import numpy as np

SAMPLES = 8192
CYCLES = 127
FULL_SCALE = 0.5
LEVEL_DB = -0.5


class SpectrumError(ValueError):
    pass


def tone(samples=SAMPLES, cycles=CYCLES, level_db=LEVEL_DB, full_scale=FULL_SCALE, phase=0.3):
    """Differential input in volts, full_scale being the peak of a 0 dBFS sine."""
    amplitude = full_scale * 10 ** (level_db / 20)
    return amplitude * np.sin(2 * math.pi * cycles * np.arange(samples) / samples + phase)


def power(record):
    """One-sided power of each bin of a record with its mean removed."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size != SAMPLES:
        raise SpectrumError(f"a record of {SAMPLES} samples is needed, not {record.shape}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds nan or inf")
    return np.abs(np.fft.rfft(record - record.mean())) ** 2


def figures(record, cycles=CYCLES):
    """SFDR and SNDR in dB; the carrier must be the largest bin, and DC is left out."""
    bins = power(record)
    bins[0] = 0.0
    carrier = bins[cycles]
    if carrier <= 0.0 or np.argmax(bins) != cycles:
        raise SpectrumError(f"no tone in bin {cycles}")
    rest = np.delete(bins, [0, cycles])
    spur = rest.max()
    noise = rest.sum()
    if spur <= 0.0:
        raise SpectrumError("the record has no spur or noise to measure against")
    return {"sfdr_db": 10 * math.log10(carrier / spur), "sndr_db": 10 * math.log10(carrier / noise)}
