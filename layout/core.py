# kahvi-rail core layout

import os
import sys

# Import the shared helpers from this folder without leaving bytecode in the checkout.
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import LAYERS, Drawing, picture, snap  # noqa: E402
import pya  # noqa: E402

# blocks, read from their own GDS (make layout)
BLOCKS = ["pass", "div", "cmp", "cmpo", "sinkclamp"]
SOURCE = "build/gds/{}.gds"

# floorplan in um: space between stacked blocks and the widths of the two routing channels
GAP_CMPO_CMP = 3.0
GAP_CMP_SINK = 2.0
CHANNEL_WEST = 9.0
CHANNEL_EAST = 8.0

# track centres in each channel, from its west side (um)
WEST_TRACKS = {"ICL": 1.2, "VDD": 2.6, "OVR": 3.9, "TRIP": 5.1, "NB": 6.3, "VSS": 7.7}
EAST_TRACKS = {"VSS": 1.5, "FO": 2.9, "FC": 4.1, "VREFS": 5.3, "OUT": 6.7}

# wire widths (um); lines inside a block stay at the width of its own trunks
LINE = 0.3
TRACK = 0.6
SUPPLY = 1.0

# free Metal4 inside the blocks, in each block's own coordinates (um)
GATE_BAND = (24.3, 28.2)      # sinkclamp, over its GATE drain block
OUT_BAND = (38.4, 41.4)       # sinkclamp, above its Metal4 trunks
OVR_TURN = 7.6                # cmpo, below the trunks around the OVR pad
PASS_TIE = (36.2, 30.0)       # pass, on the east side of the substrate tie ring

CELL = "core"
GDS = "build/gds/core.gds"
PNG = "doc/layout-core.png"

# set up the cell
drawing = Drawing(CELL)
layout, top = drawing.layout, drawing.top
rect, cuts = drawing.rect, drawing.cuts


def hline(layer, net, x1, x2, y, width=LINE):
    rect(layer, x1, y - width / 2, x2, y + width / 2, net)


def vline(layer, net, x, y1, y2, width=TRACK):
    rect(layer, x - width / 2, y1, x + width / 2, y2, net)


def stack(lower, upper, net, x, y, width=0.4, height=0.4):
    """Pads on every metal from lower to upper at (x, y), with vias between them."""
    drawing.stack(lower, upper, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net, centred=True)


def label(layer, net, x, y):
    drawing.text(layer, net, snap(x), snap(y))


# read the blocks and keep their port labels with the metal under each
blocks, ports = {}, {}
for name in BLOCKS:
    source = pya.Layout()
    source.read(SOURCE.format(name))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    blocks[name] = cell
    ports[name] = {}
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype != 25:
            continue
        layer = next(key for key, (number, _) in LAYERS.items() if number == info.layer)
        metal = pya.Region(source.cell(name).begin_shapes_rec(source.find_layer(info.layer, 0))).merged()
        for shape in source.cell(name).shapes(index).each():
            if shape.is_text():
                at = shape.text.trans.disp
                piece = metal.interacting(pya.Region(pya.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1)))
                ports[name][shape.text_string] = (pya.DPoint(at.x, at.y) * 0.001, piece.bbox().to_dtype(0.001), layer)

placed = {}


def place(name, x, y, mirror=False):
    """Place a block with its bounding box's lower left corner at (x, y)."""
    turn = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0)
    box = blocks[name].dbbox().transformed(turn)
    trans = pya.DTrans(x - box.left, y - box.bottom) * turn
    top.insert(pya.DCellInstArray(blocks[name].cell_index(), trans))
    placed[name] = trans
    return blocks[name].dbbox().transformed(trans)


def port(name, pin):
    """A block's port label and the bounding box of the metal under it, in the core's coordinates."""
    point, box, _ = ports[name][pin]
    return placed[name] * point, box.transformed(placed[name])


def middle(box):
    return (box.bottom + box.top) / 2


def local(name, x, y):
    return placed[name] * pya.DPoint(x, y)


# stack cmpo, cmp and the sink east of the pass device, the divider east of them
# cmp and cmpo are mirrored, so their inputs face the divider and TRIP and OVR face the sink.
pass_size = blocks["pass"].dbbox()
column_west = pass_size.width() + CHANNEL_WEST
cmpo_box = place("cmpo", column_west, 0.0, mirror=True)
cmp_box = place("cmp", column_west, cmpo_box.top + GAP_CMPO_CMP, mirror=True)
sink_box = place("sinkclamp", column_west, cmp_box.top + GAP_CMP_SINK)
pass_box = place("pass", 0.0, sink_box.top - pass_size.height())
column_east = max(cmpo_box.right, cmp_box.right, sink_box.right)
div_box = place("div", column_east + CHANNEL_EAST, sink_box.top - blocks["div"].dbbox().height())
west = {net: pass_box.right + offset for net, offset in WEST_TRACKS.items()}
east = {net: column_east + offset for net, offset in EAST_TRACKS.items()}

