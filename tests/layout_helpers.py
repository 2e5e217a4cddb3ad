import fcntl
import subprocess
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from morsel_latch.sizes import read_netlist
from morsel_latch.trng import build

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "trng.spice"
GDS = ROOT / "build" / "gds" / "trng.gds"
EXTRACTED = ROOT / "build" / "extracted" / "trng.spice"


def extract():
    """The extracted netlist of the built layout. The test workers share build/signoff/trng and the netlist, so
    one worker extracts at a time, and a netlist newer than the layout and its schematic is kept."""
    lock = ROOT / "build" / "extract.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        sources = [path.stat().st_mtime for path in (GDS, NETLIST) if path.is_file()]
        if len(sources) < 2:
            raise FileNotFoundError(f"{GDS} or {NETLIST} is missing; make builds them")
        if not EXTRACTED.is_file() or EXTRACTED.stat().st_mtime <= max(sources):
            subprocess.run(["signoff", "extract", "signoff/trng.toml", "trng"], cwd=ROOT, check=True,
                           stdout=subprocess.DEVNULL)
    return EXTRACTED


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
