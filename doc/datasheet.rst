trng datasheet
==============

The ``trng`` cell is a clocked StrongARM latch whose two inputs are tied to vdd in entropy mode, followed by a
dynamic output buffer. When clk is low the tail is off and PMOS devices precharge the integration nodes ``p``,
``q`` and the latch outputs ``outp``, ``outn`` to vdd. When clk rises the tail turns on, the input pair discharges
``p`` and ``q``, and the cross-coupled inverters regenerate until one latch output falls. With equal inputs the
decision is set by device noise and the residual offset, which the offset trim array cancels (``doc/trim.rst``).
The trim controller beside the cell (``rtl/trim_ctl.v``, ``doc/trim_controller.rst``) searches the trim code at
power-up, then dithers the fine code so that the average of the bits stays at 0.5, and raises ``ready`` while the
bits may be stored.

The buffer drives ``out`` and ``outb`` together, each within two gates of the latch. Take a 1 (``outn`` falls):

- ``set`` rises through an inverter on ``outn`` whose PMOS source is ``outp`` rather than vdd. It conducts only
  once ``outp`` stands a threshold above ``outn``, so ``set`` stays low while both latch outputs sit at their
  common level during regeneration.
- ``sf`` falls through an NMOS whose gate is ``outp`` and whose source is ``outn``, again only once the latch has
  decided. Its PMOS pull-up, gated by ``set``, lets go at the same time.
- ``out`` is pulled up by a PMOS gated by ``sf``, and ``outb`` is pulled down by an NMOS gated by ``set``.

