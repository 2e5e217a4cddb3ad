"""The trng cell: latch core, output buffer, offset trim array, guard rings and ports.

Everything left of the axis x = 0 is drawn once into the cell trng_half, which
the top cell places as it is and mirrored. The tail, the guard rings and the
matched pairs (input pair, cross-coupled NMOS and PMOS, coarse trim pairs)
straddle the axis as symmetric parts of their own.
Nets that change sides run in crossovers, and the fine trim pairs differ in
width by design. These are the only drawn shapes the mirror test leaves out.

Metal2 runs vertically and Metal3 horizontally. Rows from the bottom: tail,
input pair, cross-coupled NMOS, latch PMOS, n-well tie, buffer PMOS,
buffer NMOS. The trim array fills the space beside the tail and input pair,
coarse bank below, fine bank above.
"""

from dataclasses import dataclass

import klayout.db as db

from ..geometry import box
from ..primitives import latch
from .buffer import draw_buffer
from .core import draw_core
from .pins import PORTS, PROBED, draw_ports, write_labels
from .rings import draw_rings
from .sheet import Sheet
from .trim import draw_trim

__all__ = ["Cell", "PORTS", "PROBED", "build"]


@dataclass
class Cell:
    layout: db.Layout
    top: db.Cell
    half: db.Cell
    crossovers: list
    width_differences: list
    latch_window: db.DBox
    labels: dict


def build(sizes, name="trng"):
    sheet = Sheet(sizes, name)
    core = draw_core(sheet)
    buffer = draw_buffer(sheet, core)
    outline = draw_rings(sheet, core, buffer)
    draw_ports(sheet, core, buffer, outline)
    draw_trim(sheet, core, outline)
    sheet.top.place(latch(sheet.layout, f"{name}_core", sheet.half.cell, sheet.axis_pairs), 0, 0)
    write_labels(sheet)
    window = box(-outline.right, outline.bottom, outline.right, core.y_top)
    return Cell(sheet.layout, sheet.top.cell, sheet.half.cell, sheet.crossovers, sheet.width_differences, window,
                sheet.labels)
