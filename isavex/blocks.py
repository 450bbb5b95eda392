"""Block simulations that give the model its parameters, at the sign-off's corner and seed."""

import math
import os
from pathlib import Path

import numpy as np

from isavex import model, spice, static_gain, waves

DECKS = spice.ROOT / "benches" / "model"
STAGE_ONE_DECK = spice.ROOT / "benches" / "stage_one_gain.sp"
BOLTZMANN = 1.380649e-23
UNIT_SIDES = ("p", "n")
UNITS = ("a1", "a2", "b1", "b2")
LEVELS = {"minus": -1, "zero": 0, "plus": 1}
COMPARATORS = {"one": ("low", "middle", "high"), "two": ("low", "high")}

# designed trip points; stage one's middle comparator sits at vref/128 so that a zero residue
# never leaves its latch balanced
NOMINAL = {"low": -model.VREF / 4, "middle": model.VREF / 128, "high": model.VREF / 4}

WANTED = {
    "ratios": [f"two_{unit}_{side}_ff" for side in UNIT_SIDES for unit in UNITS],
    "loops": [f"two_{name}" for name in ("dc_gain_db", "loop_gain_db", "unity_hz", "phase_margin_deg", "held_noise_uv", "pass_noise_uv")]
    + ["hold_loop_gain_db", "hold_held_noise_uv", "hold_pass_noise_uv"],
    "comparators": [f"offset_{stage}_{name}" for stage in COMPARATORS for name in COMPARATORS[stage]],
}

ORDER = ("stage_one", "comparators", "loops", "ratios")


class BlockError(RuntimeError):
    pass


