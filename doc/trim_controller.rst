Trim controller
===============

The trim controller (``rtl/trim_ctl.v``) drives the 14 trim pins of the ``trng`` cell from the bits the cell
decides. It is the digital counterpart of the floating-gate feedback of the first reference document (section
"Circuit design"): at power-up it searches a code near balance, and then it keeps the average of the bits at 0.5 by
dithering the fine code between the two codes around the balance. A supply or temperature drift that takes the
balance out of the fine bank is followed by a carry into the coarse code and a new fine search. The bits are stored
only while ``ready`` is high.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``
     - input
     - TRNG clock. Every register acts on the falling edge, in the cell's reset phase, after ``out`` has settled
       and before the next evaluation
   * - ``rst``
     - input
     - Synchronous reset, active high. Starts the power-up search
   * - ``bit_in``
     - input
     - ``out`` of the cell
   * - ``load``, ``load_code[9:0]``
     - input
     - Start tracking from ``{coarse[3:0], fine[5:0]}`` (fine in two's complement, as on ``trim_f``), from the
       prob bench's bisection or from a code stored at an earlier power-up
   * - ``trim_c[3:0]``, ``trim_cb[3:0]``
     - output
     - Coarse code and its complement. 0 turns on every coarse finger on ``q``, 15 every one on ``p``
   * - ``trim_f[5:0]``
     - output
     - Fine code, two's complement, -32 to 31
   * - ``ready``
     - output
     - High while the bits may be stored

A higher code lowers the balance point of the cell, apart from the two coarse steps that ``doc/trim.rst`` names, so
at zero input it gives more ones. Too many ones in a window therefore move the code down. Inside the controller the
fine code is held as an offset-binary level from 0 (fine code -32) to 63, and ``trim_f`` is that level with its top
bit inverted.

.. list-table:: Parameters and their values in the design
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - ``COARSE_LOG``
     - 5
     - Each coarse trial counts 32 bits
   * - ``FINE_LOG``, ``FINE_GROW``
     - 6, 1
     - The fine trials count 64 bits at bit 5, doubling at each lower bit to 2048 bits at bit 0
   * - ``TRACK_LOG``
     - 3
     - Tracking window W of 8 bits
   * - ``DEAD``
     - 1
     - No move while 3 to 5 of the 8 bits are ones

Operation
---------

::

        rst                     load
         |                        |
         v                        v
    +---------+  4 trials   +---------+  6 trials   +-----------+
    | COARSE  | ----------> |  FINE   | ----------> |   TRACK   | <--+ window inside the dead band,
    | ready 0 |             | ready 0 |  ready 1    |           | ---+ or one fine step
    +---------+             +---------+             +-----------+
                                 ^                    |      |
                                 |  carry: coarse +-1 |      | end code, window asks further out:
                                 +--------------------+      | saturated, ready 0, code kept
                                      ready 0

The power-up search is a successive approximation over the coarse code and then over the fine code. Each trial
sets one bit, counts the ones of a whole window at that code, and clears the bit again if more than half of the
window were ones. The coarse trials run with the fine code at -24. The balance then lies between that fine code and
one coarse step lower in the fine bank, which spans 1.3 to 1.6 times the largest coarse step (``doc/trim_study.rst``),
so the fine search finds it with 8 codes to spare at the bottom. The fine trials double their window as the step
halves, because a decision is only in doubt when the balance is within about a sigma of the trial code, and the last
trial, at a step of 0.3 sigma, has 2048 bits. The whole search takes 4160 cycles with ``ready`` low.

Tracking counts the ones of every window of 8 bits. Fewer than 3 move the fine code up by one and more than 5 move
it down, and ``ready`` is high after every window that does not end in a carry or at a saturated end. When the fine
code would leave its bank, the coarse code steps by one in the same direction, ``ready`` falls, and the fine search
runs again at the new coarse code (4032 cycles). The coarse steps are uneven, from 1.9 to 39.6 mV over the corners, so
neither the old fine code nor a fine code scaled by a ratio measured once lands near the balance (findings T4 and R4
of the design review). A search does.

An end code is coarse 15 with fine 31, or coarse 0 with fine -32. The code is saturated when it sits at an end code
and the last window asked to move further out. ``ready`` is then low for the next window and the code is kept, so a
run at a fault or past the range goes on and its p can be judged. A window that does not ask out brings ``ready``
back (finding R5).

After ``load`` the controller tracks from the loaded code, with ``ready`` low for the first window only. The prob
bench loads the code that a noiseless bisection found, in place of the power-up search, and says so.

Latch model and testbench
-------------------------

``morsel_latch/trimloop.py`` models the trimmed cell. Decision k at a code is a 1 when the noise n(k) is above the
flip point of that code plus the sample's offset and a drift of d mV a bit, so p = Phi(-(flip + offset + d k) /
sigma). The flip points are those of the extracted cell in ``tests/cases/trim/sweep.txt``: the nominal coarse codes,
and either the nominal fine bank or the fine bank of one Monte Carlo sample, taken as the sum of its single bits
(findings T9 and T10). sigma is the reference sigma of the corner (2.018, 1.375 and 3.312 mV at tt, ss_cold and
ff_hot). The model keeps three simplifications. A sample's coarse codes are the nominal ones, its fine bits were
measured at its own balance coarse code and are used at every coarse code, and its bits are assumed to add, which
the nominal cell misses by up to one fine step.

