"""Balance shift of candidate trim units on the schematic and the extracted cell (doc/trim_study.rst)."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from morsel_latch.sizes import logical_lines  # noqa: E402

WORK = ROOT / "build" / "trim_study"
RESULTS = WORK / "units.json"

CORNERS = ("tt", "ss_cold", "ff_hot")
WORKERS = 4

# subcircuit of each view that holds p, q and tail
VIEWS = {"schematic": "latch", "extracted": "trng"}
BASE_OPTIONS = {"schematic": ["--schematic"], "extracted": []}
TRIM_NETS = ("p", "q", "tail")

# window and steps of the bisection in the resolve deck
WINDOW_MV = 150.0
STEPS = 16

# reference noise and the need each way from the plan, mV
FINE_LIMIT_MV = {"tt": 0.87, "ss_cold": 0.58, "ff_hot": 1.74}
NEED_MV = {"tt": 55.0, "ss_cold": 50.0, "ff_hot": 115.0}


def finger(drain, gate, width):
    return (drain, gate, "tail", width)


def varactor(gate, trim, width):
    return (trim, gate, trim, width)


def difference_pair(p_width, q_width, gate):
    return [finger("p", gate, p_width), finger("q", gate, q_width)]


def varactor_pair(width, extra, trim):
    return [varactor("outp", trim, width), varactor("outn", trim, width + extra)]


# devices of each unit as (drain, gate, source, width in um), l = 0.13 um and bulk on vss
UNITS = {
    "none": [],
    "p015": [finger("p", "vdd", 0.15)],
    "p030": [finger("p", "vdd", 0.3)],
    "p060": [finger("p", "vdd", 0.6)],
    "p120": [finger("p", "vdd", 1.2)],
    "p015_off": [finger("p", "vss", 0.15)],
    "p030_off": [finger("p", "vss", 0.3)],
    "p060_off": [finger("p", "vss", 0.6)],
    "p120_off": [finger("p", "vss", 1.2)],
    "coarse030": [finger("p", "vdd", 0.3), finger("q", "vss", 0.3)],
    "coarse030_swapped": [finger("p", "vss", 0.3), finger("q", "vdd", 0.3)],
    "diff030_032": difference_pair(0.3, 0.32, "vdd"),
    "diff030_032_off": difference_pair(0.3, 0.32, "vss"),
    "coarse015": [finger("p", "vdd", 0.15), finger("q", "vss", 0.15)],
    "coarse015_swapped": [finger("p", "vss", 0.15), finger("q", "vdd", 0.15)],
    "coarse060": [finger("p", "vdd", 0.6), finger("q", "vss", 0.6)],
    "coarse060_swapped": [finger("p", "vss", 0.6), finger("q", "vdd", 0.6)],
    "coarse120": [finger("p", "vdd", 1.2), finger("q", "vss", 1.2)],
    "coarse120_swapped": [finger("p", "vss", 1.2), finger("q", "vdd", 1.2)],
    "diff030_032_x2": difference_pair(0.3, 0.32, "vdd") * 2,
    "diff030_032_x2_off": difference_pair(0.3, 0.32, "vss") * 2,
    "var030_outp_vdd": [varactor("outp", "vdd", 0.3)],
    "var030_outp_vss": [varactor("outp", "vss", 0.3)],
    "varpair030_032_vdd": varactor_pair(0.3, 0.02, "vdd"),
    "varpair030_032_vss": varactor_pair(0.3, 0.02, "vss"),
    "varpair030_034_vdd": varactor_pair(0.3, 0.04, "vdd"),
    "varpair030_034_vss": varactor_pair(0.3, 0.04, "vss"),
    "varpair030_038_vdd": varactor_pair(0.3, 0.08, "vdd"),
    "varpair030_038_vss": varactor_pair(0.3, 0.08, "vss"),
}

# rows of the table that are differences of two units
DIFFERENCES = {
    "p015 on-off": ("p015", "p015_off"),
    "p030 on-off": ("p030", "p030_off"),
    "p060 on-off": ("p060", "p060_off"),
    "p120 on-off": ("p120", "p120_off"),
    "coarse015 step": ("coarse015", "coarse015_swapped"),
    "coarse030 step": ("coarse030", "coarse030_swapped"),
    "coarse060 step": ("coarse060", "coarse060_swapped"),
    "coarse120 step": ("coarse120", "coarse120_swapped"),
    "diff030_032 step": ("diff030_032", "diff030_032_off"),
    "diff030_032_x2 step": ("diff030_032_x2", "diff030_032_x2_off"),
    "var030_outp step": ("var030_outp_vdd", "var030_outp_vss"),
    "varpair030_032 step": ("varpair030_032_vdd", "varpair030_032_vss"),
    "varpair030_034 step": ("varpair030_034_vdd", "varpair030_034_vss"),
    "varpair030_038 step": ("varpair030_038_vdd", "varpair030_038_vss"),
}

COARSE_BITS = ("coarse015 step", "coarse030 step", "coarse060 step", "coarse120 step")
FINE_CANDIDATES = ("diff030_032 step", "diff030_032_x2 step", "var030_outp step", "varpair030_032 step",
                   "varpair030_034 step", "varpair030_038 step")


class TrimError(Exception):
    pass


def device_lines(devices):
    return [f"Xtrim{index} {drain} {gate} {source} vss sg13_lv_nmos w={width:g}u l=0.13u ng=1 m=1"
            for index, (drain, gate, source, width) in enumerate(devices)]


def element_nets(line):
    words = line.split()
    if not words or words[0][0] in "*.+":
        return []
    kind = words[0][0].lower()
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    if kind == "m":
        return words[1:5]
    if kind in "rclvidb":
        return words[1:3]
    return []


def subcircuit_span(lines, name):
    """Index of the .subckt line of name and of its .ends."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if start is None and keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            start = index
        elif start is not None and keyword == ".ends":
            return start, index
    if start is None:
        raise TrimError(f"no subcircuit {name} in the netlist")
    raise TrimError(f"subcircuit {name} has no .ends")


