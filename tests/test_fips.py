"""FIPS 140-2 tests of one block (morsel_latch/fips.py), each stream also judged by rngtest."""

import os
from functools import cache

# one thread per process: OpenBLAS starts its pool when numpy is first imported
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402
from nistrng import SP800_22R1A_BATTERY  # noqa: E402

from morsel_latch import fips  # noqa: E402
from morsel_latch.fips import BLOCK, BOUNDS, FipsError  # noqa: E402

GOOD_SEED = 1
PASS = {"monobit": True, "poker": True, "runs": True, "long_run": True}


def verdicts(**failed):
    return {**PASS, **failed}


# ----------------------------------------------------------------------------- streams

@cache
def good():
    block = np.random.default_rng(GOOD_SEED).integers(0, 2, BLOCK).astype(np.uint8)
    block.flags.writeable = False
    return block


@cache
def with_ones(target):
    """The good stream with bits of the majority value flipped at random places until it holds target ones."""
    block = good().copy()
    surplus = int(block.sum()) - target
    source = 1 if surplus > 0 else 0
    places = np.random.default_rng(target).permutation(np.flatnonzero(block == source))[:abs(surplus)]
    block[places] ^= 1
    return block


@cache
def with_squares(target):
    """The good stream with nibbles rewritten until the nibble counts f give sum(f^2) = target.

    Turning one nibble a into b changes the sum by 2 (f_b - f_a + 1). Each step takes the change that lands
    closest to the target, and among equal ones the pair with the least change in the number of ones.
    """
    nibbles = good().reshape(-1, 4) @ np.array([8, 4, 2, 1])
    counts = np.bincount(nibbles, minlength=16)
    ones = np.array([bin(value).count("1") for value in range(16)])
    rng = np.random.default_rng(target)
    squares = int((counts ** 2).sum())
    while squares != target:
        change = 2 * (counts[None, :] - counts[:, None] + 1)
        np.fill_diagonal(change, 0)
        gap = np.abs(target - squares - change)
        cost = gap * 8 + np.abs(ones[None, :] - ones[:, None])
        source, value = np.unravel_index(np.argmin(cost), cost.shape)
        if gap[source, value] >= abs(target - squares):
            raise AssertionError(f"no nibble change brings sum(f^2) from {squares} nearer to {target}")
        nibbles[rng.choice(np.flatnonzero(nibbles == source))] = value
        counts[source] -= 1
        counts[value] += 1
        squares += int(change[source, value])
    return ((nibbles[:, None] >> np.array([3, 2, 1, 0])) & 1).astype(np.uint8).ravel()


TYPICAL = {1: 2480, 2: 1240, 3: 620, 4: 310, 5: 155, 6: 155}


def run_counts(bit, length, count):
    """Counts of runs by length (6 for 6 or more) for both bit values, all typical but one. The other buckets
    of that bit value give up or take the difference in proportion, so both values keep the same number of runs."""
    counts = {0: dict(TYPICAL), 1: dict(TYPICAL)}
    others = [other for other in TYPICAL if other != length]
    weights = np.array([TYPICAL[other] for other in others])
    change = count - TYPICAL[length]
    shares = np.floor(change * weights / weights.sum()).astype(int)
    shares[np.argsort(-(change * weights / weights.sum() - shares))[:change - shares.sum()]] += 1
    for other, share in zip(others, shares):
        counts[bit][other] -= int(share)
        low, high = BOUNDS["runs"][other]
        assert low < counts[bit][other] < high
    counts[bit][length] = count
    return counts


@cache
def with_runs(bit, length, count):
    """The first shuffle of laid_runs that passes the poker test. Many runs of length 1 raise the counts of
    0101 and 1010, so a few shuffles can be needed for that bucket."""
    for attempt in range(100):
        block = laid_runs(bit, length, count, attempt)
        if fips.judge(block).verdicts["poker"]:
            return block
    raise AssertionError(f"no shuffle of runs {bit, length, count} passes the poker test")


