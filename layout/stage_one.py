import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import comparator  # noqa: E402
import kit  # noqa: E402
import mdac  # noqa: E402
import ota  # noqa: E402
from mdac import Sheet  # noqa: E402

# bottom strap and block heights
STRAP = (0.0, 1.0)
OTA_Y = 1.35

# side channel between the mdac and the rotated ota, x of each vertical line
SIDE_VSS = 98.0
SHIELDS = (99.0, 100.2)
SUM_X = 99.6
# each output runs from its amplifier pin across the axis to its own side of the mdac, between vss
# columns, so the two are mirror images of equal length
OUTPUT_X = {"out_p": 101.0, "out_n": 102.6}
COLUMN_SHIELDS = (101.8, 103.4)
# vcm runs next to the amplifier, where the n-side miller capacitor's plate comes within 1.5 um of
# the column; ph2 there coupled 0.6 fF into firstn and next to nothing into firstp
COLUMN_X = {"cms": 104.2, "cmg": 105.0, "ib": 105.8, "ph2": 106.6, "ph1": 107.4, "vcm": 108.2}
OTA_X = 109.2
DOWN = ["cms", "cmg", "ib"]
UP = ["vcm", "ph1", "ph2"]
# each summing line and its ota gate end 0.4 um apart on one metal4 column, where the level
# above joins them; the ports are separate so that a bench can break the loop there
SUM_END, GATE_END = 2.05, 1.65

# top channel, tracks numbered from the mdac upwards
PITCH = 0.5
TRACK0 = 0.8
# vss tracks on both sides of each input pair, and between the b inputs and the references
TRACKS = ["vcmi", "exch", "ph2", "ph1", "reset_en", "amp", "reset", "ph2e", "strobe", "sel_a", "sel_b",
          "hi", "mid", "lo", "down", "shield_in", "ina_p", "ina_n", "shield_ab", "inb_p", "inb_n", "shield_ref",
          "vcm", "vrefp", "vrefn", "shield_low", "comp_p", "comp_n", "shield_high"]
LEFT_PORTS = {"ina_p", "ina_n", "inb_p", "inb_n", "vrefp", "vrefn", "vcm", "vcmi", "ph1", "ph2", "ph2e",
              "reset_en", "sel_a", "exch", "hi", "mid", "lo"}
STUB_TRACK = {"ph1e": "amp"}
MDAC_NETS = {"sample": "ph2", "sample_e": "ph2e", "up": "hi"}
ANALOG = {"ina_p", "ina_n", "inb_p", "inb_n", "vrefp", "vrefn", "vcmi"}
VSS_X = 1.0

# row above the channel: gating cells, input select, comparators
ROW_LEFT = 21.8
GATE_X = 22.5
SWITCH_X = 35.2
COMPARATOR_X = {"hi": 46.0, "mid": 62.8, "lo": 79.6}
THRESHOLD = {"hi": 1, "mid": 0.03125, "lo": -1}
VDD_DROPS = (21.8, 62.2, 79.0, 95.6)
ROW_RIGHT = 96.0
# kit cells upside down, with their rails on the comparators' vdd rail and phase-cell vss rail
CELL_VDD = 0.39
CELL_VSS = 4.17
GATES = [
    ("greset", "and2", {"A": "ph1", "B": "reset_en", "X": "reset"}),
    ("greset_b", "inv", {"A": "reset_en", "Y": "reset_b"}),
    ("gamp", "and2", {"A": "ph1", "B": "reset_b", "X": "amp"}),
    ("gstrobe", "inv", {"A": "ph2e", "Y": "strobe"}),
    ("gdown", "inv", {"A": "lo", "Y": "down"}),
    ("gsel_b", "inv", {"A": "sel_a", "Y": "sel_b"}),
]

# transmission gates: input, output, nmos gate, pmos gate
SWITCHES = [("ina_p", "comp_p", "sel_a", "sel_b"), ("ina_n", "comp_n", "sel_a", "sel_b"),
            ("inb_p", "comp_p", "sel_b", "sel_a"), ("inb_n", "comp_n", "sel_b", "sel_a")]
SWITCH_PITCH = 2.0
SWITCH_BASE = 5.2


