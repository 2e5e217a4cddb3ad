"""Post script of the history bench: held output levels before the next edge."""

import sys
from pathlib import Path

# the package of this tree, also when a faults check runs a patched copy
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from morsel_latch.benchenv import bench_run
from morsel_latch.waveforms import held_percent, read_wrdata

SECOND_EDGE_AFTER = 14e-9
HOLD = 9.9e-9
RUNS = (("history_one.txt", "v(out)", "v(outb)"), ("history_zero.txt", "v(outb)", "v(out)"))


def main():
    with bench_run() as (folder, vdd):
        for name, high, low in RUNS:
            waves = read_wrdata(folder / name)
            print(f"held_pct = {held_percent(waves, high, low, vdd, SECOND_EDGE_AFTER, HOLD):.3f}")


if __name__ == "__main__":
    sys.exit(main())
