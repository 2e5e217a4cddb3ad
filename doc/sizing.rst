Sizing of the latch and buffer
==============================

The latch is sized for energy, speed and simulation time, because the trim cancels its offset. Its present sizes
come from the resize study below, whose candidates run through ``signoff sim`` from ``study/resize.py``. The first
sizes and the output stage came from earlier studies with plain ngspice decks on the schematic, outside this
repository. Those decks are not committed, so their figures in the later sections are a record of what they found.
The figures that gate the design come from the signoff runs listed in ``doc/datasheet.rst``. Every study used the
corners of the specification, a 100 MHz clock, both inputs at vdd with the differential input split around it, and
single-thread ngspice runs with fixed seeds.

Resize for energy and simulation time
-------------------------------------

The first layout drew a 16 / 0.5 um input pair as a cross-quad, 6 um cross-coupled devices in two fingers and
twelve dummies, 50 devices in all. Its energy at ff_hot was 0.73 pJ on the extracted cell, and the channel of the
input pair was the largest single term. Each candidate of the resize draws every latch device as one finger except
the tail, which keeps two so that its drain sits on the axis, and no dummies, so the extracted cell has 28 devices
(16 of them in the buffer). Each was run on the schematic with ``python3 study/resize.py NAME BENCH CORNER``, the
Monte Carlo runs with ``--samples 40``. The hand estimate of the input-referred noise comes from
``python3 study/noise_hand.py NAME``. It holds ``p`` at mid-swing with the input gates at vdd, reads the capacitance
on ``p`` from an ac probe and gm/Id of the input device from the operating point, and takes the integration gain as
G = (gm/Id) 0.45 V, the fall of ``p`` before the cross-coupled pair takes over. Then sigma^2 = (kT/Cp) (2/G^2 +
4/G), the kT/C that the precharge leaves on ``p`` and ``q`` plus the channel noise of the input pair integrated over
the same time.

.. list-table:: Candidates with every figure (schematic, W / L in um, fingers after x)
   :header-rows: 1

   * - Candidate
     - Input pair, tail
     - Cross-coupled NMOS, PMOS
     - Energy at tt, ff_hot (pJ)
     - 1 mV decision at ss_cold (ns)
     - Offset sigma, largest of 40 at tt (mV)
     - Noise sigma by hand (mV)
     - Largest offset over noise sigma
     - Extracted devices
   * - m2 (first layout)
     - 16/0.5x4, 8/0.13x2
     - 6/0.25x2, 6/0.2x2
     - 0.414, 0.606
     - 0.809
     - 17.2, 47.3
     - 1.33
     - 36
     - 50
   * - r6
     - 4/0.13, 2/0.13x2
     - 3/0.2, 3/0.2
     - 0.126, 0.188
     - 0.912
     - 21.3, 48.8
     - 2.10
     - 23
     - 28
   * - t2
     - 4/0.13, 4/0.13x2
     - 3/0.25, 3/0.13
     - 0.135, no result
     - 0.768
     - 24.6, 48.5
     - 2.04
     - 24
     - 28
   * - t4
     - 4/0.13, 4/0.13x2
     - 2/0.2, 2/0.13
     - 0.113, 0.166
     - 0.855
     - 29.5, 65.4
     - 2.41
     - 27
     - 28
   * - u1 (chosen)
     - 4/0.13, 4/0.13x2
     - 3/0.25, 4/0.13
     - 0.142, 0.214
     - 0.749
     - 24.6, 47.0
     - 2.04
     - 23
     - 28

The precharge devices are 0.3 / 0.13 um in every resized candidate and 0.5 / 0.13 um in m2. The energy bench of t2
at ff_hot stopped with "time step too small" at node ``p`` (Gear, reltol 1e-4, 50 ps maximum step), and so did
that of t1. The chosen cell runs through it at every corner, but the bench is not robust against a small change of
the cell, and the transient settings of ``doc/numerics.rst`` may serve it better.

