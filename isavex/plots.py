"""Datasheet plots from sign-off run folders; each PNG names the run that made it."""

import argparse
import sys
from pathlib import Path

import numpy as np

from isavex import fit, settle, ten, waves


def transfer(folder, out, label):
    import matplotlib.pyplot as plt

    found = [pair for _, _, conversions in ten.load(folder, 1.2) for pair in conversions]
    x = np.array([value for value, _ in found])
    code = np.array([value for _, value in found])
    slope, offset, _ = fit.best_fit(x, code)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(x * 1e3, code, "o")
    upper.plot(x * 1e3, slope * x + offset, "-", linewidth=0.8)
    upper.set_ylabel("code")
    lower.stem(x * 1e3, code - (slope * x + offset))
    lower.axhline(2, color="grey", linewidth=0.6)
    lower.axhline(-2, color="grey", linewidth=0.6)
    lower.set_ylabel("distance from fit (LSB)")
    lower.set_xlabel("differential input (mV)")
    figure.suptitle(f"Ten DC inputs through the converter ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def settling(folder, out, label):
    import matplotlib.pyplot as plt

    time, wave = waves.read(Path(folder) / "settle.txt", settle.NAMES)
    residue = wave["out_p"] - wave["out_n"]
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for (state, name, sign), (short, held) in settle.measured_pairs(time, wave["ph1e"], 0.6).items():
        if state != "normal":
            continue
        final = waves.at(time, residue, held)
        keep = (time > short - 100e-9) & (time < short + 2e-9)
        axis.plot((time[keep] - short) * 1e9, (residue[keep] - final) * 1e3, label=f"{name} pass, {settle.SIGN_NAMES[sign]}")
    axis.legend(fontsize=7)
    axis.set_ylim(-5, 5)
    axis.axhline(0.5, color="grey", linewidth=0.6)
    axis.axhline(-0.5, color="grey", linewidth=0.6)
    axis.set_xlabel("time from the end of the amplify phase (ns)")
    axis.set_ylabel("residue - held residue (mV)")
    axis.set_title(f"Full-scale passes as the sequencer steps them\n({label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def loop(folder, out, label):
    import matplotlib.pyplot as plt

    data = np.loadtxt(Path(folder) / "loop.txt")
    if data.ndim != 2 or data.shape[1] != 12:
        raise ValueError(f"{folder}/loop.txt: expected six frequency and value pairs a line")
    frequency = data[:, 0]
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    gain.semilogx(frequency, data[:, 1], label="differential")
    gain.semilogx(frequency, data[:, 9], "--", label="differential, voltage ratio alone", linewidth=0.8)
    gain.semilogx(frequency, data[:, 5], label="common mode", linewidth=0.8)
    gain.axhline(0, color="grey", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    gain.legend(fontsize=8)
    phase.semilogx(frequency, data[:, 3])
    phase.semilogx(frequency, data[:, 7], color="C2", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.6)
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.suptitle(f"Stage one's amplify-phase loops ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def spectrum_plot(folder, out, label):
    import matplotlib.pyplot as plt

    from isavex import spectrum

    record = np.loadtxt(Path(folder) / "codes.txt")
    bins = spectrum.power(record)
    bins[0] = 0.0
    found = spectrum.figures(record)
    frequency = np.arange(bins.size) * 500e3 / spectrum.SAMPLES
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency / 1e3, 10 * np.log10(np.maximum(bins / bins.max(), 1e-14)), linewidth=0.6)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_title(f"127 cycles in 8192 samples, -0.5 dBFS: SFDR {found['sfdr_db']:.1f} dB, "
                   f"SNDR {found['sndr_db']:.1f} dB\n({label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--adc-ten", help="run folder of adc_ten")
    parser.add_argument("--settle", help="run folder of stage_one_settle")
    parser.add_argument("--loop", help="run folder of stage_one_ac")
    parser.add_argument("--spectrum", help="run folder of model")
    parser.add_argument("--label", default="schematic, tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    if args.adc_ten:
        transfer(args.adc_ten, Path(args.out) / "transfer.png", f"adc_ten, {args.label}")
    if args.settle:
        settling(args.settle, Path(args.out) / "settling.png", f"stage_one_settle, {args.label}")
    if args.spectrum:
        spectrum_plot(args.spectrum, Path(args.out) / "spectrum.png", f"model, {args.label}")
    if args.loop:
        loop(args.loop, Path(args.out) / "loop.png", f"stage_one_ac, {args.label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