def insert_devices(text, subcircuit, devices):
    """The netlist with the device lines placed at the end of subcircuit, which must have p, q, tail and every net
    of the devices."""
    lines = logical_lines(text)
    start, end = subcircuit_span(lines, subcircuit)
    nets = set(lines[start].split()[2:])
    names = set()
    for line in lines[start + 1:end]:
        nets.update(element_nets(line))
        if line.split():
            names.add(line.split()[0].lower())
    wanted = dict.fromkeys([*TRIM_NETS, *(net for device in devices for net in element_nets(device))])
    missing = [net for net in wanted if net not in nets]
    if missing:
        raise TrimError(f"subcircuit {subcircuit} has no net {', '.join(missing)}")
    for device in devices:
        if device.split()[0].lower() in names:
            raise TrimError(f"subcircuit {subcircuit} already has a device {device.split()[0]}")
    lines[end:end] = devices
    return "\n".join(lines) + "\n"


def parse_offset(text, where):
    """The one offset_mv value of an ngspice log."""
    found = [line for line in text.splitlines() if line.strip().startswith("offset_mv =")]
    if len(found) != 1:
        raise TrimError(f"{where}: {len(found)} offset_mv lines, expected exactly one")
    value = found[0].split("=", 1)[1].strip()
    try:
        offset = float(value)
    except ValueError:
        raise TrimError(f"{where}: cannot read offset_mv from '{value}'") from None
    if not math.isfinite(offset):
        raise TrimError(f"{where}: offset_mv is {value}")

    # a balance at the end of the window means the search never flipped
    edge = WINDOW_MV * (1 - 2.0 ** (1 - STEPS))
    if abs(offset) >= edge:
        raise TrimError(f"{where}: offset_mv {offset} sits at the edge of the ±{WINDOW_MV:g} mV window")
    return offset


def shift_of(offset, view, corner, bases):
    """Offset less the base of the same view and corner."""
    if (view, corner) not in bases:
        raise TrimError(f"no base offset for {view} at {corner}; run 'python3 study/trim.py base' first")
    return offset - bases[(view, corner)]


