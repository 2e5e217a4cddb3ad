"""Figures from the waveforms that the benches write with wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, scale="time"):
    """A wrdata file written with wr_singlescale and wr_vecnames, as named columns; the first column is
    the scale (time, or frequency for a .noise run) and must increase."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: too few lines for a waveform")
    names = lines[0]
    if names[0] != scale or len(set(names)) != len(names):
        raise WaveformError(f"{path}: the first line must name the columns, starting with {scale}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: cannot read {' '.join(words)!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: the waveform holds nan or inf")
    # a step-control probe makes ngspice write a few time points twice, so the later copy is dropped
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        row = int(np.nonzero(step < 0)[0][0]) + 3
        raise WaveformError(f"{path}:{row}: {scale} goes back")
    data = data[np.concatenate(([True], step > 0))]
    if len(data) < 2:
        raise WaveformError(f"{path}: too few {scale} points for a waveform")
    return {name: data[:, i] for i, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name]
    except KeyError:
        raise WaveformError(f"no column {name}; found {', '.join(waves)}") from None


def crossing(time, value, level, rising=True, after=-math.inf):
    """First time after `after` that value passes level in the given sense, or None."""
    if rising:
        hit = (value[:-1] < level) & (value[1:] >= level)
    else:
        hit = (value[:-1] > level) & (value[1:] <= level)
    hit &= time[1:] > after
    indexes = np.nonzero(hit)[0]
    if not len(indexes):
        return None
    i = indexes[0]
    t0, t1, v0, v1 = time[i], time[i + 1], value[i], value[i + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def level_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"{when:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, value))


def clock_edge(waves, vdd, after):
    time, clk = column(waves, "time"), column(waves, "v(clk)")
    edge = crossing(time, clk, vdd / 2, True, after)
    if edge is None:
        raise WaveformError(f"no rising clock edge after {after:.4g} s")
    return edge


def resolve_time(waves, rising, falling, vdd, after, period):
    """Delay in seconds from the clock edge until both outputs are valid.

    The later of `rising` through 90% and `falling` through 10% of vdd is
    timed, and from there to the falling clock edge `rising` must stay at or
    above 90% and `falling` at or below 10%. A decision that is wrong,
    missing, later than half a period or not held reads as the half period.
    """
    time, clk = column(waves, "time"), column(waves, "v(clk)")
    up, down = column(waves, rising), column(waves, falling)
    edge = clock_edge(waves, vdd, after)
    fall = crossing(time, clk, vdd / 2, False, edge)
    if fall is None:
        raise WaveformError("the waveform ends before the falling clock edge")
    before = level_at(time, up, edge), level_at(time, down, edge)
    if before[0] > vdd / 2 or before[1] < vdd / 2:
        raise WaveformError(f"{rising} is at {before[0]:.3f} V and {falling} at {before[1]:.3f} V at the clock edge, "
                            "so the cycle before did not decide the opposite way")

    high, low = 0.9 * vdd, 0.1 * vdd
    half = period / 2
    risen = crossing(time, up, high, True, edge)
    fallen = crossing(time, down, low, False, edge)
    if risen is None or fallen is None:
        return half
    settled = max(risen, fallen)
    if settled - edge > half:
        return half

    # The output that sets the later crossing sits exactly on its level there, so a
    # nanovolt is allowed for the rounding of the interpolation.
    allowance = 1e-9 * vdd
    if lowest(time, up, settled, fall) < high - allowance or highest(time, down, settled, fall) > low + allowance:
        return half
    return settled - edge


def highest(time, value, start, stop):
    inside = value[(time >= start) & (time <= stop)]
    ends = [level_at(time, value, start), level_at(time, value, stop)]
    return max([*ends, *inside])


def lowest(time, value, start, stop):
    return -highest(time, -value, start, stop)


def held_percent(waves, high, low, vdd, after, hold):
    """The held levels `hold` seconds after the clock edge, as the worse percent of the swing."""
    time = column(waves, "time")
    edge = clock_edge(waves, vdd, after)
    when = edge + hold
    top = level_at(time, column(waves, high), when) / vdd
    bottom = 1 - level_at(time, column(waves, low), when) / vdd
    return 100 * min(top, bottom)


def sampled_bits(waves, vdd, first_edge_after, hold, count):
    """out sampled `hold` after each of `count` rising clock edges, with the input each bit saw."""
    time = column(waves, "time")
    clk, out = column(waves, "v(clk)"), column(waves, "v(out)")
    noise = column(waves, "v(noise)")
    bits, inputs = [], []
    edge = crossing(time, clk, vdd / 2, True, first_edge_after)
    while edge is not None and len(bits) < count and edge + hold <= time[-1]:
        level = level_at(time, out, edge + hold)
        if 0.1 * vdd < level < 0.9 * vdd:
            raise WaveformError(f"out is at {level:.3f} V {hold:.3g} s after the edge at {edge:.4g} s")
        bits.append(1 if level > vdd / 2 else 0)
        inputs.append(level_at(time, noise, edge))
        edge = crossing(time, clk, vdd / 2, True, edge + hold / 2)
    if len(bits) < count:
        raise WaveformError(f"only {len(bits)} decisions in the waveform, {count} expected")
    return np.array(bits), np.array(inputs)


def lag1_error(bits):
    """abs(R(1) - p^2), with R(1) the mean of b(k) b(k+1)."""
    bits = np.asarray(bits, dtype=float)
    if len(bits) < 2:
        raise WaveformError("lag-1 needs at least two bits")
    p = bits.mean()
    return abs(float(np.mean(bits[:-1] * bits[1:])) - p * p)
