"""FIPS 140-2 statistical tests of one 20,000-bit block, with rngtest and nistrng run on the same bits."""

import math
import re
import shutil
import subprocess
import warnings
from dataclasses import dataclass, field
from fractions import Fraction

import numpy as np

BLOCK = 20000
NIBBLES = BLOCK // 4
TESTS = ("monobit", "poker", "runs", "long_run")

# S. Yasuda et al., "Novel Random Number Generator Using MOS Gate After Soft-Breakdown", Table 1, which
# follows FIPS PUB 140-2 section 4.9.1 and its change notice. The monobit and poker bounds are exclusive,
# the run-count bounds inclusive, and a run of long_run bits or more fails.
BOUNDS = {
    "monobit": (9725, 10275),
    "poker": (Fraction("2.16"), Fraction("46.17")),
    "runs": {1: (2315, 2685), 2: (1114, 1386), 3: (527, 723), 4: (240, 384), 5: (103, 209), 6: (103, 209)},
    "long_run": 26,
}

# rngtest takes the first 32 bits it reads as the seed of its continuous test and judges none of them
RNGTEST_SEED_BITS = 32
RNGTEST_COUNTERS = {
    "received": "bits received from input",
    "successes": "FIPS 140-2 successes",
    "failures": "FIPS 140-2 failures",
    "monobit": "FIPS 140-2(2001-10-10) Monobit",
    "poker": "FIPS 140-2(2001-10-10) Poker",
    "runs": "FIPS 140-2(2001-10-10) Runs",
    "long_run": "FIPS 140-2(2001-10-10) Long run",
    "continuous_run": "FIPS 140-2(2001-10-10) Continuous run",
}
RNGTEST_LINE = re.compile(r"^rngtest: (.+?): (\d+)\s*$", re.MULTILINE)


class FipsError(ValueError):
    pass


@dataclass(frozen=True)
class FipsResult:
    """Counts and verdicts of one block.

    nibbles holds the counts of the 16 nibble values, the first bit of each nibble taken as its most
    significant bit. runs maps each bit value to its counts of runs of length 1, 2, 3, 4, 5 and 6 or more,
    and longest maps it to its longest run.
    """
    ones: int
    poker: float
    nibbles: tuple
    runs: dict
    longest: dict
    verdicts: dict

    @property
    def passed(self):
        return all(self.verdicts.values())


@dataclass(frozen=True)
class RngtestResult:
    """rngtest's four verdicts on the block (True is a pass), its continuous-run verdict, which compares
    neighbouring 32-bit words and has no counterpart in judge(), and what it printed."""
    verdicts: dict
    continuous_run: bool
    output: str = field(repr=False)


@dataclass(frozen=True)
class NistScore:
    """One SP 800-22 test as nistrng ran it. p_value is nistrng's own score, the mean of p_values when the
    test has several sub-tests. A test that was not run has p_value None, passed False and the reason in note."""
    name: str
    p_value: float | None
    p_values: tuple
    passed: bool
    note: str = ""

    @property
    def ran(self):
        return self.p_value is not None


def block_of(bits):
    """bits (a string of '0' and '1', or a sequence of 0 and 1) as a uint8 array of exactly BLOCK bits."""
    if isinstance(bits, str):
        symbols = bits
        wrong = next((k for k, symbol in enumerate(symbols) if symbol not in "01"), None)
        if wrong is not None:
            raise FipsError(f"symbol {symbols[wrong]!r} at bit {wrong}: a stream holds only '0' and '1'")
        array = np.frombuffer(symbols.encode("ascii"), dtype=np.uint8) - ord("0")
    elif isinstance(bits, np.ndarray):
        if bits.ndim != 1:
            raise FipsError(f"a stream is one sequence of bits, not an array of shape {bits.shape}")
        if bits.size and bits.dtype.kind not in "biu":
            raise FipsError(f"an array of {bits.dtype} is not a stream: bits are integers 0 and 1")
        outside = np.flatnonzero((bits != 0) & (bits != 1))
        if outside.size:
            raise FipsError(f"symbol {bits[outside[0]].item()!r} at bit {outside[0]}: a stream holds only 0 and 1")
        array = bits.astype(np.uint8)
    else:
        try:
            values = list(bits)
        except TypeError:
            raise FipsError(f"a {type(bits).__name__} is not a stream of bits") from None
        for position, value in enumerate(values):
            if not isinstance(value, (int, np.integer, np.bool_)) or value not in (0, 1):
                raise FipsError(f"symbol {value!r} at bit {position}: a stream holds only 0 and 1")
        array = np.array(values, dtype=np.uint8)

    if array.size == 0:
        raise FipsError(f"empty stream: a block is exactly {BLOCK:,} bits")
    if array.size != BLOCK:
        raise FipsError(f"{array.size:,} bits given: a block is exactly {BLOCK:,} bits")
    return array


