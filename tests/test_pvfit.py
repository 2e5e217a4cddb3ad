import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from morsel_latch.pvfit import FitError, fit_pv, probability, read_counts
from morsel_latch.reference import (PLANNED, ReferenceError, octaves, production_values, read_reference_sigma,
                                    write_reference_sigma)

OFFSETS = np.array([-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0])


def draw(u, sigma, trials=400, seed=3, offsets=OFFSETS):
    generator = np.random.default_rng(seed)
    return generator.binomial(trials, probability(offsets, u, sigma)), np.full(len(offsets), trials)


@pytest.mark.parametrize("u, sigma", [(0.3, 1.0), (-0.3, 1.0), (0.2, 0.6), (-0.2, 1.6)])
def test_fit_recovers_u_and_sigma_within_their_errors(u, sigma):
    ones, trials = draw(u, sigma)
    fit = fit_pv(OFFSETS, ones, trials)
    assert abs(fit.u - u) < 3 * fit.u_error
    assert abs(fit.sigma - sigma) < 3 * fit.sigma_error
    assert fit.u_error < 0.1 and fit.sigma_error < 0.2 * sigma


def test_exact_probabilities_give_the_parameters():
    trials = np.full(len(OFFSETS), 1e6)
    fit = fit_pv(OFFSETS, probability(OFFSETS, 0.25, 0.8) * 1e6, trials)
    assert fit.u == pytest.approx(0.25, abs=1e-4)
    assert fit.sigma == pytest.approx(0.8, rel=1e-4)


def test_the_larger_sigma_reads_larger_in_either_order():
    narrow, wide = draw(0.0, 0.7, seed=5), draw(0.0, 1.4, seed=6)
    first, second = fit_pv(OFFSETS, *narrow), fit_pv(OFFSETS, *wide)
    assert first.sigma < second.sigma
    assert fit_pv(OFFSETS[::-1], narrow[0][::-1], narrow[1]).sigma == pytest.approx(first.sigma, rel=1e-6)


def test_standard_error_follows_the_spread_of_repeated_draws():
    fits = [fit_pv(OFFSETS, *draw(0.0, 1.0, trials=200, seed=seed)) for seed in range(60)]
    spread = np.std([fit.sigma for fit in fits])
    assert np.mean([fit.sigma_error for fit in fits]) == pytest.approx(spread, rel=0.3)


@pytest.mark.parametrize("offsets, ones, trials, message", [
    (OFFSETS, np.zeros(9), np.full(9, 100), "all ones or all zeros"),
    (OFFSETS, np.where(OFFSETS < 0, 0, 100), np.full(9, 100), "all ones or all zeros"),
    ([0.0], [50], [100], "too few"),
    ([-1.0, 0.0], [10, 50], [100, 100], "too few"),
    ([-1.0, np.nan, 1.0], [10, 50, 90], [100, 100, 100], "nan"),
    ([-1.0, 0.0, 1.0], [10, np.nan, 90], [100, 100, 100], "nan"),
    ([-1.0, 0.0, 1.0], [10, 150, 90], [100, 100, 100], "0 <= ones <= trials"),
    ([-1.0, 0.0, 0.0], [10, 50, 90], [100, 100, 100], "share an offset"),
    ([-1.0, 0.0, 1.0], [10, 50], [100, 100, 100], "one length"),
])
def test_bad_counts_fail(offsets, ones, trials, message):
    with pytest.raises(FitError, match=message):
        fit_pv(offsets, ones, trials)


