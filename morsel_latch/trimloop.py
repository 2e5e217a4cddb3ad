"""Latch model of the trimmed cell, and the trim controller RTL run in Icarus against it (doc/trim_controller.rst).

The model gives each decision p = Phi(-(flip(code) + offset + drift k) / sigma): flip(code) is the balance point
of the extracted cell at that code from the trim sweep record, offset is the sample's own offset, drift moves it by
a fixed amount a bit, and the noise is Gaussian with the reference sigma of the corner. The coarse flip points are
those of the nominal cell. The fine bank is the nominal one, or a Monte Carlo sample's bank taken as the sum of its
single bits, measured at its balance coarse code and applied at every coarse code.

Python writes the flip point of every code and one disturbance a cycle (noise less offset and drift, in uV), and
rtl/trim_ctl_tb.v lets the cell decide 1 when the disturbance is above the flip point of the code on its pins.
"""

import math
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import norm

from . import waveforms
from .trim import SINGLE_BITS
from .trimcode import COARSE_CODES, FINE_BITS, FINE_CODES
from .trimneed import NeedError, read_rows

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SWEEP = ROOT / "tests" / "cases" / "trim" / "sweep.txt"
NEED = ROOT / "tests" / "cases" / "trim" / "need.txt"
CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS = 2 ** FINE_BITS
# the design's windows (rtl/trim_ctl.v): coarse trials of 32 bits, fine trials from 64 to 2048, tracking 8 +- 1
DESIGN = {"COARSE_LOG": 5, "FINE_LOG": 6, "FINE_GROW": 1, "TRACK_LOG": 3, "DEAD": 1}
STRETCH = 2000
CASES = 40
# seeds of the 120 cases: offsets, then noise (case index added)
OFFSET_SEED = 2212
NOISE_SEED = 4100


class LoopError(RuntimeError):
    pass


# ----------------------------------------------------------------------------- records

@dataclass
class CornerRecord:
    name: str
    sigma_mv: float
    coarse_flip: list      # fine code 0, coarse codes 0 to 15
    fine_flip: list        # nominal cell, fine codes -32 to 31 at its balance coarse code
    samples: dict          # sample number -> flip points at the fine codes of SINGLE_BITS


def _numbers(path, number, words, count=None):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise LoopError(f"{path}:{number}: a value is not a number") from None
    if (count is not None and len(values) != count) or not all(math.isfinite(v) for v in values):
        raise LoopError(f"{path}:{number}: expected {count} finite numbers, found {len(values)}")
    return values


def read_sweep(path=SWEEP):
    """The corners of the trim sweep record (study/trim_sweep.py record): each corner's sigma, coarse and fine
    flip points, and the flip points of every sample at its single fine bits."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no trim sweep record at {path}")
    corners, current = {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#") or words[0] == "netlist_sha256":
            continue
        key = words[0]
        if key == "corner":
            if len(words) != 4 or words[2] != "sigma_mv":
                raise LoopError(f"{path}:{number}: cannot read {line.strip()!r}")
            sigma = _numbers(path, number, words[3:], 1)[0]
            if sigma <= 0 or words[1] in corners:
                raise LoopError(f"{path}:{number}: sigma not positive or corner {words[1]} twice")
            current = corners[words[1]] = CornerRecord(words[1], sigma, None, None, {})
        elif current is None:
            raise LoopError(f"{path}:{number}: {key} before the first corner line")
        elif key == "coarse_flip_mv":
            current.coarse_flip = _numbers(path, number, words[1:], len(COARSE_CODES))
        elif key == "fine_flip_mv":
            current.fine_flip = _numbers(path, number, words[1:], len(FINE_CODES))
        elif key == "sample":
            if "flips_mv" not in words:
                raise LoopError(f"{path}:{number}: sample without flips_mv; rerun study/trim_sweep.py record")
            at = words.index("flips_mv")
            try:
                sample = int(words[1])
            except ValueError:
                raise LoopError(f"{path}:{number}: sample number {words[1]!r}") from None
            current.samples[sample] = _numbers(path, number, words[at + 1:], len(SINGLE_BITS))
        elif key not in ("coarse_step_mv", "fine_step_mv", "fine_span_mv", "sum_of_bits_error_mv"):
            raise LoopError(f"{path}:{number}: unknown line {key!r}")
    for name in CORNERS:
        record = corners.get(name)
        if record is None or record.coarse_flip is None or record.fine_flip is None or not record.samples:
            raise LoopError(f"{path}: corner {name} is missing or incomplete")
    return corners


def read_offset_sigma(path=NEED):
    """The Monte Carlo offset sigma of each corner (mV), from the trim need record."""
    try:
        _, rows = read_rows(path)
    except NeedError as error:
        raise LoopError(str(error)) from None
    missing = [name for name in CORNERS if name not in rows]
    if missing:
        raise LoopError(f"{path}: no row for {', '.join(missing)}")
    return {name: rows[name]["sigma_mv"] for name in CORNERS}


# ----------------------------------------------------------------------------- the latch model

def level_of(fine):
    """Offset binary of a fine code: level 0 is fine code -32."""
    return fine + LEVELS // 2


def fine_of(level):
    return level - LEVELS // 2


def sample_fine(flips):
    """Fine flip points relative to code 0 from a sample's single bits, assuming that the bits add."""
    found = dict(zip(SINGLE_BITS, flips))
    zero = found[0]
    shifts = {k: zero - found[2 ** k] for k in range(FINE_BITS - 1)}
    top = found[-(2 ** (FINE_BITS - 1))] - zero
    relative = []
    for fine in FINE_CODES:
        unsigned = fine % LEVELS
        value = -sum(shifts[k] for k in range(FINE_BITS - 1) if unsigned >> k & 1)
        relative.append(value + (top if unsigned >> (FINE_BITS - 1) & 1 else 0.0))
    return relative


