import klayout.db as db

from morsel_latch import tech
from morsel_latch.trng import PORTS, PROBED
from tests.layout_helpers import trng


def top_labels(cell):
    found = {}
    for spec in (tech.METAL1_TEXT, tech.METAL2_TEXT, tech.METAL3_TEXT):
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
    metal = {tech.METAL1_TEXT: tech.METAL1, tech.METAL2_TEXT: tech.METAL2, tech.METAL3_TEXT: tech.METAL3}
    for net, places in labels.items():
        for spec, point in places:
            region = db.Region(cell.top.begin_shapes_rec(cell.layout.find_layer(*metal[spec])))
            probe = db.Region(db.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001)
                              .to_itype(cell.layout.dbu))
            assert not (region & probe).is_empty(), f"label {net} at {point} is not on its metal"


def test_trim_ports_reach_the_cell_edge_and_the_complements_mirror_them():
    cell = trng()
    labels = top_labels(cell)
    edge = cell.top.dbbox()
    for k in range(4):
        (_, left), = labels[f"trim_c{k}"]
        (_, right), = labels[f"trim_cb{k}"]
        assert (right.x, right.y) == (-left.x, left.y), f"trim_cb{k} is not the mirror image of trim_c{k}"
    metal3 = db.Region(cell.top.begin_shapes_rec(cell.layout.find_layer(*tech.METAL3))).merged()
    for net in [f"trim_c{k}" for k in range(4)] + [f"trim_f{k}" for k in range(6)]:
        (_, point), = labels[net]
        run = [polygon.bbox().to_dtype(cell.layout.dbu) for polygon in metal3.each()
               if polygon.bbox().to_dtype(cell.layout.dbu).contains(point)]
        assert run and run[0].left == edge.left, f"{net} does not run to the left edge of the cell"