def base_folder(view, corner):
    return WORK / f"base_{view}" / "spec" / "resolve" / corner


def read_bases():
    bases = {}
    for view in VIEWS:
        for corner in CORNERS:
            log = base_folder(view, corner) / "run.log"
            if not log.is_file():
                raise TrimError(f"no base run at {log.parent}; run 'python3 study/trim.py base' first")
            bases[(view, corner)] = parse_offset(log.read_text(), log)
    return bases


def environment():
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"),
                OMP_NUM_THREADS="1")


def kit_spiceinit():
    path = Path(environment()["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise TrimError(f"no ngspice start-up file of the kit at {path}")
    return path


# base runs

def run_base():
    for view, options in BASE_OPTIONS.items():
        out = WORK / f"base_{view}"
        command = ["signoff", "sim", "signoff/trng.toml", "resolve", "--corner", ",".join(CORNERS), "-j", "3",
                   *options, "--out", str(out.relative_to(ROOT))]
        print(" ".join(command), flush=True)
        # signoff sim also exits 1 when a row is missed, so the logs are judged on their own below
        done = subprocess.run(command, cwd=ROOT)
        if done.returncode != 0:
            print(f"signoff sim exit {done.returncode} for the {view} base, reading its logs", flush=True)
    for (view, corner), offset in read_bases().items():
        print(f"{view:10} {corner:8} offset {offset:9.4f} mV", flush=True)


# unit runs

def run_one(unit, view, corner, spiceinit):
    source = base_folder(view, corner)
    folder = WORK / unit / view / corner
    if folder.exists():
        shutil.rmtree(folder)

    # the logs and waves of the base run would pass for this run's if ngspice stopped early
    shutil.copytree(source, folder, ignore=shutil.ignore_patterns("*.log", "*.log.cmd", "*.txt"))
    shutil.copy(spiceinit, folder / ".spiceinit")
    netlist = folder / "cells.spice"
    netlist.write_text(insert_devices(netlist.read_text(), VIEWS[view], device_lines(UNITS[unit])))

    log = folder / "run.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, env=environment())
        # wait4 gives the cpu time of this ngspice alone while others run from the pool
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise TrimError(f"{folder}: ngspice exit {code}; see {log}")
    offset = parse_offset(log.read_text(), log)
    return {"unit": unit, "view": view, "corner": corner, "offset_mv": offset,
            "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "folder": str(folder.relative_to(ROOT))}


def load_results():
    if RESULTS.is_file():
        return json.loads(RESULTS.read_text())
    return {"base": [], "rows": []}


def run_units(names):
    unknown = [name for name in names if name not in UNITS]
    if unknown:
        raise TrimError(f"unknown unit {', '.join(unknown)}; known: {', '.join(UNITS)}")
    names = names or list(UNITS)
    bases = read_bases()
    spiceinit = kit_spiceinit()
    jobs = [(unit, view, corner) for unit in names for view in VIEWS for corner in CORNERS]

    def attempt(job):
        try:
            return run_one(*job, spiceinit), None
        except TrimError as error:
            return None, str(error)

    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = list(pool.map(attempt, jobs))

    rows = []
    for row, _ in outcomes:
        if row:
            row["base_mv"] = bases[(row["view"], row["corner"])]
            row["shift_mv"] = shift_of(row["offset_mv"], row["view"], row["corner"], bases)
            rows.append(row)
    results = load_results()
    results["base"] = [{"view": view, "corner": corner, "offset_mv": offset,
                        "folder": str(base_folder(view, corner).relative_to(ROOT))}
                       for (view, corner), offset in bases.items()]
    results["rows"] = [row for row in results["rows"] if row["unit"] not in names] + rows
    RESULTS.write_text(json.dumps(results, indent=1) + "\n")
    print_table(results)

    errors = [error for _, error in outcomes if error]
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    if errors:
        raise TrimError(f"{len(errors)} of {len(jobs)} runs failed")


# table

def shift_table(rows):
    """Shift of every unit and step of every difference row, keyed by (name, view, corner)."""
    shifts = {(row["unit"], row["view"], row["corner"]): row["shift_mv"] for row in rows}
    for label, (first, second) in DIFFERENCES.items():
        for view in VIEWS:
            for corner in CORNERS:
                if (first, view, corner) in shifts and (second, view, corner) in shifts:
                    shifts[(label, view, corner)] = shifts[(first, view, corner)] - shifts[(second, view, corner)]
    return shifts


def coarse_reach(steps):
    """Reach each way of a bank of complementary pairs from the steps of its bits.

    A bit moves the balance from one of its states to the mirrored one, so it adds half its step each way of the
    middle. The steps are taken as adding up, which no run of a whole bank has checked."""
    return sum(abs(step) for step in steps) / 2


def print_table(results):
    shifts = shift_table(results["rows"])
    seconds = {(row["unit"], row["view"], row["corner"]): row.get("cpu_s") for row in results["rows"]}
    units = [unit for unit in [*UNITS, *DIFFERENCES] if any(key[0] == unit for key in shifts)]

    def cell(value, form):
        return format(value, form) if value is not None else "-"

    print("base offset, mV")
    for row in results["base"]:
        print(f"  {row['view']:10} {row['corner']:8} {row['offset_mv']:9.4f}  {row['folder']}")
    print()
    header = "".join(f"{corner:>10}" for corner in CORNERS)
    print(f"{'shift, mV':20} {'view':10}{header}   {'ratio extracted/schematic':>30}   cpu s")
    for unit in units:
        for view in VIEWS:
            values = "".join(f"{cell(shifts.get((unit, view, corner)), '10.3f'):>10}" for corner in CORNERS)
            ratios = ""
            if view == "extracted":
                parts = []
                for corner in CORNERS:
                    schematic = shifts.get((unit, "schematic", corner))
                    extracted = shifts.get((unit, "extracted", corner))
                    usable = schematic is not None and extracted is not None and abs(schematic) > 1e-3
                    parts.append(f"{extracted / schematic:10.2f}" if usable else f"{'-':>10}")
                ratios = "".join(parts)
            cpu = " ".join(cell(seconds.get((unit, view, corner)), ".0f") for corner in CORNERS)
            print(f"{unit:20} {view:10}{values}   {ratios:>30}   {cpu if unit in UNITS else ''}")

    # reach of the four coarse pairs
    print()
    print(f"{'coarse reach, mV':20} {'view':10}{header}")
    for view in VIEWS:
        reaches = []
        for corner in CORNERS:
            steps = [shifts.get((bit, view, corner)) for bit in COARSE_BITS]
            reaches.append(coarse_reach(steps) if None not in steps else None)
        print(f"{'each way':20} {view:10}" + "".join(f"{cell(reach, '10.2f'):>10}" for reach in reaches))
    print(f"{'need':20} {'':10}" + "".join(f"{NEED_MV[corner]:10.0f}" for corner in CORNERS))

    # fine steps against 0.4 sigma
    print()
    print(f"{'step / 0.4 sigma':20} {'view':10}{header}")
    for label in FINE_CANDIDATES:
        for view in VIEWS:
            steps = [shifts.get((label, view, corner)) for corner in CORNERS]
            print(f"{label:20} {view:10}" + "".join(
                f"{cell(None if step is None else abs(step) / FINE_LIMIT_MV[corner], '10.3f'):>10}"
                for step, corner in zip(steps, CORNERS)))


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=("base", "run", "table"))
    parser.add_argument("units", nargs="*")
    args = parser.parse_args(argv)
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        if args.what == "base":
            run_base()
        elif args.what == "run":
            run_units(args.units)
        else:
            if not RESULTS.is_file():
                raise TrimError(f"no {RESULTS.relative_to(ROOT)}; run 'python3 study/trim.py run' first")
            print_table(load_results())
    except TrimError as error:
        print(f"trim study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
