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
IDEAL_UNITS = (1.0, 1.0, 1.0, 1.0)


@dataclass(frozen=True)
class Measured:
    """Static transfer of a simulated stage in both exchange states: residue = gain * x - level[d].
    It holds finite gain, settling and layout coupling already."""

    gain: dict
    level: dict

    def __post_init__(self):
        for state in STATES:
            if not _finite(self.gain.get(state)) or not 1.0 < self.gain[state] < 3.0:
                raise ValueError(f"{state} gain {self.gain.get(state)!r} is not a stage gain near 2")
            levels = self.level.get(state, {})
            if any(not _finite(levels.get(d)) for d in DIGITS):
                raise ValueError(f"{state} levels need finite values for d = -1, 0, +1")
            if not levels[-1] < levels[0] < levels[1]:
                raise ValueError(f"{state} levels are not in the order of d")

    def with_ratio_error(self, error):
        # the change that a ratio error makes to an ideal stage, applied to the measured one
        return Measured(
            {"normal": self.gain["normal"] * (2 + error) / 2, "exchanged": self.gain["exchanged"] * (1 + 1 / (1 + error)) / 2},
            {"normal": {d: value * (1 + error) for d, value in self.level["normal"].items()},
             "exchanged": {d: value / (1 + error) for d, value in self.level["exchanged"].items()}},
        )


@dataclass(frozen=True)
class Stage:
    """One 1.5-bit stage. units holds a side's capacitors (a1, a2, b1, b2) for p and n; in normal
    roles pair B samples and the DAC, and pair A is fed back (amp_n closes pair A around the
    amplifier). d = 0 puts the DAC's first unit on vrefp and its second on vrefn. A measured stage
    takes its static transfer from measured and none of the capacitor or loop terms. thresholds
    are the comparators' trip points in volts, lowest first; stage one's three also make the final
    decision, and its passes use the outer two. Noise is in volts at the residue: sampled kT/C and
    the amplifier's thermal part are drawn on every pass, its flicker part once a sample."""

    units: dict = field(default_factory=lambda: {"p": IDEAL_UNITS, "n": IDEAL_UNITS})
    loop_gain: float = math.inf
    settling_error: float = 0.0
    thresholds: tuple = (-VREF / 4, VREF / 4)
    sampled_noise: float = 0.0
    amplifier_noise: float = 0.0
    flicker_noise: float = 0.0
    measured: Measured = None

    def __post_init__(self):
        if self.measured is None:
            for side in ("p", "n"):
                values = self.units.get(side, ())
                if len(values) != 4 or not all(_finite(value) and value > 0 for value in values):
                    raise ValueError(f"side {side} needs four positive capacitors a1, a2, b1, b2")

    def roles(self, side, exchanged):
        a1, a2, b1, b2 = self.units[side]
        return ((b1 + b2), (a1, a2)) if exchanged else ((a1 + a2), (b1, b2))

    def gain_factor(self):
        return (1.0 - self.settling_error) / (1.0 + 1.0 / self.loop_gain)

    def gain(self, exchanged=False):
        if self.measured:
            return self.measured.gain[STATES[exchanged]]
        sides = []
        for side in ("p", "n"):
            feedback, dac = self.roles(side, exchanged)
            sides.append((feedback + sum(dac)) / feedback)
        return self.gain_factor() * sum(sides) / 2

    def level(self, d, exchanged=False, vref=VREF):
        if self.measured:
            return self.measured.level[STATES[exchanged]][d]
        sides = []
        for side in ("p", "n"):
            feedback, (first, second) = self.roles(side, exchanged)
            charge = (first if d >= 0 else -first) + (second if d > 0 else -second)
            sides.append(charge / feedback)
        return self.gain_factor() * vref * sum(sides) / 2

    def digit(self, x):
        low, high = self.thresholds[0], self.thresholds[-1]
        return np.where(x > high, 1, np.where(x < low, -1, 0))

    def residue(self, x, d, exchanged=False, vref=VREF):
        levels = np.array([self.level(value, exchanged, vref) for value in DIGITS])
        return self.gain(exchanged) * x - levels[np.asarray(d) + 1]

    def with_ratio_error(self, error):
        """Pair B (C_s in normal roles) made 1 + error times larger."""
        if self.measured:
            return replace(self, measured=self.measured.with_ratio_error(error))
        units = {side: values[:2] + tuple(value * (1 + error) for value in values[2:]) for side, values in self.units.items()}
        return replace(self, units=units)


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def units_of_ratio(ratio):
    """Units of a stage whose pairs have the ratio C_B/C_A on both sides, every unit of a pair alike."""
    return {side: (1.0, 1.0, ratio, ratio) for side in ("p", "n")}


STAGE_ONE = Stage(thresholds=(-VREF / 4, 0.0, VREF / 4))
STAGE_TWO = Stage()


@dataclass(frozen=True)
class Parameters:
    """hold_noise is the S/H's kT/C, drawn once a sample. Its amplifier's output noise is split:
    hold_amplifier_noise, the slow part, is the same for both conversions of a sample, and
    hold_conversion_noise, the rest, is drawn for each conversion, since stage one samples the held
    output once for each, a microsecond apart. All are in volts at the held sample."""

    stage_one: Stage = field(default_factory=lambda: STAGE_ONE)
    stage_two: Stage = field(default_factory=lambda: STAGE_TWO)
    hold_noise: float = 0.0
    vref: float = VREF
    hold_amplifier_noise: float = 0.0
    hold_conversion_noise: float = 0.0

    def with_ratio_error(self, error):
        return replace(self, stage_one=self.stage_one.with_ratio_error(error), stage_two=self.stage_two.with_ratio_error(error))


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


def _convert(held, parameters, exchanged, rng, flicker):
    one, two = parameters.stage_one, parameters.stage_two
    if len(one.thresholds) != 3:
        raise ValueError("stage one needs three thresholds for the final decision")
    residue = held
    digits = np.zeros((held.size, PASSES), dtype=int)

    for index in range(PASSES):
        number = index % 2
        stage = (one, two)[number]
        d = stage.digit(residue)
        sampled = residue + _normal(rng, stage.sampled_noise, held.size)
        noise = _normal(rng, stage.amplifier_noise, held.size) + flicker[number]
        residue = stage.residue(sampled, d, exchanged, parameters.vref) + noise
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

    # once a sample: the held value and each amplifier's flicker
    hold = math.hypot(parameters.hold_noise, parameters.hold_amplifier_noise)
    held = x + _normal(rng, hold, x.size)
    flicker = [_normal(rng, stage.flicker_noise, x.size) for stage in (parameters.stage_one, parameters.stage_two)]

    first = _convert(held + _normal(rng, parameters.hold_conversion_noise, x.size), parameters, False, rng, flicker)
    second = _convert(held + _normal(rng, parameters.hold_conversion_noise, x.size), parameters, exchange, rng, flicker)

    codes = np.array([backend.output_code(a, b) for a, b in zip(first.values().tolist(), second.values().tolist())])
    return Result(codes, first, second)


def codes(x, parameters=None, seed=0, exchange=True):
    return convert(x, parameters, seed, exchange).codes
