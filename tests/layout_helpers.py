from functools import lru_cache
from pathlib import Path

import klayout.db as db

from morsel_latch.sizes import read_netlist
from morsel_latch.trng import build

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "trng.spice"


@lru_cache(maxsize=1)
def trng():
    if not NETLIST.is_file():
        raise FileNotFoundError(f"{NETLIST} is missing; make netlist builds it")
    return build(read_netlist(NETLIST))


def flat_region(cell, spec):
    layout = cell.layout
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.top.begin_shapes_rec(index)).merged()


def boxes_region(layout, boxes):
    region = db.Region()
    for spec, shape in boxes:
        region.insert(shape.to_itype(layout.dbu))
    return region.merged()