# join the pass device's gate spine to the sink's drain block in one wide Metal4 band
spine = port("pass", "GATE")[1]
drain = port("sinkclamp", "GATE")[1]
gate_y1, gate_y2 = local("sinkclamp", 0, GATE_BAND[0]).y, local("sinkclamp", 0, GATE_BAND[1]).y
assert spine.bottom < gate_y1 and gate_y2 < spine.top
rect("Metal4", spine.left, gate_y1, drain.right - 0.3, gate_y2, "GATE")
for layer in ("Metal2", "Metal3"):
    rect(layer, spine.left, gate_y1, spine.right, gate_y2, "GATE")
for layer in ("Via2", "Via3"):
    cuts(layer, spine.left, gate_y1, spine.right, gate_y2)
cuts("Via3", drain.left + 0.2, gate_y1, drain.right - 0.5, gate_y2)
label("Metal4", "GATE", (spine.right + drain.left) / 2, (gate_y1 + gate_y2) / 2)

# take OUT from the divider west in Metal3, up the east channel and over the sink in Metal4
# into the pass device's OUT band
tap = port("div", "OUT")[1]
band = port("pass", "OUT")[1]
out_y1, out_y2 = local("sinkclamp", 0, OUT_BAND[0]).y, local("sinkclamp", 0, OUT_BAND[1]).y
assert band.bottom < out_y1 and out_y2 < band.top
hline("Metal3", "OUT", east["OUT"] - SUPPLY / 2, tap.left + 0.3, middle(tap))
vline("Metal3", "OUT", east["OUT"], middle(tap) - LINE / 2, out_y2, SUPPLY)
rect("Metal4", band.right - 2.0, out_y1, east["OUT"] + SUPPLY / 2, out_y2, "OUT")
cuts("Via3", east["OUT"] - SUPPLY / 2, out_y1, east["OUT"] + SUPPLY / 2, out_y2)
out_label = port("pass", "OUT")[0]
label("Metal4", "OUT", out_label.x, out_label.y)

# take FC and FO west in Metal3, down the east channel, and into the comparators in Metal4
# FO turns down west of FC, so the two never cross in Metal3.
for net, block, pin in [("FC", "cmp", "INN"), ("FO", "cmpo", "INP")]:
    tap = port("div", net)[1]
    trunk = port(block, pin)[1]
    hline("Metal3", net, east[net] - TRACK / 2, tap.left + 0.3, middle(tap))
    vline("Metal3", net, east[net], middle(trunk) - LINE / 2, middle(tap) + LINE / 2)
    hline("Metal4", net, trunk.right - 0.3, east[net] + TRACK / 2, middle(trunk))
    cuts("Via3", east[net] - TRACK / 2, middle(trunk) - LINE / 2, east[net] + TRACK / 2, middle(trunk) + LINE / 2)

# leave cmp's VREFS trunk in Metal5, since Metal4 is full beside it, and enter cmpo in Metal4
trunk = port("cmp", "INP")[1]
start = trunk.right - 0.4
hline("Metal5", "VREFS", start - 0.2, east["VREFS"] + TRACK / 2, middle(trunk), 0.4)
stack("Metal4", "Metal5", "VREFS", start, middle(trunk), 0.4, LINE)
stack("Metal3", "Metal5", "VREFS", east["VREFS"], middle(trunk), TRACK, 0.4)
low = port("cmpo", "INN")[1]
vline("Metal3", "VREFS", east["VREFS"], middle(low) - LINE / 2, middle(trunk) + 0.2)
hline("Metal4", "VREFS", low.right - 0.3, east["VREFS"] + TRACK / 2, middle(low))
cuts("Via3", east["VREFS"] - TRACK / 2, middle(low) - LINE / 2, east["VREFS"] + TRACK / 2, middle(low) + LINE / 2)
label("Metal3", "VREFS", east["VREFS"], (middle(low) + middle(trunk)) / 2)


def west_stub(net, block, pin, y=None):
    """A Metal4 line from a block's pin west to the net's track, with its via; returns its y."""
    box = port(block, pin)[1]
    y = middle(box) if y is None else y
    x = west[net]
    hline("Metal4", net, x - TRACK / 2, box.left + 0.3, y)
    cuts("Via3", x - TRACK / 2, y - LINE / 2, x + TRACK / 2, y + LINE / 2)
    return y


