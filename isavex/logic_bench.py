"""The logic's own bench: the self-checking testbench in Verilator and the reset test in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from isavex import cores, vectors
from isavex.cputime import cpu_seconds
from isavex.spice import ROOT

RTL = [ROOT / "rtl" / name for name in ("isavex_logic.sv", "isavex_sequencer.sv", "isavex_backend.sv")]
CHECKING_TB = ROOT / "rtl" / "tb" / "isavex_logic_tb.sv"
RESET_TB = ROOT / "rtl" / "tb" / "isavex_reset_tb.sv"
CHECKING_FIGURES = ("vectors", "codes_checked", "code_mismatches", "enable_mismatches")
RESET_FIGURES = ("reset_samples", "valid_codes", "unknown_outputs")
BUILD_TIMEOUT = 1800
RUN_TIMEOUT = 600

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")


class BenchError(RuntimeError):
    pass


def parse(text, names):
    """The named figures of a testbench's output, each a count printed exactly once before its
    closing line; raises BenchError on anything missing, repeated or not a count."""
    lines = text.splitlines()
    if "done" not in (line.strip() for line in lines):
        raise BenchError("the testbench did not reach its end")
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"missing from the output: {', '.join(missing)}")
    return found


def run(command, folder, log, timeout):
    try:
        code, out, err = cores.run(command, cores.SHORT, timeout, cwd=folder)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from error
    (folder / log).write_text(out + err)
    if code != 0:
        raise BenchError(f"{command[0]} exited with {code}; see {folder / log}")
    return out


def checking_bench(folder, rows):
    """Builds and runs the self-checking testbench on the vector file; returns its figures."""
    table = folder / "vectors.txt"
    vectors.write(table, rows)
    build = folder / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    binary = build / "isavex_logic_tb"
    run(["verilator", "--binary", "-j", "2", "--top-module", "isavex_logic_tb", "-Mdir", str(build), "-o", binary.name,
         str(CHECKING_TB), *map(str, RTL)], folder, "verilator_build.log", BUILD_TIMEOUT)
    if not binary.is_file():
        raise BenchError(f"verilator wrote no {binary}")
    figures = parse(run([str(binary), f"+vectors={table}"], folder, "checking.log", RUN_TIMEOUT), CHECKING_FIGURES)
    if figures["vectors"] != len(rows):
        raise BenchError(f"the testbench read {figures['vectors']} rows of {len(rows)}")
    if figures["codes_checked"] != len(rows):
        raise BenchError(f"the testbench checked {figures['codes_checked']} codes of {len(rows)}")
    return figures


def reset_test(folder):
    """Builds and runs the reset test in Icarus; returns its figures."""
    image = folder / "reset.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image), str(RESET_TB), *map(str, RTL)], folder, "iverilog.log", BUILD_TIMEOUT)
    figures = parse(run(["vvp", "-n", str(image)], folder, "reset.log", RUN_TIMEOUT), RESET_FIGURES)
    if figures["reset_samples"] == 0 or figures["valid_codes"] == 0:
        raise BenchError("the reset test sampled nothing after release")
    return figures


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        rows = vectors.rows()
        checked = checking_bench(folder, rows)
        reset = reset_test(folder)
    except (BenchError, OSError, ValueError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {checked['code_mismatches'] + checked['enable_mismatches']}")
    print(f"code_mismatches = {checked['code_mismatches']}")
    print(f"enable_mismatches = {checked['enable_mismatches']}")
    print(f"codes_checked = {checked['codes_checked']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
