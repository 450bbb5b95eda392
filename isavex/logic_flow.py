"""The logic through the platform's stock OpenROAD flow, and its routed figures at the slow and fast corners."""

import json
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

from isavex import cores
from isavex.cputime import cpu_seconds
from isavex.spice import ROOT

CORNERS = ("slow", "fast")
DESIGN = Path("ihp-sg13g2") / "isavex_logic" / "base"
TIMEOUT = 25 * 60

SECTION = re.compile(r"^== (\w+)(?: (\w+))?$", re.M)
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$")
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[\d.]+%\s*$", re.M)
CELLS = re.compile(r"^cells (\d+) area_um2 (\d+(?:\.\d+)?)\s*$", re.M)
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.\s*\n((?:\s+\S+\n)*)", re.M)
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.\s*$", re.M)
DUMMY_LOAD = re.compile(r"^clkload\d+/\w+$")


class FlowError(RuntimeError):
    pass


def sections(text):
    """Report sections by heading, such as ("setup", "slow") or ("cells", None)."""
    found = {}
    marks = list(SECTION.finditer(text))
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        key = (mark.group(1), mark.group(2))
        if key in found:
            raise FlowError(f"section {' '.join(filter(None, key))} appears twice")
        found[key] = text[mark.end():end]
    return found


def slack(text, name):
    """The least slack of one report_checks section, over its path groups."""
    lines = [line for line in text.splitlines() if "slack (" in line]
    values = [SLACK.match(line) for line in lines]
    if not lines or not all(values):
        raise FlowError(f"{name}: no slack line, or one unreadable")
    if len(lines) != text.count("Startpoint:"):
        raise FlowError(f"{name}: {text.count('Startpoint:')} paths but {len(lines)} slack lines")
    return min(float(value.group(1)) for value in values)


def power(text, name):
    """Total power of one report_power section, in watts."""
    rows = TOTAL.findall(text)
    if len(rows) != 1:
        raise FlowError(f"{name}: {len(rows)} total rows, one expected")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0])
    except ValueError:
        raise FlowError(f"{name}: total row {' '.join(rows[0])!r} unreadable") from None
    if not math.isfinite(total) or not math.isclose(internal + switching + leakage, total, rel_tol=1e-4):
        raise FlowError(f"{name}: total power {total} is not the sum of its parts")
    return total


def annotated(text):
    """Every driver has its routed parasitics, except the clock tree's dummy loads, which drive no net."""
    whole, partial = UNANNOTATED.findall(text), PARTIAL.findall(text)
    if len(whole) != 1 or len(partial) != 1:
        raise FlowError("parasitic annotation report unreadable")
    count, names = int(whole[0][0]), whole[0][1].split()
    if count != len(names):
        raise FlowError(f"{count} unannotated drivers counted, {len(names)} listed")
    missing = [name for name in names if not DUMMY_LOAD.match(name)]
    if missing or int(partial[0]):
        raise FlowError(f"routed parasitics missing: {len(missing)} drivers unannotated, {partial[0]} partly")


def routed(text):
    """Worst setup and hold slack over both corners, the larger power, the cell count and area."""
    parts = sections(text)
    if ("parasitics", None) not in parts:
        raise FlowError("no parasitics section")
    annotated(parts[("parasitics", None)])
    figures = {"setup": [], "hold": [], "power": []}
    for corner in CORNERS:
        for kind in figures:
            if (kind, corner) not in parts:
                raise FlowError(f"no {kind} section for the {corner} corner")
            read = power if kind == "power" else slack
            figures[kind].append(read(parts[(kind, corner)], f"{kind} {corner}"))
    if ("cells", None) not in parts:
        raise FlowError("no cells section")
    count = CELLS.findall(parts[("cells", None)])
    if len(count) != 1:
        raise FlowError("cells section unreadable")
    return {
        "setup_slack_ns": min(figures["setup"]),
        "hold_slack_ns": min(figures["hold"]),
        "logic_power_uw": max(figures["power"]) * 1e6,
        "logic_cells": int(count[0][0]),
        "logic_area_um2": float(count[0][1]),
    }


def violations(metrics):
    """Detailed-route violations of the final route, from the route step's metrics."""
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool):
        raise FlowError(f"detailed-route violation count missing or not a count: {value!r}")
    return value


def figures(work):
    work = Path(work)
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    try:
        text = (reports / "routed.rpt").read_text()
        metrics = json.loads((logs / "5_2_route.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(str(error)) from None
    result = routed(text)
    result["violations"] = violations(metrics)
    return result


def run(work, log):
    """The flow script in its own process group, so that a time-out stops its make and tools too,
    started once a core is free (isavex.cores)."""
    flow = cores.start([str(ROOT / "flow" / "run.sh"), str(work)], cores.FLOW, cwd=ROOT, stdout=log,
                       stderr=subprocess.STDOUT, start_new_session=True)
    try:
        code = flow.wait(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(flow.pid, signal.SIGTERM)
        flow.wait()
        raise FlowError(f"the flow took more than {TIMEOUT} s") from None
    if code != 0:
        raise FlowError(f"the flow stopped with exit code {code}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_flow"))
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / "flow.log", "w") as log:
            run(folder / "flow", log)
        found = figures(folder / "flow")
    except (OSError, FlowError) as error:
        print(f"logic_flow: {error}; see {folder / 'flow.log'}", file=sys.stderr)
        return 1
    order = ["setup_slack_ns", "hold_slack_ns", "violations", "logic_power_uw", "logic_cells", "logic_area_um2"]
    for name in order:
        value = found[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
