import json
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1"}

# smallest wire and pad on each metal that keeps width, enclosure and area rules
WIDTH = {"m1": 0.16, "m2": 0.2, "m3": 0.2, "m4": 0.2, "m5": 0.2, "tm1": 1.64}
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64}
# space beside a metal2 to metal5 line wider than 0.39 um over a run of more than 1.0 um (the kit's
# layout rules, metal(n) table, rule Mn.e)
WIDE_SPACE = 0.24
# a cmim bottom plate (metal5) reaches this far past its MIM on every side
MIM_PLATE = 0.6
PAD = {"m1": 0.31, "m2": 0.38, "m3": 0.38, "m4": 0.38, "m5": 0.38, "tm1": 1.64}
CUT = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42}


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def wire(cell, layer, x0, y0, x1, y1, width=None):
    """Straight wire between two points on one axis, centred on them, ends squared past the points."""
    half = (width or WIDTH[layer]) / 2
    if x0 == x1:
        rect(cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    elif y0 == y1:
        rect(cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    else:
        raise ValueError("wire must be horizontal or vertical")


def via(cell, x, y, lower, upper):
    """Via stack centred at (x, y) from metal lower to metal upper, with a pad on every metal between."""
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        pad = PAD[metal]
        if metal == "m5" and upper == "tm1":
            pad = 0.62
        half = pad / 2
        rect(cell, metal, x - half, y - half, x + half, y + half)
    for metal in METALS[first:last]:
        half = CUT[CUTS[metal]] / 2
        rect(cell, CUTS[metal], x - half, y - half, x + half, y + half)


def label(cell, text, metal, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYER[metal][0], texttype=25))


def shapes(cell, layer):
    """Bounding boxes of one layer's polygons in a device cell, left to right."""
    number, datatype = LAYER[layer]
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)]
    return sorted(set((round(a[0], 3), round(a[1], 3), round(b[0], 3), round(b[1], 3)) for a, b in boxes))


class Devices:
    """Kit PCells drawn once each by KLayout, then placed by gdstk."""

    def __init__(self, folder="build/layout/devices"):
        self.folder = ROOT / folder
        self.specs = {}

    def _add(self, name, pcell, params):
        self.specs[name] = [pcell, {key: str(value) for key, value in params.items()}]
        return name

    def nmos(self, w, l, ng=1):
        return self._add(f"nmos_w{w}_l{l}_ng{ng}", "nmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng})

    def pmos(self, w, l, ng=1):
        return self._add(f"pmos_w{w}_l{l}_ng{ng}", "pmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng})

    def cmim(self, w, l):
        return self._add(f"cmim_w{w}_l{l}", "cmim", {"w": f"{w}u", "l": f"{l}u"})

    def rppd(self, w, l):
        return self._add(f"rppd_w{w}_l{l}", "rppd", {"w": f"{w}u", "l": f"{l}u"})

    def ptap(self, w, l):
        return self._add(f"ptap_w{w}_l{l}", "ptap1", {"w": f"{w}u", "l": f"{l}u"})

    def ntap(self, w, l):
        return self._add(f"ntap_w{w}_l{l}", "ntap1", {"w": f"{w}u", "l": f"{l}u"})

    def make(self, tag):
        """Draw every device asked for so far; returns {name: gdstk cell}."""
        self.folder.mkdir(parents=True, exist_ok=True)
        spec = self.folder / f"{tag}.json"
        out = self.folder / f"{tag}.gds"
        spec.write_text(json.dumps(self.specs, indent=1))
        # the kit's pcell library writes and then deletes one fixed file in the temporary folder,
        # so two layouts drawn at once (planted faults in copies) would remove each other's
        with tempfile.TemporaryDirectory() as private:
            env = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech/klayout"), TMPDIR=private)
            subprocess.run(["klayout", "-zz", "-rd", f"spec={spec}", "-rd", f"out={out}",
                            "-r", str(ROOT / "layout/pcells.py")], check=True, env=env)
        return {cell.name: cell for cell in gdstk.read_gds(str(out)).cells if cell.name in self.specs}


def stdcell(name):
    """A kit standard cell, flattened, without its labels and pin shapes."""
    library = gdstk.read_gds(str(STDCELLS))
    cell = next(c for c in library.cells if c.name == name).copy(name)
    cell.flatten()
    cell.remove(*[p for p in cell.polygons if p.datatype == 2], *cell.labels)
    return cell


def gate_strap(cell, device, x, y, side="top"):
    """Join every gate finger of a placed MOS with a poly bar and contacts; returns the metal1 bar's
    centre line (x0, x1, yc). The bar clears the source and drain stripes by 0.2 um."""
    fingers = shapes(device, "poly")
    active = max(b[3] for b in shapes(device, "activ"))
    bottom = min(b[1] for b in shapes(device, "activ"))
    left, right = fingers[0][0], fingers[-1][2]
    centre = (left + right) / 2
    cuts = [(f[0] + f[2]) / 2 for f in fingers] if len(fingers) > 1 else [centre]
    left, right = min(left, cuts[0] - 0.15), max(right, cuts[-1] + 0.15)
    if side == "top":
        p0, p1 = active + 0.18, active + 0.48
    else:
        p0, p1 = bottom - 0.48, bottom - 0.18
    rect(cell, "poly", x + left, y + p0, x + right, y + p1)
    for finger in fingers:
        if side == "top":
            rect(cell, "poly", x + finger[0], y + finger[3], x + finger[2], y + p0)
        else:
            rect(cell, "poly", x + finger[0], y + p1, x + finger[2], y + finger[1])
    for c in cuts:
        rect(cell, "cont", x + c - 0.08, y + p0 + 0.07, x + c + 0.08, y + p0 + 0.23)
    rect(cell, "m1", x + min(cuts[0] - 0.18, left), y + p0 + 0.02, x + max(cuts[-1] + 0.18, right), y + p0 + 0.28)
    return x + min(cuts[0] - 0.18, left), x + max(cuts[-1] + 0.18, right), y + p0 + 0.15


def stripes(device, x=0, y=0):
    """Metal1 source and drain stripes of a placed MOS as (x centre, y0, y1), left to right;
    even indices are sources, odd are drains."""
    return [((b[0] + b[2]) / 2 + x, b[1] + y, b[3] + y) for b in shapes(device, "m1")]


def stripe_via(cell, x, y):
    """Via1 on a 0.16 um metal1 stripe, widened locally, with a metal2 pad."""
    rect(cell, "m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "m2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
