import klayout.db as db
import pytest

from morsel_latch import tech
from morsel_latch.primitives import mos
from morsel_latch.sizes import read_netlist
from tests.layout_helpers import NETLIST, boxes_region, flat_region, trng

MIRROR = db.Trans(db.Trans.M90)


def exempt_shapes(cell):
    """The shapes that the cell records as no mirror images by design: crossover runs and the width
    differences of the fine trim pairs."""
    shapes = [item for crossover in cell.crossovers for net in crossover.shapes.values() for item in net]
    return shapes + [item for difference in cell.width_differences for item in difference.shapes]


def without_exempt(cell, spec, region):
    return region - boxes_region(cell.layout, [item for item in exempt_shapes(cell) if item[0] == spec])


def mirror_difference(cell, spec, window=None):
    region = without_exempt(cell, spec, flat_region(cell, spec))
    if window is not None:
        clip = db.Region(window.to_itype(cell.layout.dbu))
        region &= clip
        return (region ^ (region.transformed(MIRROR) & clip)).merged()
    return (region ^ region.transformed(MIRROR)).merged()


@pytest.mark.parametrize("name", sorted(tech.DRAWN_LAYERS))
def test_latch_core_is_its_own_mirror(name):
    cell = trng()
    difference = mirror_difference(cell, tech.DRAWN_LAYERS[name], cell.latch_window)
    assert difference.is_empty(), f"{name}: {difference.count()} shapes differ, first {list(difference.each())[:1]}"


@pytest.mark.parametrize("name", sorted(tech.DRAWN_LAYERS))
def test_whole_cell_but_pins_is_its_own_mirror(name):
    cell = trng()
    difference = mirror_difference(cell, tech.DRAWN_LAYERS[name])
    assert difference.is_empty(), f"{name}: {difference.count()} shapes differ, first {list(difference.each())[:1]}"


def test_crossover_runs_are_mirror_images_at_their_two_heights():
    cell = trng()
    assert cell.crossovers, "the cell has no crossovers, so the mirror test exempts nothing"
    for crossover in cell.crossovers:
        first, second = crossover.nets
        shift = db.Trans(0, round((crossover.heights[1] - crossover.heights[0]) / cell.layout.dbu))
        for spec in {item[0] for item in crossover.shapes[first]}:
            a = boxes_region(cell.layout, [i for i in crossover.shapes[first] if i[0] == spec])
            b = boxes_region(cell.layout, [i for i in crossover.shapes[second] if i[0] == spec])
            assert (a.transformed(MIRROR).transformed(shift) ^ b).is_empty(), f"{first}/{second} on {spec}"


def test_crossovers_exempt_only_metal3_and_via2():
    cell = trng()
    layers = {item[0] for c in cell.crossovers for shapes in c.shapes.values() for item in shapes}
    assert layers <= {tech.METAL3, tech.VIA2}


# width differences of the fine trim pairs

def region_at(layout, part, spec, x, y):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    shift = db.DTrans(db.DVector(x, y)).to_itype(layout.dbu)
    return db.Region(part.cell.begin_shapes_rec(index)).transformed(shift).merged()


def test_width_differences_are_exactly_the_fine_pairs_at_their_schematic_widths():
    cell = trng()
    sizes = read_netlist(NETLIST)
    names = sorted(difference.names for difference in cell.width_differences)
    assert names == sorted((f"Mf{k}_n", f"Mf{k}_p") for k in range(6))
    for difference in cell.width_differences:
        assert difference.widths == tuple(sizes[("trim", name)].w for name in difference.names)
        assert difference.widths[0] != difference.widths[1]


def test_each_fine_pair_differs_only_as_its_two_widths_differ():
    """The exempt shapes of a pair are, on the left, the difference between device A and the mirror image of
    device B, as two devices of the pair's widths and length differ, and on the right their mirror image."""
    cell = trng()
    dbu = cell.layout.dbu
    for difference in cell.width_differences:
        scratch = db.Layout()
        scratch.dbu = dbu
        devices = [mos(scratch, f"d{i}", difference.kind, w, difference.length, 1, gate=difference.gate)
                   for i, w in enumerate(difference.widths)]
        (a_x, a_y), (b_x, b_y) = difference.origins
        assert (a_x, a_y) == (-b_x, b_y), f"{difference.names}: the devices are not placed as mirror images"
        for name, spec in tech.DRAWN_LAYERS.items():
            expected = (region_at(scratch, devices[0], spec, a_x, a_y)
                        ^ region_at(scratch, devices[1], spec, -b_x, b_y)).merged()
            exempt = boxes_region(cell.layout, [item for item in difference.shapes if item[0] == spec])
            left = exempt & db.Region(db.DBox(-100, -100, 0, 100).to_itype(dbu))
            right = exempt - left
            assert (left ^ expected).is_empty(), f"{difference.names} on {name}: exempt shapes beyond the widths"
            assert (right ^ left.transformed(MIRROR)).is_empty(), f"{difference.names} on {name}: not mirrored"


def test_fine_pair_gates_have_the_two_widths_on_one_line():
    cell = trng()
    gates = (flat_region(cell, tech.ACTIV) & flat_region(cell, tech.GATPOLY)).merged()
    dbu = cell.layout.dbu
    for difference in cell.width_differences:
        found = []
        for (x, y), w in zip(difference.origins, difference.widths):
            probe = db.Region(db.DBox(x - 0.5, y - 0.05, x + 0.5, y + w + 0.05).to_itype(dbu))
            boxes = [polygon.bbox().to_dtype(dbu) for polygon in (gates & probe).each()]
            assert len(boxes) == 1, f"{difference.names}: {len(boxes)} gates at {x}, {y}"
            found.append(boxes[0])
        a, b = found
        assert (round(a.height(), 3), round(b.height(), 3)) == difference.widths
        assert round(a.width(), 3) == round(b.width(), 3) == difference.length
        assert a.bottom == b.bottom and round(a.left + b.right, 3) == 0, f"{difference.names}: gates not mirrored"
