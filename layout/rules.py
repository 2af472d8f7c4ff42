# Latch-up and wide-line spacing on the drawn blocks

import os
import sys
import pya

BLOCKS = ["pass", "div", "cmp", "cmpo", "sinkclamp", "core"]
GDS = "build/gds/{}.gds"

# kit layers (layer, datatype)
ACTIV, PSD, NWELL, METAL1, METAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0)

# LU.b: every part of an NMOS's N+ Activ within 20 um of a substrate tie
LU_B = 20.0

# wide-line spacing: line width over which the rule holds, parallel run, least space (um)
WIDE = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.60),
    ("M2.e", METAL2, 0.39, 1.0, 0.24),
    ("M2.f", METAL2, 10.0, 10.0, 0.60),
]


def region(layout, top, layer):
    """All shapes of one layer in the cell and its children, merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


def latchup_distance(layout, top):
    """Largest distance from NMOS N+ Activ to a substrate tie, in um, or None with no NMOS."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    pwell = pya.Region(top.bbox().enlarged(int(50 / dbu), int(50 / dbu))) - nwell
    ptap = (activ & psd) & pwell
    nmos = (activ - psd) & pwell
    if nmos.is_empty():
        return None
    if ptap.is_empty():
        return float("inf")

    # Grow the ties in 0.05 um steps of a bisection until they cover every NMOS Activ.
    low, high = 0.0, 200.0
    while high - low > 0.05:
        middle = (low + high) / 2
        grown = ptap.sized(int(middle / dbu), int(middle / dbu), 2)
        if (nmos - grown).is_empty():
            high = middle
        else:
            low = middle
    return high


def wide_space(layout, top, layer, width, run):
    """Least space between a line wider than width and other metal over a parallel run."""
    dbu = layout.dbu
    metal = region(layout, top, layer)
    half = int(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None

    # Check each wide part against the metal of other shapes only; a notch within one shape is
    # not a line-to-line space.
    least = float("inf")
    for polygon in metal.each():
        own = pya.Region(polygon)
        part = wide & own
        if part.is_empty():
            continue
        others = (metal - own).merged()
        pairs = part.separation_check(others, int(5.0 / dbu), False, pya.Region.Euclidian, None,
                                      int(run / dbu) + 1, None)
        for pair in pairs.each():
            least = min(least, pair.distance() * dbu)
    return least


failed = 0
for block in BLOCKS:
    path = GDS.format(block)
    if not os.path.exists(path):
        print(f"rules: {block}: {path} is missing")
        failed += 1
        continue
    layout = pya.Layout()
    layout.read(path)
    top = layout.top_cell()

    distance = latchup_distance(layout, top)
    if distance is None:
        print(f"rules: {block} LU.b: no NMOS Activ")
    else:
        ok = distance <= LU_B
        failed += not ok
        print(f"rules: {block} LU.b: farthest NMOS Activ {distance:.2f} um from a substrate tie "
              f"(at most {LU_B:.2f}) {'ok' if ok else 'VIOLATED'}")

    for name, layer, width, run, space in WIDE:
        least = wide_space(layout, top, layer, width, run)
        if least is None:
            print(f"rules: {block} {name}: no line wider than {width} um")
        elif least == float("inf"):
            print(f"rules: {block} {name}: nothing within 5 um of a line wider than {width} um")
        else:
            ok = least >= space - 1e-6
            failed += not ok
            print(f"rules: {block} {name}: least space {least:.3f} um beside lines wider than "
                  f"{width} um over {run} um (at least {space:.2f}) {'ok' if ok else 'VIOLATED'}")

print(f"rules: {failed} violated or not measured")
sys.exit(1 if failed else 0)
