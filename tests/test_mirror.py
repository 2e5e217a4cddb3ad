import klayout.db as db
import pytest

from morsel_latch import tech
from tests.layout_helpers import boxes_region, flat_region, trng

MIRROR = db.Trans(db.Trans.M90)


def without_crossovers(cell, spec, region):
    for crossover in cell.crossovers:
        for shapes in crossover.shapes.values():
            region -= boxes_region(cell.layout, [item for item in shapes if item[0] == spec])
    return region


def mirror_difference(cell, spec, window=None):
    region = without_crossovers(cell, spec, flat_region(cell, spec))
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


def test_only_metal3_and_via2_are_exempt():
    cell = trng()
    layers = {item[0] for c in cell.crossovers for shapes in c.shapes.values() for item in shapes}
    assert layers <= {tech.METAL3, tech.VIA2}
