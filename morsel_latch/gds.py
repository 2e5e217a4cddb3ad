"""GDS output that gives the same bytes for the same source."""

import klayout.db as db


def write(layout, top, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.select_cell(top.cell_index())
    layout.write(str(path), options)
