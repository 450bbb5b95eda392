"""Fixed-seed mismatch samples of the block benches, summarised against the plan's budgets."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "benches/blocks/mismatch.toml"
SAMPLES = 30

# figure: (statistic judged, its bound). The ota bound is what the 125 mV redundancy leaves
# after the comparator's 30 mV, divided by the residue's noise gain of about 2.4; the bias
# bound is a design margin, since the plan gives none.
BUDGETS = {
    "comparator_offset.offset_high_mv": ("worst", 30.0),
    "comparator_offset.offset_middle_mv": ("worst", 30.0),
    "comparator_offset.offset_low_mv": ("worst", 30.0),
    "mdac_ratio.ratio_p_pct": ("sigma", 0.12),
    "mdac_ratio.ratio_n_pct": ("sigma", 0.12),
    "ota_offset.offset_mv": ("worst", 40.0),
    "bias_spread.error_sh_pct": ("worst", 5.0),
    "bias_spread.error_one_pct": ("worst", 5.0),
    "bias_spread.error_two_pct": ("worst", 5.0),
}

LINE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def figures(log_text, names):
    """The last value printed under each wanted name; a name that is missing raises."""
    found = {}
    for name, value in LINE.findall(log_text):
        if name in names:
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


def summary(values):
    """Mean, sigma and the sample of largest magnitude, as (mean, sigma, worst, worst_index)."""
    if len(values) < 2:
        raise ValueError("at least two samples are needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    index = max(range(len(values)), key=lambda i: abs(values[i]))
    return mean, sigma, values[index], index


def collect(folder, bench, names, samples):
    """Values of each name over samples 1..N of one bench; failed samples are listed, not dropped."""
    values = {name: [] for name in names}
    failed = []
    for sample in range(1, samples + 1):
        log = Path(folder) / "spec" / bench / f"tt_sample_{sample}" / "run.log"
        try:
            found = figures(log.read_text(errors="replace"), names)
        except (OSError, ValueError) as error:
            failed.append((sample, str(error)))
            continue
        for name in names:
            values[name].append((sample, found[name]))
    return values, failed


def report(rows, failures):
    lines = [f"{'figure':<38} {'mean':>9} {'sigma':>9} {'worst':>9} {'seed':>5} {'budget':>13}  verdict"]
    for name, (mean, sigma, worst, seed, (statistic, bound)) in rows.items():
        judged = sigma if statistic == "sigma" else abs(worst)
        verdict = "within" if judged <= bound else "over"
        budget = f"{statistic} {bound:g}"
        lines.append(f"{name:<38} {mean:9.4f} {sigma:9.4f} {worst:9.4f} {seed:5d} {budget:>13}  {verdict}")
    for bench, sample, why in failures:
        lines.append(f"failed: {bench} seed {sample}: {why}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/mismatch")
    parser.add_argument("--only", nargs="*")
    parser.add_argument("--report", action="store_true", help="summarise runs already made, simulate nothing")
    args = parser.parse_args(argv)

    benches = {}
    for figure in BUDGETS:
        bench, name = figure.split(".")
        benches.setdefault(bench, []).append(name)
    if args.only:
        benches = {bench: names for bench, names in benches.items() if bench in args.only}

    rows, failures = {}, []
    for bench, names in benches.items():
        folder = Path(args.out) / bench
        command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", str(args.samples),
                   "-j", str(args.jobs), "--out", str(folder)]
        if not args.report:
            subprocess.run(command, check=False)
        values, failed = collect(folder, bench, names, args.samples)
        failures += [(bench, sample, why) for sample, why in failed]
        for name in names:
            pairs = values[name]
            if len(pairs) < 2:
                failures.append((bench, 0, f"{name}: fewer than two samples ran"))
                continue
            mean, sigma, worst, index = summary([value for _, value in pairs])
            rows[f"{bench}.{name}"] = (mean, sigma, worst, pairs[index][0], BUDGETS[f"{bench}.{name}"])

    text = report(rows, failures)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "summary.txt").write_text(text + "\n")
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