def laid_runs(bit, length, count, attempt):
    """A stream with exactly the counts of run_counts. Runs of 6 or more are 6 to 20 bits long, and their lengths
    are set so that the stream holds 20,000 bits with as near 10,000 zeros as they allow. The runs of each value
    are shuffled, then laid alternately, starting with a run of zeros and ending with a run of ones."""
    counts = run_counts(bit, length, count)
    rng = np.random.default_rng([bit, length, count, attempt])
    short, long, size = {}, {}, {}
    for value in (0, 1):
        short[value] = [run for run in range(1, 6) for _ in range(counts[value][run])]
        long[value] = np.minimum(5 + rng.geometric(0.5, counts[value][6]), 20)
    reach = {value: (sum(short[value]) + 6 * counts[value][6], sum(short[value]) + 20 * counts[value][6])
             for value in (0, 1)}
    low = max(reach[0][0], BLOCK - reach[1][1])
    high = min(reach[0][1], BLOCK - reach[1][0])
    assert low <= high
    size[0] = min(max(BLOCK // 2, low), high)
    size[1] = BLOCK - size[0]

    for value in (0, 1):
        runs = long[value]
        while (missing := size[value] - sum(short[value]) - int(runs.sum())) != 0:
            room = np.flatnonzero(runs < 20) if missing > 0 else np.flatnonzero(runs > 6)
            runs[rng.choice(room)] += 1 if missing > 0 else -1
        long[value] = rng.permutation(np.concatenate((short[value], runs)))

    pieces = []
    for zeros, ones in zip(long[0], long[1]):
        pieces += [np.zeros(zeros, np.uint8), np.ones(ones, np.uint8)]
    return np.concatenate(pieces)


def runs_of(bit, length, count):
    counts = run_counts(bit, length, count)
    return {value: tuple(counts[value][run] for run in range(1, 7)) for value in (0, 1)}


@cache
def with_long_runs(*runs):
    """The good stream with a run of each (bit, length) written over it, the first from bit 10,003 and the next
    from bit 4,001. The runs start inside a byte, so a wrong bit order on the way to rngtest would break them up."""
    block = good().copy()
    for (bit, length), start in zip(runs, (10003, 4001)):
        block[start:start + length] = bit
        block[start - 1] = block[start + length] = 1 - bit
    return block


# ----------------------------------------------------------------------------- cases

def case(name, build, expect, check=None):
    return name, build, expect, check


def ones_is(target):
    return lambda result: result.ones == target


def squares_is(target):
    return lambda result: result.poker == pytest.approx(16 * target / 5000 - 5000, abs=1e-9)


def counts_are(bit, length, count):
    return lambda result: result.runs == runs_of(bit, length, count)


def longest_is(zeros, ones):
    return lambda result: result.longest == {0: zeros, 1: ones}


CASES = [
    case("good", good, PASS),
    case("all_ones", lambda: [1] * BLOCK, verdicts(monobit=False, poker=False, runs=False, long_run=False),
         lambda result: result.ones == BLOCK and result.longest == {0: 0, 1: BLOCK}),
    case("period_2", lambda: "01" * (BLOCK // 2), verdicts(poker=False, runs=False),
         lambda result: result.runs == {0: (BLOCK // 2, 0, 0, 0, 0, 0), 1: (BLOCK // 2, 0, 0, 0, 0, 0)}),
]

# monobit: 9,725 and 10,275 fail
for target, passes in ((9725, False), (9726, True), (10274, True), (10275, False)):
    CASES.append(case(f"ones_{target}", lambda target=target: with_ones(target), verdicts(monobit=passes),
                      ones_is(target)))

# poker: sum(f^2) is always even, so X moves in steps of 0.0064 (2.1568 2.1632 46.1696 46.1760)
for target, passes in ((1563174, False), (1563176, True), (1576928, True), (1576930, False)):
    CASES.append(case(f"poker_squares_{target}", lambda target=target: with_squares(target), verdicts(poker=passes),
                      squares_is(target)))

# runs: each bound of each length and bit value, from just inside and just outside
for bit in (0, 1):
    for length, (low, high) in BOUNDS["runs"].items():
        for count in (low - 1, low, high, high + 1):
            passes = low <= count <= high
            CASES.append(case(f"runs_of_{bit}_length_{length}_count_{count}",
                              lambda bit=bit, length=length, count=count: with_runs(bit, length, count),
                              verdicts(runs=passes), counts_are(bit, length, count)))

# a block that begins with a 1
CASES.append(case("runs_of_1_length_6_count_209_reversed", lambda: with_runs(1, 6, 209)[::-1].copy(), PASS,
                  counts_are(1, 6, 209)))

# long run: 25 passes and 26 fails, for either value and in both orders of the two longest runs
LONG_RUNS = [
    ((0, 25),), ((0, 26),), ((1, 25),), ((1, 26),),
    ((0, 26), (1, 25)), ((1, 26), (0, 25)), ((0, 25), (1, 24)), ((1, 25), (0, 24)),
]
for runs in LONG_RUNS:
    lengths = dict(runs)
    longest = {bit: lengths.get(bit, fips.judge(good()).longest[bit]) for bit in (0, 1)}
    name = "long_run_" + "_".join(f"{bit}x{length}" for bit, length in runs)
    CASES.append(case(name, lambda runs=runs: with_long_runs(*runs),
                      verdicts(long_run=max(longest.values()) <= 25), longest_is(longest[0], longest[1])))


# rngtest (rng-tools5 5-4.1) files each run under the bit that ends it, which only swaps the names because
# both values have the same bounds. The last run of the block is filed under its own bit, so it is counted
# with the runs of the other value, and a block that begins with a 1 gains a run of six or more ones.
MISSES = {
    "runs_of_1_length_1_count_2315": "ours: runs pass with 2,315 single ones; rngtest: runs fail, because it counts "
                                     "the last run of the block (a single 1) as a run of zeros and sees 2,314",
    "runs_of_1_length_1_count_2686": "ours: runs fail with 2,686 single ones; rngtest: runs pass, because it counts "
                                     "the last run of the block (a single 1) as a run of zeros and sees 2,685",
    "runs_of_1_length_6_count_209_reversed": "ours: runs pass with 209 runs of six or more ones; rngtest: runs fail, "
                                             "because the block begins with a 1 and it counts one such run more",
}
JUDGED = [pytest.param(build, expect, check, id=name) for name, build, expect, check in CASES]
COMPARED = [pytest.param(build, id=name, marks=[pytest.mark.xfail(strict=True, reason="listed miss: " + MISSES[name])]
                         if name in MISSES else []) for name, build, _, _ in CASES]


# ----------------------------------------------------------------------------- judge

@pytest.mark.parametrize("build, expect, check", JUDGED)
def test_judge(build, expect, check):
    result = fips.judge(build())
    assert result.verdicts == expect
    assert result.passed == all(expect.values())
    if check is not None:
        assert check(result), result


@pytest.mark.parametrize("build", COMPARED)
def test_rngtest_agrees(build):
    stream = build()
    assert fips.rngtest_verdicts(stream).verdicts == fips.judge(stream).verdicts


def test_listed_misses_name_cases():
    assert set(MISSES) <= {name for name, *_ in CASES}


def test_good_stream_is_far_from_every_bound():
    result = fips.judge(good())
    assert 9900 < result.ones < 10100 and 5 < result.poker < 30
    assert all(result.runs[bit][length - 1] - low > 10 and high - result.runs[bit][length - 1] > 10
               for bit in (0, 1) for length, (low, high) in BOUNDS["runs"].items())
    assert sum(result.nibbles) == BLOCK // 4


def test_nibbles_take_the_first_bit_as_most_significant():
    stream = np.tile(np.array([1, 0, 0, 0, 0, 0, 1, 1], np.uint8), BLOCK // 8)
    nibbles = fips.judge(stream).nibbles
    assert nibbles[8] == nibbles[3] == BLOCK // 8


def test_string_and_list_give_the_same_result():
    block = good()
    assert fips.judge("".join(map(str, block))) == fips.judge(list(map(int, block))) == fips.judge(block)


# ----------------------------------------------------------------------------- refused streams

REFUSED = [
    pytest.param(lambda: good()[:-1], "19,999 bits", id="19999_bits"),
    pytest.param(lambda: np.concatenate((good(), [0])), "20,001 bits", id="20001_bits"),
    pytest.param(lambda: [], "empty", id="empty_list"),
    pytest.param(lambda: "", "empty", id="empty_string"),
    pytest.param(lambda: "".join(map(str, good()[:7])) + "x" + "".join(map(str, good()[8:])), "'x' at bit 7",
                 id="garbled_string"),
    pytest.param(lambda: [*good()[:100].tolist(), 2, *good()[101:].tolist()], "2 at bit 100", id="garbled_list"),
    pytest.param(lambda: good().astype(float), "float64", id="float_array"),
    pytest.param(lambda: ["1"] * BLOCK, "'1' at bit 0", id="list_of_strings"),
]


@pytest.mark.parametrize("build, message", REFUSED)
@pytest.mark.parametrize("function", [fips.judge, fips.rngtest_verdicts, fips.nist_scores],
                         ids=["judge", "rngtest", "nist"])
def test_refused(function, build, message):
    with pytest.raises(FipsError, match=message):
        function(build())


# ----------------------------------------------------------------------------- rngtest itself

def test_rngtest_input_is_the_complemented_seed_then_the_block_first_bit_most_significant():
    block = np.zeros(BLOCK, np.uint8)
    block[0] = block[9] = 1
    data = fips.rngtest_input(block)
    assert len(data) == (BLOCK + 32) // 8
    assert data[:4] == bytes([0x7F, 0xBF, 0xFF, 0xFF]) and data[4:6] == bytes([0x80, 0x40])


def fake_rngtest(folder, text, status=0):
    script = folder / "rngtest"
    script.write_text(f"#!/bin/sh\nprintf '%s' '{text}' >&2\nexit {status}\n")
    script.chmod(0o755)


SUMMARY = """rngtest: bits received from input: {received}
rngtest: FIPS 140-2 successes: {successes}
rngtest: FIPS 140-2 failures: {failures}
rngtest: FIPS 140-2(2001-10-10) Monobit: {failures}
rngtest: FIPS 140-2(2001-10-10) Poker: 0
rngtest: FIPS 140-2(2001-10-10) Runs: 0
rngtest: FIPS 140-2(2001-10-10) Long run: 0
rngtest: FIPS 140-2(2001-10-10) Continuous run: 0
"""


def test_rngtest_missing_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FipsError, match="not installed"):
        fips.rngtest_verdicts(good())


@pytest.mark.parametrize("text, status, message", [
    ("rngtest: starting FIPS tests...\n", 0, "one expected"),
    (SUMMARY.format(received=40032, successes=2, failures=0), 0, "read 40032 bits"),
    (SUMMARY.format(received=20032, successes=0, failures=0), 0, "judged 0 blocks"),
    (SUMMARY.format(received=20032, successes=0, failures=1), 0, "exited with 0"),
    (SUMMARY.format(received=20032, successes=1, failures=0), 11, "exited with 11"),
], ids=["no_summary", "two_blocks", "no_block", "status_contradicts", "io_error"])
def test_rngtest_output_that_cannot_be_trusted_is_an_error(monkeypatch, tmp_path, text, status, message):
    fake_rngtest(tmp_path, text, status)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FipsError, match=message):
        fips.rngtest_verdicts(good())


def test_rngtest_sees_the_unaligned_long_run_only_with_the_first_bit_as_msb(monkeypatch):
    stream = with_long_runs((1, 26))
    assert not fips.rngtest_verdicts(stream).verdicts["long_run"]

    def reversed_bytes(block):
        return np.packbits(np.concatenate((1 - block[:32], block)), bitorder="little").tobytes()

    monkeypatch.setattr(fips, "rngtest_input", reversed_bytes)
    assert fips.rngtest_verdicts(stream).verdicts["long_run"]


def test_rngtest_reports_its_continuous_test_apart():
    assert fips.rngtest_verdicts(good()).continuous_run
    assert not fips.rngtest_verdicts("01" * (BLOCK // 2)).continuous_run


# ----------------------------------------------------------------------------- nistrng

@pytest.fixture(scope="module")
def scores():
    return {score.name: score for score in fips.nist_scores(good())}


def test_nist_scores_cover_the_battery(scores):
    assert list(scores) == list(SP800_22R1A_BATTERY)
    not_run = {name for name, score in scores.items() if not score.ran}
    assert not_run == {"binary_matrix_rank", "overlapping_template_matching", "maurers_universal",
                       "linear_complexity"}
    for name in not_run:
        assert not scores[name].passed and scores[name].note.startswith("not run: nistrng needs at least")
    for name in set(scores) - not_run:
        assert 0 <= scores[name].p_value <= 1 and scores[name].p_values
    assert not scores["random_excursion_variant"].passed


# nistrng 1.2.3 returns |x - J| / sqrt(2 J (4 |x| - 2)) as the p-value of each state of the random excursion
# variant test, without the erfc of SP 800-22 section 2.15, and nist_scores marks that test as not passed
NIST_MISSES = {"random_excursion_variant": "nistrng 1.2.3 gives the variant's z statistic in place of its p-value"}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=NIST_MISSES[name])) if name in NIST_MISSES
    else name for name in SP800_22R1A_BATTERY])
def test_nist_p_values_lie_in_0_1(scores, name):
    score = scores[name]
    assert all(0 <= value <= 1 for value in score.p_values), score
    assert score.note == "" or not score.ran


@pytest.mark.parametrize("test", fips.TESTS)
def test_the_report_prints_each_verdict_as_a_figure(test):
    """A block that fails only the one test prints 0 for it and 1 for the others."""
    good = fips.judge(np.random.default_rng(1).integers(0, 2, fips.BLOCK))
    verdicts = {name: name != test for name in fips.TESTS}
    failed = fips.FipsResult(good.ones, good.poker, good.nibbles, good.runs, good.longest, verdicts)
    lines = fips.report(failed)
    for name in fips.TESTS:
        assert f"fips_{name} = {int(name != test)}" in lines
    assert lines[0] == f"ones = {good.ones}"
