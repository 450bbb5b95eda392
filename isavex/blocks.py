"""Block simulations that give the model its parameters, at the sign-off's corner and seed."""

import fcntl
import hashlib
import math
import os
import re
from pathlib import Path

from isavex import cores, model, settle, spice, static_gain, waves

DECKS = spice.ROOT / "benches" / "model"
SETTLE_DECK = spice.ROOT / "benches" / "stage_one_settle.sp"
GAIN_DECK = spice.ROOT / "benches" / "stage_one_gain.sp"
SHARED = spice.ROOT / "build" / "model_shared"
# stage one's settling error comes from its settling bench on the drawn stage, which steps it as the
# sequencer does; stage two's is e^(-t/tau) from its loop's crossover
SETTLED_ON_BENCH = ("one",)
# stage one's gain and DAC levels come from its settled-transfer bench on the drawn stage, and the
# sample's mismatch of its capacitors from the ratio deck; stage two's from its ratios and loop
MEASURED_ON_BENCH = ("one",)
LEVELS = {"minus": -1, "zero": 0, "plus": 1}
BOLTZMANN = 1.380649e-23
UNIT_SIDES = ("p", "n")
STAGES = ("one", "two")
COMPARATORS = {"one": ("low", "middle", "high"), "two": ("low", "high")}

# designed trip points; stage one's middle comparator sits at vref/128 so that a zero residue
# never leaves its latch balanced
NOMINAL = {"low": -model.VREF / 4, "middle": model.VREF / 128, "high": model.VREF / 4}

WANTED = {
    "ratios": [f"{stage}_{pair}_{side}_ff" for stage in STAGES for pair in "ab" for side in UNIT_SIDES],
    "loops": [f"{stage}_{name}" for stage in STAGES for name in ("dc_gain_db", "loop_gain_db", "unity_hz", "phase_margin_deg", "output_noise_uv")],
    "comparators": [f"offset_{stage}_{name}" for stage in STAGES for name in COMPARATORS[stage]],
}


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


# The loops run without mismatch, because it moves their gain and bandwidth very little and
# their operating point fails to solve for some samples (design notes, loop deck operating point).
NOMINAL_DECKS = ("loops",)


def simulate(deck, folder, priority=cores.BLOCKS):
    text = prelude(deck, folder, deck in NOMINAL_DECKS) + spice.body(DECKS / f"{deck}.sp")
    log = spice.run_text(text, Path(folder) / deck, timeout=900, priority=priority)
    return checked(log, WANTED[deck], deck)


def settle_run(folder):
    """Stage one's settling bench on the sign-off's models and cells without mismatch, run once for
    the bench and every model run of the corner (shared_run); the folder that holds its waves.
    The bench's own cell includes follow the sign-off's netlist, for the cells that the drawn
    stage's configuration does not list."""
    text = prelude("settle", folder, nominal=True) + spice.body(SETTLE_DECK, cells=True)
    return shared_run("settle", text)


def gain_run(folder):
    """Stage one's settled-transfer bench on the sign-off's models and cells without mismatch, run
    once for every model run of the corner (shared_run); the folder that holds its waves."""
    text = prelude("gain", folder, nominal=True) + spice.body(GAIN_DECK, cells=True)
    return shared_run("gain", text)


def transfer(folder, vref):
    """Stage one's settled gain and DAC levels in both exchange states, from the drawn stage."""
    run = gain_run(folder)
    try:
        return static_gain.measure(run / "gain.txt", vref)
    except waves.WaveError as error:
        raise BlockError(f"stage one's transfer: {error}") from None


def settling(folder, vdd):
    """Stage one's settling error on the drawn stage, from its settling bench without mismatch: of the
    first passes and passes inside a conversion in both states and signs, the one furthest from its
    held residue, as a fraction of that residue."""
    run = settle_run(folder)
    try:
        time, wave = waves.read(run / "settle.txt", settle.NAMES)
        return max(settle.shortfalls(time, wave, vdd), key=abs)
    except waves.WaveError as error:
        raise BlockError(f"settle: {error}") from None