def run_lengths(block):
    """Bit value and length of every maximal run, in stream order."""
    starts = np.concatenate(([0], np.flatnonzero(np.diff(block)) + 1))
    lengths = np.diff(np.concatenate((starts, [block.size])))
    return block[starts], lengths


def judge(bits):
    """The four tests on one block, taken in stream order. Each nibble of the poker test is four consecutive bits
    from a multiple of 4, its first bit the most significant, as in rngtest."""
    block = block_of(bits)

    ones = int(block.sum())
    low, high = BOUNDS["monobit"]
    monobit = low < ones < high

    nibbles = np.bincount(block.reshape(NIBBLES, 4) @ np.array([8, 4, 2, 1]), minlength=16)
    squares = int((nibbles.astype(np.int64) ** 2).sum())
    # exact arithmetic, so that the strict bounds hold at their last digit
    statistic = Fraction(16 * squares, NIBBLES) - NIBBLES
    low, high = BOUNDS["poker"]
    poker = low < statistic < high

    values, lengths = run_lengths(block)
    runs, longest = {}, {}
    for bit in (0, 1):
        own = lengths[values == bit]
        counts = np.bincount(np.minimum(own, 6), minlength=7)[1:]
        runs[bit] = tuple(int(count) for count in counts)
        longest[bit] = int(own.max()) if own.size else 0
    runs_pass = all(BOUNDS["runs"][length][0] <= runs[bit][length - 1] <= BOUNDS["runs"][length][1]
                    for bit in (0, 1) for length in range(1, 7))
    long_run = max(longest.values()) < BOUNDS["long_run"]

    return FipsResult(ones=ones, poker=float(statistic), nibbles=tuple(int(count) for count in nibbles),
                      runs=runs, longest=longest,
                      verdicts={"monobit": monobit, "poker": poker, "runs": runs_pass, "long_run": long_run})


def rngtest_input(block):
    """The bytes rngtest is given for one block: a 32-bit seed, then the block, each byte filled from its
    most significant bit, which is the order in which rngtest walks the bits of a byte."""
    # the seed is the complement of the first word, so that the continuous test never fires on the seed alone
    seed = 1 - block[:RNGTEST_SEED_BITS]
    return np.packbits(np.concatenate((seed, block))).tobytes()


def rngtest_verdicts(bits):
    """rngtest on the block alone. A missing rngtest, a summary that cannot be read or one that covers other than
    exactly our block raises FipsError."""
    block = block_of(bits)
    program = shutil.which("rngtest")
    if program is None:
        raise FipsError("rngtest is not installed (Debian package rng-tools5)")

    try:
        result = subprocess.run([program], input=rngtest_input(block), capture_output=True, timeout=60)
    except subprocess.TimeoutExpired:
        raise FipsError("rngtest did not finish within 60 s") from None
    output = result.stderr.decode(errors="replace") + result.stdout.decode(errors="replace")

    found = {}
    for name, value in RNGTEST_LINE.findall(output):
        found.setdefault(name, []).append(int(value))
    counters = {}
    for key, name in RNGTEST_COUNTERS.items():
        if len(found.get(name, [])) != 1:
            raise FipsError(f"rngtest printed {len(found.get(name, []))} lines '{name}: N', one expected:\n{output}")
        counters[key] = found[name][0]

    # the summary must describe our block and nothing else
    if counters["received"] != BLOCK + RNGTEST_SEED_BITS:
        raise FipsError(f"rngtest read {counters['received']} bits, {BLOCK + RNGTEST_SEED_BITS} were sent:\n{output}")
    if counters["successes"] + counters["failures"] != 1:
        raise FipsError(f"rngtest judged {counters['successes'] + counters['failures']} blocks, not one:\n{output}")
    flags = [counters[key] for key in (*TESTS, "continuous_run")]
    if any(flag not in (0, 1) for flag in flags) or counters["failures"] != max(flags):
        raise FipsError(f"rngtest's failure counters contradict each other:\n{output}")
    if result.returncode != counters["failures"]:
        raise FipsError(f"rngtest exited with {result.returncode} after {counters['failures']} failed blocks:\n"
                        f"{output}")

    return RngtestResult(verdicts={key: counters[key] == 0 for key in TESTS},
                         continuous_run=counters["continuous_run"] == 0, output=output)


