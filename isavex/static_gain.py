"""Stage one's settled transfer in both exchange states, fitted to its residues at the end of long
amplify phases for a set of DC inputs: residue = gain * x - level[d]."""

from pathlib import Path

import numpy as np

from isavex import waves

NAMES = ["ph1e", "ph2e", "vinp", "vinn", "out_p", "out_n", "hi", "lo", "exch"]
STATES = ("normal", "exchanged")
DIGITS = {-1: "minus", 0: "zero", 1: "plus"}
IDEAL_GAIN = 2.0

# after the bench's warm-up cycles, within the first measured sampling phase
MEASURED_FROM = 600e-9
POINTS = 8
PERIOD = 300e-9

# both are read just before the edge that ends them, because the switches and comparators kick
# the nodes after it
INPUT_LEAD = 0.5e-9
RESIDUE_LEAD = 0.5e-9

# offset that the comparators may have, from the plan's comparator budget
COMPARATOR_OFFSET = 0.03


class FitError(waves.WaveError):
    pass


def logic(value, vdd, name):
    if value > 0.75 * vdd:
        return True
    if value < 0.25 * vdd:
        return False
    raise waves.WaveError(f"{name} is at {value:.3f} V, neither low nor high")


def points(time, wave):
    """(state, x, d, residue) for every measured amplify phase, in time order."""
    vdd = float(np.max(wave["ph1e"]))
    if vdd <= 0:
        raise waves.WaveError("ph1e never rises")
    ends = waves.crossings(time, wave["ph1e"], vdd / 2, rising=False)
    ends = ends[ends > MEASURED_FROM]
    samples = waves.crossings(time, wave["ph2e"], vdd / 2, rising=False)
    found = []
    for end in ends:
        before = samples[samples < end]
        if len(before) == 0 or end - before[-1] > PERIOD:
            raise waves.WaveError(f"no sampling instant in the period before {end * 1e9:.1f} ns")
        read = before[-1] - INPUT_LEAD
        x = waves.at(time, wave["vinp"], read) - waves.at(time, wave["vinn"], read)
        settled = end - RESIDUE_LEAD
        residue = waves.at(time, wave["out_p"], settled) - waves.at(time, wave["out_n"], settled)
        high = logic(waves.at(time, wave["hi"], end), vdd, "hi")
        low = not logic(waves.at(time, wave["lo"], end), vdd, "lo")
        if high and low:
            raise waves.WaveError(f"hi and lo both decide at {end * 1e9:.1f} ns")
        state = STATES[int(logic(waves.at(time, wave["exch"], end), vdd, "exch"))]
        found.append((state, float(x), int(high) - int(low), float(residue)))
    if len(found) != POINTS:
        raise waves.WaveError(f"{len(found)} measured amplify phases after {MEASURED_FROM * 1e9:g} ns, {POINTS} expected")
    return found


def check_decisions(found, vref):
    """Raise unless every input lies clear of both thresholds and got its ideal decision."""
    for state, x, d, _ in found:
        margin = min(abs(x - vref / 4), abs(x + vref / 4))
        if margin < COMPARATOR_OFFSET:
            raise FitError(f"{state} input {x * 1e3:+.1f} mV lies within {COMPARATOR_OFFSET * 1e3:g} mV of a threshold")
        ideal = 1 if x > vref / 4 else -1 if x < -vref / 4 else 0
        if d != ideal:
            raise FitError(f"{state} input {x * 1e3:+.1f} mV decided {d:+d}, {ideal:+d} expected")


def fit(found, state):
    """(gain, {d: level}, rms of the residuals) of one exchange state, least squares over its points."""
    rows = [(x, d, residue) for name, x, d, residue in found if name == state]
    for digit, word in DIGITS.items():
        if not any(d == digit for _, d, _ in rows):
            raise FitError(f"{state}: no input with d {word}")
    if len({round(x, 6) for x, d, _ in rows if d == 0}) < 2:
        raise FitError(f"{state}: fewer than two distinct inputs with d zero, which give the gain")
    matrix = np.array([[x] + [-float(d == digit) for digit in DIGITS] for x, d, _ in rows])
    values = np.array([row[2] for row in rows])
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    rms = float(np.sqrt(np.mean((values - matrix @ solution) ** 2)))
    return float(solution[0]), {digit: float(level) for digit, level in zip(DIGITS, solution[1:])}, rms


def measure(path, vref):
    """Gain, DAC levels (volts) and fit rms (volts) of both exchange states from the bench's waves."""
    time, wave = waves.read(Path(path), NAMES)
    found = points(time, wave)
    check_decisions(found, vref)
    return {state: fit(found, state) for state in STATES}
