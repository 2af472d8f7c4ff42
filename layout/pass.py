# kahvi-rail pass device layout

import os
import sys

# Import the shared helpers from this folder without leaving bytecode in the checkout.
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Drawing, picture, snap  # noqa: E402

# device sizes in um, as in circuit/pass.spice
LENGTH = 0.13
FINGER = 10.0
MAIN = {"w": 4000.0, "ng": 400}
SENSE = [
    # name, drain, gate, w, ng
    ("xmo", "ISO", "GATE", 20.0, 2),
    ("xms", "TAIL", "GATE", 2.0, 1),
    ("xmf", "EA_OUT", "gf", 40.0, 4),
    ("xmg", "GATE", "gf", 20.0, 2),
    ("xmc", "ICL", "GATE", 20.0, 2),
]
FILTER_RES = {"w": 0.5, "l": 110.0, "b": 0}
FILTER_CAP = {"w": 14.0, "l": 14.0}

# array: six full rows and a centre row with the sense copies between two part rows
ROWS = 7
CENTRE_ROW = 3
PART_FINGERS = 20
ROW_FINGERS = (MAIN["ng"] - 2 * PART_FINGERS) // (ROWS - 1)
ROW_GAP = 1.4
SENSE_GAP = 0.465

assert ROW_FINGERS * (ROWS - 1) + 2 * PART_FINGERS == MAIN["ng"]
assert abs(MAIN["w"] / MAIN["ng"] - FINGER) < 1e-9
assert all(width / fingers <= FINGER for *_, width, fingers in SENSE)

CELL = "pass"
GDS = "build/gds/pass.gds"
PNG = "doc/layout-pass.png"

# set up the cell
drawing = Drawing(CELL)
rect, vias, stack, label, place = drawing.rect, drawing.vias, drawing.stack, drawing.label, drawing.place


def overlap(first, second):
    return (max(first[0], second[0]), max(first[1], second[1]), min(first[2], second[2]), min(first[3], second[3]))


# finger geometry of the kit's pmos: contact column, poly, contact column
PITCH = 0.16 + 2 * 0.11 + LENGTH
EDGE = 0.15


def device_width(fingers):
    return fingers * PITCH + 2 * EDGE