class Stage:
    def __init__(self, cell):
        self.cell = cell
        self.sheet = Sheet(cell)
        self.ends = {}

    def rect(self, layer, x0, y0, x1, y1, net=None):
        self.sheet.rect(layer, x0, y0, x1, y1, net)

    def cut(self, layer, x, y, size=0.19):
        self.sheet.cut(layer, x, y, size)

    def via3(self, x, y, net, m3=(0.1, 0.19), m4=(0.19, 0.1)):
        """Via3 with pads shaped along the metal3 and metal4 lines that meet there."""
        self.cut("via3", x, y)
        self.rect("m3", x - m3[0], y - m3[1], x + m3[0], y + m3[1], net)
        self.rect("m4", x - m4[0], y - m4[1], x + m4[0], y + m4[1], net)

    def via2(self, x, y, net, m2=(0.19, 0.19), m3=(0.1, 0.19)):
        self.cut("via2", x, y)
        self.rect("m2", x - m2[0], y - m2[1], x + m2[0], y + m2[1], net)
        self.rect("m3", x - m3[0], y - m3[1], x + m3[0], y + m3[1], net)

    def via1(self, x, y, net, m2=(0.19, 0.19)):
        self.cut("via1", x, y)
        self.rect("m2", x - m2[0], y - m2[1], x + m2[0], y + m2[1], net)

    def vline(self, layer, x, y0, y1, net, width=0.2):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1, net)

    def hline(self, layer, x0, x1, y, net, width=0.2):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2, net)

    def end(self, net, x, y, width=0.2):
        """A metal3 line from (x, y) to the net's track in the top channel."""
        self.ends.setdefault(net, []).append((x, y, width))