# bring TRIP and NB out of the blocks in Metal4 onto their west tracks
ends = {"TRIP": [west_stub("TRIP", "sinkclamp", "TRIP"), west_stub("TRIP", "cmp", "TRIP")],
        "NB": [west_stub("NB", "sinkclamp", "NB"), west_stub("NB", "cmp", "NB"), west_stub("NB", "cmpo", "NB")]}
pad = port("sinkclamp", "NB")[0]
stack("Metal3", "Metal4", "NB", pad.x, pad.y)

# drop OVR below cmpo's Metal4 trunks before it turns west
pad = port("cmpo", "OVR")[1]
turn_y = local("cmpo", 0, OVR_TURN).y
centre = (pad.left + pad.right) / 2
vline("Metal4", "OVR", centre, turn_y - LINE / 2, pad.top, LINE)
hline("Metal4", "OVR", west["OVR"] - TRACK / 2, centre, turn_y)
cuts("Via3", west["OVR"] - TRACK / 2, turn_y - LINE / 2, west["OVR"] + TRACK / 2, turn_y + LINE / 2)
ends["OVR"] = [west_stub("OVR", "sinkclamp", "OVR"), turn_y]

# run ICL east out of the pass device in Metal3 and into the sink under its NB line
sense = port("pass", "ICL")[1]
icl_y = sense.bottom + 0.5
hline("Metal3", "ICL", sense.right - 0.3, west["ICL"] + TRACK / 2, icl_y)
pad = port("sinkclamp", "ICL")[0]
stack("Metal3", "Metal4", "ICL", pad.x, pad.y)
drop_y = pad.y - 1.0
vline("Metal4", "ICL", pad.x, drop_y - LINE / 2, pad.y, LINE)
hline("Metal4", "ICL", west["ICL"] - TRACK / 2, pad.x, drop_y)
cuts("Via3", west["ICL"] - TRACK / 2, drop_y - LINE / 2, west["ICL"] + TRACK / 2, drop_y + LINE / 2)
ends["ICL"] = [icl_y, drop_y]

# draw the west tracks between their ends
for net, points in ends.items():
    vline("Metal3", net, west[net], min(points) - LINE / 2, max(points) + LINE / 2)
for net in ("TRIP", "OVR", "NB"):
    label("Metal3", net, west[net], sum(ends[net][:2]) / 2)

# run ISO straight down out of the pass device, then east into cmpo
sense = port("pass", "ISO")[1]
trunk = port("cmpo", "IPASS")[1]
iso_x = (sense.left + sense.right) / 2
vline("Metal3", "ISO", iso_x, middle(trunk) - LINE / 2, sense.bottom + 0.5)
hline("Metal4", "ISO", iso_x - TRACK / 2, trunk.left + 0.3, middle(trunk))
cuts("Via3", iso_x - TRACK / 2, middle(trunk) - LINE / 2, iso_x + TRACK / 2, middle(trunk) + LINE / 2)

# join the two READY pads in Metal5 across the gap between the comparators
upper = port("cmp", "READY")[0]
lower = port("cmpo", "READY")[0]
jog_y = (cmpo_box.top + cmp_box.bottom) / 2
for point in (upper, lower):
    stack("Metal4", "Metal5", "READY", point.x, point.y, 0.4, LINE)
    vline("Metal5", "READY", point.x, min(point.y, jog_y) - 0.2, max(point.y, jog_y) + 0.2, 0.4)
hline("Metal5", "READY", min(upper.x, lower.x) - 0.2, max(upper.x, lower.x) + 0.2, jog_y, TRACK)
label("Metal5", "READY", (upper.x + lower.x) / 2, jog_y)

# feed VDD from its west track down onto each block's rail
vdd_points = []
for block in ("cmpo", "cmp", "sinkclamp"):
    point = port(block, "VDD")[0]
    stack("Metal1", "Metal4", "VDD", point.x, point.y)
    hline("Metal4", "VDD", west["VDD"] - SUPPLY / 2, point.x + 0.2, point.y)
    cuts("Via3", west["VDD"] - SUPPLY / 2, point.y - LINE / 2, west["VDD"] + SUPPLY / 2, point.y + LINE / 2)
    vdd_points.append(point.y)
