"""CPU time of each bench run, from ngspice's own count in the sign-off's run logs."""

import re
import sys
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def times(folder):
    rows = []
    for log in sorted(Path(folder).glob("spec/*/*/run.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        found = [float(value) for value in PATTERN.findall(log.read_text(errors="replace"))]
        rows.append((bench, corner, sum(found) if found else None))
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
