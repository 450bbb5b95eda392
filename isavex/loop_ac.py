"""A loop bench, run twice: its transient alone, then the whole deck with each sweep's operating
point started from the transient's end state. Serves stage_one_ac and loops_ac:
`python3 -m isavex.loop_ac BENCH`.

From zero, gmin and source stepping find no operating point for the sweeps of the drawn stage at
some corners (design notes, loop bench operating point on the shielded layout), nor for those of
stage two and the S/H loaded by it (design notes, operating point of loops_ac). Every node gets a
.nodeset at its value at the end of the first run's transient, and an .ic of zero where the deck
sets none, because a uic transient starts from the nodesets otherwise."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from isavex import blocks, cores, spice
from isavex.cputime import cpu_seconds

END_STATE = "end_state.ic"
# the figures that each bench's run must print; its deck is benches/BENCH.sp
BENCHES = {
    "stage_one_ac": ("dc_gain_db", "unity_mhz", "phase_margin_deg", "cm_unity_mhz", "cm_phase_margin_deg",
                     "residue_mv", "output_cm_mv", "op_shift_mv"),
    "loops_ac": ("stage_two_residue_mv", "stage_two_output_cm_mv", "hold_output_mv", "hold_output_cm_mv",
                 "op_shift_mv", "stage_two_unity_mhz", "stage_two_pm_deg", "stage_two_cm_unity_mhz",
                 "stage_two_cm_pm_deg", "hold_unity_mhz", "hold_pm_deg", "hold_cm_unity_mhz", "hold_cm_pm_deg"),
}
TIMEOUT_S = 1800
PER_LINE = 4
# the loop breaks' shifted nodes follow the outputs in the transient and the summing and sense
# nodes in the sweeps, so a nodeset from the transient would hold them apart across a dc short
FREE = "shifted_"


def transient_only(text):
    """The deck up to and including its control section's transient, then the node dump."""
    lines = text.splitlines()
    if ".control" not in lines:
        raise blocks.BlockError("the loop deck has no control section")
    for index in range(lines.index(".control"), len(lines)):
        if lines[index].startswith("tran "):
            return "\n".join(lines[: index + 1] + [f"wrnodev {END_STATE}", ".endc", ".end"]) + "\n"
    raise blocks.BlockError("the loop deck's control section runs no transient")


def end_state(text):
    """{node: volts} from a node dump; every line that sets a node must parse to a finite value."""
    state = {}
    for line in text.splitlines():
        if not line.startswith(".ic"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", line.strip())
        value = float(match.group(2)) if match and re.fullmatch(r"[-+0-9.eE]+", match.group(2)) else math.nan
        if not math.isfinite(value):
            raise blocks.BlockError(f"node dump: unreadable line {line.strip()!r}")
        state[match.group(1)] = value
    if not state:
        raise blocks.BlockError("node dump sets no node")
    return state


def set_names(text):
    return {match.lower() for match in re.findall(r"^\.param\s+(\w+)\s*=", text, re.M | re.I)}


def without_defaults(text, names):
    """The deck without its own .param lines for what the sign-off's header sets (a perturbed run's
    parameter), because ngspice would take the deck's later default."""
    kept = []
    for line in text.splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=[^=]*$", line, re.I)
        if not (match and match.group(1).lower() in names):
            kept.append(line)
    return "\n".join(kept) + "\n"


def own_initial(text):
    return {name.lower() for line in text.splitlines() if line.lower().startswith(".ic")
            for name in re.findall(r"v\(([^()\s]+)\)", line, re.I)}


def continued(card, items):
    rows = [items[start:start + PER_LINE] for start in range(0, len(items), PER_LINE)]
    return [f"{card} " + " ".join(rows[0])] + ["+ " + " ".join(row) for row in rows[1:]]


def started(text, state):
    """The whole deck with the nodesets and zero initial conditions placed before its control."""
    lines = text.splitlines()
    if ".control" not in lines:
        raise blocks.BlockError("the loop deck has no control section")
    held = own_initial(text)
    nodesets = continued(".nodeset", [f"v({name})={value:.6g}" for name, value in state.items() if not name.startswith(FREE)])
    zeros = continued(".ic", [f"v({name})=0" for name in state if name not in held])
    at = lines.index(".control")
    return "\n".join(lines[:at] + nodesets + zeros + lines[at:]) + "\n"


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1 or args[0] not in BENCHES:
        print(f"usage: python3 -m isavex.loop_ac {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = args[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = Path(os.environ.get("SIGNOFF_HEADER", ""))
        deck = spice.ROOT / "benches" / f"{bench}.sp"
        text = blocks.prelude(bench, folder) + spice.body(deck, cells=True)
        text = without_defaults(text, set_names(header.read_text()))
        first = folder / "transient"
        spice.run_text(transient_only(text), first, TIMEOUT_S, cores.SETTLE)
        state = end_state((first / END_STATE).read_text())
        log = spice.run_text(started(text, state), folder / "sweeps", TIMEOUT_S, cores.SETTLE)
        found = blocks.checked(log, BENCHES[bench], bench)
    except (blocks.BlockError, spice.SimulationError, OSError, subprocess.TimeoutExpired) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
