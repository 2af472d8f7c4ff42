# kahvi-rail output divider layout

import os
import sys

# Import the shared helpers from this folder without leaving bytecode in the checkout.
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Drawing, picture, snap  # noqa: E402

# device sizes, as in circuit/div.spice
UNIT = {"w": "2u", "l": "3.42u", "b": "0"}
SWITCH = {"w": "20u", "l": "0.13u", "ng": "2"}
CAPS = [
    # name, bottom plate, side (um); the top plates are OUT
    ("xcfc", "FC", 55.0),
    ("xcfo", "FO", 33.9),
]

# the string from OUT down: upper net, lower net, units, placed about the array centre
SECTIONS = [
    ("OUT", "FC", 17, True),
    ("FC", "FB", 4, True),
    ("FB", "FO", 2, True),
    ("FO", "t3", 54, False),
    ("t3", "t2", 8, False),
    ("t2", "t1", 4, False),
    ("t1", "t0", 2, False),
    ("t0", "VSS", 1, False),
]

# trim switches: name, drain, gate, source
SWITCHES = [
    ("xs3", "t3", "TRIM3", "t2"),
    ("xs2", "t2", "TRIM2", "t1"),
    ("xs1", "t1", "TRIM1", "t0"),
    ("xs0", "t0", "TRIM0", "VSS"),
]

# side of the array that each routed net leaves by
EXITS = {"OUT": "bottom", "FC": "bottom", "FO": "bottom", "FB": "left",
         "t3": "top", "t2": "top", "t1": "top", "t0": "top", "VSS": "ring"}

# array plan (um)
ROWS = 5
PITCH_X = 2.9
TRACK = 0.6
SLOTS = [0.45, 1.55, 1.0]
RING_GAP = 0.8
RING_WIDTH = 0.8
SWITCH_SPACE = 6.0
CAP_GAP = 1.5

CELL = "div"
GDS = "build/gds/div.gds"
PNG = "doc/layout-div.png"

# set up the cell, every shape on the 5 nm grid
drawing = Drawing(CELL, on_grid=True)
rect, label, place = drawing.rect, drawing.label, drawing.place


def via(lower, upper, x, y):
    """One cut on each level from lower to upper metal, with 0.3 um pads."""
    drawing.via_stack(lower, upper, x, y, 0.15)


def tracks(spans):
    """Left-edge channel assignment: net -> track index, and the number of tracks."""
    ends, chosen = [], {}
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + TRACK <= x1:
                ends[index] = x2
                chosen[net] = index
                break
        else:
            chosen[net] = len(ends)
            ends.append(x2)
    return chosen, len(ends)


