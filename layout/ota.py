import argparse

import gdstk

import kit
from kit import rect, wire

# wide enough for stage one's first stage at twice the current
HALF = 73.1
CUT = {"m1": ("via1", 0.19), "m2": ("via2", 0.19), "m3": ("via3", 0.19), "m4": ("via4", 0.19),
       "m5": ("topvia1", 0.42)}
# pads shaped for horizontal metal2 and metal4 tracks and vertical metal3 risers
PAD = {"m1": (0.29, 0.29), "m2": (0.29, 0.2), "m3": (0.2, 0.29), "m4": (0.29, 0.2), "m5": (0.62, 0.62),
       "tm1": (1.64, 1.64)}

# rows, bottom to top
RAIL = 1.0
N_TRACK = {1: 2.5, 2: 2.0, 3: 1.5}
N_BOTTOM = 3.0
N_GATE = {1: 5.0, 2: 5.5, 3: 6.0}
JOG = 6.25
P_GATE = {5: 6.5, 4: 7.0, 3: 7.5, 2: 8.0, 1: 8.5}
# input gate lines between two grounded tracks, clear of the bias line below
IN_GATE = {"inp": 8.5, "inn": 9.0}
GATE_SHIELD = (8.0, 9.5)
P_TOP = 11.5
P_TRACK = {1: 12.0, 2: 12.5, 3: 13.0}
# the tail between the two fold lines, so that it sees both alike
FOLD_TRACK = {"foldp": 12.0, "tail": 12.5, "foldn": 13.0}
VDD_STRIP = (13.7, 14.5)
CASCODE_Y = 15.0
SWITCH_P = 15.2
SWITCH_N = 17.1
SWITCH_TAP = 16.65
BAR_P = 14.87
BAR_N = 17.93
RESET_Y = 16.2
VSS_STRIP = (18.5, 19.3)
CAP_Y = 20.5
LANE = {"out": 20.2, "rbot": 20.8, "rtop": 21.4, "vcm": 22.0, "vbn": 22.6, "cms": 27.0}
PIN_X = {"outp": -5.5, "inp": -4.5, "inn": -3.5, "outn": -2.5, "cms": -0.5, "cmg": 0.5, "vcm": 1.5,
         "ib": 2.5, "cm_on": 3.5, "cm_off": 4.5}
# grounded risers between and beside the input and output pins; each output's lane reaches its
# pin from its own half without passing the input risers
PIN_SHIELD_X = (-6.0, -5.0, -4.0, -3.0, -2.0)
GATE_SHIELD_X = (-5.3, 5.3)


