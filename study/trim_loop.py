"""The trim controller RTL on the latch model: the 120 behavioural cases and the carries (doc/trim_controller.rst).

    python3 study/trim_loop.py [--windows one-bit]

Runs the power-up search and the tracking loop of rtl/trim_ctl.v in Icarus for 40 offsets per corner, drawn
with a fixed seed from the offset sigma of tests/cases/trim/need.txt, each with the fine bank of one Monte Carlo
sample of tests/cases/trim/sweep.txt, and prints abs(p - 0.5) and abs(R(1) - p^2) of the first 2000 bits with
ready high, per case and as the worst of each corner. ``--windows one-bit`` runs a search of one bit a step.
"""

import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from morsel_latch import trimloop as tl  # noqa: E402

WINDOWS = {"design": None, "one-bit": {"COARSE_LOG": 0, "FINE_LOG": 0, "FINE_GROW": 0}}


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--windows", choices=sorted(WINDOWS), default="design")
    args = parser.parse_args(argv)
    parameters = WINDOWS[args.windows]
    try:
        records, sigmas = tl.read_sweep(), tl.read_offset_sigma()
        with tempfile.TemporaryDirectory() as folder:
            vvp = tl.compile_rtl(folder, parameters)
            results = [tl.run_case(vvp, corner, index, latch, offset, Path(folder) / f"{corner}_{index}",
                                   parameters)
                       for corner, index, latch, offset in tl.cases(records, sigmas)]
    except tl.LoopError as error:
        raise SystemExit(f"trim_loop: {error}")
    print("corner case offset_mv p_error lag1_error coarse fine landed_p")
    for item in results:
        print(f"{item.corner} {item.index} {item.offset_mv:.2f} {item.p_error:.4f} {item.lag1_error:.4f} "
              f"{item.code[0]} {item.code[1]} {item.landed_p:.3f}")
    for corner in tl.CORNERS:
        chosen = [item for item in results if item.corner == corner]
        p, lag = tl.worst(chosen, "p_error"), tl.worst(chosen, "lag1_error")
        over = sum(item.p_error > 0.02 for item in chosen)
        print(f"worst {corner}: abs(p - 0.5) {p.p_error:.4f} (case {p.index}), abs(R(1) - p^2) {lag.lag1_error:.4f} "
              f"(case {lag.index}), {over} of {len(chosen)} cases above 0.02")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
