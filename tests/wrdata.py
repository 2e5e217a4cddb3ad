"""Synthetic waveforms written as ngspice's wrdata writes them."""

import numpy as np


def write_wrdata(path, time, columns, digits=9):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{v:.{digits}e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path