def stack(cell, x, y, lower, upper, sizes=None):
    """Vias from metal lower to metal upper at one point, each metal with a small pad."""
    sizes = sizes or {}
    first, last = kit.METALS.index(lower), kit.METALS.index(upper)
    for metal in kit.METALS[first:last + 1]:
        w, h = sizes.get(metal, PAD[metal])
        rect(cell, metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    for metal in kit.METALS[first:last]:
        name, size = CUT[metal]
        rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def tap(cell, x, y):
    """Via1 from a vertical metal1 stripe or stub to a horizontal metal2 track."""
    stack(cell, x, y, "m1", "m2", {"m1": (0.21, 0.29)})


def span(cell, layer, y, xs, width=None):
    """Horizontal wire over a set of points, at least long enough for the area rule."""
    x0, x1 = min(xs), max(xs)
    if x1 - x0 < 0.52:
        middle = (x0 + x1) / 2
        x0, x1 = middle - 0.26, middle + 0.26
    wire(cell, layer, x0, y, x1, y, width)


def riser(cell, x, y0, y1, layer="m3"):
    wire(cell, layer, x, min(y0, y1), x, max(y0, y1))


def drop(cell, xs, track, gate, index=0):
    """Metal2 track over xs, then a metal3 riser from one of them to a gate track."""
    span(cell, "m2", track, xs)
    riser(cell, xs[index], track, gate)
    stack(cell, xs[index], track, "m2", "m3")
    stack(cell, xs[index], gate, "m2", "m3")


class Mos:
    """A placed MOS with its stripes, their nets and its gate strap."""

    def __init__(self, cell, device, x, y, nets, side, flip=False):
        self.cell = cell
        cell.add(gdstk.Reference(device, (x, y)))
        self.lines = kit.stripes(device, x, y)
        active = kit.shapes(device, "activ")
        self.bottom = y + min(b[1] for b in active)
        self.top = y + max(b[3] for b in active)
        self.left = x + min(b[0] for b in active)
        self.right = x + max(b[2] for b in active)
        fingers = len(self.lines) - 1
        source, drain = nets
        self.nets = []
        for index in range(len(self.lines)):
            parity = (fingers - index) if flip else index
            self.nets.append(source if parity % 2 == 0 else drain)
        x0, x1, self.bar = kit.gate_strap(cell, device, x, y, side)
        self.gate_x = (x0 + x1) / 2
        self.side = side

    def xs(self, net):
        return [line[0] for line, name in zip(self.lines, self.nets) if name == net]

    def hook(self, net, y):
        """Stripes of one net run on metal1 to y, where each gets a via1."""
        for (xc, y0, y1), name in zip(self.lines, self.nets):
            if name != net:
                continue
            rect(self.cell, "m1", xc - 0.08, min(y, y0), xc + 0.08, max(y, y1))
            tap(self.cell, xc, y)
        return self.xs(net)

    def tie(self, net, y):
        """Stripes of one net run on metal1 into a power strip whose edge is at y."""
        for (xc, y0, y1), name in zip(self.lines, self.nets):
            if name == net:
                rect(self.cell, "m1", xc - 0.08, min(y, y0), xc + 0.08, max(y, y1))

    def gate(self, y, x=None):
        """Metal1 stub from the gate bar to a metal2 track at y."""
        x = self.gate_x if x is None else x
        wire(self.cell, "m1", x, self.bar, x, y)
        tap(self.cell, x, y)
        return x


def mirror(x, device):
    """Left edge of the mirror image of a device whose left edge is x."""
    box = kit.shapes(device, "activ")
    width = max(b[2] for b in box) - min(b[0] for b in box)
    return -x - width


def draw(cc=9.8, rz=40, units=1, labels=False):
    if units not in (1, 2):
        raise ValueError("first-stage current of one or two units only")
    devices = kit.Devices()
    kind = {
        "pout": devices.pmos(8, 0.3, 4), "pcas": devices.pmos(4.1 * units, 0.5, 2 * units),
        "pcm": devices.pmos(1.8, 0.5, 3), "pfix": devices.pmos(3.78, 1, 6),
        "pcmd": devices.pmos(0.6, 0.5, 1), "pcmdc": devices.pmos(1.37, 0.5, 1), "pcn": devices.pmos(1.2, 1, 2),
        "pbn": devices.pmos(2.4, 1, 4),
        "pref": devices.pmos(6, 1, 10), "ptail": devices.pmos(3.6 * units, 1, 6 * units),
        "pin": devices.pmos(4.2 * units, 0.5, 2 * units),
        "pdum": devices.pmos(2.1, 0.5, 1),
        "pcpa": devices.pmos(0.6, 1.5, 1), "pcpb": devices.pmos(1.4, 0.5, 1), "pswitch": devices.pmos(1, 0.13, 1),
        "nout": devices.nmos(4.32, 2, 6), "nsink": devices.nmos(2.16 * units, 2, 3 * units),
        "nbn": devices.nmos(0.72, 2, 1), "ncas": devices.nmos(1.1 * units, 0.5, units),
        "ncn1": devices.nmos(0.36, 0.5, 1), "ncn2": devices.nmos(0.36, 2, 1),
        "ncp": devices.nmos(0.36, 2, 1), "ncm": devices.nmos(0.74, 2, 1), "ncmc": devices.nmos(0.72, 0.5, 1),
        "nswitch": devices.nmos(0.5, 0.13, 1),
        "cc": devices.cmim(cc, cc), "cs": devices.cmim(4.5, 4.5),
        "ptap": devices.ptap(2 * HALF - 1, 0.6), "pstrip": devices.ptap(2 * HALF - 10, 0.6),
        "ntap_side": devices.ntap(HALF - 13, 0.8), "ntap_middle": devices.ntap(9.2, 0.8),
    }
    # the kit's rppd pcell folds the body into straight 10 um segments in series, an even count so
    # that both ends sit at the bottom
    segments = round(rz / 10)
    if segments % 2:
        raise ValueError("zero resistor must fold into an even number of 10 um segments")
    kind["rz"] = devices._add(f"rppd_w0.5_l10_s{segments}", "rppd", {"w": "0.5u", "l": "10u",
                              "NumberOfSegments": segments, "SegmentConnection": "Serial"})
    cells = devices.make("ota")
    dev = {key: cells[name] for key, name in kind.items()}
    inverter = kit.stdcell("sg13g2_inv_1")

    cell = gdstk.Cell("ota")
    top = CAP_Y + max(cc, 4.5) + 2.5
    top = max(top, 33.3)

    # power rails and straps
    cell.add(gdstk.Reference(dev["ptap"], (-HALF + 0.5, 0.2)))
    for metal in ("m1", "m2"):
        rect(cell, metal, -HALF, 0, HALF, RAIL)
        rect(cell, metal, -HALF, top - RAIL, HALF, top)
    for index in range(int(2 * HALF / 2) - 2):
        x = -HALF + 3 + 2 * index
        for y in (RAIL / 2, top - RAIL / 2):
            stack(cell, x, y, "m1", "m2")
    cell.add(gdstk.Reference(dev["ntap_side"], (-HALF + 5, 13.7)))
    cell.add(gdstk.Reference(dev["ntap_side"], (8, 13.7)))
    cell.add(gdstk.Reference(dev["ntap_middle"], (-4.6, 13.7)))
    rect(cell, "m1", -HALF + 0.2, VDD_STRIP[0], HALF - 0.2, VDD_STRIP[1])
    cell.add(gdstk.Reference(dev["pstrip"], (-HALF + 5, 18.6)))
    rect(cell, "m1", -HALF + 1.7, VSS_STRIP[0], HALF - 1.7, VSS_STRIP[1])
    rect(cell, "nwell", -HALF + 3, 9.09, HALF - 3, 16.13)
    for sign in (-1, 1):
        rect(cell, "nwell", sign * 7.69, 15.0, sign * 13.65, SWITCH_P + 1.31)
    for sign in (-1, 1):
        outer = sign * (HALF - 0.7)
        inner = sign * (HALF - 2.2)
        wire(cell, "m2", outer, sum(VDD_STRIP) / 2, outer, top - RAIL / 2, 1.0)
        wire(cell, "m2", inner, RAIL / 2, inner, sum(VSS_STRIP) / 2, 1.0)
        for y in (sum(VDD_STRIP) / 2, top - RAIL / 2):
            stack(cell, outer, y, "m1", "m2")
        for y in (RAIL / 2, sum(VSS_STRIP) / 2):
            stack(cell, inner, y, "m1", "m2")

    # pmos row, the input pair in the middle and both halves mirrored about x = 0
    gap = 0.7
    pmos = {}

    def pplace(name, key, x, nets, flip=False):
        height = max(b[3] for b in kit.shapes(dev[key], "activ"))
        pmos[name] = Mos(cell, dev[key], x, P_TOP - height, nets, "bottom", flip)

    x = -gap / 2
    left = {}
    for key in ("pin_n", "pin_p", "pdum", "ptail", "pref"):
        device = dev["pin" if key.startswith("pin") else key]
        x -= max(b[2] for b in kit.shapes(device, "activ"))
        left[key] = x
        x -= gap
    slot = x
    x -= 3.06 + 2.18 + 1.18 + 2 * gap
    left["slot"] = x
    x -= gap
    for key in ("pcmd", "pcm", "pcas", "pout"):
        x -= max(b[2] for b in kit.shapes(dev[key], "activ"))
        left[key] = x
        x -= gap

    pplace("pinp_a", "pin", left["pin_p"], ("tail", "foldp"))
    pplace("pinn_a", "pin", left["pin_n"], ("tail", "foldn"))
    pplace("pinn_b", "pin", mirror(left["pin_n"], dev["pin"]), ("tail", "foldn"))
    pplace("pinp_b", "pin", mirror(left["pin_p"], dev["pin"]), ("tail", "foldp"))

    # end dummies of the input pair, every terminal on vdd
    pplace("pdum_p", "pdum", left["pdum"], ("vdd", "vdd"))
    pplace("pdum_n", "pdum", mirror(left["pdum"], dev["pdum"]), ("vdd", "vdd"))
    for name in ("pdum_p", "pdum_n"):
        dummy = pmos[name]
        xs = [line[0] for line in dummy.lines]
        rect(cell, "m1", min(xs) - 0.08, dummy.bar - 0.13, max(xs) + 0.08, dummy.bottom)
    for sign, suffix, out, first, topnet in ((-1, "p", "outp", "firstp", "topp"), (1, "n", "outn", "firstn", "topn")):
        def at(key):
            return left[key] if sign < 0 else mirror(left[key], dev[key])
        flip = sign > 0
        pplace("ptail_" + suffix, "ptail", at("ptail"), ("vdd", "tail"), flip)
        pplace("pref_" + suffix, "pref", at("pref"), ("vdd", "ib"), flip)
        # each diode's cascode stands above the vdd strip, its source stripe over the diode's drain
        base = min(b[1] for b in kit.shapes(dev["pcmdc"], "activ"))
        pplace("pcmd_" + suffix, "pcmd", at("pcmd"), ("vdd", "cmd" + suffix), flip)
        pmos["pcmdc_" + suffix] = Mos(cell, dev["pcmdc"], at("pcmd"), CASCODE_Y - base, ("cmd" + suffix, "cmd"),
                                      "top", not flip)
        pplace("pcm_" + suffix, "pcm", at("pcm"), ("vdd", topnet), flip)
        # at two units a fixed source carries the top current beyond the mirror's 3 uA a side; its
        # fingers match xpref's width, and the row below has no room for them, so it stands beside
        # the diode's cascode
        if units == 2:
            width = max(b[2] for b in kit.shapes(dev["pfix"], "activ"))
            x = left["pcmd"] - gap - width
            x = x if sign < 0 else mirror(x, dev["pfix"])
            base = min(b[1] for b in kit.shapes(dev["pfix"], "activ"))
            pmos["pfix_" + suffix] = Mos(cell, dev["pfix"], x, CASCODE_Y - base, ("vdd", topnet), "top", flip)
        pplace("pcas_" + suffix, "pcas", at("pcas"), (topnet, first), flip)
        pplace("pout_" + suffix, "pout", at("pout"), ("vdd", out), flip)
    x = left["slot"]
    pplace("pcpb", "pcpb", x, ("vcpx", "vcp"))
    x += 1.18 + gap
    pplace("pcpa", "pcpa", x, ("vdd", "vcpx"))
    x += 2.18 + gap
    pplace("pcn", "pcn", x, ("vdd", "vcn"))
    pplace("pbn", "pbn", -slot, ("vdd", "vbn"))

    # nmos row, the common-mode sense in the middle, the sinks and output sources mirrored about it
    # cmx joins ncm to its cascode on a track below the row, which there would run beside firstp
    # on one side only; in the middle it lies alike beside both fold lines
    nmos = {}

    def nplace(name, key, x, nets, flip=False):
        nmos[name] = Mos(cell, dev[key], x, N_BOTTOM, nets, "top", flip)

    width = {key: max(b[2] for b in kit.shapes(dev[key], "activ")) for key in ("ncmc", "ncm")}
    nplace("ncm", "ncm", -width["ncm"] / 2, ("vss", "cmx"))
    nplace("ncmc", "ncmc", width["ncm"] / 2 + gap, ("cmx", "cmd"))
    x = -width["ncm"] / 2 - gap - width["ncmc"] - gap
    for key in ("nsink", "nout", "ncas"):
        x -= max(b[2] for b in kit.shapes(dev[key], "activ"))
        left[key] = x
        x -= gap
    for sign, suffix, out, first, fold in ((-1, "p", "outp", "firstp", "foldp"), (1, "n", "outn", "firstn", "foldn")):
        def at(key):
            return left[key] if sign < 0 else mirror(left[key], dev[key])
        flip = sign > 0
        nplace("nsink_" + suffix, "nsink", at("nsink"), ("vss", fold), flip)
        nplace("nout_" + suffix, "nout", at("nout"), ("vss", out), flip)
        nplace("ncas_" + suffix, "ncas", at("ncas"), (fold, first), flip)
    x = -left["ncas"] + gap
    nplace("ncn1", "ncn1", x, ("vcn", "stack"))
    x += 1.18 + gap
    nplace("ncn2", "ncn2", x, ("stack", "vss"))
    x += 2.68 + gap
    # vcp leaves from ncp's inner stripe, because pbn's vbn riser stands over the outer one
    nplace("ncp", "ncp", x, ("vcp", "vss"))
    x += 2.68 + gap
    nplace("nbn", "nbn", x, ("vss", "vbn"))

    # power stripes
    for device in pmos.values():
        device.tie("vdd", VDD_STRIP[0] + 0.1)
    for device in nmos.values():
        device.tie("vss", RAIL - 0.1)

    # pmos drains and the tail
    tail_y, foldp_y, foldn_y = FOLD_TRACK["tail"], FOLD_TRACK["foldp"], FOLD_TRACK["foldn"]
    span(cell, "m2", tail_y, pmos["ptail_p"].hook("tail", tail_y) + pmos["ptail_n"].hook("tail", tail_y)
         + sum((pmos[name].hook("tail", tail_y) for name in ("pinp_a", "pinn_a", "pinn_b", "pinp_b")), []))
    fold_x = {"foldp": -5.52, "foldn": 5.52}
    fold_y = {"foldp": foldp_y, "foldn": foldn_y}
    # both fold lines span both riser points and the whole input pair, so each lies alike beside the tail
    ends = [fold_x["foldp"], fold_x["foldn"]] + [x for name in ("pinp_a", "pinp_b") for x, _, _ in pmos[name].lines]
    span(cell, "m2", foldp_y, pmos["pinp_a"].hook("foldp", foldp_y) + pmos["pinp_b"].hook("foldp", foldp_y) + ends)
    span(cell, "m2", foldn_y, pmos["pinn_a"].hook("foldn", foldn_y) + pmos["pinn_b"].hook("foldn", foldn_y) + ends)
    # every input-pair stripe runs on metal1 past all three lines, so that each fold line and the
    # tail cross each other alike
    for name in ("pinp_a", "pinn_a", "pinn_b", "pinp_b"):
        for xc, y0, y1 in pmos[name].lines:
            rect(cell, "m1", xc - 0.08, y1, xc + 0.08, foldn_y + 0.25)

    risers = {}
    fixed_gates = []
    for sign, suffix, out, first, topnet in ((-1, "p", "outp", "firstp", "topp"), (1, "n", "outn", "firstn", "topn")):
        outs = pmos["pout_" + suffix].hook(out, P_TRACK[1])
        span(cell, "m2", P_TRACK[1], outs)
        risers[out] = outs[0] if suffix == "p" else outs[-1]
        firsts = pmos["pcas_" + suffix].hook(first, P_TRACK[1])
        span(cell, "m2", P_TRACK[1], firsts)
        risers[first] = firsts[0]
        span(cell, "m2", P_TRACK[2], pmos["pcas_" + suffix].hook(topnet, P_TRACK[2])
             + pmos["pcm_" + suffix].hook(topnet, P_TRACK[2]))
        if units == 2:
            fixed = pmos["pfix_" + suffix]
            middle = (fixed.bottom + fixed.top) / 2
            drains = fixed.hook(topnet, middle)
            span(cell, "m2", middle, drains)
            # down to the top track from the drain next to the cascode, clear of the first-stage riser
            drain = drains[-1] if sign < 0 else drains[0]
            riser(cell, drain, P_TRACK[2], middle)
            stack(cell, drain, P_TRACK[2], "m2", "m3")
            stack(cell, drain, middle, "m2", "m3")
            # the gate riser leaves from the outer end of the bar, away from the first-stage risers,
            # which are not mirrored
            outer = fixed.lines[0][0] + 0.2 if sign < 0 else fixed.lines[-1][0] - 0.2
            gate = fixed.gate(fixed.bar, outer)
            riser(cell, gate, P_GATE[3], fixed.bar)
            stack(cell, gate, fixed.bar, "m2", "m3", {"m2": (0.29, 0.52)})
            stack(cell, gate, P_GATE[3], "m2", "m3")
            rect(cell, "nwell", fixed.left - 0.5, VDD_STRIP[1], fixed.right + 0.5, fixed.top + 0.4)
            fixed_gates.append(gate)
        cascode = pmos["pcmdc_" + suffix]
        middle = (cascode.bottom + cascode.top) / 2
        diode = pmos["pcmd_" + suffix].hook("cmd" + suffix, P_TRACK[1])[0]
        riser(cell, diode, P_TRACK[1], middle)
        stack(cell, diode, P_TRACK[1], "m2", "m3")
        stack(cell, diode, middle, "m2", "m3", {"m2": (0.29, 0.52)})
        cascode.hook("cmd" + suffix, middle)
        drain = cascode.hook("cmd", middle)[0]
        riser(cell, drain, middle, P_GATE[4])
        stack(cell, drain, middle, "m2", "m3", {"m2": (0.29, 0.52)})
        stack(cell, drain, P_GATE[4], "m2", "m3")
        gate = cascode.gate(cascode.bar)
        riser(cell, gate, cascode.bar, P_GATE[5])
        stack(cell, gate, cascode.bar, "m2", "m3", {"m2": (0.29, 0.52)})
        stack(cell, gate, P_GATE[5], "m2", "m3")
        rect(cell, "nwell", cascode.left - 0.5, VDD_STRIP[1], cascode.right + 0.5, cascode.top + 0.4)
        span(cell, "m2", P_TRACK[1], [diode])
        ib = pmos["pref_" + suffix].hook("ib", P_TRACK[1])
        drop(cell, ib, P_TRACK[1], P_GATE[3], 2)

    vcp = pmos["pcpb"].hook("vcp", P_TRACK[1])
    drop(cell, vcp, P_TRACK[1], P_GATE[5])
    span(cell, "m2", P_TRACK[2], pmos["pcpb"].hook("vcpx", P_TRACK[2]) + pmos["pcpa"].hook("vcpx", P_TRACK[2]))
    vcn = pmos["pcn"].hook("vcn", P_TRACK[1])
    drop(cell, vcn, P_TRACK[1], N_GATE[3])
    vbn = pmos["pbn"].hook("vbn", P_TRACK[1])
    span(cell, "m2", P_TRACK[1], vbn)
    risers["vbn"] = vbn[0]

    # pmos gates
    inp_y, inn_y = IN_GATE["inp"], IN_GATE["inn"]
    inp_x = [pmos["pinp_a"].gate(inp_y), pmos["pinp_b"].gate(inp_y), PIN_X["inp"]]
    span(cell, "m2", inp_y, inp_x)
    span(cell, "m2", inn_y, [pmos["pinn_a"].gate(inn_y), pmos["pinn_b"].gate(inn_y), PIN_X["inn"]] + inp_x)
    for y in GATE_SHIELD:
        wire(cell, "m2", GATE_SHIELD_X[0], y, GATE_SHIELD_X[1], y)
    span(cell, "m2", P_GATE[3], [pmos[name].gate(P_GATE[3]) for name in
                                 ("ptail_p", "ptail_n", "pref_p", "pref_n", "pcn", "pbn")] + fixed_gates)
    span(cell, "m2", P_GATE[4], [device.gate(P_GATE[4]) for name, device in pmos.items()
                                 if name.startswith(("pcmd_", "pcm_"))])
    span(cell, "m2", P_GATE[5], [pmos[name].gate(P_GATE[5]) for name in ("pcas_p", "pcas_n", "pcpa", "pcpb")]
         + [nmos["ncp"].xs("vcp")[0]])
    for suffix, first in (("p", "firstp"), ("n", "firstn")):
        span(cell, "m2", P_GATE[1], [pmos["pout_" + suffix].gate(P_GATE[1]), risers[first]])

    # nmos drains
    for suffix, out, first, fold in (("p", "outp", "firstp", "foldp"), ("n", "outn", "firstn", "foldn")):
        span(cell, "m2", N_TRACK[3], nmos["nout_" + suffix].hook(out, N_TRACK[3]) + [risers[out]])
        span(cell, "m2", N_TRACK[2], nmos["ncas_" + suffix].hook(first, N_TRACK[2]) + [risers[first]])
        span(cell, "m2", N_TRACK[1], nmos["ncas_" + suffix].hook(fold, N_TRACK[1])
             + nmos["nsink_" + suffix].hook(fold, N_TRACK[1]) + [fold_x[fold]])
        riser(cell, fold_x[fold], N_TRACK[1], fold_y[fold])
        stack(cell, fold_x[fold], N_TRACK[1], "m2", "m3")
        stack(cell, fold_x[fold], fold_y[fold], "m2", "m3")
    span(cell, "m2", N_TRACK[1], nmos["ncm"].hook("cmx", N_TRACK[1])
         + nmos["ncmc"].hook("cmx", N_TRACK[1]))
    # cmd leaves the cascode from the middle of its stripe, clear of the cmx track
    cascode = nmos["ncmc"]
    middle = (cascode.bottom + cascode.top) / 2
    drop(cell, cascode.hook("cmd", middle), middle, P_GATE[4])
    vbn_n = nmos["nbn"].hook("vbn", N_TRACK[1])
    drop(cell, vbn_n, N_TRACK[1], N_GATE[2])
    stack_x = nmos["ncn2"].hook("stack", N_TRACK[1])
    span(cell, "m2", N_TRACK[1], nmos["ncn1"].hook("stack", N_TRACK[1]) + stack_x)
    riser(cell, stack_x[0], N_TRACK[1], N_GATE[1])
    stack(cell, stack_x[0], N_TRACK[1], "m2", "m3")
    stack(cell, stack_x[0], N_GATE[1], "m2", "m3")
    span(cell, "m2", N_GATE[1], [stack_x[0], nmos["ncn2"].gate(N_GATE[1])])
    vcn_n = nmos["ncn1"].hook("vcn", N_TRACK[1])
    drop(cell, vcn_n, N_TRACK[1], N_GATE[3])
    vcp_n = nmos["ncp"].hook("vcp", N_TRACK[1])
    drop(cell, vcp_n, N_TRACK[1], P_GATE[5])

    # nmos gates
    span(cell, "m2", N_GATE[2], [nmos[name].gate(N_GATE[2]) for name in
                                 ("nbn", "nsink_p", "nsink_n", "nout_p", "nout_n", "ncp")] + [risers["vbn"], vbn_n[0]])
    span(cell, "m2", N_GATE[3], [nmos[name].gate(N_GATE[3]) for name in ("ncas_p", "ncas_n", "ncn1")]
         + [nmos["ncmc"].gate(N_GATE[3]), vcn[0]])
    cmg = nmos["ncm"].gate(N_GATE[1])
    span(cell, "m2", N_GATE[1], [cmg])
    stack(cell, cmg, N_GATE[1], "m2", "m3")
    riser(cell, cmg, N_GATE[1], JOG)
    stack(cell, cmg, JOG, "m3", "m4")
    stack(cell, PIN_X["cmg"], JOG, "m3", "m4")
    wire(cell, "m4", cmg, JOG, PIN_X["cmg"], JOG)

    # vertical nets through the rows
    for net in ("outp", "outn"):
        x = risers[net]
        riser(cell, x, N_TRACK[3], LANE["out"])
        stack(cell, x, N_TRACK[3], "m2", "m3")
        stack(cell, x, P_TRACK[1], "m2", "m3")
        stack(cell, x, LANE["out"], "m3", "m4")
    for net in ("firstp", "firstn"):
        x = risers[net]
        stack(cell, x, N_TRACK[2], "m2", "m3")
        stack(cell, x, P_GATE[1], "m2", "m3")
        stack(cell, x, P_TRACK[1], "m2", "m3")
    x = risers["vbn"]
    riser(cell, x, N_GATE[2], LANE["vbn"])
    stack(cell, x, N_GATE[2], "m2", "m3")
    stack(cell, x, P_TRACK[1], "m2", "m3")
    stack(cell, x, LANE["vbn"], "m3", "m4")

    # cmfb switches: transmission gates below the refresh capacitors, inverters beside the pins
    gates = {}
    taps = {}
    for sign, suffix in ((-1, "p"), (1, "n")):
        out, rbot, rtop = "out" + suffix, "rbot" + suffix, "rtop" + suffix
        order = [("off", "vcm", rbot), ("off", "vbn", rtop), ("on", rbot, out), ("on", rtop, "cms")]
        for index, (phase, outer, inner) in enumerate(order):
            x0 = -(8.0 + 1.51 * (3 - index)) - 0.81
            if sign > 0:
                x0 = -x0 - 0.81
            p = Mos(cell, dev["pswitch"], x0, SWITCH_P, (outer, inner), "bottom", sign > 0)
            n = Mos(cell, dev["nswitch"], x0, SWITCH_N, (outer, inner), "top", sign > 0)
            for (xc, y0, y1), net in zip(p.lines, p.nets):
                rect(cell, "m1", xc - 0.08, y1, xc + 0.08, SWITCH_N)
                stack(cell, xc, SWITCH_TAP, "m1", "m3", {"m1": (0.21, 0.5), "m2": (0.2, 0.72)})
                taps.setdefault(net, []).append(xc)
            gates.setdefault(("p", phase, suffix), []).append(p.gate(BAR_P, p.gate_x))
            gates.setdefault(("n", phase, suffix), []).append(n.gate(BAR_N, n.gate_x))
    span(cell, "m2", BAR_P, gates[("p", "on", "p")] + gates[("p", "on", "n")])
    span(cell, "m2", BAR_N, gates[("n", "on", "p")] + gates[("n", "on", "n")])
    for polarity, y in (("p", BAR_P), ("n", BAR_N)):
        ends = []
        for suffix in ("p", "n"):
            # the bridge drops outside the gates, clear of the risers above the switches
            xs = gates[(polarity, "off", suffix)]
            end = min(xs) - 0.86 if suffix == "p" else max(xs) + 0.86
            span(cell, "m2", y, xs + [end])
            stack(cell, end, y, "m2", "m4", {"m3": (0.38, 0.38)})
            ends.append(end)
        wire(cell, "m4", ends[0], y, ends[1], y)

    # inverters upside down, so that they share the vdd strip with the pmos row
    on, off = -7.0, 5.56
    for x0 in (on, off):
        cell.add(gdstk.Reference(inverter, (x0, VDD_STRIP[0] + 0.4 + 3.78), x_reflection=True))
        rect(cell, "m1", x0, VDD_STRIP[0] + 0.4 + 3.78, x0 + 1.44, VSS_STRIP[0] + 0.1)
    a_y = VDD_STRIP[0] + 0.4 + 3.78 - 1.685
    stack(cell, on + 0.97, BAR_P, "m1", "m2", {"m1": (0.21, 0.29)})
    stack(cell, on + 0.47, a_y, "m1", "m2", {"m2": (0.2, 0.29)})
    wire(cell, "m2", on + 0.47, a_y, on + 0.47, BAR_N)
    stack(cell, off + 0.47, a_y, "m1", "m3", {"m2": (0.2, 0.72)})
    riser(cell, off + 0.47, a_y, BAR_N)
    stack(cell, off + 0.47, BAR_N, "m3", "m4")
    stack(cell, off + 0.97, 16.9, "m1", "m3", {"m1": (0.21, 0.29), "m2": (0.2, 0.72)})
    riser(cell, off + 0.97, 16.9, BAR_P)
    stack(cell, off + 0.97, BAR_P, "m3", "m4")

    # first-stage reset: transmission gate on the axis, its inverter to the right
    # rs has no pin of its own. Stage one, the only drawn block, drives rs and cm_off from ph2,
    # so the nmos gate and the inverter input join the cm_off wiring. A block that drives them
    # apart needs an rs pin.
    reset_x = mirror(0, dev["nswitch"]) / 2
    reset_p = Mos(cell, dev["pswitch"], reset_x, SWITCH_P, ("firstp", "firstn"), "bottom")
    reset_n = Mos(cell, dev["nswitch"], reset_x, SWITCH_N, ("firstp", "firstn"), "top")
    for (xc, y0, y1), net in zip(reset_p.lines, reset_p.nets):
        rect(cell, "m1", xc - 0.08, y1, xc + 0.08, SWITCH_N)
        # metal5 below the capacitor row is the lightest way out to the first-stage risers
        end = -1.5 if net == "firstp" else 1.5
        tap(cell, xc, RESET_Y)
        wire(cell, "m2", xc, RESET_Y, end, RESET_Y)
        stack(cell, end, RESET_Y, "m2", "m5", {"m3": (0.38, 0.38), "m4": (0.38, 0.38), "m5": (0.29, 0.29)})
        stack(cell, risers[net], RESET_Y, "m3", "m5", {"m4": (0.38, 0.38), "m5": (0.29, 0.29)})
        wire(cell, "m5", end, RESET_Y, risers[net], RESET_Y)

    # both gates leave sideways on metal1, because the cmfb bars hold metal2 above and below
    rs_b_y, rs_y = 15.35, 17.4
    wire(cell, "m1", reset_p.gate_x, reset_p.bar, -1.0, reset_p.bar, 0.26)
    wire(cell, "m1", -1.0, reset_p.bar, -1.0, rs_b_y)
    tap(cell, -1.0, rs_b_y)
    wire(cell, "m1", reset_n.gate_x, reset_n.bar, 1.0, reset_n.bar, 0.26)
    wire(cell, "m1", 1.0, rs_y, 1.0, reset_n.bar)
    stack(cell, 1.0, rs_y, "m1", "m3", {"m1": (0.21, 0.29), "m2": (0.38, 0.38)})
    riser(cell, 1.0, rs_y, BAR_N)
    stack(cell, 1.0, BAR_N, "m3", "m4")

    # reset inverter
    # It stands over the middle ntap, whose contacts would clash with its own, so it is raised
    # 0.62 um. Its ptap then merges with the ptap strip, and a strip of activ joins its ntap to
    # the middle one.
    inverter_x, inverter_y = 3.0, VSS_STRIP[0]
    cell.add(gdstk.Reference(inverter, (inverter_x, inverter_y), x_reflection=True))
    rect(cell, "activ", inverter_x, VDD_STRIP[1] - 0.05, inverter_x + 1.44, inverter_y - 3.88)
    rect(cell, "m1", inverter_x, VDD_STRIP[1] - 0.1, inverter_x + 1.44, VDD_STRIP[1] + 0.1)
    stack(cell, inverter_x + 0.97, rs_b_y, "m1", "m2", {"m1": (0.21, 0.29)})
    wire(cell, "m2", -1.0, rs_b_y, inverter_x + 0.97, rs_b_y)
    a_y = inverter_y - 1.685
    stack(cell, inverter_x + 0.47, a_y, "m1", "m2", {"m2": (0.2, 0.29)})
    wire(cell, "m2", inverter_x + 0.47, a_y, PIN_X["cm_off"], a_y)
    stack(cell, PIN_X["cm_off"], a_y, "m2", "m3")
    riser(cell, PIN_X["cm_off"], a_y, BAR_N)

    # capacitors and zero resistors
    cap_top = {}
    for sign, suffix in ((-1, "p"), (1, "n")):
        def box(x0, size):
            return (x0, x0 + size) if sign < 0 else (-x0 - size, -x0)
        for name, x0, size, device in (("cc", -40.6, cc, "cc"), ("cs", -19.0, 4.5, "cs"), ("cr", -12.5, 4.5, "cs")):
            a, b = box(x0, size)
            cell.add(gdstk.Reference(dev[device], (a, CAP_Y)))
            plate = kit.shapes(dev[device], "tm1")[0]
            island_y = CAP_Y + size + 0.6 + 0.25 + 0.31
            rect(cell, "tm1", a + plate[0], CAP_Y + plate[3] - 0.5, a + plate[2], island_y + 0.82)
            if name == "cc":
                island_x = a + plate[0] + 0.82 if sign < 0 else a + plate[2] - 0.82
            elif name == "cs":
                island_x = a + plate[2] - 0.82 if sign < 0 else a + plate[0] + 0.82
            else:
                near = a + plate[0] + 0.83 if sign < 0 else a + plate[2] - 0.83
                island_x = min(taps["rtop" + suffix], key=lambda v: abs(v - near))
            stack(cell, island_x, island_y, "m3" if name == "cr" else "m4", "tm1", {"m4": (0.38, 0.38)})
            cap_top[name + suffix] = (island_x, island_y, a, b)

        out, first = "out" + suffix, "first" + suffix
        reach = 2.0 * (segments - 1) + 0.5
        rz_x = -(HALF - 5.3) if sign < 0 else HALF - 5.3 - reach
        cell.add(gdstk.Reference(dev["rz"], (rz_x, 21.28)))
        ends = [rz_x + 0.25, rz_x + reach - 0.25]
        outer_end, inner_end = (ends[0], ends[1]) if sign < 0 else (ends[1], ends[0])
        for x in ends:
            stack(cell, x, 21.0, "m1", "m4", {"m1": (0.46, 0.3), "m2": (0.38, 0.38), "m3": (0.38, 0.38)})
        wire(cell, "m4", outer_end, 21.0, outer_end, LANE["out"])
        island_x, island_y, a, b = cap_top["cc" + suffix]
        margin = a - 0.3 if sign < 0 else b + 0.3
        wire(cell, "m4", inner_end, 21.0, margin, 21.0)
        stack(cell, margin, 21.0, "m4", "m5", {"m5": (0.29, 0.29)})
        x = risers[first]
        riser(cell, x, N_TRACK[2], island_y)
        stack(cell, x, island_y, "m3", "m4")
        wire(cell, "m4", x, island_y, island_x, island_y)

        span(cell, "m4", LANE["out"], [risers[out], outer_end, PIN_X[out]] + taps[out])
        island_x, island_y, a, b = cap_top["cs" + suffix]
        stack(cell, (a + b) / 2, LANE["out"], "m4", "m5", {"m5": (0.29, 0.29)})
        wire(cell, "m4", island_x, island_y, island_x, LANE["cms"])

        island_x, island_y, a, b = cap_top["cr" + suffix]
        margin = a - 0.35 if sign < 0 else b + 0.35
        rbot = taps["rbot" + suffix]
        span(cell, "m4", LANE["rbot"], rbot + [margin])
        stack(cell, margin, LANE["rbot"], "m4", "m5", {"m5": (0.29, 0.29)})
        rtop = taps["rtop" + suffix]
        span(cell, "m4", LANE["rtop"], rtop)
        for xc in rbot:
            riser(cell, xc, SWITCH_TAP, LANE["rbot"])
            stack(cell, xc, LANE["rbot"], "m3", "m4")
        for xc in rtop:
            riser(cell, xc, SWITCH_TAP, island_y if xc == island_x else LANE["rtop"])
            stack(cell, xc, LANE["rtop"], "m3", "m4")
        for xc in taps[out]:
            riser(cell, xc, SWITCH_TAP, LANE["out"])
            stack(cell, xc, LANE["out"], "m3", "m4")

    span(cell, "m4", LANE["cms"], [cap_top["csp"][0], cap_top["csn"][0]])
    for net in ("cms", "vcm", "vbn"):
        for xc in taps[net]:
            riser(cell, xc, SWITCH_TAP, LANE[net])
            stack(cell, xc, LANE[net], "m3", "m4")
    span(cell, "m4", LANE["vcm"], taps["vcm"])
    # vbn reaches as far left as it reaches right, so that it passes both output lanes alike
    span(cell, "m4", LANE["vbn"], taps["vbn"] + [risers["vbn"], -risers["vbn"]])

    # pins
    ends = {"inp": IN_GATE["inp"], "inn": IN_GATE["inn"], "ib": P_GATE[3], "cmg": JOG, "outp": LANE["out"],
            "outn": LANE["out"], "cms": LANE["cms"], "vcm": LANE["vcm"], "cm_on": BAR_N, "cm_off": BAR_N}
    for net, x in PIN_X.items():
        riser(cell, x, ends[net], top - 0.1)
        if net in ("inp", "inn", "ib", "cm_on"):
            stack(cell, x, ends[net], "m2", "m3")
        elif net != "cmg":
            stack(cell, x, ends[net], "m3", "m4")

    # pin shields, tied to the vss strip; those beside the inputs reach down to the gate shields
    for x in PIN_SHIELD_X:
        beside_input = any(abs(x - PIN_X[pin]) < 1 for pin in ("inp", "inn"))
        riser(cell, x, GATE_SHIELD[0] if beside_input else sum(VSS_STRIP) / 2, top - 0.1)
        stack(cell, x, sum(VSS_STRIP) / 2, "m1", "m3", {"m2": (0.4, 0.4)})
        if beside_input:
            for y in GATE_SHIELD:
                stack(cell, x, y, "m2", "m3")

    # a stub facing the shield beside the foldp riser, so that both fold risers see one
    mirror_x = -PIN_SHIELD_X[1]
    riser(cell, mirror_x, GATE_SHIELD[0], FOLD_TRACK["foldn"] + 0.1)
    for y in GATE_SHIELD:
        stack(cell, mirror_x, y, "m2", "m3")

    # the cell's origin is its lower left corner
    for polygon in cell.polygons:
        polygon.translate(HALF, 0)
    for reference in cell.references:
        reference.origin = (reference.origin[0] + HALF, reference.origin[1])
    pins = {net: ("m3", x + HALF, top) for net, x in PIN_X.items()}
    pins["vdd"] = ("m2", 0.0, top - RAIL / 2)
    pins["vss"] = ("m2", 0.0, RAIL / 2)
    if labels:
        for net, (metal, x, y) in pins.items():
            kit.label(cell, net, metal, x + (0.5 if net in ("vdd", "vss") else 0), y - 0.3 if metal == "m3" else y)
    return cell, pins


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cc", type=float, default=8.1)
    parser.add_argument("--rz", type=float, default=40)
    parser.add_argument("--units", type=int, default=1)
    args = parser.parse_args()
    cell, _ = draw(args.cc, args.rz, args.units, labels=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    out = kit.ROOT / "build/layout/ota.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))


if __name__ == "__main__":
    main()
