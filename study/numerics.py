"""Reference bits and the settings study for long transients, run outside CI.

    python3 study/numerics.py reference HEADER NETLIST    writes tests/cases/numerics/reference.txt
    python3 study/numerics.py settings HEADER NETLIST NAME...   then writes tests/cases/numerics/settings.txt
    python3 study/numerics.py record NETLIST NAME...            that record again from the settings' result.json

HEADER and NETLIST are the header.spice and cells.spice that signoff hands to the numerics bench at tt
(build/signoff/.../spec/numerics/tt/). The reference (reltol 1e-5, 2 ps steps) is split into chunks that
share the noise values of one 2000-cycle run; each chunk starts a cycle early and drops that bit.
"""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from morsel_latch.numerics import (CYCLES, SETTINGS, NumericsError, checksum, compare, failed_checks, find_balance,
                                   noise_run, noise_values, read_reference, repeat_run, write_record,
                                   write_reference)
from morsel_latch.waveforms import lag1_error

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "tests/cases/numerics/reference.txt"
RECORD = ROOT / "tests/cases/numerics/settings.txt"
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
        """Each stage that finishes gives its figures; the first that stops ends the setting's runs."""
        settings = SETTINGS[name]
        folder = WORK / "settings" / name
        row = {"setting": name}
        try:
            balance, _ = find_balance(folder, header, netlist, settings)
            row["shift_mv"] = round(abs(balance - reference_balance), 5)
            wrong, _ = repeat_run(folder, header, netlist, settings, balance, VDD)
            row["wrong_bits"] = wrong
            bits, seconds = noise_run(folder, header, netlist, settings, reference_balance, noise_values(), VDD)
            figures = compare(bits, reference_bits)
            row.update(bits_differing=figures["bits_differing"], p_diff=round(figures["p_diff"], 4),
                       lag1_diff=round(figures["lag1_diff"], 4), t2000_s=round(seconds))
        except NumericsError as error:
            row["note"] = f"did not finish: {error}".replace(f"{ROOT}/", "")
        failed = failed_checks(row.get("shift_mv"), row.get("wrong_bits"), row.get("p_diff"), row.get("lag1_diff"))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "result.json").write_text(json.dumps(row) + "\n")
        print(f"{name}: {row}, fails {' '.join(failed) or 'none'}", flush=True)

    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(one, names))
    record(netlist, names)


def record(netlist, names):
    """Writes the record of the study from the result.json of each setting."""
    rows = []
    for name in names:
        path = WORK / "settings" / name / "result.json"
        if not path.is_file():
            raise SystemExit(f"record: no result for {name} at {path}")
        try:
            row = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise SystemExit(f"record: cannot read {path}: {error}") from None
        if row.get("setting") != name:
            raise SystemExit(f"record: {path} is not the result of {name}")
        rows.append(row)
    write_record(RECORD, rows, checksum(netlist), "study/numerics.py from build/numerics/settings/*/result.json")
    print(f"written to {RECORD}")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=("reference", "settings", "record"))
    parser.add_argument("files", nargs="+", help="HEADER NETLIST, or NETLIST alone for record, then the settings")
    parser.add_argument("--chunks", type=int, default=16)
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    if args.what == "record":
        record(Path(args.files[0]).resolve(), args.files[1:])
        return
    if len(args.files) < 2:
        raise SystemExit(f"{args.what}: give HEADER and NETLIST")
    header, netlist = Path(args.files[0]).resolve(), Path(args.files[1]).resolve()
    args.names = args.files[2:]
    if args.what == "reference":
        reference(header, netlist, args.chunks, args.jobs)
    else:
        unknown = [name for name in args.names if name not in SETTINGS]
        if unknown or not args.names:
            raise SystemExit(f"settings: name one or more of {', '.join(SETTINGS)}")
        settings_study(header, netlist, args.names, args.jobs)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
