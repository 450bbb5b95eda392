"""Output common mode of the three amplifiers after a supply ramp."""

import numpy as np

from isavex import waves

NAMES = ["ph1", "ph2", "hold", "sh_p", "sh_n", "one_p", "one_n", "two_p", "two_n"]
AFTER = 10e-6


def end_of_phase(time, phase, gate, level, after):
    """The first fall of phase after a time, with gate (if any) high at that instant."""
    for fall in waves.crossings(time, phase, level, rising=False):
        if fall > after and (gate is None or waves.at(time, gate, fall) > level):
            return fall
    raise waves.WaveError(f"no phase ends after {after * 1e6:g} us")


def cm_errors(time, wave, vdd, vcm, after=AFTER):
    """Common-mode error of each amplifier at the end of its first amplify or hold phase after a time."""
    level = vdd / 2
    instants = {
        "sh": end_of_phase(time, wave["ph1"], wave["hold"], level, after),
        "one": end_of_phase(time, wave["ph1"], None, level, after),
        "two": end_of_phase(time, wave["ph2"], None, level, after),
    }
    return {name: (waves.at(time, wave[f"{name}_p"], t) + waves.at(time, wave[f"{name}_n"], t)) / 2 - vcm for name, t in instants.items()}
