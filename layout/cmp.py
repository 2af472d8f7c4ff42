# Trip comparator layout
import os
import pya

# device sizes, exactly as in circuit/cmp.spice
MOS = {
    "xt1": ("nmos", "18u", "2u", 9),
    "xm1": ("nmos", "24u", "1u", 6),
    "xm2": ("nmos", "24u", "1u", 6),
    "xm3": ("pmos", "2u", "0.5u", 1),
    "xm4": ("pmos", "2u", "0.5u", 1),
    "xt2": ("nmos", "18u", "2u", 9),
    "xm5": ("nmos", "2u", "0.5u", 2),
    "xm6": ("nmos", "2u", "0.5u", 2),
    "xm7": ("pmos", "1u", "0.5u", 1),
    "xm8": ("pmos", "1u", "0.5u", 1),
    "xh1": ("pmos", "0.3u", "2u", 1),
    "xh2": ("pmos", "0.3u", "0.13u", 1),
    "xi1p": ("pmos", "0.6u", "0.13u", 1),
    "xi1n": ("nmos", "0.15u", "0.13u", 1),
    "xg1p": ("pmos", "1.2u", "0.13u", 1),
    "xg2p": ("pmos", "1.2u", "0.13u", 1),
    "xg1n": ("nmos", "1u", "0.13u", 1),
    "xg2n": ("nmos", "1u", "0.13u", 1),
    "xi3p": ("pmos", "8u", "0.13u", 2),
    "xi3n": ("nmos", "3u", "0.13u", 1),
    "xq1": ("nmos", "2u", "2u", 1),
    "xq2": ("pmos", "0.15u", "10u", 1),
    "xq3": ("pmos", "0.15u", "10u", 1),
    "xq4": ("pmos", "0.3u", "0.13u", 1),
    "xq5": ("nmos", "0.15u", "0.13u", 1),
    "xq6": ("pmos", "0.3u", "0.13u", 1),
}
RESISTOR = {"xrc": ("0.5u", "12.5u")}
CAPACITOR = {"xcs1": ("18u", "18u"), "xca": ("28u", "28u"), "xcs2": ("18u", "18u")}

# drain, gate and source of each transistor; the source strips form the comb
NETS = {
    "xt1": ("s1", "NB", "VSS"), "xm1": ("a", "INP", "s1"), "xm2": ("x", "INN", "s1"),
    "xm3": ("a", "a", "VDD"), "xm4": ("x", "a", "VDD"),
    "xt2": ("s2", "NB", "VSS"), "xm5": ("u", "x", "s2"), "xm6": ("r", "a", "s2"),
    "xm7": ("r", "r", "VDD"), "xm8": ("u", "r", "VDD"),
    "xh1": ("h", "r", "VDD"), "xh2": ("x", "zb", "h"),
    "xi1p": ("z", "u", "VDD"), "xi1n": ("z", "u", "VSS"),
    "xg1p": ("zb", "z", "VDD"), "xg2p": ("zb", "READY", "VDD"),
    "xg1n": ("zb", "z", "g"), "xg2n": ("g", "READY", "VSS"),
    "xi3p": ("TRIP", "zb", "VDD"), "xi3n": ("TRIP", "zb", "VSS"),
    "xq1": ("n", "NB", "VSS"), "xq2": ("nm", "VSS", "n"), "xq3": ("nm", "VSS", "VDD"),
    "xq4": ("on", "n", "VDD"), "xq5": ("on", "n", "VSS"), "xq6": ("u", "on", "VDD"),
}

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0),
}
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1"}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("cmp")
drawn = {}


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2, net=None):
    shape = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(layout.layer(*LAYER[layer])).insert(shape)
    if net is not None:
        drawn.setdefault((layer, net), pya.Region()).insert(shape)


def square(layer, x, y, half, net=None):
    box(layer, x - half, y - half, x + half, y + half, net)


