"""The model bench: block simulations at the corner and seed, then the model's spectra."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from isavex import blocks, model, spectrum, spice
from isavex.cputime import cpu_seconds

RATIO_ERROR = 0.005


def worst(gains):
    return min(gains)


def spectrum_figures(parameters, seed, exchange=True):
    return spectrum.figures(model.codes(spectrum.tone(), parameters, seed, exchange))


def exchange_gains(parameters, seed):
    """SFDR with exchange less SFDR without, for both signs of the ratio error."""
    gains = []
    for error in (RATIO_ERROR, -RATIO_ERROR):
        varied = parameters.with_ratios(1 + error, 1 + error)
        gains.append(spectrum_figures(varied, seed)["sfdr_db"] - spectrum_figures(varied, seed, exchange=False)["sfdr_db"])
    return gains


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        corner, process, temp, seed, vref = blocks.environment()
        figures = blocks.run_all(folder, float(os.environ.get("SIGNOFF_VDD", "1.2")), vref)
        parameters, printed = blocks.parameters(figures, temp, process, vref)
        tone_codes = model.codes(spectrum.tone(), parameters, seed)
        np.savetxt(folder / "codes.txt", tone_codes, fmt="%d")
        result = spectrum.figures(tone_codes)
        printed["sfdr_exchange_off_db"] = spectrum_figures(parameters, seed, exchange=False)["sfdr_db"]
        if corner == "tt":
            gains = exchange_gains(parameters, seed)
            printed["exchange_gain_plus_db"], printed["exchange_gain_minus_db"] = gains
            result["exchange_gain_db"] = worst(gains)
    except (blocks.BlockError, spice.SimulationError, spectrum.SpectrumError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in {**printed, **result}.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
