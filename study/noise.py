"""Studies of the noise sources, run outside CI (doc/noise.rst).

    python3 study/noise.py repeat HEADER NETLIST VDD        the static check twice with trrandom and twice
                                                           with trnoise, same deck and seed each time
    python3 study/noise.py length HEADER NETLIST VDD N...   the static check with N held periods

HEADER and NETLIST are the header.spice and cells.spice that signoff hands to the noise_static bench
(build/signoff/.../spec/noise_static/CORNER/). Each run works in build/noise/.
"""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from morsel_latch import noise  # noqa: E402

WORK = ROOT / "build" / "noise"


def check(tag, header, netlist, vdd, kind="trrandom", periods=None):
    folder = WORK / tag
    started = time.time()
    points, sizings = noise.size_sources(folder, header, netlist, vdd)
    if periods:
        noise.STATIC_PERIODS = periods
    ratios = noise.static_check(folder, header, netlist, vdd, points, sizings, kind=kind)
    text = ", ".join(f"{name} {ratio:.3f}" for name, ratio in ratios.items())
    return f"{tag}: {text} ({time.time() - started:.0f} s)"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=("repeat", "length"))
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("vdd", type=float)
    parser.add_argument("periods", nargs="*", type=int)
    args = parser.parse_args(argv)
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    if args.what == "repeat":
        jobs = [("trrandom_a", "trrandom"), ("trrandom_b", "trrandom"), ("trnoise_a", "trnoise"),
                ("trnoise_b", "trnoise")]
        with ThreadPoolExecutor(len(jobs)) as pool:
            lines = pool.map(lambda job: check(job[0], header, netlist, args.vdd, kind=job[1]), jobs)
    else:
        if not args.periods:
            raise SystemExit("length: give one or more numbers of held periods")
        # one process per length, since the length is a module setting
        lines = [check(f"length_{count}", header, netlist, args.vdd, periods=count) for count in args.periods]
    for line in lines:
        print(line, flush=True)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
