import dataclasses
import math

import pya

GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "M1": (8, 0),
    "M2": (10, 0),
    "M3": (30, 0),
    "M4": (50, 0),
    "M5": (67, 0),
    "TM1": (126, 0),
    "V1": (19, 0),
    "V2": (29, 0),
    "V3": (49, 0),
    "V4": (66, 0),
    "TV1": (125, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "TGO": (44, 0),
}

TEXT_LAYERS = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25)}

METALS = ["M1", "M2", "M3", "M4", "M5"]
CUTS = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4"}

# Via cut and landing pad. A 0.4 um pad meets the 0.144 um2 minimum metal area on its own.
CUT = 0.19
PAD = 0.40
WIRE = 0.30


def snap(value):
    return round(round(value / GRID) * GRID, 6)


@dataclasses.dataclass
class Pin:
    net: str
    x: float
    y: float
    toward: int  # +1 up, -1 down
    layer: str = "M1"


class Block:
    """Shapes, PCell instances and pins in local coordinates."""

    def __init__(self, layout):
        self.layout = layout
        self.shapes = []
        self.instances = []
        self.pins = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} rectangle at ({x0}, {y0})")
        self.shapes.append((layer, pya.DBox(x0, y0, x1, y1)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x=0.0, y=0.0, rotation=0, mirror=False):
        trans = pya.DTrans(rotation // 90, mirror, snap(x), snap(y))
        self.instances.append((cell, trans))
        return trans

    def pin(self, net, x, y, toward, layer="M1"):
        self.pins.append(Pin(net, snap(x), snap(y), toward, layer))

    def via(self, lower, x, y):
        """One cut from metal lower to the next metal, with square pads on both."""
        upper = METALS[METALS.index(lower) + 1]
        self.square(CUTS[lower], x, y, CUT)
        self.square(lower, x, y, PAD)
        self.square(upper, x, y, PAD)

    def stack(self, lower, upper, x, y):
        for level in range(METALS.index(lower), METALS.index(upper)):
            self.via(METALS[level], x, y)

    def bbox(self, layers=None):
        box = pya.DBox()
        for layer, shape in self.shapes:
            if layers is None or layer in layers:
                box += shape
        if layers is None:
            for cell, trans in self.instances:
                box += cell.dbbox().transformed(trans)
        return box

    def add(self, other, trans):
        """Copy another block into this one through a DTrans."""
        for layer, shape in other.shapes:
            self.shapes.append((layer, shape.transformed(trans)))
        for cell, inner in other.instances:
            self.instances.append((cell, trans * inner))
        for pin in other.pins:
            point = trans * pya.DPoint(pin.x, pin.y)
            toward = (trans * pya.DVector(0, pin.toward)).y
            self.pins.append(Pin(pin.net, snap(point.x), snap(point.y), int(math.copysign(1, toward)), pin.layer))

    def draw(self, top):
        layout = top.layout()
        index = {}
        for layer, shape in self.shapes:
            if layer not in index:
                index[layer] = layout.layer(*LAYERS[layer])
            top.shapes(index[layer]).insert(shape)
        for cell, trans in self.instances:
            top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def label(top, layer, text, x, y):
    layout = top.layout()
    top.shapes(layout.layer(*TEXT_LAYERS[layer])).insert(pya.DText(text, snap(x), snap(y)))


class Kit:
    """PCell variants of SG13_dev, made once per parameter set."""

    def __init__(self, layout):
        self.layout = layout
        self.cache = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"SG13_dev has no PCell {name}")
            self.cache[key] = cell
        return self.cache[key]

    def boxes(self, cell, layer):
        """Merged shapes of one layer of a PCell variant, as DBoxes, left to right then bottom up."""
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        region = pya.Region(cell.begin_shapes_rec(index)).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda box: (box.left, box.bottom))


def um(value):
    return f"{value:g}u"