def refusal(test, size):
    """Why nistrng refused a test. Its is_eligible() returns only False, so the reason is rebuilt from
    the attributes that the check reads."""
    from nistrng.sp800_22r1a import RunsTest

    if isinstance(test, RunsTest):
        return "the fraction of ones is further than 2/sqrt(n) from 1/2 (the runs test's frequency prerequisite)"
    if getattr(test, "_sequence_size_min", None) is not None:
        need = test._sequence_size_min
    elif getattr(test, "_block_size_min", None) is not None:
        need = test._block_size_min * test._rows_number * test._cols_number
    elif getattr(test, "_substring_bits_length", None) is not None:
        need = test._substring_bits_length * test._blocks_number
    else:
        return f"nistrng finds {size:,} bits not eligible"
    return f"nistrng needs at least {need:,} bits, {size:,} given"


def nist_scores(bits):
    """Every test of nistrng's SP 800-22 battery on the block, in the battery's order. The scores gate nothing."""
    block = block_of(bits)
    try:
        from nistrng import SP800_22R1A_BATTERY
    except ImportError:
        raise FipsError("nistrng is not installed (PyPI package nistrng)") from None

    # int64, because nistrng's cumulative-sums test adds in the dtype it is given and an int8 walk wraps
    sequence = block.astype(np.int64)
    scores = []
    for name, shared in SP800_22R1A_BATTERY.items():
        # a fresh instance, because some tests keep sizes from their last run
        test = type(shared)()
        if not test.is_eligible(sequence):
            scores.append(NistScore(name, None, (), False, "not run: " + refusal(test, sequence.size)))
            continue

        with warnings.catch_warnings(record=True) as caught:
            warnings.simplefilter("always")
            try:
                result, _ = test.run(sequence.copy())
            except Exception as error:
                raise FipsError(f"nistrng {name} failed: {error!r}") from None

        # nistrng keeps the p-value of each sub-test only in this private field
        values = tuple(float(value) for value in np.atleast_1d(result._score_list))
        score = float(result.score)
        notes = []
        if caught:
            notes.append("nistrng warned: " + "; ".join(sorted({str(item.message) for item in caught})))
        if not values or not all(0.0 <= value <= 1.0 for value in values) or not math.isfinite(score):
            notes.append("nistrng returned values outside [0, 1]")
        scores.append(NistScore(name, score, values, bool(result.passed) and not notes, "; ".join(notes)))
    return scores


def report(result):
    """The bench's lines: each verdict as a 0/1 figure, with its counts beside it."""
    runs = "; ".join(f"{bit}s " + " ".join(str(count) for count in result.runs[bit]) for bit in (0, 1))
    return [f"ones = {result.ones}",
            f"poker_x = {result.poker:.4f}",
            "nibble counts 0 to 15: " + " ".join(str(count) for count in result.nibbles),
            f"runs of length 1 to 5 and 6+: {runs}",
            f"longest run: 0s {result.longest[0]}, 1s {result.longest[1]}",
            *(f"fips_{test} = {int(result.verdicts[test])}" for test in TESTS)]
