"""Transient settings for long runs, and the three checks that choose them against a tight reference."""

import hashlib
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import trimcode
from .waveforms import WaveformError, lag1_error, read_wrdata, sampled_bits

PERIOD = 10e-9
HOLD = 9.9e-9
CLOCK_EDGE = 5e-9
NOISE_STEP = 2.5e-9
NOISE_EDGE = 1e-9
CYCLES = 2000
NOISE_SIGMA = 1e-3
NOISE_SEED = 2000
REPEAT_CYCLES = 200
REPEAT_OFFSET = 0.05e-3
BISECTION_STEPS = 16
BISECTION_WINDOW = 0.02

# limits of the three checks: balance shift, bits off the expected side, and the binomial
# errors of p and of R(1) - p^2 over 2000 fair bits
BALANCE_LIMIT_MV = 0.05
P_LIMIT = math.sqrt(0.25 / CYCLES)
LAG1_LIMIT = 0.25 / math.sqrt(CYCLES)


class NumericsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Settings:
    reltol: float
    tstep: str
    tmax: str = ""
    method: str = "trap"
    probe: bool = False
    breakpoints: bool = True
    clock_load: str = "1p"

    def probe_lines(self):
        if not self.probe:
            return ""
        lines = PROBE
        if self.clock_load:
            lines += f"Cclk clk 0 {self.clock_load}\n"
        return lines

    def options(self):
        return f".option reltol={self.reltol:g} method={self.method}"

    def tran(self, stop):
        cap = f" 0 {self.tmax}" if self.tmax else ""
        return f"tran {self.tstep} {stop}{cap}"


SETTINGS = {
    "reference": Settings(reltol=1e-5, tstep="2p", tmax="2p"),
    "drawn": Settings(reltol=1e-3, tstep="10p", tmax="50p", breakpoints=False),
    "loose": Settings(reltol=5e-3, tstep="1n", breakpoints=False),
    "probe_only": Settings(reltol=1e-3, tstep="1n", tmax="1n", probe=True, breakpoints=False),
    "probe": Settings(reltol=1e-3, tstep="1n", tmax="1n", probe=True),
    "probe_2e-3": Settings(reltol=2e-3, tstep="1n", tmax="1n", probe=True),
    "probe_free_clock": Settings(reltol=1e-3, tstep="1n", tmax="1n", probe=True, clock_load=""),
    "probe_5e-4": Settings(reltol=5e-4, tstep="1n", tmax="1n", probe=True),
    "probe_2e-4": Settings(reltol=2e-4, tstep="1n", tmax="1n", probe=True),
    "probe_500p": Settings(reltol=1e-3, tstep="500p", tmax="500p", probe=True),
    "probe_gear": Settings(reltol=1e-3, tstep="1n", tmax="1n", method="gear", probe=True),
}
CHOSEN = "probe_2e-4"

# The probe follows outp - outn, scaled so that 1.2 mV reads 1 V, into a capacitor. It draws no
# current from the cell, but its charge makes the error control see the growing difference, which
# it misses on the full-swing nodes. The capacitor on clk does the same at the clock edges.
PROBE = """Bsense sense 0 V = v(clk)*(v(xdut.outp)-v(xdut.outn))*833.333
Csense sense 0 10p
"""

