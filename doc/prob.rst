Prob bench
==========

The prob bench measures what the specification's probability rows ask for: abs(p - 0.5) and abs(R(1) - p^2) over
2000 bits of the extracted cell at 100 MHz, with device noise and with the trim controller tracking. It is the only
bench in which the controller runs at transistor level.

Operation
---------

``benches/prob.py`` runs in four steps, each in the run folder that signoff hands it.

1. A noiseless search finds the starting code at zero input, the same coarse and fine boundary search as the trim
   bench (``doc/trim.rst``). It stands in for the controller's power-up search, which is a simulation shortcut: the
   counting search is checked on the latch model instead (``doc/trim_controller.rst``).
2. ``rtl/trim_ctl.v`` is compiled by iverilog together with ``rtl/trim_ctl_cosim.v``, a wrapper with the same
   ports that prints the code and ``ready`` after every falling edge. vvp must load the file on its own first.
3. One transient of 2002 cycles runs the cell with both inputs at vdd and the production noise source at ``inp``
   (one held value a cycle of the reference sigma, plus its 1/f part, ``doc/noise.rst``), with the settings that
   passed the numerical checks (``doc/numerics.rst``). The controller runs in ngspice's d_cosim. Its inputs come
   through adc bridges at vdd/2 (``clk``, ``out``, a reset in the first cycle and ``load`` with the searched code in
   the second), and its 15 outputs drive the trim pins and ``ready`` through dac bridges with 50 ps edges.
4. The bits are ``out`` 9.9 ns after each rising edge. The 2000 bits from the third rising edge on, the first to
   be decided with the loaded code, give ``p_error`` and ``lag1_error``, with R(1) the mean of b(k) b(k+1).

The run fails, with no figure, when vvp cannot load the compiled file, when ngspice prints that the ports of the
d_cosim instance and of the Verilog module differ in number, when the controller printed fewer lines than there
were cycles, or when the code and ``ready`` on the cell's pins at a rising edge differ from what the controller
printed after the falling edge before. With a bare module name in place of the file, Icarus cannot open its input
and d_cosim runs on with every output at 0, and in one try on this machine ngspice then hung. ngspice also lowers
the case of sim_args, so an absolute path through a folder with capitals was not found in a clean-clone CI. The
bench therefore compiles the controller into the run folder, names it there by a lower-case name, and loads it with
vvp before ngspice starts. A code that stays at an end of the
range is a legal outcome, and the run goes on to judge p.

ngspice lowers trtol from 7 to 1 for a whole circuit as soon as it holds any XSPICE device, and prints "Reducing
trtol to 1 for xspice 'A' devices". On 200 cycles at tt this took the time points from 19700 to 34468 and the cpu
time from 28 to 50 s, even with only a digital source in the deck and nothing connected to the cell. The control
variable ``xtrtol`` sets it back to 7, and the same 200 cycles then gave the same waveforms, point for point, as
the deck without any XSPICE device. The bench sets it, so the controller runs under the step control that passed
the numerical checks.

.. list-table:: Printed by the bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``p_error``, ``lag1_error``
     - abs(p - 0.5) and abs(R(1) - p^2) of the 2000 bits, six decimals
   * - ``start code``
     - the searched code that was loaded
   * - ``codes visited``
     - how many codes the pins carried in the 2000 cycles, and the lowest and highest
   * - ``ready_low_cycles``
     - cycles of the 2000 with ``ready`` low (8 after a load, one tracking window)
   * - ``prob_cpu_s``, ``search_cpu_s``
     - cpu time of the transient and of the search, one core each

Rows and faults
---------------

The own rows ``p_nominal`` and ``lag1_nominal`` take one run of the nominal cell at tt (bench ``prob_nominal``),
and hold both figures at the specification's 0.05. They carry the planted fault ``dead_source``, which sets the noise
source to zero. The loop then moves the code once a window between two codes, the bits come in runs of the
tracking window, and ``lag1_nominal`` must fail.

The specification's rows ``p_after_trim`` and ``lag1`` take the bench by the name ``prob``, on 40 Monte Carlo samples
at three corners. That bench name is not configured in ``signoff/trng.toml``, so ``signoff run`` prints both rows as
not measured and ``signoff/pending`` lists them with the figures below. One run takes 3.3 to 4.4 core-minutes, so
the 120 runs take about 8 core-hours, over an hour on the 8 cores of this machine and more than the 60 minutes of
the whole CI. ``study/prob.toml`` adds the bench under the name ``prob`` for runs outside CI.

The halved-input fault of the specification is not planted. The trim cancels a halved input device at every corner
(``doc/trim_study.rst``, section "Halved input device"), so a prob run would not catch it, and the layout generator
draws both input devices from one cell, so a schematic patch stops the build instead of failing a row.

Results
-------

.. list-table:: One run of the nominal cell at tt
   :header-rows: 1

   * - Figure
     - Value
   * - Start code
     - coarse 7, fine 9
   * - Codes visited
     - 6, fine 7 to 12 at coarse 7
   * - p, ``p_error``
     - 0.5075, 0.0075
   * - ``lag1_error``
     - 0.0061
   * - ``ready_low_cycles``
     - 8
   * - ``prob_cpu_s``, ``search_cpu_s``
     - 258.5, 16

The run is ``signoff sim signoff/trng.toml prob_nominal --corner tt --out build/prob_nominal``, with the test suite
running on the same machine. The same bench by hand on the same netlist, while a clean-clone CI ran, gave the same
bits and 265.7 s. T_2000 of the chosen settings without the controller was 220 s in the settings study
(``doc/numerics.rst``), so the controller and its bridges add about a sixth with ``xtrtol`` set. The device
evaluations of the 48 devices of the extracted cell dominate, as in T_2000.

With the noise source at zero (the patch of the fault ``dead_source``, run by hand at tt) the loop stepped between
fine codes 9 and 10 in runs of 8 bits, p read exactly 0.5 and ``lag1_error`` 0.1877, the value that the latch model
gives for a noise-free latch (0.25 - 0.5 / 8 = 0.1875, ``doc/trim_controller.rst``).

.. list-table:: The first 10 of the 40 Monte Carlo samples at each corner, outside CI
   :header-rows: 1

   * - Corner
     - ``p_error``, worst and spread
     - ``lag1_error``, worst and spread
     - Codes visited in 2000 cycles
     - ``prob_cpu_s``
   * - tt
     - 0.0125 (sample 3), sigma 0.0037
     - 0.0156 (sample 1), sigma 0.0049
     - 4 to 7
     - 207 to 257
   * - ss_cold
     - 0.0080 (sample 3), sigma 0.0025
     - 0.0039, sigma 0.0010
     - 4 to 6
     - 223 to 265
   * - ff_hot
     - 0.0085 (sample 3), sigma 0.0029
     - 0.0131, sigma 0.0046
     - 3 to 5
     - 195 to 237

The run is ``signoff sim study/prob.toml prob --samples 10 --corner tt,ss_cold,ff_hot -j 4 --out
build/prob_samples``, while a clean-clone CI shared the machine. Every one of the 30 runs meets both rows of the
specification with a wide margin, and in every run ``ready`` was low only in the first window after the load, so no
run carried or saturated. The starting codes spread from coarse 5 to 10. Sample 3 at tt, whose fine step from code
-1 to 0 is 1.78 sigma (row ``trim_step_samples``), started at coarse 7, fine -1 and dithered across that step between
fine codes -4 and 0, and still read 0.0125 and 0.0110. Samples 11 to 40 were not run.

