# Overshoot comparator layout
import os
import pya

# device sizes, as in circuit/cmpo.spice
MOS = {
    "xd": ("nmos", "8u", "2u", 4),
    "xt1": ("nmos", "8u", "2u", 4),
    "xt1f": ("nmos", "1u", "2u", 1),
    "xm1": ("nmos", "24u", "1u", 6),
    "xm2": ("nmos", "24u", "1u", 6),
    "xm3": ("pmos", "2u", "0.5u", 1),
    "xm4": ("pmos", "2u", "0.5u", 1),
    "xt2": ("nmos", "8u", "2u", 4),
    "xt2f": ("nmos", "0.5u", "2u", 1),
    "xm5": ("nmos", "2u", "0.5u", 2),
    "xm6": ("nmos", "2u", "0.5u", 2),
    "xm7": ("pmos", "2u", "0.5u", 1),
    "xm8": ("pmos", "2u", "0.5u", 1),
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
RESISTOR = {"xrc": ("0.5u", "6u")}
CAPACITOR = {"xcs1": ("18u", "18u"), "xca": ("20u", "20u")}

# nets of each transistor: drain, gate, source (the source strips form the comb)
NETS = {
    "xd": ("IPASS", "IPASS", "VSS"), "xt1": ("s1", "IPASS", "VSS"), "xt1f": ("s1", "NB", "VSS"),
    "xm1": ("a", "INN", "s1"), "xm2": ("x", "INP", "s1"),
    "xm3": ("a", "a", "VDD"), "xm4": ("x", "a", "VDD"),
    "xt2": ("s2", "IPASS", "VSS"), "xt2f": ("s2", "NB", "VSS"),
    "xm5": ("u", "a", "s2"), "xm6": ("r", "x", "s2"),
    "xm7": ("r", "r", "VDD"), "xm8": ("u", "r", "VDD"),
    "xh1": ("h", "r", "VDD"), "xh2": ("a", "zb", "h"),
    "xi1p": ("z", "u", "VDD"), "xi1n": ("z", "u", "VSS"),
    "xg1p": ("zb", "z", "VDD"), "xg2p": ("zb", "READY", "VDD"),
    "xg1n": ("zb", "z", "g"), "xg2n": ("g", "READY", "VSS"),
    "xi3p": ("OVR", "zb", "VDD"), "xi3n": ("OVR", "zb", "VSS"),
    "xq1": ("n", "NB", "VSS"), "xq2": ("n", "VSS", "nm"), "xq3": ("nm", "VSS", "VDD"),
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
top = layout.create_cell("cmpo")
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
        square(cut, x, y, 0.21 if cut == "TopVia1" else 0.095)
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

    def __init__(self, name, x, y, flip=False, parts=1, dummy=False):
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

        # gate bar and its contacts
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

        # source comb over the even strips
        for s in sources:
            self.box("Metal1", s[0], s[3] - 0.01, s[2], h + 0.56, self.source)
        self.box("Metal1", sources[0][0], h + 0.30, w + 0.75, h + 0.56, self.source)
        self.comb_at = self.point(w + 0.55, h + 0.43)
        self.comb = (self.point(sources[0][0], h + 0.30), self.point(w + 0.75, h + 0.56))

        # drain bar over the odd strips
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


# trunks on Metal4, branches on Metal3
trunks = []
branches = []


def branch_span(net, x, y1, y2):
    low, high = min(y1, y2) - 0.145, max(y1, y2) + 0.145
    if high - low < 0.75:
        low, high = min(low, y2 - 0.375), max(high, y2 + 0.375)
    for other, ox, olow, ohigh in branches:
        if other != net and abs(ox - x) < 0.52 and olow < high + 0.21 and low < ohigh + 0.21:
            raise RuntimeError(f"branch {net} at x {x:.2f} meets {other} at x {ox:.2f}")
    return low, high


def trunk(net, y, points):
    """A Metal4 trunk at height y that every point (on Metal3) reaches by a vertical branch."""
    xs = [p[0] for p in points]
    low, high = min(xs) - 0.15, max(xs) + 0.15
    for other, oy, olow, ohigh in trunks:
        if other != net and abs(oy - y) < 0.52 and olow < high + 0.25 and low < ohigh + 0.25:
            raise RuntimeError(f"trunk {net} at y {y:.2f} meets {other}")
    spans = [branch_span(net, px, py, y) for px, py in points]
    if high - low < 0.6:
        low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
    trunks.append((net, y, low, high))
    box("Metal4", low, y - 0.15, high, y + 0.15, net)
    placed = []
    for (px, py), (bottom, top_) in zip(points, spans):
        branches.append((net, px, bottom, top_))
        box("Metal3", px - 0.1, bottom, px + 0.1, top_, net)
        if all(abs(px - vx) >= 0.41 for vx in placed):
            placed.append(px)
            square("Via3", px, y, 0.095)

    # fill between close branches of the net where both run, which would leave a notch
    for i, (ax, ay) in enumerate(points):
        for (bx, by), span in zip(points[i + 1:], spans[i + 1:]):
            bottom, top_ = max(spans[i][0], span[0]), min(spans[i][1], span[1])
            if 0 < abs(ax - bx) < 0.45 and bottom < top_:
                box("Metal3", min(ax, bx), bottom, max(ax, bx), top_, net)


def route(net, points, heights):
    reasons = []
    for y in heights:
        try:
            trunk(net, y, points)
            return y
        except RuntimeError as error:
            reasons.append(f"{y}: {error}")
    raise RuntimeError(f"no height for {net}: " + "; ".join(reasons))


def label(layer, net, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(pya.Text(net, pya.Trans(um(x), um(y))))


def run_check():
    """Stop on two nets drawn closer than the metal space, which LVS would report as a short."""
    for layer in ["Metal1", "Metal2", "Metal3", "Metal4"]:
        nets = {net: region.merged() for (name, net), region in drawn.items() if name == layer}
        names = sorted(nets)
        for i, one in enumerate(names):
            for other in names[i + 1:]:
                close = nets[one].separation_check(nets[other], um(0.21))
                touching = nets[one].interacting(nets[other])
                if not close.is_empty() or not touching.is_empty():
                    where = close.bbox() if touching.is_empty() else touching.bbox()
                    raise RuntimeError(f"{layer}: {one} and {other} meet near "
                                       f"({where.left / 1000:.2f}, {where.bottom / 1000:.2f})")


# set the rows and rails
ROW1, ROW2, ROW3 = 2.0, 8.0, 17.0
RAISED = 11.0
RIGHT = 61.6
VDD_RAIL = 22.4

# lay the VSS tie rows
for y in (0.0, 6.5, 14.6):
    place(pcell("ptap1", w=f"{RIGHT}u", l="0.78u"), 0.0, y)
    box("Metal1", 0.0, y + 0.09, RIGHT, y + 0.69, "VSS")

# place the tails and mirror, common centroid about the split diode
devices = {}
mirror = []
for name, x in [("xt1", 7.0), ("xt2", 13.4), ("xd", 19.8), ("xd", 26.2), ("xt2", 32.6), ("xt1", 39.0)]:
    mirror.append(Mos(name, x, ROW1, flip=True, parts=2))
for name, x in [("xt1f", 3.0), ("xt2f", 45.4), ("xq1", 49.4)]:
    devices[name] = Mos(name, x, ROW1, flip=True)

# place the input pair, ABBA with a dummy at each end
units = [("dummy", 0.8), ("xm1", 3.48), ("xm2", 8.92), ("xm2", 14.36), ("xm1", 19.8), ("dummy", 25.24)]
pair = [Mos("xm1" if name == "dummy" else name, x, ROW2, flip=True, parts=6 if name == "dummy" else 2,
            dummy=name == "dummy") for name, x in units]
first, last = pair[1].comb[0], pair[4].comb[1]
box("Metal1", first[0], first[1], last[0] - 0.75, last[1], "s1")
for unit in (pair[0], pair[-1]):
    at = unit.gate_at
    box("Metal1", at[0] - 0.15, at[1], at[0] + 0.15, 14.8, "VSS")

# place the second stage and the NMOS logic below their PMOS partners
# The short devices are raised under the PMOS row to keep u and z short. xi3n is too tall for that.
row2 = [("xm6", 28.3), ("xm5", 31.5), ("xi1n", 34.9), ("xg1n", 37.7), ("xg2n", 40.5), ("xq5", 46.5)]
for name, x in row2:
    devices[name] = Mos(name, x, RAISED, flip=True)
devices["xi3n"] = Mos("xi3n", 43.3, ROW2, flip=True)

# place the PMOS row
row3 = [("xm3", 11.0), ("xm4", 14.1), ("xh1", 19.0), ("xh2", 23.0), ("xm7", 26.0), ("xm8", 28.3),
        ("xq6", 30.9), ("xi1p", 34.9), ("xg1p", 37.7), ("xg2p", 40.5), ("xi3p", 43.3), ("xq4", 46.5)]
for name, x in row3:
    devices[name] = Mos(name, x, ROW3)

# stack the long start-up pull-ups and tie the well
devices["xq2"] = Mos("xq2", 49.3, ROW3)
devices["xq3"] = Mos("xq3", 49.3, ROW3 + 2.0)
place(pcell("ntap1", w="50.3u", l="1u"), 10.5, VDD_RAIL)
box("Metal1", 10.5, VDD_RAIL + 0.1, 60.8, VDD_RAIL + 0.9, "VDD")
box("NWell", 10.0, 15.95, 61.3, VDD_RAIL + 1.3)

# tie the sources to their rails
for device in list(devices.values()) + mirror:
    a, b = device.comb
    if device.source == "VDD":
        box("Metal1", a[0], a[1], a[0] + 0.3, VDD_RAIL + 0.5, "VDD")
    elif device.source == "VSS" and device.y == ROW1:
        box("Metal1", a[0], 0.5, b[0], max(a[1], b[1]), "VSS")
    elif device.source == "VSS":
        box("Metal1", a[0], 7.0, a[0] + 0.3, max(a[1], b[1]), "VSS")

# hold the start-up gates at VSS
for name in ("xq2", "xq3"):
    at = devices[name].gate_at
    box("Metal1", at[0] - 0.15, 15.0, at[0] + 0.15, at[1] + 0.13, "VSS")

# place the load resistor between a and x
res_x = 9.9
place(pcell("rhigh", w=RESISTOR["xrc"][0], l=RESISTOR["xrc"][1], b="0"), res_x, 13.7, rotation=3)
res_length = float(RESISTOR["xrc"][1][:-1])
resistor_a, resistor_x = (res_x - 0.28, 13.45), (res_x + res_length + 0.28, 13.45)
for at, net in ((resistor_a, "a"), (resistor_x, "x")):
    stack(at[0], at[1], "Metal1", "Metal3", net)

# place the capacitors over the rows
# The lead capacitor lies over the pair and the tail capacitor over the logic, so no plate covers u.
# Top plates are reached above the VDD rail, and every Via4 stays in a plate's margin, out of the MIM.
CAP_TOP = 21.6
caps = {"xca": 0.6, "xcs1": 42.3}
for name, x in caps.items():
    length = float(CAPACITOR[name][1][:-1])
    place(pcell("cmim", w=CAPACITOR[name][0], l=CAPACITOR[name][1]), x, CAP_TOP - length)
TAP_Y = CAP_TOP + 2.0


def tap(x, net):
    square("Metal4", x, TAP_Y, 0.2, net)
    box("TopMetal1", x - 1.2, CAP_TOP - 2.0, x + 2.4, TAP_Y + 0.8)
    box("Metal5", x - 0.6, TAP_Y - 0.6, x + 0.6, TAP_Y + 0.6)
    stack(x, TAP_Y, "Metal4", "TopMetal1", net)
    square("Via3", x, TAP_Y, 0.095)
    return (x, TAP_Y)


inp_tap = tap(pair[2].gate_at[0], "INP")
s1_tap = tap(41.9, "s1")

# take the tail capacitor plate to the VSS ties
plate_x = caps["xcs1"] + float(CAPACITOR["xcs1"][0][:-1]) + 0.3
plate_y = CAP_TOP + 0.3
edge_x = RIGHT - 0.3
square("Via4", plate_x, plate_y, 0.095)
box("Metal4", plate_x - 0.2, plate_y - 0.2, edge_x + 0.2, plate_y + 0.2, "VSS")
box("Metal4", edge_x - 0.2, 14.8, edge_x + 0.2, plate_y + 0.2, "VSS")
stack(edge_x, 15.0, "Metal1", "Metal4", "VSS")
box("Metal1", 0.0, 0.09, 0.6, 15.29, "VSS")
box("Metal1", RIGHT - 0.6, 0.09, RIGHT, 15.29, "VSS")


# route
def d(name):
    return devices[name].drain_at


def g(name):
    return devices[name].gate_at


def comb(name):
    return devices[name].comb_access()


A1, B1, B2, A2 = pair[1:5]
UPPER = [13.1, 13.7, 14.3, 14.9, 15.5, 16.1, 12.5, 11.9, 11.3, 10.7, 10.1, 16.7, 17.3, 17.9, 18.5]
LOWER = [5.3, 5.9, 6.5, 7.1, 4.7, 4.1, 3.5, 2.9, 2.3, 1.7, 1.1]
tails = {name: [unit for unit in mirror if unit.name == name] for name in ("xd", "xt1", "xt2")}

# Trunk heights keep INP and a off the x trunk and on off u, because coupling there slows the trip.
route("x", [B1.drain_at, B2.drain_at, d("xm4"), resistor_x, g("xm6")], [12.5] + UPPER)
route("a", [A1.drain_at, A2.drain_at, d("xm3"), g("xm3"), g("xm4"), resistor_a, g("xm5"), d("xh2")],
      [13.7, 14.3] + UPPER)
route("INN", [A1.gate_at, A2.gate_at], [11.3, 11.9] + UPPER)
route("INP", [B1.gate_at, B2.gate_at, inp_tap], [10.7, 10.1] + UPPER)
route("s1", [unit.drain_at for unit in tails["xt1"]] + [d("xt1f"), s1_tap, A1.comb_access(),
                                                           B2.comb_access()], LOWER)
route("s2", [unit.drain_at for unit in tails["xt2"]] + [d("xt2f"), comb("xm5"), comb("xm6")], LOWER)
route("IPASS", [unit.drain_at for unit in tails["xd"]] + [unit.gate_at for unit in mirror], LOWER)
route("NB", [g("xt1f"), g("xt2f"), g("xq1")], LOWER)
route("r", [d("xm6"), d("xm7"), g("xm7"), g("xm8"), g("xh1")], UPPER)
route("u", [d("xm5"), d("xm8"), g("xi1p"), g("xi1n"), d("xq6")], [11.3, 10.7, 10.1] + UPPER)
route("h", [d("xh1"), comb("xh2")], UPPER)
route("zb", [g("xh2"), d("xg1p"), d("xg2p"), d("xg1n"), g("xi3p"), g("xi3n")], [18.5, 19.1] + UPPER)
route("z", [d("xi1p"), d("xi1n"), g("xg1p"), g("xg1n")], UPPER)
route("g", [comb("xg1n"), d("xg2n")], [11.3, 10.7, 10.1] + LOWER)
route("READY", [g("xg2p"), g("xg2n")], UPPER)
route("OVR", [d("xi3p"), d("xi3n")], UPPER)
route("n", [d("xq1"), d("xq2"), g("xq4"), g("xq5")], UPPER)
route("on", [d("xq4"), d("xq5"), g("xq6")], [19.7, 20.3] + UPPER)
route("nm", [comb("xq2"), d("xq3")], [18.2, 18.8])
run_check()

# drop the lead capacitor plate onto the a trunk
a_y = next(y for net, y, *_ in trunks if net == "a")
lead_x = caps["xca"] + float(CAPACITOR["xca"][0][:-1]) + 0.3
square("Via4", lead_x, a_y, 0.095)
square("Metal4", lead_x, a_y, 0.2)

# label the ports
for net in ("INP", "INN", "NB", "IPASS", "READY", "OVR"):
    for trunk_net, y, low, high in trunks:
        if trunk_net == net:
            label("Metal4", net, (low + high) / 2, y)
            break
label("Metal1", "VDD", 40.0, VDD_RAIL + 0.5)
label("Metal1", "VSS", 40.0, 0.4)

# write the GDS and the picture
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/cmpo.gds")
for net, y, low, high in trunks:
    print(f"trunk {net:6s} y {y:5.1f} x {low:5.1f} to {high:5.1f}")
print("cmpo:", top.bbox().width() / 1000, "x", top.bbox().height() / 1000, "um")

# stop here unless the picture is asked for (make layout-png)
if not os.environ.get("LAYOUT_PNG"):
    raise SystemExit(0)

view = pya.LayoutView()
view.load_layout("build/gds/cmpo.gds")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs("doc", exist_ok=True)
view.save_image("doc/layout-cmpo.png", 900, 380)
print("wrote build/gds/cmpo.gds and doc/layout-cmpo.png")
