"""The ten-input run as one command bench: two pieces, each one simulation on one thread, and the
figures come from both.

Piece a starts from the 1 us supply ramp, gives the start-up figure and converts the five lower
inputs; piece b converts the five upper ones after a short ramp. At the typical corner the model's
block simulations run as well, and the model converts the same ten inputs. The whole converter is
the longest bench of the sign-off, so the pieces and the model's decks run at once, each on a core
of its own as soon as one is free, the pieces before every other simulation but the logic bench's
short runs (isavex.cores)."""

import math
import os
import subprocess
import sys
from pathlib import Path

from isavex import blocks, codes, cores, fit, model, spice, waves
from isavex.cputime import cpu_seconds

PIECES = ("a", "b")
AGREEMENT_CORNER = "tt"
PER_PIECE = 5
TIMEOUT = 3 * 3600


def prelude():
    """Models and cells as the sign-off gives them, then the kit cells and the analog top."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise spice.SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the sign-off's models and cells")
    # the kit's own copies of cells that the netlist already holds are ignored by ngspice
    includes = [header, netlist, spice.STDCELL, spice.ROOT / "cells" / "isavex.sp"]
    return "* adc_ten piece\n" + "".join(f".include {path}\n" for path in includes)


PRIORITY = {"a": cores.PIECE_A, "b": cores.PIECE_B}


def piece_task(text, folder, piece):
    deck = text + spice.body(spice.ROOT / "benches" / f"adc_ten_{piece}.sp")
    return lambda: spice.run_text(deck, Path(folder) / piece, TIMEOUT, PRIORITY[piece])


def run_pieces(text, folder, model_task=None):
    """Both pieces, in folder/a and folder/b, and the model's decks where given; the logs of the
    pieces and the model's result. Raises when any fails."""
    tasks = [piece_task(text, folder, piece) for piece in PIECES] + ([model_task] if model_task else [])
    results = cores.run_tasks(tasks)
    return results[:len(PIECES)], (results[-1] if model_task else None)


def model_parameters(folder, temp, process, vref, vdd):
    """The model's parameters from its block simulations, made in this bench's folder."""
    figures = blocks.run_all(Path(folder) / "model", vdd, vref, cores.PIECE_B)
    return blocks.parameters(figures, temp, process, vref)[0]


def agreement(found, parameters, seed):
    """The model's codes of the measured inputs, and their rms distance from the transistors' codes."""
    if not found:
        raise ValueError("no conversions to compare with the model")
    inputs = [x for x, _ in found]
    modelled = model.codes(inputs, parameters, seed)
    rms = math.sqrt(sum((int(a) - code) ** 2 for a, (_, code) in zip(modelled, found)) / len(found))
    return modelled, rms


def load(folder, vdd):
    runs = []
    for piece in PIECES:
        time, wave = waves.read(Path(folder) / piece / "adc.txt", fit.NAMES)
        found = codes.conversions(time, wave, vdd)
        if len(found) != PER_PIECE:
            raise waves.WaveError(f"piece {piece}: {len(found)} conversions found, {PER_PIECE} expected")
        runs.append((time, wave, found))
    return runs


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.6"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    compared = corner == AGREEMENT_CORNER
    try:
        model_task = None
        if compared:
            _, process, temp, seed, vref = blocks.environment()
            model_task = lambda: model_parameters(folder, temp, process, vref, vdd)  # noqa: E731
        _, parameters = run_pieces(prelude(), folder, model_task)
        found, margin, figures = fit.figures(load(folder, vdd), vdd, vcm)
        if compared:
            modelled, figures["agreement_rms_lsb"] = agreement(found, parameters, seed)
    except (spice.SimulationError, waves.WaveError, blocks.BlockError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"ten: {error}", file=sys.stderr)
        return 1
    codes.report(found, margin)
    if compared:
        for index, code in enumerate(modelled, 1):
            print(f"model_code_{index} = {int(code)}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
