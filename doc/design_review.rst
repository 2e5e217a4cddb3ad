Design review table
===================

The first review of the plan found ten failing cases, and a second review added four more. A review of the first
layout and a review of the changed plan followed. Each row below gives the case, its severity, what we changed, and
the test or run that now covers it. A row marked *open* names the part that will bring its test. Runs are named by
their folder under ``build/`` and the command that made them.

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
     - A first buffer stage on each latch output that returns to the same state at every reset. In the first
       layout this was a minimum inverter and a static NOR SR pair, whose NOR input on ``set`` had to be the PMOS
       next to vdd (0.5 mV of memory at tt the other way round). The output stage of finding L2 replaced both. Its
       first stage only switches once the latch has decided, because a plain inverter switched halfway while the
       latch regenerated at ff_hot and brought the memory back.
     - Row ``memory`` of ``signoff/trng.toml`` (history bench, every corner, extracted cell). With the output stage
       of finding L2 and the resized latch it reads 0.014, 0.018 and 0.005 mV at tt, ss_cold and ff_hot in ``signoff run
       signoff/trng.toml``. The limit is 0.06 mV, a tenth of the hand estimate of sigma; the reference sigma now measured
       is 1.46 mV at its least (ss_cold, ``doc/noise.rst``), and the limit stays as it is.
   * - 2
     - A dynamic node holding a 1 leaks at ff, 1.32 V, 125 C and loses the bit during reset.
     - high
     - The output is held by a keeper pair of static inverters, so no held level depends on leakage.
     - Row ``held_level`` (at least 90% of the swing, 9.9 ns after each decision): 100, 100 and 99.992% in the same
       run. The crossing at ff, 1.08 V, 125 C is *open* with the other corner crossings (``corners:crossings``).
   * - 3
     - Timing the falling output measures the glitch at the rising clock, so a wrong decision passes.
     - high
     - The resolve bench times each polarity after a cycle that decided the other way, from the clock edge to the
       later of the rising output through 90% of vdd and the falling output through 10%. Both must then hold to the
       falling clock edge, and a wrong, late or missing decision prints the half period.
     - Fault ``resolve_wrong_sign`` (``tests/faults/resolve_wrong_sign.patch``) makes ``spec:resolve_1mv`` fail in the
       faults check. ``tests/test_waveforms.py`` covers the wrong, late, unsettled and falling-back cases and the
       later of the two crossings in both orders.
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
     - A tracking loop in the trim controller (``rtl/trim_ctl.v``, ``doc/trim_controller.rst``): windows of 8 bits,
       one fine step when 2 or fewer or 6 or more are ones.
     - ``tests/test_trim_ctl.py`` on the latch model: 120 cases (40 offsets a corner, each with one Monte Carlo
       sample's fine bank) read at worst 0.0165, 0.0205 and 0.019 for abs(p - 0.5) at tt, ss_cold and ff_hot
       (``python3 study/trim_loop.py``), where the static landing of the search alone is up to 0.28 away. The
       transistor-level run is *open* with the prob bench (``trng:spec:p_after_trim``).
   * - 6
     - No drawable static unit reaches a few percent of sigma.
     - high
     - Fine step at most 0.4 sigma with a dithering tracking loop.
     - Row ``trim_step`` on the extracted cell: the largest of the three fine steps around the balance code is 0.32,
       0.26 and 0.33 of the reference sigma at tt, ss_cold and ff_hot (``doc/trim.rst``, ``build/rec2/trim``). The
       prob bench runs the controller RTL through d_cosim on the extracted cell (``doc/prob.rst``). One run at tt
       reads 0.0075 for abs(p - 0.5) and 0.0061 for abs(R(1) - p^2) (own rows ``p_nominal`` and ``lag1_nominal``),
       and with the noise source at zero (fault ``dead_source``) abs(R(1) - p^2) reads 0.188, which fails. The first 10
       samples at each corner, run outside CI, read at worst 0.0125 and 0.0156; samples 11 to 40 are *open*
       (``trng:spec:p_after_trim``).
   * - 7
     - A one-bit-per-step search at power-up ends sigma/2 to sigma from balance in silicon.
     - medium
     - A counting search at power-up, with the bisection used only as a simulation shortcut. The fine trials double
       their window as the step halves, to 2048 bits at the least bit.
     - ``tests/test_trim_ctl.py``: on the nominal latch at tt the counting search lands within 0.14 of p = 0.5 (one
       fine step) for 40 offsets, and a search of one bit a step up to 0.48 away. Over the first 2000 bits of the
       loop the one-bit search still holds 0.0265, because tracking pulls it in, and that test stays a listed miss.
       The search runs on all 120 cases.
   * - 8
     - The probability rows and a re-simulating fault do not fit the CI time.
     - high
     - Budgets of 24 trim devices and 15 s of one core per prob run.
     - The array has 20 devices, and the extracted cell 48. T_2000 with the array is 233, 243 and 240 s of one core at tt,
       ss_cold and ff_hot (``doc/datasheet.rst``), against the plan's target of 100 s and limit of 150 s, so the
       limit is missed. Most of it is the reltol of 2e-4 that the numerics checks now need (``doc/numerics.rst``);
       at 1e-3 the array cost about 50 s. The prob bench must plan its CI time on these figures. The reference noise bench and the code-by-code sweeps of
       the trim run outside CI.
   * - 9
     - trnoise interpolates between its points and does not repeat with the seed.
     - high
     - Benches that gate CI use trrandom, held per cycle.
     - The numerics and T_2000 benches hold one noise value per cycle, drawn with a fixed seed and changed in a
       1 ns ramp in the middle of every reset phase (``tests/test_numerics.py`` checks that each cycle sees its own
       value at its clock edge). The noise_static bench sizes per-device trrandom sources from .noise and holds
       them to the static cases within 10% (own row ``noise_static``, every corner), and the fault
       ``noise_one_sided_as_two_sided`` (sqrt(2) times the amplitude) must fail it. ``tests/test_noise.py``
       runs a held source into an ideal sign comparator (lag-1 error 0.0066 over 2000 edges) and keeps the
       trnoise case with the edge halfway between points (0.083, the shared-noise correlation). trnoise did
       not repeat with the seed in ``study/noise.py repeat`` (``doc/noise.rst``). The production source of the pv
       bench is held per cycle the same way, with its 1/f part from held sequences at octave-spaced periods.
   * - 10
     - One static noise point leaves out the kT/C of reset and overstates the noise of devices that are off.
     - medium
     - Two static .noise cases and gated sources in the reference bench.
     - The two static cases are built: clk high at the mid-integration point sizes the tail, the input pair
       and the cross-coupled devices, and clk low sizes the precharge devices, whose noise is the kT/C of reset
       (``doc/noise.rst``). The reference noise bench (``study/noise_reference.py``, outside CI) runs the
       per-device sources gated by conduction, without and with the noise of reset, at every corner, and
       ``tests/test_pvfit.py`` holds its sigma at tt to the hand calculation of kT/C plus integration noise.
       The reference sigma, gated with the noise of reset, reads 2.17, 1.46 and 4.36 mV at tt, ss_cold and
       ff_hot, 0.91 to 1.05 times the hand figure; without the reset noise it reads about half
       (``doc/noise.rst``, runs ``build/noise_reference/C_W``). The stationary way was started at every corner and
       stopped before its end, so it has no figure. The pv bench fits p(v) with the production source on the
       extracted cell in CI and recovers the reference sigma within 3% (own row ``pv_sigma``, limit 15%).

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
       saturated, gating the column writes) stands in the reason of ``trng:spec:p_after_trim`` and in the trim
       controller's issue.
   * - 2
     - Tracking only the fine code can stick at an end when the supply drifts.
     - not built yet, listed
     - The rule (one signed code that crosses zero and carries into the coarse bank, tested with drift past both
       ends) stands in the same pending row.
   * - 3
     - A cross-coupled latch cannot be its own mirror image without a short where outp and outn cross the axis.
     - fixed
     - Nets that change sides run in named crossovers (``outn``/``outp`` and ``out``/``outb``; the resized input pair
       keeps ``p``, ``q``, ``inp`` and ``inn`` on their own sides): two Metal3 runs at two heights, mirror images of each other, landing on Metal2 legs that are
       themselves symmetric. Only these Metal3 and Via2 shapes are left out of the mirror test, and a test checks that
       each pair is an exact mirror image shifted in height. The extracted capacitances of ``p`` against ``q`` and
       ``outp`` against ``outn`` must agree within 100 aF (``tests/test_extracted.py``). The output stage added a
       second way for a crossover to hurt. When ``outp`` reached the left half through a crossover of its own, the
       ``out`` and ``outb`` runs lay at different distances from it, ``outp`` coupled more to ``outb`` than ``outn``
       to ``out``, and the memory rose to 0.078 mV at ss_cold (``doc/sizing.rst``). Every ``outp`` and ``outn`` wire of
       the buffer is now drawn in the half cell, and the ``out`` and ``outb`` runs cross above the substrate ring,
       away from all of them.
   * - 4
     - No output load is defined, so the 1 ns row can pass with out and outb open.
     - fixed
     - The datasheet gives 10 fF as the maximum load on out and outb, and every bench of this cell (resolve,
       history, offset, energy, T_2000) puts it on both outputs. The prob bench will carry it too.

