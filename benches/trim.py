"""Command bench: trim range at the end codes, the balance code, and the fine steps around it (doc/trim.rst).

    python3 benches/trim.py            range, steps and cover, at every corner
    python3 benches/trim.py --steps    the balance code and the steps around it only, for Monte Carlo samples
    python3 benches/trim.py --sweep coarse|fine|bits    flip points code by code, outside CI (study/trim_sweep.py)
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the package of this tree, also when a faults check runs a patched copy
sys.path.insert(0, str(ROOT))

from morsel_latch.benchenv import command_run  # noqa: E402
from morsel_latch.numerics import NumericsError, checksum, run_ngspice  # noqa: E402
from morsel_latch.reference import ReferenceError, planned_reference  # noqa: E402
from morsel_latch.trim import TrimBenchError, deck, figures, parse  # noqa: E402
from morsel_latch.trimneed import NeedError, read_need  # noqa: E402
from morsel_latch.trimcode import MIDDLE  # noqa: E402

SIGMA_RECORD = ROOT / "tests/cases/noise/reference_sigma.txt"
NEED_RECORD = ROOT / "tests/cases/trim/need.txt"
SCHEMATIC = ROOT / "build/netlist/trng.spice"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--steps", action="store_true", help="balance code and fine steps only")
    parser.add_argument("--sweep", choices=("coarse", "fine", "bits"), help="flip points code by code")
    args = parser.parse_args(argv)
    ends = not args.steps
    corner = os.environ.get("SIGNOFF_CORNER", "")
    errors = (NumericsError, ReferenceError, TrimBenchError, NeedError)
    if args.sweep:
        with command_run(errors) as (folder, vdd, header, netlist):
            output, seconds = run_ngspice(folder, "trim", deck(header, netlist, start=MIDDLE, sweep=args.sweep))
            result = parse(output, allow_no_balance=args.sweep == "coarse")
            for (coarse, fine), value in sorted(result.flips.items()):
                print(f"flip at coarse {coarse} fine {fine}: {value:.4f} mV")
            print(f"trim_cpu_s = {seconds:.1f}")
        return 0
    with command_run(errors) as (folder, vdd, header, netlist):
        output, seconds = run_ngspice(folder, "trim", deck(header, netlist, ends=ends, start=MIDDLE))
        result = parse(output)
        if ends and MIDDLE not in result.flips:
            raise TrimBenchError(f"no flip point at the middle code {MIDDLE}")
        found = figures(result, None, None, ends)

        for (coarse, fine), value in sorted(result.flips.items()):
            print(f"flip at coarse {coarse} fine {fine}: {value:.4f} mV")
        if ends:
            print(f"middle_mv = {result.flips[MIDDLE]:.4f}")
            print(f"range_up_mv = {found['range_up_mv']:.3f}")
            print(f"range_down_mv = {found['range_down_mv']:.3f}")
            # printed once for each way, and the row judges both
            print(f"range_mv = {found['range_up_mv']:.3f}")
            print(f"range_mv = {found['range_down_mv']:.3f}")
        print(f"balance_coarse = {found['balance_coarse']}")
        print(f"balance_fine = {found['balance_fine']}")
        print(f"fine_step_mv = {found['fine_step_mv']:.4f}")
        print(f"nonmonotonic = {found['nonmonotonic']}")
        print(f"trim_cpu_s = {seconds:.1f}")

        # the figures above stand on their own; the cover and the step over sigma need records of this netlist
        if ends:
            need = read_need(NEED_RECORD, checksum(SCHEMATIC), corner) + abs(result.flips[MIDDLE])
            print(f"need_mv = {need:.3f}")
            print(f"cover = {found['range_mv'] / need:.3f}")
        sigma = planned_reference(SIGMA_RECORD, checksum(netlist), corner)["sigma_mv"]
        print(f"sigma_mv = {sigma:.4f}")
        print(f"fine_step_sigma = {found['fine_step_mv'] / sigma:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
