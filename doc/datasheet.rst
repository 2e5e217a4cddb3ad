trng datasheet
==============

The ``trng`` cell is a clocked StrongARM latch whose two inputs are tied to vdd in entropy mode, followed by a
dynamic output buffer. When clk is low the tail is off and PMOS devices precharge the integration nodes ``p``,
``q`` and the latch outputs ``outp``, ``outn`` to vdd. When clk rises the tail turns on, the input pair discharges
``p`` and ``q``, and the cross-coupled inverters regenerate until one latch output falls. With equal inputs the
decision is set by device noise and the residual offset, which the offset trim of a later issue cancels.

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
reaches the latch near balance only through the wiring between ``out``, ``outb`` and the latch outputs (0.032 to
0.046 mV of memory on the extracted cell, ``doc/sizing.rst``). A plain inverter in place of the first stage switches halfway at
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
     - Decision, both outputs valid within 1 ns of the rising clock and held until the next rising clock. The maximum load is
       10 fF on each output, set for one input of the trim controller, the column's write driver and about 50 um of
       wiring. Every bench puts this load on both outputs.
   * - vdd, vss
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V.

The trim ports come with the trim array.

Devices
-------

Sizes live in ``xschem/latch.sch`` and ``xschem/buffer.sch``, and the layout generator reads them from the netlist.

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

