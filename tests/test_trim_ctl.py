"""The trim controller RTL (rtl/trim_ctl.v) in Icarus against the latch model of morsel_latch/trimloop.py
(doc/trim_controller.rst)."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import binom, norm

from morsel_latch import trimloop as tl

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "trim_ctl"
ONE_BIT = {"COARSE_LOG": 0, "FINE_LOG": 0, "FINE_GROW": 0}
SEARCH = tl.search_cycles()
TRACK = 2 ** tl.DESIGN["TRACK_LOG"]


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("trim_ctl")


@pytest.fixture(scope="module")
def vvp(build):
    return tl.compile_rtl(build, rtl=ROOT / "rtl")


@pytest.fixture(scope="module")
def records():
    return tl.read_sweep()


def nominal(records, corner="tt"):
    return tl.Latch.of(records[corner])


def mean_step(latch):
    """Mean fine step of the latch (mV)."""
    return float(latch.flips[0, 0] - latch.flips[0, -1]) / (tl.LEVELS - 1)


def after(trace, cycle):
    """The first 2000 bits with ready high at or after cycle."""
    return tl.stretch(trace, cycle)


# ----------------------------------------------------------------------------- the model and its records

def test_the_model_decides_by_the_flip_point_of_its_code(records):
    """Noise above the flip point plus the offset gives a 1, at the rate Phi(-(flip + offset) / sigma)."""
    latch = nominal(records)
    offset = 0.7
    disturbance = latch.stream(200000, offset, seed=5)
    flip = latch.flip(7, 9)
    found = np.mean(disturbance > 1000 * flip)
    assert found == pytest.approx(norm.cdf(-(flip + offset) / latch.sigma_mv), abs=0.004)
    assert latch.p_one(7, 9, offset) == pytest.approx(norm.cdf(-(flip + offset) / latch.sigma_mv))


def test_a_higher_code_gives_more_ones(records):
    latch = nominal(records)
    offset = latch.offset_at(7, 9)
    assert latch.p_one(7, 8, offset) < 0.5 < latch.p_one(7, 10, offset)
    assert latch.p_one(6, 9, offset) < 0.5 < latch.p_one(8, 9, offset)


def test_a_sample_fine_bank_is_the_sum_of_its_bits(records):
    record = records["tt"]
    flips = record.samples[3]
    fine = tl.sample_fine(flips)
    zero, one, two = flips[0], flips[1], flips[2]
    assert fine[tl.level_of(0)] == 0
    assert fine[tl.level_of(3)] == pytest.approx((one - zero) + (two - zero))
    assert fine[tl.level_of(-32)] == pytest.approx(flips[-1] - zero)


def test_the_drift_moves_the_balance_up_the_codes(records):
    latch = nominal(records)
    disturbance = latch.stream(3, 0.0, drift_mv=0.5, seed=1)
    quiet = latch.stream(3, 0.0, drift_mv=0.0, seed=1)
    assert list(quiet - disturbance) == [0, 500, 1000]


def garble(tmp_path, old, new):
    text = tl.SWEEP.read_text()
    assert old in text
    path = tmp_path / "sweep.txt"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    ("corner ss_cold", "corner_x ss_cold"),
    ("coarse_flip_mv 116.299", "coarse_flip_mv"),
    ("fine_flip_mv 24.6021", "fine_flip_mv abc"),
    (" flips_mv ", " "),
    ("corner ff_hot sigma_mv 3.3123", "corner ff_hot sigma_mv -3.3"),
])
def test_a_garbled_sweep_record_fails(tmp_path, old, new):
    with pytest.raises(tl.LoopError):
        tl.read_sweep(garble(tmp_path, old, new))


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(tl.LoopError):
        tl.read_sweep(tmp_path / "none.txt")
    with pytest.raises(tl.LoopError):
        tl.read_offset_sigma(tmp_path / "none.txt")


def test_the_offset_sigma_is_read_per_corner():
    sigmas = tl.read_offset_sigma()
    assert set(sigmas) == set(tl.CORNERS) and all(value > 0 for value in sigmas.values())


@pytest.mark.parametrize("text, cycles", [("0 1 0 8 0\n1 1 0 8\n", 2), ("0 1 0 8 0\n2 1 0 8 0\n", 2),
                                          ("0 1 0 8 0\n", 2), ("0 x 0 8 0\n", 1)])
def test_a_garbled_or_short_trace_fails(tmp_path, text, cycles):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(tl.LoopError):
        tl.read_trace(path, cycles)


def test_a_missing_stream_or_a_broken_build_fails(tmp_path, vvp, records):
    latch = nominal(records)
    with pytest.raises(tl.LoopError):
        tl.run(vvp, latch, np.zeros(0, dtype=np.int64), tmp_path / "empty")
    with pytest.raises(tl.LoopError):
        tl.compile_rtl(tmp_path / "none", rtl=tmp_path)
    with pytest.raises(tl.LoopError):
        tl.compile_rtl(tmp_path / "none", {"WINDOW": 3})


@pytest.mark.parametrize("flips, stream", [(1023, 5), (1024, 4)])
def test_the_testbench_stops_on_a_short_file(tmp_path, vvp, flips, stream):
    (tmp_path / "flips.txt").write_text("0\n" * flips)
    (tmp_path / "stream.txt").write_text("1\n" * stream)
    result = subprocess.run(["vvp", "-n", str(vvp), "+flips=flips.txt", "+stream=stream.txt", "+trace=trace.txt",
                             "+cycles=5"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert "error" in result.stdout and "done" not in result.stdout


def test_a_short_run_gives_no_stretch(tmp_path, vvp, records):
    latch = nominal(records)
    trace = tl.run(vvp, latch, latch.stream(SEARCH + 100, latch.offset_at(7, 9), seed=2), tmp_path / "short")
    with pytest.raises(tl.LoopError):
        after(trace, SEARCH)


def test_the_model_runs_the_rtl_defaults():
    """DESIGN of morsel_latch/trimloop.py names the windows that rtl/trim_ctl.v has by default."""
    text = (ROOT / "rtl" / "trim_ctl.v").read_text()
    found = dict(re.findall(r"parameter (\w+) = (\d+)", text))
    assert {key: int(value) for key, value in found.items()} == tl.DESIGN


def test_the_rtl_synthesises_to_flip_flops_only():
    """yosys generic synthesis: every register is a flip-flop on the falling edge, and no latch is inferred."""
    result = subprocess.run(["yosys", "-p", f"read_verilog {ROOT / 'rtl' / 'trim_ctl.v'}; synth -top trim_ctl; stat"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    cells = dict((name, int(count)) for count, name in re.findall(r"^\s+(\d+)\s+(\$_\w+)", result.stdout, re.M))
    flops = {name: count for name, count in cells.items() if "DFF" in name}
    assert flops and all("_N" in name for name in flops), flops
    assert not [name for name in cells if "LATCH" in name]


# ----------------------------------------------------------------------------- figures

def test_p_and_lag1_of_known_bits():
    assert tl.p_error([1, 1, 1, 0]) == pytest.approx(0.25)
    # R(1) of 1 1 0 0 is 1/3, p^2 is 1/4
    assert tl.lag1_error([1, 1, 0, 0]) == pytest.approx(1 / 3 - 1 / 4)
    assert tl.lag1_error([1, 0, 1, 0]) == pytest.approx(0.25)
    with pytest.raises(tl.LoopError):
        tl.p_error([1])


def case(index, p, lag1):
    return tl.Case("tt", index, 0.0, p, lag1, (7, 0), 0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_case_is_the_greatest_in_either_order(order):
    cases = [case(1, 0.01, 0.04), case(2, 0.03, 0.02)][::order]
    assert tl.worst(cases, "p_error").index == 2
    assert tl.worst(cases, "lag1_error").index == 1
    with pytest.raises(tl.LoopError):
        tl.worst([], "p_error")


# ----------------------------------------------------------------------------- reset, load and the search

def test_ready_is_low_through_the_power_up_search(tmp_path, vvp, records):
    latch = nominal(records)
    offset = latch.offset_at(7, 9, towards=0.5)
    trace = tl.run(vvp, latch, latch.stream(SEARCH + 400, offset, seed=3), tmp_path / "reset")
    assert not trace.ready[:SEARCH].any()
    assert tl.rises(trace) == [SEARCH]
    # the balance lies halfway between fine codes 9 and 10 of coarse 7, or between the codes of another coarse
    # code that reach it; the landed code's flip point is within one fine step of it
    landing = latch.flip(int(trace.coarse[SEARCH]), int(trace.fine[SEARCH])) + offset
    assert abs(landing) <= np.max(np.diff(-latch.flips, axis=1))


def test_trim_cb_is_the_complement_and_the_fine_code_twos_complement(tmp_path, vvp, records):
    """The testbench stops with an error line if trim_cb is ever not ~trim_c; the fine code reads signed."""
    latch = nominal(records)
    trace = tl.run(vvp, latch, latch.stream(64, latch.offset_at(3, -20), seed=4), tmp_path / "signs", load=(3, -20))
    assert trace.coarse[0] == 3 and trace.fine[0] == -20


@pytest.mark.parametrize("code", [(5, -17), (12, 20)])
def test_load_starts_the_loop_with_ready_high_after_one_window(tmp_path, vvp, records, code):
    latch = nominal(records)
    offset = latch.offset_at(*code, towards=0.5)
    trace = tl.run(vvp, latch, latch.stream(10 * TRACK, offset, seed=6), tmp_path / "load", load=code)
    assert (trace.coarse[0], trace.fine[0]) == code
    assert not trace.ready[:TRACK].any() and trace.ready[TRACK]
    assert set(trace.coarse) == {code[0]}
    assert max(abs(trace.fine - code[1])) <= 2


def landed(tmp_path, parameters, records, corner="tt"):
    """Landing codes of the power-up search on the nominal latch, for 40 offsets."""
    vvp = tl.compile_rtl(tmp_path / "build", parameters, rtl=ROOT / "rtl")
    latch = nominal(records, corner)
    rng = np.random.default_rng(7)
    cycles = tl.search_cycles(parameters) + 1
    results = []
    for index in range(40):
        coarse = int(rng.integers(1, 15))
        offset = latch.offset_at(coarse, int(rng.integers(-24, 24)), towards=float(rng.random()))
        trace = tl.run(vvp, latch, latch.stream(cycles, offset, seed=100 + index), tmp_path / f"s{index}")
        code = (int(trace.coarse[-1]), int(trace.fine[-1]))
        results.append(abs(latch.p_one(*code, offset) - 0.5))
    return results


def test_the_counting_search_lands_next_to_the_balance(tmp_path, records):
    """The search ends on one of the two codes around the balance, so its p is within Phi(step / sigma) of 0.5:
    0.14 for the largest nominal step at tt (0.36 sigma)."""
    latch = nominal(records)
    bound = norm.cdf(np.max(np.diff(-latch.flips, axis=1)) / latch.sigma_mv) - 0.5
    assert max(landed(tmp_path, None, records)) <= bound + 1e-9


def test_a_one_bit_search_lands_far_from_the_balance(tmp_path, records):
    """Finding 7: a search of one bit a step ends sigma/2 to sigma from the balance, abs(p - 0.5) of 0.19 to 0.34."""
    assert max(landed(tmp_path, ONE_BIT, records)) > 0.19


@pytest.mark.xfail(strict=True, reason="listed miss: the tracking loop (8-bit window) pulls a one-bit search's "
                   "landing to the balance within a few windows, so over the first 2000 bits with ready high the "
                   "worst of the 120 cases reads 0.0265 (ss_cold case 4) and the 0.05 bound is not missed; the "
                   "landing itself misses it (test_a_one_bit_search_lands_far_from_the_balance) "
                   "(doc/trim_controller.rst)")
def test_a_one_bit_search_misses_the_bound_over_the_loop(tmp_path, records):
    vvp = tl.compile_rtl(tmp_path / "build", ONE_BIT, rtl=ROOT / "rtl")
    sigmas = tl.read_offset_sigma()
    worst = 0.0
    for corner, index, latch, offset in tl.cases(records, sigmas):
        result = tl.run_case(vvp, corner, index, latch, offset, tmp_path / f"{corner}_{index}", ONE_BIT)
        worst = max(worst, result.p_error)
    assert worst > 0.05


# ----------------------------------------------------------------------------- carries and saturation

def drift_per_bit(latch):
    """Half a mean fine step every 1000 bits."""
    return mean_step(latch) / 2000


def transition(tmp_path, vvp, latch, coarse, up, seed):
    """Start 4 fine steps inside the end of the fine bank at coarse, drift across the carry; the trace, the cycle
    of the carry and the coarse code after it."""
    fine = 27 if up else -31
    offset = latch.offset_at(coarse, fine, towards=0.5)
    drift = drift_per_bit(latch) * (1 if up else -1)
    cycles = 8000 + SEARCH + tl.STRETCH + 2000
    trace = tl.run(vvp, latch, latch.stream(cycles, offset, drift, seed=seed), tmp_path, load=(coarse, fine))
    moved = np.nonzero(trace.coarse != coarse)[0]
    if len(moved) == 0:
        raise tl.LoopError(f"coarse {coarse}: no carry in {cycles} cycles")
    return trace, int(moved[0]), int(trace.coarse[moved[0]])


TRANSITIONS = [(corner, coarse, up) for corner in tl.CORNERS for coarse in range(15) for up in (True, False)]


@pytest.mark.parametrize("corner, coarse, up", TRANSITIONS,
                         ids=[f"{c}-{k}{'up' if u else 'down'}" for c, k, u in TRANSITIONS])
def test_a_drift_across_every_coarse_transition_keeps_p(tmp_path, vvp, records, corner, coarse, up):
    """Up: from coarse code k to k+1; down: from k+1 to k. The 2000 bits with ready high after the carry hold p
    within 0.02 of 0.5."""
    latch = nominal(records, corner)
    start = coarse if up else coarse + 1
    seed = 1000 * tl.CORNERS.index(corner) + 2 * coarse + up
    trace, cycle, now = transition(tmp_path, vvp, latch, start, up, seed)
    assert now == (coarse + 1 if up else coarse)
    assert tl.p_error(after(trace, cycle)) <= 0.02


@pytest.mark.parametrize("up", [True, False])
def test_a_drift_past_the_end_saturates_and_keeps_the_code(tmp_path, vvp, records, up):
    latch = nominal(records)
    end = (15, 31) if up else (0, -32)
    fine = 27 if up else -28
    offset = latch.offset_at(end[0], fine, towards=0.5)
    # 8 fine steps in 4000 bits: the balance leaves the bank after about 2000 bits and ends 4 steps outside
    drift = mean_step(latch) / 500 * (1 if up else -1)
    trace = tl.run(vvp, latch, latch.stream(6000, offset, drift, seed=8), tmp_path, load=(end[0], fine))
    tail = slice(5000, 6000)
    assert set(trace.coarse) == {end[0]}
    assert set(trace.fine[tail]) == {end[1]}
    assert not trace.ready[tail].any()


def inside_the_end(tmp_path, vvp, records, up):
    """Balance 0.3 of a fine step inside the end code, loaded at that code, 20000 cycles."""
    latch = nominal(records)
    if up:
        offset = latch.offset_at(15, 30, towards=0.7)
        load = (15, 31)
    else:
        offset = latch.offset_at(0, -32, towards=0.3)
        load = (0, -32)
    return tl.run(vvp, latch, latch.stream(20000, offset, seed=9), tmp_path, load=load)


@pytest.mark.parametrize("up", [True, False])
def test_a_balance_just_inside_an_end_code_is_not_saturated(tmp_path, vvp, records, up):
    """Finding R5: ready stays high in at least 90% of the cycles."""
    trace = inside_the_end(tmp_path, vvp, records, up)
    assert np.mean(trace.ready[TRACK:]) >= 0.9


@pytest.mark.xfail(strict=True, reason="listed miss: with the balance 0.3 of a fine step inside the end code the "
                   "loop cannot step past the end, so it spends more time on the end code, and p of the bits with "
                   "ready high reads 0.021 off 0.5 at the top end and 0.027 at the bottom end at tt, inside the "
                   "specification's 0.05 and outside the own 0.02 (doc/trim_controller.rst)")
@pytest.mark.parametrize("up", [True, False])
def test_a_balance_just_inside_an_end_code_holds_p_within_the_budget(tmp_path, vvp, records, up):
    trace = inside_the_end(tmp_path, vvp, records, up)
    kept = trace.bit[TRACK:][trace.ready[TRACK:] == 1]
    assert tl.p_error(kept) <= 0.02


# ----------------------------------------------------------------------------- the loop without noise, dither

def test_a_noise_free_latch_gives_runs_of_a_window_and_fails_lag1(tmp_path, vvp, records):
    record = records["tt"]
    latch = tl.Latch.of(record, sigma_mv=0.0)
    offset = latch.offset_at(7, 9, towards=0.5)
    trace = tl.run(vvp, latch, latch.stream(SEARCH + 4000, offset, seed=10), tmp_path)
    bits = after(trace, SEARCH)
    edges = np.nonzero(np.diff(bits))[0]
    runs = np.diff(edges)
    assert np.median(runs) == TRACK
    assert tl.lag1_error(bits) > 0.05


def synthetic(step_sigma, sigma=1.0):
    """A latch whose flip points fall by step_sigma sigma a fine code, the same at every coarse code."""
    levels = np.arange(tl.LEVELS)
    flips = np.tile(-(levels - 31.5) * step_sigma * sigma, (16, 1))
    return tl.Latch(flips, sigma)


def test_dither_between_two_codes_matches_the_hand_calculation(tmp_path, vvp):
    """Balance halfway between two codes 3 sigma apart: p_a = Phi(-1.5), p_b = Phi(1.5). The loop moves only
    between the two codes, so p = 0.5, and within a window neighbouring bits share their code:
    R(1) - p^2 = ((p_b - p_a) / 2)^2 (1 - 2 c / W), with c the fraction of window edges where the code changes,
    1 less the chance that a window stays (P(Binomial(W, p_a) >= W/2 - dead band))."""
    latch = synthetic(3.0)
    p_a, p_b = norm.cdf(-1.5), norm.cdf(1.5)
    stay = binom.sf(TRACK // 2 - tl.DESIGN["DEAD"] - 1, TRACK, p_a)
    hand = ((p_b - p_a) / 2) ** 2 * (1 - 2 * (1 - stay) / TRACK)
    # worked for W = 8, dead band 1: stay 0.0143, hand 0.1414 against 0.1877 without the window edges
    assert hand == pytest.approx(0.1414, abs=0.0005)
    trace = tl.run(vvp, latch, latch.stream(80000, 0.0, seed=11), tmp_path, load=(7, -1))
    assert np.mean(np.isin(trace.fine, (-1, 0))) >= 0.999
    bits = trace.bit[TRACK:]
    assert tl.p_error(bits) <= 0.005
    assert abs(np.mean(bits[:-1] * bits[1:]) - np.mean(bits) ** 2) == pytest.approx(hand, abs=0.005)


# ----------------------------------------------------------------------------- the 120 behavioural cases

def listed_misses():
    path = CASE / "misses.txt"
    misses = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            corner, index, reason = line.split(maxsplit=2)
            misses[(corner, int(index))] = reason
    return misses


@pytest.fixture(scope="module")
def scores(vvp, records, build):
    sigmas = tl.read_offset_sigma()
    results = {}
    for corner, index, latch, offset in tl.cases(records, sigmas):
        results[(corner, index)] = tl.run_case(vvp, corner, index, latch, offset, build / f"case_{corner}_{index}")
    for corner in tl.CORNERS:
        chosen = [result for key, result in results.items() if key[0] == corner]
        p, lag = tl.worst(chosen, "p_error"), tl.worst(chosen, "lag1_error")
        print(f"\nloop {corner}: worst abs(p - 0.5) {p.p_error:.4f} (case {p.index}), worst abs(R(1) - p^2) "
              f"{lag.lag1_error:.4f} (case {lag.index})")
    return results


BEHAVIOURAL = [(corner, index) for corner in tl.CORNERS for index in range(1, tl.CASES + 1)]


def marks(key):
    reason = listed_misses().get(key)
    return [pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}")] if reason else []


@pytest.mark.parametrize("key", [pytest.param(key, marks=marks(key), id=f"{key[0]}-{key[1]}") for key in BEHAVIOURAL])
def test_the_loop_holds_p_and_lag1_on_every_case(scores, key):
    """A score, not a bar: each case is judged against the specification's 0.05 for abs(p - 0.5) and
    abs(R(1) - p^2), and a case that misses stays in tests/cases/trim_ctl/misses.txt."""
    result = scores[key]
    assert result.p_error <= 0.05 and result.lag1_error <= 0.05
