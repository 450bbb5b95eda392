import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

WIDTH = 15.6
CENTRE = WIDTH / 2
HEIGHT = 25.5
NAMES = {1: "hi", 0.03125: "mid", -1: "lo"}

# rows
N2 = 1.1           # latch and threshold nmos
P2 = 3.6           # cross-coupled and threshold pmos
PAIR = 5.55        # input pair and tail
NTAP = 8.2
P1 = 9.96          # switch pmos
N1 = 12.2          # switch nmos
ROW = 21.33        # standard cells

# columns of the left half
SWITCH = 1.0
CLEAR_DRIVE = 2.45
CLEAR_LATCH = 3.55
CROSS = 4.75
TOP_RESET = 6.40
PAIR_X = 4.58
INPUT = 4.65
MIDDLE = 5.7

# buses
Y_VREFN = 14.25
INN_PIN = 14.65
VREFP_PIN = 7.1
Y_SAMPLE = 14.8
Y_SAMPLEB = 15.35
Y_RESETB = 15.9
Y_RESET = 16.45
Y_VREFP = 11.8


def grid(value):
    return round(value / 0.005) * 0.005


def island(cell, x, y):
    """Metal5 island under a top plate strip, with a TopVia1 and a stack down to metal3. The strip is
    the TopMetal1 pad; kit.via's metal5 pad is smaller than the TopVia1 cut (TV1.c wants 0.1 around it)."""
    kit.via(cell, x, y, "m3", "m5")
    kit.rect(cell, "m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    kit.rect(cell, "topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def land(cell, x, y):
    """Metal3 down to a metal1 pin, with a narrow metal1 pad."""
    kit.stripe_via(cell, x, y)
    kit.via(cell, x, y, "m2", "m3")


def narrow_via(side, x, y):
    """Via2 with metal pads no wider than a wire, for a metal3 column beside another."""
    side.rect("m2", x - 0.1, y - 0.36, x + 0.1, y + 0.36)
    side.rect("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    side.rect("m3", x - 0.1, y - 0.36, x + 0.1, y + 0.36)


class Side:
    """Drawing on one half; the right half is the left one mirrored about the centre line."""

    def __init__(self, cell, mirror):
        self.cell = cell
        self.mirror = mirror

    def x(self, x):
        return WIDTH - x if self.mirror else x

    def rect(self, layer, x0, y0, x1, y1):
        kit.rect(self.cell, layer, self.x(x0), y0, self.x(x1), y1)

    def wire(self, layer, x0, y0, x1, y1, width=None):
        kit.wire(self.cell, layer, self.x(x0), y0, self.x(x1), y1, width)

    def via(self, x, y, lower, upper):
        kit.via(self.cell, self.x(x), y, lower, upper)

    def stripe_via(self, x, y):
        kit.stripe_via(self.cell, self.x(x), y)

    def place(self, device, x, y):
        if self.mirror:
            self.cell.add(gdstk.Reference(device, (WIDTH - x, y), rotation=math.pi, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(device, (x, y)))

    def strap(self, device, x, y, side="top"):
        scratch = gdstk.Cell("scratch")
        bar = kit.gate_strap(scratch, device, x, y, side)
        for polygon in scratch.polygons:
            if self.mirror:
                polygon.mirror((CENTRE, 0), (CENTRE, 1))
            self.cell.add(polygon)
        return bar


def sizes(th):
    fall = grid(math.sqrt((7.5 + 2.5 * th) / 1.5))
    rise = grid(math.sqrt((7.5 - 2.5 * th) / 1.5))
    return fall, rise


def capacitors(th):
    """MIM origins of the capacitors of the left half: input, outer and inner threshold capacitor,
    with the outer one always the larger, and the top plate strips' centres."""
    fall, rise = sizes(th)
    outer, inner = max(fall, rise), min(fall, rise)
    plate = grid(outer - 1.33)
    strip_outer, strip_inner = plate + 1.51, plate + 4.85
    outer_x = grid(strip_outer + 0.87 - outer)
    # the two bottom plates are wider than 0.39 um and run side by side, so they keep the wide-line space
    inner_x = grid(max(outer_x + outer + 2 * kit.MIM_PLATE + kit.WIDE_SPACE, strip_inner + 0.87 - inner))
    return {"plate": plate, "outer": (outer_x, outer), "inner": (inner_x, inner),
            "strips": (strip_outer, strip_inner), "outer_is_fall": fall >= rise}


def draw(th, labels=False):
    name = "comparator_" + NAMES[th] if th in NAMES else "comparator"
    top = gdstk.Cell(name)
    caps = capacitors(th)

    devices = kit.Devices()
    n_small = devices.nmos(0.5, 0.13)
    n_cross = devices.nmos(1, 0.13, 2)
    p_small = devices.pmos(0.5, 0.13)
    p_switch = devices.pmos(1, 0.13)
    p_cross = devices.pmos(2, 0.13, 2)
    p_pair = devices.pmos(4, 0.3, 2)
    p_tail = devices.pmos(4, 0.13, 2)
    p_lag = devices.pmos(0.3, 0.25)
    c_input = devices.cmim(5.16, 5.16)
    c_outer = devices.cmim(caps["outer"][1], caps["outer"][1])
    c_inner = devices.cmim(caps["inner"][1], caps["inner"][1])
    c_lag = devices.cmim(11.5, 11.5)
    ntap = devices.ntap(2.0, 1.0)
    ptap = devices.ptap(2.0, 0.3)
    ntap_small = devices.ntap(1.0, 1.0)
    cells = devices.make("comparator_" + NAMES.get(th, "default"))

    left, right = Side(top, False), Side(top, True)
    inner_strip = caps["strips"][1]

    # rails and wells
    kit.rect(top, "m1", 0, 0, WIDTH, 0.44)
    for x in (0.4, 2.9, 5.4, 7.9, 10.4, 12.9):
        top.add(gdstk.Reference(cells[ptap], (x, 0.07)))
    kit.rect(top, "nwell", 0.1, 3.29, WIDTH - 0.1, 11.27)
    kit.rect(top, "m1", 0.4, 8.45, WIDTH - 0.4, 8.95)
    kit.rect(top, "m1", 0, 0, 0.2, ROW + 0.22)
    kit.rect(top, "m1", WIDTH - 0.2, 0, WIDTH, ROW + 0.22)
    kit.rect(top, "m1", 0, ROW - 0.22, WIDTH, ROW + 0.22)
    kit.rect(top, "m1", 0, HEIGHT - 0.61, WIDTH, HEIGHT)
    for x in (0.5, 2.8, 6.8, 10.8, 13.1):
        top.add(gdstk.Reference(cells[ntap], (x, NTAP)))

    for side in (left, right):
        mirror = side.mirror

        # latch and threshold nmos
        for x, device in ((SWITCH, n_small), (CLEAR_DRIVE, n_small), (CLEAR_LATCH, n_small),
                          (CROSS, n_cross), (TOP_RESET, n_small)):
            side.place(cells[device], x, N2)
            side.strap(cells[device], x, N2)
        for x in (CLEAR_DRIVE + 0.66, CLEAR_LATCH + 0.15, CROSS + 0.15, CROSS + 1.17):
            side.rect("m1", x - 0.08, 0.3, x + 0.08, N2 + 0.1)

        # cross-coupled and threshold pmos, input pair
        side.place(cells[p_small], SWITCH, P2)
        side.place(cells[p_cross], CROSS, P2)
        side.place(cells[p_pair], PAIR_X, PAIR)
        side.strap(cells[p_small], SWITCH, P2, "bottom")
        side.strap(cells[p_cross], CROSS, P2, "bottom")
        side.strap(cells[p_pair], PAIR_X, PAIR)

        # cross-coupled gates
        side.rect("m1", 5.645, 1.93, 5.925, 3.27)

        # below (above on the right)
        side.stripe_via(CLEAR_LATCH + 0.66, 1.35)
        side.stripe_via(CROSS + 0.66, 1.35)
        side.stripe_via(CROSS + 0.66, 3.85)
        side.wire("m2", CLEAR_LATCH + 0.66, 1.35, CROSS + 0.66, 1.35)
        side.wire("m2", CROSS + 0.66, 1.35, CROSS + 0.66, 3.85)
        side.via(CLEAR_LATCH + 0.66, 1.35, "m2", "m3")
        side.wire("m3", CLEAR_LATCH + 0.66, 1.35, CLEAR_LATCH + 0.66, 20.9)
        side.via(CLEAR_LATCH + 0.66, 20.9, "m2", "m3")
        side.wire("m2", CLEAR_LATCH + 0.66, 20.9, 6.395, 20.9)
        side.via(6.395, 20.9, "m2", "m3")
        side.wire("m3", 6.395, 20.9, 6.395, ROW + 1.685)
        side.via(6.395, ROW + 1.685, "m1", "m3")

        # drive
        side.stripe_via(CLEAR_DRIVE + 0.15, 1.35)
        side.stripe_via(CROSS + 0.15, 4.35)
        side.stripe_via(CROSS + 1.17, 4.35)
        side.stripe_via(PAIR_X + 0.83, 5.8)
        side.wire("m2", CLEAR_DRIVE + 0.15, 1.35, CLEAR_DRIVE + 0.15, 4.35)
        side.wire("m2", CLEAR_DRIVE + 0.15, 4.35, CROSS + 1.17, 4.35)
        side.wire("m2", PAIR_X + 0.83, 4.35, PAIR_X + 0.83, 5.8)

        # tail
        side.stripe_via(PAIR_X + 0.15, 7.1)
        side.stripe_via(PAIR_X + 1.51, 7.1)
        side.wire("m2", PAIR_X + 0.15, 7.1, CENTRE, 7.1)

        # top plate: island under the inner strip, down to the pair's gate and the reset switch
        island(top, side.x(inner_strip), 4.42)
        side.wire("m3", inner_strip, 1.32, inner_strip, 7.88)
        # the strap itself is the metal1 pad: a square one would crowd the pair's stripes
        side.rect("via1", inner_strip - 0.095, 7.785, inner_strip + 0.095, 7.975)
        side.via(inner_strip, 7.88, "m2", "m3")
        side.rect("m1", 5.8, 7.75, inner_strip + 0.155, 8.01)
        side.via(TOP_RESET + 0.15, 1.32, "m1", "m3")
        side.rect("m3", inner_strip - 0.1, 1.13, TOP_RESET + 0.34, 1.51)

        # reset switch of the top plate
        side.via(6.705, 1.95, "m1", "m3")
        side.wire("m3", 6.705, 1.95, 6.705, Y_RESET)
        side.via(6.705, Y_RESET, "m2", "m3")

        # vrefn
        for x in (SWITCH + 0.15, TOP_RESET + 0.66):
            side.rect("m1", x - 0.08, 0.67, x + 0.08, N2 + 0.1)
            side.stripe_via(x, 0.8)
        side.wire("m2", SWITCH + 0.15, 0.8, CENTRE, 0.8)

        # threshold switches: fall on the left, rise on the right
        side.stripe_via(SWITCH + 0.66, 1.35)
        side.stripe_via(SWITCH + 0.66, 3.85)
        side.wire("m2", SWITCH + 0.66, 1.35, SWITCH + 0.66, 3.85)
        level = 2.45 if mirror else 1.75
        side.wire("m2", SWITCH + 0.15, level, SWITCH + 0.66, level)
        side.via(SWITCH + 0.15, level, "m2", "m4")
        side.stripe_via(SWITCH + 0.15, 3.85)
        # the high switch's gate leaves outwards, then turns up at 1.655
        side.rect("m1", 0.45, 3.14, SWITCH + 0.3, 3.40)
        side.via(0.6, 3.25, "m1", "m3")
        side.wire("m3", 0.6, 3.25, 0.6, 5.1)
        side.wire("m3", 0.6, 5.1, 1.655, 5.1)
        side.wire("m3", 1.655, 5.1, 1.655, Y_SAMPLEB if mirror else Y_RESETB)
        narrow_via(side, 1.655, Y_SAMPLEB if mirror else Y_RESETB)
        if not mirror:
            # fall_lo shares sample with the clearing switches
            side.rect("m1", SWITCH + 0.225, 1.8, CLEAR_LATCH + 0.585, 2.06)
        else:
            # rise_lo takes reset, which continues up to the sample nor
            side.rect("m1", CLEAR_DRIVE + 0.225, 1.8, CLEAR_LATCH + 0.585, 2.06)
            side.rect("m1", SWITCH + 0.225, 1.8, 2.28, 2.06)
            side.stripe_via(2.13, 1.95)
            side.rect("m2", 2.03, 1.55, 2.23, 2.3)
            narrow_via(side, 2.13, 1.95)
            side.wire("m3", 2.13, 1.95, 2.13, 22.5)
            narrow_via(side, 2.13, Y_RESET)
            side.via(2.13, 22.5, "m2", "m3")

        # sample for the clearing switches and the tail
        side.via(3.40, 1.95, "m1", "m3")
        side.wire("m3", 3.40, 1.95, 3.40, Y_SAMPLE)
        side.via(3.40, Y_SAMPLE, "m2", "m3")
        side.via(3.40, 5.22, "m1", "m3")
        side.rect("m1", 3.25, 5.09, CENTRE, 5.35)

        # input and middle switches
        for x in (INPUT, MIDDLE):
            side.place(cells[p_switch], x, P1)
            side.place(cells[n_small], x, N1)
            side.strap(cells[p_switch], x, P1, "bottom")
            side.strap(cells[n_small], x, N1)
            for stripe in (x + 0.15, x + 0.66):
                side.rect("m1", stripe - 0.08, P1 + 1.0, stripe + 0.08, N1)
        side.rect("m1", INPUT + 0.58, 10.9, MIDDLE + 0.23, 11.3)
        side.via(5.58, 11.1, "m1", "m5")
        side.stripe_via(INPUT + 0.15, 12.45)
        side.wire("m2", 1.1, 12.45, INPUT + 0.15, 12.45)
        side.stripe_via(MIDDLE + 0.66, 12.45)
        side.wire("m2", MIDDLE + 0.66, 12.45, CENTRE, 12.45)
        side.rect("m1", 3.25, 12.9, INPUT + 0.225, 13.16)
        side.via(3.40, 13.03, "m1", "m3")
        side.rect("m1", MIDDLE + 0.585, 12.9, 6.86, 13.16)
        side.via(6.705, 13.03, "m1", "m3")
        side.rect("m1", 2.65, 9.5, INPUT + 0.225, 9.76)
        side.via(2.8, 9.63, "m1", "m3")
        side.wire("m3", 2.8, 9.63, 2.8, Y_SAMPLEB)
        side.via(2.8, Y_SAMPLEB, "m2", "m3")
        side.rect("m1", MIDDLE + 0.585, 9.5, 7.40, 9.76)
        side.via(7.25, 9.63, "m1", "m3")
        side.wire("m3", 7.25, 9.63, 7.25, Y_RESETB)
        side.via(7.25, Y_RESETB, "m2", "m3")

    # vdd down the left edge to the tap row
    for y in (8.7, 17.55, HEIGHT - 0.45):
        land(top, 0.5, y)
    kit.wire(top, "m3", 0.5, 8.7, 0.5, HEIGHT - 0.45)
    # a vdd stub on the right edge, so that inn's column sees what inp's sees
    land(top, WIDTH - 0.35, HEIGHT - 0.45)
    kit.wire(top, "m3", WIDTH - 0.35, Y_VREFN + 0.55, WIDTH - 0.35, HEIGHT - 0.45)

    # tail
    top.add(gdstk.Reference(cells[p_tail], (CENTRE - 0.66, PAIR)))
    kit.gate_strap(top, cells[p_tail], CENTRE - 0.66, PAIR, "bottom")
    kit.stripe_via(top, CENTRE, 7.1)
    for x in (CENTRE - 0.51, CENTRE + 0.51):
        kit.rect(top, "m1", x - 0.08, PAIR + 2.0, x + 0.08, 8.5)

    # cross coupling
    for side, level in ((left, 2.45), (right, 2.95)):
        side.wire("m2", CROSS + 0.66, level, WIDTH - 5.82, level)
        side.stripe_via(WIDTH - 5.82, level)

    # vrefp: up from both high switches to a metal4 line under the input switches
    for x in (SWITCH + 0.15, WIDTH - SWITCH - 0.15):
        kit.wire(top, "m2", x, 3.85, x, 4.5)
        kit.via(top, x, 4.5, "m2", "m4")
        kit.wire(top, "m4", x, 4.5, x, Y_VREFP)
    kit.wire(top, "m4", SWITCH + 0.15, Y_VREFP, WIDTH - SWITCH - 0.15, Y_VREFP)

    # vrefn: down the right edge, with a stub up the left edge so that inp and inn see it alike
    for x, inner in ((WIDTH - 0.25, WIDTH - SWITCH - 0.15), (0.25, SWITCH + 0.15)):
        kit.wire(top, "m2", inner, 0.8, x, 0.8)
        kit.via(top, x, 0.8, "m2", "m4")
        kit.wire(top, "m4", x, 0.8, x, Y_VREFN)
    kit.via(top, WIDTH - 0.25, Y_VREFN, "m2", "m4")

    # capacitors
    plate = caps["plate"]
    for side in (left, right):
        side_cap = [(cells[c_input], plate + 0.6, 5.54)]
        outer_x, outer = caps["outer"]
        inner_x, inner = caps["inner"]
        side_cap.append((cells[c_outer], outer_x, 3.3 - outer))
        side_cap.append((cells[c_inner], inner_x, 3.3 - inner))
        for device, x, y in side_cap:
            side.place(device, x, y)
        for strip, size, device, origin in zip(caps["strips"], (outer, inner), (c_outer, c_inner),
                                                (outer_x, inner_x)):
            plate_tm1 = kit.shapes(cells[device], "tm1")[0]
            low, high = grid(strip - 0.82), grid(strip + 0.82)
            bottom = 3.3 - size + plate_tm1[1]
            side.rect("tm1", min(low, origin + plate_tm1[0]), bottom, max(high, origin + plate_tm1[2]),
                      min(max(3.3 - size + plate_tm1[3], bottom + 1.64), 3.25))
            side.rect("tm1", low, 3.3 - size + plate_tm1[1], high, 5.7)

    # threshold bottom plates: one line joins the left outer and right inner plates, the other the mirror
    outer_centre = grid(caps["outer"][0] + caps["outer"][1] / 2)
    inner_centre = grid(caps["inner"][0] + caps["inner"][1] / 2)
    # the left switch drives fall; fall sits outer left when it is the larger
    if caps["outer_is_fall"]:
        fall_ends, rise_ends = (outer_centre, WIDTH - inner_centre), (inner_centre, WIDTH - outer_centre)
    else:
        fall_ends, rise_ends = (inner_centre, WIDTH - outer_centre), (outer_centre, WIDTH - inner_centre)
    for (a, b), level, start in ((fall_ends, 1.75, SWITCH + 0.15), (rise_ends, 2.45, WIDTH - SWITCH - 0.15)):
        kit.wire(top, "m4", min(a, b, start), level, max(a, b, start), level)
        for x in (a, b):
            kit.via(top, x, level, "m4", "m5")

    # lag capacitor
    top.add(gdstk.Reference(cells[c_lag], (CENTRE - 5.75, 12.22)))

    # buses
    kit.wire(top, "m2", 0.25, Y_VREFN, WIDTH - 0.25, Y_VREFN)
    kit.wire(top, "m2", 3.40, Y_SAMPLE, WIDTH - 3.40, Y_SAMPLE)
    kit.wire(top, "m2", 2.8, Y_SAMPLEB, WIDTH - 1.655, Y_SAMPLEB)
    kit.wire(top, "m2", 1.655, Y_RESETB, WIDTH - 7.25, Y_RESETB)
    kit.wire(top, "m2", 2.65, Y_RESET, WIDTH - 2.13, Y_RESET)
    # inn leaves on its own half, clear of the lag capacitor's plate via
    kit.wire(top, "m2", WIDTH - 1.1, 12.45, INN_PIN, 12.45)
    kit.via(top, CENTRE, 12.45, "m2", "m4")

    # lag inverter
    top.add(gdstk.Reference(cells[p_lag], (1.75, 17.6)))
    top.add(gdstk.Reference(cells[n_small], (1.75, 19.1)))
    top.add(gdstk.Reference(cells[ntap_small], (0.3, 17.05)))
    kit.rect(top, "nwell", 0.06, 16.81, 3.0, 18.41)
    kit.gate_strap(top, cells[p_lag], 1.75, 17.6)
    kit.gate_strap(top, cells[n_small], 1.75, 19.1, "bottom")
    kit.rect(top, "m1", 1.44, 18.10, 2.40, 18.90)
    kit.via(top, 1.595, 18.5, "m1", "m3")
    kit.rect(top, "m1", 1.2, 17.6, 1.98, 17.9)
    kit.rect(top, "m1", 1.82, 19.5, 1.98, ROW)
    kit.stripe_via(top, 2.53, 17.75)
    kit.rect(top, "m1", 2.43, 17.3, 2.63, 17.9)
    kit.stripe_via(top, 2.41, 19.35)
    kit.wire(top, "m2", 2.53, 17.75, 2.53, 19.35)
    kit.wire(top, "m2", 2.41, 19.35, 3.465, 19.35)
    kit.via(top, 3.465, 19.35, "m2", "m3")
    kit.wire(top, "m3", 3.465, 19.35, 3.465, 24.84)
    land(top, 3.465, ROW + 1.685)
    island(top, 3.465, 24.84)
    kit.rect(top, "tm1", 3.465 - 0.82, 23.2, 3.465 + 0.82, HEIGHT - 0.03)

    # standard cells
    row = [("sg13g2_nor2_1", 1.08, False), ("sg13g2_inv_1", 3.0, False), ("sg13g2_inv_1", 4.44, False),
           ("sg13g2_nor2_1", 5.88, False), ("sg13g2_nor2_1", CENTRE + 1.92, True),
           ("sg13g2_nor2_1", 9.72, False), ("sg13g2_inv_1", 11.64, False)]
    library = {}
    for kind, x, flip in row:
        if kind not in library:
            library[kind] = kit.stdcell(kind)
        if flip:
            top.add(gdstk.Reference(library[kind], (x, ROW), rotation=math.pi, x_reflection=True))
        else:
            top.add(gdstk.Reference(library[kind], (x, ROW)))
    pin = ROW + 1.685

    # track: reset nor and the lag inverter
    land(top, 1.595, pin)
    kit.wire(top, "m3", 1.595, 18.5, 1.595, pin)
    kit.wire(top, "m2", 1.595, pin, 1.595, 24.85)
    kit.wire(top, "m2", 1.595, 24.85, 8.6, 24.85)

    # lag into the reset nor
    kit.stripe_via(top, 3.97, 23.55)
    kit.wire(top, "m2", 2.49, 23.55, 3.97, 23.55)
    kit.wire(top, "m2", 2.49, pin, 2.49, 23.55)
    kit.stripe_via(top, 2.49, pin)

    # reset
    kit.stripe_via(top, 2.035, 22.3)
    kit.wire(top, "m2", 2.035, 22.3, 4.91, 22.3)
    kit.wire(top, "m2", 4.91, 22.3, 4.91, pin)
    kit.stripe_via(top, 4.91, pin)
    kit.rect(top, "m2", 1.935, 22.11, 2.84, 22.49)
    kit.via(top, 2.65, 22.3, "m2", "m3")
    kit.wire(top, "m3", 2.65, Y_RESET, 2.65, 22.3)
    kit.via(top, 2.65, Y_RESET, "m2", "m3")
    kit.wire(top, "m2", 11.135, 22.5, WIDTH - 2.13, 22.5)
    kit.wire(top, "m2", 11.135, 22.5, 11.135, pin)
    kit.stripe_via(top, 11.135, pin)

    # resetb
    kit.stripe_via(top, 5.41, 23.6)
    kit.via(top, 5.41, 23.6, "m2", "m3")
    kit.wire(top, "m3", 5.41, Y_RESETB, 5.41, 23.6)
    kit.via(top, 5.41, Y_RESETB, "m2", "m3")

    # sample into the sampleb inverter
    kit.stripe_via(top, 11.13, 24.2)
    kit.wire(top, "m2", 11.13, 24.2, WIDTH - 3.40, 24.2)
    kit.wire(top, "m3", WIDTH - 3.40, Y_SAMPLE, WIDTH - 3.40, 24.2)
    kit.via(top, WIDTH - 3.40, 24.2, "m2", "m3")
    land(top, WIDTH - 3.40, pin)

    # sampleb
    kit.stripe_via(top, 12.61, 23.6)
    kit.wire(top, "m2", 12.61, 23.6, WIDTH - 2.8, 23.6)
    kit.wire(top, "m3", WIDTH - 2.8, Y_SAMPLEB, WIDTH - 2.8, 23.6)
    kit.via(top, WIDTH - 2.8, 23.6, "m2", "m3")

    # output latch
    kit.stripe_via(top, 6.9, 22.0)
    kit.wire(top, "m2", 6.9, 22.0, 10.9, 22.0)
    kit.wire(top, "m2", 8.6, 22.0, 8.6, pin)
    kit.rect(top, "m2", 8.21, pin - 0.145, 8.7, pin + 0.145)
    kit.stripe_via(top, 8.31, pin)
    kit.stripe_via(top, 8.31, 23.7)
    kit.wire(top, "m2", 7.29, 23.7, 11.6, 23.7)
    kit.wire(top, "m2", 7.29, pin, 7.29, 23.7)
    kit.stripe_via(top, 7.29, pin)

    # lag capacitor bottom plate
    kit.via(top, 14.1, ROW, "m1", "m5")

    # pins: metal3 stubs at the top edge, metal4 down to their nets
    drops = {"inp": (1.1, 12.45, "m2"), "inn": (INN_PIN, 12.45, "m2"), "vrefp": (VREFP_PIN, Y_VREFP, "m4"),
             "vrefn": (5.5, Y_VREFN, "m2"), "vcm": (CENTRE, 12.45, "m2"), "track": (8.6, 24.85, "m2"),
             "strobe": (10.235, pin, "m1"), "outp": (10.9, 22.0, "m2"), "outn": (11.6, 23.7, "m2")}
    pins = {}
    for port, (x, y, metal) in drops.items():
        kit.rect(top, "m3", x - 0.1, HEIGHT - 0.45, x + 0.1, HEIGHT)
        kit.via(top, x, HEIGHT - 0.23, "m3", "m4")
        kit.wire(top, "m4", x, y, x, HEIGHT - 0.23)
        if metal != "m4":
            kit.via(top, x, y, metal, "m4")
        if HEIGHT - y < 1.0:
            for metal in ("m3", "m4"):
                kit.rect(top, metal, x - 0.19, y - 0.19, x + 0.19, HEIGHT if metal == "m3" else HEIGHT - 0.04)
        pins[port] = ("m3", x, HEIGHT)
        if labels:
            kit.label(top, port, "m3", x, HEIGHT - 0.1)
    pins["vdd"] = ("m1", 0.0, HEIGHT - 0.3)
    pins["vss"] = ("m1", 0.0, 0.22)
    if labels:
        kit.label(top, "vdd", "m1", CENTRE, HEIGHT - 0.3)
        kit.label(top, "vss", "m1", CENTRE, 0.22)
    return top, pins


def write(th=0, path=None):
    cell, pins = draw(th, labels=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = path or kit.ROOT / "build/layout/comparator.gds"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return pins


if __name__ == "__main__":
    write()