The controller runs in Icarus against the model through a Verilog testbench (``rtl/trim_ctl_tb.v``). Python writes
the flip point of every code and one disturbance a cycle (noise less offset and drift, in uV) with a fixed seed,
the testbench lets the cell decide on the code now on the pins and writes the bit, ``ready`` and the code of every
cycle, and Python judges the trace. cocotb is not used. The testbench stops with an error line when a file ends
early or when ``trim_cb`` is not the complement of ``trim_c``, and the Python side fails on that line, on a trace
of the wrong length or on a line it cannot read.

``python3 -m pytest tests/test_trim_ctl.py`` runs every case below (about a minute). A stretch is the first 2000 bits
with ``ready`` high from a given cycle, and p and R(1) are taken over it, R(1) being the mean of b(k) b(k+1).

Results
-------

Every figure below is from ``python3 study/trim_loop.py`` or from the tests of ``tests/test_trim_ctl.py``, run on
the sweep record of the extracted cell (netlist ca9f0426).

Tracking window
~~~~~~~~~~~~~~~

The first loop counted 16 bits with a dead band of 2. With a drift across each of the 15 coarse transitions in both
directions at three corners, 4 of the 90 stretches after a carry missed 0.02 (0.0215 and 0.0285 at tt, coarse 11
and 12 up, 0.024 and 0.0205 at ss_cold, 5 and 8 down). A stretch of 2000 bits has a standard error of 0.011 on p by
itself, and the loop's feedback is what holds it closer. A shorter window feeds back more often, and a loop model in
Python (a latch with equal steps of 0.3 to 1 sigma) gave the fewest stretches above 0.02 with 8 bits and a dead band
of 1. With those settings every one of the 90 stretches holds 0.02, the worst reading 0.0135, 0.0135 and 0.018 at
tt, ss_cold and ff_hot. A latch with no noise still fails the lag-1 row with this window (below).

Behavioural cases
~~~~~~~~~~~~~~~~~

The 120 cases take 40 offsets per corner, drawn with a fixed seed from the Monte Carlo offset sigma of each corner
in ``tests/cases/trim/need.txt`` (24.2, 17.8 and 42.7 mV, the schematic's), each with the fine bank of one sample.
Each runs the power-up search and then tracks with no drift.

.. list-table:: Worst of 40 cases per corner, first 2000 bits after ``ready`` rises
   :header-rows: 1

   * - Corner
     - abs(p - 0.5)
     - abs(R(1) - p^2)
     - Cases above 0.02 in p
   * - tt
     - 0.0165 (case 2)
     - 0.0281 (case 40)
     - 0
   * - ss_cold
     - 0.0205 (case 19)
     - 0.0281 (case 10)
     - 1
   * - ff_hot
     - 0.0190 (case 37)
     - 0.0421 (case 40)
     - 0

These are scores and not a bar. Each case is a test against the specification's 0.05 for both figures, and a case
that misses is kept in ``tests/cases/trim_ctl/misses.txt`` as a listed miss. None is listed now. The model does not
put any drawn offset inside sample 3's step of 1.7 sigma, which would fail the lag-1 row (``doc/trim_study.rst``), so
the scores do not show that miss of the fine bank.

Search, saturation and load
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- On the nominal latch at tt with 40 offsets, the counting search lands on a code whose p is within 0.14 of 0.5,
  the most that the largest nominal fine step (0.36 sigma) allows. A search of one bit a step (every window one
  bit) lands up to 0.48 away, as finding 7 expects. Over the loop that one-bit search still holds p within 0.0265
  (ss_cold case 4), because tracking pulls its landing to the balance within a few windows. The test that expects
  it to miss 0.05 is a listed miss.
- A drift past either end leaves the code at the end code with ``ready`` low and no wrap.
- With the balance 0.3 of a fine step inside an end code, ``ready`` is high in 94% of the cycles. p of those bits
  reads 0.021 off 0.5 at the top end and 0.027 at the bottom end, because the loop cannot step past the end and
  spends more time on the end code. This is inside the specification's 0.05 and outside the own 0.02, and stays a
  listed miss.
- After ``load`` the first code on the pins is the loaded one, ``ready`` is low for exactly one window and then
  high.

Lag-1 and the hand check
~~~~~~~~~~~~~~~~~~~~~~~~

A latch with no noise gives runs of exactly 8 equal bits under the loop and abs(R(1) - p^2) of about
0.25 - 0.5 / 8 = 0.19, which fails the lag-1 row, so the loop cannot hide a dead source.

For a loop that dithers between two codes 3 sigma apart with the balance halfway, p_a = Phi(-1.5) and p_b =
Phi(1.5). By symmetry p = 0.5, and within a window neighbouring bits share their code, so

    R(1) - p^2 = ((p_b - p_a) / 2)^2 (1 - 2 c / W)

with c the fraction of window edges where the code changes. A window at code a stays when at least 3 of its 8 bits
are ones, which has a chance of 0.0143, so c = 0.986 and the hand value is 0.1414 (0.1877 without the window edges).
80000 bits of the RTL on that latch read within 0.005 of it, and p within 0.005 of 0.5.

Planted fault
-------------

``tests/faults/trim_ctl_carry_keeps_fine.patch`` makes a carry step the coarse code and keep the fine code and
``ready``, with no new search. The faults check runs the carry tests on a copy with it, and 61 of the 90 fail, all of
them where the coarse step is large.

Open
----

The controller has not run at transistor level yet. The prob bench runs it through d_cosim with the noise on and
loads the bisected code. It is not hardened. Its falling-edge registers become flip-flops on an inverted clock then.
