"""Generates the small test layouts of tests/test_layoutcheck.py: python3 draw.py DIRECTORY [CASE ...]"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)

# layers of a made-up kit, for the wrong-kit case
NOKIT_ACTIV = (201, 0)
NOKIT_METAL1 = (208, 0)


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def rect(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))

    def region(self, spec, region):
        self.top.shapes(self.layout.layer(*spec)).insert(region)

    def label(self, spec, text, x, y):
        self.top.shapes(self.layout.layer(*spec)).insert(db.DText(text, x, y))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def contact(sheet, x, y):
    sheet.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# latch-up

def substrate_tie(sheet, x1, x2):
    """A contacted p+ tie from x1 to x2, 0.5 um tall at y 0 to 0.5."""
    sheet.rect(ACTIV, x1, 0, x2, 0.5)
    sheet.rect(PSD, x1 - 0.03, -0.03, x2 + 0.03, 0.53)
    contact(sheet, (x1 + x2) / 2, 0.25)


def n_plus(sheet, x1, x2):
    sheet.rect(ACTIV, x1, 0, x2, 0.5)
    contact(sheet, (x1 + x2) / 2, 0.25)


def latchup(name, near, far):
    """N+ Activ from near to far (um) to the right of a tie that ends at x 0."""
    sheet = Sheet(name)
    substrate_tie(sheet, -0.5, 0)
    n_plus(sheet, near, far)
    return sheet


def latchup_two_ties(name, left, right, mirrored):
    """N+ from x 0 to 0.3 with a tie whose far point is left um away on one side, and right um on the other.

    mirrored swaps the sides and the drawing order.
    """
    sheet = Sheet(name)
    ties = [(0.3 - left - 0.5, 0.3 - left), (right, right + 0.5)]
    if mirrored:
        ties = [(0.3 - x2, 0.3 - x1) for x1, x2 in reversed(ties)]
        n_plus(sheet, 0, 0.3)
    for x1, x2 in ties:
        substrate_tie(sheet, x1, x2)
    if not mirrored:
        n_plus(sheet, 0, 0.3)
    return sheet


def latchup_uncontacted_tie(name):
    sheet = Sheet(name)
    sheet.rect(ACTIV, -0.5, 0, 0, 0.5)
    sheet.rect(PSD, -0.53, -0.03, 0.03, 0.53)
    n_plus(sheet, 5, 5.5)
    return sheet


def latchup_no_tie(name):
    """p+ Activ only inside NWell, so the layers exist but no substrate tie does."""
    sheet = Sheet(name)
    sheet.rect(NWELL, -2, -1, 0, 1.5)
    sheet.rect(ACTIV, -1.5, 0, -0.5, 0.5)
    sheet.rect(PSD, -1.53, -0.03, -0.47, 0.53)
    contact(sheet, -1, 0.25)
    n_plus(sheet, 5, 5.5)
    return sheet


# wide-metal spacing

def wide_metal(name, spec, width, run, space, neighbour=0.2):
    """A line of width by run, with a neighbour line at space on its right over the same run."""
    sheet = Sheet(name)
    sheet.rect(spec, 0, 0, width, run)
    sheet.rect(spec, width + space, 0, width + space + neighbour, run)
    return sheet


def wide_metal_two_sides(name, left, right):
    """A 0.31 um Metal1 line over 1.1 um with neighbours at left and right."""
    sheet = Sheet(name)
    sheet.rect(METAL1, 0, 0, 0.31, 1.1)
    sheet.rect(METAL1, -left - 0.2, 0, -left, 1.1)
    sheet.rect(METAL1, 0.31 + right, 0, 0.31 + right + 0.2, 1.1)
    return sheet


# guard rings

RING = 0.3


def ring_region(sheet, x1, y1, x2, y2, width=RING, gap=0.0, bar=None):
    """A closed ring of width around the box; gap (um) cuts the bottom side, bar adds a bar at that y."""
    dbu = sheet.layout.dbu
    outer = db.DBox(x1 - width, y1 - width, x2 + width, y2 + width)
    region = db.Region(outer.to_itype(dbu)) - db.Region(db.DBox(x1, y1, x2, y2).to_itype(dbu))
    if bar is not None:
        region += db.Region(db.DBox(x1, bar, x2, bar + width).to_itype(dbu))
    if gap:
        middle = (x1 + x2) / 2
        region -= db.Region(db.DBox(middle, y1 - width - 1, middle + gap, y1).to_itype(dbu))
    return region.merged()


def ring(sheet, kind, x1, y1, x2, y2, net, gap=0.0, bar=None):
    activ = ring_region(sheet, x1, y1, x2, y2, gap=gap, bar=bar)
    sheet.region(ACTIV, activ)
    sheet.region(METAL1, ring_region(sheet, x1, y1, x2, y2, bar=bar))
    if kind == "ptap":
        sheet.region(PSD, ring_region(sheet, x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03, width=RING + 0.06))
    else:
        sheet.rect(NWELL, x1 - RING - 0.24, y1 - RING - 0.24, x2 + RING + 0.24, y2 + RING + 0.24)
    for x in (x1 - RING / 2, x2 + RING / 2):
        contact(sheet, x, (y1 + y2) / 2)
    if bar is not None:
        contact(sheet, (x1 + x2) / 2, bar + RING / 2)
    if net:
        sheet.label(METAL1_TEXT, net, x1 - RING / 2, (y1 + y2) / 2)


def transistor(sheet, kind, x, y):
    """A 1 um wide, 0.13 um long transistor centred at x, y, with its drain labelled out on Metal1.

    A pmos brings its own NWell, so it stays a pmos outside a ring.
    """
    sheet.rect(ACTIV, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    sheet.rect(GATPOLY, x - 0.065, y - 0.7, x + 0.065, y + 0.7)
    if kind == "pmos":
        sheet.rect(PSD, x - 0.7, y - 0.7, x + 0.7, y + 0.7)
        sheet.rect(NWELL, x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    contact(sheet, x + 0.3, y)
    sheet.rect(METAL1, x + 0.2, y - 0.1, x + 0.4, y + 0.1)
    sheet.label(METAL1_TEXT, "out", x + 0.3, y)


def guard_ring(name, kind, net, gap=0.0, device_at=(0, 0)):
    sheet = Sheet(name)
    ring(sheet, kind, -3, -3, 3, 3, net, gap=gap)
    transistor(sheet, "nmos" if kind == "ptap" else "pmos", *device_at)
    return sheet


def guard_ring_with_bar(name):
    """An n-well ring with a bar between two pmos rows, as in the trng cell."""
    sheet = Sheet(name)
    ring(sheet, "ntap", -3, -3, 3, 3, "vdd", bar=-0.15)
    transistor(sheet, "pmos", 0, -1.5)
    transistor(sheet, "pmos", 0, 1.5)
    return sheet


# other files

def nokit(name):
    sheet = Sheet(name)
    sheet.rect(NOKIT_ACTIV, 0, 0, 1, 1)
    sheet.rect(NOKIT_METAL1, 0, 0, 1, 1)
    return sheet


def two_tops(name):
    sheet = Sheet(name)
    sheet.rect(METAL1, 0, 0, 1, 1)
    other = sheet.layout.create_cell("other")
    other.shapes(sheet.layout.layer(*METAL1)).insert(db.DBox(2, 0, 3, 1))
    return sheet


def no_cell(name):
    sheet = Sheet(name)
    sheet.layout.delete_cell(sheet.top.cell_index())
    return sheet


CASES = {
    "lu_inside": lambda name: latchup(name, 19.75, 19.9),
    "lu_past": lambda name: latchup(name, 20.1, 20.25),
    "lu_straddle": lambda name: latchup(name, 19.8, 20.1),
    "lu_two_ties_pass": lambda name: latchup_two_ties(name, 19.9, 25, False),
    "lu_two_ties_pass_mirrored": lambda name: latchup_two_ties(name, 19.9, 25, True),
    "lu_two_ties_fail": lambda name: latchup_two_ties(name, 20.2, 23, False),
    "lu_two_ties_fail_mirrored": lambda name: latchup_two_ties(name, 20.2, 23, True),
    "lu_uncontacted_tie": latchup_uncontacted_tie,
    "lu_no_tie": latchup_no_tie,
    "m1_wide_fail": lambda name: wide_metal(name, METAL1, 0.31, 1.1, 0.219),
    "m1_wide_pass": lambda name: wide_metal(name, METAL1, 0.31, 1.1, 0.221),
    "m1_narrow": lambda name: wide_metal(name, METAL1, 0.29, 1.1, 0.219),
    "m1_at_width": lambda name: wide_metal(name, METAL1, 0.30, 1.1, 0.219),
    "m1_short_run": lambda name: wide_metal(name, METAL1, 0.31, 1.0, 0.219),
    "m1_two_sides": lambda name: wide_metal_two_sides(name, 0.219, 0.221),
    "m1_two_sides_mirrored": lambda name: wide_metal_two_sides(name, 0.221, 0.219),
    "m1_huge_fail": lambda name: wide_metal(name, METAL1, 10.1, 10.5, 0.599),
    "m1_huge_pass": lambda name: wide_metal(name, METAL1, 10.1, 10.5, 0.601),
    "m2_wide_fail": lambda name: wide_metal(name, METAL2, 0.40, 1.1, 0.239),
    "m2_wide_pass": lambda name: wide_metal(name, METAL2, 0.40, 1.1, 0.241),
    "m2_narrow": lambda name: wide_metal(name, METAL2, 0.38, 1.1, 0.239),
    "tm2_fail": lambda name: wide_metal(name, TOPMETAL2, 5.1, 51, 4.99, neighbour=2.0),
    "tm2_pass": lambda name: wide_metal(name, TOPMETAL2, 5.1, 51, 5.01, neighbour=2.0),
    "ring_p_closed": lambda name: guard_ring(name, "ptap", "vss"),
    "ring_p_gap": lambda name: guard_ring(name, "ptap", "vss", gap=0.005),
    "ring_p_unlabelled": lambda name: guard_ring(name, "ptap", None),
    "ring_p_wrong_net": lambda name: guard_ring(name, "ptap", "vdd"),
    "ring_p_outside": lambda name: guard_ring(name, "ptap", "vss", device_at=(6, 0)),
    "ring_n_closed": lambda name: guard_ring(name, "ntap", "vdd"),
    "ring_n_gap": lambda name: guard_ring(name, "ntap", "vdd", gap=0.005),
    "ring_n_unlabelled": lambda name: guard_ring(name, "ntap", None),
    "ring_n_wrong_net": lambda name: guard_ring(name, "ntap", "vss"),
    "ring_n_outside": lambda name: guard_ring(name, "ntap", "vdd", device_at=(6, 0)),
    "ring_n_bar": guard_ring_with_bar,
    "nokit": nokit,
    "two_tops": two_tops,
    "no_cell": no_cell,
}


def write(name, directory):
    path = Path(directory) / f"{name}.gds"
    CASES[name](name).write(path)
    return path


def write_all(directory):
    Path(directory).mkdir(parents=True, exist_ok=True)
    return {name: write(name, directory) for name in CASES}


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    names = sys.argv[2:] or list(CASES)
    Path(sys.argv[1]).mkdir(parents=True, exist_ok=True)
    for name in names:
        print(write(name, sys.argv[1]))
