# Sink and clamp layout

import os
import sys

# Import the shared helpers from this folder without leaving bytecode in the checkout.
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Drawing, picture  # noqa: E402

# device sizes, as in circuit/sinkclamp.spice: kind, total width, length (um), fingers
MOS = {
    "xrn": ("nmos", 4.0, 2.0, 2),
    "xrep": ("pmos", 2.0, 0.13, 1),
    "xmr": ("pmos", 20.0, 0.13, 10),
    "xms": ("pmos", 300.0, 0.13, 30),
    "xsw": ("nmos", 40.0, 0.13, 4),
    "xmx": ("pmos", 100.0, 0.13, 10),
    "xxw": ("pmos", 20.0, 0.5, 2),
    "xtip": ("pmos", 2.0, 0.13, 1),
    "xtin": ("nmos", 1.0, 0.13, 1),
    "xpu": ("pmos", 200.0, 2.0, 20),
    "xpw": ("pmos", 10.0, 0.13, 1),
    "xct": ("nmos", 5.0, 2.0, 1),
    "xcd": ("nmos", 2.0, 0.5, 1),
    "xco": ("nmos", 4.0, 0.5, 1),
    "xcpd": ("pmos", 4.0, 0.13, 1),
    "xcsw": ("pmos", 40.0, 0.13, 4),
    "xcpo": ("pmos", 2.0, 0.13, 1),
    "xoip": ("pmos", 2.0, 0.13, 1),
    "xoin": ("nmos", 1.0, 0.13, 1),
}
CAP = {"w": 58.0, "l": 58.0}

# drain, gate and source of each transistor
NETS = {
    "xrn": ("g2", "NB", "VSS"), "xrep": ("r", "r", "VDD"), "xmr": ("g2", "g2", "r"),
    "xms": ("sd", "g2", "GATE"), "xsw": ("sd", "TRIP", "VSS"), "xmx": ("xd", "g2", "GATE"),
    "xxw": ("xd", "tripb", "X"), "xtip": ("tripb", "TRIP", "VDD"), "xtin": ("tripb", "TRIP", "VSS"),
    "xpu": ("pu", "PB", "VDD"), "xpw": ("GATE", "tripb", "pu"), "xct": ("ICL", "NB", "VSS"),
    "xcd": ("ICL", "ICL", "VSS"), "xco": ("pd", "ICL", "VSS"), "xcpd": ("pd", "pd", "VDD"),
    "xcsw": ("cs", "ovrb", "VDD"), "xcpo": ("GATE", "pd", "cs"), "xoip": ("ovrb", "OVR", "VDD"),
    "xoin": ("ovrb", "OVR", "VSS"),
}
SUPPLIES = ("VDD", "VSS")

CELL = "sinkclamp"
GDS = "build/gds/sinkclamp.gds"
PNG = "doc/layout-sinkclamp.png"

# set up the cell
drawing = Drawing(CELL)
rect, via, vias, stack = drawing.rect, drawing.via, drawing.vias, drawing.stack
label, place = drawing.label, drawing.place


