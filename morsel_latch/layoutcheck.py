"""Latch-up, wide-metal spacing and guard-ring checks of a built layout."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import tech

LAYER_NAMES = {spec: name for name, spec in tech.DRAWN_LAYERS.items()}
LAYER_NAMES.update({
    tech.METAL1_PIN: "Metal1.pin",
    tech.METAL1_TEXT: "Metal1.text",
    tech.NSD_BLOCK: "nSD.block",
    tech.IND: "IND",
    tech.PWELL_BLOCK: "PWell.block",
    tech.METAL4: "Metal4",
    tech.METAL5: "Metal5",
    tech.TOPMETAL2: "TopMetal2",
})

# rule, layer, width and run above which the space applies, space
WIDE_METAL_RULES = [
    ("M1.e", tech.METAL1, tech.METAL1_WIDE, tech.METAL1_WIDE_RUN, tech.METAL1_WIDE_SPACE),
    ("M1.f", tech.METAL1, tech.METAL1_HUGE, tech.METAL1_HUGE_RUN, tech.METAL1_HUGE_SPACE),
]
for number, spec in ((2, tech.METAL2), (3, tech.METAL3), (4, tech.METAL4), (5, tech.METAL5)):
    WIDE_METAL_RULES += [
        (f"M{number}.e", spec, tech.METALN_WIDE, tech.METALN_WIDE_RUN, tech.METALN_WIDE_SPACE),
        (f"M{number}.f", spec, tech.METALN_HUGE, tech.METALN_HUGE_RUN, tech.METALN_HUGE_SPACE),
    ]
WIDE_METAL_RULES.append(
    ("TM2.bR", tech.TOPMETAL2, tech.TOPMETAL2_WIDE, tech.TOPMETAL2_WIDE_RUN, tech.TOPMETAL2_WIDE_SPACE))

GUARD_RINGS = {
    "nmos": ("substrate", "vss"),
    "pmos": ("n-well", "vdd"),
}

# The disc that measures tie distance has its vertices on the limit circle.
# With 256 of them the zone is exact along the axes and falls short of the
# limit by less than 3 nm between them, so a distance can be overstated by
# that much but never understated by more than a database unit.
DISC_VERTICES = 256


class LayoutCheckError(ValueError):
    pass


@dataclass(frozen=True)
class Violation:
    check: str
    layer: str
    x: float
    y: float
    detail: str
    value: float | None = None
    limit: float | None = None

    def __str__(self):
        return f"{self.check} {self.layer} at ({self.x:.3f}, {self.y:.3f}): {self.detail}"


@dataclass
class Result:
    violations: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def extend(self, other):
        self.violations += other.violations
        self.notes += other.notes


def layer_name(spec):
    return LAYER_NAMES.get(spec, f"{spec[0]}/{spec[1]}")


def read_layout(path, top=None):
    """Reads a GDS file and returns the cell to check, flattened on demand."""
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path}: not readable as a layout ({error})") from None
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutCheckError(f"{path}: no cell named {top}")
        return Flat(layout, cell)
    tops = layout.top_cells()
    if not tops:
        raise LayoutCheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutCheckError(f"{path}: {len(tops)} top cells ({names}), name one with --top")
    return Flat(layout, tops[0])


class Flat:
    """Merged shapes of a cell and everything placed in it.

    It holds the layout as well as the cell, because a cell is destroyed with
    its layout object.
    """

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.merged = {}

    def has(self, spec):
        return self.layout.find_layer(*spec) is not None

    def need(self, rule, specs):
        missing = [layer_name(spec) for spec in specs if not self.has(spec)]
        if missing:
            raise LayoutCheckError(f"{rule} cannot run: the layout has no {', '.join(missing)} layer")

    def region(self, spec):
        if spec not in self.merged:
            index = self.layout.find_layer(*spec)
            if index is None:
                self.merged[spec] = db.Region()
            else:
                self.merged[spec] = db.Region(self.cell.begin_shapes_rec(index)).merged()
        return self.merged[spec].dup()

    def texts(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index))

    def units(self, microns):
        return round(microns / self.layout.dbu)

    def microns(self, units):
        return round(units * self.layout.dbu, 9)

    def place(self, box):
        center = box.to_dtype(self.layout.dbu).center()
        return round(center.x, 9), round(center.y, 9)


# layer derivations as in the kit deck (ihp-sg13g2.drc and 7_2_latchup.drc)

def outside_wells(flat, region):
    return region - flat.region(tech.NWELL) - flat.region(tech.PWELL_BLOCK)


def n_active(flat):
    return flat.region(tech.ACTIV) - (flat.region(tech.PSD) + flat.region(tech.NSD_BLOCK))


def p_active(flat):
    return flat.region(tech.ACTIV) & flat.region(tech.PSD)


# LU.b

def disc(radius):
    points = []
    for k in range(DISC_VERTICES):
        angle = 2 * math.pi * k / DISC_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def zone(ties, radius):
    return ties.minkowski_sum(disc(radius)).merged()


def farthest_point(part, ties, start):
    """Largest distance from a point of part to its nearest tie, in database units, and a box around that point.

    start must be a distance that does not reach every point of part.
    """
    box = part.bbox()
    anchor = next(next(ties.each()).each_point_hull())
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    high = math.ceil(max(corner.distance(anchor) for corner in corners)) + 4
    while not (part - zone(ties & db.Region(box.enlarged(high, high)), high)).is_empty():
        high *= 2
    near = ties & db.Region(box.enlarged(high, high))
    low = start
    while high - low > 1:
        middle = (low + high) // 2
        if (part - zone(near, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high, (part - zone(near, low)).bbox()


def check_latchup(flat):
    """LU.b: every part of N+ Activ outside NWell within the limit of a contacted substrate tie.

    The kit deck flags an N+ polygon only when all of it is out of reach and
    counts a p+ tie without a contact. We follow the rule text ("any portion")
    and want a contact on the tie, so we are stricter in both.
    """
    flat.need("LU.b", [tech.ACTIV, tech.PSD, tech.CONT])
    limit = tech.LATCHUP_TIE_DISTANCE
    n_plus = outside_wells(flat, n_active(flat))
    ties = outside_wells(flat, p_active(flat)).overlapping(flat.region(tech.CONT))
    result = Result()
    result.notes.append(f"LU.b: {n_plus.count()} N+ Activ areas outside NWell, {ties.count()} contacted substrate ties")
    if n_plus.is_empty():
        return result

    if ties.is_empty():
        for polygon in n_plus.each():
            x, y = flat.place(polygon.bbox())
            result.violations.append(Violation(
                "LU.b", "Activ", x, y, f"N+ with no contacted substrate tie in the cell, limit {limit:.3f} um",
                math.inf, limit))
        return result

    radius = flat.units(limit)
    for part in (n_plus - zone(ties, radius)).each():
        distance, point = farthest_point(db.Region(part), ties, radius)
        value = flat.microns(distance)
        x, y = flat.place(point)
        result.violations.append(Violation(
            "LU.b", "Activ", x, y,
            f"N+ {value:.3f} um from the nearest substrate tie, limit {limit:.3f} um", value, limit))
    return result


# wide-metal spacing

def parallel_run(pair):
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    dx, dy = (first.p2.x - first.p1.x) / length, (first.p2.y - first.p1.y) / length
    along = sorted(((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) for point in (second.p1, second.p2))
    return max(0.0, min(length, along[1]) - max(0.0, along[0]))


def pair_key(pair):
    """The same for a pair and its mirror, which the check finds when both lines are wide."""
    ends = []
    for edge in (pair.first, pair.second):
        ends.append(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])))
    return tuple(sorted(ends))


def check_wide_metal(flat):
    """M1.e, M1.f, M2.e to M5.f and TM2.bR: space beside wide lines over a long parallel run.

    A line is wide where the metal survives an opening by half the width
    threshold, which keeps exactly the parts wider than the threshold, as the
    kit deck does. The space is a Euclidian separation check from all metal to
    those wide parts, with a minimum projection one database unit above the
    run threshold, so "more than" holds on the grid.
    """
    specs = sorted({spec for _, spec, _, _, _ in WIDE_METAL_RULES})
    present = [spec for spec in specs if flat.has(spec)]
    if not present:
        names = ", ".join(layer_name(spec) for spec in specs)
        raise LayoutCheckError(f"wide-metal spacing cannot run: the layout has none of the {names} layers")
    result = Result()
    absent = [layer_name(spec) for spec in specs if spec not in present]
    if absent:
        result.notes.append(f"wide-metal spacing: no {', '.join(absent)} in the layout, nothing to check there")

    ind = flat.region(tech.IND)
    for rule, spec, width, run, space in WIDE_METAL_RULES:
        if spec not in present:
            continue
        metal = flat.region(spec)
        threshold = flat.units(width)
        if threshold % 2:
            raise LayoutCheckError(f"{rule}: width threshold {width} um is an odd number of database units")
        half = threshold // 2

        # TM2.bR is not checked within IND
        source = metal - ind if rule == "TM2.bR" else metal
        wide = source.sized(-half).sized(half)
        pairs = metal.separation_check(wide, flat.units(space), False, db.Metrics.Euclidian, None,
                                       flat.units(run) + 1, None)
        result.notes.append(
            f"{rule}: {metal.count()} {layer_name(spec)} shapes, {wide.count()} wider than {width:g} um")
        seen = set()
        for pair in pairs.each():
            key = pair_key(pair)
            if key in seen:
                continue
            seen.add(key)
            x, y = flat.place(pair.bbox())
            value = flat.microns(pair.distance())
            result.violations.append(Violation(
                rule, layer_name(spec), x, y,
                f"space {value:.3f} um beside a line wider than {width:g} um over a "
                f"{flat.microns(parallel_run(pair)):.3f} um run, limit {space:.3f} um",
                value, space))
    return result


# guard rings

@dataclass
class Ring:
    polygon: db.Polygon
    holes: db.Region
    nets: set
    contacted: bool


def rings(tie, contacts, metal1, labels):
    found = []
    for polygon in tie.each():
        if polygon.holes() == 0:
            continue
        body = db.Region(polygon)
        holes = db.Region()
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
        on_ring = contacts & body
        metal = metal1.overlapping(on_ring)
        nets = {text.string for text in labels.interacting(metal).each()}
        found.append(Ring(polygon, holes, nets, not on_ring.is_empty()))
    return found


def check_guard_rings(flat):
    """Every nmos gate inside a closed substrate ring on vss, every pmos gate inside a closed n-well ring on vdd."""
    flat.need("guard ring", [tech.ACTIV, tech.GATPOLY, tech.PSD, tech.CONT, tech.METAL1])
    label_layers = tech.PIN_LAYERS[tech.METAL1]
    if not any(flat.has(spec) for spec in label_layers):
        raise LayoutCheckError("guard ring cannot run: the layout has no Metal1.pin or Metal1.text layer for labels")

    nwell = flat.region(tech.NWELL)
    gates = flat.region(tech.ACTIV) & flat.region(tech.GATPOLY)
    devices = {"nmos": gates - nwell, "pmos": gates & nwell}
    ties = {
        "nmos": outside_wells(flat, p_active(flat)),
        "pmos": n_active(flat) & nwell,
    }
    contacts = flat.region(tech.CONT)
    metal1 = flat.region(tech.METAL1)
    labels = db.Texts()
    for spec in label_layers:
        labels += flat.texts(spec)

    result = Result()
    for kind, (ring_kind, net) in GUARD_RINGS.items():
        candidates = rings(ties[kind], contacts, metal1, labels)
        good = [ring for ring in candidates if ring.nets == {net}]
        result.notes.append(f"guard ring: {devices[kind].count()} {kind} gates, {len(candidates)} closed "
                            f"{ring_kind} rings, {len(good)} of them on {net}")
        for gate in devices[kind].each():
            gate_region = db.Region(gate)
            if any(not gate_region.inside(ring.holes).is_empty() for ring in good):
                continue
            x, y = flat.place(gate.bbox())
            around = [ring for ring in candidates if not gate_region.inside(ring.holes).is_empty()]
            if not around:
                detail = f"{kind} gate is not inside a closed {ring_kind} guard ring"
            elif not around[0].contacted:
                detail = f"{kind} gate is inside a closed {ring_kind} guard ring with no contact to Metal1"
            else:
                carried = ", ".join(sorted(around[0].nets)) or "no label"
                detail = (f"{kind} gate is inside a closed {ring_kind} guard ring whose Metal1 carries {carried}, "
                          f"not {net} alone")
            result.violations.append(Violation("guard ring", "GatPoly", x, y, detail))
    return result


CHECKS = (check_latchup, check_wide_metal, check_guard_rings)


def check_file(path, top=None):
    """All checks on one file; returns the name of the checked cell and the result."""
    flat = read_layout(path, top)
    result = Result()
    for check in CHECKS:
        try:
            result.extend(check(flat))
        except RuntimeError as error:
            raise LayoutCheckError(f"{path}: {check.__name__} stopped in klayout ({error})") from None
    return flat.cell.name, result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="GDS file to check")
    parser.add_argument("--top", help="cell to check (default: the single top cell of each file)")
    args = parser.parse_args(argv)

    count = 0
    failed = 0
    for path in args.gds:
        try:
            name, result = check_file(path, args.top)
        except LayoutCheckError as error:
            print(f"layoutcheck: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{path}, cell {name}")
        for note in result.notes:
            print(f"  checked {note}")
        for violation in result.violations:
            print(violation)
        count += len(result.violations)

    summary = f"{count} violation{'s' if count != 1 else ''}"
    if failed:
        summary += f", {failed} file{'s' if failed != 1 else ''} not checked"
    print(summary)
    if failed:
        return 2
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
