import klayout.db as db

from morsel_latch import tech
from morsel_latch.trng import PORTS, PROBED
from tests.layout_helpers import trng


def top_labels(cell):
    found = {}
    for spec in (tech.METAL1_TEXT, tech.METAL2_TEXT):
        index = cell.layout.find_layer(*spec)
        if index is None:
            continue
        for shape in cell.top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((spec, shape.dtext.trans.disp))
    return found


def test_every_port_and_probed_net_is_labelled_on_metal_in_the_top_cell():
    cell = trng()
    labels = top_labels(cell)
    assert set(PORTS) | set(PROBED) <= set(labels)
    metal = {tech.METAL1_TEXT: tech.METAL1, tech.METAL2_TEXT: tech.METAL2}
    for net, places in labels.items():
        for spec, point in places:
            region = db.Region(cell.top.begin_shapes_rec(cell.layout.find_layer(*metal[spec])))
            probe = db.Region(db.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001)
                              .to_itype(cell.layout.dbu))
            assert not (region & probe).is_empty(), f"label {net} at {point} is not on its metal"