def pin_stack(x, y, net):
    """Vias from a Metal1 bar at (x, y) up to a Metal3 pad."""
    via("Via1", x, y)
    rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
    via("Via2", x, y)
    rect("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
    return (x, y)


def span(name):
    """Drawn width of a transistor's active."""
    _, _, length, fingers = MOS[name]
    return fingers * (length + 0.38) + 0.3


def finger(name):
    _, width, _, fingers = MOS[name]
    return width / fingers


class Mos:
    """A MOS PCell with a poly gate strap on one side and its terminals on Metal2 bands.

    Local y runs from the gate strap (below 0) across the active (0 to the finger width); a
    flipped device has its strap on top. Even contact columns are the source, odd ones the drain.
    A supply source leaves its columns on Metal1 away from the gate, towards a tie strip.
    """

    def __init__(self, name, x, y, flip=False, near=None):
        kind, width, length, fingers = MOS[name]
        self.name, self.x, self.y, self.flip = name, x, y, flip
        self.length, self.fingers = length, fingers
        self.pitch = length + 0.38
        self.width = span(name)
        self.height = finger(name)
        self.right = x + self.width
        self.drain, self.gate, self.source = NETS[name]
        place(kind, x, y + (self.height if flip else 0), mirror=flip,
              w=f"{width:g}u", l=f"{length:g}u", ng=fingers)

        # bands for the terminals that are not a supply
        terminals = [(self.drain, 1), (self.source, 0)]
        if near == self.source:
            terminals.reverse()
        terminals = [(net, first) for net, first in terminals if net not in SUPPLIES]
        h = self.height
        margin = 0.1 if h < 4 else 0.2
        if len(terminals) == 1:
            spans = [(margin, h - margin)]
        else:
            spans = [(margin, h / 2 - 0.3), (h / 2 + 0.3, h - margin)]
        self.band = {}
        for (net, first), (low, high) in zip(terminals, spans):
            self.band[net] = (low, high)
            self.box("Metal2", 0.025, low, self.width - 0.025, high, net)
            for centre in self.columns(first):
                self.box("Metal1", centre - 0.125, low, centre + 0.125, high, net)
                a, b = self.point(centre - 0.125, low), self.point(centre + 0.125, high)
                vias("Via1", min(a[0], b[0]), min(a[1], b[1]), max(a[0], b[0]), max(a[1], b[1]),
                     margin=0.03, end=0.06)

        # gate strap and its Metal1 bar
        fingers_at = [0.15 + 0.19 + k * self.pitch for k in range(fingers)]
        for left in fingers_at:
            self.box("GatPoly", left, -0.36, left + length, -0.17)
            centre = left + length / 2
            self.box("Cont", centre - 0.08, -0.58, centre + 0.08, -0.42)
        first_centre = fingers_at[0] + length / 2
        last_centre = fingers_at[-1] + length / 2
        self.box("GatPoly", min(fingers_at[0], first_centre - 0.15), -0.65,
                 max(fingers_at[-1] + length, last_centre + 0.15), -0.35)
        self.bar = (first_centre - 0.13, last_centre + 0.13)
        if self.gate == self.drain and self.gate in self.band and len(self.band) == 1:
            # diode: the drain band reaches down over the bar
            low, high = self.band[self.gate]
            self.bar = (0.025, self.width - 0.025)
            self.box("Metal2", 0.025, -0.63, self.width - 0.025, low, self.gate)
            via("Via1", *self.point(self.width / 2, -0.5))
        self.box("Metal1", self.bar[0], -0.63, self.bar[1], -0.37, self.gate)

    def columns(self, first):
        return [0.15 + k * self.pitch for k in range(first, self.fingers + 1, 2)]

    def point(self, px, py):
        return (self.x + px, self.y + (self.height - py if self.flip else py))

    def box(self, layer, x1, y1, x2, y2, net=None):
        a, b = self.point(x1, y1), self.point(x2, y2)
        rect(layer, a[0], a[1], b[0], b[1], net)

    def supply(self, strip_y):
        """Run the supply columns on Metal1 to the tie strip at absolute height strip_y."""
        net = self.source
        for centre in self.columns(0):
            x = self.x + centre
            edge = self.point(0, self.height - 0.2)[1]
            rect("Metal1", x - 0.125, edge, x + 0.125, strip_y, net)

    def gate_pin(self, side):
        """A stack from the gate bar to Metal3 in the gap on one side."""
        px = -0.55 if side == "left" else self.width + 0.55
        self.box("Metal1", min(px - 0.2, self.bar[0]), -0.63, max(px + 0.2, self.bar[1]), -0.37, self.gate)
        return pin_stack(*self.point(px, -0.5), self.gate)

    def band_pin(self, net, px=None):
        """A Via2 on a band at px (the device centre unless given), the band widened to reach it."""
        low, high = self.band[net]
        px = self.width / 2 if px is None else px
        if px < 0.025 or px > self.width - 0.025:
            self.box("Metal2", min(px - 0.2, 0.025), low, max(px + 0.2, self.width - 0.025), high, net)
        at = self.point(px, (low + high) / 2)
        via("Via2", *at)
        rect("Metal3", at[0] - 0.15, at[1] - 0.2, at[0] + 0.15, at[1] + 0.2, net)
        return at

    def band_box(self, net):
        low, high = self.band[net]
        a, b = self.point(0.025, low), self.point(self.width - 0.025, high)
        return (a[0], min(a[1], b[1]), b[0], max(a[1], b[1]))


def bridge(first, second, net):
    """Join a net's bands across the gap between two neighbours on Metal2."""
    a, b = first.band_box(net), second.band_box(net)
    rect("Metal2", a[2] - 0.1, max(a[1], b[1]), b[0] + 0.1, min(a[3], b[3]), net)


def join_gates(first, second):
    """Join the gate bars of two neighbours on Metal1."""
    y1, y2 = sorted((first.point(0, -0.63)[1], first.point(0, -0.37)[1]))
    rect("Metal1", first.x + first.bar[1] - 0.1, y1, second.x + second.bar[0] + 0.1, y2, first.gate)


def overlay(box, net):
    """Metal3 over a band, joined by a full Via2 array."""
    rect("Metal3", *box, net)
    vias("Via2", *box)


def route(net, pins, y):
    """Metal3 from every pin to a Metal4 trunk at height y."""
    xs = [x for x, _ in pins]
    for x, pin_y in pins:
        low, high = min(pin_y, y), max(pin_y, y)
        rect("Metal3", x - 0.15, low - 0.2, x + 0.15, high + 0.15, net)
        via("Via3", x, y)
    low, high = min(xs) - 0.15, max(xs) + 0.15
    if high - low < 0.6:
        low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
    rect("Metal4", low, y - 0.15, high, y + 0.15, net)
    return (low, y - 0.15, high, y + 0.15)


def tie_ring(pcell, x1, y1, x2, y2, net, bottom=1.0):
    """Tie strips inside the box, 1 um wide (the bottom one as given), joined in Metal1."""
    height = y2 - y1
    place(pcell, x1, y1, w="1u", l=f"{height:.2f}u")
    place(pcell, x2 - 1.0, y1, w="1u", l=f"{height:.2f}u")
    rect("Metal1", x1 + 0.1, y1 + 0.1, x1 + 0.9, y2 - 0.1, net)
    rect("Metal1", x2 - 0.9, y1 + 0.1, x2 - 0.1, y2 - 0.1, net)
    tie_strip(pcell, x1, x2, y1, net, bottom)
    tie_strip(pcell, x1, x2, y2 - 1.0, net)


def tie_strip(pcell, x1, x2, y, net, height=1.0):
    """A strip between the sides of a ring, 0.3 um clear of them, joined to them in Metal1."""
    # The gap keeps the contacts apart while an ntap's nBuLay still merges with the sides.
    length = x2 - x1 - 2.6
    place(pcell, x1 + 1.3, y, w=f"{length:.2f}u", l=f"{height:g}u")
    rect("Metal1", x1 + 0.1, y + 0.1, x2 - 0.1, y + height - 0.1, net)
    if pcell == "ptap1":
        rect("pSD", x1 - 0.03, y - 0.03, x2 + 0.03, y + height + 0.03)


# rows: tie strips, NMOS row, channel, two PMOS rows
GAP = 1.1
TRACK = 0.6
S0 = (0.0, 2.0)
N_TOP = S0[1] + 0.9 + max(finger(name) for name in MOS if MOS[name][0] == "nmos")
S1 = N_TOP + 1.3
CHANNEL = N_TOP + 1.05
T0 = N_TOP + 3.3
P1 = N_TOP + 5.8
T1 = P1 + finger("xms") + 1.0
P2 = T1 + 2.0
T2 = P2 + finger("xpu") + 1.5
TOP = T2 + 3.0

# PMOS row, gates below
ROW_RIGHT = 51.2
p1_order = ["xrep", "xmr", "xcpd", "xcsw", "xcpo", "xoip", "xtip", "xpw", "xms", "xmx", "xxw"]
near = {"xmr": "r", "xcpo": "cs", "xpw": "pu"}
dev = {}
x = 0.0
for name in p1_order:
    # Keep the row as long as it was with the 200 um Miller-charge device, so the pull-up
    # row above and its PB pin keep their places.
    if name == "xxw":
        x = max(x, ROW_RIGHT - span(name))
    dev[name] = Mos(name, x, P1, near=near.get(name))
    x = dev[name].right + GAP
p1_right = dev["xxw"].right

# pull-up above, gate on top
xpu_x = round((p1_right - span("xpu")) / 2 * 200) / 200
dev["xpu"] = Mos("xpu", xpu_x, P2, flip=True)

# NMOS row, gates on top, each below its partner
# The inverter's NMOS sits with its drain under the pull-up switch's gate pin, both tripb.
n_at = {"xrn": 0.0}
for name, before in (("xct", "xrn"), ("xcd", "xct"), ("xco", "xcd")):
    n_at[name] = n_at[before] + span(before) + GAP
n_at["xoin"] = dev["xoip"].x
n_at["xtin"] = dev["xpw"].right + 0.55 - span("xtin") / 2
n_at["xsw"] = n_at["xtin"] + span("xtin") + GAP
for name, x in n_at.items():
    dev[name] = Mos(name, x, N_TOP - finger(name), flip=True)

# supply columns to the tie strips
for name in ["xrep", "xcpd", "xcsw", "xoip", "xtip"]:
    dev[name].supply(T1 + 0.2)
dev["xpu"].supply(T1 + 0.8)
for name in n_at:
    dev[name].supply(S0[1] - 0.2)

# joins between neighbours
bridge(dev["xrep"], dev["xmr"], "r")
bridge(dev["xcsw"], dev["xcpo"], "cs")
bridge(dev["xpw"], dev["xms"], "GATE")
bridge(dev["xms"], dev["xmx"], "GATE")
bridge(dev["xmx"], dev["xxw"], "xd")
bridge(dev["xct"], dev["xcd"], "ICL")
join_gates(dev["xms"], dev["xmx"])
join_gates(dev["xrn"], dev["xct"])
join_gates(dev["xcd"], dev["xco"])
join_gates(dev["xtin"], dev["xsw"])

# sink path on wide Metal3: GATE over the sink copies, sd down to the switch, xd over the Miller path
xms, xmx, xxw, xsw = dev["xms"], dev["xmx"], dev["xxw"], dev["xsw"]
gate_box = (xms.x + 0.025, xms.band_box("GATE")[1], xmx.right - 0.025, xms.band_box("GATE")[3])
overlay(gate_box, "GATE")
overlay(xms.band_box("sd"), "sd")
overlay(xsw.band_box("sd"), "sd")
rect("Metal3", xsw.x + 0.025, xsw.band_box("sd")[1], xsw.right - 0.025, xms.band_box("sd")[3], "sd")
xd_box = (xmx.x + 0.025, xmx.band_box("xd")[1], xxw.right - 0.025, xmx.band_box("xd")[3])
overlay(xd_box, "xd")
x_box = xxw.band_box("X")
overlay(x_box, "X")

# pins for the channel between the NMOS row and the PMOS row
pins = {
    "g2": [dev["xrn"].band_pin("g2"), dev["xmr"].band_pin("g2"), dev["xmr"].gate_pin("right"),
           xmx.gate_pin("left")],
    "pd": [dev["xco"].band_pin("pd"), dev["xcpd"].band_pin("pd"), dev["xcpo"].gate_pin("right")],
    "ovrb": [dev["xoin"].band_pin("ovrb"), dev["xoip"].band_pin("ovrb"), dev["xcsw"].gate_pin("left")],
    "OVR": [dev["xoin"].gate_pin("right"), dev["xoip"].gate_pin("right")],
    "TRIP": [dev["xtin"].gate_pin("right"), dev["xtip"].gate_pin("right")],
    "tripb": [dev["xtin"].band_pin("tripb"), dev["xtip"].band_pin("tripb"), dev["xpw"].gate_pin("right"),
              xxw.gate_pin("left")],
    "GATE": [dev["xcpo"].band_pin("GATE"), dev["xpw"].band_pin("GATE")],
}
nb_pin = dev["xct"].gate_pin("right")
icl_pin = dev["xcd"].gate_pin("right")
pb_pin = dev["xpu"].gate_pin("right")

# pull-up drain up to its switch
pu_low = dev["xpw"].band_pin("pu", dev["xpw"].width + 0.55)
pu_high = dev["xpu"].band_pin("pu", pu_low[0] - dev["xpu"].x)
rect("Metal3", pu_low[0] - 0.15, pu_low[1], pu_high[0] + 0.15, pu_high[1], "pu")

# trunks across the channel
order = ["TRIP", "OVR", "tripb", "GATE", "pd", "ovrb", "g2"]
trunks = {}
for index, net in enumerate(order):
    trunks[net] = route(net, pins[net], CHANNEL + 0.15 + index * TRACK)

# substrate ring with a strip between the NMOS row and the well
ring_x1, ring_x2 = -4.0, p1_right + 4.0
tie_ring("ptap1", ring_x1, S0[0], ring_x2, TOP, "VSS", bottom=S0[1] - S0[0])
tie_strip("ptap1", ring_x1, ring_x2, S1, "VSS")
stack("Metal1", "Metal4", ring_x1 + 0.1, S0[0] + 0.2, ring_x2 - 0.1, S0[1] - 0.2, "VSS")

# well ring with a strip between the PMOS rows
well_x1, well_x2 = -2.0, p1_right + 2.0
tie_ring("ntap1", well_x1, T0, well_x2, T2 + 1.0, "VDD")
tie_strip("ntap1", well_x1, well_x2, T1, "VDD")
rect("NWell", well_x1 - 0.4, T0 - 0.4, well_x2 + 0.4, T2 + 1.4)

# capacitor over the whole block, its Metal5 plate on VSS
cap_x, cap_y = ring_x1 + 0.6, S0[0] + 0.6
place("cmim", cap_x, cap_y, w=f"{CAP['w']:g}u", l=f"{CAP['l']:g}u")
vias("Via4", ring_x1 + 0.1, S0[0] + 0.2, ring_x2 - 0.1, S0[1] - 0.2)

# top plate tap beside the plate, reached by the g2 trunk
tap = (cap_x - 2.2, trunks["g2"][1] + 0.15)
rect("Metal4", tap[0] - 0.3, trunks["g2"][1], trunks["g2"][2], trunks["g2"][3], "g2")
via("Via4", *tap)
rect("Metal5", tap[0] - 0.6, tap[1] - 0.6, tap[0] + 0.6, tap[1] + 0.6)
via("TopVia1", *tap)
rect("TopMetal1", tap[0] - 1.0, tap[1] - 1.0, cap_x + 1.0, tap[1] + 1.0)

drawing.check()

# ports
label("Metal3", "GATE", gate_box[0], gate_box[1], gate_box[0] + 2.0, gate_box[3])
label("Metal3", "X", *x_box)
for net in ("TRIP", "OVR"):
    label("Metal4", net, *trunks[net])
for net, (x, y) in (("NB", nb_pin), ("ICL", icl_pin), ("PB", pb_pin)):
    label("Metal3", net, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
label("Metal1", "VDD", well_x1 + 0.1, T2 + 0.1, well_x1 + 0.9, T2 + 0.9)
label("Metal3", "VSS", ring_x1 + 0.1, S0[0] + 0.2, ring_x1 + 2.0, S0[1] - 0.2)

# write the GDS
drawing.write(GDS)
size = drawing.top.dbbox()
print(f"wrote {GDS}: {size.width():.1f} x {size.height():.1f} um")

# stop here unless the picture is asked for (make layout-png)
if not os.environ.get("LAYOUT_PNG"):
    raise SystemExit(0)

# draw the picture, the capacitor as an outline over the devices
picture(GDS, PNG, 760, 740, [
    ((31, 0), 0x60a060, 1), ((1, 0), 0x40c040, 2), ((5, 0), 0xe00000, 0), ((8, 0), 0x4060ff, 3),
    ((10, 0), 0xa040e0, 7), ((30, 0), 0x00a0a0, 11), ((50, 0), 0xb0a000, 0), ((36, 0), 0x804000, 1)])
