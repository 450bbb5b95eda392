"""Behavioural model of the converter, pass by pass, with the stage errors that the block
simulations give."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from isavex import backend

VREF = backend.VREF
PASSES = backend.PASSES


@dataclass(frozen=True)
class Stage:
    """One 1.5-bit stage. ratio is Cs/Cf in normal roles, where the mdac's pair B samples and
    pair A is the feedback capacitor (amp_n closes pair A around the amplifier), so it is C_B/C_A.
    thresholds are the comparators' trip points in volts, lowest first; stage one's three also
    make the final decision, and its passes use the outer two."""

    ratio: float = 1.0
    loop_gain: float = math.inf
    settling_error: float = 0.0
    thresholds: tuple = (-VREF / 4, VREF / 4)
    sampled_noise: float = 0.0
    amplifier_noise: float = 0.0

    def sampling_ratio(self, exchanged):
        return 1.0 / self.ratio if exchanged else self.ratio

    def gain_factor(self):
        return (1.0 - self.settling_error) / (1.0 + 1.0 / self.loop_gain)

    def digit(self, x):
        low, high = self.thresholds[0], self.thresholds[-1]
        return np.where(x > high, 1, np.where(x < low, -1, 0))

    def residue(self, x, d, exchanged=False, vref=VREF):
        ratio = self.sampling_ratio(exchanged)
        return ((1.0 + ratio) * x - d * vref * ratio) * self.gain_factor()


STAGE_ONE = Stage(thresholds=(-VREF / 4, 0.0, VREF / 4))
STAGE_TWO = Stage()


@dataclass(frozen=True)
class Parameters:
    stage_one: Stage = field(default_factory=lambda: STAGE_ONE)
    stage_two: Stage = field(default_factory=lambda: STAGE_TWO)
    hold_noise: float = 0.0
    vref: float = VREF

    def with_ratios(self, one, two):
        return replace(self, stage_one=replace(self.stage_one, ratio=one), stage_two=replace(self.stage_two, ratio=two))


@dataclass
class Conversion:
    digits: np.ndarray
    final: np.ndarray

    def values(self):
        return np.array([backend.conversion_value(row, final) for row, final in zip(self.digits.tolist(), self.final.tolist())])


@dataclass
class Result:
    codes: np.ndarray
    first: Conversion
    second: Conversion


def _normal(rng, sigma, size):
    return sigma * rng.standard_normal(size) if sigma > 0 else np.zeros(size)


def _convert(held, parameters, exchanged, rng):
    one, two = parameters.stage_one, parameters.stage_two
    if len(one.thresholds) != 3:
        raise ValueError("stage one needs three thresholds for the final decision")
    residue = held
    digits = np.zeros((held.size, PASSES), dtype=int)

    for index in range(PASSES):
        stage = one if index % 2 == 0 else two
        d = stage.digit(residue)
        sampled = residue + _normal(rng, stage.sampled_noise, held.size)
        residue = stage.residue(sampled, d, exchanged, parameters.vref) + _normal(rng, stage.amplifier_noise, held.size)
        digits[:, index] = d

    final = sum((residue > threshold).astype(int) for threshold in one.thresholds)
    return Conversion(digits, final)


def convert(x, parameters=None, seed=0, exchange=True):
    """Both conversions of every input and the summed codes. The noise comes from one seeded
    generator, drawn in a fixed order, so a seed always gives the same codes."""
    parameters = parameters or Parameters()
    x = np.asarray(x, dtype=float).ravel()
    if not np.all(np.isfinite(x)):
        raise ValueError("inputs must be finite")
    rng = np.random.default_rng(seed)

    held = x + _normal(rng, parameters.hold_noise, x.size)
    first = _convert(held, parameters, False, rng)
    second = _convert(held, parameters, exchange, rng)

    codes = np.array([backend.output_code(a, b) for a, b in zip(first.values().tolist(), second.values().tolist())])
    return Result(codes, first, second)


def codes(x, parameters=None, seed=0, exchange=True):
    return convert(x, parameters, seed, exchange).codes