@dataclass
class Latch:
    flips: np.ndarray      # mV, [coarse, level]
    sigma_mv: float

    @classmethod
    def of(cls, record, sample=None, sigma_mv=None):
        if sample is None:
            zero = record.fine_flip[level_of(0)]
            fine = [value - zero for value in record.fine_flip]
        elif sample in record.samples:
            fine = sample_fine(record.samples[sample])
        else:
            raise LoopError(f"corner {record.name} has no sample {sample}")
        flips = np.add.outer(np.asarray(record.coarse_flip), np.asarray(fine))
        return cls(flips, record.sigma_mv if sigma_mv is None else sigma_mv)

    def flip(self, coarse, fine):
        return float(self.flips[coarse, level_of(fine)])

    def p_one(self, coarse, fine, offset_mv=0.0):
        """Probability of a 1 at a code, with the sample's offset added to the flip point."""
        balance = self.flip(coarse, fine) + offset_mv
        if self.sigma_mv == 0:
            return 1.0 if balance < 0 else 0.0
        return float(norm.cdf(-balance / self.sigma_mv))

    def offset_at(self, coarse, fine, towards=0.0):
        """The offset that puts the balance point at code (coarse, fine), or the given fraction of the way to the
        next higher fine code (which may carry into the next coarse code at fine code 31)."""
        here = self.flip(coarse, fine)
        if towards == 0.0:
            return -here
        if fine + 1 in FINE_CODES:
            there = self.flip(coarse, fine + 1)
        else:
            there = here - (self.flip(coarse, fine - 1) - here)
        return -(here + towards * (there - here))

    def stream(self, cycles, offset_mv, drift_mv=0.0, seed=0):
        """One disturbance a cycle in uV: noise less the offset and the drift; the cell decides 1 above the flip
        point of its code."""
        if cycles <= 0:
            raise LoopError(f"{cycles} cycles")
        noise = np.random.default_rng(seed).standard_normal(cycles) * self.sigma_mv
        return np.rint(1000 * (noise - offset_mv - drift_mv * np.arange(cycles))).astype(np.int64)


# ----------------------------------------------------------------------------- the RTL in Icarus

@dataclass
class Trace:
    bit: np.ndarray
    ready: np.ndarray
    coarse: np.ndarray
    fine: np.ndarray

    def __len__(self):
        return len(self.bit)


