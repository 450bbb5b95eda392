"""Couplings of the extracted stage one that the two sides of the signal do not share.

Reads the flat netlist that the sign-off extracts (capacitance only) and prints each summing
node's coupling to each output, then every p/n pair of nets whose couplings to a third net
differ from their mirror images by more than the budget."""

import argparse
import re
import sys
from pathlib import Path

SUMMING = {"p": ("sum_p", "gate_p"), "n": ("sum_n", "gate_n")}
OUTPUTS = ("out_p", "out_n")
SUMMING_BUDGET = 0.1
PAIR_BUDGET = 0.5

# p and n in these names mark a reference or a bias, not a side of the signal
UNPAIRED = {"vrefp", "vrefn", "xota_vcp", "xota_vcn"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def lines(text):
    """Logical lines, with continuation lines joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read(path):
    """Capacitance in fF between each pair of nets, keyed by a sorted name pair, summed over elements;
    the subcircuit's ports are kept under the key None, so that a port without a capacitor still has
    its mirror found."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no extracted netlist {path}")
    text = path.read_text(errors="replace")
    logical = lines(text)
    headers = [line.split() for line in logical if line.lower().startswith(".subckt")]
    if not headers:
        raise NetlistError(f"{path}: no .subckt line")
    couplings = {}
    for line in logical:
        if not line[0] in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError(f"{path}: capacitor line too short: {line}")
        try:
            farads = value(fields[3])
        except ValueError:
            raise NetlistError(f"{path}: unreadable capacitance in: {line}") from None
        a, b = fields[1], fields[2]
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        couplings[key] = couplings.get(key, 0.0) + farads * 1e15
    if not couplings:
        raise NetlistError(f"{path}: no capacitor between two nets")
    couplings[None] = tuple(headers[0][2:])
    return couplings


def nets_of(couplings):
    """Every net that has a capacitor."""
    return {net for pair in couplings if pair is not None for net in pair}


def between(couplings, a, b):
    return couplings.get(tuple(sorted((a, b))), 0.0)


def swapped(token):
    """Names a token may mirror to: a bare p or n, or one at either end of the token."""
    flip = {"p": "n", "n": "p"}
    if token in flip:
        return [flip[token]]
    names = []
    if token[-1] in flip:
        names.append(token[:-1] + flip[token[-1]])
    if token[0] in flip:
        names.append(flip[token[0]] + token[1:])
    return names


def mirror(net, nets):
    """The net of the other side, found by swapping p and n in one part of the name; the net itself
    when none exists."""
    if net in UNPAIRED:
        return net
    tokens = net.split("_")
    for index in range(len(tokens) - 1, -1, -1):
        for token in swapped(tokens[index]) if tokens[index] else []:
            name = "_".join(tokens[:index] + [token] + tokens[index + 1:])
            if name != net and name in nets and name not in UNPAIRED:
                return name
    return net


def summing(couplings):
    """(side, output, fF to the output of the summing line, of the gate line, and of the node)."""
    rows = []
    for side, parts in SUMMING.items():
        for output in OUTPUTS:
            each = [between(couplings, part, output) for part in parts]
            rows.append((side, output, *each, sum(each)))
    return rows


def unequal(couplings, budget=PAIR_BUDGET):
    """(net, third net, fF, mirror net, mirror of the third, fF) for each p/n pair whose couplings to a
    third net and its mirror image differ by more than budget, largest difference first."""
    nets = nets_of(couplings)
    known = nets | set(couplings.get(None, ()))
    mirrors = {net: mirror(net, known) for net in nets}
    seen = set()
    rows = []
    for a in sorted(nets):
        image = mirrors[a]
        if image == a:
            continue
        for third in sorted(nets):
            if third in (a, image):
                continue
            other = mirrors[third]
            if other == a:
                continue
            key = frozenset([(a, third), (image, other)])
            if key in seen or frozenset([(third, a), (other, image)]) in seen:
                continue
            seen.add(key)
            here, there = between(couplings, a, third), between(couplings, image, other)
            if abs(here - there) > budget:
                rows.append((a, third, here, image, other, there) if here >= there
                            else (image, other, there, a, third, here))
    rows.sort(key=lambda row: row[5] - row[2])
    return rows


def report(couplings, out=None):
    out = out or sys.stdout
    print("summing node to output (fF)", file=out)
    print(f"{'node':6} {'output':7} {'sum':>7} {'gate':>7} {'node':>7}", file=out)
    for side, output, line, gate, node in summing(couplings):
        flag = "  over budget" if node >= SUMMING_BUDGET else ""
        print(f"{side:6} {output:7} {line:7.3f} {gate:7.3f} {node:7.3f}{flag}", file=out)
    rows = unequal(couplings)
    print(f"\np/n pairs whose couplings differ by more than {PAIR_BUDGET} fF: {len(rows)}", file=out)
    for a, third, here, image, other, there in rows:
        print(f"{a:>18} to {third:<18} {here:7.3f}   {image:>18} to {other:<18} {there:7.3f}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/stage_one.spice")
    args = parser.parse_args(argv)
    try:
        couplings = read(args.netlist)
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    report(couplings)
    return 0


if __name__ == "__main__":
    sys.exit(main())
