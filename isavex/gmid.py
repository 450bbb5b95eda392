"""gm/ID tables of the kit's sg13_lv devices, swept in ngspice at 27 C and the typical corner."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from isavex import spice

LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 0.8, 1.0, 1.5, 2.0]
WIDTH_UM = 10.0
VDS = 0.4
QUANTITIES = ["ids", "gm", "gds", "cgg", "vth"]
COLUMNS = ["l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_ghz", "vth"]


def sweep(kind, length_um, folder):
    pmos = kind == "pmos"
    sign = -1 if pmos else 1
    device = f"n.xm.nsg13_lv_{kind}"
    supply = "vdd" if pmos else "0"
    deck = f"""
vdd vdd 0 1.2
vd d {supply} {sign * VDS}
vg g {supply} 0
xm d g {supply} {supply} sg13_lv_{kind} w={WIDTH_UM}u l={length_um}u
.control
save {' '.join(f'@{device}[{name}]' for name in QUANTITIES)}
dc vg 0 {sign * 1.2} {sign * 0.01}
wrdata table.txt {' '.join(f'@{device}[{name}]' for name in QUANTITIES)}
.endc
.end
"""
    spice.run(deck, folder, cells=False)
    data = np.loadtxt(Path(folder) / "table.txt")
    vgs = np.abs(data[:, 0])
    ids, gm, gds, cgg, vth = (np.abs(data[:, 2 * index + 1]) for index in range(len(QUANTITIES)))
    keep = ids > 1e-12
    return [
        dict(l_um=length_um, vgs=v, id_per_w=i / WIDTH_UM, gm_id=g / i, gm_gds=g / d, ft_ghz=g / (2 * np.pi * c) / 1e9, vth=t)
        for v, i, g, d, c, t in zip(vgs[keep], ids[keep], gm[keep], gds[keep], cgg[keep], vth[keep])
    ]


def lookup(table, length_um, gm_id):
    """Interpolate a row of a table at a length in it and a gm/ID (strong to weak inversion)."""
    rows = [row for row in table if abs(row["l_um"] - length_um) < 1e-9]
    if not rows:
        raise KeyError(f"no rows at L = {length_um} um")
    rows = [row for row in rows if row["vgs"] > 0.05]
    order = np.argsort([row["gm_id"] for row in rows])
    x = np.array([rows[index]["gm_id"] for index in order])
    return {key: float(np.interp(gm_id, x, [rows[index][key] for index in order])) for key in COLUMNS}


def read(path):
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for kind in ("nmos", "pmos"):
        rows = []
        for length in LENGTHS_UM:
            rows += sweep(kind, length, out / "runs" / f"{kind}_{length}")
        with open(out / f"{kind}.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=COLUMNS)
            writer.writeheader()
            for row in rows:
                writer.writerow({key: f"{row[key]:.6g}" for key in COLUMNS})
        print(f"{kind}: {len(rows)} points at {len(LENGTHS_UM)} lengths -> {out / (kind + '.csv')}")


if __name__ == "__main__":
    sys.exit(main())
