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

import numpy as np  # noqa: E402

from morsel_latch.benchenv import command_run  # noqa: E402
from morsel_latch.noise import count_ones, offset_pattern  # noqa: E402
from morsel_latch.numerics import CHOSEN, SETTINGS, NumericsError, checksum, find_balance, noise_run  # noqa: E402
from morsel_latch.pvfit import FitError, fit_pv  # noqa: E402
from morsel_latch.reference import ReferenceError, planned_reference, production_values  # noqa: E402

RECORD = ROOT / "tests/cases/noise/reference_sigma.txt"
STEPS = (-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0)
PER_OFFSET = 200
SEED = 4000


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    with command_run((NumericsError, FitError, ReferenceError)) as (folder, vdd, header, netlist):
        reference = planned_reference(RECORD, checksum(netlist), corner)
        sigma = reference["sigma_mv"]
        balance, _ = find_balance(folder, header, netlist, SETTINGS[CHOSEN])
        pattern = offset_pattern(np.array(STEPS) * sigma, len(STEPS) * PER_OFFSET)
        values = production_values(sigma, reference["flicker_v2"], np.concatenate(([0.0], pattern)), SEED)
        bits, seconds = noise_run(folder, header, netlist, SETTINGS[CHOSEN], balance, values * 1e-3, vdd, name="pv")
        offsets, ones, trials = count_ones(bits, pattern)
        fit = fit_pv(offsets, ones, trials)
    print(f"counts {corner}: " + ", ".join(f"{o:.3f} mV {n}/{t}" for o, n, t in zip(offsets, ones, trials)))
    print(f"reference_sigma_mv = {sigma:.4f}")
    print(f"pv_sigma_mv = {fit.sigma:.4f}")
    print(f"pv_sigma_stderr_mv = {fit.sigma_error:.4f}")
    print(f"pv_u_mv = {fit.u:.4f}")
    print(f"pv_u_stderr_mv = {fit.u_error:.4f}")
    print(f"sigma_error_pct = {100 * abs(fit.sigma / sigma - 1):.2f}")
    print(f"pv_cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
