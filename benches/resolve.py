"""Post script of the resolve bench: decision time of each polarity."""

import sys
from pathlib import Path

# the package of this tree, also when a faults check runs a patched copy
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from morsel_latch.benchenv import bench_run
from morsel_latch.waveforms import read_wrdata, resolve_time

PERIOD = 10e-9
SECOND_EDGE_AFTER = 14e-9
RUNS = (("resolve_rise_out.txt", "v(out)", "v(outb)"), ("resolve_rise_outb.txt", "v(outb)", "v(out)"))


def main():
    with bench_run() as (folder, vdd):
        for name, rising, falling in RUNS:
            waves = read_wrdata(folder / name)
            delay = resolve_time(waves, rising, falling, vdd, SECOND_EDGE_AFTER, PERIOD)
            print(f"t_resolve_ns = {delay * 1e9:.4f}")


if __name__ == "__main__":
    sys.exit(main())
