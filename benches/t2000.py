"""Command bench: T_2000, the cpu time of 2000 noisy cycles with the chosen settings at the corner's balance."""

import sys
from pathlib import Path

# the package of this tree, also when a faults check runs a patched copy
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from morsel_latch.benchenv import command_run
from morsel_latch.numerics import CHOSEN, SETTINGS, NumericsError, find_balance, noise_run, noise_values
from morsel_latch.waveforms import lag1_error


def main():
    with command_run((NumericsError,)) as (folder, vdd, header, netlist):
        settings = SETTINGS[CHOSEN]
        balance, _ = find_balance(folder, header, netlist, settings)
        bits, seconds = noise_run(folder, header, netlist, settings, balance, noise_values(), vdd)
    print(f"balance_mv = {balance:.5f}")
    print(f"ones = {int(bits.sum())}")
    print(f"lag1_error = {lag1_error(bits):.5f}")
    print(f"t2000_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
