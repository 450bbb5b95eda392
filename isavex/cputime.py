"""CPU time of each bench run: a command bench's own count where it prints one, otherwise
ngspice's own count in the sign-off's run logs."""

import re
import resource
import sys
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
COMMAND = re.compile(r"^cpu_s = ([0-9.eE+-]+)$", re.M)


def cpu_seconds():
    """CPU time of this process and of every child it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def times(folder):
    """(bench, corner, seconds) for each run folder; a command bench's own runs lie in folders below it."""
    rows = []
    for run in sorted(path for path in Path(folder).glob("spec/*/*") if path.is_dir()):
        command = run / "command.log"
        counted = COMMAND.findall(command.read_text(errors="replace")) if command.is_file() else []
        if counted:
            rows.append((run.parent.name, run.name, float(counted[-1])))
            continue
        logs = sorted(run.rglob("run.log"))
        found = [float(value) for log in logs for value in PATTERN.findall(log.read_text(errors="replace"))]
        rows.append((run.parent.name, run.name, sum(found) if found else None))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    rows = times(argv[0] if argv else "build/signoff/isavex")
    if not rows:
        print("cputime: no run logs found", file=sys.stderr)
        return 1
    print(f"{'bench':<20} {'corner':<24} cpu s")
    for bench, corner, seconds in rows:
        print(f"{bench:<20} {corner:<24} {'not recorded' if seconds is None else f'{seconds:.1f}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