BENCH = """* {title}
.include {header}
.include {netlist}
{instance}
{trim}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vclk clk 0 pulse(0 {{vdd}} 5n 20p 20p 4.98n 10n)
Vinp inp noise {{vdd+balance}}
Vnoise noise 0 {noise}
Vinn inn 0 {{vdd}}
Cout out vss 10f
Coutb outb vss 10f
{probe}.param balance=0
.csparam vdd_level={{vdd}}
{options}
.save v(clk) v(out) v(noise)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""

BISECTION = """let lo = {low}
let hi = {high}
let step = 0
while step < {steps}
  let mid = (lo + hi) / 2
  alterparam balance = $&mid
  reset
  {tran}
  let decision = v(out)[length(time) - 1]
  set decision = $&decision
  setplot const
  if $decision > vdd_level / 2
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let flip = (lo + hi) / 2 * 1000
echo balance_mv = $&flip
"""


def checksum(path):
    """sha256 of a netlist without its comment lines, so that only what ngspice reads counts."""
    path = Path(path)
    if not path.is_file():
        raise NumericsError(f"no netlist at {path}")
    lines = [line.rstrip() for line in path.read_text().splitlines()]
    kept = "\n".join(line for line in lines if line and not line.startswith("*"))
    return hashlib.sha256(kept.encode()).hexdigest()


def noise_values(count=CYCLES + 1, sigma=NOISE_SIGMA, seed=NOISE_SEED):
    """One held value per cycle; the first is for the warm-up cycle, whose bit is dropped."""
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def held_pwl(values, ramp=True):
    """A pwl source that holds value j through the evaluation of cycle j.

    Each change is a 1 ns ramp centred in the reset phase, where the latch does not look at its inputs.
    Its two corners are breakpoints, and without them the precharged nodes enter the next evaluation
    off by enough to move the noiseless balance by 0.15 mV at reltol 1e-3 (doc/numerics.rst). With
    ramp false the change takes 10 ps, as a trrandom source's does.
    """
    edge = NOISE_EDGE if ramp else 10e-12
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        middle = index * PERIOD + NOISE_STEP
        points.append((middle - edge / 2, values[index - 1]))
        points.append((middle + edge / 2, values[index]))
    text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    return f"pwl({text})"


def trim_lines(code=trimcode.MIDDLE):
    return "\n".join([trimcode.parameters(*code), *trimcode.sources()])


def bench(title, header, netlist, settings, control, noise="0"):
    return BENCH.format(title=title, header=header, netlist=netlist, instance=trimcode.instance(), trim=trim_lines(),
                        noise=noise, probe=settings.probe_lines(), options=settings.options(), control=control)


def run_ngspice(folder, name, text):
    """Runs one deck in folder on one thread; returns its output and the cpu seconds it took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit_init = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit_init.is_file():
        raise NumericsError(f"no ngspice start-up file of the kit at {kit_init}")
    shutil.copy(kit_init, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / f"{name}.log"
    # wait4 gives the cpu time of this ngspice alone, also when several run from threads
    with open(log, "w") as output_file:
        try:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output_file,
                                       stderr=subprocess.STDOUT, env=environment)
        except FileNotFoundError:
            raise NumericsError("ngspice is not installed") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    output = log.read_text()
    if process.returncode != 0:
        raise NumericsError(f"ngspice failed on {folder / name}.sp (exit {process.returncode}); see {name}.log")
    for line in output.splitlines():
        if re.match(r"\s*(error|Error|ERROR)\b", line) or "simulation(s) aborted" in line:
            raise NumericsError(f"{folder / name}.sp: {line.strip()}")
    return output, seconds


def quiet_source(settings, cycles):
    """No noise, but with the breakpoints of the held source where the settings ask for them."""
    return held_pwl(np.zeros(cycles + 1)) if settings.breakpoints else "0"


def find_balance(folder, header, netlist, settings):
    """Noiseless bisection to the flip point, in mV, with the given settings."""
    control = BISECTION.format(low=-BISECTION_WINDOW, high=BISECTION_WINDOW, steps=BISECTION_STEPS,
                               tran=settings.tran("19.9n"))
    text = bench("balance", header, netlist, settings, control, noise=quiet_source(settings, 2))
    output, seconds = run_ngspice(folder, "balance", text)
    found = re.findall(r"^balance_mv = (\S+)", output, re.M)
    if len(found) != 1:
        raise NumericsError(f"{folder}/balance.log: no balance_mv line")
    balance = float(found[0])
    edge = BISECTION_WINDOW * 1000 * (1 - 2.0 ** (1 - BISECTION_STEPS))
    if abs(balance) >= edge:
        raise NumericsError(f"the balance {balance:.4f} mV sits at the edge of the search window")
    return balance, seconds


