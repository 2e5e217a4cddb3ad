"""Energy per bit from the supply, clock and trim currents of the energy bench, and its check against a
reference run of the same deck with tight transient settings."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import trimcode
from .waveforms import WaveformError, column, crossing, sampled_bits

WARMUP = 20
CYCLES = 200
HOLD = 9.9e-9

# limits of the check against the reference: energy per bit, and bits that decide the other way
ENERGY_LIMIT_PCT = 1.0
BITS_LIMIT = 0
# the inputs of the two runs come from the same trrandom source and seed, so they agree to the digits
# that wrdata writes
INPUT_TOLERANCE = 1e-9
TRIM_CURRENTS = tuple(trimcode.current_vectors())
# Bins of the trim charge in the reference: five steps of its 2 ps, and short against the fall and
# regeneration of p, q, outp and outn that move the trim charge. The trapezoidal rule keeps the charge of
# every step exact while its current rings, so a bin's charge does not ring.
TRIM_BIN = 10e-12


class EnergyError(ValueError):
    pass


@dataclass(frozen=True)
class Energy:
    vdd: float
    clk: float
    trim: float
    start: float
    stop: float
    cycles: int

    @property
    def per_bit(self):
        return self.vdd + self.clk + self.trim


def rising_edges(waves, vdd, count):
    """The first `count` rising clock edges at vdd/2."""
    time, clk = column(waves, "time"), column(waves, "v(clk)")
    edges = []
    edge = crossing(time, clk, vdd / 2, True)
    while edge is not None and len(edges) < count:
        edges.append(edge)
        segment_end = time[np.searchsorted(time, edge)]
        edge = crossing(time, clk, vdd / 2, True, segment_end)
    if len(edges) < count:
        raise WaveformError(f"only {len(edges)} rising clock edges in the waveform, {count} needed")
    return edges


def measured_window(waves, vdd, warmup, cycles):
    """From the rising edge that ends the warm-up to the one `cycles` periods later."""
    if warmup < 0 or cycles < 1:
        raise WaveformError(f"cannot measure {cycles} cycles after {warmup} warm-up cycles")
    edges = rising_edges(waves, vdd, warmup + cycles + 1)
    return edges[warmup], edges[-1]


def clipped(time, value, start, stop):
    """The piecewise-linear waveform between start and stop, with points added at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform "
                            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return (np.concatenate([[start], time[inside], [stop]]),
            np.concatenate([[ends[0]], value[inside], [ends[1]]]))


def charge(time, current, start, stop):
    """Integral of the current between start and stop."""
    time, current = clipped(time, current, start, stop)
    return float(np.sum(np.diff(time) * (current[:-1] + current[1:]) / 2))


def positive_charge(time, current, start, stop):
    """Integral of the positive part of the current between start and stop.

    A segment that changes sign is split where it crosses zero, so the result is exact for the
    piecewise-linear current that ngspice writes, whatever the time step.
    """
    time, current = clipped(time, current, start, stop)
    width = np.diff(time)
    first, second = current[:-1], current[1:]
    high, low = np.maximum(first, second), np.minimum(first, second)
    area = np.where(low >= 0, width * (first + second) / 2, 0.0)
    split = (high > 0) & (low < 0)
    area[split] = width[split] * high[split] ** 2 / (high[split] - low[split]) / 2
    return float(np.sum(area))


def energy_per_bit(waves, vdd, warmup, cycles, supply="i(vdd)", clock="i(vclk)", trim=TRIM_CURRENTS):
    """Energy per cycle from the supply and from CMOS drivers on the clock and trim pins, in joules.

    ngspice gives the current into the positive terminal of each source, so the charge that the
    supply delivers and the charge that flows into a pin are both the negative of it. Each trim pin
    counts as the clock pin does, vdd times the positive charge drawn in through it. For a pin held low
    this is pessimistic, since its driver's pull-down takes that charge from vss.
    """
    time = column(waves, "time")
    supply_current, clock_current = column(waves, supply), column(waves, clock)
    trim_currents = [column(waves, name) for name in trim]
    start, stop = measured_window(waves, vdd, warmup, cycles)
    delivered = -charge(time, supply_current, start, stop)
    if delivered <= 0:
        raise WaveformError(f"the supply delivers {delivered:.4g} C over the window; {supply} has the wrong sign "
                            "or is not the supply current")
    into_clock = positive_charge(time, -clock_current, start, stop)
    into_trim = sum(positive_charge(time, -current, start, stop) for current in trim_currents)
    return Energy(vdd * delivered / cycles, vdd * into_clock / cycles, vdd * into_trim / cycles, start, stop, cycles)


