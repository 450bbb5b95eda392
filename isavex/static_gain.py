"""Stage one's static gain and DAC levels in both exchange states, fitted to its residues at the end of
the amplify phase for a set of DC inputs: residue = gain * x - level[d]. Every measured input follows a
conditioning cycle whose residue is zero."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from isavex import waves

NAMES = ["ph1e", "ph2e", "vinp", "vinn", "out_p", "out_n", "hi", "lo", "exch"]
STATES = ("normal", "exchanged")
DIGITS = {-1: "minus", 0: "zero", 1: "plus"}
IDEAL_GAIN = 2.0

# the first amplify phase after the supply ramp is left out, because the bias is still settling
MEASURED_FROM = 400e-9
POINTS = 12
PERIOD = 200e-9

# both are read just before the sampling instant that takes them, because the switches and comparators
# kick the nodes after it
INPUT_LEAD = 0.5e-9
RESIDUE_LEAD = 0.5e-9

# conditioning input, whose residue is zero at d = +1
CONDITIONING = 0.25
CONDITIONING_TOLERANCE = 0.01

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
    """(state, x, d, residue) for every measured amplify phase, in time order, conditioning cycles left out."""
    vdd = float(np.max(wave["ph1e"]))
    if vdd <= 0:
        raise waves.WaveError("ph1e never rises")
    ends = waves.crossings(time, wave["ph1e"], vdd / 2, rising=False)
    ends = ends[ends > MEASURED_FROM]
    samples = waves.crossings(time, wave["ph2e"], vdd / 2, rising=False)
    found = []
    conditioned = False
    for end in ends:
        before = samples[samples < end]
        if len(before) == 0 or end - before[-1] > PERIOD:
            raise waves.WaveError(f"no sampling instant in the period before {end * 1e9:.1f} ns")
        read = before[-1] - INPUT_LEAD
        x = waves.at(time, wave["vinp"], read) - waves.at(time, wave["vinn"], read)
        if abs(x - CONDITIONING) < CONDITIONING_TOLERANCE:
            conditioned = True
            continue
        if not conditioned:
            raise waves.WaveError(f"the input at {read * 1e9:.1f} ns follows no conditioning cycle")
        conditioned = False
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
    """(gain, {d: level}, rms of the fit's residuals) of one exchange state, least squares over its points."""
    rows = [(x, d, residue) for name, x, d, residue in found if name == state]
    for digit, word in DIGITS.items():
        inputs = {round(x, 6) for x, d, _ in rows if d == digit}
        if len(inputs) < 2:
            raise FitError(f"{state}: {len(inputs)} distinct inputs with d {word}, 2 needed so that every level is checked")
    matrix = np.array([[x] + [-float(d == digit) for digit in DIGITS] for x, d, _ in rows])
    values = np.array([row[2] for row in rows])
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    rms = float(np.sqrt(np.mean((values - matrix @ solution) ** 2)))
    return float(solution[0]), {digit: float(level) for digit, level in zip(DIGITS, solution[1:])}, rms


def analyse(folder, vref, name="gain.txt"):
    """(points, figures) of the bench's waveform file in folder."""
    time, wave = waves.read(Path(folder) / name, NAMES)
    found = points(time, wave)
    check_decisions(found, vref)
    result = {}
    for state in STATES:
        gain, levels, rms = fit(found, state)
        result[f"{state}_gain"] = gain
        for digit, word in DIGITS.items():
            result[f"{state}_level_{word}_v"] = levels[digit]
        result[f"{state}_fit_rms_uv"] = rms * 1e6
    return found, result


def measure(folder, vref, name="gain.txt"):
    """Gain and DAC levels (volts) of both exchange states, from the bench's waveform file in folder."""
    return analyse(folder, vref, name)[1]


def errors(result, vref):
    """Gain and level errors in percent, and the gain error that both states share."""
    out = {}
    for state in STATES:
        out[f"{state}_gain_error_pct"] = 100 * (result[f"{state}_gain"] / IDEAL_GAIN - 1)
        for digit, word in DIGITS.items():
            out[f"{state}_level_{word}_error_pct"] = 100 * (result[f"{state}_level_{word}_v"] - digit * vref) / vref
    out["common_gain_error_pct"] = sum(out[f"{state}_gain_error_pct"] for state in STATES) / len(STATES)
    return out


def reference():
    try:
        return float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    except (KeyError, ValueError):
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", default="gain.txt")
    parser.add_argument("--vref", type=float, default=reference(), help="vrefp - vrefn in volts; default from the corner")
    args = parser.parse_args(argv)
    if args.vref is None:
        print("static_gain: no reference given and none in the corner's parameters", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found, result = analyse(folder, args.vref, args.waves)
    except waves.WaveError as error:
        print(f"static_gain: {error}", file=sys.stderr)
        return 1

    for state, x, d, residue in found:
        print(f"# {state:9s} x {x * 1e3:+9.3f} mV  d {d:+d}  residue {residue * 1e3:+9.4f} mV")
    for name, value in result.items():
        print(f"{name} = {value:.6f}")
    for name, value in errors(result, args.vref).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
