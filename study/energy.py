"""Reference run and settings study of the energy bench, run outside CI (doc/energy.rst).

    signoff sim signoff/trng.toml energy --corner tt,ss_cold,ff_hot -j 3 --out build/energy_base
    python3 study/energy.py reference build/energy_base
    python3 study/energy.py settings build/energy_base NAME...
    python3 study/energy.py compare build/energy_base NAME...

Each run takes the deck and the extracted cell that signoff wrote for a corner, changes only the
transient settings, and runs it on one thread in its own folder under build/energy_study.
"""

import argparse
import json
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from morsel_latch.energy import (REFERENCE, EnergyError, ReferenceRun, Transient, bench_figures,  # noqa: E402
                                 compare, failed_checks, read_reference, with_settings, write_reference)
from morsel_latch.numerics import NumericsError, checksum, run_ngspice  # noqa: E402
from morsel_latch.waveforms import WaveformError, read_wrdata  # noqa: E402

RECORD = ROOT / "tests/cases/energy/reference.txt"
WORK = ROOT / "build/energy_study"
CORNERS = ("tt", "ss_cold", "ff_hot")
VDD = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}

# figures of a settings run that compare reads back
KEPT = ("e_bit_pj", "e_vdd_pj", "e_clk_pj", "e_clk_edges_pj", "e_trim_pj", "e_trim_binned_pj")

CANDIDATES = {
    "drawn": Transient(reltol=1e-4, method="gear", maxstep=50e-12),
    "gear_20p": Transient(reltol=1e-4, method="gear", maxstep=20e-12),
    "gear_10p": Transient(reltol=1e-4, method="gear", maxstep=10e-12),
    "gear_5p": Transient(reltol=1e-4, method="gear", maxstep=5e-12),
    "trap_5p": Transient(reltol=1e-4, method="trap", maxstep=5e-12),
    "gear_1e-5_20p": Transient(reltol=1e-5, method="gear", maxstep=20e-12),
}


def corner_run(base, corner):
    folder = Path(base) / "spec" / "energy" / corner
    deck, cells = folder / "run.sp", folder / "cells.spice"
    if not deck.is_file() or not cells.is_file():
        raise SystemExit(f"no run.sp and cells.spice of {corner} in {folder}; run signoff sim first")
    return deck, cells


def run(base, corner, settings, folder):
    """One corner with the given settings; the figures, the printed balance and the cpu seconds."""
    deck, cells = corner_run(base, corner)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(cells, folder / "cells.spice")
    output, seconds = run_ngspice(folder, "run", with_settings(deck.read_text(), settings))
    found = re.findall(r"^balance_mv = (\S+)", output, re.M)
    if len(found) != 1:
        raise EnergyError(f"{folder}/run.log: no balance_mv line")
    figures = bench_figures(read_wrdata(folder / "energy.txt"), VDD[corner])
    return figures, float(found[0]), seconds


def reference(base, jobs):
    shas = {checksum(corner_run(base, corner)[1]) for corner in CORNERS}
    if len(shas) != 1:
        raise SystemExit("the corners were run on different netlists")

    def one(corner):
        figures, balance, seconds = run(base, corner, REFERENCE, WORK / "reference" / corner)
        printed = figures.printed()
        print(f"{corner}: balance {balance:.5f} mV, {printed}, {seconds:.0f} s", flush=True)
        return ReferenceRun(corner, balance, printed["e_bit_pj"], printed["e_vdd_pj"], printed["e_clk_pj"],
                            printed["e_clk_edges_pj"], printed["e_trim_pj"], printed["e_trim_binned_pj"],
                            printed["ones"], figures.bits, figures.inputs)

    with ThreadPoolExecutor(jobs) as pool:
        runs = list(pool.map(one, CORNERS))
    write_reference(RECORD, shas.pop(), REFERENCE, runs, "study/energy.py reference")
    print(f"written to {RECORD}")


def settings_study(base, names, jobs):
    """Runs each candidate at the three corners and keeps its figures in figures.npz beside its run."""
    def one(job):
        name, corner = job
        folder = WORK / "settings" / name / corner
        try:
            figures, balance, seconds = run(base, corner, CANDIDATES[name], folder)
        except (EnergyError, NumericsError, WaveformError) as error:
            (folder / "error.txt").write_text(f"did not finish: {error}\n".replace(f"{ROOT}/", ""))
            print(f"{name} {corner}: did not finish: {error}", flush=True)
            return
        printed = figures.printed()
        np.savez(folder / "figures.npz", bits=figures.bits, inputs=figures.inputs, balance_mv=balance,
                 cpu_s=seconds, **printed)
        print(f"{name} {corner}: {printed}, {seconds:.0f} s", flush=True)

    jobs_list = [(name, corner) for name in names for corner in CORNERS]
    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(one, jobs_list))


def compare_study(base, names):
    """Each candidate's kept figures against the reference record, one JSON line per setting and corner."""
    stored, _, runs = read_reference(RECORD)
    for corner in CORNERS:
        if checksum(corner_run(base, corner)[1]) != stored:
            raise SystemExit(f"the netlist of {corner} is not the one of the reference")
    for name in names:
        for corner in CORNERS:
            folder = WORK / "settings" / name / corner
            row = {"setting": name, "corner": corner, "transient": CANDIDATES[name].describe()}
            if (folder / "error.txt").is_file():
                row["note"] = (folder / "error.txt").read_text().strip()
            elif not (folder / "figures.npz").is_file():
                row["note"] = "not run"
            else:
                kept = np.load(folder / "figures.npz")
                missing = [key for key in KEPT if key not in kept]
                if missing:
                    row["note"] = f"figures.npz has no {', '.join(missing)}; run the settings study again"
                    print(json.dumps(row), flush=True)
                    continue
                printed = {key: float(kept[key]) for key in KEPT}
                figures = Kept(printed, kept["bits"], kept["inputs"])
                row.update(printed, **compare(figures, runs[corner]), cpu_s=round(float(kept["cpu_s"]), 1),
                           balance_shift_mv=abs(float(kept["balance_mv"]) - runs[corner].balance_mv))
                row["fails"] = failed_checks(row["energy_error_pct"], row["bits_differing"])
            print(json.dumps(row), flush=True)


class Kept:
    """The figures of a run as figures.npz keeps them, in the shape that compare reads."""

    def __init__(self, printed, bits, inputs):
        self._printed, self.bits, self.inputs = printed, bits, inputs

    def printed(self):
        return self._printed


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=("reference", "settings", "compare"))
    parser.add_argument("base", help="the --out folder of signoff sim energy at the three corners")
    parser.add_argument("names", nargs="*", help="candidate settings for the study")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    if args.what == "reference":
        reference(args.base, args.jobs)
        return
    unknown = [name for name in args.names if name not in CANDIDATES]
    if unknown or not args.names:
        raise SystemExit(f"settings: name one or more of {', '.join(CANDIDATES)}")
    if args.what == "settings":
        settings_study(args.base, args.names, args.jobs)
    else:
        compare_study(args.base, args.names)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