def draw():
    top = gdstk.Cell("stage_one")
    stage = Stage(top)
    rect, cut = stage.rect, stage.cut

    mdac_cell, mdac_pins = mdac.draw()
    ota_cell, ota_pins = ota.draw(cc=11, rz=60, units=2)
    comparators = {name: comparator.draw(th) for name, th in THRESHOLD.items()}

    # placement
    (_, _), (mdac_w, mdac_h) = mdac_cell.bounding_box()
    (_, _), (ota_l, ota_h) = ota_cell.bounding_box()
    axis = (mdac_pins["sum_p"][2] + mdac_pins["sum_n"][2]) / 2
    mdac_y = round(OTA_Y + (ota_pins["inp"][1] + ota_pins["inn"][1]) / 2 - axis, 3)
    top.add(gdstk.Reference(mdac_cell, (0, mdac_y)))
    top.add(gdstk.Reference(ota_cell, (OTA_X + ota_h, OTA_Y), rotation=math.pi / 2))
    ota_top = OTA_Y + ota_l
    edge = mdac_y + mdac_h
    row = edge + TRACK0 + PITCH * len(TRACKS)
    height = comparator.HEIGHT
    for name, x in COMPARATOR_X.items():
        top.add(gdstk.Reference(comparators[name][0], (x, row + height), x_reflection=True))

    def at_mdac(port):
        _, x, y = mdac_pins[port]
        return x, y + mdac_y

    def at_ota(port):
        _, x, y = ota_pins[port]
        return OTA_X + ota_h - y, OTA_Y + x

    def at_comparator(name, port):
        _, x, y = comparators[name][1][port]
        return COMPARATOR_X[name] + x, row + height - y

    def track(net):
        return edge + TRACK0 + PITCH * TRACKS.index(net)

    # supplies
    rect("m2", SIDE_VSS - 0.2, STRAP[0], OTA_X + ota_h, STRAP[1], "vss")
    rect("m2", OTA_X + ota_h - 1.0, STRAP[1] - 0.1, OTA_X + ota_h, OTA_Y + 0.2, "vss")
    rect("m2", mdac_w - 0.2, mdac_y, SIDE_VSS + 0.2, mdac_y + 1.0, "vss")
    rect("m2", mdac_w - 0.2, edge - 1.0, OTA_X + 1.0, ota_top, "vdd")
    strap_y = row + height + 0.2
    rect("m1", ROW_LEFT - 0.2, row + height - 0.1, ROW_RIGHT, strap_y + 1.0, "vss")
    rect("m2", VSS_X - 0.3, strap_y, OTA_X + ota_h, strap_y + 1.0, "vss")
    for x in [ROW_LEFT + 0.3 + 2.0 * i for i in range(int((ROW_RIGHT - ROW_LEFT - 0.6) / 2.0) + 1)]:
        for dx in (-0.25, 0.25):
            cut("via1", x + dx, strap_y + 0.5)
    rect("m2", OTA_X + ota_h - 1.0, ota_top - 0.5, OTA_X + ota_h, strap_y + 1.0, "vss")
    # the mdac's vss trunk carried up its left edge to the row
    stage.vline("m3", VSS_X, mdac_y + mdac.side_y("p", mdac.ROW_U), strap_y + 1.0, "vss", width=0.6)
    for dy in (0.29, 0.71):
        cut("via2", VSS_X, strap_y + dy)

    # row rails: vdd along the pin edge, the phase-cell vss rail of the comparators carried left
    rect("m1", ROW_LEFT - 0.2, row, ROW_RIGHT, row + 0.61, "vdd")
    rect("m1", ROW_LEFT - 0.2, row + 3.95, COMPARATOR_X["hi"] + 0.1, row + 4.39, "vss")
    names = list(COMPARATOR_X)
    for left, right in zip(names, names[1:]):
        x0, x1 = COMPARATOR_X[left] + comparator.WIDTH - 0.1, COMPARATOR_X[right] + 0.1
        rect("m1", x0, row + 3.95, x1, row + height, "vss")
    for x in VDD_DROPS:
        stage.vline("m2", x, edge - 0.9, row + 0.49, "vdd", width=0.4)
        stage.via1(x, row + 0.3, "vdd")
    stage.via1(ROW_LEFT, row + CELL_VSS, "vss")
    stage.vline("m2", ROW_LEFT, row + CELL_VSS, strap_y + 0.8, "vss", width=0.4)

    # side channel: summing lines and ota gates, shielded on both sides
    rect("m2", SIDE_VSS - 0.2, STRAP[0], SIDE_VSS + 0.2, at_mdac("sum_p")[1] + 0.8, "vss")
    sums = {}
    for side, sign in (("p", 1), ("n", -1)):
        sx, sy = at_mdac("sum_" + side)
        gx, gy = at_ota("inn" if side == "p" else "inp")
        sums[side] = (sy, gy)
        centre = mdac_y + axis
        stage.hline("m3", sx - 0.05, SUM_X, sy, "sum_" + side, width=0.4)
        stage.via3(SUM_X, sy, "sum_" + side, m3=(0.2, 0.2), m4=(0.1, 0.19))
        tip = centre + sign * SUM_END
        stage.vline("m4", SUM_X, min(sy, tip), max(sy, tip), "sum_" + side)
        stage.hline("m3", SUM_X - 0.19, gx + 0.05, gy, "gate_" + side)
        stage.via3(SUM_X, gy, "gate_" + side, m3=(0.19, 0.1), m4=(0.1, 0.19))
        tip = centre + sign * GATE_END
        stage.vline("m4", SUM_X, min(gy - sign * 0.19, tip), max(gy - sign * 0.19, tip), "gate_" + side)
        for offset in (-0.6, 0.6):
            y = sy + offset
            stage.hline("m3", mdac_w + 0.1, SHIELDS[1] + 0.19, y, "vss")
            stage.via2(SIDE_VSS, y, "vss", m2=(0.2, 0.19), m3=(0.19, 0.1))
            for x in SHIELDS:
                stage.via3(x, y, "vss", m3=(0.19, 0.1), m4=(0.1, 0.19))
    # the ota's pin shields carried across the channel; they overlap the ota's own at its edge
    outputs_span = (at_mdac("out_n")[1] - 0.5, at_mdac("out_p")[1] + 0.5)
    for x in ota.PIN_SHIELD_X:
        y = OTA_Y + ota.HALF + x
        stage.hline("m3", SHIELDS[1] - 0.19, OTA_X + 0.15, y, "vss")
        for column in (SHIELDS[1],) + COLUMN_SHIELDS:
            stage.via3(column, y, "vss", m3=(0.19, 0.1), m4=(0.1, 0.19))
    stage.vline("m4", SHIELDS[0], sums["n"][0] - 0.7, sums["p"][0] + 0.7, "vss")
    for x in (SHIELDS[1],) + COLUMN_SHIELDS:
        stage.vline("m4", x, *outputs_span, "vss")

    # side channel: outputs from their ota pins to the mdac
    for net, x in OUTPUT_X.items():
        px, py = at_ota("outp" if net == "out_p" else "outn")
        mx, my = at_mdac(net)
        stage.hline("m3", x - 0.19, px + 0.05, py, net)
        stage.via3(x, py, net, m3=(0.19, 0.1), m4=(0.1, 0.19))
        stage.hline("m3", mx - 0.05, x + 0.2, my, net, width=0.4)
        stage.via3(x, my, net, m3=(0.2, 0.2), m4=(0.1, 0.19))
        stage.vline("m4", x, min(py, my) - 0.19, max(py, my) + 0.19, net)

    # side channel: the other ota pins on metal4 columns
    pin_of = {"cms": "cms", "cmg": "cmg", "ib": "ib", "vcm": "vcm", "ph1": "cm_on", "ph2": "cm_off"}
    for net, x in COLUMN_X.items():
        px, py = at_ota(pin_of[net])
        stage.hline("m3", x - 0.19, px + 0.05, py, net)
        stage.via3(x, py, net, m3=(0.19, 0.1), m4=(0.1, 0.19))
        ends = [py]
        if net in DOWN:
            stage.vline("m4", x, STRAP[0], max(ends) + 0.19, net)
        else:
            riser = edge + 0.1
            stage.vline("m4", x, py - 0.19, riser + 0.19, net)
            stage.via3(x, riser, net, m3=(0.1, 0.19), m4=(0.1, 0.19))
            stage.end(net, x, riser)

    # mdac pins into the top channel
    for port, (_, x, y) in mdac_pins.items():
        if y < mdac_h - 0.01:
            continue
        net = MDAC_NETS.get(port, port)
        stage.end(net, x, y + mdac_y - 0.05, 0.4 if port in ANALOG else 0.3)
    for name, x in mdac.SHIELD_X.items():
        if name in TRACKS:
            stage.end(name, x, edge - 0.05)

    # gating cells
    cells = {kind: kit.stdcell(f"sg13g2_{kind}_1") for kind in ("inv", "and2")}
    x = GATE_X
    jumper = {}
    for _, kind, pins in GATES:
        top.add(gdstk.Reference(cells[kind], (x, row + CELL_VSS), x_reflection=True))
        for pin, net in pins.items():
            access = mdac.ACCESS[kind][pin]
            if net == "reset_b" and pin == "Y":
                access = mdac.INV_HIGH
            ax, ay = x + access[0], row + CELL_VSS - access[1]
            stage.via1(ax, ay, net)
            if net == "reset_b":
                jumper[pin] = (ax, ay)
                continue
            stage.via2(ax, ay, net, m2=(0.19, 0.19))
            stage.end(net, ax, ay)
        x += mdac.CELL_WIDTH[kind]
    (sx, sy), (tx, ty) = jumper["Y"], jumper["B"]
    stage.hline("m2", sx, tx + 0.1, sy, "reset_b")
    stage.vline("m2", tx, sy - 0.1, ty, "reset_b")

    # input select
    devices = kit.Devices()
    n_name, p_name = devices.nmos(1, 0.2, 1), devices.pmos(2, 0.2, 1)
    tap_p, tap_n = devices.ptap(1, 1), devices.ntap(1, 1)
    drawn = devices.make("stage_one")
    n_dev, p_dev = drawn[n_name], drawn[p_name]
    yn = row + SWITCH_BASE
    yp = yn + 2.0
    bars = {"n": [], "p": []}
    outputs = {}
    for index, (source, drain, gate_n, gate_p) in enumerate(SWITCHES):
        x = SWITCH_X + index * SWITCH_PITCH
        top.add(gdstk.Reference(n_dev, (x, yn)))
        top.add(gdstk.Reference(p_dev, (x, yp)))
        bar_n = kit.gate_strap(top, n_dev, x, yn, "bottom")
        bar_p = kit.gate_strap(top, p_dev, x, yp, "top")
        bars["n"].append(((bar_n[0] + bar_n[1]) / 2, bar_n[2], gate_n))
        bars["p"].append(((bar_p[0] + bar_p[1]) / 2, bar_p[2], gate_p))
        lines = kit.stripes(n_dev, x, yn)
        for (sx, _, _), net in zip(lines, (source, drain)):
            rect("m1", sx - 0.08, yn, sx + 0.08, yp + 2.0, net)
        kit.stripe_via(top, lines[0][0], yn + 0.5)
        stage.via2(lines[0][0], yn + 0.5, source, m3=(0.19, 0.19))
        stage.end(source, lines[0][0], yn + 0.5)
        bus = yn + (1.5 if drain == "comp_p" else 2.5)
        kit.stripe_via(top, lines[1][0], bus)
        outputs.setdefault(drain, []).append(lines[1][0])

    # outputs joined on metal2 and dropped between the columns; comp_p's drop sits a little nearer
    # inb_p than ina_n, whose coupling to it has no mirror on the n side
    for net, xs in outputs.items():
        bus = yn + (1.5 if net == "comp_p" else 2.5)
        drop = SWITCH_X + (1 if net == "comp_p" else 3) * SWITCH_PITCH + (1.3 if net == "comp_p" else 1.2)
        stage.hline("m2", xs[0] - 0.1, max(xs[-1], drop) + 0.19, bus, net)
        stage.via2(drop, bus, net, m2=(0.19, 0.1))
        stage.end(net, drop, bus)

    # switch gates: nmos bars below, pmos bars above, each pair on a metal2 bar with its own drop
    # the pmos drops keep over 1 um from the nearest input and output drops
    drops = {("n", 0): 1.2, ("n", 2): 1.2, ("p", 0): -1.2, ("p", 2): 3.2 + SWITCH_PITCH}
    for (kind, first), offset in drops.items():
        (x0, y, net), (x1, _, _) = bars[kind][first], bars[kind][first + 1]
        drop = SWITCH_X + first * SWITCH_PITCH + offset
        for gx in (x0, x1):
            cut("via1", gx, y)
            rect("m2", gx - 0.19, y - 0.19, gx + 0.19, y + 0.19, net)
        stage.hline("m2", min(x0, drop) - 0.1, max(x1, drop) + 0.1, y, net)
        stage.via2(drop, y, net, m2=(0.19, 0.1))
        stage.end(net, drop, y)

    # body ties of the input select
    last = SWITCH_X + 3 * SWITCH_PITCH
    top.add(gdstk.Reference(drawn[tap_p], (last + 2.6, yn)))
    rect("m1", last + 2.68, row + 4.2, last + 3.52, yn + 0.5, "vss")
    tap_y = yn + 4.9
    for x in (SWITCH_X, SWITCH_X + 4.9):
        top.add(gdstk.Reference(drawn[tap_n], (x, tap_y)))
    rect("m1", SWITCH_X - 2.2, tap_y + 0.25, SWITCH_X + 5.92, tap_y + 0.75, "vdd")
    well_x = SWITCH_X - 2.0
    stage.via1(well_x, tap_y + 0.5, "vdd")
    stage.vline("m2", well_x, row + 0.3, tap_y + 0.5, "vdd", width=0.4)
    stage.via1(well_x, row + 0.3, "vdd")
    # the well reaches 1 um past the taps' buried layer, which then lies inside the one the
    # deck derives from the well instead of overlapping its edge (NBL.a)
    rect("nwell", SWITCH_X - 1.3, yp - 0.31, last + 1.19, tap_y + 2.3)

    # comparator pins
    for name in COMPARATOR_X:
        nets = {"inp": "comp_p", "inn": "comp_n", "vrefp": "vrefp", "vrefn": "vrefn", "vcm": "vcm",
                "track": "ph2e", "strobe": "strobe", "outp": name}
        for port, net in nets.items():
            x, y = at_comparator(name, port)
            stage.end(net, x, y + 0.2)

    # top channel: one metal4 track per net, metal3 from every pin down or up to it
    reach = {}
    for name, points in stage.ends.items():
        y = track(name)
        net = "vss" if name.startswith("shield") else name
        for x, y0, width in points:
            stage.vline("m3", x, min(y0, y), max(y0, y), net, width=width)
            stage.via3(x, y, net, m3=(width / 2, 0.19))
        xs = [x for x, _, _ in points] + ([0.0] if net in LEFT_PORTS else [])
        reach[name] = (min(xs), max(xs))
    # the two tracks of an input pair run the same length, so that each sees the shields alike
    for pair in (("ina_p", "ina_n"), ("inb_p", "inb_n")):
        both = reach[pair[0]] + reach[pair[1]]
        for net in pair:
            reach[net] = (min(both), max(both))
    for net, (x0, x1) in reach.items():
        if not net.startswith("shield"):
            stage.hline("m4", x0 if x0 == 0.0 else x0 - 0.19, x1 + 0.19, track(net), net)
    # the shields stop with the shorter comparator track, so that comp_n's tail to the last inn pin
    # sees no more ground than comp_p
    shield_end = min(reach["comp_p"][1], reach["comp_n"][1]) + 1.0
    for name in (name for name in TRACKS if name.startswith("shield")):
        y = track(name)
        stage.hline("m4", VSS_X - 0.3, shield_end, y, "vss")
        cut("via3", VSS_X, y)
    stub = track(STUB_TRACK["ph1e"])
    stage.hline("m4", 0.0, 1.0, stub, "ph1e")

    # ports
    labels = {net: ("m4", 0.1, track(net)) for net in LEFT_PORTS}
    labels["ph1e"] = ("m4", 0.1, stub)
    for net in DOWN:
        labels[net] = ("m4", COLUMN_X[net], STRAP[0] + 0.1)
    for net, x in OUTPUT_X.items():
        _, my = at_mdac(net)
        labels[net] = ("m4", x, my - 1.0 if net == "out_p" else my + 1.0)
    for side, sign in (("p", 1), ("n", -1)):
        centre = mdac_y + axis
        labels["sum_" + side] = ("m4", SUM_X, centre + sign * (SUM_END + 0.2))
        labels["gate_" + side] = ("m4", SUM_X, centre + sign * (GATE_END - 0.2))
    labels["vdd"] = ("m2", 0.3, edge - 0.5)
    labels["vss"] = ("m2", 0.3, mdac_y + 0.5)
    for net, (metal, x, y) in labels.items():
        kit.label(top, net, metal, x, y)

    conflicts = stage.sheet.conflicts()
    if conflicts:
        raise RuntimeError(f"{len(conflicts)} shapes too close to another net, first {conflicts[0]}")
    return top, labels


