# Shared layout helpers

import os
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]
METALS = STACK[0::2]
CUTS = STACK[1::2]
VIA = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
VIA_SPACE = 0.29
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}
PIN, TEXT = 2, 25
GRID = 1000


def snap(value):
    return round(value * 200) / 200


class Drawing:
    """One top cell, with the shapes of each named net kept for the spacing check."""

    def __init__(self, name, on_grid=False):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.on_grid = on_grid
        self.drawn = {}
        self.placed = {cut: set() for cut in VIA}

    def layer(self, name, datatype=None):
        number, purpose = LAYERS[name]
        return self.layout.layer(number, purpose if datatype is None else datatype)

    # shapes
    def rect(self, layer, x1, y1, x2, y2, net=None):
        if self.on_grid:
            x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer)).insert(box)
        if net is not None:
            self.drawn.setdefault((layer, net), pya.Region()).insert(box.to_itype(self.layout.dbu))

    def square(self, layer, x, y, half, net=None):
        self.rect(layer, x - half, y - half, x + half, y + half, net)

    # vias
    def via(self, layer, x, y):
        self.square(layer, x, y, VIA[layer] / 2)

    def vias(self, layer, x1, y1, x2, y2, margin=0.1, space=VIA_SPACE, end=None):
        """A via array on a grid common to the whole cell, so that arrays that meet keep their spacing."""
        size = VIA[layer]
        pitch = size + space
        end = margin if end is None else end
        for x in positions(x1 + margin, x2 - margin, size, pitch):
            for y in positions(y1 + end, y2 - end, size, pitch):
                key = (round(x * GRID), round(y * GRID))
                if key not in self.placed[layer]:
                    self.placed[layer].add(key)
                    self.rect(layer, x, y, x + size, y + size)

    def cuts(self, layer, x1, y1, x2, y2):
        """A via array centred in the box, at least one cut."""
        size = VIA[layer]
        pitch = size + VIA_SPACE
        columns = max(1, int((x2 - x1 - 0.1 - size) / pitch) + 1)
        rows = max(1, int((y2 - y1 - 0.1 - size) / pitch) + 1)
        x0 = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(x0 + column * pitch), snap(y0 + row * pitch)
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, lower, upper, x1, y1, x2, y2, net=None, centred=False):
        """The box on every metal from lower to upper, with full via arrays between them."""
        for name in STACK[STACK.index(lower):STACK.index(upper) + 1]:
            if name not in VIA:
                self.rect(name, x1, y1, x2, y2, net)
            elif centred:
                self.cuts(name, x1, y1, x2, y2)
            else:
                self.vias(name, x1, y1, x2, y2, margin=0.42 if name == "TopVia1" else 0.1)

    def via_stack(self, lower, upper, x, y, half, net=None, ends=True):
        """One cut on every level from lower to upper at (x, y), with square pads on the metals.

        Without ends, only the metals between lower and upper get a pad.
        """
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            if level < last:
                self.via(CUTS[level], x, y)
            if ends or first < level < last:
                self.square(METALS[level], x, y, half, net)

    # labels
    def label(self, layer, net, x1, y1, x2, y2):
        """A pin box with the net's name at its centre."""
        self.top.shapes(self.layer(layer, PIN)).insert(pya.DBox(x1, y1, x2, y2))
        self.text(layer, net, (x1 + x2) / 2, (y1 + y2) / 2)

    def text(self, layer, net, x, y):
        self.top.shapes(self.layer(layer, TEXT)).insert(pya.DText(net, x, y))

    # devices
    def pcell(self, pcell, **params):
        cell = self.layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"no PCell {pcell}")
        return cell

    def insert(self, cell, x, y, mirror=False, rotation=0):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, x, y)))

    def place(self, pcell, x, y, mirror=False, rotation=0, **params):
        cell = self.pcell(pcell, **params)
        self.insert(cell, x, y, mirror, rotation)
        return cell

    # checks and output
    def check(self, spaces=SPACE):
        """Stop on two nets drawn closer than their metal space, which LVS would report as a short."""
        dbu = self.layout.dbu
        for layer, space in spaces.items():
            nets = {net: region.merged() for (name, net), region in self.drawn.items() if name == layer}
            names = sorted(nets)
            for index, one in enumerate(names):
                for other in names[index + 1:]:
                    close = nets[one].separation_check(nets[other], round(space / dbu))
                    touching = nets[one].interacting(nets[other])
                    if not close.is_empty() or not touching.is_empty():
                        where = (close.bbox() if touching.is_empty() else touching.bbox()).to_dtype(dbu)
                        raise RuntimeError(f"{layer}: {one} and {other} meet near "
                                           f"({where.left:.2f}, {where.bottom:.2f})")

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)


