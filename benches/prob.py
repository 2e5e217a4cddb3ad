"""Command bench: p and lag-1 of 2000 bits with the trim controller tracking (doc/prob.rst).

The starting code comes from a noiseless search at zero input, as in the trim bench, in place of the
controller's power-up search, which this bench does not simulate. The controller RTL is loaded with that code
and then tracks inside the transient through d_cosim, with the production noise source at inp.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the package of this tree, also when a faults check runs a patched copy
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from morsel_latch.benchenv import command_run  # noqa: E402
from morsel_latch.numerics import CHOSEN, SETTINGS, NumericsError, checksum, run_ngspice  # noqa: E402
from morsel_latch.prob import (CYCLES, ProbError, check_log, compare, compile_controller, deck,  # noqa: E402
                               figures, judged, report, search_deck, starting_code)
from morsel_latch.reference import ReferenceError, planned_reference, production_values  # noqa: E402
from morsel_latch.trim import TrimBenchError  # noqa: E402

RECORD = ROOT / "tests/cases/noise/reference_sigma.txt"
SEED = 5000


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    with command_run((NumericsError, ProbError, ReferenceError, TrimBenchError)) as (folder, vdd, header, netlist):
        reference = planned_reference(RECORD, checksum(netlist), corner)
        output, search_seconds = run_ngspice(folder, "search", search_deck(header, netlist))
        start = starting_code(output)
        vvp = compile_controller(folder, ROOT / "rtl")
        noise = production_values(reference["sigma_mv"], reference["flicker_v2"], np.zeros(CYCLES + 1), SEED)
        output, seconds = run_ngspice(folder, "prob", deck(header, netlist, SETTINGS[CHOSEN], vvp, start, noise))
        reports = check_log(output)
        bits, pins = judged(folder / "prob.txt", vdd)
        compare(pins, reports)
        found = figures(bits, pins)
    print("\n".join(report(corner, start, found)))
    print(f"search_cpu_s = {search_seconds:.1f}")
    print(f"prob_cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