def write(cell, path):
    """One cell per name: the blocks draw the same device variants and kit cells under one name each."""
    chosen = {}
    for each in [cell] + cell.dependencies(True):
        chosen.setdefault(each.name, each)
    for each in chosen.values():
        for reference in each.references:
            reference.cell = chosen[reference.cell.name]
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(*chosen.values())
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


RENDER = """
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("cell-box-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(sys.argv[1], True)
view.load_layer_props(sys.argv[3])
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], int(sys.argv[4]), int(sys.argv[5]))
"""


def render(gds, png, width=1100):
    python = os.environ.get("PYTHON_EXE", "python3")
    lyp = kit.KIT / "libs.tech/klayout/tech/sg13g2.lyp"
    box = gdstk.read_gds(str(gds)).top_level()[0].bounding_box()
    height = int(width * (box[1][1] - box[0][1]) / (box[1][0] - box[0][0]))
    png.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([python, "-c", RENDER, str(gds), str(png), str(lyp), str(width), str(height)], check=True)


if __name__ == "__main__":
    cell, _ = draw()
    gds = kit.ROOT / "build/layout/stage_one.gds"
    write(cell, gds)

    # the committed picture of the layout is redrawn only on request
    if "--png" in sys.argv[1:]:
        render(gds, kit.ROOT / "doc/stage_one_layout.png")
