"""Energy of the trim pins with CMOS drivers, against the energy bench's count (doc/trim_study.rst).

    python3 study/trim_drivers.py FOLDER...

Each FOLDER is a run folder of the energy bench for one corner (build/.../spec/energy/CORNER/), holding run.sp,
cells.spice and the run's energy.txt. The study copies the deck, drives every trim pin through an inverter of
minimum lv devices from a supply of its own, and counts the net charge that this supply delivers over the measured
cycles. The bench's own count (vdd times the charge drawn into each pin) is read from the same corner's run.
"""

import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from morsel_latch.energy import CYCLES, WARMUP, charge, energy_per_bit, measured_window  # noqa: E402
from morsel_latch.numerics import run_ngspice  # noqa: E402
from morsel_latch.trimcode import PORTS  # noqa: E402
from morsel_latch.waveforms import column, read_wrdata  # noqa: E402

WORK = ROOT / "build" / "trim_drivers"
SOURCE = re.compile(r"^Vtrim_(\w+) (trim_\w+) 0 \{vdd\*(.*)\}$", re.M)


def driven(deck):
    """The deck with each trim source behind an inverter on the supply vdrv."""
    found = SOURCE.findall(deck)
    if len(found) != len(PORTS):
        raise SystemExit(f"{len(found)} trim sources in the deck, {len(PORTS)} expected")

    def replace(match):
        name, net, level = match.groups()
        return (f"Vtrim_{name} {net}_in 0 {{vdd*(1-({level}))}}\n"
                f"XMdp_{name} {net} {net}_in vdrv vdrv sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1\n"
                f"XMdn_{name} {net} {net}_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1")

    deck = SOURCE.sub(replace, deck)
    deck = deck.replace("\nVdd vdd 0 {vdd}\n", "\nVdd vdd 0 {vdd}\nVdrv vdrv 0 {vdd}\n", 1)
    deck = re.sub(r"^(\.save .*)$", r"\1 i(vdrv)", deck, count=1, flags=re.M)
    deck = re.sub(r"^(wrdata energy\.txt .*)$", r"\1 i(vdrv)", deck, count=1, flags=re.M)
    return deck


def one(folder):
    folder = Path(folder).resolve()
    corner = folder.name
    vdd = float(re.search(r"^\.param vdd=(\S+)", (folder / "run.sp").read_text(), re.M).group(1)) \
        if re.search(r"^\.param vdd=", (folder / "run.sp").read_text(), re.M) else None
    work = WORK / corner
    work.mkdir(parents=True, exist_ok=True)
    for name in ("cells.spice",):
        shutil.copy(folder / name, work / name)
    deck = driven((folder / "run.sp").read_text())
    _, seconds = run_ngspice(work, "run", deck)
    waves = read_wrdata(work / "energy.txt")
    if vdd is None:
        vdd = float(column(waves, "v(clk)").max())
    start, stop = measured_window(waves, vdd, WARMUP, CYCLES)
    drivers = vdd * charge(column(waves, "time"), -column(waves, "i(vdrv)"), start, stop) / CYCLES
    bench = energy_per_bit(read_wrdata(folder / "energy.txt"), vdd, WARMUP, CYCLES)
    return (f"{corner}: trim pins with CMOS drivers {drivers * 1e15:.2f} fJ per bit, the bench's count "
            f"{bench.trim * 1e15:.2f} fJ; {seconds:.0f} s")


def main(argv):
    if not argv:
        raise SystemExit(__doc__)
    with ThreadPoolExecutor(3) as pool:
        for line in pool.map(one, argv):
            print(line, flush=True)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