def clock_charge_near_edges(waves, vdd, warmup, cycles, clock="i(vclk)"):
    """Energy per cycle of the net charge drawn into the clock pin in the half period centred on each
    rising edge of the measured window, in joules.

    A CMOS driver pays for what flows in while its pull-up is on and gets back what flows out then, so at
    a small step this is what the positive-part rule should give. A ringing integration method makes the
    positive part larger and leaves this figure alone.
    """
    edges = np.array(rising_edges(waves, vdd, warmup + cycles + 1))
    period = float(np.mean(np.diff(edges)))
    time, current = column(waves, "time"), -column(waves, clock)
    total = 0.0
    for edge in edges[warmup:warmup + cycles]:
        total += charge(time, current, edge - period / 4, edge + period / 4)
    return vdd * total / cycles


def binned_positive_charge(time, current, start, stop, width):
    """Sum of the positive charges that flow in each bin of `width` from start, the last bin ending at stop.

    The charge up to any moment is exact for the piecewise-linear current, so a bin edge between two
    points of the waveform costs nothing.
    """
    time, current = clipped(time, current, start, stop)
    if width <= 0:
        raise WaveformError(f"cannot bin the charge in bins of {width:g} s")
    step = np.diff(time)
    # wrdata can repeat a time at a breakpoint
    slope = np.divide(np.diff(current), step, out=np.zeros_like(step), where=step > 0)
    total = np.concatenate([[0.0], np.cumsum(step * (current[:-1] + current[1:]) / 2)])
    edges = np.append(np.arange(start, stop, width), stop)
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, len(step) - 1)
    offset = edges - time[index]
    moved = np.diff(total[index] + current[index] * offset + slope[index] * offset ** 2 / 2)
    return float(np.sum(moved[moved > 0]))


def trim_binned_energy(waves, vdd, warmup, cycles, trim=TRIM_CURRENTS, width=TRIM_BIN):
    """Energy per cycle of the trim pins by the positive-part rule applied to the charge of each bin, in
    joules. At a small step this is what energy_per_bit counts for them, and a ringing integration method
    leaves it alone. The net charge near the clock edges would not do here: the winning side of the latch
    gives back part of the trim charge within the same half period."""
    time = column(waves, "time")
    currents = [column(waves, name) for name in trim]
    start, stop = measured_window(waves, vdd, warmup, cycles)
    total = sum(binned_positive_charge(time, -current, start, stop, width) for current in currents)
    return vdd * total / cycles


@dataclass(frozen=True)
class Transient:
    reltol: float
    method: str
    maxstep: float
    options: str = ""

    def option_line(self):
        extra = f" {self.options}" if self.options else ""
        return f".option reltol={self.reltol:g} method={self.method}{extra}"

    def describe(self):
        extra = f" {self.options}" if self.options else ""
        return f"reltol={self.reltol:g} method={self.method} maxstep={self.maxstep:g}{extra}"


REFERENCE = Transient(reltol=1e-5, method="trap", maxstep=2e-12)

OPTION_LINE = re.compile(r"^\.option reltol=\S+ method=\S+.*$", re.M)
MAXSTEP_LINE = re.compile(r"^let maxstep = \S+$", re.M)


