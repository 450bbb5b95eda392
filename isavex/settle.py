"""Stage one's settling error at the end of the amplify phase, against a long amplify phase on the same sample."""

import argparse
import os
import sys
from pathlib import Path

from isavex import waves

NAMES = ["ph1e", "out_p", "out_n"]
MEASURED_FROM = 850e-9


def ends_of_amplify(time, phase, level, after=MEASURED_FROM):
    """Falls of the early amplify phase: normal, long, normal exchanged, long exchanged."""
    falls = waves.crossings(time, phase, level, rising=False)
    falls = falls[falls > after]
    if len(falls) != 4:
        raise waves.WaveError(f"{len(falls)} amplify phases end after {after * 1e9:g} ns, 4 expected")
    return falls


def settling_errors(time, wave, vdd):
    """(normal error, exchanged error, settled residues), each |short - long| of the differential residue."""
    residue = [waves.at(time, wave["out_p"], t) - waves.at(time, wave["out_n"], t) for t in ends_of_amplify(time, wave["ph1e"], vdd / 2)]
    return abs(residue[0] - residue[1]), abs(residue[2] - residue[3]), (residue[1], residue[3])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", default="settle.txt")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        time, wave = waves.read(folder / args.waves, NAMES)
        normal, exchanged, settled = settling_errors(time, wave, vdd)
    except waves.WaveError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"residue_normal_mv = {settled[0] * 1e3:.3f}")
    print(f"residue_exchanged_mv = {settled[1] * 1e3:.3f}")
    print(f"normal_mv = {normal * 1e3:.4f}")
    print(f"exchanged_mv = {exchanged * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
