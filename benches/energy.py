"""Post script of the energy bench: energy per bit from vdd and a CMOS clock driver."""

import sys
from pathlib import Path

# the package of this tree, also when a faults check runs a patched copy
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from morsel_latch.benchenv import bench_run
from morsel_latch.energy import energy_per_bit
from morsel_latch.waveforms import read_wrdata, sampled_bits

WARMUP = 20
CYCLES = 200
HOLD = 9.9e-9


def main():
    with bench_run() as (folder, vdd):
        waves = read_wrdata(folder / "energy.txt")
        energy = energy_per_bit(waves, vdd, WARMUP, CYCLES)
        period = (energy.stop - energy.start) / CYCLES
        bits, _ = sampled_bits(waves, vdd, energy.start - period / 2, HOLD, CYCLES)
        print(f"e_bit_pj = {energy.per_bit * 1e12:.4f}")
        print(f"e_vdd_pj = {energy.vdd * 1e12:.4f}")
        print(f"e_clk_pj = {energy.clk * 1e12:.4f}")
        print(f"ones = {int(bits.sum())}")


if __name__ == "__main__":
    sys.exit(main())