vdd_band = port("pass", "VDD")[1]
vdd_y = local("pass", 0, 10.0).y
rect("Metal4", vdd_band.right - 2.0, vdd_y - SUPPLY / 2, west["VDD"] + SUPPLY / 2, vdd_y + SUPPLY / 2, "VDD")
cuts("Via3", west["VDD"] - SUPPLY / 2, vdd_y - SUPPLY / 2, west["VDD"] + SUPPLY / 2, vdd_y + SUPPLY / 2)
vdd_points.append(vdd_y)
vline("Metal3", "VDD", west["VDD"], min(vdd_points) - 0.5, max(vdd_points) + 0.5, SUPPLY)
vdd_label = port("pass", "VDD")[0]
label("Metal4", "VDD", vdd_label.x, vdd_label.y)

# join the two VSS tracks with a Metal4 rail along cmpo's tie row, and tap both comparators
rail_y = local("cmpo", 0, 0.6).y
rect("Metal4", west["VSS"] - SUPPLY / 2, rail_y - 0.4, east["VSS"] + SUPPLY / 2, rail_y + 0.4, "VSS")
for x in (west["VSS"], east["VSS"]):
    cuts("Via3", x - SUPPLY / 2, rail_y - 0.4, x + SUPPLY / 2, rail_y + 0.4)
for block in ("cmpo", "cmp"):
    point = port(block, "VSS")[0]
    stack("Metal1", "Metal4", "VSS", point.x, point.y)
tie = port("cmp", "VSS")[0]
rect("Metal4", tie.x - 0.2, tie.y - 0.2, east["VSS"] + SUPPLY / 2, tie.y + 0.6, "VSS")
cuts("Via3", east["VSS"] - SUPPLY / 2, tie.y - 0.2, east["VSS"] + SUPPLY / 2, tie.y + 0.6)

# tap the sink's Metal3 bar, the pass device's tie ring and the divider's ring
bar = port("sinkclamp", "VSS")[1]
rect("Metal3", west["VSS"] - SUPPLY / 2, middle(bar) - 0.5, bar.left + 1.0, middle(bar) + 0.5, "VSS")
ring = local("pass", *PASS_TIE)
stack("Metal1", "Metal4", "VSS", ring.x, ring.y)
hline("Metal4", "VSS", ring.x - 0.2, west["VSS"] + SUPPLY / 2, ring.y, 0.4)
cuts("Via3", west["VSS"] - SUPPLY / 2, ring.y - 0.2, west["VSS"] + SUPPLY / 2, ring.y + 0.2)
vline("Metal3", "VSS", west["VSS"], rail_y - 0.4, ring.y + 0.4, SUPPLY)
ring = port("div", "VSS")[0]
stack("Metal1", "Metal4", "VSS", ring.x, ring.y)
hline("Metal4", "VSS", east["VSS"] - SUPPLY / 2, ring.x + 0.2, ring.y, 0.4)
cuts("Via3", east["VSS"] - SUPPLY / 2, ring.y - 0.2, east["VSS"] + SUPPLY / 2, ring.y + 0.2)
vline("Metal3", "VSS", east["VSS"], rail_y - 0.4, ring.y + 0.2, SUPPLY)
label("Metal4", "VSS", (west["VSS"] + east["VSS"]) / 2, rail_y)

# label the ports that stay inside one block
for block, pin, net in [("pass", "TAIL", "TAIL"), ("pass", "EA_OUT", "EA_OUT"), ("sinkclamp", "X", "X"),
                        ("sinkclamp", "PB", "PB"), ("div", "FB", "FBD"), ("div", "TRIM3", "TRIM3"),
                        ("div", "TRIM2", "TRIM2"), ("div", "TRIM1", "TRIM1"), ("div", "TRIM0", "TRIM0")]:
    point = port(block, pin)[0]
    label(ports[block][pin][2], net, point.x, point.y)

# stop on two of the core's own nets drawn closer than the metal space
drawing.check()

# write the GDS
drawing.write(GDS)
box = top.dbbox()
print(f"wrote {GDS}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")

# stop here unless the picture is asked for (make layout-png)
if not os.environ.get("LAYOUT_PNG"):
    raise SystemExit(0)

# draw the picture from a few layers
picture(GDS, PNG, 900, 600, [
    ((31, 0), 0x60a060, 1), ((1, 0), 0x40c040, 2), ((5, 0), 0xe00000, 0), ((8, 0), 0x4060ff, 3),
    ((10, 0), 0xa040e0, 7), ((30, 0), 0x00a0a0, 11), ((50, 0), 0xb0a000, 1), ((67, 0), 0xe04040, 5),
    ((126, 0), 0x604020, 1)])
