"""Reference noise bench, run outside CI (doc/noise.rst).

    python3 study/noise_reference.py run FOLDER... [--cycles N] [--jobs J] [--ways W,...] [--chunks K]
    python3 study/noise_reference.py record FOLDER...

Each FOLDER is the run folder that ``signoff sim signoff/trng.toml noise_static --corner C`` leaves for one corner
(build/.../spec/noise_static/C/), holding header.spice and cells.spice. For each corner the per-device sources
are sized as the noise_static bench sizes them, the noiseless balance is found, and the cell runs N cycles
stepping through nine input offsets, once for each way of the sources: stationary, gated by conduction, and
gated with the precharge noise of reset. The erf fit of p(v) gives sigma. With --chunks K the N cycles of a way
run as K transients of N/K cycles side by side, each with its own seed, and their counts are added before the fit. ``run`` writes each result to
build/noise_reference/CORNER_WAY/result.json, and ``record`` gathers them into tests/cases/noise/reference_sigma.txt
with the input-referred 1/f coefficient of each corner.
"""

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from morsel_latch import noise  # noqa: E402
from morsel_latch.numerics import CHOSEN, SETTINGS, checksum, find_balance  # noqa: E402
from morsel_latch.pvfit import fit_pv  # noqa: E402
from morsel_latch.reference import PLANNED, write_reference_sigma  # noqa: E402

WORK = ROOT / "build" / "noise_reference"
RECORD = ROOT / "tests" / "cases" / "noise" / "reference_sigma.txt"
OFFSETS_MV = (-6.0, -4.0, -2.5, -1.0, 0.0, 1.0, 2.5, 4.0, 6.0)
SEED = 1000


def corner_of(folder):
    header = (folder / "header.spice").read_text()
    vdd = float(re.search(r"^\.param vdd=(\S+)", header, re.M).group(1))
    return folder.name, vdd


def prepare(folder):
    corner, vdd = corner_of(folder)
    work = WORK / corner
    header, netlist = folder / "header.spice", folder / "cells.spice"
    points, sizings = noise.size_sources(work / "size", header, netlist, vdd)
    balance, _ = find_balance(work / "balance", header, netlist, SETTINGS[CHOSEN])
    flicker = noise.input_flicker(work / "flicker", header, netlist, vdd, points)
    return corner, vdd, header, netlist, sizings, balance, flicker


def run(folders, cycles, jobs, ways, chunks=1):
    if cycles % chunks or (cycles // chunks) % len(OFFSETS_MV):
        raise SystemExit(f"--chunks {chunks}: each chunk must hold a whole number of passes through the "
                         f"{len(OFFSETS_MV)} offsets, and {cycles} cycles do not split so")
    prepared = [prepare(Path(folder).resolve()) for folder in folders]
    tasks = [(item, way, chunk) for item in prepared for way in ways for chunk in range(chunks)]

    def one(task):
        (corner, vdd, header, netlist, sizings, balance, flicker), way, chunk = task
        folder = WORK / f"{corner}_{way}"
        if chunks > 1:
            folder = folder / f"chunk{chunk}"
        # chunk 0 keeps the seed of an unsplit run
        seed = SEED + noise.WAYS.index(way) + 1000 * chunk
        pattern, bits, seconds = noise.reference_run(folder, header, netlist, vdd, sizings, way, balance,
                                                     OFFSETS_MV, cycles // chunks, seed)
        offsets, ones, trials = noise.count_ones(bits, pattern)
        return (corner, way), (netlist, balance, flicker, offsets, ones, trials, seconds)

    with ThreadPoolExecutor(jobs) as pool:
        done = list(pool.map(one, tasks))

    for item in prepared:
        for way in ways:
            parts = [part for key, part in done if key == (item[0], way)]
            netlist, balance, flicker = parts[0][:3]
            offsets = parts[0][3]
            if any(not (part[3] == offsets).all() for part in parts):
                raise SystemExit(f"{item[0]} {way}: the chunks stepped through different offsets")
            ones = sum(part[4] for part in parts)
            trials = sum(part[5] for part in parts)
            seconds = sum(part[6] for part in parts)
            fit = fit_pv(offsets, ones, trials)
            folder = WORK / f"{item[0]}_{way}"
            folder.mkdir(parents=True, exist_ok=True)
            result = {"corner": item[0], "way": way, "netlist_sha256": checksum(netlist), "balance_mv": balance,
                      "offsets_mv": offsets.tolist(), "ones": ones.tolist(), "trials": trials.tolist(),
                      "sigma_mv": fit.sigma, "sigma_error_mv": fit.sigma_error, "u_mv": fit.u,
                      "u_error_mv": fit.u_error, "flicker_v2": flicker, "cpu_s": seconds, "chunks": chunks}
            (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
            print(f"{item[0]} {way}: sigma {fit.sigma:.3f} +- {fit.sigma_error:.3f} mV, u {fit.u:.3f} +- "
                  f"{fit.u_error:.3f} mV, ones {ones.tolist()} of {trials.tolist()}, {seconds:.0f} s "
                  f"in {chunks} chunks", flush=True)


def record(folders):
    """Gathers every result there is. The planned way, which the pv bench reads, must be there for every
    corner; another way with no result is named, and the record leaves it out."""
    results = []
    for folder in folders:
        corner, _ = corner_of(Path(folder).resolve())
        for way in noise.WAYS:
            path = WORK / f"{corner}_{way}" / "result.json"
            if not path.is_file():
                if way == PLANNED:
                    raise SystemExit(f"record: no result for {corner} {way} at {path}, which the pv bench needs")
                print(f"record: no result for {corner} {way} at {path}; left out")
                continue
            results.append(json.loads(path.read_text()))
    write_reference_sigma(RECORD, results, "study/noise_reference.py record")
    print(f"written to {RECORD}")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=("run", "record"))
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--cycles", type=int, default=720)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--ways", default=",".join(noise.WAYS), help="ways to run, with commas between them")
    parser.add_argument("--chunks", type=int, default=1, help="transients each way's cycles are split into")
    args = parser.parse_args(argv)
    if args.what == "run":
        ways = args.ways.split(",")
        unknown = [way for way in ways if way not in noise.WAYS]
        if unknown:
            raise SystemExit(f"--ways: {', '.join(unknown)} unknown; the ways are {', '.join(noise.WAYS)}")
        run(args.folders, args.cycles, args.jobs, ways, args.chunks)
    else:
        record(args.folders)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
