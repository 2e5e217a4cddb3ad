"""Guard rings of the trng cell: the n-well tie ring with its bar between the pmos rows, and the
substrate ring around the whole cell."""

from .. import tech
from ..geometry import box, snap
from ..primitives import CONT_PITCH, RING_WIDTH, contact, contact_row, guard_ring


def draw_rings(sheet, core, buffer):
    """Places both rings and ties the pmos sources to the bar; returns the outline of the substrate ring."""
    ly, top, half = sheet.layout, sheet.top, sheet.half
    left = snap(min(buffer.left, core.x_clk_side - 0.3, core.left) - 0.3)

    # n-well tie ring around both pmos rows, with a bar between them
    n_inner = box(left, core.y_p - 0.86, -left, buffer.ntap_top_y1)
    n_ring = guard_ring(ly, "ntap_ring", "ntap", n_inner)
    top.place(n_ring, 0, 0)
    bar = box(n_inner.left, buffer.ntap_y1, n_inner.right, buffer.ntap_y2)
    top.canvas.rect(tech.ACTIV, bar.left, bar.bottom, bar.right, bar.top)
    top.canvas.rect(tech.METAL1, bar.left, bar.bottom, bar.right, bar.top)
    for x in contact_row(bar.left + 0.3, bar.right - 0.3, CONT_PITCH + tech.CONT_SPACE):
        contact(top.canvas, x, snap(bar.center().y))
    for pin in core.pmos_sources + buffer.pmos_sources:
        half.extend(pin, buffer.ntap_y1 + 0.1 if pin.box.center().y < buffer.ntap_y1 else buffer.ntap_y2 - 0.1)
    sheet.label("vdd", tech.METAL1, bar.left + 0.3, bar.center().y)

    # substrate ring around the whole cell
    clearance = tech.NWELL_ENCLOSE_NTAP + tech.NWELL_SPACE_PTAP + 0.05
    p_inner = box(n_ring.bbox.left - clearance, core.ring_top, -(n_ring.bbox.left - clearance), buffer.ring_top_y)
    p_ring = guard_ring(ly, "ptap_ring", "ptap", p_inner)
    top.place(p_ring, 0, 0)
    sheet.label("vss", tech.METAL1, p_inner.left - RING_WIDTH / 2, p_inner.center().y)
    return p_ring.bbox
