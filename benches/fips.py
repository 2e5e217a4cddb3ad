"""Command bench: FIPS 140-2 tests on 20,000 bits of the behavioural model fitted at this corner (doc/statistics.rst).

The model takes sigma and u from an erf fit of p(v) run here on the extracted cell (the pv bench's run), the 1/f
coefficient from the reference noise record, the memory of the previous bit from the history bench's record, and
the balance point of every trim code from the trim sweep record. Its trim loop, the twin of rtl/trim_ctl.v, is
loaded 10 fine steps above the balance code, and the 20,000 bits are the first with ready high after ready rises.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the package of this tree, also when a faults check runs a patched copy
sys.path.insert(0, str(ROOT))

from morsel_latch import fips  # noqa: E402
from morsel_latch.behave import Model, after_ready, balance_code, read_memory  # noqa: E402
from morsel_latch.benchenv import command_run  # noqa: E402
from morsel_latch.numerics import NumericsError, checksum  # noqa: E402
from morsel_latch.pvfit import FitError  # noqa: E402
from morsel_latch.pvrun import measure  # noqa: E402
from morsel_latch.reference import ReferenceError  # noqa: E402
from morsel_latch.trimloop import Latch, LoopError, read_sweep, search_cycles, sweep_netlist  # noqa: E402
from morsel_latch.trimcode import FINE_CODES  # noqa: E402

RECORD = ROOT / "tests/cases/noise/reference_sigma.txt"
MEMORY = ROOT / "tests/cases/stats/memory.txt"
BITS = 20000
OFF_BALANCE = 10
SEEDS = {"tt": 7001, "ss_cold": 7002, "ff_hot": 7003}


def start_code(latch, offset):
    coarse, fine = balance_code(latch, offset)
    return coarse, min(fine + OFF_BALANCE, FINE_CODES[-1])


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    errors = (NumericsError, FitError, ReferenceError, LoopError, fips.FipsError)
    with command_run(errors) as (folder, vdd, header, netlist):
        if corner not in SEEDS:
            raise LoopError(f"no seed for corner {corner!r}")
        if sweep_netlist() != checksum(netlist):
            raise LoopError("the trim sweep record is not of this netlist; run study/trim_sweep.py")
        run = measure(folder, header, netlist, vdd, corner, RECORD)
        memory = read_memory(MEMORY, checksum(netlist))
        if corner not in memory:
            raise LoopError(f"{MEMORY} has no row for {corner}")
        latch = Latch.of(read_sweep()[corner], sigma_mv=run.fit.sigma)
        model = Model(latch, run.fit.u, run.reference["flicker_v2"], memory[corner])
        start = start_code(latch, model.offset_mv)
        bits, ready, codes = model.run(BITS + search_cycles(), SEEDS[corner], start=start)
        kept = after_ready(bits, ready, BITS)
        result = fips.judge(kept)
    print(f"counts {corner}: " + ", ".join(f"{o:.3f} mV {n}/{t}" for o, n, t in zip(run.offsets, run.ones, run.trials)))
    print(f"pv_sigma_mv = {run.fit.sigma:.4f}")
    print(f"pv_u_mv = {run.fit.u:.4f}")
    print(f"model {corner}: sigma {run.fit.sigma:.4f} mV and u {run.fit.u:.4f} mV from the erf fit of this run, "
          f"1/f {run.reference['flicker_v2']:.3e} V2 from the reference record, memory {memory[corner]:.5f} mV "
          f"from the history record, loaded at coarse {start[0]} fine {start[1]}")
    print("\n".join(fips.report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
