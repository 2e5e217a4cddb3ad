"""Command bench: per-device noise sources sized from .noise, and the static check of them (doc/noise.rst).

Prints each latch device's fit with its corner, the source it gets, the rms ratio of each output of the
two static cases (transient with trrandom sources over .noise weighted by the held shape, in the band
of the comparison), and the worst deviation as rms_error_pct.
"""

import os
import sys
from pathlib import Path

# the package of this tree, also when a faults check runs a patched copy
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from morsel_latch.benchenv import command_run
from morsel_latch.noise import NT, NoiseError, size_sources, static_check, worst_error


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    with command_run((NoiseError,)) as (folder, vdd, header, netlist):
        points, sizings = size_sources(folder, header, netlist, vdd)
        for item in sizings:
            state = "off, no source" if item.off else f"source sigma {item.sigma * 1e6:.3f} uA held {NT * 1e12:g} ps"
            print(f"fit {corner} {item.case} {item.device.path} ({item.device.role}): white {item.white:.3e} A2/Hz, "
                  f"1/f {item.flicker:.3e} A2, corner {item.corner_hz / 1e6:.3g} MHz, "
                  f"misfit {100 * item.misfit:.1f}%; {state}")
        ratios = static_check(folder, header, netlist, vdd, points, sizings)
        error, worst = worst_error(ratios)
    for name, ratio in ratios.items():
        print(f"ratio {corner} {name}: {ratio:.4f}")
    print(f"worst output: {worst}")
    print(f"rms_error_pct = {error:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