Review of the first layout
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Energy per bit of the extracted cell was about 0.5 pJ at tt and 0.7 pJ at ff_hot against the 0.5 pJ row, and
       an ideal clock source hides most of the clock's cost.
     - high
     - The energy bench counts vdd times the charge drawn into ``clk`` while current flows into it, as a CMOS driver
       spends it, and the own row ``energy_budget`` holds the cell to 0.25 pJ so that the trim array and wiring fit.
       The latch is resized for energy (``doc/sizing.rst``): a 4 / 0.13 um input pair, single-finger devices and no
       dummies.
     - Energy bench at every corner: 0.165, 0.116 and 0.242 pJ at tt, ss_cold and ff_hot in ``signoff run signoff/trng.toml``,
       against 0.515, 0.365 and 0.726 pJ before the resize. The row and the own budget are met. The hand check of
       switched capacitance in ``tests/test_energy.py`` reads 1.08 times the hand value (``doc/hand_checks.rst``).
   * - L2
     - The NOR pair flipped ``out`` and ``outb`` in sequence, so the falling output reached 10% of vdd 152 ps after
       the rising one reached 90% (1.105 ns at ss_cold), and the bench's 0.5 ns of grace hid it.
     - high
     - The bench times the later of the two outputs (finding 3). The NOR pair is replaced by an output stage that
       drives each output within two gates of the latch, with a keeper pair (``doc/datasheet.rst``).
     - Row ``resolve_1mv`` and own row ``resolve_margin`` (0.9 ns): 0.452, 0.836 and 0.361 ns at tt, ss_cold and
       ff_hot on the resized cell. Fault ``resolve_late_output`` delays the falling ``outb`` by about one gate and must fail
       ``spec:resolve_1mv``.
   * - L3
     - The smallest MOS capacitor on ``p`` or ``outp`` moved the balance by 1 to 5 sigma.
     - high
     - Fine units are difference pairs, one varactor on each latch output switched by one pin and differing by 0.045
       x 2^k um, so no node floats and only the difference counts.
     - Row ``trim_step`` at every corner (0.32, 0.26 and 0.33 of sigma) and the Monte Carlo sweep of the fine codes
       (T10). The lag-1 row with the loop running is *open* with the prob bench.
   * - L4
     - The planned 33 mV range was smaller than the largest Monte Carlo sample.
     - high
     - The range covers the largest of 40 schematic samples plus the extracted cell's offset at the middle code, with
       10% to spare.
     - Rows ``trim_range`` and ``trim_cover`` at every corner: the smaller reach is 135.6, 84.4 and 210.7 mV and the
       cover 2.06, 1.64 and 1.79 at tt, ss_cold and ff_hot (``build/rec2/trim``).
   * - L5
     - T_2000 was 289 s of one core. A 10 ps tstep capped the step at 10 ps, and with the cap lifted about 250 Newton
       iterations a cycle remained on 50 devices. reltol 5e-3 moved the balance by 0.5 mV.
     - high
     - 28 devices after the resize, no dummies. Transient settings chosen by three checks against a reference run
       of reltol 1e-5 and 2 ps steps: a step-control probe on the latch outputs and breakpoints in every reset phase
       (``doc/numerics.rst``).
     - Command bench ``numerics`` with the own rows ``numerics_balance``, ``numerics_repeat``, ``numerics_p`` and
       ``numerics_lag1`` against the stored reference bits, failing on a changed netlist, and the fault
       ``numerics_no_breakpoints``. T_2000 per corner in ``doc/datasheet.rst``: 73.1, 74.8 and 73.3 s of one core at tt,
       ss_cold and ff_hot.
   * - L6
     - Magic wrote as=0 on two dummies, the kit's subcircuit recomputed their diffusion, and ``q`` carried 0.45 um2
       more than ``p``, most of the -3.4 mV balance offset.
     - medium
     - No dummies. ``p`` and ``q`` each carry the 1.36 um2 drain of their input device and the 1.02 um2 source of
       their cross-coupled NMOS in the extracted netlist.
     - ``offset_mv`` of the resolve bench on the extracted cell: -0.110, -0.076 and -0.197 mV at tt, ss_cold and
       ff_hot, against 0 on the schematic and -2.97 mV at tt before the resize.

