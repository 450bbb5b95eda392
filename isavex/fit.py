"""Best-fit line through the ten-input run's codes, the converter's supply power, and the
amplifiers' output common mode after start-up."""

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


def figures(runs, vdd, vcm):
    """Figures of the ten-input run from its pieces, each (time, wave, conversions). The first piece
    starts from the supply ramp and gives the start-up figure; power is the mean over the converting
    frames of all pieces."""
    found = [pair for _, _, conversions in runs for pair in conversions]
    slope, offset, worst = best_fit(*zip(*found))
    margin = min(codes.enable_margin(time, wave, vdd) for time, wave, _ in runs)
    energy = duration = 0.0
    for time, wave, _ in runs:
        # whole frames between the first and last strobes, all converting
        strobes = waves.crossings(time, wave["valid"], vdd / 2)
        if len(strobes) < 2:
            raise waves.WaveError("a piece has fewer than two valid strobes, so no converting frame")
        energy += mean_power(time, wave["isupply"], vdd, strobes[0], strobes[-1]) * (strobes[-1] - strobes[0])
        duration += strobes[-1] - strobes[0]
    cm = startup.cm_errors(runs[0][0], runs[0][1], vdd, vcm)
    result = {"gain_codes_per_v": slope, "offset_codes": offset, "fit_error_lsb": worst, "power_uw": energy / duration * 1e6}
    result.update({f"startup_{name}_cm_mv": error * 1e3 for name, error in cm.items()})
    result["startup_cm_error_mv"] = max(abs(error) for error in cm.values()) * 1e3
    return found, margin, result
