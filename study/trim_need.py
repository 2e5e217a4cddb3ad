"""Offset that the trim must cancel: 40 Monte Carlo samples of the schematic at three corners (doc/trim.rst).

    python3 study/trim_need.py run [--jobs J]
    python3 study/trim_need.py record

``run`` runs the offset bench on the schematic with 40 samples at tt, ss_cold and ff_hot into build/trim_need, and
``record`` writes the largest offset of each corner to tests/cases/trim/need.txt, tied to build/netlist/trng.spice.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from morsel_latch.numerics import checksum  # noqa: E402
from morsel_latch.trimneed import NeedError, write_need  # noqa: E402

WORK = ROOT / "build" / "trim_need"
RECORD = ROOT / "tests" / "cases" / "trim" / "need.txt"
SCHEMATIC = ROOT / "build" / "netlist" / "trng.spice"
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 40


def run(jobs):
    command = ["signoff", "sim", "signoff/trng.toml", "offset", "--schematic", "--samples", str(SAMPLES),
               "--corner", ",".join(CORNERS), "-j", str(jobs), "--out", str(WORK)]
    # signoff exits 1 when a row misses, which the offset_sigma row does; the record checks every sample instead
    subprocess.run(command, cwd=ROOT)


def sample_offsets(corner):
    offsets = []
    for index in range(1, SAMPLES + 1):
        log = WORK / "spec" / "offset" / f"{corner}_sample_{index}" / "run.log"
        if not log.is_file():
            raise NeedError(f"no run log of {corner} sample {index} at {log}")
        found = re.findall(r"^offset_mv = (\S+)", log.read_text(), re.M)
        if len(found) != 1:
            raise NeedError(f"{log}: {len(found)} offset_mv lines, one expected")
        offsets.append(float(found[0]))
    return offsets


def record():
    rows = {corner: sample_offsets(corner) for corner in CORNERS}
    write_need(RECORD, checksum(SCHEMATIC), rows, "study/trim_need.py record")
    for corner, offsets in rows.items():
        print(f"{corner}: largest {max(abs(value) for value in offsets):.3f} mV of {len(offsets)} samples")
    print(f"written to {RECORD}")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=("run", "record"))
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args(argv)
    try:
        if args.what == "run":
            run(args.jobs)
        record()
    except NeedError as error:
        raise SystemExit(f"trim_need: {error}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