def compile_rtl(folder, parameters=None, rtl=RTL):
    """The testbench and controller compiled by iverilog with the given window parameters."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LoopError("iverilog or vvp is not installed")
    chosen = dict(DESIGN, **(parameters or {}))
    unknown = set(chosen) - set(DESIGN)
    if unknown:
        raise LoopError(f"unknown parameter {', '.join(sorted(unknown))}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = "_".join(f"{key.lower()}{value}" for key, value in sorted(chosen.items()))
    output = folder / f"trim_ctl_{name}.vvp"
    command = ["iverilog", "-g2005", "-Wall", "-o", str(output), "-s", "trim_ctl_tb"]
    command += [f"-Ptrim_ctl_tb.{key}={value}" for key, value in chosen.items()]
    command += [str(Path(rtl) / "trim_ctl.v"), str(Path(rtl) / "trim_ctl_tb.v")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise LoopError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    return output


def run(vvp, latch, disturbance, folder, load=None):
    """Every cycle of the disturbance through the controller and the latch model; the trace of the run."""
    if len(disturbance) == 0:
        raise LoopError("no cycle to run")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    flips = np.rint(1000 * latch.flips).astype(np.int64).reshape(-1)
    (folder / "flips.txt").write_text("\n".join(str(v) for v in flips) + "\n")
    (folder / "stream.txt").write_text("\n".join(str(v) for v in disturbance) + "\n")
    command = ["vvp", "-n", str(vvp), "+flips=flips.txt", "+stream=stream.txt", "+trace=trace.txt",
               f"+cycles={len(disturbance)}"]
    if load is not None:
        coarse, fine = load
        if coarse not in COARSE_CODES or fine not in FINE_CODES:
            raise LoopError(f"cannot load code ({coarse}, {fine})")
        command.append(f"+load={coarse * LEVELS + fine % LEVELS}")
    # a hang guard only: a run of 20000 cycles takes well under a second
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (folder / "vvp.txt").write_text(output)
    errors = [line for line in output.splitlines() if line.startswith("error")]
    if result.returncode != 0 or errors or f"done {len(disturbance)} cycles" not in output:
        raise LoopError(f"the Icarus run in {folder} failed: {errors[0] if errors else output.strip()[-300:]}")
    return read_trace(folder / "trace.txt", len(disturbance))


def read_trace(path, cycles):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        try:
            values = [int(word) for word in words]
        except ValueError:
            raise LoopError(f"{path}:{number}: cannot read {line!r}") from None
        if len(values) != 5 or values[0] != number - 1:
            raise LoopError(f"{path}:{number}: cannot read {line!r}")
        rows.append(values)
    if len(rows) != cycles:
        raise LoopError(f"{path}: {len(rows)} cycles traced, {cycles} run")
    table = np.asarray(rows, dtype=np.int64)
    return Trace(table[:, 1], table[:, 2], table[:, 3], table[:, 4])


# ----------------------------------------------------------------------------- figures

def rises(trace, start=0):
    """Cycles at or after start where ready goes from low to high."""
    ready = trace.ready
    return [k for k in range(max(start, 1), len(ready)) if ready[k] and not ready[k - 1]]


def stretch(trace, start, length=STRETCH):
    """The first length bits decided with ready high at or after cycle start."""
    kept = trace.bit[start:][trace.ready[start:] == 1]
    if len(kept) < length:
        raise LoopError(f"only {len(kept)} bits with ready high after cycle {start}, {length} needed")
    return kept[:length]


def p_error(bits):
    bits = np.asarray(bits, dtype=float)
    if len(bits) < 2:
        raise LoopError("fewer than two bits")
    return abs(bits.mean() - 0.5)


def lag1_error(bits):
    try:
        return waveforms.lag1_error(bits)
    except waveforms.WaveformError as error:
        raise LoopError(str(error)) from None


def search_cycles(parameters=None):
    """Cycles of the power-up search with the given windows."""
    chosen = dict(DESIGN, **(parameters or {}))
    coarse = 4 * 2 ** chosen["COARSE_LOG"]
    fine = sum(2 ** (chosen["FINE_LOG"] + chosen["FINE_GROW"] * i) for i in range(FINE_BITS))
    return coarse + fine


@dataclass
class Case:
    corner: str
    index: int
    offset_mv: float
    p_error: float
    lag1_error: float
    code: tuple            # (coarse, fine) where ready first rose
    landed_p: float        # p of the model at that code


def cases(corner_records, offset_sigmas, count=CASES):
    """(corner, index, latch, offset) of the behavioural cases: sample index's fine bank, offsets drawn from the
    corner's Monte Carlo offset sigma with a fixed seed."""
    rng = np.random.default_rng(OFFSET_SEED)
    chosen = []
    for corner in CORNERS:
        record = corner_records[corner]
        offsets = rng.standard_normal(count) * offset_sigmas[corner]
        samples = sorted(record.samples)
        if len(samples) < count:
            raise LoopError(f"corner {corner} has {len(samples)} samples, {count} needed")
        for index in range(count):
            chosen.append((corner, index + 1, Latch.of(record, samples[index]), float(offsets[index])))
    return chosen


def run_case(vvp, corner, index, latch, offset, folder, parameters=None):
    """Power-up search, then tracking; p and lag-1 over the first 2000 bits with ready high."""
    # room for one carry's search after the power-up search
    cycles = 2 * search_cycles(parameters) + 2 * STRETCH
    seed = NOISE_SEED + 1000 * CORNERS.index(corner) + index
    trace = run(vvp, latch, latch.stream(cycles, offset, seed=seed), folder)
    up = rises(trace)
    if not up:
        raise LoopError(f"{corner} case {index}: ready never rose in {cycles} cycles")
    bits = stretch(trace, up[0])
    code = (int(trace.coarse[up[0]]), int(trace.fine[up[0]]))
    return Case(corner, index, offset, p_error(bits), lag1_error(bits), code, latch.p_one(*code, offset))


def worst(results, field):
    """The case with the greatest value of field."""
    if not results:
        raise LoopError("no case to judge")
    return max(results, key=lambda result: getattr(result, field))


def sweep_netlist(path=SWEEP):
    """The sha256 of the extracted netlist that the trim sweep record was made on."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no trim sweep record at {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["netlist_sha256"] and len(words) == 2:
            return words[1]
    raise LoopError(f"{path} names no netlist")
