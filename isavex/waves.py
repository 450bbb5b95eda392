"""Waveforms written by ngspice's wrdata, and the edges in them."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read(path, names):
    """Read a wrdata file whose vectors are named, in order, by names."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path}: unreadable waveform data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: expected {len(names)} vectors, found {data.shape[1] / 2:g} columns pairs in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: data holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    above = value > level
    edge = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    index = np.nonzero(edge)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, value, level):
    """Times of every crossing, either way."""
    return np.sort(np.concatenate([crossings(time, value, level, True), crossings(time, value, level, False)]))


def at(time, value, when):
    return np.interp(when, time, value)
