"""Post script of the T_2000 run: bits, their balance and how many disagree with the input's sign."""

import sys

from morsel_latch.benchenv import bench_run
from morsel_latch.waveforms import lag1_error, read_wrdata, sampled_bits

CYCLES = 2000


def main():
    with bench_run() as (folder, vdd):
        waves = read_wrdata(folder / "t2000.txt")
        bits, inputs = sampled_bits(waves, vdd, 4e-9, 9.9e-9, CYCLES)
        print(f"ones = {int(bits.sum())}")
        print(f"sign_errors = {int(((inputs > 0) != (bits == 1)).sum())}")
        print(f"lag1_error = {lag1_error(bits):.5f}")


if __name__ == "__main__":
    sys.exit(main())
