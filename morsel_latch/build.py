"""Writes the trng layout from the netlisted schematic."""

import argparse
import sys
from pathlib import Path

from .primitives import LayoutError
from .sizes import SizeError, read_netlist
from .gds import write
from .trng import build


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="xschem netlist of the trng cell")
    parser.add_argument("gds", help="GDS file to write")
    args = parser.parse_args(argv)
    try:
        cell = build(read_netlist(args.netlist))
    except (SizeError, LayoutError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    out = Path(args.gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    write(cell.layout, cell.top, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
