Design review table
===================

The first review of the plan found ten failing cases, and a second review added four more. Each row below gives
the case, its severity, what we changed, and the test or run that now covers it. A row marked *open* names the part
that will bring its test. Runs are named by their folder under ``build/`` and the command that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A clocked inverter that holds the last bit loads the latch, so the flip point follows the previous bit.
     - high
     - A minimum inverter on each latch output, then a static NOR SR pair. While the cell was brought up we found
       a second path of the same kind: the NOR input driven by ``set`` had a capacitance that depended on the held
       bit (0.5 mV of memory at tt). The input that ``set`` drives is now the PMOS next to vdd, which holds the load
       on ``set`` the same in both states.
     - Row ``memory`` of ``signoff/trng.toml`` (history bench, every corner, extracted cell): 0.005, 0.018 and
       0.014 mV at tt, ss_cold and ff_hot in ``signoff run signoff/trng.toml``. The limit is 0.06 mV, a tenth of the
       hand estimate of sigma, until the noise bench gives the reference sigma.
   * - 2
     - A dynamic node holding a 1 leaks at ff, 1.32 V, 125 C and loses the bit during reset.
     - high
     - The hold stage is static.
     - Row ``held_level`` (at least 90% of the swing, 9.9 ns after each decision): 100, 100 and 99.999% in the same
       run. The crossing at ff, 1.08 V, 125 C is *open* with the other corner crossings (``corners:crossings``).
   * - 3
     - Timing the falling output measures the glitch at the rising clock, so a wrong decision passes.
     - high
     - The resolve bench times the output that must rise to 90% of vdd, requires the other output below 10% and
       the rising one above 90% from 0.5 ns after the crossing to the falling clock edge, and prints the half period
       for a wrong, late or missing decision.
     - Fault ``resolve_wrong_sign`` (``tests/faults/resolve_wrong_sign.patch``) makes ``spec:resolve_1mv`` fail in the
       faults check. ``tests/test_waveforms.py`` covers the wrong, late, falling-back and unsettled cases.
   * - 4
     - The resolve bench applied ±1 mV around zero, which 30 aF of unmatched wiring can defeat.
     - medium
     - A noiseless bisection finds the balance input, the bench applies ±1 mV around it and prints ``offset_mv``,
       and the mirror test covers the whole cell except the pins and the named crossovers.
     - ``tests/test_mirror.py`` and ``tests/test_extracted.py``. With 30 aF added on ``p`` of the extracted netlist
       both polarities still resolve (0.555 ns at tt) and ``offset_mv`` moves by +0.21 mV (``doc/hand_checks.rst``).
   * - 5
     - A noiseless search leaves up to a whole trim step, and a static residual fails runs.
     - high
     - A tracking loop in the trim controller.
     - *Open*: trim controller and prob bench (``trng:spec:p_after_trim``).
   * - 6
     - No drawable static unit reaches a few percent of sigma.
     - high
     - Fine step at most 0.4 sigma with a dithering tracking loop.
     - *Open*: trim study and trim bench (``trng:spec:trim_range``).
   * - 7
     - A one-bit-per-step search at power-up ends sigma/2 to sigma from balance in silicon.
     - medium
     - A counting search at power-up, with the bisection used only as a simulation shortcut.
     - *Open*: trim controller and behavioural model.
   * - 8
     - The probability rows and a re-simulating fault do not fit the CI time.
     - high
     - Budgets of 24 trim devices and 15 s of one core per prob run.
     - T_2000 of the extracted cell without trim is measured (doc/datasheet.rst). The budget with the trim array is
       *open* with the trim study.
   * - 9
     - trnoise interpolates between its points and does not repeat with the seed.
     - high
     - Benches that gate CI use trrandom, held per cycle.
     - The T_2000 bench uses a trrandom source that changes in the middle of every reset phase. The static check and
       the ideal-comparator lag test are *open* with the noise benches (``noise:sizing``).
   * - 10
     - One static noise point leaves out the kT/C of reset and overstates the noise of devices that are off.
     - medium
     - Two static .noise cases and gated sources in the reference bench.
     - *Open*: noise benches (``noise:sizing``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Status
     - What was done
   * - 1
     - Nothing tells the column that the power-up search is still running, so it stores constant bits.
     - not built yet, listed
     - The rule (a ``ready`` output of the trim controller, low from reset until the search ends and while the trim is
       saturated, gating the column writes) stands in the reason of ``trng:spec:p_after_trim``.
   * - 2
     - Tracking only the fine code can stick at an end when the supply drifts.
     - not built yet, listed
     - The rule (one signed code that crosses zero and carries into the coarse bank, tested with drift past both
       ends) stands in the same pending row.
   * - 3
     - A cross-coupled latch cannot be its own mirror image without a short where outp and outn cross the axis.
     - fixed
     - Nets that change sides run in named crossovers: two Metal3 runs at two heights, mirror images of each other,
       landing on Metal2 legs that are themselves symmetric. Only these Metal3 and Via2 shapes are left out of the
       mirror test, and a test checks that each pair is an exact mirror image shifted in height. The extracted
       capacitances of ``p`` against ``q`` and ``outp`` against ``outn`` must agree within 100 aF (2.6 and
       -11.1 aF now). On the first sizes the crossover runs were stacked so that ``q`` ran beside ``inp`` but ``p``
       not beside ``inn``, which gave 560 aF of asymmetry and -11.8 mV of systematic offset at tt. Ordering the runs
       ``inp, p, q, inn`` brought that to -2.4 mV on those sizes. The chosen sizes read -3.4 mV.
   * - 4
     - No output load is defined, so the 1 ns row can pass with out and outb open.
     - fixed
     - The datasheet gives 10 fF as the maximum load on out and outb, and every bench of this cell (resolve,
       history, offset, T_2000) puts it on both outputs. The energy and prob benches will carry it too.
