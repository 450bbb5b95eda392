"""Stage one's settling error at the end of the amplify phase, against a run with a long amplify phase."""

import argparse
import os
import sys
from pathlib import Path

from isavex import waves

NAMES = ["ph1e", "ph1e_long", "out_p", "out_n", "long_p", "long_n", "out_xp", "out_xn", "long_xp", "long_xn"]
STEP = 2.05e-6


def end_of_amplify(time, phase, level, after):
    """The first fall of the early amplify phase after the step has been sampled."""
    falls = waves.crossings(time, phase, level, rising=False)
    falls = falls[falls > after]
    if not len(falls):
        raise waves.WaveError(f"no amplify phase ends after {after * 1e6:g} us")
    return falls[0]


def settling_error(time, wave, vdd, short, long, after=STEP):
    """|residue at the end of the short amplify phase - residue at the end of the long one|, in volts."""
    level = vdd / 2
    t_short = end_of_amplify(time, wave["ph1e"], level, after + 150e-9)
    t_long = end_of_amplify(time, wave["ph1e_long"], level, after + 1.5e-6)
    residue = lambda names, t: waves.at(time, wave[names[0]], t) - waves.at(time, wave[names[1]], t)
    return abs(residue(short, t_short) - residue(long, t_long)), residue(long, t_long)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", default="settle.txt")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        time, wave = waves.read(folder / args.waves, NAMES)
        normal, normal_final = settling_error(time, wave, vdd, ("out_p", "out_n"), ("long_p", "long_n"))
        exchanged, exchanged_final = settling_error(time, wave, vdd, ("out_xp", "out_xn"), ("long_xp", "long_xn"))
    except waves.WaveError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"residue_normal_mv = {normal_final * 1e3:.3f}")
    print(f"residue_exchanged_mv = {exchanged_final * 1e3:.3f}")
    print(f"normal_mv = {normal * 1e3:.4f}")
    print(f"exchanged_mv = {exchanged * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
