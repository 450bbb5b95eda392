import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

GRID = 0.005
PITCH = 0.42

# capacitor array, rows numbered from the top
MIM = 8.1
PX, PY = 11.3, 9.6
RING = 2.6
XA = 24.5
ROW_Y = {3: 20.4, 2: 30.0, 1: 39.6, 0: 49.2}
AXIS = 38.85
SIDE_OFFSET = 21.55

# switch rows and channels, in um outward from the array's edge on each side
TRACK0 = 0.3
DEVICE = 4.9
BUS = {"vrefn": 0.4, "vss": 1.0, "ina": 1.6, "node": 2.5, "inb": 3.4, "out": 4.0, "vdd": 4.6, "vrefp": 5.5}
OUTER_TRACK0 = 12.9
ROW_U = 24.6
UPPER_TRACK0 = 29.2
VCMI_U = 34.9
TOP_U = 36.5

WIDTH_TOTAL = 97.5
HEIGHT = AXIS + SIDE_OFFSET + TOP_U

# left channel
VSS_TRUNK, VDD_TRUNK = 1.0, 2.5
# each input pair lies between two vss lines, so that neither input sees the vdd trunk, and a vss
# line keeps the b inputs off the references
ANALOG_X = {"ina_p": 4.2, "ina_n": 4.9, "inb_p": 6.1, "inb_n": 6.8, "vrefp": 8.0, "vrefn": 8.7,
            "vcmi": 9.4}
SHIELD_X = {"shield_in": 3.6, "shield_ab": 5.5, "shield_ref": 7.4}
DIGITAL_X = {"sample": 12.0, "sample_e": 13.0, "amp": 14.0, "reset": 15.0, "sel_a": 16.0, "sel_b": 17.0,
             "exch": 18.0, "up": 19.0, "down": 20.0}
CHANNEL = ["take_a", "take_b", "amp_n", "amp_x", "l1a", "l2a", "l1b", "l2b", "short",
           "h1a", "h2a", "h1b", "h2b", "top",
           "take_a_b", "take_b_b", "amp_n_b", "amp_x_b", "l1a_b", "l2a_b", "l1b_b", "l2b_b"]
CHANNEL_X = {net: 12.0 + index * PITCH for index, net in enumerate(CHANNEL)}

# output reset on the axis, under the dummy column left of the array, whose plates shield it;
# each output reaches it on one metal3 column from its own row
X_OUT = 24.3
X_RESET_N = 25.3
X_RESET_P = 28.3
X_RESET_NTAP = 30.6
X_RESET_PTAP = 22.4
# the gate lines jog right over the devices, away from out_p's column
RESET_GATE = {"short": (2.9, 32.0), "short_b": (3.5, 32.6)}
RESET_TAKE = 0.75

# right side
X_VCMI = 93.2
X_TOP_DEVICE = 94.0
X_PTAP = 95.6
X_PIN_VIA = 96.8

UNITS = [("a1", 1), ("b1", 2), ("b2", 3), ("a2", 4)]
GATES = {
    "p": {"nmos": {"a1": "l1a", "a2": "l2a", "b1": "l1b", "b2": "l2b"},
          "pmos": {"a1": "h1a_b", "a2": "h2a_b", "b1": "h1b_b", "b2": "h2b_b"}},
    "n": {"nmos": {"a1": "h1a", "a2": "h2a", "b1": "h1b", "b2": "h2b"},
          "pmos": {"a1": "l1a_b", "a2": "l2a_b", "b1": "l1b_b", "b2": "l2b_b"}},
}
INNER_TRACKS = {
    "p": ["take_a", "take_b", "amp_n", "amp_x", "l1a", "l1b", "l2b", "l2a", "short"],
    "n": ["take_a", "take_b", "amp_n", "amp_x", "h1a", "h1b", "h2b", "h2a", "top"],
}
OUTER_TRACKS = {
    "p": ["take_a_b", "take_b_b", "amp_n_b", "amp_x_b", "h1a_b", "h2a_b", "h1b_b", "h2b_b", "short_b",
          "take_a", "take_b", "amp_n", "amp_x", "l1a", "l2a", "l1b", "l2b", "h1a", "h2a", "h1b", "h2b",
          "l1a_b", "l2a_b", "l1b_b", "l2b_b", "top", "short"],
    "n": ["take_a_b", "take_b_b", "amp_n_b", "amp_x_b", "l1a_b", "l1b_b", "l2b_b", "l2a_b"],
}
UPPER_TRACKS = ["sample", "sample_e", "amp", "reset", "sel_a", "sel_b", "exch", "up", "down",
                "up_b", "down_b", "amp_n", "amp_x"]

