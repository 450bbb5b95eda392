"""Best-fit line through the ten-input run's codes, the converter's supply power, and the
amplifiers' output common mode after start-up."""

import os
import sys

import numpy as np

from isavex import codes, startup, waves

NAMES = codes.NAMES + ["isupply"] + [name for name in startup.NAMES if name not in codes.NAMES]


def best_fit(inputs, output):
    """Least-squares line through (input, code); returns slope, offset and the worst distance from it."""
    inputs = np.asarray(inputs, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(inputs) < 3 or len(inputs) != len(output):
        raise ValueError("a best-fit line needs three or more (input, code) pairs")
    if np.ptp(inputs) == 0:
        raise ValueError("the inputs are all equal")
    slope, offset = np.polyfit(inputs, output, 1)
    return slope, offset, float(np.max(np.abs(output - (slope * inputs + offset))))


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from the supply between two times; the supply source's current is negative when it delivers."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise waves.WaveError(f"power window {start:.3g} to {stop:.3g} s lies outside the run")
    keep = (time >= start) & (time <= stop)
    t = np.concatenate([[start], time[keep], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[keep], [np.interp(stop, time, current)]])
    return -vdd * np.trapezoid(i, t) / (stop - start)


def main(argv=None):
    args = codes.arguments(__doc__, argv)
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.6"))
    try:
        time, wave, vdd, found = codes.load(args, NAMES)
        cm = startup.cm_errors(time, wave, vdd, vcm)
        margin = codes.enable_margin(time, wave, vdd)
        strobes = waves.crossings(time, wave["valid"], vdd / 2)
        # whole frames between the first and last strobes, all converting
        power = mean_power(time, wave["isupply"], vdd, strobes[0], strobes[-1])
        slope, offset, worst = best_fit(*zip(*found))
    except (waves.WaveError, ValueError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    codes.report(found, margin)
    print(f"gain_codes_per_v = {slope:.2f}")
    print(f"offset_codes = {offset:.2f}")
    print(f"fit_error_lsb = {worst:.3f}")
    print(f"power_uw = {power * 1e6:.2f}")
    for name, error in cm.items():
        print(f"startup_{name}_cm_mv = {error * 1e3:.3f}")
    print(f"startup_cm_error_mv = {max(abs(error) for error in cm.values()) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