class CombMos:
    """A MOS PCell with its gate bar, source comb and drain bar, each reached on Metal3.

    The gate bar lies on the gate side (below the active, or above it when flipped), the comb of
    source strips on the other side, and the drain bar on Metal2 across the active. Sizes are
    (kind, width, length, fingers) and nets (drain, gate, source), both looked up by name.
    """

    def __init__(self, drawing, sizes, nets, name, x, y, flip=False, parts=1, dummy=False, reach_left=False):
        kind, width, length, fingers = sizes[name]
        if parts > 1:
            width = f"{float(width[:-1]) / parts:g}u"
            fingers //= parts
        self.drawing = drawing
        self.name, self.x, self.y, self.flip = name, x, y, flip
        self.drain, self.gate, self.source = ("VSS",) * 3 if dummy else nets[name]
        cell = drawing.pcell(kind, w=width, l=length, ng=fingers)
        active, strips, gates = self.geometry(cell)
        self.width, self.height = active[2], active[3]
        drawing.insert(cell, x, y + (self.height if flip else 0), mirror=flip)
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

    def geometry(self, cell):
        """Active box, contact strips and gate fingers of the PCell, in um."""
        def shapes(layer):
            region = pya.Region(cell.begin_shapes_rec(self.drawing.layer(layer))).merged()
            return sorted(([b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000]
                           for b in (p.bbox() for p in region.each())), key=lambda b: b[0])
        active = pya.Region(cell.begin_shapes_rec(self.drawing.layer("Activ"))).bbox()
        return ([active.left / 1000, active.bottom / 1000, active.right / 1000, active.top / 1000],
                shapes("Metal1"), shapes("GatPoly"))

    def point(self, px, py):
        return (self.x + px, self.y + (self.height - py if self.flip else py))

    def box(self, layer, x1, y1, x2, y2, net=None):
        a, b = self.point(x1, y1), self.point(x2, y2)
        self.drawing.rect(layer, a[0], a[1], b[0], b[1], net)

    def square(self, layer, px, py, half, net=None):
        self.box(layer, px - half, py - half, px + half, py + half, net)

    def stack(self, px, py, net):
        self.drawing.via_stack("Metal1", "Metal3", *self.point(px, py), 0.2, net, ends=False)

    def comb_access(self):
        """Vias from the comb up to Metal3, for a source that is no supply rail."""
        self.drawing.via_stack("Metal1", "Metal3", *self.comb_at, 0.2, self.source, ends=False)
        return self.comb_at


def positions(low, high, size, pitch):
    """Via origins between low and high on a grid common to the whole cell, or one centred via."""
    first = -(-round(low * GRID) // round(pitch * GRID))
    last = round((high - size) * GRID) // round(pitch * GRID)
    if last >= first:
        return [k * pitch for k in range(first, last + 1)]
    if high - low >= size - 1e-9:
        return [snap((low + high - size) / 2)]
    return []


def picture(gds, png, width, height, layers=None):
    """Draw a GDS into a PNG in the kit's colours, or in the given (layer, colour, dither) list."""
    view = pya.LayoutView()
    view.load_layout(gds)
    if layers is None:
        view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    else:
        view.clear_layers()
        for (number, purpose), colour, dither in layers:
            properties = pya.LayerPropertiesNode()
            properties.source = f"{number}/{purpose}@1"
            properties.fill_color = properties.frame_color = colour
            properties.dither_pattern = dither
            view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
    print(f"wrote {png}")