def with_settings(deck, settings):
    """The energy deck with other transient settings. Its .option line and its maxstep line must each
    be there exactly once, so that no run keeps a setting of the bench by mistake."""
    for pattern, name in ((OPTION_LINE, "'.option reltol=... method=...'"), (MAXSTEP_LINE, "'let maxstep = ...'")):
        found = len(pattern.findall(deck))
        if found != 1:
            raise EnergyError(f"the deck has {found} {name} lines, one is needed")
    deck = OPTION_LINE.sub(settings.option_line(), deck)
    return MAXSTEP_LINE.sub(f"let maxstep = {settings.maxstep:g}", deck)


@dataclass(frozen=True)
class Figures:
    energy: Energy
    clock_edges: float
    trim_binned: float
    bits: np.ndarray
    inputs: np.ndarray

    def printed(self):
        return {"e_bit_pj": self.energy.per_bit * 1e12, "e_vdd_pj": self.energy.vdd * 1e12,
                "e_clk_pj": self.energy.clk * 1e12, "e_clk_edges_pj": self.clock_edges * 1e12,
                "e_trim_pj": self.energy.trim * 1e12, "e_trim_binned_pj": self.trim_binned * 1e12,
                "ones": int(self.bits.sum())}


def bench_figures(waves, vdd, warmup=WARMUP, cycles=CYCLES):
    """Energy, the net clock charge near the edges, the binned trim energy, and the measured bits with the
    input each one saw."""
    energy = energy_per_bit(waves, vdd, warmup, cycles)
    period = (energy.stop - energy.start) / cycles
    bits, inputs = sampled_bits(waves, vdd, energy.start - period / 2, HOLD, cycles)
    return Figures(energy, clock_charge_near_edges(waves, vdd, warmup, cycles),
                   trim_binned_energy(waves, vdd, warmup, cycles), bits, inputs)


RECORD_FIELDS = ("corner", "balance_mv", "e_bit_pj", "e_vdd_pj", "e_clk_pj", "e_clk_edges_pj", "e_trim_pj",
                 "e_trim_binned_pj", "ones")
# the header of records written before the trim array, which hold no trim energy
UNTRIMMED_FIELDS = ("corner", "balance_mv", "e_bit_pj", "e_vdd_pj", "e_clk_pj", "e_clk_edges_pj", "ones")


@dataclass(frozen=True)
class ReferenceRun:
    corner: str
    balance_mv: float
    e_bit_pj: float
    e_vdd_pj: float
    e_clk_pj: float
    e_clk_edges_pj: float
    e_trim_pj: float
    e_trim_binned_pj: float
    ones: int
    bits: np.ndarray
    inputs: np.ndarray

    @property
    def per_bit_pj(self):
        """The energy per bit that the bench is held to: the supply's, the net charge drawn into the clock
        pin near its rising edges, and the binned trim energy. The reference integrates with the trapezoidal
        rule, which rings on the current of a source that drives a capacitance directly, so the positive
        part of such a current reads high (doc/energy.rst)."""
        return self.e_vdd_pj + self.e_clk_edges_pj + self.e_trim_binned_pj


def write_reference(path, netlist_sha256, settings, runs, generator):
    """The reference record: one row of figures per corner, then its bits and inputs (in uV)."""
    if not runs:
        raise EnergyError("no reference run to record")
    lines = [f"# generated by {generator}; do not edit", f"netlist_sha256 {netlist_sha256}",
             f"settings {settings.describe()}", " ".join(RECORD_FIELDS)]
    for run in runs:
        lines.append(f"{run.corner} {run.balance_mv:.6f} {run.e_bit_pj:.5f} {run.e_vdd_pj:.5f} {run.e_clk_pj:.5f} "
                     f"{run.e_clk_edges_pj:.5f} {run.e_trim_pj:.6f} {run.e_trim_binned_pj:.6f} {run.ones}")
    for run in runs:
        lines.append(f"bits {run.corner} {''.join(str(int(bit)) for bit in run.bits)}")
        lines.append(f"inputs_uv {run.corner} " + " ".join(f"{value * 1e6:.4f}" for value in run.inputs))
    Path(path).write_text("\n".join(lines) + "\n")