Review of the changed plan
--------------------------


.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - T_2000 of 40 s cannot be reached at about 6 us per device and Newton iteration.
     - high
     - Budget of 100 s (target) and 150 s (limit) with the trim array, at most 90 s before it. Fewer devices (28) and
       the step-control probe of the review, with reset breakpoints added because the probe alone missed check (a)
       on the resized cell.
     - T_2000 of the resized cell per corner with the chosen settings: 73.1, 74.8 and 73.3 s at tt, ss_cold
       and ff_hot, against at most 90 s (``doc/datasheet.rst``). The whole
       ``signoff run`` on 8 cores and under ``taskset -c 0,1`` is in the CI table there. With the trim array and
       the tighter settings that the numerical checks now need, T_2000 is 220 to 243 s and one prob run with the
       controller about 266 s of one core at tt, so the limit of 150 s is missed and the 120 probability runs
       (about 8 core-hours) do not fit the CI. The first 10 samples at each corner, run outside CI, meet both rows
       (worst 0.0125 and 0.0156 at tt); the rest stay *open* (``doc/prob.rst``).
   * - R2
     - The 152 ps lag of the later output belongs to the NOR hold stage, so no sizing of the latch brings it inside
       0.9 ns.
     - high
     - The output stage of finding L2. Its first stage switches only once the latch has decided, so that the held bit
       does not load the latch through the buffer's gates while the latch is near balance.
     - Resolve bench (rows ``resolve_1mv`` and ``resolve_margin``) and the history bench at every corner (row
       ``memory``, 0.005 to 0.018 mV against 0.06 mV on the resized cell).
   * - R3
     - With the halved input device the code saturates, so a rule that voided a run whose code never moved would
       catch the fault before p is judged.
     - medium
     - The prob bench checks that the co-simulator is alive by comparing the code that the controller prints with
       the code on the cell's pins at every cycle, and judges p whatever the code does.
     - ``tests/test_prob.py``: a missing or bare .vvp file, an output left off the d_cosim instance, and two trim
       pins wired in the wrong order each fail the run. The halved-input fault itself is not planted, because the
       trim cancels it (finding T12, ``doc/prob.rst``).
   * - R4
     - A fine bank that spans more than a coarse step steps the balance back at every carry.
     - medium
     - On a carry the controller steps the coarse code, lowers ``ready`` and searches the fine code again.
     - ``tests/test_trim_ctl.py``: a drift across each of the 15 coarse transitions in both directions at three
       corners, 90 stretches of 2000 bits after the carry, every one within 0.02 of p = 0.5 (worst 0.018 at
       ff_hot). The fault ``trim_ctl_carry_keeps_fine`` fails 61 of them.
   * - R5
     - The controller could not start from the bisected code, and a balance just inside an end code was read as
       saturated.
     - medium
     - A ``load`` input, and saturation only at an end code whose last window asked to move further out.
     - ``tests/test_trim_ctl.py``: after ``load`` ``ready`` is low for one window only, and with the balance 0.3 of a
       fine step inside an end code ``ready`` is high in 94% of the cycles. p of those bits is 0.021 and 0.027 off
       0.5 at the two ends, outside the own 0.02 (listed miss, ``doc/trim_controller.rst``).