# logic row: instance, cell, pins as net names
LOGIC = [
    ("gsa", "and2", {"X": "take_a", "A": "sample", "B": "sel_a"}),
    ("gisa", "inv", {"Y": "take_a_b", "A": "take_a"}),
    ("gsb", "and2", {"X": "take_b", "A": "sample", "B": "sel_b"}),
    ("gisb", "inv", {"Y": "take_b_b", "A": "take_b"}),
    ("gtop", "or2", {"X": "top", "A": "sample_e", "B": "reset"}),
    ("gsh", "or2", {"X": "short", "A": "sample", "B": "reset"}),
    ("gish", "inv", {"Y": "short_b", "A": "short"}),
    ("gix", "inv", {"Y": "exch_b", "A": "exch"}),
    ("gan", "and2", {"X": "amp_n", "A": "amp", "B": "exch_b"}),
    ("gian", "inv", {"Y": "amp_n_b", "A": "amp_n"}),
    ("gax", "and2", {"X": "amp_x", "A": "amp", "B": "exch"}),
    ("giax", "inv", {"Y": "amp_x_b", "A": "amp_x"}),
    ("giu", "inv", {"Y": "up_b", "A": "up"}),
    ("gid", "inv", {"Y": "down_b", "A": "down"}),
    ("gh1a_b", "nand2", {"Y": "h1a_b", "A": "amp_x", "B": "down_b"}),
    ("gh1a", "inv", {"Y": "h1a", "A": "h1a_b"}),
    ("gl1a_b", "nand2", {"Y": "l1a_b", "A": "amp_x", "B": "down"}),
    ("gl1a", "inv", {"Y": "l1a", "A": "l1a_b"}),
    ("gl2a_b", "nand2", {"Y": "l2a_b", "A": "amp_x", "B": "up_b"}),
    ("gl2a", "inv", {"Y": "l2a", "A": "l2a_b"}),
    ("gh2a_b", "nand2", {"Y": "h2a_b", "A": "amp_x", "B": "up"}),
    ("gh2a", "inv", {"Y": "h2a", "A": "h2a_b"}),
    ("gh1b_b", "nand2", {"Y": "h1b_b", "A": "amp_n", "B": "down_b"}),
    ("gh1b", "inv", {"Y": "h1b", "A": "h1b_b"}),
    ("gl1b_b", "nand2", {"Y": "l1b_b", "A": "amp_n", "B": "down"}),
    ("gl1b", "inv", {"Y": "l1b", "A": "l1b_b"}),
    ("gl2b_b", "nand2", {"Y": "l2b_b", "A": "amp_n", "B": "up_b"}),
    ("gl2b", "inv", {"Y": "l2b", "A": "l2b_b"}),
    ("gh2b_b", "nand2", {"Y": "h2b_b", "A": "amp_n", "B": "up"}),
    ("gh2b", "inv", {"Y": "h2b", "A": "h2b_b"}),
]
CELL_WIDTH = {"inv": 1.44, "and2": 2.4, "or2": 2.4, "nand2": 1.92}
XL = 24.0

# pin access per cell: via1 point and the metal3 column it is carried to
ACCESS = {
    "inv": {"A": (0.47, 1.685, 0.47), "Y": (0.97, 1.0, 0.97)},
    "and2": {"A": (0.44, 0.68, 0.44), "B": (0.975, 1.65, 0.975), "X": (2.025, 2.8, 2.025)},
    "or2": {"A": (0.96, 1.695, 1.45), "B": (0.96, 2.39, 0.4), "X": (1.975, 2.8, 1.975)},
    "nand2": {"A": (1.435, 1.685, 1.435), "B": (0.475, 1.685, 0.475), "Y": (0.96, 2.8, 0.96)},
}
# an inverter output that feeds a jumper or the upper channel is taken higher on its pin
INV_HIGH = (0.97, 2.8, 0.97)
UP_OUTPUTS = {"amp_n", "amp_x", "up_b", "down_b"}
OUTPUTS = {"X", "Y"}
JUMPER_Y = 2.8

PORTS = ["ina_p", "ina_n", "inb_p", "inb_n", "sum_p", "sum_n", "out_p", "out_n", "vrefp", "vrefn", "vcmi",
         "sample", "sample_e", "amp", "reset", "sel_a", "sel_b", "exch", "up", "down", "vdd", "vss"]