class Device:
    """One pmos PCell: its columns alternate source and drain, starting with a source."""

    def __init__(self, x, y, width, fingers, drain="OUT", gate="GATE"):
        self.x, self.y, self.width, self.fingers = x, y, width, fingers
        self.drain, self.gate = drain, gate
        place("pmos", x, y, w=f"{width * fingers:g}u", l=f"{LENGTH:g}u", ng=fingers)

    @property
    def right(self):
        return self.x + device_width(self.fingers)

    def columns(self, kind):
        first = 0 if kind == "source" else 1
        return [self.x + EDGE + k * PITCH for k in range(first, self.fingers + 1, 2)]

    def poly(self):
        return [self.x + EDGE + 0.08 + 0.11 + k * PITCH for k in range(self.fingers)]

    def connect(self, kind, y1, y2):
        """Via1 from each source or drain column to Metal2 between y1 and y2 (clipped to the diffusion)."""
        low, high = max(y1, self.y), min(y2, self.y + self.width)
        for x in self.columns(kind):
            rect("Metal1", x - 0.125, low, x + 0.125, high)
            vias("Via1", x - 0.125, low, x + 0.125, high, margin=0.03, end=0.06)

    def strap(self, side, bar_y1, bar_y2):
        """Poly strap with one contact a finger, on the given side of the row, reached by extended fingers."""
        if side == "top":
            edge = self.y + self.width + 0.18
            strap_y1, strap_y2 = bar_y1 - 0.03, bar_y1 + 0.31
        else:
            edge = self.y - 0.18
            strap_y1, strap_y2 = bar_y2 - 0.31, bar_y2 + 0.03
        fingers = self.poly()
        for x in fingers:
            rect("GatPoly", x, min(edge, strap_y1), x + LENGTH, max(edge, strap_y2))
        rect("GatPoly", fingers[0] - 0.1, strap_y1, fingers[-1] + LENGTH + 0.1, strap_y2)
        middle = (strap_y1 + strap_y2) / 2
        for x in fingers:
            centre = x + LENGTH / 2
            rect("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)


# lay out the rows; the centre row sets the width if the sense copies grow
row_pitch = FINGER + ROW_GAP
row_y = [row * row_pitch for row in range(ROWS)]
sense_width = sum(device_width(fingers) for *_, fingers in SENSE) + (len(SENSE) + 1) * SENSE_GAP
part_width = device_width(PART_FINGERS)
row_width = max(device_width(ROW_FINGERS), 2 * part_width + sense_width)
source_band = (FINGER / 2 + 0.3, FINGER - 0.2)
drain_band = (0.2, FINGER / 2 - 0.3)


def bar(row):
    """Gate bar of a row in Metal1: below the row for the lower rows, above it from the centre row up."""
    y = row_y[row]
    if row < CENTRE_ROW:
        return y - 0.65, y - 0.25
    return y + FINGER + 0.25, y + FINGER + 0.65


def lower_bar(row):
    y = row_y[row]
    return y - 0.65, y - 0.25


spine = (row_width + 0.7, row_width + 2.1)

# cover each row with one pSD region, so the gaps between devices leave no pSD notch
for y in row_y:
    rect("pSD", -0.18, y - 0.3, row_width + 0.18, y + FINGER + 0.3)

# place the full rows
for row in range(ROWS):
    if row == CENTRE_ROW:
        continue
    device = Device(0.0, row_y[row], FINGER, ROW_FINGERS)
    y = row_y[row]
    device.connect("source", y + source_band[0], y + source_band[1])
    device.connect("drain", y + drain_band[0], y + drain_band[1])
    device.strap("bottom" if row < CENTRE_ROW else "top", *bar(row))
    rect("Metal2", 0.0, y + source_band[0], row_width, y + source_band[1])
    rect("Metal2", 0.0, y + drain_band[0], row_width, y + drain_band[1])

# place the centre row: part rows at both ends, sense copies centred between them
y = row_y[CENTRE_ROW]
left_part = Device(0.0, y, FINGER, PART_FINGERS)
right_part = Device(row_width - part_width, y, FINGER, PART_FINGERS)
x = snap(left_part.right + (right_part.x - left_part.right - sense_width) / 2 + SENSE_GAP)
sense = {}
for name, drain, gate, width, fingers in SENSE:
    finger = width / fingers
    sense[name] = device = Device(x, y + (FINGER - finger) / 2, finger, fingers, drain, gate)
    x = device.right + SENSE_GAP
for device in (left_part, right_part, *sense.values()):
    device.connect("source", y + source_band[0], y + source_band[1])
    if device in (left_part, right_part):
        device.connect("drain", y + drain_band[0], y + drain_band[1])
        rect("Metal2", device.x, y + drain_band[0], device.right, y + drain_band[1])
    if device.gate == "GATE":
        device.strap("top", *bar(CENTRE_ROW))
    else:
        device.strap("bottom", *lower_bar(CENTRE_ROW))
rect("Metal2", 0.0, y + source_band[0], row_width, y + source_band[1])

# take the sense drains down through the lower rows in Metal3
array_bottom = row_y[0] - 2.0
port_end = array_bottom - 3.5
channel = {}
for device in sense.values():
    if device.drain == "GATE":
        # The follower copy drains into GATE, so its drain columns run straight up into the gate bar.
        for x in device.columns("drain"):
            rect("Metal1", x - 0.125, device.y + device.width - 0.2, x + 0.125, bar(CENTRE_ROW)[1])
        continue
    device.connect("drain", y + drain_band[0], y + drain_band[1])
    x1, x2 = device.x + 0.05, device.right - 0.05
    rect("Metal2", x1, y + drain_band[0], x2, y + drain_band[1])
    vias("Via2", x1, y + drain_band[0], x2, y + drain_band[1])
    rect("Metal3", x1, port_end, x2, y + drain_band[1])
    channel[device.drain] = (x1, x2)

# join the filtered gates under the row and drop them beside the other sense lines
gated = [device for device in sense.values() if device.gate == "gf"]
filter_y1, filter_y2 = lower_bar(CENTRE_ROW)
rect("Metal1", gated[0].x - 0.1, filter_y1, gated[-1].right + 0.1, filter_y2)
follower = sense["xmg"]
filter_x1, filter_x2 = follower.x + 0.05, follower.right - 0.05
stack("Metal1", "Metal3", filter_x1, filter_y1, filter_x2, filter_y2)

# tie every gate bar to the GATE spine
for row in range(ROWS):
    y1, y2 = bar(row)
    rect("Metal1", -0.1, y1, spine[1], y2)
    vias("Via1", spine[0], y1, spine[1], y2, margin=0.1, space=0.22)
spine_y1, spine_y2 = bar(0)[0], bar(ROWS - 1)[1]
rect("Metal2", spine[0], spine_y1, spine[1], spine_y2)

# run Metal3 stripes: VDD and OUT at both sides, OUT across the whole width over the upper rows
left_sense = min(x1 for x1, _ in channel.values()) - 0.5
right_sense = max(max(x2 for _, x2 in channel.values()), filter_x2) + 0.5
stripe_gap = 0.8
side = snap((left_sense - 0.3 - stripe_gap) / 2)
left_sense, right_sense = snap(left_sense), snap(right_sense)
stripes = [
    ("VDD", 0.3, 0.3 + side),
    ("OUT", left_sense - side, left_sense),
    ("OUT", right_sense, right_sense + side),
    ("VDD", right_sense + side + stripe_gap, right_sense + 2 * side + stripe_gap),
]
upper = ("OUT", stripes[1][1], stripes[2][2])
upper_y = row_y[CENTRE_ROW + 1] - ROW_GAP / 2
array_top = row_y[-1] + FINGER + 2.0
rows_top = row_y[-1] + FINGER
for net, x1, x2 in stripes:
    if net == "VDD":
        rect("Metal3", x1, array_bottom - 0.2, x2, array_top + 0.2)
    else:
        rect("Metal3", x1, row_y[0], x2, rows_top)
rect("Metal3", upper[1], upper_y, upper[2], rows_top)

# drop the row straps onto the stripes
for row in range(ROWS):
    y = row_y[row]
    for net, x1, x2 in stripes + [upper] * (row > CENTRE_ROW):
        band = source_band if net == "VDD" else drain_band
        vias("Via2", x1, y + band[0], x2, y + band[1])

# ring the well with ntap1 strips on VDD
ring = (-2.0, array_bottom, spine[1] + 1.7, array_top)
inner_x1, inner_y1, inner_x2, inner_y2 = ring


def tie_ring(pcell, x1, y1, x2, y2):
    """Four tie strips 1 um wide inside the given box, joined in Metal1 at the corners."""
    height = y2 - y1
    place(pcell, x1, y1, w="1u", l=f"{height:.2f}u")
    place(pcell, x2 - 1.0, y1, w="1u", l=f"{height:.2f}u")
    # A 0.3 um gap keeps the contacts of the strips apart while their nBuLay still merges.
    length = x2 - x1 - 2.0 - 0.6
    place(pcell, x1 + 1.3, y1, w=f"{length:.2f}u", l="1u")
    place(pcell, x1 + 1.3, y2 - 1.0, w=f"{length:.2f}u", l="1u")
    for x in (x1, x2 - 1.0):
        for y in (y1, y2 - 1.0):
            rect("Metal1", x + 0.1, y + 0.1, x + 0.9, y + 0.9)
    rect("Metal1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y1 + 0.9)
    rect("Metal1", x1 + 0.1, y2 - 0.9, x2 - 0.1, y2 - 0.1)
    if pcell == "ptap1":
        rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y1 + 1.03)
        rect("pSD", x1 - 0.03, y2 - 1.03, x2 + 0.03, y2 + 0.03)


tie_ring("ntap1", *ring)
rect("NWell", inner_x1 - 0.4, inner_y1 - 0.4, inner_x2 + 0.4, inner_y2 + 0.4)
for net, x1, x2 in stripes:
    if net == "VDD":
        for y in (inner_y1, inner_y2 - 1.0):
            stack("Metal1", "Metal3", x1, y + 0.15, x2, y + 0.85)

# ring the well with ptap1 strips on VSS
outer = (inner_x1 - 2.0, inner_y1 - 2.0, inner_x2 + 2.0, inner_y2 + 2.0)
tie_ring("ptap1", *outer)
label("Metal1", "VSS", outer[0] + 0.1, outer[1] + 2.0, outer[0] + 0.9, outer[1] + 3.0)

# lay Metal4 bands, VDD over the lower half and OUT over the upper half
# Each band is kept under 30 um wide, beyond which the kit requires slits.
band_width = min(row_width, 29.0)
band_x1, band_x2 = snap((row_width - band_width) / 2), snap((row_width + band_width) / 2)
band_split = row_y[CENTRE_ROW] + FINGER / 2
cap_x = (band_x1 + band_x2) / 2 - FILTER_CAP["w"] / 2
cap_y = outer[1] - 4.0 - FILTER_CAP["l"]
vdd_band = (band_x1, row_y[0], band_x2, band_split - 0.5)
out_band = (band_x1, band_split + 0.5, band_x2, rows_top)
rect("Metal4", *vdd_band)
rect("Metal4", cap_x - 0.6, cap_y - 0.6, cap_x + FILTER_CAP["w"] + 0.6, row_y[0])
rect("Metal4", *out_band)
for net, x1, x2 in stripes:
    if net == "VDD":
        vias("Via3", *overlap((x1, row_y[0], x2, rows_top), vdd_band))
    else:
        vias("Via3", *overlap((x1, row_y[0], x2, rows_top), out_band))
vias("Via3", *overlap((upper[1], upper_y, upper[2], rows_top), out_band))
label("Metal4", "VDD", band_x1, row_y[0], band_x1 + 2.0, row_y[0] + 2.0)
label("Metal4", "OUT", band_x1, rows_top - 2.0, band_x1 + 2.0, rows_top)

# place the filter capacitor below the array, its Metal5 plate on VDD
place("cmim", cap_x, cap_y, w=f"{FILTER_CAP['w']:g}u", l=f"{FILTER_CAP['l']:g}u")
vias("Via4", cap_x - 0.6, cap_y - 0.6, cap_x + FILTER_CAP["w"] + 0.6, cap_y + FILTER_CAP["l"] + 0.6)
tap_x = cap_x + FILTER_CAP["w"] + 3.0
tap_y = cap_y + FILTER_CAP["l"] / 2 - 1.0
stack("Metal3", "TopMetal1", tap_x, tap_y, tap_x + 2.0, tap_y + 2.0)
rect("TopMetal1", cap_x + FILTER_CAP["w"] - 1.0, tap_y, tap_x + 2.0, tap_y + 2.0)

# route the filtered gate to the capacitor tap
jog = port_end - 1.5
rect("Metal3", filter_x1, jog, filter_x2, filter_y2)
rect("Metal3", filter_x1, jog, tap_x + 2.0, jog + 1.0)
rect("Metal3", tap_x, tap_y, tap_x + 2.0, jog + 1.0)

# place the filter resistor beside the array, outside the well
res_x = outer[2] + 1.5
res_top = spine_y2 + 2.0
res_y = res_top - FILTER_RES["l"]
place("rhigh", res_x, res_y, w=f"{FILTER_RES['w']:g}u", l=f"{FILTER_RES['l']:g}u", b=FILTER_RES["b"])
res_x2 = res_x + FILTER_RES["w"]
rect("Metal1", res_x - 0.05, res_y - 1.0, res_x2 + 0.05, res_y - 0.15)
rect("Metal1", res_x - 0.05, res_top + 0.15, res_x2 + 0.05, res_top + 1.0)
stack("Metal1", "Metal2", res_x - 0.05, res_y - 1.0, res_x2 + 0.05, res_y - 0.45)
stack("Metal1", "Metal2", res_x - 0.05, res_top + 0.45, res_x2 + 0.05, res_top + 1.0)

# connect the resistor: GATE from the spine, the filtered gate from the capacitor tap
rect("Metal2", spine[0], spine_y2 - 1.0, spine[1], res_top + 1.0)
rect("Metal2", spine[0], res_top + 0.45, res_x2 + 0.05, res_top + 1.0)
stack("Metal2", "Metal3", tap_x, tap_y, tap_x + 2.0, tap_y + 2.0)
rect("Metal2", tap_x, res_y - 1.0, tap_x + 2.0, tap_y + 2.0)
rect("Metal2", tap_x, res_y - 1.0, res_x2 + 0.05, res_y - 0.45)

# label the sense lines and the spine
for net, (x1, x2) in channel.items():
    label("Metal3", net, x1, port_end, x2, port_end + 1.0)
label("Metal2", "GATE", spine[0], spine_y1, spine[1], spine_y1 + 1.4)

# write the GDS
drawing.write(GDS)
size = drawing.top.dbbox()
print(f"wrote {GDS}: {size.width():.1f} x {size.height():.1f} um")

# stop here unless the picture is asked for (make layout-png)
if not os.environ.get("LAYOUT_PNG"):
    raise SystemExit(0)

# draw the picture from a few layers
picture(GDS, PNG, 450, 1100, [
    ((31, 0), 0x60a060, 1), ((1, 0), 0x40c040, 2), ((5, 0), 0xe00000, 0), ((128, 0), 0xff8000, 0),
    ((8, 0), 0x4060ff, 3), ((10, 0), 0xa040e0, 7), ((30, 0), 0x00a0a0, 11), ((50, 0), 0xb0a000, 1),
    ((36, 0), 0x804000, 5), ((126, 0), 0x604020, 1)])
