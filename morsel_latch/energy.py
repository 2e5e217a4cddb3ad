"""Energy per bit from the supply and clock currents of the energy bench."""

from dataclasses import dataclass

import numpy as np

from .waveforms import WaveformError, column, crossing


@dataclass(frozen=True)
class Energy:
    vdd: float
    clk: float
    start: float
    stop: float
    cycles: int

    @property
    def per_bit(self):
        return self.vdd + self.clk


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


def energy_per_bit(waves, vdd, warmup, cycles, supply="i(vdd)", clock="i(vclk)"):
    """Energy per cycle from the supply and from a CMOS driver on the clock pin, in joules.

    ngspice gives the current into the positive terminal of each source, so the charge that the
    supply delivers and the charge that flows into the clock pin are both the negative of it.
    """
    time = column(waves, "time")
    supply_current, clock_current = column(waves, supply), column(waves, clock)
    start, stop = measured_window(waves, vdd, warmup, cycles)
    delivered = -charge(time, supply_current, start, stop)
    if delivered <= 0:
        raise WaveformError(f"the supply delivers {delivered:.4g} C over the window; {supply} has the wrong sign "
                            "or is not the supply current")
    into_clock = positive_charge(time, -clock_current, start, stop)
    return Energy(vdd * delivered / cycles, vdd * into_clock / cycles, start, stop, cycles)