# via pads that stay inside 0.2 um tracks at 0.42 um pitch (metal2 runs across, metal3 along)
LINE = {"m2": (0.17, 0.1), "m3": (0.1, 0.17)}
# on a gate strap the metal1 bar is the pad, and a wider one would reach the drain stripe
STRAP = {"m1": None, "m3": (0.1, 0.19)}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Sheet:
    """The block's own shapes, each tagged with its net so that shorts and spacing can be checked."""

    def __init__(self, cell):
        self.cell = cell
        self.tagged = []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        kit.rect(self.cell, layer, x0, y0, x1, y1)
        if net is not None:
            self.tagged.append((layer, x0, y0, x1, y1, net))

    def hwire(self, layer, x0, x1, y, net, width=0.2, end=0.15):
        x0, x1 = sorted((x0, x1))
        self.rect(layer, x0 - end, y - width / 2, x1 + end, y + width / 2, net)

    def vwire(self, layer, x, y0, y1, net, width=0.2, end=0.15):
        y0, y1 = sorted((y0, y1))
        self.rect(layer, x - width / 2, y0 - end, x + width / 2, y1 + end, net)

    def cut(self, layer, x, y, size=0.19):
        h = size / 2
        self.rect(layer, x - h, y - h, x + h, y + h)

    def via(self, x, y, lower, upper, net, pads=None):
        """Via stack with a pad on every metal; pads maps a metal to its half sizes, or None for no pad."""
        pads = pads or {}
        first, last = kit.METALS.index(lower), kit.METALS.index(upper)
        for metal in kit.METALS[first:last + 1]:
            if metal == "tm1":
                size = (0.82, 0.82)
            elif metal == "m5" and upper == "tm1":
                size = (0.31, 0.31)
            else:
                size = pads.get(metal, (kit.PAD[metal] / 2, kit.PAD[metal] / 2))
            if size is not None:
                self.rect(metal, x - size[0], y - size[1], x + size[0], y + size[1], net)
        for metal in kit.METALS[first:last]:
            self.cut(kit.CUTS[metal], x, y, kit.CUT[kit.CUTS[metal]])

    def conflicts(self):
        """Shapes of different nets on one metal that are closer than its spacing."""
        problems = []
        by_layer = {}
        for item in self.tagged:
            by_layer.setdefault(item[0], []).append(item)
        for layer, items in by_layer.items():
            space = kit.SPACE.get(layer, 0.0) - 1e-6
            items.sort(key=lambda item: item[1])
            for i, a in enumerate(items):
                for b in items[i + 1:]:
                    if b[1] > a[3] + space:
                        break
                    if a[5] == b[5]:
                        continue
                    if b[2] <= a[4] + space and a[2] <= b[4] + space:
                        problems.append((layer, a, b))
        return problems


def side_y(side, u):
    """Height of a point u um outward from the array edge on one side."""
    return AXIS + SIDE_OFFSET + u if side == "p" else AXIS - SIDE_OFFSET - u


def span(side, u0, u1):
    a, b = side_y(side, u0), side_y(side, u1)
    return min(a, b), max(a, b)