def read_reference(path):
    """The netlist sha256, the settings text and a dict corner -> ReferenceRun."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"no energy reference at {path}")
    sha, settings, header, rows, bits, inputs = None, None, None, {}, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        where = f"{path}:{number}"
        if words[0] == "netlist_sha256" and len(words) == 2:
            sha = words[1]
        elif words[0] == "settings" and len(words) > 1:
            settings = " ".join(words[1:])
        elif tuple(words) == RECORD_FIELDS:
            header = words
        elif tuple(words) == UNTRIMMED_FIELDS:
            raise EnergyError(f"{where}: the record has no e_trim_pj column, so it was written before the trim "
                              "array; run study/energy.py reference on this netlist")
        elif words[0] == "bits" and len(words) == 3 and re.fullmatch(r"[01]+", words[2]):
            bits[words[1]] = np.array([int(bit) for bit in words[2]])
        elif words[0] == "inputs_uv" and len(words) > 2:
            inputs[words[1]] = np.array([number_in(word, where) for word in words[2:]]) * 1e-6
        elif header is not None and len(words) == len(RECORD_FIELDS) and words[0] not in ("bits", "inputs_uv"):
            if words[0] in rows:
                raise EnergyError(f"{where}: corner {words[0]} twice")
            rows[words[0]] = [number_in(word, where) for word in words[1:]]
        else:
            raise EnergyError(f"{where}: cannot read {line.strip()[:60]!r}")
    if sha is None or settings is None or header is None or not rows:
        raise EnergyError(f"{path}: the netlist_sha256 line, the settings, the header or the rows are missing")
    runs = {}
    for corner, values in rows.items():
        if corner not in bits or corner not in inputs:
            raise EnergyError(f"{path}: {corner} has no bits or no inputs line")
        ones = values[-1]
        if len(bits[corner]) != len(inputs[corner]) or ones != int(bits[corner].sum()):
            raise EnergyError(f"{path}: the bits and inputs of {corner} do not agree with its row")
        runs[corner] = ReferenceRun(corner, *values[:-1], int(ones), bits[corner], inputs[corner])
    extra = (set(bits) | set(inputs)) - set(rows)
    if extra:
        raise EnergyError(f"{path}: bits or inputs of {', '.join(sorted(extra))}, which has no row")
    return sha, settings, runs


def number_in(word, where):
    try:
        value = float(word)
    except ValueError:
        raise EnergyError(f"{where}: cannot read {word!r} as a number") from None
    if not math.isfinite(value):
        raise EnergyError(f"{where}: {word} is not a finite number")
    return value


def compare(figures, reference):
    """The bench's figures against the reference run of its corner, on the same inputs.

    Returns the energy error in percent against the reference's per_bit_pj, the bits that decided the
    other way, and the error of the
    bench's positive-part clock energy against the reference's net charge near the edges, in percent.
    """
    if len(figures.bits) != len(reference.bits):
        raise EnergyError(f"{len(figures.bits)} bits against {len(reference.bits)} of the reference")
    worst = float(np.max(np.abs(figures.inputs - reference.inputs)))
    if worst > INPUT_TOLERANCE:
        raise EnergyError(f"the inputs differ from the reference's by up to {worst * 1e6:.4f} uV, so the runs do "
                          "not share their noise and cannot be compared")
    if reference.e_vdd_pj <= 0 or reference.e_clk_edges_pj <= 0:
        raise EnergyError("the reference energy is not positive")
    printed = figures.printed()
    return {
        "energy_error_pct": 100 * abs(printed["e_bit_pj"] / reference.per_bit_pj - 1),
        "bits_differing": int(np.sum(figures.bits != reference.bits)),
        "clock_error_pct": 100 * abs(printed["e_clk_pj"] / reference.e_clk_edges_pj - 1),
    }


def failed_checks(energy_error_pct, bits_differing):
    failed = []
    if energy_error_pct > ENERGY_LIMIT_PCT:
        failed.append("energy")
    if bits_differing > BITS_LIMIT:
        failed.append("bits")
    return failed
