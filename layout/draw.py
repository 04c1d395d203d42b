"""Drawing helpers over the kit's PCells (library SG13_dev), shared by the cell scripts."""

import re

import pya

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50,
    "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
DRAWING = 0
PIN = 2


def um(value):
    """A PCell size as the kit's string, such as '2u'."""
    return f"{value:g}u"


def size_um(text):
    """A SPICE size such as '0.13u' or '8e-6' in um."""
    match = re.fullmatch(r"([-+0-9.eE]+)(u?)", text.strip())
    if match is None:
        raise ValueError(f"cannot read the size {text!r}")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def read_subckt(path, name):
    """Ports of one subcircuit, and its instances as {instance: (nets, model, params)}."""
    lines = []
    for line in open(path).read().splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports = None
    instances = {}
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and tokens[1].lower() == name:
            ports = tokens[2:]
        elif head == ".ends" and ports is not None:
            return ports, instances
        elif ports is not None and head.startswith("x"):
            params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            words = [token for token in tokens[1:] if "=" not in token]
            instances[head] = (words[:-1], words[-1].lower(), params)
    raise ValueError(f"{path} holds no complete subcircuit {name}")


class Placed:
    """One PCell instance, with its shapes in the top cell's coordinates."""

    def __init__(self, drawing, cell, x, y, rotation=0):
        self.drawing = drawing
        self.cell = cell
        self.x = x
        self.y = y
        self.trans = pya.DTrans(rotation, False, x, y)

    def boxes(self, layer, datatype=DRAWING):
        """Merged shapes of one layer as (x1, y1, x2, y2) in um, left to right."""
        index = self.drawing.layer(layer, datatype)
        region = pya.Region(self.cell.begin_shapes_rec(index))
        found = []
        for polygon in region.each_merged():
            box = polygon.bbox().to_dtype(self.drawing.layout.dbu).transformed(self.trans)
            found.append((box.left, box.bottom, box.right, box.top))
        return sorted(found)


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        if pya.Library.library_by_name(LIBRARY) is None:
            raise RuntimeError(f"PCell library {LIBRARY} is not loaded; run under klayout with KLAYOUT_PATH set to the kit")
        self.top = self.layout.create_cell(name)
        self.variants = {}

    def layer(self, name, datatype=DRAWING):
        return self.layout.layer(LAYERS[name], datatype)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None or cell.bbox().empty():
                raise RuntimeError(f"the kit drew nothing for {name} {params}")
            self.variants[key] = cell
        return self.variants[key]

    def extent(self, name, layer, **params):
        """Bounding box of one layer of a PCell variant at the origin, in um."""
        cell = self.pcell(name, **params)
        box = pya.Region(cell.begin_shapes_rec(self.layer(layer))).bbox().to_dtype(self.layout.dbu)
        return box.left, box.bottom, box.right, box.top

    def place(self, name, x, y, rotation=0, **params):
        """A PCell variant with its origin on the point, turned by rotation quarter turns anticlockwise."""
        cell = self.pcell(name, **params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))
        return Placed(self, cell, x, y, rotation)

    def box(self, layer, x1, y1, x2, y2, datatype=DRAWING):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer, datatype)).insert(box)

    def wire(self, layer, points, width):
        """Straight segments between given points, each ending half a width past its corner."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"wire from {(x1, y1)} to {(x2, y2)} is not straight")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """A via stack from bottom to top layer, centred on the point."""
        # A single via leaves its middle metals below the minimum area (M2.d), so pad them.
        if bottom in METALS and columns * rows == 1:
            for layer in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
                self.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        return self.place("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)

    def tie(self, x, y, width=1.0, length=1.0):
        """Substrate tie (ptap1) with its lower left corner on the point."""
        return self.place("ptap1", x, y, w=um(width), l=um(length))

    def well_tie(self, x, y, width=1.0, length=1.0):
        """N-well tie (ntap1); it must sit inside the well it ties."""
        return self.place("ntap1", x, y, w=um(width), l=um(length))

    def label(self, layer, text, x, y, size=0.5):
        """Port label with a pin shape on metal that is drawn there already."""
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half, PIN)
        self.top.shapes(self.layer(layer, PIN)).insert(pya.DText(text, pya.DTrans(x, y)))

    def save(self, path):
        self.layout.write(str(path))


class Mos:
    """A multi-finger MOS PCell with its fingers strapped.

    A poly bar below the device joins the gates, with a contact (gate) at its left end.
    The even source/drain strips run down past it to the Metal1 bar low, the odd ones up
    to the bar high, both as (x1, y1, x2, y2).
    """

    POLY_BAR = 0.3
    BAR = 0.5

    def __init__(self, drawing, kind, x, y, width, length, fingers):
        placed = drawing.place(kind, x, y, w=um(width), l=um(length), ng=str(fingers))
        active = placed.boxes("Activ")
        strips = [box for box in placed.boxes("Metal1") if box[1] <= y + 0.01]
        poly = placed.boxes("GatPoly")
        if len(strips) != fingers + 1 or len(poly) != fingers:
            raise RuntimeError(f"{kind} {width}/{length} x{fingers}: expected {fingers + 1} strips, found {len(strips)}")
        bottom = min(box[1] for box in active)
        top = max(box[3] for box in active)
        poly_end = min(box[1] for box in poly)

        # gate bar and contact
        bar_low = poly_end - self.POLY_BAR
        contact_x = x - 0.9
        drawing.box("GatPoly", contact_x - 0.35, bar_low, poly[-1][2], poly_end)
        self.gate = (contact_x, bar_low + self.POLY_BAR / 2)
        drawing.via(*self.gate, "GatPoly", "Metal1", columns=2)

        # even strips down, odd strips up
        low_top = bar_low - 0.42
        high_bottom = top + 0.4
        for index, (x1, y1, x2, y2) in enumerate(strips):
            if index % 2:
                drawing.box("Metal1", x1, y2, x2, high_bottom)
            else:
                drawing.box("Metal1", x1, low_top, x2, y1)
        even = strips[0::2]
        odd = strips[1::2]
        self.low = (even[0][0], low_top - self.BAR, even[-1][2], low_top)
        self.high = (odd[0][0], high_bottom, odd[-1][2], high_bottom + self.BAR)
        drawing.box("Metal1", *self.low)
        drawing.box("Metal1", *self.high)
        self.bottom = bottom
        self.top = top
        self.right = max(box[2] for box in active)
        self.centre = (strips[0][0] + strips[-1][2]) / 2