Every figure below comes from the commit that brought in the output stage (merge message "Merge the output stage
that drives out and outb within two gates"). The extracted figures are from ``signoff run signoff/trng.toml``
(``build/signoff/trng``), the schematic figures from ``signoff sim signoff/trng.toml BENCH --schematic --corner C
--out build/sch_BENCH_C``, and the Monte Carlo figures at ss_cold and ff_hot from ``signoff sim signoff/trng.toml
offset --corner C --samples 40 --out build/mc_C``. The 1 mV decision is the later of the rising output through 90%
of vdd and the falling output through 10%, the worse of the two polarities.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - 1 mV decision, extracted (ns)
     - at most 1, own 0.9
     - 0.545
     - 0.891
     - 0.459
   * - 1 mV decision, schematic (ns)
     - own 0.6
     - 0.493
     - 0.809
     - 0.418
   * - Energy per bit, extracted (pJ)
     - at most 0.5, own 0.25
     - 0.515
     - 0.365
     - 0.726
   * - of which vdd (pJ)
     -
     - 0.473
     - 0.333
     - 0.674
   * - of which the clock pin, as a CMOS driver spends it (pJ)
     -
     - 0.042
     - 0.033
     - 0.052
   * - Balance input without mismatch, extracted (mV)
     -
     - -2.97
     - -2.33
     - -3.64
   * - Flip point after a 1 against after a 0, extracted (mV)
     - at most 0.06
     - 0.041
     - 0.046
     - 0.032
   * - Flip point after a 1 against after a 0, schematic (mV)
     - at most 0.06
     - 0.005
     - 0.032
     - 0.005
   * - Held level 9.9 ns after the decision, extracted (% of swing)
     - at least 90
     - 100
     - 100
     - 99.992
   * - Offset sigma, 40 samples, extracted (mV)
     - budget 7
     - 11.1
     - 12.6
     - 10.9
   * - Largest offset sample, extracted (mV)
     -
     - 30.5
     - 37.1
     - 26.4
   * - Area of the cell (um2)
     - at most 600
     - 557.8
     -
     -

The energy bench finds the balance input by a noiseless bisection, then runs 20 warm-up and 200 measured cycles
with 0.6 mV of held noise on ``inp`` (102 ones of 200 at every corner, because the seed is fixed). The clock part
counts only the charge that flows into ``clk``. An ideal source gets most of it back on the falling edge, which a
CMOS driver cannot do. The hand check of these figures is in ``doc/hand_checks.rst``.

On the schematic of the first layout the offset sigma at tt was 17.2 mV (largest sample 47.4 mV,
``build/mc_sch_tt``). The kit varies W and L of every instance by an absolute amount, so the extracted netlist,
where each finger group is its own instance, averages that part of the mismatch and reads lower. We take the
schematic figure as the one to design the trim range for.

The 1 ns row holds at every corner, and the later output meets the own 0.9 ns row with 9 ps to spare at ss_cold.
The NOR hold stage of the first layout gave 0.953 ns for its earlier output and 1.105 ns for its later one there.
The energy row is missed at tt and ff_hot and the own 0.25 pJ budget everywhere, because the 16 / 0.5 um input
pair's channel is about half of the switched charge, and the resize of the latch comes next. The plan's 0.6 ns
budget for the decision is missed at ss_cold even on the schematic, and the 7 mV budget for the offset is missed
everywhere. ``doc/sizing.rst`` explains all three, and they stand in ``signoff/pending``.

Layout
------

The layout is drawn by ``morsel_latch`` on klayout.db. Everything left of the cell axis is one cell, placed as it
is and mirrored. The tail and the input pair straddle the axis and are symmetric by construction. The input pair is
one active with a finger on each side of a shared source on the axis, so ``inp``, ``p``, ``inn`` and ``q`` stay on
their own sides. Nets that change sides (``outn``/``outp`` at the cross-coupled gates, and ``out``/``outb``) run in
crossovers, two Metal3 runs at two heights that are mirror images of each other. The rows from the bottom are the
tail, the input pair, the cross-coupled NMOS, the latch PMOS, an n-well tie bar, the buffer PMOS and the buffer
NMOS. Each cross-coupled NMOS has its source straight above the drain of the input device on its side. A
substrate-tie ring surrounds the cell and an n-well tie ring the two PMOS rows. Metal2 runs vertically and Metal3
horizontally, and the ports are labelled on Metal2 at the cell edges (``clk``, ``inp``, ``inn`` at the bottom,
``out``, ``outb`` at the top) and on the rings (``vdd``, ``vss``).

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
image carries ``outn`` 0.6 um away. The ``out`` and ``outb`` crossover runs lie a micrometre apart in the buffer PMOS
row.

The cell is 16.57 um wide and 25.29 um tall (419.0 um2). The tall, narrow shape leaves room beside the input pair
and the tail, which is where we expect the trim array to go.

Simulation time
---------------

The probability rows of later issues will run the cell for 2000 cycles per sample, 123 times in CI. We measured
T_2000, the time of one such run without the trim array, on the extracted cell at tt with one trrandom source of
1 mV sigma at ``inp``, held for a whole cycle and changed in the middle of each reset phase, and with ``inp`` centred
on the balance input that the resolve bench found (-3.41 mV). There is no ``.option interp``.

.. list-table::
   :header-rows: 1

   * - Settings
     - One core (s)
     - Result
     - Run
   * - reltol 1e-3, trap, 50 ps maximum step
     - 289
     - 966 ones of 2000, 42 bits opposite to the sign of their input, lag-1 error 0.005
     - ``signoff sim signoff/trng.toml t2000 --corner tt --at balance=-0.00341 --out build/t2000c_tt``
   * - the same without the balance input
     - 284
     - 1999 ones, because the -3.4 mV systematic offset is more than three times the noise
     - ``--out build/t2000b_tt``
   * - reltol 1e-4, no maximum step
     - more than 1045
     - stopped by signoff after 20 minutes
     - ``--out build/t2000_tt``, deck of the previous commit

These runs are of the first layout, with the NOR hold stage. The plan now budgets one prob run at 100 s (target)
and 150 s (limit) of one core at the worst corner, with the trim array. The sizing study found on the schematic that
looser settings get bits wrong (a 100 ps maximum step gave 833 of 2000 bits different from a reltol 1e-5, 5 ps
reference), so the step cannot simply be relaxed, and the resize of the latch takes up the transient settings.

.. list-table:: CI time
   :header-rows: 1

   * - Quantity
     - 8 cores
     - 2 cores (``taskset -c 0,1``)
   * - ``signoff run signoff/trng.toml``
     - 6 min 57 s wall, 46.7 core-minutes
     - 24 min 32 s wall, 48.1 core-minutes
   * - ``.ci/run`` on a clean clone
     - 14 min 37 s wall, 61.1 core-minutes
     - not run

The signoff run on 8 cores is of the merge commit "Merge the output stage ..." with the fault
``resolve_late_output`` entered, the one under ``taskset -c 0,1`` of the commit "CI time of the output stage", and
the ``.ci/run`` figure of the commit "Datasheet results of the output stage ...", each with no other simulation on
the machine. Under ``taskset -c 0,1`` the rows took 1011 s and the faults 460 s. Of the signoff run, the rows took 262 s (three energy runs of about 90 s of one core each, and 40
Monte Carlo samples of the offset) and the two faults 153 s. The tests take 6 min 39 s, most of it in the three
slow tests. The first layout's signoff run took 3 min 38 s on 8 cores and 10 min 46 s under ``taskset -c 0,1``. In
the budget of the plan, F is now about 15 minutes on 8 cores and about 31 minutes on 2 cores (the signoff run plus
the tests), and T is not known until the prob bench exists.