def environment():
    """Corner, process, temperature, seed and Vref as the sign-off sets them for a run."""
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        process = os.environ["SIGNOFF_PROCESS"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    except (KeyError, ValueError) as error:
        raise BlockError(f"sign-off environment incomplete or garbled: {error}") from None
    return corner, process, temp, seed, vref


def without_mismatch(text):
    """The same corner's model libraries without their mismatch sections."""
    lines, found = [], 0
    for line in text.splitlines():
        if line.startswith(".lib ") and line.endswith("_mismatch"):
            line, found = line[: -len("_mismatch")], found + 1
        lines.append(line)
    return "\n".join(lines) + "\n", found


def prelude(name, folder, nominal=False):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BlockError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the sign-off's models and cells")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BlockError(f"no file {path}")
    if nominal:
        text, found = without_mismatch(Path(header).read_text())
        if found == 0 and "_mismatch" in text:
            raise BlockError(f"{header}: mismatch libraries not recognised")
        header = Path(folder) / f"{name}_header.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(text)
    includes = [header, netlist, spice.STDCELL]
    return f"* model block run: {name}\n" + "".join(f".include {path}\n" for path in includes)


def checked(log, names, deck):
    found = spice.figures(log)
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BlockError(f"{deck}: no finite value for {', '.join(missing)}")
    return {name: found[name] for name in names}


# The loops run without mismatch, because their operating point fails to solve for some samples
# (design notes, loop deck operating point); mismatch moves their gain by about 1 dB. Stage one's
# static gain and the units and thresholds keep the sample's mismatch.
NOMINAL_DECKS = ("loops",)


def simulate(deck, folder, vref):
    if deck == "stage_one":
        run = Path(folder) / deck
        spice.run_text(prelude(deck, folder) + spice.body(STAGE_ONE_DECK), run, timeout=900)
        found = {f"stage_one_{name}": value for name, value in static_gain.measure(run, vref).items()}
        found["two_window_ns"] = amplify_window(run / "gain.txt") * 1e9
        return found
    log = spice.run_text(prelude(deck, folder, deck in NOMINAL_DECKS) + spice.body(DECKS / f"{deck}.sp"), Path(folder) / deck, timeout=900)
    return checked(log, WANTED[deck], deck)


def run_all(folder, vref=model.VREF):
    """Every deck, one after the other on one thread; any failure raises."""
    figures = {}
    for deck in ORDER:
        figures.update(simulate(deck, folder, vref))
    return figures


def amplify_window(path):
    """Stage two's shortest amplify window in the drawn stage's run, from the rise of ph2 to the
    fall of ph2e, when stage one's top plates open on its output. ph2 rises one gate after ph2e, and
    the window is taken as ph2e's high time."""
    time, wave = waves.read(path, static_gain.NAMES)
    level = np.max(wave["ph2e"]) / 2
    rises = waves.crossings(time, wave["ph2e"], level, rising=True)
    falls = waves.crossings(time, wave["ph2e"], level, rising=False)
    widths = [falls[falls > rise][0] - rise for rise in rises if rise > static_gain.MEASURED_FROM and np.any(falls > rise)]
    if not widths:
        raise BlockError(f"{path}: no whole ph2e pulse after {static_gain.MEASURED_FROM * 1e9:g} ns")
    return min(widths)


def measured_stage_one(figures):
    """Stage one's static transfer from the static-gain bench of the drawn stage."""
    try:
        gain = {state: figures[f"stage_one_{state}_gain"] for state in model.STATES}
        level = {state: {d: figures[f"stage_one_{state}_level_{name}_v"] for name, d in LEVELS.items()} for state in model.STATES}
        return model.Measured(gain, level)
    except (KeyError, ValueError) as error:
        raise BlockError(f"stage one's static gain: missing or garbled figure {error}") from None


def stage_two_units(figures):
    units = {side: tuple(figures[f"two_{unit}_{side}_ff"] for unit in UNITS) for side in UNIT_SIDES}
    if min(min(values) for values in units.values()) <= 0:
        raise BlockError("stage two: capacitance not positive")
    return units


def thresholds(figures, stage):
    return tuple(NOMINAL[name] + figures[f"offset_{stage}_{name}"] * 1e-3 for name in COMPARATORS[stage])


def parameters(figures, temp, vref=model.VREF):
    """Model parameters and the derived figures that the bench prints."""
    kt = BOLTZMANN * (temp + 273.15)
    printed = {}

    # stage two from its schematic mdac, loop and phase window
    units = stage_two_units(figures)
    capacitance = sum(sum(values) for values in units.values()) / len(units) * 1e-15
    sampled = math.sqrt(2 * kt / capacitance)
    loop_gain = 10 ** (figures["two_loop_gain_db"] / 20)
    tau = 1 / (2 * math.pi * figures["two_unity_hz"])
    window = figures["two_window_ns"] * 1e-9
    if not 0 < window < 100e-9:
        raise BlockError(f"stage two's amplify window of {window * 1e9:g} ns is not within a half clock")
    two = model.Stage(units, loop_gain, math.exp(-window / tau), thresholds(figures, "two"), sampled,
                      figures["two_pass_noise_uv"] * 1e-6, figures["two_held_noise_uv"] * 1e-6)

    # stage one drawn: its static transfer, and the noise of stage two's equal units and amplifier
    one = model.Stage(thresholds=thresholds(figures, "one"), sampled_noise=sampled, amplifier_noise=two.amplifier_noise,
                      flicker_noise=two.flicker_noise, measured=measured_stage_one(figures))

    # the sample-and-hold's four units a side are taken at the size of stage two's four
    modelled = model.Parameters(one, two, sampled, vref, figures["hold_held_noise_uv"] * 1e-6, figures["hold_pass_noise_uv"] * 1e-6)

    for state in model.STATES:
        exchanged = state == "exchanged"
        printed[f"one_gain_error_{state}_pct"] = 100 * (one.gain(exchanged) / 2 - 1)
        for name, d in LEVELS.items():
            printed[f"one_level_error_{state}_{name}_mv"] = 1e3 * (one.level(d, exchanged) - d * vref)
    printed["one_common_gain_error_pct"] = (printed["one_gain_error_normal_pct"] + printed["one_gain_error_exchanged_pct"]) / 2
    for side in UNIT_SIDES:
        for unit, value in zip(UNITS, units[side]):
            printed[f"two_{unit}_{side}_ff"] = value
    for state in model.STATES:
        exchanged = state == "exchanged"
        printed[f"two_gain_error_{state}_pct"] = 100 * (two.gain(exchanged) / 2 - 1)
        printed[f"two_level_error_{state}_zero_mv"] = 1e3 * two.level(0, exchanged, vref)
    printed["two_dc_gain_db"] = figures["two_dc_gain_db"]
    printed["two_beta"] = 10 ** ((figures["two_loop_gain_db"] - figures["two_dc_gain_db"]) / 20)
    printed["two_phase_margin_deg"] = figures["two_phase_margin_deg"]
    printed["two_tau_ns"] = tau * 1e9
    printed["two_window_ns"] = window * 1e9
    printed["two_loop_error_ppm"] = 1e6 * (1 - two.gain_factor())
    printed["ktc_uv"] = sampled * 1e6
    printed["pass_noise_estimate_uv"] = figures["two_pass_noise_uv"]
    printed["held_noise_estimate_uv"] = figures["two_held_noise_uv"]
    for stage in ("one", "two"):
        for name in COMPARATORS[stage]:
            printed[f"offset_{stage}_{name}_mv"] = figures[f"offset_{stage}_{name}"]
    printed["hold_beta"] = 10 ** ((figures["hold_loop_gain_db"] - figures["two_dc_gain_db"]) / 20)
    printed["hold_held_noise_estimate_uv"] = figures["hold_held_noise_uv"]
    printed["hold_conversion_noise_estimate_uv"] = figures["hold_pass_noise_uv"]
    return modelled, printed
