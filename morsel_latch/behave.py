"""Behavioural model of the trng cell with its trim loop, for streams of any length (doc/statistics.rst).

Decision k is a 1 when the input-referred noise of that cycle is above the balance point of the code on the pins,
as in morsel_latch/trimloop.py, with three parts of noise: white of the fitted sigma, a 1/f part built from held
sequences at octave-spaced periods, and the memory of the previous bit. The trim loop is a Python twin of
rtl/trim_ctl.v, which tests/test_behave.py compares with the RTL bit for bit.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .reference import octaves
from .trimloop import DESIGN, LEVELS, Latch, LoopError, level_of

COARSE, FINE, TRACK = 0, 1, 2
SEARCH_LEVEL = 8


class Controller:
    """rtl/trim_ctl.v cycle by cycle: decide() is the code and ready the cell sees, clock() its falling edge."""

    def __init__(self, parameters=None):
        self.parameters = dict(DESIGN, **(parameters or {}))
        self.reset()

    def reset(self):
        self.state, self.coarse, self.level, self.trial = COARSE, 8, SEARCH_LEVEL, 3
        self.seen = self.ones = 0
        self.ready = 0

    def load(self, coarse, fine):
        self.state, self.coarse, self.level = TRACK, coarse, level_of(fine)
        self.seen = self.ones = 0
        self.ready = 0

    def window(self):
        chosen = self.parameters
        if self.state == COARSE:
            return 2 ** chosen["COARSE_LOG"]
        if self.state == FINE:
            return 2 ** (chosen["FINE_LOG"] + chosen["FINE_GROW"] * (5 - self.trial))
        return 2 ** chosen["TRACK_LOG"]

    def search_fine(self):
        self.state, self.trial, self.level, self.ready = FINE, 5, 32, 0

    def clock(self, bit):
        window = self.window()
        total = self.ones + bit
        if self.seen != window - 1:
            self.seen, self.ones = self.seen + 1, total
            return
        self.seen = self.ones = 0
        many = 2 * total > window
        if self.state == COARSE:
            if many:
                self.coarse &= ~(1 << self.trial)
            if self.trial == 0:
                self.state, self.trial, self.level = FINE, 5, 32
            else:
                self.coarse |= 1 << (self.trial - 1)
                self.trial -= 1
        elif self.state == FINE:
            if many:
                self.level &= ~(1 << self.trial)
            if self.trial == 0:
                self.state, self.ready = TRACK, 1
            else:
                self.level |= 1 << (self.trial - 1)
                self.trial -= 1
        else:
            half, dead = 2 ** self.parameters["TRACK_LOG"] // 2, self.parameters["DEAD"]
            up, down = total < half - dead, total > half + dead
            if (up and self.level == LEVELS - 1) or (down and self.level == 0):
                if self.coarse == (15 if up else 0):
                    self.ready = 0
                else:
                    self.coarse += 1 if up else -1
                    self.search_fine()
            else:
                self.level += 1 if up else -1 if down else 0
                self.ready = 1


@dataclass
class Model:
    latch: Latch           # balance point of every code, mV, and the white sigma
    offset_mv: float       # the sample's offset, added to every balance point
    flicker_v2: float      # 1/f coefficient K of the input-referred noise, V^2
    memory_mv: float = 0.0 # balance shift after a 1 against after a 0

    def run(self, cycles, seed, start=None, controller=None):
        """bits, ready, coarse and fine code of every cycle; from reset, or loaded with start (coarse, fine)."""
        if cycles <= 0:
            raise LoopError(f"{cycles} cycles")
        if self.latch.sigma_mv < 0 or self.flicker_v2 < 0:
            raise LoopError("a noise part is negative")
        generator = np.random.default_rng(seed)
        noise = generator.standard_normal(cycles) * self.latch.sigma_mv
        octave_mv = math.sqrt(self.flicker_v2 * math.log(2)) * 1e3
        for hold in octaves(cycles):
            noise += np.repeat(generator.normal(0.0, octave_mv, -(-cycles // hold)), hold)[:cycles]
        loop = controller or Controller()
        if start is not None:
            loop.load(*start)
        bits = np.zeros(cycles, dtype=np.int64)
        ready = np.zeros(cycles, dtype=np.int64)
        codes = np.zeros((cycles, 2), dtype=np.int64)
        previous = 0
        for k in range(cycles):
            balance = self.latch.flips[loop.coarse, loop.level] + self.offset_mv
            # the memory moves the flip point half its size each way
            balance += self.memory_mv * (0.5 if previous else -0.5)
            bit = int(noise[k] > balance)
            bits[k], ready[k] = bit, loop.ready
            codes[k] = loop.coarse, loop.level - LEVELS // 2
            loop.clock(bit)
            previous = bit
        return bits, ready, codes


def after_ready(bits, ready, count):
    """count bits decided with ready high, from the first cycle where ready rose."""
    rises = np.nonzero((ready[1:] == 1) & (ready[:-1] == 0))[0]
    if len(rises) == 0:
        raise LoopError("ready never rose")
    start = rises[0] + 1
    kept = bits[start:][ready[start:] == 1]
    if len(kept) < count:
        raise LoopError(f"only {len(kept)} bits with ready high, {count} needed")
    return kept[:count]


def drive(flips_uv, disturbance_uv, start=None, parameters=None):
    """The twin on the integer files of the Icarus testbench (rtl/trim_ctl_tb.v): bits, ready, coarse and fine code
    of every cycle, as the testbench traces them."""
    loop = Controller(parameters)
    if start is not None:
        loop.load(*start)
    flips = np.asarray(flips_uv).reshape(16, LEVELS)
    rows = []
    for value in disturbance_uv:
        bit = int(value > flips[loop.coarse, loop.level])
        rows.append((bit, loop.ready, loop.coarse, loop.level - LEVELS // 2))
        loop.clock(bit)
    table = np.asarray(rows, dtype=np.int64)
    return table[:, 0], table[:, 1], table[:, 2], table[:, 3]


def read_memory(path, netlist_sha256):
    """Memory of the previous bit per corner (mV) from a record of this netlist."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no memory record at {path}")
    sha, header, rows = None, False, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "netlist_sha256" and len(words) == 2:
            sha = words[1]
        elif words == ["corner", "memory_mv"]:
            header = True
        elif header and len(words) == 2 and words[0] not in rows:
            try:
                value = float(words[1])
            except ValueError:
                raise LoopError(f"{path}:{number}: cannot read {line.strip()!r}") from None
            if not math.isfinite(value):
                raise LoopError(f"{path}:{number}: the memory is not a number")
            rows[words[0]] = value
        else:
            raise LoopError(f"{path}:{number}: cannot read {line.strip()!r}")
    if sha is None or not header or not rows:
        raise LoopError(f"{path}: the netlist_sha256 line, the header or the rows are missing")
    if sha != netlist_sha256:
        raise LoopError(f"{path} is of netlist {sha[:12]}, not of {netlist_sha256[:12]}")
    return rows


def balance_code(latch, offset_mv):
    """The code just below the balance at zero input: the highest code of the lowest coarse code whose flip point,
    offset added, still lies above zero."""
    for coarse in range(16):
        above = [level for level in range(LEVELS) if latch.flips[coarse, level] + offset_mv > 0]
        below = [level for level in range(LEVELS) if latch.flips[coarse, level] + offset_mv <= 0]
        if above and below:
            return coarse, max(above) - LEVELS // 2
    raise LoopError("the balance lies outside the trim range of the model")
