"""Reference bits and the settings study for long transients, run outside CI.

    python3 study/numerics.py reference HEADER NETLIST    writes tests/cases/numerics/reference.txt
    python3 study/numerics.py settings HEADER NETLIST NAME...

HEADER and NETLIST are the header.spice and cells.spice that signoff hands to the numerics bench at tt
(build/signoff/.../spec/numerics/tt/). The reference (reltol 1e-5, 2 ps steps) is split into chunks that
share the noise values of one 2000-cycle run; each chunk starts a cycle early and drops that bit.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from morsel_latch.numerics import (CYCLES, SETTINGS, NumericsError, checksum, compare, find_balance, noise_run,
                                   noise_values, read_reference, repeat_run, write_reference)
from morsel_latch.waveforms import lag1_error

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "tests/cases/numerics/reference.txt"
WORK = ROOT / "build/numerics"
VDD = 1.2


def reference(header, netlist, chunks, jobs):
    settings = SETTINGS["reference"]
    folder = WORK / "reference"
    balance, seconds = find_balance(folder / "balance", header, netlist, settings)
    print(f"reference balance {balance:.5f} mV, {seconds:.0f} s", flush=True)
    values = noise_values()
    edges = np.linspace(1, CYCLES + 1, chunks + 1).astype(int)

    def chunk(index):
        first, stop = edges[index], edges[index + 1]
        bits, used = noise_run(folder / f"chunk{index:02d}", header, netlist, settings, balance,
                               values[first - 1:stop], VDD)
        print(f"chunk {index}: cycles {first} to {stop - 1}, {used:.0f} s", flush=True)
        return bits

    with ThreadPoolExecutor(jobs) as pool:
        bits = np.concatenate(list(pool.map(chunk, range(chunks))))
    write_reference(REFERENCE, checksum(netlist), balance, bits, "study/numerics.py reference")
    print(f"p {bits.mean():.4f}, lag-1 error {lag1_error(bits):.4f}; written to {REFERENCE}")


def settings_study(header, netlist, names, jobs):
    stored, reference_balance, reference_bits = read_reference(REFERENCE)
    if checksum(netlist) != stored:
        raise SystemExit("the netlist is not the one of the reference bits")

    def one(name):
        settings = SETTINGS[name]
        folder = WORK / "settings" / name
        try:
            balance, t_balance = find_balance(folder, header, netlist, settings)
            wrong, t_repeat = repeat_run(folder, header, netlist, settings, balance, VDD)
            bits, t_bits = noise_run(folder, header, netlist, settings, reference_balance, noise_values(), VDD)
        except NumericsError as error:
            line = f"{name}: did not finish: {error}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "result.txt").write_text(line + "\n")
            print(line, flush=True)
            return
        figures = compare(bits, reference_bits)
        line = (f"{name}: balance {balance:.5f} mV (shift {abs(balance - reference_balance):.5f}), "
                f"wrong bits {wrong} of {2 * 200}, differing {figures['bits_differing']}, "
                f"p_diff {figures['p_diff']:.4f}, lag1_diff {figures['lag1_diff']:.4f}, "
                f"T_2000 {t_bits:.0f} s (balance {t_balance:.0f} s, repeat {t_repeat:.0f} s)")
        (folder / "result.txt").write_text(line + "\n")
        print(line, flush=True)

    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(one, names))


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=("reference", "settings"))
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("names", nargs="*")
    parser.add_argument("--chunks", type=int, default=16)
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    if args.what == "reference":
        reference(header, netlist, args.chunks, args.jobs)
    else:
        unknown = [name for name in args.names if name not in SETTINGS]
        if unknown or not args.names:
            raise SystemExit(f"settings: name one or more of {', '.join(SETTINGS)}")
        settings_study(header, netlist, args.names, args.jobs)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
