# Overshoot comparator layout

import functools
import os
import sys

# Import the shared helpers from this folder without leaving bytecode in the checkout.
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import CombMos, Drawing, picture  # noqa: E402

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

# set up the cell
drawing = Drawing("cmpo")
box, square, place = drawing.rect, drawing.square, drawing.place
Mos = functools.partial(CombMos, drawing, MOS, NETS)
SPACE = {layer: 0.21 for layer in ("Metal1", "Metal2", "Metal3", "Metal4")}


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


# set the rows and rails
ROW1, ROW2, ROW3 = 2.0, 8.0, 17.0
RAISED = 11.0
RIGHT = 61.6
VDD_RAIL = 22.4

# lay the VSS tie rows
for y in (0.0, 6.5, 14.6):
    place("ptap1", 0.0, y, w=f"{RIGHT}u", l="0.78u")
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
place("ntap1", 10.5, VDD_RAIL, w="50.3u", l="1u")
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
place("rhigh", res_x, 13.7, rotation=3, w=RESISTOR["xrc"][0], l=RESISTOR["xrc"][1], b="0")
res_length = float(RESISTOR["xrc"][1][:-1])
resistor_a, resistor_x = (res_x - 0.28, 13.45), (res_x + res_length + 0.28, 13.45)
for at, net in ((resistor_a, "a"), (resistor_x, "x")):
    drawing.via_stack("Metal1", "Metal3", at[0], at[1], 0.2, net, ends=False)

# place the capacitors over the rows
# The lead capacitor lies over the pair and the tail capacitor over the logic, so no plate covers u.
# Top plates are reached above the VDD rail, and every Via4 stays in a plate's margin, out of the MIM.
CAP_TOP = 21.6
caps = {"xca": 0.6, "xcs1": 42.3}
for name, x in caps.items():
    length = float(CAPACITOR[name][1][:-1])
    place("cmim", x, CAP_TOP - length, w=CAPACITOR[name][0], l=CAPACITOR[name][1])
TAP_Y = CAP_TOP + 2.0


def tap(x, net):
    square("Metal4", x, TAP_Y, 0.2, net)
    box("TopMetal1", x - 1.2, CAP_TOP - 2.0, x + 2.4, TAP_Y + 0.8)
    box("Metal5", x - 0.6, TAP_Y - 0.6, x + 0.6, TAP_Y + 0.6)
    drawing.via_stack("Metal4", "TopMetal1", x, TAP_Y, 0.6, net, ends=False)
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
drawing.via_stack("Metal1", "Metal4", edge_x, 15.0, 0.2, "VSS", ends=False)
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
drawing.check(SPACE)

# drop the lead capacitor plate onto the a trunk
a_y = next(y for net, y, *_ in trunks if net == "a")
lead_x = caps["xca"] + float(CAPACITOR["xca"][0][:-1]) + 0.3
square("Via4", lead_x, a_y, 0.095)
square("Metal4", lead_x, a_y, 0.2)

# label the ports
for net in ("INP", "INN", "NB", "IPASS", "READY", "OVR"):
    for trunk_net, y, low, high in trunks:
        if trunk_net == net:
            drawing.text("Metal4", net, (low + high) / 2, y)
            break
drawing.text("Metal1", "VDD", 40.0, VDD_RAIL + 0.5)
drawing.text("Metal1", "VSS", 40.0, 0.4)

# write the GDS and the picture
drawing.write("build/gds/cmpo.gds")
for net, y, low, high in trunks:
    print(f"trunk {net:6s} y {y:5.1f} x {low:5.1f} to {high:5.1f}")
print("cmpo:", drawing.top.bbox().width() / 1000, "x", drawing.top.bbox().height() / 1000, "um")

# stop here unless the picture is asked for (make layout-png)
if not os.environ.get("LAYOUT_PNG"):
    raise SystemExit(0)

picture("build/gds/cmpo.gds", "doc/layout-cmpo.png", 900, 380)
