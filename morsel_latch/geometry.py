"""Shapes in micrometres on a klayout.db layout, snapped to the manufacturing grid."""

from dataclasses import dataclass, field

import klayout.db as db

from . import tech


def snap(value):
    return round(round(value / tech.GRID) * tech.GRID, 6)


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def transform(x=0.0, y=0.0, mirror=False):
    """Placement of a part; mirror flips x about the part's own origin."""
    if mirror:
        return db.DCplxTrans(1.0, 180.0, True, snap(x), snap(y))
    return db.DCplxTrans(1.0, 0.0, False, snap(x), snap(y))


@dataclass
class Pin:
    layer: tuple
    box: db.DBox

    @property
    def x(self):
        return self.box.center().x

    @property
    def y(self):
        return self.box.center().y


@dataclass
class Part:
    """A drawn cell with the metal of its terminals, in the cell's coordinates."""

    cell: db.Cell
    pins: dict = field(default_factory=dict)
    bbox: db.DBox = None

    def placed(self, trans):
        moved = {}
        for name, shapes in self.pins.items():
            moved[name] = [Pin(p.layer, p.box.transformed(trans)) for p in shapes]
        return Placed(self, trans, moved, self.bbox.transformed(trans))


@dataclass
class Placed:
    part: Part
    trans: db.DCplxTrans
    pins: dict
    bbox: db.DBox

    def pin(self, name, index=0):
        return self.pins[name][index]


class Canvas:
    """Draws rectangles and labels into one cell and records named groups of shapes."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.groups = {}

    def shapes(self, spec):
        return self.cell.shapes(self.layout.layer(*spec))

    def rect(self, spec, x1, y1, x2, y2, group=None):
        shape = box(x1, y1, x2, y2)
        self.shapes(spec).insert(shape)
        if group is not None:
            self.groups.setdefault(group, []).append((spec, shape))
        return shape

    def label(self, spec, text, x, y):
        self.shapes(spec).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def place(self, part, x=0.0, y=0.0, mirror=False):
        trans = transform(x, y, mirror)
        self.cell.insert(db.DCellInstArray(part.cell.cell_index(), trans))
        return part.placed(trans)
