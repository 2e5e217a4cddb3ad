"""The two cells of the trng layout that every block draws into, with the router's helpers."""

from dataclasses import dataclass, field

import klayout.db as db

from .. import tech
from ..geometry import Canvas, snap
from ..primitives import LayoutError
from ..routing import WIRE, Router

PITCH_M2 = snap(WIRE[tech.METAL2] + tech.METALN_SPACE)
PITCH_M3 = snap(WIRE[tech.METAL3] + tech.METALN_SPACE)


@dataclass
class Crossover:
    """A pair of nets that change sides, drawn in the top cell.

    shapes maps each net to its (layer, box) list; the two lists are mirror
    images of each other apart from the height of the run.
    """

    nets: tuple
    heights: tuple
    shapes: dict = field(default_factory=dict)


@dataclass
class WidthDifference:
    """A difference pair about the axis: device A on the left, and device B on the right, which is A's
    mirror image but for its width.

    origins holds the placement of A and of the mirrored B, and shapes the (layer, box) list, on both
    sides, of everything in which the pair is not its own mirror image.
    """

    names: tuple
    widths: tuple
    length: float
    kind: str
    gate: str
    origins: tuple
    shapes: list = field(default_factory=list)


class Drawing:
    """One cell with the router's helpers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell)
        self.route = Router(self.canvas)

    def place(self, part, x=0.0, y=0.0, mirror=False):
        return self.canvas.place(part, x, y, mirror)

    def m1(self, x1, y1, x2, y2):
        return self.canvas.rect(tech.METAL1, x1, y1, x2, y2)

    def m1h(self, y, x1, x2):
        return self.route.hline(tech.METAL1, y, x1, x2)

    def m2(self, x, y1, y2):
        return self.route.vline(tech.METAL2, x, y1, y2)

    def m3(self, y, x1, x2, group=None):
        return self.route.hline(tech.METAL3, y, x1, x2, group=group)

    def via1(self, x, y, lower="v"):
        self.route.via1(x, y, lower=lower)

    def via2(self, x, y, group=None):
        self.route.via2(x, y, group)

    def stack(self, x, y):
        self.route.stack(x, y)

    def extend(self, pin, y):
        """Lengthens a Metal1 strip in y to reach y."""
        b = pin.box
        return self.m1(b.left, min(b.bottom, y), b.right, max(b.top, y))


class Sheet:
    """The top cell, the left half that the top places twice, the crossovers, the width differences and
    the labels."""

    def __init__(self, sizes, name):
        self.sizes = sizes
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.top = Drawing(self.layout, name)
        self.half = Drawing(self.layout, f"{name}_half")
        self.crossovers = []
        self.width_differences = []
        self.labels = {}
        self.axis_pairs = []

    def crossover(self, nets, far, near, heights):
        """Metal3 runs in the top cell for two nets that change sides.

        nets[0] runs at heights[0] from its far end at x = far (left of the
        axis) to its near end at x = near (right of the axis), and its mirror
        image nets[1] at heights[1]. The Metal2 legs at both ends are drawn in
        the half cell by the caller, spanning both heights.
        """
        record = Crossover(tuple(nets), tuple(heights))
        for net, sign, height in ((nets[0], 1, heights[0]), (nets[1], -1, heights[1])):
            group = f"crossover{len(self.crossovers)}:{net}"
            self.top.m3(height, sign * far, sign * near, group=group)
            self.top.via2(sign * far, height, group)
            self.top.via2(sign * near, height, group)
            # the Metal2 landings lie inside the symmetric legs, so only Metal3 and Via2 are set apart
            record.shapes[net] = [item for item in self.top.canvas.groups[group]
                                  if item[0] in (tech.METAL3, tech.VIA2)]
        self.crossovers.append(record)

    def label(self, net, layer, x, y):
        self.labels.setdefault(net, []).append((layer, snap(x), snap(y)))

    def merge_implant(self, placed):
        """One pSD rectangle over a row of pmos devices, out to the axis, to avoid pSD notches."""
        outline = db.DBox()
        for item in placed:
            outline += item.bbox
        self.half.canvas.rect(tech.PSD, outline.left, outline.bottom, 0, outline.top)

    def device(self, cell, name, kind, fingers=None):
        entry = self.sizes[(cell, name)]
        if entry.kind != kind:
            raise LayoutError(f"{cell}.{name} is a {entry.kind} in the schematic; the layout draws a {kind}")
        if fingers is not None and entry.ng not in fingers:
            raise LayoutError(f"{cell}.{name}: the layout draws ng in {fingers}, the schematic has ng={entry.ng}")
        return entry

    def matched(self, cell, names, kind, fingers=None):
        """The one size of devices that are drawn from one cell."""
        entries = [self.device(cell, name, kind, fingers) for name in names]
        first = entries[0]
        for other in entries[1:]:
            if (other.w, other.l, other.ng) != (first.w, first.l, first.ng):
                raise LayoutError(f"{cell}.{first.name} and {cell}.{other.name} must have equal sizes "
                                  f"to be drawn from one cell")
        return first


def centre(pin):
    return snap(pin.box.center().y)
