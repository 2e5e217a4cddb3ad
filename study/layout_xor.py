"""XOR of two builds of a cell on every drawn layer, flattened, and its labels and cell names.

    python3 study/layout_xor.py BEFORE.gds AFTER.gds [TOP]

Exits 1 when any layer differs or the files hold other cells, and 2 when a file cannot be read.
"""

import argparse
import sys

import klayout.db as db


def load(path, top):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit(f"error: cannot read {path}: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        print(f"error: {path} has no cell {top}", file=sys.stderr)
        sys.exit(2)
    return layout, cell


def region(layout, cell, info):
    index = layout.find_layer(info)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.add((info.layer, info.datatype, text.string, text.x, text.y))
            shapes.next()
    return found


def main(argv):
    parser = argparse.ArgumentParser(description="XOR of two builds of a cell on every drawn layer")
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("top", nargs="?", default="trng")
    args = parser.parse_args(argv)
    (first, first_top), (second, second_top) = load(args.before, args.top), load(args.after, args.top)
    if first.dbu != second.dbu:
        print(f"database units differ: {first.dbu} and {second.dbu}")
        return 1

    layers = {(info.layer, info.datatype) for layout in (first, second) for info in layout.layer_infos()}
    differing = 0
    for layer, datatype in sorted(layers):
        info = db.LayerInfo(layer, datatype)
        left, right = region(first, first_top, info), region(second, second_top, info)
        xor = left ^ right
        print(f"{layer}/{datatype}: {left.count()} and {right.count()} merged polygons, xor {xor.count()}")
        differing += xor.count() > 0

    texts = [labels(first, first_top), labels(second, second_top)]
    if texts[0] != texts[1]:
        print(f"labels differ: {sorted(texts[0] ^ texts[1])}")
        return 1

    names = [sorted(cell.name for cell in layout.each_cell()) for layout in (first, second)]
    if names[0] != names[1]:
        print(f"cells differ: {names[0]} against {names[1]}")
        return 1
    print(f"{len(layers)} layers, {differing} differing; {len(texts[0])} labels alike; cells {' '.join(names[0])}")
    return 1 if differing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