def draw(labels=False):
    devices = kit.Devices()
    cap = devices.cmim(MIM, MIM)
    tg_n = devices.nmos(4, 0.2, 2)
    tg_p = devices.pmos(8, 0.2, 2)
    dac_n = devices.nmos(2, 0.13, 1)
    dac_p = devices.pmos(4, 0.13, 2)
    top_n = devices.nmos(1, 0.13, 1)
    ptap = devices.ptap(1, 1)
    ntap = devices.ntap(1, 1)
    reset_tap = devices.ptap(1, 2.2)
    drawn = devices.make("mdac")

    cell = gdstk.Cell("mdac")
    sheet = Sheet(cell)
    place = lambda name, x, y: cell.add(gdstk.Reference(drawn[name], (snap(x), snap(y))))  # noqa: E731
    hwire, vwire, via, rect = sheet.hwire, sheet.vwire, sheet.via, sheet.rect

    # rails
    rect("m2", 0, 0, WIDTH_TOTAL, 1.0, "vss")
    rect("m2", 0, HEIGHT - 1.0, WIDTH_TOTAL, HEIGHT, "vdd")
    vwire("m3", VSS_TRUNK, 0.1, side_y("p", ROW_U) + 0.5, "vss", width=1.0, end=0)
    vwire("m3", VDD_TRUNK, side_y("n", DEVICE + BUS["vdd"]) - 0.5, HEIGHT - 0.1, "vdd", width=1.0, end=0)
    for dx in (-0.25, 0.25):
        sheet.cut("via2", VSS_TRUNK + dx, 0.5)
        sheet.cut("via2", VDD_TRUNK + dx, HEIGHT - 0.5)

    # capacitor array, a1 b1 b2 a2 on each side inside a ring of dummies
    def mim_box(row, col):
        x0, y0 = XA + col * PX, ROW_Y[row]
        return x0, y0, x0 + MIM, y0 + MIM

    for row in range(4):
        for col in range(6):
            place(cap, *mim_box(row, col)[:2])

    ring_x0, ring_x1 = XA - RING, XA + 5 * PX + MIM + RING
    ring_y0, ring_y1 = ROW_Y[3] - RING, ROW_Y[0] + MIM + RING
    rect("m5", ring_x0, ring_y1 - 2.0, ring_x1, ring_y1, "vss")
    rect("m5", ring_x0, ring_y0, ring_x1, ring_y0 + 2.0, "vss")
    rect("m5", ring_x0, ring_y0, ring_x0 + 2.0, ring_y1, "vss")
    rect("m5", ring_x1 - 2.0, ring_y0, ring_x1, ring_y1, "vss")

    # dummies: top plate shorted to the bottom plate on the ring, so LVS drops them
    for row in range(4):
        for col in range(6):
            if row in (1, 2) and col in (1, 2, 3, 4):
                continue
            x0, y0, x1, y1 = mim_box(row, col)
            if row == 0:
                vx, vy = (x0 + x1) / 2, y1 + 1.6
                rect("tm1", x0 + 0.27, y1 - 0.27, x1 - 0.27, vy + 0.63)
            elif row == 3:
                vx, vy = (x0 + x1) / 2, y0 - 1.6
                rect("tm1", x0 + 0.27, vy - 0.63, x1 - 0.27, y0 + 0.27)
            elif col == 0:
                vx, vy = x0 - 1.6, (y0 + y1) / 2
                rect("tm1", vx - 0.63, y0 + 0.27, x0 + 0.27, y1 - 0.27)
            else:
                vx, vy = x1 + 1.6, (y0 + y1) / 2
                rect("tm1", x1 - 0.27, y0 + 0.27, vx + 0.63, y1 - 0.27)
            sheet.cut("topvia1", vx, vy, 0.42)

    # ring to the vss trunk
    hwire("m5", VSS_TRUNK, ring_x0 + 1.0, AXIS, "vss", width=0.6, end=0.3)
    via(VSS_TRUNK, AXIS, "m3", "m5", "vss")

    # top plates, with a via to metal5 at both ends of the strip and the exit on the right
    sums = {"p": 1, "n": 2}
    for side, row in sums.items():
        net = "sum_" + side
        left, y0, _, y1 = mim_box(row, 1)
        right = mim_box(row, 4)[2]
        rect("tm1", left - 1.75, y0 + 0.27, right + 1.75, y1 - 0.27, net)
        yc = (y0 + y1) / 2
        for vx in (left - 1.12, right + 1.12):
            rect("m5", vx - 0.31, yc - 0.31, vx + 0.31, yc + 0.31, net)
            sheet.cut("topvia1", vx, yc, 0.42)
        sheet.cut("via4", right + 1.12, yc)
        xd = X_TOP_DEVICE + 0.66
        hwire("m4", right + 1.12, xd, yc, net, width=0.4, end=0.2)
        via(xd, yc, "m1", "m4", net)
        hwire("m3", xd, WIDTH_TOTAL, yc, net, width=0.4, end=0)

        # top plate switch with its gate away from the summing line
        sign = 1 if side == "p" else -1
        ya, yb = yc + sign * 1.2, yc + sign * 2.2
        place(top_n, X_TOP_DEVICE, min(ya, yb))
        strap = kit.gate_strap(cell, drawn[top_n], snap(X_TOP_DEVICE), snap(min(ya, yb)),
                               side="top" if side == "p" else "bottom")
        stripes = kit.stripes(drawn[top_n], snap(X_TOP_DEVICE), snap(min(ya, yb)))
        rect("m1", xd - 0.08, min(yc, ya), xd + 0.08, max(yc, ya), net)
        ym = (ya + yb) / 2
        hwire("m1", X_VCMI, stripes[0][0], ym, "vcmi", width=0.26, end=0.1)
        via(X_VCMI, ym, "m1", "m3", "vcmi")
        gx = (strap[0] + strap[1]) / 2
        via(gx, strap[2], "m1", "m3", "top", pads=STRAP)
        place(ptap, X_PTAP, ym - 0.5)
        via(X_PTAP + 0.5, ym, "m1", "m5", "vss")
        hwire("m5", ring_x1 - 1.0, X_PTAP + 0.5, ym, "vss", width=0.6, end=0.3)

    vcmi_y = side_y("p", VCMI_U)
    hwire("m4", ANALOG_X["vcmi"], X_VCMI, vcmi_y, "vcmi", width=0.4)
    via(ANALOG_X["vcmi"], vcmi_y, "m3", "m4", "vcmi")
    via(X_VCMI, vcmi_y, "m3", "m4", "vcmi")
    vwire("m3", X_VCMI, ROW_Y[2] + MIM / 2 - 1.7, vcmi_y, "vcmi", width=0.3)

    # switch rows
    track_reach = {}
    bus_reach = {}

    def need(side, band, net, x):
        key = (side, band, net)
        lo, hi = track_reach.get(key, (x, x))
        track_reach[key] = (min(lo, x), max(hi, x))

    def track_y(side, band, net):
        if band == "inner":
            return side_y(side, TRACK0 + INNER_TRACKS[side].index(net) * PITCH)
        return side_y(side, OUTER_TRACK0 + OUTER_TRACKS[side].index(net) * PITCH)

    def gate_drop(side, band, net, x, y):
        ty = track_y(side, band, net)
        via(x, y, "m1", "m3", net, pads=STRAP)
        vwire("m3", x, y, ty, net)
        via(x, ty, "m2", "m3", net, pads=LINE)
        need(side, band, net, x)

    def bus_y(side, name):
        return side_y(side, DEVICE + BUS[name])

    def bus_need(side, name, net, x):
        key = (side, name, net)
        lo, hi = bus_reach.get(key, (x, x))
        bus_reach[key] = (min(lo, x), max(hi, x))

    def mos(side, name, x, rel0, rel1, gate, buses=(None, None), nets=(None, None)):
        """One MOS between rel0 and rel1 above the row base; nmos gates face the array, pmos gates away."""
        y0, _ = span(side, DEVICE + rel0, DEVICE + rel1)
        place(name, x, y0)
        nmos = name.startswith("nmos")
        facing = "bottom" if (side == "p") == nmos else "top"
        strap = kit.gate_strap(cell, drawn[name], snap(x), snap(y0), side=facing)
        gate_drop(side, "inner" if nmos else "outer", gate, (strap[0] + strap[1]) / 2, strap[2])
        stripes = kit.stripes(drawn[name], snap(x), snap(y0))
        for index, (sx, _, _) in enumerate(stripes):
            if buses[index % 2] is not None:
                kit.stripe_via(cell, sx, snap(bus_y(side, buses[index % 2])))
                bus_need(side, buses[index % 2], nets[index % 2], sx)
        return stripes

    def tgate(side, x, source, drain, gate_n, gate_p, bus_s, bus_d):
        """Transmission gate: nmos and pmos in one column, stripes joined straight across."""
        mos(side, tg_n, x, 0, 2, gate_n)
        stripes = mos(side, tg_p, x, 3, 7, gate_p)
        y0, y1 = span(side, DEVICE, DEVICE + 7)
        for index, (sx, _, _) in enumerate(stripes):
            net, bus = (source, bus_s) if index % 2 == 0 else (drain, bus_d)
            rect("m1", sx - 0.08, y0, sx + 0.08, y1, net)
            kit.stripe_via(cell, sx, snap(bus_y(side, bus)))
            bus_need(side, bus, net, sx)

    taps = {"p": [], "n": []}
    for side in ("p", "n"):
        for unit, col in UNITS:
            node = side + unit
            x0, _, x1, _ = mim_box(1, col)
            xc = (x0 + x1) / 2
            amp = "amp_n" if unit.startswith("a") else "amp_x"

            # sample a, sample b, feedback, dac
            tgate(side, xc - 4.72, f"ina_{side}", node, "take_a", "take_a_b", "ina", "node")
            tgate(side, xc - 2.06, f"inb_{side}", node, "take_b", "take_b_b", "inb", "node")
            tgate(side, xc + 0.6, f"out_{side}", node, amp, amp + "_b", "out", "node")
            xd = xc + 3.26
            stripes = mos(side, dac_n, xd, 0, 2, GATES[side]["nmos"][unit], ("vrefn", "node"), ("vrefn", node))
            mos(side, dac_p, xd, 5, 7, GATES[side]["pmos"][unit], ("vrefp", None), ("vrefp", None))
            y0, y1 = span(side, DEVICE, DEVICE + 7)
            rect("m1", stripes[1][0] - 0.08, y0, stripes[1][0] + 0.08, y1, node)
            bus_need(side, "node", node, xc)

            # bottom plate route, under the dummy row
            ny = bus_y(side, "node")
            via(xc, ny, "m2", "m3", node, pads=LINE)
            edge_y = side_y(side, -0.2)
            vwire("m3", xc, ny, edge_y, node, width=0.3)
            via(xc, edge_y, "m3", "m4", node)
            _, my0, _, my1 = mim_box(1 if side == "p" else 2, col)
            plate_y = my1 + 0.3 if side == "p" else my0 - 0.3
            vwire("m4", xc, edge_y, plate_y, node, width=0.3)
            sheet.cut("via4", xc, plate_y)
            rect("m4", xc - 0.15, plate_y - 0.15, xc + 0.15, plate_y + 0.15, node)
            taps[side].append(xc + 5.58)

        x0, _, x1, _ = mim_box(0, 0)
        taps[side].append((x0 + x1) / 2)

        # body ties
        for tx in taps[side]:
            for tap, net in ((ptap, "vss"), (ntap, "vdd")):
                ty = bus_y(side, net)
                place(tap, tx - 0.5, ty - 0.5)
                sheet.cut("via1", tx, ty)
                rect("m2", tx - 0.19, ty - 0.15, tx + 0.19, ty + 0.15, net)
        wy0, wy1 = span(side, DEVICE + 2.69, DEVICE + 7.31)
        rect("nwell", min(taps[side]) - 0.8, wy0, max(taps[side]) + 0.8, wy1)

    # output reset: nmos and pmos side by side, centred on the axis, gates fed from the p row
    reset_n = AXIS - 1.0
    reset_p = AXIS - 2.0
    place(tg_n, X_RESET_N, reset_n)
    place(tg_p, X_RESET_P, reset_p)
    for name, x, y, gate, band in ((tg_n, X_RESET_N, reset_n, "short", "inner"),
                                   (tg_p, X_RESET_P, reset_p, "short_b", "outer")):
        strap = kit.gate_strap(cell, drawn[name], snap(x), snap(y), side="top")
        gx = (strap[0] + strap[1]) / 2
        jog, cx = RESET_GATE[gate]
        ty = track_y("p", band, gate)
        via(gx, strap[2], "m1", "m3", gate, pads=STRAP)
        vwire("m3", gx, strap[2], AXIS + jog, gate)
        via(gx, AXIS + jog, "m2", "m3", gate, pads=LINE)
        hwire("m2", gx, cx, AXIS + jog, gate)
        via(cx, AXIS + jog, "m2", "m3", gate, pads=LINE)
        vwire("m3", cx, AXIS + jog, ty, gate)
        via(cx, ty, "m2", "m3", gate, pads=LINE)
        need("p", band, gate, cx)
        for index, (sx, _, _) in enumerate(kit.stripes(drawn[name], snap(x), snap(y))):
            kit.stripe_via(cell, sx, AXIS + (RESET_TAKE if index % 2 == 0 else -RESET_TAKE))
    last = kit.stripes(drawn[tg_p], snap(X_RESET_P), snap(reset_p))[-1][0]
    for side, sign in (("p", 1), ("n", -1)):
        y = AXIS + sign * RESET_TAKE
        hwire("m2", X_OUT, last, y, "out_" + side, width=0.3, end=0.15)
        via(X_OUT, y, "m2", "m3", "out_" + side, pads=LINE)
        vwire("m3", X_OUT, y, bus_y(side, "out"), "out_" + side, width=0.3)
        via(X_OUT, bus_y(side, "out"), "m2", "m3", "out_" + side, pads=LINE)
        bus_need(side, "out", "out_" + side, X_OUT)
    place(reset_tap, X_RESET_PTAP, AXIS - 1.1)
    for sign in (1, -1):
        via(X_RESET_PTAP + 0.5, AXIS + sign * 0.6, "m1", "m5", "vss")
    place(ntap, X_RESET_NTAP, AXIS - 0.5)
    rect("nwell", X_RESET_P - 0.31, AXIS - 2.31, X_RESET_NTAP + 1.24, AXIS + 2.31)
    via(X_RESET_NTAP + 0.5, AXIS, "m1", "m4", "vdd")
    via(VDD_TRUNK, AXIS, "m3", "m4", "vdd")
    hwire("m4", VDD_TRUNK, X_RESET_NTAP + 0.5, AXIS, "vdd", width=0.3, end=0.15)

    # source buses
    analog = {("p", "ina", "ina_p"): "ina_p", ("n", "ina", "ina_n"): "ina_n",
              ("p", "inb", "inb_p"): "inb_p", ("n", "inb", "inb_n"): "inb_n",
              ("p", "vrefp", "vrefp"): "vrefp", ("n", "vrefp", "vrefp"): "vrefp",
              ("p", "vrefn", "vrefn"): "vrefn", ("n", "vrefn", "vrefn"): "vrefn"}
    for (side, bus, net), (lo, hi) in bus_reach.items():
        y = bus_y(side, bus)
        width = 0.2 if bus == "node" else 0.3
        if (side, bus, net) in analog:
            x = ANALOG_X[analog[(side, bus, net)]]
            lo = min(lo, x)
            via(x, y, "m2", "m3", net, pads=LINE)
        if net in ("out_p", "out_n"):
            hi = X_PIN_VIA
            via(X_PIN_VIA, y, "m2", "m3", net, pads=LINE)
            hwire("m3", X_PIN_VIA, WIDTH_TOTAL, y, net, width=0.4, end=0)
        hwire("m2", lo, hi, y, net, width=width, end=0.15)
    for side in ("p", "n"):
        tx = taps[side]
        for net, trunk in (("vss", VSS_TRUNK), ("vdd", VDD_TRUNK)):
            y = bus_y(side, net)
            hwire("m2", trunk, max(tx), y, net, width=0.3)
            sheet.cut("via2", trunk, y)

    # analog lines from the top edge
    lowest = {"ina_p": bus_y("p", "ina"), "ina_n": bus_y("n", "ina"), "inb_p": bus_y("p", "inb"),
              "inb_n": bus_y("n", "inb"), "vrefp": bus_y("n", "vrefp"), "vrefn": bus_y("n", "vrefn"),
              "vcmi": vcmi_y}
    # the p lines run on past their own buses to the n side, so that each pair has one length
    for net in ("ina_p", "inb_p"):
        lowest[net] = lowest[net.replace("_p", "_n")]
    for net, y in lowest.items():
        vwire("m3", ANALOG_X[net], y, HEIGHT, net, width=0.4, end=0)
        rect("m3", ANALOG_X[net] - 0.2, y - 0.15, ANALOG_X[net] + 0.2, y, net)
    bottom = min(lowest.values()) - 0.3
    for x in SHIELD_X.values():
        vwire("m3", x, bottom, HEIGHT, "vss", end=0)
        for side in ("p", "n"):
            via(x, bus_y(side, "vss"), "m2", "m3", "vss", pads=LINE)

    # logic row
    row_y = side_y("p", ROW_U)
    x = XL
    placed = []
    for instance, kind, nets in LOGIC:
        std = kit.stdcell(f"sg13g2_{kind}_1")
        cell.add(gdstk.Reference(std, (snap(x), snap(row_y))))
        placed.append((instance, kind, nets, x))
        x += CELL_WIDTH[kind]
    row_x1 = x
    for rail_y, net, trunk in ((row_y, "vss", VSS_TRUNK), (row_y + 3.78, "vdd", VDD_TRUNK)):
        rect("m1", trunk - 0.5, rail_y - 0.22, XL, rail_y + 0.22, net)
        for dx in (-0.25, 0.25):
            sheet.cut("via1", trunk + dx, rail_y)
            sheet.cut("via2", trunk + dx, rail_y)
        rect("m2", trunk - 0.5, rail_y - 0.2, trunk + 0.5, rail_y + 0.2, net)
    for strap_x in (XL + 0.3, row_x1 - 0.3):
        rect("m1", strap_x - 0.25, row_y + 3.78, strap_x + 0.25, HEIGHT - 0.1, "vdd")
        sheet.cut("via1", strap_x, HEIGHT - 0.5)

    # logic pins up to the channel above the row or down to the one below
    upper_reach = {}
    lower_nets = set(OUTER_TRACKS["p"])
    inputs = {net for _, _, nets in LOGIC for pin, net in nets.items() if pin not in OUTPUTS}
    sources = {}
    targets = {}
    for instance, kind, nets, x0 in placed:
        for pin, net in nets.items():
            output = pin in OUTPUTS
            goes_up = net in UPPER_TRACKS and (not output or net in UP_OUTPUTS)
            goes_down = output and net in lower_nets
            jumper = output and net in inputs and net not in UPPER_TRACKS
            access = ACCESS[kind][pin]
            if kind == "inv" and output and (goes_up or jumper):
                access = INV_HIGH
            xv, yv, x3 = access
            ax, ay, a3 = x0 + xv, row_y + yv, x0 + x3
            if jumper:
                sources[net] = (ax, ay)
            elif not output and not goes_up:
                targets[net] = (ax, ay)
            sheet.cut("via1", ax, ay)
            if not (goes_up or goes_down):
                rect("m2", ax - 0.19, ay - 0.19, ax + 0.19, ay + 0.19, net)
                continue
            rect("m2", min(ax, a3) - 0.19, ay - 0.19, max(ax, a3) + 0.19, ay + 0.19, net)
            sheet.cut("via2", a3, ay)
            rect("m3", a3 - 0.1, ay - 0.19, a3 + 0.1, ay + 0.19, net)
            if goes_up:
                ty = side_y("p", UPPER_TRACK0 + UPPER_TRACKS.index(net) * PITCH)
                vwire("m3", a3, ay, ty, net)
                via(a3, ty, "m2", "m3", net, pads=LINE)
                lo, hi = upper_reach.get(net, (a3, a3))
                upper_reach[net] = (min(lo, a3), max(hi, a3))
            if goes_down:
                ty = track_y("p", "outer", net)
                vwire("m3", a3, ay, ty, net)
                via(a3, ty, "m2", "m3", net, pads=LINE)
                need("p", "outer", net, a3)

    # jumpers from an output to the next cell's input
    for net, (tx, ty) in targets.items():
        sx, _ = sources[net]
        hwire("m2", sx, tx, row_y + JUMPER_Y, net, end=0.1)
        vwire("m2", tx, ty, row_y + JUMPER_Y, net, end=0.1)

    # digital pins and the upper channel
    for net, px in DIGITAL_X.items():
        ty = side_y("p", UPPER_TRACK0 + UPPER_TRACKS.index(net) * PITCH)
        vwire("m3", px, ty, HEIGHT, net, width=0.3, end=0)
        rect("m3", px - 0.15, ty - 0.15, px + 0.15, ty, net)
        via(px, ty, "m2", "m3", net, pads=LINE)
        lo, hi = upper_reach.get(net, (px, px))
        upper_reach[net] = (min(lo, px), max(hi, px))
    for net, (lo, hi) in upper_reach.items():
        ty = side_y("p", UPPER_TRACK0 + UPPER_TRACKS.index(net) * PITCH)
        hwire("m2", lo, hi, ty, net)

    # top plate switch gates
    for side in ("p", "n"):
        row = sums[side]
        _, y0, _, y1 = mim_box(row, 1)
        yc = (y0 + y1) / 2
        sign = 1 if side == "p" else -1
        strap_y = yc + sign * (2.2 + 0.33)
        gx = X_TOP_DEVICE + 0.405
        band = "outer" if side == "p" else "inner"
        ty = track_y(side, band, "top")
        vwire("m3", gx, strap_y, ty, "top")
        via(gx, ty, "m2", "m3", "top", pads=LINE)
        need(side, band, "top", gx)

    # control lines down the left channel
    for net, cx in CHANNEL_X.items():
        ends = [track_y("p", "outer", net)]
        if net in INNER_TRACKS["p"]:
            ends.append(track_y("p", "inner", net))
        if net in INNER_TRACKS["n"]:
            ends.append(track_y("n", "inner", net))
        if net in OUTER_TRACKS["n"]:
            ends.append(track_y("n", "outer", net))
        vwire("m3", cx, min(ends), max(ends), net)
        for ey in ends:
            via(cx, ey, "m2", "m3", net, pads=LINE)
        need("p", "outer", net, cx)
        for side, band in (("p", "inner"), ("n", "inner"), ("n", "outer")):
            if (side, band, net) in track_reach:
                need(side, band, net, cx)

    for (side, band, net), (lo, hi) in track_reach.items():
        hwire("m2", lo, hi, track_y(side, band, net), net)

    # ports
    pins = {}
    for net, px in list(ANALOG_X.items()) + list(DIGITAL_X.items()):
        pins[net] = ("m3", px, HEIGHT)
    for side in ("p", "n"):
        _, y0, _, y1 = mim_box(sums[side], 1)
        pins["sum_" + side] = ("m3", WIDTH_TOTAL, snap((y0 + y1) / 2))
        pins["out_" + side] = ("m3", WIDTH_TOTAL, snap(bus_y(side, "out")))
    pins["vdd"] = ("m2", 0.0, HEIGHT - 0.5)
    pins["vss"] = ("m2", 0.0, 0.5)
    assert sorted(pins) == sorted(PORTS)
    if labels:
        for net, (metal, px, py) in pins.items():
            if net in ("vdd", "vss"):
                px += 0.5
            kit.label(cell, net, metal, min(px, WIDTH_TOTAL - 0.1), min(py, HEIGHT - 0.1))

    conflicts = sheet.conflicts()
    if conflicts:
        raise RuntimeError(f"{len(conflicts)} shapes too close to another net, first {conflicts[0]}")
    return cell, pins


if __name__ == "__main__":
    top, _ = draw(labels=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out = kit.ROOT / "build/layout/mdac.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
