"""Command bench: p(v) with the production noise source and its erf fit (doc/noise.rst).

The production source is one held value per cycle at inp, changed in the middle of each reset phase: a white
part of the reference sigma of the corner and a 1/f part from held sequences at octave-spaced periods. The
cycles step through nine offsets around the noiseless balance, from -2 to +2 reference sigma, with the
transient settings that passed the numerical checks. Prints the fitted sigma and u with their standard
errors, and sigma_error_pct, the deviation of the fitted sigma from the reference sigma.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the package of this tree, also when a faults check runs a patched copy
sys.path.insert(0, str(ROOT))

from morsel_latch.benchenv import command_run  # noqa: E402
from morsel_latch.numerics import NumericsError  # noqa: E402
from morsel_latch.pvfit import FitError  # noqa: E402
from morsel_latch.pvrun import measure  # noqa: E402
from morsel_latch.reference import ReferenceError  # noqa: E402

RECORD = ROOT / "tests/cases/noise/reference_sigma.txt"


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    with command_run((NumericsError, FitError, ReferenceError)) as (folder, vdd, header, netlist):
        run = measure(folder, header, netlist, vdd, corner, RECORD)
    sigma, fit = run.reference["sigma_mv"], run.fit
    print(f"counts {corner}: " + ", ".join(f"{o:.3f} mV {n}/{t}" for o, n, t in zip(run.offsets, run.ones, run.trials)))
    print(f"reference_sigma_mv = {sigma:.4f}")
    print(f"pv_sigma_mv = {fit.sigma:.4f}")
    print(f"pv_sigma_stderr_mv = {fit.sigma_error:.4f}")
    print(f"pv_u_mv = {fit.u:.4f}")
    print(f"pv_u_stderr_mv = {fit.u_error:.4f}")
    print(f"sigma_error_pct = {100 * abs(fit.sigma / sigma - 1):.2f}")
    print(f"pv_cpu_s = {run.seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
