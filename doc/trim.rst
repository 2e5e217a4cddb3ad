Offset trim array
=================

The trim array moves the balance point of the latch so that every Monte Carlo sample at every corner can be brought
to balance. It has two banks, both inside the ``trng`` cell and both drawn mirror-wise about the latch axis. The
coarse bank lets a little more current past one integration node than past the other. The fine bank puts a little
more switched capacitance on one latch output than on the other. The trim controller (``doc/trim_controller.rst``)
drives the 14 trim pins. It runs at transistor level only in the prob bench, so every other bench that does not
search the code runs the cell at the middle code, coarse 8 and fine 0.

Coarse bank
-----------

Bit k of the coarse bank is a complementary pair of minimum-length NMOS fingers from the integration nodes to
``tail``. ``Mck_p`` from ``p`` is gated by ``trim_ck`` and ``Mck_q`` from ``q`` by ``trim_cbk``, so one finger of
each pair conducts in every state and both sides carry the same devices. A conducting finger is a slice of the input
pair with its gate at vdd, so it discharges its node faster and the balance falls. The widths are 0.15, 0.3, 0.6 and
1.2 um. The 0.15 um finger is drawn as a dogbone, with its active widened to take the contacts 0.14 um from the gate.

The coarse code is plain binary. Code 0 turns on every finger on ``q`` and code 15 every finger on ``p``, so the
balance falls as the code rises and the loop crosses zero without a sign bit. The code is monotonic with ideal
sources on the trim pins. Driven by logic cells, the steps from code 3 to 4 and from 11 to 12 can be flat or
slightly reversed. Its steps are uneven. The 0.15 and 0.3 um fingers move the balance by nearly the same amount, so
every even code steps by about a quarter of the bank's range and every odd code by a few mV (table in
``doc/trim_study.rst``).

Fine bank
---------

Bit k of the fine bank is an NMOS varactor difference pair. ``Mfk_p`` has its gate on ``outp`` and ``Mfk_n`` on
``outn``, and both have drain and source on ``trim_fk``. With ``trim_fk`` low and the gate near vdd the channel is
inverted, and with ``trim_fk`` high the device is in depletion, which is the smaller capacitance. The two devices of
a pair differ in width by 0.045 x 2^k um, so only that difference moves the balance. Because both states of a pair
push the balance the same way (about two thirds of a varactor's capacitance stays when it is switched off), bits 0
to 4 put the wider device on ``outn`` and bit 5 puts it on ``outp``. The fine code is therefore two's complement, and
at code 0 the bank adds 1.44 um of varactor to ``outp`` against 1.395 um to ``outn``, so it needs no centring device.

.. list-table:: Devices of the array, every one an ``sg13_lv_nmos`` with l = 0.13 um
   :header-rows: 1

   * - Bit
     - On ``p`` or ``outp`` (um)
     - On ``q`` or ``outn`` (um)
     - Gate
     - Drain and source
   * - coarse 0 to 3
     - 0.15, 0.3, 0.6, 1.2
     - the same
     - ``trim_ck`` on ``p``, ``trim_cbk`` on ``q``
     - ``p`` or ``q``, and ``tail``
   * - fine 0 to 4
     - 0.3
     - 0.345, 0.39, 0.48, 0.66, 1.02
     - ``outp`` and ``outn``
     - ``trim_fk``
   * - fine 5
     - 1.74
     - 0.3
     - ``outp`` and ``outn``
     - ``trim_f5``

The schematic ``xschem/trim.sch`` and its symbol are written by ``xschem/trim_array.py``, and
``morsel_latch/trimcode.py`` holds the code, the port order and the bench sources.

.. list-table:: Ports added to the cell
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - trim_c0 to trim_c3
     - input
     - Coarse code, plain binary. High turns on the finger on ``p``.
   * - trim_cb0 to trim_cb3
     - input
     - Complement of the coarse code. High turns on the finger on ``q``.
   * - trim_f0 to trim_f5
     - input
     - Fine code, two's complement. Raising it lowers the balance.

Layout
------

The array fits in the space inside the substrate ring beside the tail and input pair, so the cell stays 16.57 by
26.785 um (443.83 um2). The coarse pairs sit in a two by two grid at the bottom and the fine pairs in two columns
above them, either side of one Metal2 line of ``outn`` (``outp`` on the right). Each ``trim_ck`` and ``trim_fk`` runs in
Metal3 to the left edge, and each ``trim_cbk`` to the right edge. A ``trim_fk`` run crosses the axis to reach both
devices of its pair and is a port at both edges. The fine pairs are the only intended difference between the two
halves of the cell, and the mirror test exempts exactly their shapes (``tests/test_mirror.py``). The wiring of the
array adds about 3 fF to each of ``outp`` and ``outn`` (10.8 fF extracted, 7.7 fF before).

Trim bench
----------

The command bench ``benches/trim.py`` writes one deck for one sample and runs it on one thread. Each flip point is
a bisection on the input after a cycle that decided 0, so every code is judged on the second decision after the
bench starts (review finding T7). The deck finds:

- the flip point at both end codes (coarse 0 with fine -32, coarse 15 with fine 31) and at the middle code, in a
  window of ±400 mV,
- the balance code, as the highest coarse code whose decision at zero input is still 0 with the fine code at 0, then
  the highest fine code at that coarse code, moving the coarse code by one where the fine code runs out,
- the flip points at the four fine codes from one below the balance code to two above it, in a window of ±12 mV.

It prints the reach each way (``range_mv``, once for each way), the largest of the three fine steps, that step over
the reference noise sigma of ``tests/cases/noise/reference_sigma.txt``, and the count of steps that move the balance
the wrong way. The reach is that of ideal sources on the trim pins, and pins driven by logic cells shorten it. The
cover divides the smaller reach by the offset that the trim must cancel: the largest of 40 schematic Monte Carlo
samples at the same corner (``tests/cases/trim/need.txt``, written by ``study/trim_need.py``) plus the extracted
cell's own offset at the middle code. The schematic samples already carry the offset of the middle code, so this
counts it twice and errs on the safe side. A flip point at the edge of its window, a saturated balance code or a
record of another netlist gives no figure.

.. list-table:: Rows of the trim bench
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Where
   * - ``trim_range`` (specification)
     - ``trim.range_mv``, each way
     - at least 30 mV
     - every corner
   * - ``trim_cover``
     - ``trim.cover``
     - at least 1.1
     - every corner
   * - ``trim_step``
     - ``trim.fine_step_sigma``
     - at most 0.4
     - every corner
   * - ``trim_monotonic``
     - ``trim.nonmonotonic``
     - 0
     - every corner
   * - ``trim_step_samples``
     - ``trim_steps.fine_step_sigma``
     - at most 1.0
     - 40 samples at tt

The same script with ``--sweep`` measures the flip point code by code, outside CI (``study/trim_sweep.py``).
