"""p(v) of the extracted cell with the production noise source, and its erf fit (doc/noise.rst)."""

from dataclasses import dataclass

import numpy as np

from .noise import count_ones, offset_pattern
from .numerics import CHOSEN, SETTINGS, checksum, find_balance, noise_run
from .pvfit import fit_pv
from .reference import planned_reference, production_values

STEPS = (-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0)
PER_OFFSET = 200
SEED = 4000


@dataclass
class PvRun:
    reference: dict      # the planned reference sigma and 1/f coefficient of the corner
    balance_mv: float    # noiseless balance of the cell at the middle code
    offsets: np.ndarray
    ones: np.ndarray
    trials: np.ndarray
    fit: object
    seconds: float


def measure(folder, header, netlist, vdd, corner, record):
    """Nine offsets around the noiseless balance, from -2 to +2 reference sigma, 200 cycles each, with the
    settings that passed the numerical checks, and the erf fit of the counts."""
    reference = planned_reference(record, checksum(netlist), corner)
    sigma = reference["sigma_mv"]
    balance, _ = find_balance(folder, header, netlist, SETTINGS[CHOSEN])
    pattern = offset_pattern(np.array(STEPS) * sigma, len(STEPS) * PER_OFFSET)
    values = production_values(sigma, reference["flicker_v2"], np.concatenate(([0.0], pattern)), SEED)
    bits, seconds = noise_run(folder, header, netlist, SETTINGS[CHOSEN], balance, values * 1e-3, vdd, name="pv")
    offsets, ones, trials = count_ones(bits, pattern)
    return PvRun(reference, balance, offsets, ones, trials, fit_pv(offsets, ones, trials), seconds)
