"""Command bench: the chosen transient settings against the stored reference of the extracted cell at tt."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the package of this tree, also when a faults check runs a patched copy
sys.path.insert(0, str(ROOT))

from morsel_latch.benchenv import command_run
from morsel_latch.numerics import (CHOSEN, SETTINGS, NumericsError, checksum, compare, find_balance, noise_run,
                                   noise_values, read_reference, repeat_run)

REFERENCE = ROOT / "tests/cases/numerics/reference.txt"


def main():
    with command_run((NumericsError,)) as (folder, vdd, header, netlist):
        stored, reference_balance, reference_bits = read_reference(REFERENCE)
        found = checksum(netlist)
        if found != stored:
            raise NumericsError(f"the netlist's sha256 {found[:12]} is not the {stored[:12]} of the reference bits; "
                                "run study/numerics.py reference on this netlist")
        settings = SETTINGS[CHOSEN]

        balance, _ = find_balance(folder, header, netlist, settings)
        wrong, _ = repeat_run(folder, header, netlist, settings, balance, vdd)
        bits, seconds = noise_run(folder, header, netlist, settings, reference_balance, noise_values(), vdd)
        figures = compare(bits, reference_bits)

    print(f"balance_mv = {balance:.5f}")
    print(f"balance_shift_mv = {abs(balance - reference_balance):.5f}")
    print(f"wrong_bits = {wrong}")
    print(f"bits_differing = {figures['bits_differing']}")
    print(f"p_diff = {figures['p_diff']:.5f}")
    print(f"lag1_diff = {figures['lag1_diff']:.5f}")
    print(f"t2000_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
