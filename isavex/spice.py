"""Plain ngspice runs on the kit, outside the sign-off, for block design and the gm/ID tables."""

import os
import re
import shutil
import tomllib
from pathlib import Path

from isavex import cores

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "isavex.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

SECTIONS = {
    "process": ("cornerMOSlv.lib", "mos_{}", {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}),
    "res": ("cornerRES.lib", "res_{}", {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}),
    "cap": ("cornerCAP.lib", "cap_{}", {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}),
}


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(corner_name="tt"):
    corner = corners()[corner_name]
    lines = [f"* {corner_name}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C"]
    for key, (library, section, names) in SECTIONS.items():
        value = corner.get(key, "tt" if key == "process" else "typ")
        lines.append(f".lib {MODELS / library} {section.format(names[value])}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted((KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    return "\n".join(["set num_threads=1", "set ngbehavior=hsa"] + [f"osdi '{path}'" for path in osdi]) + "\n"


def cell_files():
    return sorted((ROOT / "cells").glob("*.sp"))


def run(deck, folder, corner="tt", cells=True, timeout=1800):
    """Run a deck body (no title, no models) at a corner; return the log text."""
    includes = [f".include {STDCELL}"]
    if cells:
        includes += [f".include {path}" for path in cell_files()]
    return run_text("* isavex run\n" + header(corner) + "\n".join(includes) + "\n" + deck, folder, timeout)


def run_text(text, folder, timeout=1800, priority=cores.BLOCKS):
    """Run a whole deck in a fresh folder, one thread, once a core is free (isavex.cores); return
    the log text. The time-out counts from the start of the simulation."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(spiceinit())
    code, out, err = cores.run(["ngspice", "-b", "run.sp"], priority, timeout, cwd=folder)
    log = out + err
    (folder / "run.log").write_text(log)
    if code != 0 or re.search(r"^Error|simulation\(s\) aborted|Timestep too small|failed to load", log, re.M):
        raise SimulationError(f"ngspice failed in {folder}; see run.log")
    return log


def lines_of(path, cells=False):
    """A bench file's lines, with its local includes read in place and the cells left out, or with
    the cells' includes kept by absolute path where asked."""
    out = []
    for line in Path(path).read_text().splitlines():
        include = re.match(r"^\.include\s+(\S+)", line)
        if include and include.group(1).startswith("../cells/"):
            if cells:
                out.append(f".include {(Path(path).parent / include.group(1)).resolve()}")
            continue
        out += lines_of((Path(path).parent / include.group(1)).resolve(), cells) if include else [line]
    return out


def body(deck, clock_delay=None, options=None, cells=False):
    """A sign-off deck without its title and cells, the project root resolved; the clock moved and
    the options line replaced where asked. With cells, the deck's own cell includes stay, after
    the sign-off's netlist, so that they add only the cells that the netlist lacks (ngspice keeps
    the first definition of a subcircuit)."""
    out = []
    for line in lines_of(deck, cells)[1:]:
        if clock_delay is not None and line.startswith(".param clock_delay="):
            line = f".param clock_delay={clock_delay:g}"
        if options is not None and line.startswith(".options"):
            line = options
        out.append(line.replace("$ROOT", str(ROOT)))
    text = "\n".join(out) + "\n"
    if clock_delay is not None and ".param clock_delay=" not in text:
        raise ValueError(f"{Path(deck).name} has no clock_delay parameter")
    return text


def figures(log):
    """The 'name = number' lines of a log."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="Run a block deck (no title, no models) at a corner, with every cell included.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder (default build/runs/DECK.CORNER)")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    folder = Path(args.out or ROOT / "build" / "runs" / f"{deck.stem}.{args.corner}")
    try:
        log = run(deck.read_text(), folder, args.corner)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures(log).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
