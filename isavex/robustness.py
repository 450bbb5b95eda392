"""The robustness set of the whole-converter transient: perturbed runs that must all finish.

Each run is a sign-off deck run through the plain kit runner, with its clock moved by a few
picoseconds or at another corner. A run passes when ngspice reaches the end of the transient."""

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor

from isavex import spice

ROOT = spice.ROOT
BENCHES = ROOT / "benches"


# the stage pair of the settling bench, edge windows included, with trapezoidal integration at the
# default tolerance, the setting that stopped in seven runs of seven before the windows
REPRODUCER_OPTIONS = ".options method=trap klu"


def one(job):
    name, deck, corner, clock_delay, options = job
    folder = ROOT / "build" / "robustness" / name
    try:
        log = spice.run(spice.body(deck, clock_delay, options), folder, corner, timeout=4 * 3600)
        passed, note = True, ""
    except (spice.SimulationError, OSError) as error:
        log, passed, note = "", False, str(error)
    except Exception as error:  # a time-out or anything else is a failure, never a pass
        log, passed, note = "", False, f"{type(error).__name__}: {error}"
    if not log and (folder / "run.log").exists():
        log = (folder / "run.log").read_text(errors="replace")
    cpu = sum(float(value) for value in re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.M))
    stop = re.findall(r"[Tt]imestep too small; time = ([0-9.eE+-]+)", log)
    return name, corner, clock_delay, passed, cpu, (f"stopped at {float(stop[0]) * 1e6:.4f} us" if stop and not passed else note)


def jobs(which, corners=None):
    """The longest runs first, so that the short ones fill the cores at the end."""
    found = []
    if "adc_ten" in which:
        for corner in corners or spice.corners():
            for piece in ("a", "b"):
                found.append((f"adc_ten_{piece}_{corner}", BENCHES / f"adc_ten_{piece}.sp", corner, 0.0, None))
    if "adc_dc" in which:
        for delay in (0, 7, 17, 29):
            found.append((f"adc_dc_{delay}ps", BENCHES / "adc_dc.sp", "tt", delay * 1e-12, None))
    if "reproducer" in which:
        for k in range(8):
            found.append((f"reproducer_{k * 5}ps", BENCHES / "stage_one_settle.sp", "tt", k * 5e-12, REPRODUCER_OPTIONS))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("which", nargs="*", default=["reproducer", "adc_dc", "adc_ten"])
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--corners", nargs="*", help="adc_ten at these corners only (default: every corner)")
    args = parser.parse_args(argv)
    todo = jobs(args.which, args.corners)
    if not todo:
        print("robustness: nothing to run", file=sys.stderr)
        return 1
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(one, todo))
    print(f"{'run':<24} {'corner':<10} {'clock ps':>8} {'result':<6} {'cpu s':>8}  note")
    for name, corner, delay, passed, cpu, note in results:
        print(f"{name:<24} {corner:<10} {delay * 1e12:8.0f} {'pass' if passed else 'FAIL':<6} {cpu:8.1f}  {note}")
    passes = sum(result[3] for result in results)
    print(f"robustness: {passes} of {len(results)} runs finished, {sum(r[4] for r in results) / 60:.1f} cpu minutes")
    return 0 if passes == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
