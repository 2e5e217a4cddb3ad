"""The behavioural model of the trng cell and its twin of the trim controller (morsel_latch/behave.py)."""

from pathlib import Path

import numpy as np
import pytest

from morsel_latch import behave
from morsel_latch import trimloop as tl

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return tl.compile_rtl(tmp_path_factory.mktemp("twin"), rtl=ROOT / "rtl")


@pytest.fixture(scope="module")
def latch():
    return tl.Latch.of(tl.read_sweep()["tt"])


def rtl_and_twin(vvp, latch, disturbance, folder, start=None):
    trace = tl.run(vvp, latch, disturbance, folder, load=start)
    flips = np.rint(1000 * latch.flips).astype(np.int64)
    return trace, behave.drive(flips, disturbance, start)


@pytest.mark.parametrize("start", [None, (7, 27)])
def test_the_twin_follows_the_rtl_bit_for_bit(tmp_path, vvp, latch, start):
    """From reset through the search, or from a load, with a drift that takes the balance across a carry."""
    if start is None:
        offset, drift = latch.offset_at(7, 9, towards=0.5), 0.0
    else:
        offset, drift = latch.offset_at(7, 27, towards=0.5), 0.0006
    disturbance = latch.stream(tl.search_cycles() + 12000, offset, drift, seed=21)
    trace, (bits, ready, coarse, fine) = rtl_and_twin(vvp, latch, disturbance, tmp_path, start)
    assert np.array_equal(trace.bit, bits)
    assert np.array_equal(trace.ready, ready)
    assert np.array_equal(trace.coarse, coarse) and np.array_equal(trace.fine, fine)
    if start is not None:
        assert set(coarse) == {7, 8}, "the drift should carry once"


def test_a_changed_twin_differs_from_the_rtl(tmp_path, vvp, latch):
    """The comparison sees a twin whose dead band differs from the RTL's."""
    disturbance = latch.stream(4000, latch.offset_at(7, 9, towards=0.5), seed=22)
    trace = tl.run(vvp, latch, disturbance, tmp_path, load=(7, 9))
    flips = np.rint(1000 * latch.flips).astype(np.int64)
    bits, ready, coarse, fine = behave.drive(flips, disturbance, (7, 9), {"DEAD": 0})
    assert not np.array_equal(trace.fine, fine)


def test_the_model_with_no_noise_gives_runs_of_a_window(latch):
    model = behave.Model(tl.Latch(latch.flips, 0.0), latch.offset_at(7, 9, towards=0.5), 0.0)
    bits, ready, _ = model.run(2000, seed=1, start=(7, 9))
    kept = behave.after_ready(bits, ready, 1000)
    assert tl.lag1_error(kept) > 0.15


def test_the_model_holds_p_with_noise(latch):
    model = behave.Model(latch, latch.offset_at(7, 9, towards=0.3), 1e-10)
    bits, ready, _ = model.run(tl.search_cycles() + 20000, seed=2)
    kept = behave.after_ready(bits, ready, 20000)
    assert abs(kept.mean() - 0.5) < 0.01 and tl.lag1_error(kept) < 0.02


@pytest.mark.parametrize("bad", [dict(cycles=0), dict(flicker=-1.0)])
def test_bad_model_input_fails(latch, bad):
    model = behave.Model(latch, 0.0, bad.get("flicker", 0.0))
    with pytest.raises(tl.LoopError):
        model.run(bad.get("cycles", 10), seed=1)


def test_a_stream_without_ready_fails():
    with pytest.raises(tl.LoopError):
        behave.after_ready(np.ones(100, dtype=int), np.zeros(100, dtype=int), 10)
    with pytest.raises(tl.LoopError):
        behave.after_ready(np.ones(100, dtype=int), np.r_[np.zeros(50), np.ones(50)].astype(int), 60)


def test_a_model_without_noise_fails_the_fips_tests(latch):
    from morsel_latch import fips
    model = behave.Model(tl.Latch(latch.flips, 0.0), latch.offset_at(7, 9, towards=0.5), 0.0)
    bits, ready, _ = model.run(fips.BLOCK + 100, seed=3, start=(7, 19))
    result = fips.judge(behave.after_ready(bits, ready, fips.BLOCK))
    assert not result.passed
    assert not result.verdicts["runs"]
