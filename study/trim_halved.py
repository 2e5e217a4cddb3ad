"""Offset of a halved input device against the reach of the trim, on the extracted cell (doc/trim_study.rst).

    python3 study/trim_halved.py FOLDER...

Each FOLDER is a run folder of the trim bench for one corner (build/.../spec/trim/CORNER/), holding header.spice and
cells.spice. The study copies the extracted netlist with the input device on p at half its width, and finds the
flip point at the middle code and at both end codes, four runs at a time on one thread each. The fault is cancelled
by the trim when the flip points at the two end codes lie on either side of zero.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from morsel_latch.numerics import run_ngspice  # noqa: E402
from morsel_latch.trim import DECK, PRESET, TrimBenchError, flip_lines, parse, set_code  # noqa: E402
from morsel_latch.trimcode import COARSE_CODES, FINE_CODES, MIDDLE, instance, parameters, sources  # noqa: E402

WORK = ROOT / "build" / "trim_halved"
SEARCH = (0.6, 17)
CODES = ((COARSE_CODES[0], FINE_CODES[0]), MIDDLE, (COARSE_CODES[-1], FINE_CODES[-1]))


def halved(text):
    """The netlist with the device whose gate is inp at half its width, diffusion areas halved and perimeters
    shortened by the width taken off."""
    lines, found = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 5 and words[2] == "inp" and "sg13_lv_nmos" in words:
            found += 1
            width = float(re.search(r"\bw=([\d.]+)u", line).group(1))

            def scale(match):
                key, value, unit = match.group(1), float(match.group(2)), match.group(3)
                if key in ("w",):
                    return f"{key}={value / 2:g}{unit}"
                if key in ("as", "ad"):
                    return f"{key}={value / 2:g}{unit}"
                return f"{key}={max(value - width, 0):g}{unit}"

            line = re.sub(r"\b(w|as|ad|ps|pd)=([\d.eE+-]+)([pu]?)", scale, line)
        lines.append(line)
    if found != 1:
        raise TrimBenchError(f"{found} devices with their gate on inp, one expected")
    return "\n".join(lines) + "\n"


def one(folder):
    folder = Path(folder).resolve()
    corner = folder.name
    work = WORK / corner
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text(halved((folder / "cells.spice").read_text()))
    control = []
    for code in CODES:
        control += set_code(*code) + [flip_lines(*SEARCH)]
    text = DECK.format(header=folder / "header.spice", netlist=work / "cells.spice", instance=instance(),
                       sources="\n".join(sources()), preset=PRESET, code=parameters(*MIDDLE),
                       control="\n".join(control))
    output, seconds = run_ngspice(work, "halved", text)
    flips = parse(output, allow_no_balance=True).flips
    low, high = flips[CODES[0]], flips[CODES[-1]]
    cancelled = low > 0 > high
    return (f"{corner}: flip at the middle code {flips[MIDDLE]:.2f} mV, at the lowest code {low:.2f} mV, at the "
            f"highest {high:.2f} mV; {'cancelled by the trim' if cancelled else 'beyond the reach of the trim'}; "
            f"{seconds:.0f} s")


def main(argv):
    if not argv:
        raise SystemExit(__doc__)
    with ThreadPoolExecutor(4) as pool:
        for line in pool.map(one, argv):
            print(line, flush=True)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