A 0 does the same through ``reset`` and ``rf``. During reset ``set``, ``reset`` return low and ``sf``, ``rf``
return high, so the latch sees the same load in every cycle, and a keeper pair of minimum inverters holds ``out``
and ``outb`` until the next decision. Because nothing in the buffer moves until the latch has decided, the held bit
reaches the latch near balance only through the wiring between ``out``, ``outb`` and the latch outputs (0.005 to
0.018 mV of memory on the extracted cell, ``doc/sizing.rst``). A plain inverter in place of the first stage switches halfway at
ff_hot, where the latch regenerates near its threshold, and gave 0.1 to 0.15 mV of memory on the schematic
(``doc/sizing.rst``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 100 MHz clock. High evaluates, low resets.
   * - inp, inn
     - input
     - Latch inputs, both tied to vdd in entropy mode. ``out`` is 1 when inp is above inn.
   * - out, outb
     - output
     - Decision, held until the next rising clock. Both outputs are valid within 1 ns of the rising clock for an
       input of 1 mV or more from the balance. A decision on device noise alone can take longer, so the bit is taken
       on the falling clock, as the trim controller does. The maximum load is 10 fF on each output, set for one
       input of the trim controller, the column's write driver and about 50 um of wiring. Every bench puts this
       load on both outputs.
   * - trim_c0 to trim_c3, trim_cb0 to trim_cb3
     - input
     - Coarse trim code (plain binary) and its complement, static CMOS levels.
   * - trim_f0 to trim_f5
     - input
     - Fine trim code (two's complement), static CMOS levels. Raising either code lowers the balance, except that
       the coarse steps from 3 to 4 and from 11 to 12 can be flat or slightly reversed.
   * - vdd, vss
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V.

Every bench that does not search the trim code runs the cell at coarse 8 and fine 0.

Devices
-------

Sizes live in ``xschem/latch.sch``, ``xschem/buffer.sch`` and ``xschem/trim.sch``, and the layout generator reads them
from the netlist. The trim array's devices are listed in ``doc/trim.rst``.

.. list-table::
   :header-rows: 1

   * - Instance
     - Type
     - W / L (um)
     - Fingers
   * - Mtail
     - nmos
     - 4 / 0.13
     - 2
   * - Min_p, Min_q
     - nmos
     - 4 / 0.13
     - 1, one finger a side of a shared source on the cell axis
   * - Mn_left, Mn_right
     - nmos
     - 3 / 0.25
     - 1
   * - Mp_left, Mp_right
     - pmos
     - 4 / 0.13
     - 1
   * - Mpre_p, Mpre_q, Mpre_outp, Mpre_outn
     - pmos
     - 0.3 / 0.13
     - 1
   * - Mset_p, Mreset_p (source on the other latch output)
     - pmos
     - 0.6 / 0.13
     - 1
   * - Mset_n, Mreset_n
     - nmos
     - 0.3 / 0.13
     - 1
   * - Msf_p, Mrf_p
     - pmos
     - 0.3 / 0.13
     - 1
   * - Msf_n, Mrf_n (gate and source on the latch outputs)
     - nmos
     - 0.6 / 0.13
     - 1
   * - Mup_out, Mup_outb
     - pmos
     - 2.5 / 0.13
     - 1
   * - Mdown_out, Mdown_outb
     - nmos
     - 1.2 / 0.13
     - 1
   * - Mkeep_out, Mkeep_outb (n and p)
     - nmos, pmos
     - 0.3 / 0.13
     - 1

Results
-------

The extracted figures are of the cell with the trim array at the middle code (coarse 8, fine 0), from ``signoff run
signoff/trng.toml`` of the commit "Numerics fault runs probe_only against the new chosen settings ..." (run folder
``build/signoff/trng``). The trim pins are driven by ideal sources. Pins driven by logic cells move the balance at the
middle code and shorten the trim reach. T_2000 comes from ``signoff sim signoff/trng.toml t2000 --corner
tt,ss_cold,ff_hot -j 3 --out build/rec2/t2000b``, which shared the machine with other simulations. The schematic rows
and the Monte Carlo figures at ss_cold and ff_hot are of the cell before the trim array and its dummies (the runs are
named in ``doc/sizing.rst``). The 1 mV decision is the later of the rising output through 90% of vdd and the falling
output through 10%, the worse of the two polarities. The figures of the cell before the array are in
``doc/trim_study.rst``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - 1 mV decision, extracted (ns)
     - at most 1, own 0.9
     - 0.514
     - 0.926
     - 0.415
   * - 1 mV decision, schematic before the array (ns)
     - own 0.6
     - 0.405
     - 0.749
     - 0.328
   * - Energy per bit, extracted (pJ)
     - at most 0.5, own 0.25
     - 0.2392
     - 0.1680
     - 0.3454
   * - of which vdd (pJ)
     -
     - 0.1876
     - 0.1271
     - 0.2820
   * - of which the clock pin, as a CMOS driver spends it (pJ)
     -
     - 0.0263
     - 0.0207
     - 0.0328
   * - of which the trim pins, vdd times the charge drawn in (pJ)
     -
     - 0.0253
     - 0.0201
     - 0.0306
   * - Energy per bit against the reference run (%)
     - at most 1
     - 0.22
     - 0.00
     - 0.43
   * - Balance input at the middle code, extracted (mV)
     -
     - -10.63
     - -9.05
     - -13.64
   * - Flip point after a 1 against after a 0, extracted (mV)
     - at most 0.06
     - 0.009
     - 0.009
     - 0.009
   * - Held level 9.9 ns after the decision, extracted (% of swing)
     - at least 90
     - 100
     - 100
     - 99.992
   * - Trim reach each way, extracted (mV)
     - at least 30
     - +135.6, -140.4
     - +84.4, -87.2
     - +210.7, -218.8
   * - Cover of the largest schematic sample plus the middle code's offset
     - own 1.1
     - 2.06
     - 1.64
     - 1.79
   * - Largest fine step around the balance code over sigma
     - own 0.4
     - 0.32
     - 0.26
     - 0.33
   * - Reference noise sigma (mV)
     -
     - 2.018
     - 1.375
     - 3.312
   * - Offset sigma, 40 samples, extracted (mV)
     - budget 7
     - 14.53
     - 12.5, before the array
     - 29.5, before the array
   * - Largest offset sample, extracted (mV)
     -
     - 46.7
     - 28.8, before the array
     - 73.0, before the array
   * - Offset sigma and largest of 40 samples, schematic with the array at the middle code (mV)
     -
     - 24.2, 55.1
     - 17.8, 42.5
     - 42.7, 104.2
   * - T_2000, one core (s)
     - own target 100, limit 150
     - 232.7
     - 242.7
     - 240.1
   * - Area of the cell (um2)
     - at most 600
     - 443.8
     -
     -

The energy bench finds the balance input by a noiseless bisection, then runs 20 warm-up and 200 measured cycles
with 0.6 mV of held noise on ``inp`` (102 ones of 200 at every corner, with the seed fixed). The clock part counts only
the charge that flows into ``clk``, which a CMOS driver cannot take back, and the trim pins are counted the same way,
which is an upper bound for static pins (``doc/trim_study.rst``). The hand check of these figures is in
``doc/hand_checks.rst``.

Every row of the specification that the cell can meet without the prob bench is met at every corner, the trim range
among them. The own budgets that the array misses stand in ``signoff/pending`` with their figures: the later-output
decision at ss_cold (0.926 against 0.9 ns), the energy at ff_hot (0.3454 against 0.25 pJ), and the largest fine step
of one Monte Carlo sample at tt (1.78 against 1 sigma). T_2000 misses the plan's limit of 150 s, because the long-run
settings now need reltol 2e-4 (``doc/numerics.rst``). The 0.6 ns budget for the decision and the 7 mV budget for the
offset are missed as before (``doc/sizing.rst``).

The extracted offset sigma reads lower than the schematic one (14.53 against 24.2 mV at tt), as it has on every
layout so far, and we have not found its cause. At ff_hot the offset is more than twice that at ss_cold, likely
because the input pair leaves its saturation soonest there, and the trim range is sized on the ff_hot samples.

Layout
------

The layout is drawn by ``morsel_latch`` on klayout.db. Everything left of the cell axis is one cell, placed as it
is and mirrored. The tail, the input pair and the cross-coupled pairs straddle the axis and are symmetric by construction, the
pairs drawn with ``matched_pair`` and ended by poly dummies (``doc/layout.rst``). The input pair is one active with
a finger on each side of a shared source on the axis, so ``inp``, ``p``, ``inn`` and ``q`` stay on
their own sides. Nets that change sides (``outn``/``outp`` at the cross-coupled gates, and ``out``/``outb``) run in
crossovers, two Metal3 runs at two heights that are mirror images of each other. The rows from the bottom are the
tail, the input pair, the cross-coupled NMOS, the latch PMOS, an n-well tie bar, the buffer PMOS and the buffer
NMOS. Each cross-coupled NMOS has its source straight above the drain of the input device on its side. A
substrate-tie ring surrounds the cell and an n-well tie ring the two PMOS rows. Metal2 runs vertically and Metal3
horizontally, and the ports are labelled on Metal2 at the cell edges (``clk``, ``inp``, ``inn`` at the bottom,
``out``, ``outb`` at the top) and on the rings (``vdd``, ``vss``). The inner nets ``p``, ``q``, ``outp``, ``outn`` and
``tail`` carry Metal2 labels in the top cell, so that the noise benches reach them on the extracted cell.

No dummy devices are drawn. Every latch device except the tail is a single finger, and the mirror image gives the
two devices of each pair the same surroundings, so a dummy would only add a device to every Newton iteration. The
first layout had twelve, and Magic wrote as=0 on some of them, which made the kit's subcircuit recompute their
diffusion and left ``q`` with 0.45 um2 more diffusion than ``p``. In the resized cell ``p`` and ``q`` each carry the
1.36 um2 drain of their input device and the 1.02 um2 source of their cross-coupled NMOS, and the extracted netlist
has 28 devices.

The buffer's columns run outward from the axis: the ``set`` inverter, the ``sf`` pair, the output devices and the
keeper, each a PMOS above the n-well tie bar with its NMOS across it. The PMOS devices are aligned at their tops and
the NMOS at their bottoms, so every gate of a row lies at one height. ``outp`` reaches the buffer on the Metal2
line of the cross-coupled gates, which is turned over to the ``sf`` column just above the latch, because its mirror
image carries ``outn`` 0.6 um away. The ``out`` and ``outb`` crossover runs lie a micrometre apart above the substrate
ring at the top of the cell, clear of every latch wire. In the buffer PMOS row they gave 0.069 mV of memory at tt
through their coupling to ``outp`` and ``outn``.

The cell is 16.57 um wide and 26.785 um tall (443.8 um2). The trim array sits in the room beside the input pair and
the tail (``doc/trim.rst``), so the cell did not grow.

Simulation time
---------------

The probability rows of later issues run the cell for 2000 cycles per sample, 123 times in CI. T_2000 is the cpu
time of one such run without the trim array: the extracted cell with one held noise value of 1 mV sigma per cycle
at ``inp``, changed in a 1 ns ramp in the middle of each reset phase, at the corner's noiseless balance, with the
settings that ``doc/numerics.rst`` chose (reltol 1e-3, trapezoidal rule, 1 ns steps, the step-control probe and
the reset breakpoints). There is no ``.option interp``. The run is ``signoff sim signoff/trng.toml t2000 --corner
tt,ss_cold,ff_hot -j 3 --out build/t2000``. The table below is of the cell before the dummies, with nothing else on
the 8-core machine:

.. list-table::
   :header-rows: 1

   * - Corner
     - T_2000, one core (s)
     - Balance (mV)
     - Ones of 2000
     - Lag-1 error
   * - tt
     - 73.1
     - -0.101
     - 1001
     - 0.010
   * - ss_cold
     - 74.8
     - -0.075
     - 1002
     - 0.011
   * - ff_hot
     - 73.3
     - -0.204
     - 994
     - 0.009

The worst corner needs 74.8 s against the budget of 90 s before the trim array (finding R1), which leaves 75 s for
the array within the plan's limit of 150 s. The cell with the dummies read 82.4, 84.0 and 81.2 s at tt, ss_cold and
ff_hot (``build/t2000_after``), with the cell before the dummies at 80.6, 81.1 and 81.1 s in the same minutes
(``build/t2000_before``) while three runs of the reference noise bench shared the machine, so the dummies cost up to
3 s at the worst corner (``doc/sizing.rst``). The first layout needed 289 s at tt with a 10 ps step cap and 50
devices. The numerics bench of the same signoff run read 74.7 s at tt while the rest of the run shared the machine.

.. list-table:: CI time
   :header-rows: 1

   * - Quantity
     - 8 cores
     - 2 cores (``taskset -c 0,1``)
   * - ``signoff run signoff/trng.toml``
     - 4 min 44 s wall, 19.5 core-minutes
     - 9 min 52 s wall, 16.9 core-minutes
   * - ``.ci/run`` on a clean clone
     - 6 min 15 s wall, 19.2 core-minutes
     - not run

The signoff runs are of the commit "Numerics rows and the no-breakpoints fault ..." with ``as_printed`` added to the
numerics bench, the one on 2 cores while the settings study of ``doc/numerics.rst`` ran on the other six cores.
The ``.ci/run`` figure is of the commit "Datasheet, numerics and review figures of the resized cell ..." on a clean
clone, with study runs of the next issue on the machine for its last minute; its tests took 2 min, the trng signoff
run's rows 156 s and its faults 91 s.
On 2 cores the rows took 387 s, of which the numerics bench is one T_2000 run and two short ones, and the
three faults 205 s; on 8 cores the faults took 104 s. The rows of the probability benches are not in these figures.
Each of their runs costs about T_2000, so on 2 cores they will set the CI time.

The noise_static bench came afterwards. With it, ``signoff run signoff/trng.toml`` of the commit "Per-device noise
sources sized from two static .noise cases ..." took 7 min 50 s wall and 30 core-minutes on 8 cores; the bench
takes about 150 s of one core per corner, and its fault runs it again at every corner.

The pv bench came next (``doc/noise.rst``). In ``signoff run signoff/trng.toml`` of the commit "Reference noise
sigma at three corners, the pv bench and its row ..." before its fault was added, the bench took per corner:

.. list-table:: pv bench
   :header-rows: 1

   * - Corner
     - Bench, wall (s)
     - ngspice of the 1800 cycles, one core (s)
   * - tt
     - 78
     - 73.4
   * - ss_cold
     - 82
     - 76.3
   * - ff_hot
     - 86
     - 79.6

The wall time adds the noiseless bisection to the balance and the fit to the 1800-cycle run; the three corners
ran at once with the rest of the run on the machine. That whole run took 9 min 58 s wall and 43.5 core-minutes
on 8 cores. The fault ``pv_erf_without_sqrt2`` runs the bench again at every corner. ``.ci/run`` of the commit
"Reference noise sigma at three corners, the pv bench and its row ..." on a clean clone took 20 min 10 s wall and
52.6 core-minutes, with the trim study of the next issue running on five to six of the eight cores throughout;
its tests took 3 min 36 s, the trng rows 405 s and the five faults 578 s.

The energy bench now integrates at a 5 ps step (``doc/energy.rst``), and the cell carries the dummies of its matched
pairs. ``.ci/run`` of the commit "Reference noise sigma of the netlist with dummies at three corners" on a clean clone
took 24 min 50 s wall with nothing else on the 8-core machine. Its tests took 9 min 49 s, of which the slow energy,
hand check and resolve tests are most, the trng rows 366 s and the seven faults 526 s. ``.ci/run`` of the commit
before the dummies took about 41 min while the reference runs of the next change shared the machine.

The trim controller and the prob bench came next (``doc/trim_controller.rst``, ``doc/prob.rst``). ``.ci/run`` of the
commit "Noise doc: static check ratios of the cell with the trim array ..." on a clean clone took 56 min 35 s wall,
while a prob run and the runs of the next change shared the 8-core machine. Its tests took 22 min 54 s in one
process, the trng rows 1189 s and the eight faults 822 s. The tests now run in six workers, one file to a worker.

.. list-table:: Prob bench, one run of 2000 bits with the controller in d_cosim
   :header-rows: 1

   * - Corner
     - ``prob_cpu_s``
     - ``p_error``
     - ``lag1_error``
     - Run
   * - tt
     - 258.5
     - 0.0075
     - 0.0061
     - ``signoff sim signoff/trng.toml prob_nominal --corner tt --out build/prob_nominal``

One run takes 1.7 times the plan's limit of 150 s for T_2000 at tt, and the controller adds little to the 220 s of
the bare cell at the chosen settings. The device evaluations of the extracted cell dominate. The 120 runs of the
specification's probability rows would take about 8 core-hours, so they are not part of the CI. The first 10
samples at each corner, run outside CI, read at worst 0.0125 for ``p_error`` and 0.0156 for ``lag1_error``, both at
tt, against 0.05 (``doc/prob.rst``, ``build/prob_samples``).
