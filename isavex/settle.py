"""Stage one's settling error at the end of the amplify phase, on the converter's own steps
(isavex.sequence): the first pass of a conversion, one reset phase after the previous conversion's
last residue of the opposite sign, and a pass inside a conversion, a full-scale residue after one of
the same sign with stage two in the loop; in both exchange states and for both signs. Each pass is
held 200 ns: its residue where a normal phase's ph1e would fall, against its residue at the end of
the held phase."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from isavex import sequence, spice, waves
from isavex.cputime import cpu_seconds

NAMES = ["ph1e", "out_p", "out_n"]
# ph1e rises after the clock's rise and the phase generator's non-overlap gap (10.3 ns at slow_hot),
# and falls about 1 ns after the clock's fall; each edge must come within this
EDGE_LAG = 20e-9
# a full-scale pass lands within this fraction of full scale, or the bench did not step as planned
SCALE_TOLERANCE = 0.1
SIGN_NAMES = {1: "positive", -1: "negative"}


def pass_ends(time, phase, level):
    """Where ph1e falls at the end of each amplify phase of the sequence after startup, by index in
    sequence.cycles() (None at startup); each phase must start and end within EDGE_LAG of the
    clock's edges."""
    rises = waves.crossings(time, phase, level, rising=True)
    falls = waves.crossings(time, phase, level, rising=False)
    found = []
    for index, cycle in enumerate(sequence.cycles()):
        if cycle.step == "startup":
            found.append(None)  # the phases may still be starting while the supply ramps
            continue
        end = cycle.start + cycle.high
        fall = falls[(falls >= end) & (falls < end + EDGE_LAG)]
        rise = rises[(rises >= cycle.start) & (rises < cycle.start + EDGE_LAG)]
        if fall.size != 1 or rise.size != 1:
            raise waves.WaveError(f"the amplify phase of cycle {index} ({cycle.step}, {cycle.start * 1e9:.0f} to {end * 1e9:.0f} ns) "
                                  f"has {rise.size} rising and {fall.size} falling edges of ph1e, one of each expected")
        found.append(fall[0])
    return found


def measured_pairs(time, phase, level):
    """{(state, pass, sign): (where the pass's ph1e would fall after a normal phase, where its held
    phase's clock falls)}. lag, the median delay from the clock's fall to ph1e's over the normal
    phases, places the first instant; the second lies that much before the held phase's ph1e fall,
    so that neither holds the switching that the phase's end starts."""
    ends = pass_ends(time, phase, level)
    table = sequence.cycles()
    lags = sorted(end - (c.start + c.high) for c, end in zip(table, ends) if end is not None and c.high == sequence.PHASE)
    lag = lags[len(lags) // 2]
    return {key: (table[index].start + sequence.PHASE + lag, ends[index] - lag) for key, index in sequence.measured().items()}


def settling_errors(time, wave, vdd):
    """{(state, pass, sign): (short - held, held)} of the differential residue, in V; each held
    residue must be full scale with the sign of its input."""
    residue = wave["out_p"] - wave["out_n"]
    found = {}
    for key, (short, held) in measured_pairs(time, wave["ph1e"], vdd / 2).items():
        final = waves.at(time, residue, held)
        sign = key[2]
        if abs(sign * final - sequence.FULL_SCALE) > SCALE_TOLERANCE * sequence.FULL_SCALE:
            raise waves.WaveError(f"the held {key[1]} pass of the {key[0]} state, {SIGN_NAMES[sign]} input, settles to "
                                  f"{final * 1e3:.1f} mV, not to {sign * sequence.FULL_SCALE * 1e3:+.0f} mV")
        found[key] = (waves.at(time, residue, short) - final, final)
    return found


def shortfalls(time, wave, vdd):
    """Each measured pass's shortfall from its held residue, as a fraction of it; a pass short of its
    held value counts positive."""
    return [-error / final for error, final in settling_errors(time, wave, vdd).values()]


def worst(found):
    """{state: largest |error| over its passes and signs}."""
    return {state: max(abs(error) for (at, _, _), (error, _) in found.items() if at == state) for state in sequence.STATES}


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
    for (state, name, sign), (error, final) in found.items():
        label = f"{state}_{name}_{SIGN_NAMES[sign]}"
        print(f"residue_{label}_mv = {final * 1e3:.3f}")
        print(f"{label}_mv = {error * 1e3:.4f}")
    for state, value in worst(found).items():
        print(f"{state}_mv = {value * 1e3:.4f}")
    if args.run:
        print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