The 1 mV decision at ss_cold decides the choice, because it has to stay under the own 0.9 ns row after extraction,
which adds about 80 ps. We swept it on the schematic before the full runs:

.. list-table:: 1 mV decision at ss_cold on the schematic (ns)
   :header-rows: 1

   * - Candidate
     - Input pair, tail
     - Cross-coupled NMOS, PMOS
     - Decision
   * - r1, r2
     - 4/0.13, 2x2 and 2/0.13, 1x2
     - 1.5/0.2, 1.5/0.2 and 1/0.2, 1/0.2
     - 1.012, 1.171
   * - r3, r4
     - 4/0.25, 2x2 and 8/0.25x2, 4x2
     - 2/0.25, 2/0.2 and 3/0.25, 3/0.2
     - 0.989, 0.892
   * - r5, s5
     - 2/0.13, 1x2 and 2/0.13, 2x2
     - 2/0.2, 2/0.2 and 3/0.2, 3/0.2
     - 1.029, 0.938
   * - s1, s7
     - 4/0.13, 2x2
     - 3/0.13, 3/0.13 and 3/0.13, 3/0.2
     - 1.064, 1.118
   * - s2, s8
     - 4/0.13, 4x2 and 8/0.13, 4x2
     - 3/0.2, 3/0.2
     - 0.877, 0.874
   * - s3, s4
     - 4/0.13, 2x2
     - 3/0.2, 4.5/0.2 and 4/0.2, 4/0.2
     - 0.902, 0.898
   * - s6
     - 4/0.13, 2x2
     - 3/0.2, 3/0.13
     - 0.831
   * - t1, t3
     - 4/0.13, 4x2
     - 3/0.2, 3/0.13 and 3/0.3, 3/0.13
     - 0.791, 0.778
   * - t5
     - 2/0.13, 2x2
     - 2/0.2, 2/0.13
     - 0.895
   * - t6, t7, t8
     - 4/0.13, 4x2 (t7 pair 4/0.2, t8 tail 6x2)
     - 3/0.2, 4/0.13 (t6) and 3/0.2, 3/0.13
     - 0.774, 0.819, 0.784

Three things set the speed at ss_cold, where the two thresholds leave little overdrive at 1.08 V. A 0.13 um NMOS in
the cross-coupled pair is slow (s1 and s7 against r6), because its threshold is higher than at 0.2 to 0.3 um. A 0.13
um PMOS is fast (s6 against r6). A wider tail shortens the integration (s2 against r6). The pair width and the
cross-coupled width count less than these. u1 takes all three. It spends 29% more energy than t4 at ff_hot for
106 ps at ss_cold, and it is the only candidate whose decision leaves room for the extraction under 0.9 ns, so it
has the largest margins of the set.