def test_counts_file(tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text("# offset ones trials\n-1 10 100\n0 50 100\n1 90 100\n")
    offsets, ones, trials = read_counts(path)
    assert offsets == [-1.0, 0.0, 1.0] and ones == [10.0, 50.0, 90.0]
    with pytest.raises(FitError, match="no counts file"):
        read_counts(tmp_path / "absent.txt")
    path.write_text("-1 10 100\n0 fifty 100\n")
    with pytest.raises(FitError, match="cannot read"):
        read_counts(path)
    path.write_text("-1 10\n")
    with pytest.raises(FitError, match="three values"):
        read_counts(path)


def result(corner, way, sigma, sha="ab"):
    return {"corner": corner, "way": way, "netlist_sha256": sha, "sigma_mv": sigma, "sigma_error_mv": 0.1,
            "u_mv": 0.0, "u_error_mv": 0.05, "flicker_v2": 5e-10, "trials": [80] * 9}


def test_reference_record_round_trip(tmp_path):
    path = tmp_path / "reference_sigma.txt"
    write_reference_sigma(path, [result("tt", "gated_reset", 2.1), result("ff_hot", "stationary", 3.0)], "a test")
    sha, rows = read_reference_sigma(path)
    assert sha == "ab"
    assert rows[("tt", "gated_reset")]["sigma_mv"] == 2.1 and rows[("tt", "gated_reset")]["cycles"] == 720
    with pytest.raises(ReferenceError, match="more than one netlist"):
        write_reference_sigma(path, [result("tt", "gated", 2.0), result("tt", "stationary", 2.0, "cd")], "a test")
    with pytest.raises(ReferenceError, match="no result"):
        write_reference_sigma(path, [], "a test")


@pytest.mark.parametrize("body, message", [
    ("netlist_sha256 ab\ncorner way sigma_mv sigma_error_mv u_mv u_error_mv flicker_v2 cycles\n"
     "tt gated 2.0 0.1 0 0.1 5e-10\n", "cannot read"),
    ("netlist_sha256 ab\ncorner way sigma_mv sigma_error_mv u_mv u_error_mv flicker_v2 cycles\n"
     "tt gated -2.0 0.1 0 0.1 5e-10 720\n", "positive"),
    ("netlist_sha256 ab\ncorner way sigma_mv sigma_error_mv u_mv u_error_mv flicker_v2 cycles\n"
     "tt gated 2.0 0.1 0 0.1 5e-10 720\ntt gated 2.1 0.1 0 0.1 5e-10 720\n", "twice"),
    ("corner way sigma_mv sigma_error_mv u_mv u_error_mv flicker_v2 cycles\n"
     "tt gated 2.0 0.1 0 0.1 5e-10 720\n", "missing"),
])
def test_garbled_reference_record_fails(tmp_path, body, message):
    path = tmp_path / "reference_sigma.txt"
    path.write_text(body)
    with pytest.raises(ReferenceError, match=message):
        read_reference_sigma(path)
    with pytest.raises(ReferenceError, match="no reference sigma record"):
        read_reference_sigma(tmp_path / "absent.txt")


def test_production_source_is_white_plus_octaves():
    pattern = np.zeros(4096)
    white = production_values(2.0, 0.0, pattern, seed=1)
    assert np.std(white) == pytest.approx(2.0, rel=0.05)
    lag1 = np.corrcoef(white[:-1], white[1:])[0, 1]
    assert abs(lag1) < 0.05
    # a 1/f coefficient of 1e-6 V^2 gives each octave 1e-6 ln 2 V^2, that is 0.83 mV rms
    flicker = production_values(1e-9, 1e-6, pattern, seed=2)
    assert octaves(4096) == [2 ** k for k in range(12)]
    assert np.var(flicker) == pytest.approx(12 * 1e-6 * math.log(2) * 1e6, rel=0.5)
    assert np.corrcoef(flicker[:-1], flicker[1:])[0, 1] > 0.5
    with pytest.raises(ReferenceError):
        production_values(0.0, 1e-10, pattern, seed=1)


RECORD = Path(__file__).parent / "cases" / "noise" / "reference_sigma.txt"
ROOT = Path(__file__).resolve().parent.parent


def hand_sigma(corner):
    """sigma of study/noise_hand.py for the chosen cell, with the kit's pmos noise factor on the kT/C part."""
    done = subprocess.run([sys.executable, "study/noise_hand.py", "u1", "--corner", corner, "--fnto"], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    match = re.search(r"sigma (\S+) mV", done.stdout)
    assert done.returncode == 0 and match, done.stdout + done.stderr
    return float(match.group(1))


def test_reference_sigma_against_the_hand_calculation_at_tt():
    """The reference bench as planned (gated sources with the noise of reset) against kT/C plus integration
    noise by hand, at tt. The hand value takes the integration gain at one point and gamma = 1, so it is
    good to tens of percent; the bounds still catch a factor of 2 either way."""
    _, rows = read_reference_sigma(RECORD)
    ratio = rows[("tt", PLANNED)]["sigma_mv"] / hand_sigma("tt")
    assert 0.6 < ratio < 1.6, ratio
