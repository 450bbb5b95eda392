"""Code arithmetic of the converter: decisions of ideal stages, correction and summation."""

import math

VREF = 0.5
PASSES = 8
FINAL_LEVELS = (-3, -1, 1, 3)


def digit(x, vref=VREF):
    """A 1.5-bit decision against +/-Vref/4."""
    return 1 if x > vref / 4 else (-1 if x < -vref / 4 else 0)


def final_decision(x, vref=VREF):
    """Three comparators at -Vref/4, 0, +Vref/4 give f in 0..3."""
    return sum(x > threshold for threshold in (-vref / 4, 0.0, vref / 4))


def ideal_conversion(x, vref=VREF):
    """Digits d1..d8 and the final decision of one conversion with ideal stages."""
    digits, residue = [], x
    for _ in range(PASSES):
        d = digit(residue, vref)
        digits.append(d)
        residue = 2 * residue - d * vref
    return digits, final_decision(residue, vref)


def conversion_value(digits, final):
    """R in quarter-LSB units."""
    return sum(d * 2 ** (11 - index) for index, d in enumerate(digits, 1)) + FINAL_LEVELS[final]


def output_code(first, second):
    """Upper ten bits of the 13-bit sum of two conversions, offset binary."""
    return min(max(math.floor((first + second) / 8) + 512, 0), 1023)


def ideal_code(x, vref=VREF):
    value = conversion_value(*ideal_conversion(x, vref))
    return output_code(value, value)
