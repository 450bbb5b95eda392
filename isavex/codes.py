"""Output codes of a whole-converter run, their error, and the enable timing margins."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from isavex import waves

LSB = 1.0 / 1024
BITS = [f"code{bit}" for bit in range(10)]
SAMPLE_TO_VALID = 2.0e-6
SETTLE = 50e-9

# enables and the phase each one gates
PH1_ENABLES = ["sh_hold_en", "one_reset", "one_exch"]
PH2_ENABLES = ["sh_track_en", "one_sel_a", "two_reset", "two_exch"]
NAMES = ["vinp", "vinn", "valid", "rst_n", "track", "ph1", "ph2"] + BITS + PH1_ENABLES + PH2_ENABLES + ["track_e"]

# the input is read while the s/h's early phase is still fully on: its fall is the sampling
# instant, and the input switches kick the pins when track falls a nanosecond later
EARLY_ON = 0.9


def ideal_code(x):
    """The ideal 10-bit quantiser over 1 V differential full scale, offset binary."""
    return int(np.clip(np.floor(x / LSB) + 512, 0, 1023))


def conversions(time, wave, vdd):
    """(input, code) for each valid strobe, the input read at the sampling instant behind it."""
    half = vdd / 2
    strobes = waves.crossings(time, wave["valid"], half)
    closes = waves.crossings(time, wave["track_e"], EARLY_ON * vdd, rising=False)
    found = []
    for strobe in strobes:
        earlier = closes[closes < strobe - SAMPLE_TO_VALID]
        if not len(earlier) or strobe + SETTLE > time[-1]:
            continue
        instant = earlier[-1]
        x = waves.at(time, wave["vinp"], instant) - waves.at(time, wave["vinn"], instant)
        word = sum(int(waves.at(time, wave[bit], strobe + SETTLE) > half) << index for index, bit in enumerate(BITS))
        found.append((float(x), word))
    return found


def enable_margin(time, wave, vdd):
    """Least distance of an enable's edge from the phase that it gates: positive while the edge lies
    in the phase's off time (after its fall, before its next rise), negative when the phase is on.
    Edges before reset is released are not counted, since the supply may still be ramping then."""
    half = vdd / 2
    released = waves.crossings(time, wave["rst_n"], half)
    if not len(released):
        raise waves.WaveError("reset is never released")
    worst = np.inf
    for phase, names in (("ph1", PH1_ENABLES), ("ph2", PH2_ENABLES)):
        rises = waves.crossings(time, wave[phase], half)
        falls = waves.crossings(time, wave[phase], half, rising=False)
        for name in names:
            for edge in waves.edges(time, wave[name], half):
                if edge < released[0]:
                    continue
                on = waves.at(time, wave[phase], edge) > half
                start, end = (rises, falls) if on else (falls, rises)
                before, after = start[start < edge], end[end > edge]
                distances = ([edge - before[-1]] if len(before) else []) + ([after[0] - edge] if len(after) else [])
                if distances:
                    worst = min(worst, -min(distances) if on else min(distances))
    if not np.isfinite(worst):
        raise waves.WaveError("no enable edge with a phase on either side")
    return worst


def arguments(description, argv):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--waves", default="adc.txt")
    parser.add_argument("--expect", type=int, required=True, help="number of conversions the run must give")
    return parser.parse_args(argv)


def load(args, names=NAMES):
    """The run's waveforms and conversions; the run folder and supply come from the sign-off's environment."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    time, wave = waves.read(folder / args.waves, names)
    found = conversions(time, wave, vdd)
    if len(found) != args.expect:
        raise waves.WaveError(f"{len(found)} conversions found, {args.expect} expected")
    return time, wave, vdd, found


def report(found, margin):
    for index, (x, code) in enumerate(found, 1):
        print(f"input_{index}_mv = {x * 1e3:.3f}")
        print(f"code_{index} = {code}")
    print(f"enable_margin_ns = {margin * 1e9:.3f}")


def main(argv=None):
    args = arguments(__doc__, argv)
    try:
        time, wave, vdd, found = load(args)
        margin = enable_margin(time, wave, vdd)
    except waves.WaveError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    report(found, margin)
    print(f"error_lsb = {max(abs(code - ideal_code(x)) for x, code in found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
