"""Time of each bench run, and the CPU time of a whole command.

A command bench counts its own CPU time from resource usage and prints it as cpu_s. A deck bench
has only ngspice's "Total analysis time", which is wall time in this build (ngspice's rusage gives
no CPU figure), so those rows are labelled wall."""

import argparse
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
COMMAND = re.compile(r"^cpu_s = ([0-9.eE+-]+)$", re.M)


def cpu_seconds():
    """CPU time of this process and of every child it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def times(folder):
    """(bench, corner, seconds, kind) for each run folder, kind 'cpu' or 'wall'; a command bench's own
    runs lie in folders below it."""
    rows = []
    for run in sorted(path for path in Path(folder).glob("spec/*/*") if path.is_dir()):
        command = run / "command.log"
        counted = COMMAND.findall(command.read_text(errors="replace")) if command.is_file() else []
        if counted:
            rows.append((run.parent.name, run.name, float(counted[-1]), "cpu"))
            continue
        logs = sorted(run.rglob("run.log"))
        found = [float(value) for log in logs for value in PATTERN.findall(log.read_text(errors="replace"))]
        rows.append((run.parent.name, run.name, sum(found) if found else None, "wall"))
    return rows


def timed(command):
    """Run a command; its exit code, wall seconds and the CPU seconds of every process it waited for."""
    before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    code = subprocess.run(command).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return code, time.monotonic() - start, cpu


def report(folder):
    rows = times(folder)
    if not rows:
        print(f"cputime: no run logs found in {folder}", file=sys.stderr)
        return 1
    print(f"{'bench':<20} {'corner':<24} {'seconds':>9}  kind")
    for bench, corner, seconds, kind in rows:
        print(f"{bench:<20} {corner:<24} {'not recorded' if seconds is None else f'{seconds:9.1f}'}  {kind}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/isavex", help="a sign-off run's output folder")
    parser.add_argument("--run", nargs=argparse.REMAINDER, help="run this command and print its wall and CPU time")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if args.run:
        code, wall, cpu = timed(args.run)
        print(f"cputime: {' '.join(args.run)} took {wall / 60:.1f} minutes of wall time and {cpu / 60:.1f} CPU-minutes (user and system time of every process it waited for), exit {code}")
        return code
    return report(args.folder)


if __name__ == "__main__":
    sys.exit(main())