u1 on the final extracted cell (``signoff run signoff/trng.toml`` of the commit "Numerics rows and the
no-breakpoints fault ...", with ``as_printed`` added for the numerics bench) reads 0.452, 0.836 and 0.361 ns for
the later output at tt, ss_cold and ff_hot, and 0.165, 0.116 and 0.242 pJ per bit. Its balance input without
mismatch is -0.110, -0.076 and -0.197 mV from the resolve bench, against 0 on the schematic. The offset sigma of the
resized latch is larger than the first one's, but so is its noise, and the ratio of the largest offset to the noise
sigma, which sets the number of trim steps, went from 36 to 23 at tt. The extracted cell reads 12.5, 15.97 and
29.5 mV of offset sigma at ss_cold, tt and ff_hot, with a largest sample of 73.0 mV at ff_hot
(``doc/datasheet.rst``), so the trim range is set by ff_hot, which the study did not run. The energy is 40% of the first layout's. The energy bench
of the time read 0.242 pJ at ff_hot, within the own 0.25 pJ budget, but with the settings that ``doc/energy.rst``
later checked against a reference run the same cell reads 0.253 pJ, and the budget stands in ``signoff/pending``.

Matched pairs and dummies
-------------------------

The input pair and both cross-coupled pairs are drawn with ``matched_pair`` and end in poly dummies on field
(``doc/layout.rst``). No tied-off dummy device is drawn. A tied-off device is only needed where the diffusion of a
row must continue past its last gate, and every matched row here ends on its own contacted diffusion, so poly on
field gives the outer fingers the same poly neighbourhood without a device. Each tied-off device would cost about
3 s of T_2000 and diffusion that Magic may write as ``as=0`` (layout review, finding L6).

.. list-table:: The cell before and after the dummies (extracted)
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Devices in the extracted cell
     - 28
     - 28, and 8 floating dummy nets
   * - Area (um2)
     - 443.83
     - 443.83
   * - Balance input without mismatch at tt, ss_cold, ff_hot (mV)
     - -0.110, -0.076, -0.197
     - -0.254, -0.172, -0.412
   * - Energy per bit at ff_hot (pJ)
     - 0.2533
     - 0.2538
   * - Later-output decision at ss_cold (ns)
     - 0.8357
     - 0.8366
   * - T_2000 at tt, ss_cold, ff_hot (s of one core)
     - 80.6, 81.1, 81.1
     - 82.4, 84.0, 81.2

The balance and decision figures come from ``signoff sim signoff/trng.toml resolve --corner tt,ss_cold,ff_hot -j 3``
on the split commit 9070e08 (``build/resolve_before``, the GDS of the cell before the dummies) and on the commit with
the dummies (``build/resolve_after``). The energy comes from ``build/energy_run`` and ``build/energy_after``
(``doc/energy.rst``), and T_2000 from ``signoff sim signoff/trng.toml t2000 --corner tt,ss_cold,ff_hot -j 3`` on
both commits at once, beside three runs of the reference noise bench (``build/t2000_before`` and
``build/t2000_after``). The area is the outline of the substrate ring, which the dummies stay inside.

The balance moved by about 2.2 times at every corner, -0.14 mV at tt. The dummies are mirror images, but the
crossovers of ``outn``/``outp`` and ``out``/``outb`` run at two heights, so the floating dummy nets couple a few aF
more to one latch output than to the other (15.7 aF to ``outn`` and 12.0 aF to ``outp`` on the dummy between the
cross-coupled NMOS). With the floating nets taken out of the extracted netlist the resolve bench still read
-0.233 mV at tt, so their own coupling is 0.02 mV of the move. The rest comes with the extraction of the nets
around them: the dummies take 37 to 47 aF from each of ``p``, ``q``, ``outp`` and ``outn`` to the supplies, which
changes the existing imbalance of ``outp`` and ``outn`` to vss from 14.4 to 11.2 aF. We have not split that part
further. At 0.25 mV the balance is a sixtieth of the offset sigma, and the trim cancels it with the rest of the
offset. The 0.9 ps on the decision is the load of the dummies on the regeneration nodes. T_2000 grew by
0.1 to 2.9 s, 84.0 s at ss_cold at its worst against the own 90 s before the trim array. The dummies add no
device, but each floating net is one more node in the matrix, with its coupling capacitors.

Offset of the first sizes
-------------------------

The plan expected the input pair to set the offset, so that a large pair would bring the Monte Carlo sigma under
7 mV. It does not. With both gates at vdd the tail node falls to ground within about 30 ps and the input pair
reaches triode while ``p`` and ``q`` are still falling, with a gm/Id of only 2 to 4. From then on the pair is little
more than a resistor under the cross-coupled NMOS, whose mismatch reaches the flip point with a gain above one.
Shifting one device at a time showed this directly: on the first sizes, 1 mV of threshold on ``Mn_left`` moved the
flip point by 2.75 mV, and 1 mV on ``Min_p`` by 0.82 mV. The kit also varies L of every device by 2 nm regardless of
its size, which leaves about 4 mV from the PMOS pair and 2 mV from the input pair that no width removes.

.. list-table:: Candidates of the study (schematic)
   :header-rows: 1

   * - Design
     - Input pair
     - Cross-coupled NMOS, PMOS
     - Sigma at tt (mV)
     - 1 mV decision at ss_cold (ps)
     - Energy per cycle at tt (fJ)
   * - first sizes
     - 8u / 0.5u
     - 2u / 0.13u, 1u / 0.13u
     - 27.9
     - 1281
     -
   * - e5
     - 8u / 0.5u
     - 2u / 0.2u, 2u / 0.2u
     - 27.9
     - 943
     - 245
   * - m2 (chosen)
     - 16u / 0.5u
     - 6u / 0.25u, 6u / 0.2u
     - 18.4
     - 887
     - 463
   * - m3
     - 16u / 1u
     - 8u / 0.3u, 8u / 0.2u
     - 9.7
     - 941
     - 710

The m2 and m3 rows of the study carried two more inverters per side in front of the NOR (see History below),
which the chosen buffer does not have. m3 has the lowest offset the study found, but its energy already exceeds the 0.5 pJ row of the specification before
the trim array and the extraction add to it, and its decision at ss_cold leaves little margin after extraction. m2
keeps 0.95 ns at ss_cold on the extracted cell. The 7 mV budget is out of reach with the inputs at vdd and the 1 ns
row kept. It would need the input pair to stay in saturation through the integration, that is a lower input common
mode or a double-tail latch, which is a change of the architecture. Until then the trim must cover about three sigma
of the schematic spread (17.2 mV at tt, largest of 40 samples 47.4 mV), and the trim study of the next issue takes
this as its starting range.

Speed of the first sizes
------------------------

At ss_cold the latch regenerates with ``outp`` and ``outn`` near 0.51 V and ``p`` near ground. The NMOS and PMOS
thresholds add up to 0.87 to 1.04 V at -40 C, so only 0.04 to 0.2 V of overdrive is shared by the two devices at
1.08 V, and the difference grows with a time constant of about 72 ps. Every sizing tried spent 550 to 650 ps in the
latch, and the buffer adds about 250 ps. No sizing reached the 0.6 ns budget at ss_cold, and the fastest reached
0.89 ns before extraction.

History
-------

With the first buffer the flip point after a 1 differed from the one after a 0 by 0.5 mV at tt, 0.2 mV at ss_cold
(with the other sign) and 1.2 mV at ff_hot. Replacing the buffer by fixed capacitors removed it, and the latch nodes
start every evaluation at the same voltages to within 20 nV in both histories, so nothing is carried over inside the
latch. The cause was the NOR PMOS stack. ``set`` drove the lower PMOS, whose source is the floating middle node.
With the held bit high that node sits at vdd and the PMOS has a channel under its gate, and with the bit low the node
floats down to about 0.35 V and the channel is gone. The capacitance on ``set`` changed from 1.86 fF to 2.71 fF with
the held bit, and the set inverter coupled the difference back onto ``outn`` while the latch was near balance.
Driving the PMOS next to vdd instead holds that capacitance at 2.7 fF in both states. In the study this brought the
history to 12, 34 and 81 uV, and with the larger NOR of m2 the extracted cell reads 5, 18 and 14 uV. Two more
inverters per side in front of the NOR removed the rest in the study, for 60 to 90 ps at ss_cold, which we did not
spend.

Output stage
------------

The NOR hold stage of the first layout flips ``out`` and ``outb`` in sequence, so its later output lagged the
earlier one by one gate. We replaced it in a second study with the same kind of plain ngspice decks: the schematic
latch of ``xschem/latch.sch`` with a candidate buffer, 10 fF on each output, the flip point after a 1 and after a 0
found by a 16-step bisection as in the history bench, and both outputs timed after a cycle that decided the other
way as in the resolve bench (reltol 1e-4, 5 ps maximum step; the ss_cold cases repeated at reltol 1e-5 and 2 ps gave
the same figures). These decks are not committed either, so the table is a record.

.. list-table:: Output stage candidates (schematic)
   :header-rows: 1

   * - Candidate
     - Later output at ss_cold (ps)
     - Memory at tt, ss_cold, ff_hot (mV)
   * - NOR hold stage of the first layout
     - 1068
     - 0.005, 0.014, not run
   * - PMOS pull-up gated by the latch output, 1 um
     - 753
     - 7.8, 6.4, not run
   * - the same, 0.5 um
     - 868
     - 4.6, 3.6, not run
   * - inverter, inverter, output devices, first inverter 0.3 / 0.9 um
     - 723
     - 0.124, not run, 0.151
   * - the same, first inverter 0.3 / 0.3 um
     - 818
     - 0.023, 0.014, not run
   * - differential first stage, inverter, output devices
     - 843
     - 0.005, 0.023, 0.005
   * - differential first stage and differential ``sf`` (chosen, 2 / 0.9 um drivers)
     - 818
     - 0.005, 0.023, 0.005

A PMOS gated directly by a latch output sees its drain at the held level of ``out`` or ``outb``, so its gate
charge follows the previous bit, and the memory comes out a hundred times over the limit. Behind a plain inverter
the memory depends on where that inverter switches. At ff_hot the latch regenerates for about 300 ps with both
outputs near 0.59 V, which is close to the threshold of an inverter with a strong PMOS, so ``set`` and ``reset``
both rose to 0.6 to 0.8 V before the decision, the output devices of both sides turned on, and the held output
moved by almost a volt. The chosen first stage takes its PMOS source from the other latch output, so it conducts
only once the two outputs stand a threshold apart. ``sf`` is pulled down the same way, through an NMOS with its gate
on ``outp`` and its source on ``outn``, so ``out`` rises through two gates and ``outb`` falls through two gates.

The drawn stage was slower than the schematic. The first layout of it read 0.946 ns at ss_cold, because the
``out`` and ``outb`` crossover runs lay side by side (3.9 fF between them) and the Metal2 line that carried ``outp``
up to the buffer ran 0.4 um from its mirror image, which carries ``outn`` (3.0 fF between the latch outputs, against
1.2 fF in the first layout). With the ``out`` and ``outb`` runs a micrometre apart the cell read 0.926 ns, and a copy
of that extracted netlist with the coupling between the latch outputs lowered to 1.2 fF read 0.881 ns, so this
coupling is the most expensive parasitic of the cell. The drawn cell now keeps the ``out`` and ``outb`` runs a micrometre apart, turns the ``outp`` line over to the buffer
just above the latch, and uses 2.5 / 1.2 um output devices, which read 0.891 ns at ss_cold in ``signoff run
signoff/trng.toml``.

One layout took ``outp`` to the left half through a crossover of its own, which cut the coupling further (0.901 ns)
but raised the memory to 0.078 mV at ss_cold and 0.087 mV at tt. Its ``outb`` run lay nearer the ``outp`` run than
its ``out`` run to the ``outn`` run, so the two latch outputs saw different loads from the held bit. The held bit
adds nothing only if C(outp, out) + C(outn, outb) equals C(outp, outb) + C(outn, out), and a mirror image alone does
not give that. The drawn cell draws every ``outp`` and ``outn`` wire in the half cell and has 90 aF of that
difference left. We expect it to cause most of the rise of the memory from the schematic (0.005 to 0.023 mV) to the
extracted cell (0.032 to 0.046 mV), but no run has checked that. On the resized cell the same runs first lay in the buffer PMOS
row and gave 0.069 mV at tt. A copy of that extracted netlist without the four capacitors between ``out`` or
``outb`` and ``outp`` or ``outn`` gave 0.005 mV, and stronger keepers changed nothing, so the wiring carried the
memory. The runs now cross above the substrate ring, clear of the latch outputs, and the memory reads 0.014, 0.018
and 0.005 mV at tt, ss_cold and ff_hot (``signoff run signoff/trng.toml``).
