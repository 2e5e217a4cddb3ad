"""Post script of the energy bench: energy per bit from vdd and CMOS drivers on the clock and trim pins, and
the check of the bench's transient settings against the reference run of the same deck (doc/energy.rst)."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the package of this tree, also when a faults check runs a patched copy
sys.path.insert(0, str(ROOT))

from morsel_latch.benchenv import BenchError, bench_run  # noqa: E402
from morsel_latch.energy import EnergyError, bench_figures, compare, read_reference  # noqa: E402
from morsel_latch.numerics import NumericsError, checksum  # noqa: E402
from morsel_latch.waveforms import read_wrdata  # noqa: E402

REFERENCE = ROOT / "tests/cases/energy/reference.txt"


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    with bench_run((EnergyError, NumericsError)) as (folder, vdd):
        figures = bench_figures(read_wrdata(folder / "energy.txt"), vdd)
        printed = figures.printed()
        print(f"e_bit_pj = {printed['e_bit_pj']:.4f}")
        print(f"e_vdd_pj = {printed['e_vdd_pj']:.4f}")
        print(f"e_clk_pj = {printed['e_clk_pj']:.4f}")
        print(f"e_clk_edges_pj = {printed['e_clk_edges_pj']:.4f}")
        print(f"e_trim_pj = {printed['e_trim_pj']:.5f}")
        print(f"e_trim_binned_pj = {printed['e_trim_binned_pj']:.5f}")
        print(f"ones = {printed['ones']}")

        # the energy figures above stand on their own; the check below needs the reference of this netlist
        found = checksum(folder / "cells.spice")
        stored, _, runs = read_reference(REFERENCE)
        if found != stored:
            raise EnergyError(f"the netlist's sha256 {found[:12]} is not the {stored[:12]} of the energy reference; "
                              "run study/energy.py reference on this netlist")
        if corner not in runs:
            raise BenchError(f"the energy reference has no run at corner {corner!r}")
        checks = compare(figures, runs[corner])
    print(f"energy_error_pct = {checks['energy_error_pct']:.3f}")
    print(f"bits_differing = {checks['bits_differing']}")
    print(f"clock_error_pct = {checks['clock_error_pct']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