Review of the trim direction
----------------------------


.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - An off finger is not neutral, so a bank drawn on one side carries an offset in both states.
     - high
     - Every coarse bit is a complementary pair: a finger on ``p`` gated by ``trim_ck`` and the same finger on ``q``
       gated by ``trim_cbk``, drawn with ``matched_pair`` about the axis (``doc/trim.rst``).
     - Mirror test over the whole cell, the fine pairs' designed width differences excepted
       (``tests/test_mirror.py``). Trim bench end codes on the extracted cell (``signoff sim signoff/trng.toml trim
       --corner tt,ss_cold,ff_hot -j 3 --out build/rec2/trim``): +135.6/-140.4, +84.4/-87.2 and +210.7/-218.8 mV at
       tt, ss_cold and ff_hot. At the middle code the extracted cell sits at -10.63, -9.05 and -13.64 mV, against
       -11.50 mV on the schematic at tt (``tests/cases/hand_resolve/tau.sp``). That is the code's own asymmetry
       between the 1.2 um finger and the three smaller ones, and the extracted and schematic cells agree on it.
   * - T2
     - A long finger acts as a capacitor and moves the balance the wrong way.
     - high
     - Minimum-length fingers only (l = 0.13 um), weighted by width.
     - Coarse sweep code by code on the extracted cell: every step moves the balance down (``build/trim_sweep/coarse``, ``doc/trim_study.rst``). Row
       ``trim_monotonic`` counts the fine steps around the balance code that go the wrong way: 0 at every corner.
   * - T3
     - A difference pair of equal width and different length missed 0.4 sigma at ff_hot.
     - medium
     - Fine pairs of different width, here varactor pairs on ``outp`` and ``outn``.
     - Row ``trim_step`` (at most 0.4 sigma) on the extracted cell: 0.639, 0.357 and 1.078 mV, that is 0.32, 0.26 and 0.33 of
       the reference sigma at tt, ss_cold and ff_hot.
   * - T4
     - Uneven coarse steps make a carry with a fixed fine code step backwards.
     - high
     - The fine span exceeds the largest coarse step by 1.46, 1.30 and 1.62 times at tt, ss_cold and ff_hot, and a
       carry repeats the fine search.
     - Coarse and fine sweeps (``build/trim_sweep``, ``doc/trim_study.rst``). On a carry the controller searches the
       fine code again (finding R4), and ``tests/test_trim_ctl.py`` crosses all 15 coarse transitions in both
       directions with a drift. The fault ``trim_ctl_carry_keeps_fine`` carries with the fine code unchanged and
       fails 61 of the 90 stretches.
   * - T5
     - The array's devices, load and energy were not measured before it was drawn.
     - high
     - Measured on the drawn array (``doc/trim_study.rst``). No row of the specification moves.
     - 48 devices. T_2000 233, 243 and 240 s against 82.4, 84.0 and 81.2 s without the array, over the
       150 s limit (finding 8). Energy per bit at ff_hot 0.3454 against 0.2538 pJ, and the later-output decision
       at ss_cold 0.926 against 0.837 ns (``build/rec2/energy``, ``build/rec2/resolve``). The own budgets
       ``energy_budget`` and ``resolve_margin`` are missed and listed in ``signoff/pending``; the rows
       ``energy`` (0.5 pJ) and ``resolve_1mv`` (1 ns) hold.
   * - T6
     - A fine bank whose wider devices all sit on one side pushes the balance one way only.
     - medium
     - Bits 0 to 4 put the wider varactor on ``outn`` and bit 5 on ``outp``, so the fine code is two's complement and
       the bank is centred at code 0 (1.28 um of varactor on ``outp`` against 1.24 um on ``outn``) without a centring
       device.
     - Trim bench end codes against the need (row ``trim_cover``): 2.06, 1.64 and 1.79 at tt, ss_cold and ff_hot.
   * - T7
     - At ff_hot the first decision after the start was seen about 1 mV from the steady balance.
     - medium
     - Every flip point of the trim bench follows a cycle that decided 0, so each code is judged on the second
       decision.
     - ``tests/test_trim_bench.py``: the deck's judged decision is the second, and on the schematic at ff_hot at the
       middle code the flip point judged on the first, second and third decision reads -14.251, -14.211 and -14.167
       mV, so on this cell the first decision lies 0.04 mV from the second, not 1 mV.
   * - T9
     - A fine step above about 1.2 sigma fails the lag-1 row when the loop dithers across it.
     - high
     - Varactor difference pairs, whose capacitance difference is linear in the width difference.
     - Every fine code of the nominal extracted cell at its balance coarse code (``build/trim_sweep/fine``): the
       largest step is 0.36, 0.28 and 0.37 of sigma at tt, ss_cold and ff_hot. Row ``trim_step`` holds the steps around the
       balance code at 0.4 sigma, and the lag-1 row with the loop running is *open* with the prob bench.
   * - T10
     - Mismatch of narrow fingers makes some Monte Carlo steps fail.
     - high
     - The fine bank is made of varactors, whose switched capacitance does not depend on a narrow finger's current.
       Their threshold mismatch still moves it, and the fix is not enough.
     - Every fine code of 40 Monte Carlo samples at each corner, from the single bits of each sample
       (``study/trim_sweep.py``, ``tests/cases/trim/sweep.txt``): the largest reads 1.71, 1.42 and 1.83 sigma at tt,
       ss_cold and ff_hot, and 7, 2 and 7 of 40 samples exceed 1 sigma. Own row ``trim_step_samples`` (steps around
       the balance code of 40 samples at tt in CI) reads 1.78 sigma in one sample, so the fix does not hold yet and
       the row stands in ``signoff/pending`` (``doc/trim_study.rst``).
   * - T11
     - The array's energy is about three times the estimate of T5.
     - medium
     - The own target stays at 0.25 pJ and is listed; the 0.5 pJ row must hold.
     - Energy bench with the trim pins counted as vdd times the charge drawn into each: the array costs 92 fJ a bit
       at ff_hot (0.3454 against 0.2538 pJ), of which 31 fJ through the trim pins. With every pin driven by a
       minimum CMOS inverter (``python3 study/trim_drivers.py``) the drivers deliver -0.03, -0.01 and 0.77 fJ a bit
       at tt, ss_cold and ff_hot, so the bench's count of the pins is an upper bound. The own budget is listed.
   * - T12
     - A trim that reaches the offset of a halved input device cancels the planted fault.
     - medium
     - The range is sized to the need and not narrowed below it.
     - ``python3 study/trim_halved.py`` on the trim bench folders of ``build/rec2/trim``: with the device on ``p``
       halved the extracted cell sits at +163.3, +114.2 and +230.6 mV at the middle code, and the end codes still
       bring it to -34.8, -8.5 and -72.3 mV, so the trim cancels the fault at every corner. The fault is therefore
       not caught by the range and stays listed (``trng:faults:halved_input*``) for the prob bench.
   * - T8
     - The primitive library had no matched pair or dummies, although the trim array places its pairs mirror-wise
       about the latch axis.
     - medium
     - ``matched_pair`` (mirror and ABBA patterns) and ``dummies`` (poly on field) in ``morsel_latch/primitives.py``.
       The input pair and both cross-coupled pairs are drawn through them, and the builder is split by block
       (``doc/layout.rst``).
     - ``tests/test_primitives.py``: the XOR of each mirror pair with its mirror image is empty on every layer, the
       ABBA centroids coincide on the grid, each bad parameter raises ``LayoutError``, and the as, ad, ps and pd of
       the input pair and both cross-coupled pairs equal their partners' in the extracted netlist. The fault
       ``matched_pair_long_outer_diffusion`` lengthens one outer diffusion and must fail that test. The mirror test
       of the whole cell (``tests/test_mirror.py``) still passes.
   * - T13
     - The datasheet claimed outputs valid 1 ns after the rising clock on noise, a lower balance at every coarse
       step, and trim figures without naming their ideal pin sources.
     - low
     - Words qualified.
     - No run; words only.

