# Trip comparator layout

import functools
import os
import sys

# Import the shared helpers from this folder without leaving bytecode in the checkout.
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import CombMos, Drawing, picture  # noqa: E402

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

# set up the cell
drawing = Drawing("cmp")
box, square, place = drawing.rect, drawing.square, drawing.place
Mos = functools.partial(CombMos, drawing, MOS, NETS)
SPACE = {layer: 0.2 for layer in ("Metal1", "Metal2", "Metal3", "Metal4")}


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


# set the row heights
ROW1, ROW2, ROW3 = 2.0, 8.0, 17.0

# draw the substrate ties and the VSS rails
RIGHT = 71.2
box("Metal1", 0.0, 0.09, RIGHT, 0.69, "VSS")
place("ptap1", 0.0, 0.0, w=f"{RIGHT}u", l="0.78u")
box("Metal1", 0.0, 14.69, RIGHT, 15.29, "VSS")
place("ptap1", 0.0, 14.6, w=f"{RIGHT}u", l="0.78u")
box("Metal1", 37.5, 6.59, 57.5, 7.19, "VSS")
place("ptap1", 37.5, 6.5, w="20u", l="0.78u")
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
place("ntap1", 10.5, VDD_RAIL, w="54.5u", l="1u")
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
place("rhigh", 7.6, 13.7, rotation=3, w=RESISTOR["xrc"][0], l=RESISTOR["xrc"][1], b="0")
resistor_a, resistor_x = (7.6 - 0.28, 13.45), (7.6 + 12.78, 13.45)
for at, net in ((resistor_a, "a"), (resistor_x, "x")):
    drawing.via_stack("Metal1", "Metal3", at[0], at[1], 0.2, net, ends=False)

# place the capacitors with their top plate taps
CAP_Y = 27.0
caps = {"xcs1": 0.6, "xca": 21.4, "xcs2": 51.4}
for name, x in caps.items():
    width, length = CAPACITOR[name]
    place("cmim", x, CAP_Y, w=width, l=length)


def tap(x, net):
    square("Metal4", x, CAP_Y - 2.2, 0.2, net)
    box("TopMetal1", x - 1.0, CAP_Y - 3.0, x + 1.0, CAP_Y + 1.0)
    box("Metal5", x - 0.6, CAP_Y - 2.8, x + 0.6, CAP_Y - 1.6)
    drawing.via_stack("Metal4", "TopMetal1", x, CAP_Y - 2.2, 0.6, net, ends=False)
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
    drawing.via_stack("Metal1", "Metal4", column, CAP_Y - 0.3, 0.2, "VSS", ends=False)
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
drawing.check(SPACE)

# label the ports
for port in ("INP", "INN", "NB", "READY", "TRIP"):
    y, low, high = next((y, low, high) for net, y, low, high in trunks if net == port)
    drawing.text("Metal4", port, (low + high) / 2, y)
drawing.text("Metal1", "VDD", 40.0, VDD_RAIL + 0.5)
drawing.text("Metal1", "VSS", 40.0, 0.4)

# write the GDS
drawing.write("build/gds/cmp.gds")
for net, y, low, high in trunks:
    if net != "space":
        print(f"trunk {net:6s} y {y:5.1f} x {low:5.1f} to {high:5.1f}")
print("cmp:", drawing.top.bbox().width() / 1000, "x", drawing.top.bbox().height() / 1000, "um")

# stop here unless the picture is asked for (make layout-png)
if not os.environ.get("LAYOUT_PNG"):
    raise SystemExit(0)

# render the picture in the kit's layer colours
picture("build/gds/cmp.gds", "doc/layout-cmp.png", 900, 680)
