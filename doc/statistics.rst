Statistics
==========

The FIPS 140-2 tests need 20,000 bits, and a transistor-level run of that length costs about 45 core-minutes, so
the bits come from a behavioural model of the cell that is fitted at each corner to the extracted netlist. The
fips bench (``benches/fips.py``) fits the model, runs it with its trim loop and judges the bits, and the own rows
``fips_monobit``, ``fips_poker``, ``fips_runs`` and ``fips_long_run`` hold each test at every corner.

Model
-----

Decision k is a 1 when the input-referred noise of that cycle lies above the balance point of the code on the
trim pins. The model (``morsel_latch/behave.py``) takes its parts from these runs and records.

.. list-table::
   :header-rows: 1

   * - Part
     - Source
   * - White noise sigma and the centre u of p(v)
     - The erf fit of p(v) that the fips bench runs itself on the extracted cell at its corner, the same run as
       the pv bench (nine offsets of 200 cycles, ``doc/noise.rst``)
   * - 1/f part
     - The input-referred 1/f coefficient of the reference noise record for this netlist
       (``tests/cases/noise/reference_sigma.txt``), as held sequences at octave-spaced periods
   * - Memory of the previous bit
     - The history bench's figure of the extracted cell, 0.009 mV at every corner, the bisection's resolution
       (``tests/cases/stats/memory.txt``, copied from a CI run, because a command bench cannot read another
       bench's result)
   * - Balance point of every code
     - The coarse and fine sweeps of the nominal extracted cell (``tests/cases/trim/sweep.txt``)

The trim loop is a Python twin of ``rtl/trim_ctl.v``. ``tests/test_behave.py`` runs it and the RTL in Icarus on the
same latch and the same noise, once from reset through the power-up search and once from a load with a drift that
carries, and the two agree bit for bit, code for code. The model loads the loop 10 fine codes above the balance code
and takes the first 20,000 bits with ``ready`` high. Each corner has its own fixed seed. The lag-1 coupling of the
prob bench is not a part of the model. The model's bits are correlated only through the loop and the memory, and
one prob run at tt reads 0.0061 for abs(R(1) - p^2), which the model does not try to match.

The model leaves out supply and substrate noise, a drift faster than the loop's tracking, the Monte Carlo offset of
a sample (it uses the nominal cell), and any dependence of sigma on the code.

Tests
-----

``morsel_latch/fips.py`` runs the four tests with the bounds of the second reference document (Table 1), which
follows FIPS PUB 140-2. The monobit and poker bounds are strict, the run counts inclusive, and a run of 26 or more
fails. A poker nibble is four bits in stream order with the first as its most significant bit, as rngtest takes
them. ``tests/test_fips.py`` holds cases just inside and just outside every bound, a stream of all ones, a stream of
period 2, streams of 19,999 and 20,001 bits and empty or garbled inputs, and ``tests/test_behave.py`` a model with no
noise, which fails. Every stream also goes through rngtest of Debian's rng-tools5, fed 32 seed bits first. Its
verdicts agree with ours on all but three run-count cases, which stay as listed misses. rngtest files the last run
of a block under the other bit, and a block that starts with a 1 gains a run of six or more ones, so it counts
2314 runs of one 1 where there are 2315, and 210 runs of six or more where there are 209.

The NIST SP 800-22 tests of the nistrng package run on the same bits as a score and gate nothing. On a reference
stream of 20,000 bits from numpy's generator, nine tests pass, random_excursion fails with p 0.062 and
random_excursion_variant returns a statistic above 1, which nistrng does not turn into a p-value. Four tests need
more bits than 20,000 (binary matrix rank, overlapping templates, Maurer's universal test and linear complexity).
nistrng returns p = 1.0 for the dft and non-overlapping template tests on that stream, which was not looked into.

Results
-------

.. list-table:: fips bench, 20,000 model bits a corner
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - sigma, u of the p(v) fit (mV)
     - 2.168, -0.160
     - 1.413, -0.027
     - 3.400, -0.058
   * - Loaded at (coarse, fine)
     - 7, 19
     - 7, 29
     - 7, 15
   * - Ones (monobit)
     - 10037, pass
     - 10070, pass
     - 9987, pass
   * - Poker X
     - 110.0, fail
     - 18.0, pass
     - 50.3, fail
   * - Runs
     - fail (runs of 6+: 215 and 231)
     - pass
     - pass
   * - Longest run (0s, 1s)
     - 19, 18, pass
     - 14, 16, pass
     - 18, 32, fail

The table is ``signoff sim signoff/trng.toml fips --corner tt,ss_cold,ff_hot -j 3 --out build/stats``, and
``python3 study/statistics_plots.py build/stats/spec`` drew the figures below from the same run.

.. figure:: figures/pv.svg

   p(v) of the extracted cell and its erf fit at each corner.

.. figure:: figures/runs.svg

   Run lengths of the model's 20,000 bits against the FIPS 140-2 bounds.

.. figure:: figures/poker.svg

   Counts of the 16 nibble values. A uniform count is 312.5.

The cell passes every test at ss_cold only. Two causes were found by running the model again outside the bench,
with the reference sigma of each corner, no offset, and the ten seeds from the bench's own upward.

- The tracking loop dithers between the two fine codes around the balance, which lie 0.26 to 0.33 sigma apart, so
  p moves by about 0.06 up and down from window to window. 20,000 bits hold 5000 nibbles, and a p that takes two
  values makes the nibbles 0000 and 1111 more frequent than a single p of 0.5 does. Over ten seeds without the 1/f
  part, the poker X read 25 to 62 at tt and 26 to 80 at ff_hot, against 17 to 64 at ss_cold, and 1, 0 and 6 of the
  ten passed all four tests. The 1/f coefficient of the tt record (6.0e-8 V2, 22 and 160 times those of ff_hot and ss_cold)
  takes X to 93 to 199 at tt, and the runs of six or more out of bounds.
- The model loads the loop 10 fine codes above the balance code, and ``ready`` rises after one window, as the
  controller's load is specified. At ff_hot those codes are 3 sigma off, so the first 32 bits with ``ready`` high are
  ones and fail the long-run test. Loaded at the balance code, the same run passes the long-run test and fails the
  poker test with X 48.4.

The rows are therefore printed as stretch rows, which gate nothing, and ``stats:fips140`` stays in
``signoff/pending`` with these figures. A fine step well below 0.3 sigma would shrink the dither, a load that keeps
``ready`` low until a window asks for no move would drop the biased start, and the XOR of four cells of the later
release would take the remaining bias and dither down by far more than either. None of these was tried.