# lay a serpentine over an odd number of rows and columns
units = sum(count for _, _, count, _ in SECTIONS)
COLUMNS = -(-units // ROWS) | 1
sites = ROWS * COLUMNS
centre = (sites - 1) // 2


def site(index):
    row, step = divmod(index, COLUMNS)
    return row, step if row % 2 == 0 else COLUMNS - 1 - step


# Grow the centred sections outward from the middle site in shells, half on each side, so that
# every tap's upper part has its centroid on the array centre. The serpentine is point-symmetric,
# so a shell of equal halves keeps the centroid there too.
string, low, high, at_high = [], centre, centre, True
for _, _, count, centred in SECTIONS:
    if not centred:
        break
    if not string:
        low = centre - (count - 1) // 2
        high = low + count - 1
        string = list(range(low, high + 1))
        continue
    first, second = (count + 1) // 2, count // 2
    if at_high:
        string += [high + 1 + k for k in range(first)] + [low - 1 - k for k in range(second)]
        high, low, at_high = high + first, low - second, second == 0
    else:
        string += [low - 1 - k for k in range(first)] + [high + 1 + k for k in range(second)]
        low, high, at_high = low - first, high + second, second > 0

# fill both ends in one run each and leave the spare sites at the corners as dummies
spare = sites - units
upper_end, lower_end = sites - 1 - spare // 2, spare - spare // 2
if at_high:
    string += list(range(high + 1, upper_end + 1))
    string += list(range(low - 1, low - 1 - (units - len(string)), -1))
else:
    string += list(range(low - 1, lower_end - 1, -1))
    string += list(range(high + 1, high + 1 + (units - len(string))))
assert len(set(string)) == units and all(0 <= index < sites for index in string)
spares = {site(index) for index in set(range(sites)) - set(string)}

# name the nodes: node k lies between string units k-1 and k
names = {0: SECTIONS[0][0]}
count = 0
for _, lower, size, _ in SECTIONS:
    count += size
    names[count] = lower


def node_name(node):
    return names.get(node, f"n{node}")


# Give every bar its node. Serpentine neighbours in the string share a first-metal link, which
# alternates between bottom and top bars along a row and turns through the channel at a row end.
ends, linked = {}, set()
for node in range(1, units):
    a, b = sorted(string[node - 1:node + 1])
    if b - a != 1:
        continue
    if a % COLUMNS == COLUMNS - 1:
        keys = [(a, "bottom"), (b, "top")]
    else:
        side = "bottom" if a % COLUMNS % 2 == 0 else "top"
        keys = [(a, side), (b, side)]
    for key in keys:
        assert key not in ends, f"two links on one bar at site {key[0]}"
        ends[key] = node
    linked.add(node)
for position, index in enumerate(string):
    for node in (position, position + 1):
        if node in (ends.get((index, "top")), ends.get((index, "bottom"))):
            continue
        free = [side for side in ("top", "bottom") if (index, side) not in ends]
        assert free, f"unit at site {index} has no free end"
        ends[(index, free[0])] = node
pins = {}
for pin, node in ends.items():
    pins.setdefault(node, []).append(pin)


def groups(node):
    """Pins of a node, in groups joined by first metal."""
    return [pins[node]] if node in linked else [[pin] for pin in pins[node]]


def channel(pin):
    row = site(pin[0])[0]
    return row - 1 if pin[1] == "top" else row


# plan a track for every node that jumps across the array or leaves it sideways
trunks, spans = {}, {}
for node in pins:
    found = groups(node)
    exit = EXITS.get(node_name(node))
    if len(found) == 1 and exit != "left":
        continue
    columns = [site(pin[0])[1] for group in found for pin in group]
    x1, x2 = min(columns) * PITCH_X, max(columns) * PITCH_X + 2.0
    if exit == "left":
        x1 = -3 * PITCH_X
    trunks[node] = channel(found[0][0])
    spans.setdefault(trunks[node], {})[node] = (x1, x2)
track_of, most = {}, 1
for trunk, channel_spans in spans.items():
    chosen, used = tracks(channel_spans)
    most = max(most, used)
    for node, index in chosen.items():
        track_of[node] = (index, used)

# Keep the row pitch the same in every channel, so the point symmetry holds in y as well. 4.95 um
# keeps pSD, EXTBlock and SalBlock of neighbouring rows apart.
PITCH_Y = max(4.95, snap(3.98 + TRACK * (most - 1) + 0.005))


def origin(row, column):
    return column * PITCH_X, (ROWS - 1 - row) * PITCH_Y


def bar(index, side):
    x, y = origin(*site(index))
    return (x + 0.02, y + 3.55, x + 1.98, y + 3.85) if side == "top" else (x + 0.02, y - 0.43, x + 1.98, y - 0.13)


def track_y(node):
    index, used = track_of[node]
    below = origin(trunks[node] + 1, 0)[1] + 3.7
    above = origin(trunks[node], 0)[1] - 0.28
    return snap((below + above) / 2 + (index - (used - 1) / 2) * TRACK)


# place the units with a ring of dummies
for row in range(-1, ROWS + 1):
    for column in range(-1, COLUMNS + 1):
        place("rppd", *origin(row, column), **UNIT)
array_box = (origin(0, -1)[0] - 0.2, origin(ROWS, 0)[1] - 0.61, origin(0, COLUMNS)[0] + 2.2, origin(-1, 0)[1] + 4.03)
ring_inner = (array_box[0] - RING_GAP, array_box[1] - RING_GAP, array_box[2] + RING_GAP, array_box[3] + RING_GAP)
ring_outer = (ring_inner[0] - RING_WIDTH, ring_inner[1] - RING_WIDTH, ring_inner[2] + RING_WIDTH, ring_inner[3] + RING_WIDTH)
edge_top = ring_outer[3] + 0.6
edge_bottom = ring_outer[1] - 0.6

# Short each dummy across its body and tie it to the ring, or a spare site to the dummy row
# beside it, so that LVS drops them all.
for row in range(-1, ROWS + 1):
    for column in range(-1, COLUMNS + 1):
        if not (row in (-1, ROWS) or column in (-1, COLUMNS) or (row, column) in spares):
            continue
        x, y = origin(row, column)
        rect("Metal1", x + 0.02, y - 0.43, x + 1.98, y + 3.85)
        if row == -1:
            rect("Metal1", x + 0.6, y + 3.85, x + 1.4, ring_inner[3] + 0.1)
        elif row == ROWS:
            rect("Metal1", x + 0.6, y - 0.43, x + 1.4, ring_inner[1] - 0.1)
        elif column == -1:
            rect("Metal1", ring_inner[0] - 0.1, y + 1.0, x + 0.02, y + 2.4)
        elif column == COLUMNS:
            rect("Metal1", x + 1.98, y + 1.0, ring_inner[2] + 0.1, y + 2.4)
        elif row == 0:
            rect("Metal1", x + 0.6, y + 3.85, x + 1.4, y + PITCH_Y - 0.43)
        elif row == ROWS - 1:
            rect("Metal1", x + 0.6, y - 0.43, x + 1.4, y - PITCH_Y + 3.85)
        else:
            raise RuntimeError("a spare site inside the array has no dummy row beside it")

# link neighbours in the string
for node in linked:
    (a, side_a), (b, side_b) = pins[node]
    box_a, box_b = bar(a, side_a), bar(b, side_b)
    rect("Metal1", min(box_a[0], box_b[0]), min(box_a[1], box_b[1]), max(box_a[2], box_b[2]), max(box_a[3], box_b[3]))

# Metal2 runs vertically over the unit bodies in three slots per column. Every vertical is kept
# on record, so that one net never lands on another's slot.
verticals = []


def meets(x, y1, y2, net, other):
    other_x, other_y1, other_y2, other_net = other
    return other_net != net and abs(other_x - x) < 0.52 and other_y1 < y2 + 0.3 and y1 < other_y2 + 0.3


def vertical(net, x, y1, y2):
    y1, y2 = min(y1, y2), max(y1, y2)
    verticals.append((x, y1, y2, net))
    rect("Metal2", x - 0.15, y1 - 0.15, x + 0.15, y2 + 0.15)


def drop(net, candidates, y2, upper="Metal3"):
    """A via on the first candidate bar with a free slot, and a vertical from it to y2."""
    for index, side in candidates:
        box = bar(index, side)
        y1 = (box[1] + box[3]) / 2
        for offset in SLOTS:
            x = box[0] - 0.02 + offset
            if not any(meets(x, min(y1, y2), max(y1, y2), net, other) for other in verticals):
                vertical(net, x, y1, y2)
                via("Metal1", "Metal2", x, y1)
                if upper != "Metal2":
                    via("Metal2", upper, x, y2)
                return x
    raise RuntimeError(f"no free slot for {net}")


# route the tracks first, then the nets that leave straight up or down
exits = {}
for node in sorted(pins, key=lambda node: node not in trunks):
    net = node_name(node)
    found = groups(node)
    exit = EXITS.get(net)
    if node in trunks:
        y = track_y(node)
        xs = [drop(net, group, y) for group in found]
        x1, x2 = min(xs) - 0.15, max(xs) + 0.15
        if exit == "left":
            x1 = ring_outer[0] - 0.6
            label("Metal3", net, x1, y - 0.15, x1 + 1.0, y + 0.15)
        elif exit in ("top", "bottom"):
            end = edge_top if exit == "top" else edge_bottom
            exits[net] = drop(net, found[0], end, upper="Metal2")
            via("Metal2", "Metal3", exits[net], y)
            x1, x2 = min(x1, exits[net] - 0.15), max(x2, exits[net] + 0.15)
        rect("Metal3", x1, y - 0.15, x2, y + 0.15)
    elif exit in ("top", "bottom"):
        exits[net] = drop(net, found[0], edge_top if exit == "top" else edge_bottom, upper="Metal2")
    elif exit == "ring":
        index, side = found[0][0]
        box = bar(index, side)
        if channel((index, side)) in (-1, ROWS - 1):
            y = origin(-1, 0)[1] - 0.43 if side == "top" else origin(ROWS, 0)[1] + 3.85
            rect("Metal1", box[0] + 0.6, (box[1] + box[3]) / 2, box[0] + 1.4, y)
        else:
            y = (ring_inner[3] + ring_outer[3]) / 2 if side == "top" else (ring_inner[1] + ring_outer[1]) / 2
            x = drop(net, [(index, side)], y, upper="Metal2")
            via("Metal1", "Metal2", x, y)

# draw the substrate ring; the side strips stop short of the corners in Activ only
for x1, y1, x2, y2 in [
    (ring_outer[0], ring_outer[1], ring_outer[2], ring_inner[1]),
    (ring_outer[0], ring_inner[3], ring_outer[2], ring_outer[3]),
    (ring_outer[0], ring_inner[1] + 0.5, ring_inner[0], ring_inner[3] - 0.5),
    (ring_inner[2], ring_inner[1] + 0.5, ring_outer[2], ring_inner[3] - 0.5),
]:
    place("ptap1", x1, y1, w=f"{snap(x2 - x1)}u", l=f"{snap(y2 - y1)}u")
    side = x2 - x1 < RING_WIDTH + 0.01
    rect("Metal1", x1, ring_outer[1] if side else y1, x2, ring_outer[3] if side else y2)
label("Metal1", "VSS", ring_outer[0], ring_inner[1], ring_inner[0], ring_inner[1] + 2.0)

# place each trim switch above the array, between the exits of its two nets
switch_y = edge_top + TRACK * len(SWITCHES) + 1.0
switch_x, last = {}, None
for name, drain, gate, source in sorted(SWITCHES, key=lambda item: exits[item[1]]):
    xs = [exits[net] for net in (drain, source) if net in exits]
    x = sum(xs) / len(xs) - (1.8 if len(xs) == 1 else 0.66)
    if last is not None:
        x = max(x, last + SWITCH_SPACE)
    switch_x[name] = last = snap(x)

# draw the source bar, drain tap and gate contact of each switch
points = {}
for name, drain, gate, source in SWITCHES:
    x = switch_x[name]
    place("nmos", x, switch_y, **SWITCH)
    rect("Metal1", x - 0.6, switch_y - 0.65, x + 1.25, switch_y - 0.35)
    for strip in (0.07, 1.09):
        rect("Metal1", x + strip, switch_y - 0.65, x + strip + 0.16, switch_y)
    rect("Metal1", x + 0.515, switch_y + 0.15, x + 0.805, switch_y + 0.5)
    rect("GatPoly", x + 0.34, switch_y + 10.18, x + 0.98, switch_y + 10.58)
    rect("Cont", x + 0.58, switch_y + 10.3, x + 0.74, switch_y + 10.46)
    rect("Metal1", x + 0.515, switch_y + 10.24, x + 0.805, switch_y + 10.63)
    via("Metal1", "Metal2", x + 0.66, switch_y + 10.475)
    points.setdefault(drain, []).append((x + 0.66, switch_y + 0.325))
    if source == "VSS":
        rect("Metal1", x - 0.6, ring_outer[3] - 0.2, x - 0.3, switch_y - 0.35)
    else:
        points.setdefault(source, []).append((x - 0.45, switch_y - 0.5))

# join the trim nodes to the switches in the channel above the ring
top_spans = {}
for net, found in points.items():
    xs = [x for x, _ in found] + [exits[net]]
    top_spans[net] = (min(xs) - 0.15, max(xs) + 0.15)
top_track, used = tracks(top_spans)
assert used <= len(SWITCHES)
for net, (x1, x2) in top_spans.items():
    y = edge_top + 0.3 + TRACK * top_track[net]
    rect("Metal3", x1, y - 0.15, x2, y + 0.15)
    vertical(net, exits[net], edge_top, y)
    via("Metal2", "Metal3", exits[net], y)
    for x, y_pin in points[net]:
        vertical(net, x, y, y_pin)
        via("Metal1", "Metal2", x, y_pin)
        via("Metal2", "Metal3", x, y)

# tie the switches' substrate above them too, and bring the gates out
strip_y = switch_y + 11.4
strip_x1, strip_x2 = ring_outer[0], max(ring_outer[2], max(switch_x.values()) + 3.0)
place("ptap1", strip_x1, strip_y, w=f"{snap(strip_x2 - strip_x1)}u", l="0.8u")
rect("Metal1", strip_x1, strip_y, strip_x2, strip_y + 0.8)
for x1 in (strip_x1, strip_x2 - 0.8):
    rect("Metal1", x1, ring_outer[3] - 0.2, x1 + 0.8, strip_y + 0.2)
block_top = strip_y + 2.6
for name, drain, gate, source in SWITCHES:
    x = switch_x[name] + 0.66
    vertical(gate, x, switch_y + 10.475, block_top)
    label("Metal2", gate, x - 0.15, block_top - 1.0, x + 0.15, block_top)

# place the speed-up capacitors side by side below the array
bottom_nets = [net for net in EXITS if EXITS[net] == "bottom"]
plate_top = edge_bottom - TRACK * len(bottom_nets) - 2.0
plates, cap_x = {}, ring_outer[0]
for name, net, side in CAPS:
    place("cmim", cap_x + 0.6, plate_top - 0.6 - side, w=f"{side}u", l=f"{side}u")
    plates[net] = (cap_x, cap_x + side + 1.2)
    cap_x += side + 1.2 + CAP_GAP
left_plate, right_plate = plates[CAPS[0][1]], plates[CAPS[1][1]]
island_x = snap((left_plate[1] + right_plate[0]) / 2)

# Land each bottom plate net on its own Metal5 tongue, at least 2.5 um from the OUT island
# between the plates, which TopVia1 joins to the TopMetal1 over both top plates.
bottom_spans, landing = {}, {}
for net in bottom_nets:
    if net in plates:
        low, high = plates[net]
        x = min(max(exits[net], low + 1.5), high - 1.5)
        if abs(x - island_x) < 2.5:
            x = island_x - 2.5 if x < island_x else island_x + 2.5
    else:
        x = island_x
    landing[net] = snap(x)
    bottom_spans[net] = (min(exits[net], x) - 1.0, max(exits[net], x) + 1.0)
bottom_track, used = tracks(bottom_spans)
for net in bottom_nets:
    y = edge_bottom - 0.3 - TRACK * bottom_track[net]
    x1, x2 = bottom_spans[net]
    rect("Metal3", x1 + 0.4, y - 0.15, x2 - 0.4, y + 0.15)
    vertical(net, exits[net], edge_bottom, y)
    via("Metal2", "Metal3", exits[net], y)
    x = landing[net]
    for offset in (-0.41, 0.0, 0.41):
        via("Metal3", "Metal5", x + offset, y)
    rect("Metal4", x - 0.56, y - 0.15, x + 0.56, y + 0.15)
    label("Metal3", net, x - 0.45, y - 0.15, x + 0.45, y + 0.15)
    if net in plates:
        rect("Metal5", x - 0.6, y + 0.2, x + 0.6, plate_top - 0.3)
    else:
        rect("Metal5", x - 0.8, y - 0.5, x + 0.8, y + 0.5)
        rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        rect("TopMetal1", left_plate[1] - 4.0, plate_top - 6.0, right_plate[0] + 4.0, y + 0.7)

# check the verticals again, the switch channel's included
for index, one in enumerate(verticals):
    for other in verticals[index + 1:]:
        if meets(one[0], one[1], one[2], one[3], other):
            raise RuntimeError(f"{one[3]} and {other[3]} verticals meet at x {one[0]:.2f}")

# write the GDS and a picture
drawing.write(GDS)
box = drawing.top.dbbox()
print(f"wrote {GDS}: {box.width():.1f} x {box.height():.1f} um, {units} units in {ROWS} x {COLUMNS}, row pitch {PITCH_Y} um")

# stop here unless the picture is asked for (make layout-png)
if not os.environ.get("LAYOUT_PNG"):
    raise SystemExit(0)

picture(GDS, PNG, 500, 640)