def shared_run(name, text):
    """Run a deck once for every run that gives it the same models, cells and body.

    The settling bench and the nominal and mismatch model runs of a corner share one settling
    simulation without mismatch, so the first of them runs it under a lock and the others read its
    waves. The key is the text of every file that the deck reads, without comments and the seed."""
    included = re.findall(r"^\.include (\S+)$", text, re.M)
    content = "".join(Path(path).read_text() for path in included)
    body = re.sub(r"^\.include \S+\n", "", text, flags=re.M)
    lines = [line for line in (content + body).splitlines() if not line.startswith("*")]
    key = hashlib.sha256(re.sub(r"seed=\d+", "seed", "\n".join(lines)).encode()).hexdigest()[:16]
    run = SHARED / f"{name}_{key}"
    SHARED.mkdir(parents=True, exist_ok=True)
    with open(SHARED / f"{name}_{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (run / "done").is_file():
            spice.run_text(text, run, timeout=3600, priority=cores.SETTLE)
            (run / "done").write_text("")
    return run


def run_all(folder, vdd, vref, priority=cores.BLOCKS):
    """The three block decks one after the other, beside the corner's settling and transfer
    simulations of stage one (or the wait for them), so that a model run that comes first starts
    those long runs at once; any failure raises."""
    def decks():
        found = {}
        for deck in ("comparators", "ratios", "loops"):
            found.update(simulate(deck, folder, priority))
        return found

    found, error, measured = cores.run_tasks([decks, lambda: settling(folder, vdd), lambda: transfer(folder, vref)])
    return {**found, "one_settling_error": error, "one_transfer": measured}


def stage_transfer(found):
    """The model's transfer from the bench's fit: {state: (gain, {d: level}, rms)}."""
    try:
        return model.Transfer({state: found[state][0] for state in model.STATES}, {state: found[state][1] for state in model.STATES})
    except (KeyError, TypeError, ValueError) as error:
        raise BlockError(f"stage one's transfer: missing or garbled figure {error}") from None


def amplify_window(process):
    return 88e-9 if process == "ss" else 92e-9


def parameters(figures, temp, process, vref=model.VREF):
    """Model parameters and the derived figures that the bench prints."""
    kt = BOLTZMANN * (temp + 273.15)
    window = amplify_window(process)
    printed = {}
    stages = {}

    for stage in STAGES:
        sides = [(figures[f"{stage}_a_{side}_ff"], figures[f"{stage}_b_{side}_ff"]) for side in UNIT_SIDES]
        if min(min(pair) for pair in sides) <= 0:
            raise BlockError(f"stage {stage}: capacitance not positive")
        ratio = sum(b / a for a, b in sides) / len(sides)
        capacitance = sum(a + b for a, b in sides) / len(sides) * 1e-15
        loop_gain = 10 ** (figures[f"{stage}_loop_gain_db"] / 20)
        tau = 1 / (2 * math.pi * figures[f"{stage}_unity_hz"])
        settling = figures[f"{stage}_settling_error"] if stage in SETTLED_ON_BENCH else math.exp(-window / tau)
        sampled = math.sqrt(2 * kt / capacitance)
        amplifier = figures[f"{stage}_output_noise_uv"] * 1e-6
        names = COMPARATORS[stage]
        thresholds = tuple(NOMINAL[name] + figures[f"offset_{stage}_{name}"] * 1e-3 for name in names)
        measured = stage_transfer(figures[f"{stage}_transfer"]) if stage in MEASURED_ON_BENCH else None
        stages[stage] = model.Stage(ratio, loop_gain, settling, thresholds, sampled, amplifier, measured)

        printed[f"{stage}_ratio_error_pct"] = 100 * (ratio - 1)
        printed[f"{stage}_side_ratio_error_p_pct"] = 100 * (sides[0][1] / sides[0][0] - 1)
        printed[f"{stage}_side_ratio_error_n_pct"] = 100 * (sides[1][1] / sides[1][0] - 1)
        printed[f"{stage}_capacitance_ff"] = capacitance * 1e15
        printed[f"{stage}_dc_gain_db"] = figures[f"{stage}_dc_gain_db"]
        printed[f"{stage}_beta"] = 10 ** ((figures[f"{stage}_loop_gain_db"] - figures[f"{stage}_dc_gain_db"]) / 20)
        printed[f"{stage}_phase_margin_deg"] = figures[f"{stage}_phase_margin_deg"]
        printed[f"{stage}_tau_ns"] = tau * 1e9
        printed[f"{stage}_settling_error_ppm"] = 1e6 * settling
        if measured:
            for state in model.STATES:
                printed[f"{stage}_gain_error_{state}_pct"] = 100 * (measured.gain[state] / 2 - 1)
                for name, d in LEVELS.items():
                    printed[f"{stage}_level_error_{state}_{name}_mv"] = 1e3 * (measured.level[state][d] - d * vref)
                printed[f"{stage}_fit_rms_{state}_uv"] = 1e6 * figures[f"{stage}_transfer"][state][2]
            printed[f"{stage}_common_gain_error_pct"] = sum(printed[f"{stage}_gain_error_{state}_pct"] for state in model.STATES) / 2
        else:
            printed[f"{stage}_gain_error_ppm"] = 1e6 * (1 - stages[stage].gain_factor())
        printed[f"{stage}_ktc_uv"] = sampled * 1e6
        printed[f"{stage}_amplifier_noise_estimate_uv"] = amplifier * 1e6
        for name in names:
            printed[f"offset_{stage}_{name}_mv"] = figures[f"offset_{stage}_{name}"]

    # the sample-and-hold's four units a side are taken at the size of stage one's measured pairs
    hold = math.sqrt(2 * kt / (printed["one_capacitance_ff"] * 1e-15))
    printed["hold_ktc_uv"] = hold * 1e6
    return model.Parameters(stages["one"], stages["two"], hold, vref), printed