Check of the energy bench
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - A second simulation of the extracted cell, with the trapezoidal rule at a 5 ps step, read the energy per bit
       2.5 to 4% above the energy bench (247.5 against 241.7 fJ at ff_hot). The bench's Gear at a 50 ps step read
       ff_hot low and decided bits against the sign of their input, so the own 0.25 pJ budget was reported as met.
     - medium
     - The bench integrates with Gear at a 5 ps maximum step, chosen against a stored reference run (trapezoidal
       rule, reltol 1e-5, 2 ps) on the same noise inputs at every corner. The reference's clock part is its net
       charge near the rising edges, because the trapezoidal rule rings on the clock current (``doc/energy.rst``).
     - Rows ``energy_reference`` (1%), ``energy_bits`` (0) and ``energy_clock`` (1%) at every corner, the fault
       ``energy_coarse_step``, and ``test_the_bench_passes_and_a_50_ps_step_fails_the_check_at_ff_hot`` in
       ``tests/test_energy.py``. The own budget read 0.2533 pJ at ff_hot, and 0.2538 pJ with the dummies of T8, and stands in
       ``signoff/pending``.

Statistics
----------

The FIPS 140-2 step of the plan runs on a behavioural model whose trim loop is compared bit for bit with the RTL
(``tests/test_behave.py``), and the four tests and their bounds have cases just inside and outside every bound,
compared with rngtest (``tests/test_fips.py``). The model found two weaknesses of the trim loop, which stand as
``stats:fips140`` in ``signoff/pending``: the dither between fine codes 0.3 sigma apart fails the poker test at tt
and ff_hot, and after a load 10 fine codes off balance ``ready`` rises before the loop has reached the balance
(``doc/statistics.rst``).