def stack(x, y, low, high, net, pad=0.2):
    """Vias from metal low up to metal high at (x, y), with pads on the metals between."""
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last):
        lower, upper = METALS[index], METALS[index + 1]
        cut = CUTS[lower, upper]
        if cut == "TopVia1":
            square(cut, x, y, 0.21)
        else:
            square(cut, x, y, 0.095)
        if index + 1 < last:
            square(upper, x, y, 0.6 if upper == "Metal5" else pad, net)


def place(cell, x, y, mirror=False, rotation=0):
    trans = pya.Trans(rotation, mirror, um(x), um(y))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))


def pcell(name, **parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


def geometry(cell):
    """Active box, contact strips and gate fingers of a MOS PCell, in um."""
    def shapes(layer):
        region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYER[layer]))).merged()
        return sorted(([b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000]
                       for b in (p.bbox() for p in region.each())), key=lambda b: b[0])
    active = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYER["Activ"]))).bbox()
    return ([active.left / 1000, active.bottom / 1000, active.right / 1000, active.top / 1000],
            shapes("Metal1"), shapes("GatPoly"))


class Mos:
    """A MOS PCell with its gate bar, source comb and drain bar, each reached on Metal3.

    The gate bar lies on the gate side (below the active, or above it when flipped), the comb of
    source strips on the other side, and the drain bar on Metal2 across the active.
    """

    def __init__(self, name, x, y, flip=False, parts=1, dummy=False, reach_left=False):
        kind, width, length, fingers = MOS[name]
        if parts > 1:
            width = f"{float(width[:-1]) / parts:g}u"
            fingers //= parts
        self.name, self.x, self.y, self.flip = name, x, y, flip
        self.drain, self.gate, self.source = ("VSS",) * 3 if dummy else NETS[name]
        cell = pcell(kind, w=width, l=length, ng=fingers)
        active, strips, gates = geometry(cell)
        self.width, self.height = active[2], active[3]
        place(cell, x, y + (self.height if flip else 0), mirror=flip)
        w, h = self.width, self.height

        # draw the gate bar and its contacts
        left = min(min(g[0] for g in gates), gates[0][0] + (gates[0][2] - gates[0][0]) / 2 - 0.15)
        right = max(max(g[2] for g in gates), gates[-1][0] + (gates[-1][2] - gates[-1][0]) / 2 + 0.15)
        for g in gates:
            self.box("GatPoly", g[0], -0.36, g[2], g[1] + 0.01)
            centre = (g[0] + g[2]) / 2
            self.box("Cont", centre - 0.08, -0.58, centre + 0.08, -0.42)
        self.box("GatPoly", left, -0.65, right, -0.35)
        last = (gates[-1][0] + gates[-1][2]) / 2
        self.box("Metal1", -0.75, -0.63, last + 0.13, -0.37, self.gate)
        self.gate_at = self.point(-0.6, -0.5)
        sources, drains = strips[0::2], strips[1::2]
        if dummy:
            # tie every strip of a dummy to its gate bar
            for s in strips:
                self.box("Metal1", s[0], -0.5, s[2], s[1] + 0.01, "VSS")
            self.box("Metal1", -0.75, -0.63, strips[-1][2], -0.37, "VSS")
            return
        if self.gate != "VSS":
            self.stack(-0.6, -0.5, self.gate)

        # join the even strips in the source comb
        for s in sources:
            self.box("Metal1", s[0], s[3] - 0.01, s[2], h + 0.56, self.source)
        if reach_left:
            # a short comb, the source net being a weak node
            self.box("Metal1", sources[0][0] - 0.15, h + 0.30, sources[0][2] + 0.15, h + 0.56, self.source)
        else:
            self.box("Metal1", sources[0][0], h + 0.30, w + 0.75, h + 0.56, self.source)
        self.comb_at = self.point((sources[0][0] + sources[0][2]) / 2 if reach_left else w + 0.55,
                                  h + 0.43)
        self.comb = (self.point(sources[0][0], h + 0.30), self.point(w + 0.75, h + 0.56))

        # join the odd strips in the drain bar
        middle = max(h / 2, 0.15)
        for d in drains:
            centre = (d[0] + d[2]) / 2
            self.box("Metal1", centre - 0.105, middle - 0.23, centre + 0.105, middle + 0.23, self.drain)
            self.square("Via1", centre, middle, 0.095)
        first, final = (drains[0][0] + drains[0][2]) / 2, (drains[-1][0] + drains[-1][2]) / 2
        if len(drains) == 1:
            self.box("Metal2", first - 0.2, middle - 0.2, first + 0.2, middle + 0.2, self.drain)
        else:
            self.box("Metal2", first - 0.145, middle - 0.145, final + 0.145, middle + 0.145, self.drain)
        pick = drains[len(drains) // 2]
        self.drain_x = [(d[0] + d[2]) / 2 + x for d in drains]
        self.drain_at = self.point((pick[0] + pick[2]) / 2, middle)
        self.square("Via2", (pick[0] + pick[2]) / 2, middle, 0.095)

    def point(self, px, py):
        return (self.x + px, self.y + (self.height - py if self.flip else py))

    def box(self, layer, x1, y1, x2, y2, net=None):
        a, b = self.point(x1, y1), self.point(x2, y2)
        box(layer, a[0], a[1], b[0], b[1], net)

    def square(self, layer, px, py, half, net=None):
        self.box(layer, px - half, py - half, px + half, py + half, net)

    def stack(self, px, py, net):
        at = self.point(px, py)
        stack(at[0], at[1], "Metal1", "Metal3", net)

    def comb_access(self):
        """Vias from the comb up to Metal3, for a source that is no supply rail."""
        at = self.comb_at
        stack(at[0], at[1], "Metal1", "Metal3", self.source)
        return at


# route on Metal4 trunks and Metal3 branches
trunks = []
branches = []


def branch_span(net, x, y1, y2):
    low, high = min(y1, y2) - 0.145, max(y1, y2) + 0.145
    for other, ox, olow, ohigh in branches:
        if other != net and abs(ox - x) < 0.42 and olow < high + 0.21 and low < ohigh + 0.21:
            raise RuntimeError(f"branch {net} at x {x:.2f} meets {other} at x {ox:.2f}")
    return low, high


def trunk(net, y, points, extra=()):
    """A Metal4 trunk at height y that every point (on Metal3) reaches by a vertical branch."""
    xs = [p[0] for p in points] + list(extra)
    low, high = min(xs) - 0.15, max(xs) + 0.15
    for other, oy, olow, ohigh in trunks:
        if other != net and abs(oy - y) < 0.52 and olow < high + 0.25 and low < ohigh + 0.25:
            raise RuntimeError(f"trunk {net} at y {y:.2f} meets {other}")
    spans = [branch_span(net, px, py, y) for px, py in points]
    if high - low < 0.6:
        low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
    trunks.append((net, y, low, high))
    box("Metal4", low, y - 0.15, high, y + 0.15, net)
    vias = []
    for (px, py), (bottom, top_) in zip(points, spans):
        if top_ - bottom < 0.75:
            bottom, top_ = min(bottom, y - 0.375), max(top_, y + 0.375)
        branches.append((net, px, bottom, top_))
        box("Metal3", px - 0.1, bottom, px + 0.1, top_, net)
        if all(abs(px - vx) >= 0.41 for vx in vias):
            vias.append(px)
            square("Via3", px, y, 0.095)

    # fill between close branches of the net, which would leave a notch
    for i, (ax, ay) in enumerate(points):
        for bx, by in points[i + 1:]:
            if 0 < abs(ax - bx) < 0.45:
                near = ay if abs(ay - y) < abs(by - y) else by
                box("Metal3", min(ax, bx), min(near, y) - 0.145, max(ax, bx), max(near, y) + 0.145, net)


def label(layer, net, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(pya.Text(net, pya.Trans(um(x), um(y))))


def run_check():
    """Stop on two nets drawn closer than the metal space, which LVS would report as a short."""
    for layer in ["Metal1", "Metal2", "Metal3", "Metal4"]:
        nets = {net: region.merged() for (name, net), region in drawn.items() if name == layer}
        names = sorted(nets)
        for i, one in enumerate(names):
            for other in names[i + 1:]:
                close = nets[one].separation_check(nets[other], um(0.2))
                touching = nets[one].interacting(nets[other])
                if not close.is_empty() or not touching.is_empty():
                    where = close.bbox() if touching.is_empty() else touching.bbox()
                    raise RuntimeError(f"{layer}: {one} and {other} meet near "
                                       f"({where.left / 1000:.2f}, {where.bottom / 1000:.2f})")


# set the row heights
ROW1, ROW2, ROW3 = 2.0, 8.0, 17.0

# draw the substrate ties and the VSS rails
RIGHT = 71.2
box("Metal1", 0.0, 0.09, RIGHT, 0.69, "VSS")
place(pcell("ptap1", w=f"{RIGHT}u", l="0.78u"), 0.0, 0.0)
box("Metal1", 0.0, 14.69, RIGHT, 15.29, "VSS")
place(pcell("ptap1", w=f"{RIGHT}u", l="0.78u"), 0.0, 14.6)
box("Metal1", 37.5, 6.59, 57.5, 7.19, "VSS")
place(pcell("ptap1", w="20u", l="0.78u"), 37.5, 6.5)
box("Metal1", 56.6, 0.09, 57.2, 7.19, "VSS")

# place the tails
devices = {}
row1 = [("xt1", 3.0), ("xt2", 26.62)]
for name, x in row1:
    devices[name] = Mos(name, x, ROW1, flip=True)

# place the input pair as ABBA, with a dummy at each end
units = [("dummy", 0.8), ("xm1", 3.48), ("xm2", 8.92), ("xm2", 14.36), ("xm1", 19.8), ("dummy", 25.24)]
pair = []
for name, x in units:
    unit = Mos("xm1" if name == "dummy" else name, x, ROW2, flip=True, parts=6 if name == "dummy" else 2,
               dummy=name == "dummy")
    pair.append(unit)
first, last = pair[1].comb[0], pair[4].comb[1]
box("Metal1", first[0], first[1], last[0] - 0.75 - 0.0, last[1], "s1")
for unit in (pair[0], pair[-1]):  # dummies
    at = unit.gate_at
    box("Metal1", at[0] - 0.15, at[1], at[0] + 0.15, 14.8, "VSS")

# place the second stage and the NMOS logic, each NMOS below its PMOS partner
row2 = [("xm5", 28.3), ("xm6", 32.6), ("xi1n", 38.8), ("xg1n", 41.6), ("xg2n", 44.4), ("xi3n", 47.2),
        ("xq5", 50.4), ("xq1", 52.9)]
for name, x in row2:
    devices[name] = Mos(name, x, ROW2, flip=True)

# place the PMOS row
row3 = [("xm3", 11.0), ("xm4", 14.1), ("xm7", 26.0), ("xm8", 28.3), ("xh2", 30.6), ("xh1", 33.0),
        ("xq6", 36.8), ("xi1p", 38.8), ("xg1p", 41.6), ("xg2p", 44.4), ("xi3p", 47.2), ("xq4", 50.4)]
for name, x in row3:
    devices[name] = Mos(name, x, ROW3)

# stack the two long devices of the start-up pull-up
devices["xq2"] = Mos("xq2", 53.5, ROW3, reach_left=True)
devices["xq3"] = Mos("xq3", 53.5, ROW3 + 2.0)
VDD_RAIL = 22.4
place(pcell("ntap1", w="54.5u", l="1u"), 10.5, VDD_RAIL)
box("Metal1", 10.5, VDD_RAIL + 0.1, 65.0, VDD_RAIL + 0.9, "VDD")
box("NWell", 10.0, 15.95, 65.5, VDD_RAIL + 1.3)

# tie the sources to their rails
for name, device in devices.items():
    a, b = device.comb
    if device.source == "VDD":
        box("Metal1", a[0], a[1], a[0] + 0.3, VDD_RAIL + 0.5, "VDD")
    elif device.source == "VSS" and name in dict(row1):
        box("Metal1", a[0], 0.5, b[0], max(a[1], b[1]), "VSS")
    elif device.source == "VSS":
        box("Metal1", a[0], 7.0, a[0] + 0.3, max(a[1], b[1]), "VSS")

# hold the pull-up gates at VSS
for name in ("xq2", "xq3"):
    at = devices[name].gate_at
    box("Metal1", at[0] - 0.15, 15.0, at[0] + 0.15, at[1] + 0.13, "VSS")

# place the load resistor between a and x
place(pcell("rhigh", w=RESISTOR["xrc"][0], l=RESISTOR["xrc"][1], b="0"), 7.6, 13.7, rotation=3)
resistor_a, resistor_x = (7.6 - 0.28, 13.45), (7.6 + 12.78, 13.45)
for at, net in ((resistor_a, "a"), (resistor_x, "x")):
    stack(at[0], at[1], "Metal1", "Metal3", net)

# place the capacitors with their top plate taps
CAP_Y = 27.0
caps = {"xcs1": 0.6, "xca": 21.4, "xcs2": 51.4}
for name, x in caps.items():
    width, length = CAPACITOR[name]
    place(pcell("cmim", w=width, l=length), x, CAP_Y)


def tap(x, net):
    square("Metal4", x, CAP_Y - 2.2, 0.2, net)
    box("TopMetal1", x - 1.0, CAP_Y - 3.0, x + 1.0, CAP_Y + 1.0)
    box("Metal5", x - 0.6, CAP_Y - 2.8, x + 0.6, CAP_Y - 1.6)
    stack(x, CAP_Y - 2.2, "Metal4", "TopMetal1", net)
    return (x, CAP_Y - 2.2)


s1_tap = tap(1.8, "s1")
inn_tap = tap(23.0, "INN")
s2_tap = tap(68.4, "s2")
square("Via4", 24.2, CAP_Y - 0.3, 0.095)
square("Metal4", 24.2, CAP_Y - 0.3, 0.2, "a")
lead_a = (24.2, CAP_Y - 0.3)
square("Via3", lead_a[0], lead_a[1], 0.095)
for column in (0.3, RIGHT - 0.3):
    box("Metal1", column - 0.3, 0.09, column + 0.3, CAP_Y - 0.1, "VSS")
    stack(column, CAP_Y - 0.3, "Metal1", "Metal4", "VSS")
box("Metal4", RIGHT - 0.1, CAP_Y - 0.5, 69.6, CAP_Y - 0.1, "VSS")
square("Metal4", 0.3, CAP_Y - 0.3, 0.2, "VSS")
square("Via4", 69.8, CAP_Y - 0.3, 0.095)
square("Via4", 0.3, CAP_Y - 0.3, 0.095)
box("Metal4", s2_tap[0] - 0.2, s2_tap[1] - 0.15, 70.3 + 0.15, s2_tap[1] + 0.15, "s2")
square("Via3", 70.3, s2_tap[1], 0.095)
square("Via3", s1_tap[0], s1_tap[1], 0.095)
square("Via3", inn_tap[0], inn_tap[1], 0.095)

# Shield the lead capacitor with Metal4 tied to its top plate (INN), so that the bottom plate (node a)
# couples to INN rather than to the substrate.
box("Metal4", 21.4, CAP_Y + 0.3, 49.4, CAP_Y + 28.0, "INN")
box("Metal4", inn_tap[0] - 0.2, inn_tap[1], inn_tap[0] + 0.2, CAP_Y + 0.5, "INN")


# try each height in turn until a trunk fits
def route(net, points, heights, extra=()):
    reasons = []
    for y in heights:
        try:
            trunk(net, y, points, extra)
            return y
        except RuntimeError as error:
            reasons.append(f"{y}: {error}")
    raise RuntimeError(f"no height for {net}: " + "; ".join(reasons))


def d(name):
    return devices[name].drain_at


def g(name):
    return devices[name].gate_at


def comb(name):
    return devices[name].comb_access()


A1, B1, B2, A2 = pair[1:5]
UPPER = [13.1, 13.7, 14.3, 14.9, 15.5, 16.1, 12.5, 11.9, 11.3, 10.7, 10.1, 9.5, 17.9, 18.5, 19.1, 19.7,
         20.3, 20.9]
LOWER = [5.3, 5.9, 6.5, 7.1, 4.7]


def keep_clear(net):
    """Leave the tracks beside a sensitive trunk empty along its length."""
    for other, y, low, high in list(trunks):
        if other == net:
            trunks.append(("space", y - 0.6, low, high))
            trunks.append(("space", y + 0.6, low, high))


# route the sensitive nodes first, with a free track on each side
route("x", [B1.drain_at, B2.drain_at, d("xm4"), resistor_x, g("xm5"), d("xh2")], [12.5])
keep_clear("x")
route("a", [A1.drain_at, A2.drain_at, d("xm3"), g("xm3"), g("xm4"), resistor_a, g("xm6"), lead_a], [13.7])
keep_clear("a")
route("u", [d("xm5"), d("xm8"), g("xi1p"), g("xi1n"), d("xq6")], [14.9, 15.5])
keep_clear("u")

# route the rest
s1_comb = [A1.comb_access(), B2.comb_access()]
route("INP", [A1.gate_at, A2.gate_at], UPPER)
route("INN", [B1.gate_at, B2.gate_at, inn_tap], UPPER)
route("s1", [devices["xt1"].drain_at, s1_tap] + s1_comb, LOWER)
route("s2", [devices["xt2"].drain_at, comb("xm5"), comb("xm6"), (70.3, s2_tap[1])], LOWER)
route("NB", [g("xt1"), g("xt2"), g("xq1")], LOWER)
route("r", [d("xm6"), d("xm7"), g("xm7"), g("xm8"), g("xh1")], UPPER)
route("h", [d("xh1"), comb("xh2")], UPPER)
route("zb", [g("xh2"), d("xg1p"), d("xg2p"), d("xg1n"), g("xi3p"), g("xi3n")], UPPER)
route("z", [d("xi1p"), d("xi1n"), g("xg1p"), g("xg1n")], UPPER)
route("g", [comb("xg1n"), d("xg2n")], LOWER)
route("READY", [g("xg2p"), g("xg2n")], UPPER)
route("TRIP", [d("xi3p"), d("xi3n")], UPPER)
route("n", [d("xq1"), comb("xq2"), g("xq4"), g("xq5")], [11.9, 12.5] + UPPER)
route("on", [d("xq4"), d("xq5"), g("xq6")], UPPER)
route("nm", [d("xq2"), d("xq3")], [18.2])
run_check()

# label the ports
for port in ("INP", "INN", "NB", "READY", "TRIP"):
    y, low, high = next((y, low, high) for net, y, low, high in trunks if net == port)
    label("Metal4", port, (low + high) / 2, y)
label("Metal1", "VDD", 40.0, VDD_RAIL + 0.5)
label("Metal1", "VSS", 40.0, 0.4)

# write the GDS
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/cmp.gds")
for net, y, low, high in trunks:
    if net != "space":
        print(f"trunk {net:6s} y {y:5.1f} x {low:5.1f} to {high:5.1f}")
print("cmp:", top.bbox().width() / 1000, "x", top.bbox().height() / 1000, "um")

# stop here unless the picture is asked for (make layout-png)
if not os.environ.get("LAYOUT_PNG"):
    raise SystemExit(0)

# render the picture in the kit's layer colours
view = pya.LayoutView()
view.load_layout("build/gds/cmp.gds")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs("doc", exist_ok=True)
view.save_image("doc/layout-cmp.png", 900, 680)
print("wrote build/gds/cmp.gds and doc/layout-cmp.png")
