# ============================================================================
# draw.py  Layers, grid and drawing primitives for SG13G2
# ============================================================================
import math
from pathlib import Path

import klayout.db as db

from .. import kit

DBU = 0.001
GRID = 5                        # dbu

# layer: (number, datatype)
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "IND":       (27, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "MIM":       (36, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
TEXT = 25
PIN = 2

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# metal: minimum width, minimum space
METAL_RULES = {
    "Metal1":    (0.16, 0.18),
    "Metal2":    (0.20, 0.21),
    "Metal3":    (0.20, 0.21),
    "Metal4":    (0.20, 0.21),
    "Metal5":    (0.20, 0.21),
    "TopMetal1": (1.64, 1.64),
    "TopMetal2": (2.00, 2.00),
}

# cut between two metals: size, space, lower enclosure, upper enclosure
CUTS = {
    ("Metal1", "Metal2"):       ("Via1", 0.19, 0.29, 0.05, 0.05),
    ("Metal2", "Metal3"):       ("Via2", 0.19, 0.29, 0.05, 0.05),
    ("Metal3", "Metal4"):       ("Via3", 0.19, 0.29, 0.05, 0.05),
    ("Metal4", "Metal5"):       ("Via4", 0.19, 0.29, 0.05, 0.05),
    ("Metal5", "TopMetal1"):    ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    ("TopMetal1", "TopMetal2"): ("TopVia2", 0.90, 1.06, 0.50, 0.50),
}
CONT_SIZE = 0.16
CONT_SPACE = 0.20
CONT_ENCLOSURE = 0.07           # Activ and GatPoly


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
def dbu(value):
    """um to dbu, on the 5 nm grid."""
    return int(round(value / DBU / GRID)) * GRID


def um(value):
    return value * DBU


def snap(value):
    return um(dbu(value))


def snap_down(value):
    return um(math.floor(round(value / DBU, 3) / GRID) * GRID)


def snap_up(value):
    return um(math.ceil(round(value / DBU, 3) / GRID) * GRID)


class Box:
    """Rectangle in um, always snapped to the grid."""

    def __init__(self, left, bottom, right, top):
        self.left, self.right = sorted((snap(left), snap(right)))
        self.bottom, self.top = sorted((snap(bottom), snap(top)))

    @classmethod
    def from_db(cls, box):
        return cls(um(box.left), um(box.bottom), um(box.right), um(box.top))

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def joined(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def to_db(self):
        return db.Box(dbu(self.left), dbu(self.bottom), dbu(self.right), dbu(self.top))

    def __repr__(self):
        return f"Box({self.left:g}, {self.bottom:g}, {self.right:g}, {self.top:g})"


# ----------------------------------------------------------------------------
# Canvas
# ----------------------------------------------------------------------------
def read_gds(path, error):
    """A built layout read back; error with one line where the file is missing or can't be read."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path} can't be read: {failure}") from None
    return layout


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    kit.pcells()
    return layout


class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {}

    def layer(self, name, datatype=None):
        number, base = LAYERS[name]
        key = (number, base if datatype is None else datatype)
        if key not in self.layers:
            self.layers[key] = self.layout.layer(*key)
        return self.layers[key]

    def rect(self, name, box):
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty {name} rectangle {box}")
        self.cell.shapes(self.layer(name)).insert(box.to_db())
        return box

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layer(metal, TEXT)).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))

    def pin(self, metal, text, box):
        """A port: the metal shape, the same box on the metal's pin layer, and the label at its centre."""
        self.rect(metal, box)
        self.cell.shapes(self.layer(metal, PIN)).insert(box.to_db())
        self.label(metal, text, *box.center)
        return box

    # devices
    def device(self, name, params, x=0.0, y=0.0, rotation=0, mirror=False):
        """Place an SG13_dev PCell; (x, y) is where its origin lands."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        trans = db.Trans(rotation, mirror, dbu(x), dbu(y))
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        return Placed(self, cell, trans)

    # cuts
    def cuts(self, cut, size, space, box):
        """Fill box with a centred array of square cuts; at least one must fit."""
        pitch = size + space
        room = box
        if room.width + 1e-6 < size or room.height + 1e-6 < size:
            raise ValueError(f"no {cut} fits in {box}")
        columns = int((room.width - size) / pitch + 1e-6) + 1
        rows = int((room.height - size) / pitch + 1e-6) + 1
        x0 = snap_down(box.left + (box.width - (columns - 1) * pitch - size) / 2)
        y0 = snap_down(box.bottom + (box.height - (rows - 1) * pitch - size) / 2)
        step = dbu(pitch)
        shape = db.Box(dbu(x0), dbu(y0), dbu(x0) + dbu(size), dbu(y0) + dbu(size))
        array = db.Region()
        for column in range(columns):
            for row in range(rows):
                array.insert(shape.moved(column * step, row * step))
        self.cell.shapes(self.layer(cut)).insert(array)
        return columns * rows

    def via(self, lower, upper, box):
        """Cut array between two adjacent metals over box, with both metals drawn."""
        cut, size, space, below, above = CUTS[(lower, upper)]
        self.rect(lower, box)
        self.rect(upper, box)
        self.cuts(cut, size, space, box.grown(-max(below, above)))

    def stack(self, bottom, top, box):
        """Metals from bottom to top over box, joined by cut arrays."""
        first, last = METALS.index(bottom), METALS.index(top)
        for lower, upper in zip(METALS[first:last], METALS[first + 1:last + 1]):
            self.via(lower, upper, box)
        if first == last:
            self.rect(bottom, box)

    def contacts(self, box):
        self.cuts("Cont", CONT_SIZE, CONT_SPACE, box)


class Placed:
    """A PCell instance with its shapes read back in the parent's coordinates."""

    def __init__(self, canvas, cell, trans):
        self.canvas = canvas
        self.cell = cell
        self.trans = trans

    def region(self, name, datatype=None):
        number, base = LAYERS[name]
        index = self.canvas.layout.find_layer(number, base if datatype is None else datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged().transformed(self.trans)

    def boxes(self, name, datatype=None):
        """Merged shapes of a layer as boxes, left to right, then bottom to top."""
        found = [Box.from_db(polygon.bbox()) for polygon in self.region(name, datatype).each()]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def extent(self, name=None):
        if name is None:
            return Box.from_db(self.cell.bbox().transformed(self.trans))
        return Box.from_db(self.region(name).bbox())