def stop_time(cycles):
    """Past the sample of the last cycle, which lies HOLD after its clock edge."""
    return f"{((cycles - 1) * PERIOD + CLOCK_EDGE + HOLD + 0.05e-9) * 1e9:.2f}n"


def bits_of(path, vdd, count):
    waves = read_wrdata(path)
    bits, _ = sampled_bits(waves, vdd, CLOCK_EDGE - PERIOD / 2 + PERIOD, HOLD, count)
    return bits


def repeat_run(folder, header, netlist, settings, balance_mv, vdd):
    """Noiseless cycles just above and just below the balance: the bits off their expected side."""
    stop = stop_time(REPEAT_CYCLES + 1)
    lines = []
    for name, offset in (("above", REPEAT_OFFSET), ("below", -REPEAT_OFFSET)):
        lines += [f"alterparam balance = {balance_mv * 1e-3 + offset:.9e}", "reset", settings.tran(stop),
                  f"wrdata {name}.txt v(clk) v(out) v(noise)", "setplot const"]
    text = bench("repeat", header, netlist, settings, "\n".join(lines), noise=quiet_source(settings, REPEAT_CYCLES + 1))
    _, seconds = run_ngspice(folder, "repeat", text)
    wrong = 0
    for name, expected in (("above", 1), ("below", 0)):
        bits = bits_of(Path(folder) / f"{name}.txt", vdd, REPEAT_CYCLES)
        wrong += int(np.sum(bits != expected))
    return wrong, seconds


def noise_run(folder, header, netlist, settings, balance_mv, values, vdd, name="bits"):
    """Cycles with one held noise value each at the balance; the first bit is dropped as warm-up."""
    stop = stop_time(len(values))
    control = "\n".join([f"alterparam balance = {balance_mv * 1e-3:.9e}", "reset", settings.tran(stop),
                         f"wrdata {name}.txt v(clk) v(out) v(noise)"])
    text = bench(name, header, netlist, settings, control, noise=held_pwl(values, settings.breakpoints))
    _, seconds = run_ngspice(folder, name, text)
    bits = bits_of(Path(folder) / f"{name}.txt", vdd, len(values) - 1)
    return bits, seconds


def compare(bits, reference):
    """Differences in p and in the lag-1 error between two bit streams over the same noise values."""
    bits, reference = np.asarray(bits), np.asarray(reference)
    if bits.shape != reference.shape or len(bits) < 2:
        raise NumericsError(f"{len(bits)} bits against {len(reference)} of the reference")
    return {
        "bits_differing": int(np.sum(bits != reference)),
        "p_diff": abs(float(bits.mean() - reference.mean())),
        "lag1_diff": abs(lag1_error(bits) - lag1_error(reference)),
    }


def read_reference(path):
    """The reference file: checksum, balance and bits, one key per line."""
    path = Path(path)
    if not path.is_file():
        raise NumericsError(f"no reference bits at {path}")
    entries = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, value = line.partition(" ")
        if not value:
            raise NumericsError(f"{path}:{number}: a key and a value are needed")
        entries[key] = value.strip()
    for key in ("netlist_sha256", "balance_mv", "bits"):
        if key not in entries:
            raise NumericsError(f"{path}: no {key} line")
    if not re.fullmatch(r"[01]+", entries["bits"]):
        raise NumericsError(f"{path}: the bits line holds more than 0 and 1")
    try:
        balance = float(entries["balance_mv"])
    except ValueError:
        raise NumericsError(f"{path}: cannot read the balance {entries['balance_mv']!r}") from None
    bits = np.array([int(bit) for bit in entries["bits"]])
    return entries["netlist_sha256"], balance, bits


