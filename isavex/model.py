"""Behavioural model of the converter, pass by pass, with the stage errors that the block
simulations give."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from isavex import backend

VREF = backend.VREF
PASSES = backend.PASSES
STATES = ("normal", "exchanged")
DIGITS = (-1, 0, 1)


@dataclass(frozen=True)
class Transfer:
    """Settled transfer of a simulated stage in both exchange states: residue = gain * x - level[d].
    It holds finite gain, the capacitors as drawn and the layout's couplings."""

    gain: dict
    level: dict

    def __post_init__(self):
        for state in STATES:
            gain = self.gain.get(state)
            if not _finite(gain) or not 1.0 < gain < 3.0:
                raise ValueError(f"{state} gain {gain!r} is not a stage gain near 2")
            levels = self.level.get(state, {})
            if any(not _finite(levels.get(d)) for d in DIGITS):
                raise ValueError(f"{state} levels need finite values for d = -1, 0, +1")
            if not levels[-1] < levels[0] < levels[1]:
                raise ValueError(f"{state} levels are not in the order of d")

    def with_ratio_error(self, error):
        """Pair B (C_s in normal roles) made 1 + error times larger, as it changes an ideal stage."""
        if error == 0:
            return self
        return Transfer(
            {"normal": self.gain["normal"] * (2 + error) / 2, "exchanged": self.gain["exchanged"] * (1 + 1 / (1 + error)) / 2},
            {"normal": {d: value * (1 + error) for d, value in self.level["normal"].items()},
             "exchanged": {d: value / (1 + error) for d, value in self.level["exchanged"].items()}},
        )


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class Stage:
    """One 1.5-bit stage. ratio is Cs/Cf in normal roles, where the mdac's pair B samples and
    pair A is the feedback capacitor (amp_n closes pair A around the amplifier), so it is C_B/C_A.
    thresholds are the comparators' trip points in volts, lowest first; stage one's three also
    make the final decision, and its passes use the outer two. A stage with a measured transfer
    takes its gain and DAC levels from it, with ratio as a change of pair B's size on top, and
    its settling error; its loop gain is then part of the transfer."""

    ratio: float = 1.0
    loop_gain: float = math.inf
    settling_error: float = 0.0
    thresholds: tuple = (-VREF / 4, VREF / 4)
    sampled_noise: float = 0.0
    amplifier_noise: float = 0.0
    transfer: Transfer = None

    def sampling_ratio(self, exchanged):
        return 1.0 / self.ratio if exchanged else self.ratio

    def gain_factor(self):
        return (1.0 - self.settling_error) / (1.0 + 1.0 / self.loop_gain)

    def digit(self, x):
        low, high = self.thresholds[0], self.thresholds[-1]
        return np.where(x > high, 1, np.where(x < low, -1, 0))

    def residue(self, x, d, exchanged=False, vref=VREF):
        if self.transfer:
            transfer, state = self.transfer.with_ratio_error(self.ratio - 1.0), STATES[exchanged]
            levels = np.array([transfer.level[state][value] for value in DIGITS])
            return (transfer.gain[state] * x - levels[np.asarray(d) + 1]) * (1.0 - self.settling_error)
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
