"""Wires and vias on the Metal1 to Metal3 stack.

Metal2 runs vertically and Metal3 horizontally, so any Metal2 line may cross
any Metal3 line. Metal1 holds the device strips and short jumps.
"""

from . import tech
from .geometry import snap

WIRE = {
    tech.METAL1: 0.21,
    tech.METAL2: 0.20,
    tech.METAL3: 0.20,
}
VIA_HALF = tech.VIA_SIZE / 2
ENDCAP = 0.05


class Router:
    def __init__(self, canvas):
        self.canvas = canvas

    def hline(self, layer, y, x1, x2, width=None, group=None):
        half = (width or WIRE[layer]) / 2
        return self.canvas.rect(layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half, group)

    def vline(self, layer, x, y1, y2, width=None, group=None):
        half = (width or WIRE[layer]) / 2
        return self.canvas.rect(layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half, group)

    def via1(self, x, y, group=None, lower="v"):
        """Via1 with Metal1 and Metal2 landings; lower="h" lays the Metal1 landing along x."""
        self._via(tech.VIA1, tech.METAL1, tech.METAL2, x, y, group, lower, "v", tech.METAL1_ENCLOSE_VIA1)

    def via2(self, x, y, group=None):
        """Via2 between a vertical Metal2 line and a horizontal Metal3 line."""
        self._via(tech.VIA2, tech.METAL2, tech.METAL3, x, y, group, "v", "h", tech.METALN_ENCLOSE_VIA)

    def _via(self, cut, lower, upper, x, y, group, lower_way, upper_way, lower_side):
        x, y = snap(x), snap(y)
        self.canvas.rect(cut, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF, group)
        self._landing(lower, x, y, lower_way, max(WIRE[lower] / 2, VIA_HALF + lower_side), group)
        self._landing(upper, x, y, upper_way, max(WIRE[upper] / 2, VIA_HALF + tech.METALN_ENCLOSE_VIA), group)

    def _landing(self, layer, x, y, way, side, group):
        along = VIA_HALF + ENDCAP
        if way == "v":
            self.canvas.rect(layer, x - side, y - along, x + side, y + along, group)
        else:
            self.canvas.rect(layer, x - along, y - side, x + along, y + side, group)

    def stack(self, x, y, group=None):
        """Via1 and Via2 at one point, with a Metal2 pad of the minimum area."""
        self.via1(x, y, group)
        self.via2(x, y, group)
        half_width = 0.15
        half_height = snap(tech.METALN_AREA / (4 * half_width) + tech.GRID)
        self.canvas.rect(tech.METAL2, x - half_width, y - half_height, x + half_width, y + half_height, group)