def failed_checks(shift_mv, wrong_bits, p_diff, lag1_diff):
    """The letters of the three checks that a setting fails: (a) balance, (b) repeat, (c) bits.

    A figure of None is a run that did not finish, which fails its check."""
    failed = []
    if shift_mv is None or shift_mv > BALANCE_LIMIT_MV:
        failed.append("a")
    if wrong_bits is None or wrong_bits > 0:
        failed.append("b")
    if p_diff is None or lag1_diff is None or p_diff > P_LIMIT or lag1_diff > LAG1_LIMIT:
        failed.append("c")
    return failed


RECORD_FIELDS = ("setting", "shift_mv", "wrong_bits", "bits_differing", "p_diff", "lag1_diff", "t2000_s")
RECORD_TYPES = (str, float, int, int, float, float, float)


def write_record(path, rows, netlist_sha256, generator):
    """The settings study, one line per setting. A figure that a run did not give is written as -,
    and the reason follows on a note line."""
    lines = [f"# generated by {generator}; do not edit",
             f"netlist_sha256 {netlist_sha256}",
             " ".join(RECORD_FIELDS)]
    for row in rows:
        lines.append(" ".join("-" if row.get(field) is None else str(row[field]) for field in RECORD_FIELDS))
        if row.get("note"):
            lines.append(f"note {row['setting']} {row['note']}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    """Rows of the settings study: figures as numbers, None where a run did not give one."""
    path = Path(path)
    if not path.is_file():
        raise NumericsError(f"no settings record at {path}")
    rows, header, sha = [], None, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if words[0] == "netlist_sha256" and len(words) == 2:
            sha = words[1]
        elif tuple(words) == RECORD_FIELDS:
            header = words
        elif header is None:
            raise NumericsError(f"{path}:{number}: a row before the header line")
        elif words[0] == "note" and len(words) >= 3:
            owner = next((row for row in rows if row["setting"] == words[1]), None)
            if owner is None:
                raise NumericsError(f"{path}:{number}: a note for {words[1]}, which has no row above it")
            owner["note"] = " ".join(words[2:])
        elif len(words) == len(RECORD_FIELDS):
            row = {}
            for field, kind, word in zip(RECORD_FIELDS, RECORD_TYPES, words):
                if word == "-" and field != "setting":
                    row[field] = None
                    continue
                try:
                    row[field] = kind(word)
                except ValueError:
                    raise NumericsError(f"{path}:{number}: cannot read {line!r}") from None
                if kind is float and not math.isfinite(row[field]):
                    raise NumericsError(f"{path}:{number}: a figure is not a number")
            if all(row[field] is None for field in RECORD_FIELDS[1:]) :
                raise NumericsError(f"{path}:{number}: {row['setting']} has no figure at all")
            rows.append(row)
        else:
            raise NumericsError(f"{path}:{number}: cannot read {line!r}")
    if sha is None or header is None or not rows:
        raise NumericsError(f"{path}: the netlist_sha256 line, the header or the rows are missing")
    for row in rows:
        if any(row[field] is None for field in RECORD_FIELDS[1:]) and not row.get("note"):
            raise NumericsError(f"{path}: {row['setting']} lacks a figure and gives no reason")
    return sha, rows


def write_reference(path, netlist_sha256, balance_mv, bits, generator):
    text = (f"# generated by {generator}; do not edit\n"
            f"netlist_sha256 {netlist_sha256}\n"
            f"balance_mv {balance_mv:.6f}\n"
            f"bits {''.join(str(int(bit)) for bit in bits)}\n")
    Path(path).write_text(text)


__all__ = ["CHOSEN", "SETTINGS", "NumericsError", "WaveformError", "checksum", "compare", "failed_checks",
           "find_balance", "noise_run", "noise_values", "read_record", "read_reference", "repeat_run",
           "write_record", "write_reference"]
