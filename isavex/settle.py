"""Stage one's settling error at the end of the amplify phase, after a full-scale step from a
residue of the opposite sign, against a long amplify phase on an equal sample after an equal
residue."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from isavex import spice, waves
from isavex.cputime import cpu_seconds

NAMES = ["ph1e", "out_p", "out_n"]
# an amplify phase of the bench lasts about 100 ns, a long one about 300 ns
LONG = 200e-9
STATES = ("normal", "exchanged")
LONG_PER_STATE = 2


def amplify_phases(time, phase, level):
    """(start, end) of every whole amplify phase, read where the early phase crosses level."""
    rises = waves.crossings(time, phase, level, rising=True)
    falls = waves.crossings(time, phase, level, rising=False)
    found = []
    for end in falls:
        before = rises[rises < end]
        if before.size:
            found.append((before[-1], end))
    return found


def measured_pairs(time, phase, level):
    """For each long phase, the end of the normal-length phase two before it (same sample, same
    residue before it) and its own end: normal state first, then exchanged."""
    phases = amplify_phases(time, phase, level)
    longs = [index for index, (start, end) in enumerate(phases) if end - start > LONG]
    if len(longs) != LONG_PER_STATE * len(STATES):
        raise waves.WaveError(f"{len(longs)} long amplify phases, {LONG_PER_STATE * len(STATES)} expected")
    pairs = []
    for index in longs:
        if index < 2 or phases[index - 2][1] - phases[index - 2][0] > LONG:
            raise waves.WaveError(f"the long amplify phase ending at {phases[index][1] * 1e9:.1f} ns has no normal phase two before it")
        pairs.append((phases[index - 2][1], phases[index][1]))
    return pairs


def shortfalls(time, wave, vdd):
    """Each measured phase's shortfall from its settled residue, as a fraction of it, normal state
    first; a phase short of its settled value counts positive."""
    residue = wave["out_p"] - wave["out_n"]
    found = []
    for short, long in measured_pairs(time, wave["ph1e"], vdd / 2):
        final = waves.at(time, residue, long)
        found.append(1 - waves.at(time, residue, short) / final)
    return found


def settling_errors(time, wave, vdd):
    """Per state, the worst |short - long| of the differential residue over the pairs, and the settled
    residues of its pairs."""
    residue = wave["out_p"] - wave["out_n"]
    found = {}
    pairs = measured_pairs(time, wave["ph1e"], vdd / 2)
    for number, state in enumerate(STATES):
        errors, settled = [], []
        for short, long in pairs[number * LONG_PER_STATE:(number + 1) * LONG_PER_STATE]:
            final = waves.at(time, residue, long)
            errors.append(abs(waves.at(time, residue, short) - final))
            settled.append(final)
        if settled[0] * settled[1] >= 0:
            raise waves.WaveError(f"the {state} long phases settle to {settled[0]:.4f} and {settled[1]:.4f} V, not to opposite signs")
        found[state] = (max(errors), errors, settled)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", default="settle.txt")
    parser.add_argument("--run", action="store_true",
                        help="run the bench on the sign-off's models and cells first, sharing the simulation with the model runs of the corner")
    args = parser.parse_args(argv)
    from isavex import blocks  # blocks reads this module's measurements, so it is imported here

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        if args.run:
            shutil.copyfile(blocks.settle_run(folder) / "settle.txt", folder / args.waves)
        time, wave = waves.read(folder / args.waves, NAMES)
        found = settling_errors(time, wave, vdd)
    except (waves.WaveError, blocks.BlockError, spice.SimulationError, OSError, subprocess.TimeoutExpired) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for state, (worst, errors, settled) in found.items():
        for error, final in zip(errors, settled):
            sign = "positive" if final > 0 else "negative"
            print(f"residue_{state}_{sign}_mv = {final * 1e3:.3f}")
            print(f"{state}_{sign}_mv = {error * 1e3:.4f}")
    for state, (worst, _, _) in found.items():
        print(f"{state}_mv = {worst * 1e3:.4f}")
    if args.run:
        print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
