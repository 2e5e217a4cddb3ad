Trim study
==========

The offset trim moves the balance point of the latch with minimum-length NMOS fingers from ``p`` or ``q`` to
``tail``, each with its gate on a trim bit. A finger that conducts discharges its node faster during evaluation, so
the latch leans towards the other decision. A finger that is off still loads its node with its drain junction, which
moves the balance the other way. This study measures both effects for single fingers and for the two kinds of pair
that the banks are built from, on the schematic and on the extracted cell, before any finger is drawn. It also
measures the coarse pair of every width and three candidates for the fine bank, among them MOS varactors on the
latch outputs.

Unit shifts
-----------

The balance is the noiseless figure of the resolve bench. Its deck finds the flip point after a 0 and after a 1,
each by a 16-step bisection over ±150 mV, and prints their mean as ``offset_mv``. The study was run at commit
30415c6 with these commands:

.. code-block:: sh

   python3 study/trim.py base
   python3 study/trim.py run
   python3 study/trim.py run p030_off p060_off p120_off
   python3 study/trim.py run diff030_032_off
   python3 study/trim.py table

The base decks come from signoff. The first command runs these two, which leave one folder per corner under
``build/trim_study/base_VIEW/spec/resolve/CORNER``:

.. code-block:: sh

   signoff sim signoff/trng.toml resolve --corner tt,ss_cold,ff_hot -j 3 --out build/trim_study/base_extracted
   signoff sim signoff/trng.toml resolve --corner tt,ss_cold,ff_hot -j 3 --schematic --out build/trim_study/base_schematic

For every unit, view and corner, ``study/trim.py run`` copies the base folder to
``build/trim_study/UNIT/VIEW/CORNER``, adds the unit's device lines to its ``cells.spice``, puts the kit's
``.spiceinit`` beside the deck and runs ``ngspice -b run.sp`` there, on one thread, four runs at a time. The lines go
into subcircuit ``latch`` of the schematic netlist and into the flat ``trng`` of the extracted one (sha256 beginning
21b5ff68, the cell with the poly dummies). On the extracted cell the fingers are therefore schematic devices, with
junctions that the kit computes from their width and no wiring of their own. The shift of a unit is its balance
less the base balance of the same view and corner. The second command ran every unit of the table below except
p030_off, p060_off, p120_off and diff030_032_off, which the next two commands added. A plain ``run`` now runs all of
them. The 78 unit runs took 39 to 66 s of cpu each, 3878 s in all, and every result is in
``build/trim_study/units.json``.

Every finger is an ``sg13_lv_nmos`` with l = 0.13 um and ng = 1, with its source on ``tail`` and its bulk on ``vss``.

.. list-table:: Units
   :header-rows: 1

   * - Unit
     - Finger on p (width, gate)
     - Finger on q (width, gate)
   * - none
     - none
     - none
   * - p015, p030, p060, p120
     - 0.15, 0.3, 0.6 or 1.2 um, vdd
     - none
   * - p015_off, p030_off, p060_off, p120_off
     - 0.15, 0.3, 0.6 or 1.2 um, vss
     - none
   * - coarse030
     - 0.3 um, vdd
     - 0.3 um, vss
   * - coarse030_swapped
     - 0.3 um, vss
     - 0.3 um, vdd
   * - diff030_032
     - 0.3 um, vdd
     - 0.32 um, vdd
   * - diff030_032_off
     - 0.3 um, vss
     - 0.32 um, vss

The unit ``none`` adds nothing. It reproduced the base balance to the printed digit in all six runs, so the copied
deck, the start-up file and the environment of the study match what signoff ran. The base balance is 0 mV at every
corner on the schematic, whose latch is symmetric, and -0.2541, -0.1717 and -0.4120 mV at tt, ss_cold and ff_hot on
the extracted cell.

.. list-table:: Shift of each unit against the bare cell (mV), runs in build/trim_study/UNIT/VIEW/CORNER
   :header-rows: 1

   * - Unit
     - Schematic tt
     - Schematic ss_cold
     - Schematic ff_hot
     - Extracted tt
     - Extracted ss_cold
     - Extracted ff_hot
   * - p015
     - -8.09
     - -4.17
     - -13.49
     - -9.28
     - -5.07
     - -14.73
   * - p030
     - -5.21
     - -1.93
     - -10.73
     - -7.32
     - -3.49
     - -13.08
   * - p060
     - -11.21
     - -5.30
     - -21.45
     - -15.22
     - -8.28
     - -25.92
   * - p120
     - -26.99
     - -15.17
     - -47.13
     - -34.76
     - -20.88
     - -55.79
   * - p015_off
     - +4.26
     - +3.25
     - +5.38
     - +3.58
     - +2.66
     - +4.61
   * - p030_off
     - +7.99
     - +6.08
     - +10.11
     - +6.71
     - +4.98
     - +8.66
   * - p060_off
     - +15.26
     - +11.60
     - +19.35
     - +12.86
     - +9.52
     - +16.59
   * - p120_off
     - +29.15
     - +22.11
     - +37.03
     - +24.67
     - +18.23
     - +31.92
   * - coarse030
     - -13.31
     - -8.10
     - -20.97
     - -14.11
     - -8.53
     - -21.81
   * - coarse030_swapped
     - +13.31
     - +8.10
     - +20.97
     - +14.11
     - +8.53
     - +21.80
   * - diff030_032
     - +0.254
     - +0.121
     - +0.524
     - +0.368
     - +0.211
     - +0.641
   * - diff030_032_off
     - -0.492
     - -0.373
     - -0.625
     - -0.407
     - -0.302
     - -0.524

A trim bit switches a finger between on and off, so its step is the difference of two of these runs, which
``study/trim.py table`` also prints. For a single finger the step is the on unit less its off unit. For the coarse
pair it is coarse030 less coarse030_swapped, and for the fine pair it is diff030_032 less diff030_032_off.

.. list-table:: Step of a trim bit (mV), the difference of two unit runs
   :header-rows: 1

   * - Step
     - Schematic tt
     - Schematic ss_cold
     - Schematic ff_hot
     - Extracted tt
     - Extracted ss_cold
     - Extracted ff_hot
   * - 0.15 um finger on p, on against off
     - -12.36
     - -7.42
     - -18.87
     - -12.86
     - -7.73
     - -19.34
   * - 0.3 um finger on p, on against off
     - -13.20
     - -8.01
     - -20.84
     - -14.03
     - -8.47
     - -21.74
   * - 0.6 um finger on p, on against off
     - -26.47
     - -16.91
     - -40.80
     - -28.08
     - -17.79
     - -42.51
   * - 1.2 um finger on p, on against off
     - -56.14
     - -37.28
     - -84.16
     - -59.43
     - -39.11
     - -87.71
   * - 0.3 um coarse pair
     - -26.62
     - -16.19
     - -41.94
     - -28.22
     - -17.06
     - -43.61
   * - 0.30/0.32 um fine pair
     - +0.746
     - +0.494
     - +1.149
     - +0.776
     - +0.513
     - +1.165

.. list-table:: Extracted shift over schematic shift
   :header-rows: 1

   * - Unit or step
     - tt
     - ss_cold
     - ff_hot
   * - p015
     - 1.15
     - 1.21
     - 1.09
   * - p030
     - 1.40
     - 1.81
     - 1.22
   * - p060
     - 1.36
     - 1.56
     - 1.21
   * - p120
     - 1.29
     - 1.38
     - 1.18
   * - p015_off to p120_off
     - 0.84 to 0.85
     - 0.82 to 0.83
     - 0.86
   * - coarse030 and coarse030_swapped
     - 1.06
     - 1.05
     - 1.04
   * - diff030_032
     - 1.45
     - 1.74
     - 1.22
   * - diff030_032_off
     - 0.83
     - 0.81
     - 0.84
   * - on against off, 0.15 um
     - 1.04
     - 1.04
     - 1.02
   * - on against off, 0.3 to 1.2 um
     - 1.06
     - 1.05 to 1.06
     - 1.04
   * - coarse pair step
     - 1.06
     - 1.05
     - 1.04
   * - fine pair step
     - 1.04
     - 1.04
     - 1.01

Every conducting finger on p moves the balance down and every off finger moves it up, at every corner and in both
views. The junction part grows about in proportion to the width (4.26, 7.99, 15.26 and 29.15 mV at tt on the
schematic). The part that the channel adds, on against off, does not. The 0.15 um finger gives 94% of the step of
the 0.3 um finger at tt, and only from 0.3 um up does the step roughly double with the width.

Because the two parts have opposite signs and scale differently, the shift of a single conducting finger against the
bare cell is not monotonic in width. p030 moves the balance less than p015 at every corner and in both views (-5.21
against -8.09 mV at tt on the schematic). No trim state compares a finger with the bare cell, so this matters only
when a one-sided unit is read as a step.

The two states of the coarse pair mirror each other to 0.012 mV on the extracted cell, once its base balance is
taken off, and its step is 0.3 to 1.1% larger than twice the on against off step of its 0.3 um finger. The fine pair
moves the balance by only +0.25, +0.12 and +0.52 mV on the schematic against the bare cell, because the 0.02 um
wider finger on q adds junction as well as current. Its step, against the same pair switched off, is 2.2 to 4 times
larger.

The extracted and the schematic cell agree within 6% on every step. The extracted shift of an off finger is 14 to
18% smaller, which fits the wiring and junction capacitance that the extracted ``p`` and ``q`` already carry, so a
finger's junction is a smaller part of the node there. The ratios far from 1 (up to 1.81 for p030 at ss_cold) all
belong to units whose channel and junction parts nearly cancel, and they are ratios of small numbers (-3.49 against
-1.93 mV for that one).

Comparison with the plan
------------------------

The table of the plan's section "Offset trim" gives the shift of a finger switched on against the same finger
switched off, on the schematic. The like figures here are the on against off steps of the schematic.

.. list-table:: The plan's schematic figures against this study's (mV)
   :header-rows: 1

   * - Unit
     - Plan tt
     - Plan ss_cold
     - Plan ff_hot
     - Study tt
     - Study ss_cold
     - Study ff_hot
   * - 0.15/0.13 um finger on p
     - -12.6
     - -7.4
     - -18.9
     - -12.36
     - -7.42
     - -18.87
   * - 0.3/0.13 um finger on p
     - -13.5
     - -8.0
     - -21.0
     - -13.20
     - -8.01
     - -20.84
   * - 0.6/0.13 um finger on p
     - -27.0
     - -16.9
     - -41.1
     - -26.47
     - -16.91
     - -40.80
   * - 1.2/0.13 um finger on p
     - -57.2
     - -37.3
     - -85.4
     - -56.14
     - -37.28
     - -84.16
   * - 0.30 um on p and 0.32 um on q, one gate
     - +0.76
     - +0.50
     - +1.66
     - +0.746
     - +0.494
     - +1.149
   * - 0.15 um finger on p, off
     - +4.3
     - +3.3
     - +4.5
     - +4.26
     - +3.25
     - +5.38

The single fingers agree with the plan within 2.5% at every corner, and so do its remarks that 0.15 and 0.3 um give
nearly the same step and that a coarse pair steps by twice the shift of its finger. Two figures at ff_hot differ. The
off finger moves the balance by 5.38 mV, not 4.5 mV, and the fine pair steps by 1.15 mV, not 1.66 mV, while its tt
and ss_cold steps agree within 2%. The smaller fine step is still inside the plan's 0.4 sigma at ff_hot (1.74 mV).
The plan's span of the fine bank at ff_hot (about 105 mV) and its margin over the largest coarse step were derived
from the 1.66 mV figure, so they must be checked again on the whole fine bank before it is sized.

Coarse pairs
------------

Bit k of the coarse bank has the same finger on ``p`` and on ``q``, one gated at vdd and the other at vss. The unit
``coarseNNN`` has the ``p`` finger on and ``coarseNNN_swapped`` has the ``q`` finger on, where NNN is the width in
units of 10 nm. The step of the bit is the first less the second. The 0.15, 0.6 and 1.2 um pairs were run with the
command below. It reuses the base folders above, so the cell is the one of commit 30415c6. Every run of this and
the next section took 40 to 68 s of cpu, 4794 s for the 96 runs.

.. code-block:: sh

   python3 study/trim.py run coarse015 coarse015_swapped coarse060 coarse060_swapped coarse120 coarse120_swapped \
       diff030_032_x2 diff030_032_x2_off var030_outp_vdd var030_outp_vss varpair030_032_vdd varpair030_032_vss \
       varpair030_034_vdd varpair030_034_vss varpair030_038_vdd varpair030_038_vss

.. list-table:: Step of a coarse pair (mV), runs in build/trim_study/UNIT/VIEW/CORNER
   :header-rows: 1

   * - Pair width
     - Schematic tt
     - Schematic ss_cold
     - Schematic ff_hot
     - Extracted tt
     - Extracted ss_cold
     - Extracted ff_hot
     - Extracted over schematic
   * - 0.15 um
     - -24.82
     - -14.93
     - -37.88
     - -25.79
     - -15.50
     - -38.74
     - 1.04, 1.04, 1.02
   * - 0.3 um
     - -26.62
     - -16.19
     - -41.94
     - -28.22
     - -17.06
     - -43.61
     - 1.06, 1.05, 1.04
   * - 0.6 um
     - -53.88
     - -34.49
     - -82.65
     - -56.87
     - -36.09
     - -85.93
     - 1.06, 1.05, 1.04
   * - 1.2 um
     - -116.41
     - -77.62
     - -172.59
     - -121.71
     - -80.57
     - -179.27
     - 1.05, 1.04, 1.04

The two states of every pair mirror each other exactly on the schematic and within 0.08 mV on the extracted cell
once its base balance is taken off. Each step is 0.2 to 4.1% more than twice the on against off step of its single
finger, the most for the 1.2 um pair. As with the single fingers, the 0.15 um pair steps almost as far as the 0.3 um
pair.

A bit moves the balance from one of its states to the mirrored one, so it adds half its step on each side of the
middle code. The reach of the bank each way is therefore taken as half the sum of the four step sizes. This
assumes that the bits add, which no run of a whole bank has checked.

.. list-table:: Reach each way of the four coarse pairs (mV), from the steps above
   :header-rows: 1

   * - 
     - tt
     - ss_cold
     - ff_hot
   * - Schematic
     - 110.87
     - 71.62
     - 167.53
   * - Extracted
     - 116.30
     - 74.61
     - 173.78
   * - Need of the plan
     - 55
     - 50
     - 115

The plan's ±110, ±70 and ±166 mV hold, and the extracted reach exceeds the need by 61, 25 and 59 mV. That margin is
what is left for the one-sided push of the fine bank (design review, T6) before the range falls short, and ss_cold has
the least of it. Summed code by code, the binary coarse code is monotonic on the extracted cell with ideal sources on
the trim pins, with steps from 2.43, 1.56 and 3.58 mV (code 1 to 2) up to 25.79, 15.50 and 38.74 mV (each even code to
the next), so the fine span must exceed the latter.

Fine candidates
---------------

Each candidate is measured as the difference of its two states, and its step is set against 0.4 sigma of the
reference noise of ``doc/noise.rst`` (0.87, 0.58 and 1.74 mV at tt, ss_cold and ff_hot). That sigma was measured on
the extracted cell, so the extracted columns are the ones to compare.

.. list-table:: Fine candidates, every device an ``sg13_lv_nmos`` with l = 0.13 um and its bulk on vss
   :header-rows: 1

   * - Units
     - Devices
     - States
   * - diff030_032, diff030_032_off
     - 0.3 um finger on ``p``, 0.32 um finger on ``q``, one gate
     - gate at vdd, at vss
   * - diff030_032_x2, diff030_032_x2_off
     - two of the above, four fingers on one gate
     - gate at vdd, at vss
   * - var030_outp_vdd, var030_outp_vss
     - 0.3 um varactor with its gate on ``outp``
     - drain and source at vdd, at vss
   * - varpair030_0NN_vdd, varpair030_0NN_vss
     - 0.3 um varactor on ``outp`` and 0.NN um varactor on ``outn`` (NN = 32, 34, 38)
     - drain and source of both at vdd, at vss

The varactor's trim net is tied straight to vdd or vss in the deck. With the gate near vdd, a channel at vdd leaves
the device in depletion and a channel at vss puts it in inversion, which is the larger capacitance.

.. list-table:: Step of a fine candidate (mV), vdd state less vss state, runs in build/trim_study/UNIT/VIEW/CORNER
   :header-rows: 1

   * - Candidate
     - Schematic tt
     - Schematic ss_cold
     - Schematic ff_hot
     - Extracted tt
     - Extracted ss_cold
     - Extracted ff_hot
     - Extracted over schematic
   * - diff030_032
     - +0.746
     - +0.494
     - +1.149
     - +0.776
     - +0.513
     - +1.165
     - 1.04, 1.04, 1.01
   * - diff030_032_x2
     - +1.419
     - +0.945
     - +2.174
     - +1.476
     - +0.980
     - +2.216
     - 1.04, 1.04, 1.02
   * - var030_outp
     - +12.925
     - +7.867
     - +19.604
     - +8.965
     - +5.081
     - +14.230
     - 0.69, 0.65, 0.73
   * - varpair030_032
     - -0.787
     - -0.478
     - -1.218
     - -0.558
     - -0.318
     - -0.888
     - 0.71, 0.67, 0.73
   * - varpair030_034
     - -1.566
     - -0.957
     - -2.431
     - -1.110
     - -0.634
     - -1.772
     - 0.71, 0.66, 0.73
   * - varpair030_038
     - -3.113
     - -1.900
     - -4.832
     - -2.216
     - -1.263
     - -3.529
     - 0.71, 0.67, 0.73

.. list-table:: Size of the fine step over 0.4 sigma, from the table above
   :header-rows: 1

   * - Candidate
     - Schematic tt
     - Schematic ss_cold
     - Schematic ff_hot
     - Extracted tt
     - Extracted ss_cold
     - Extracted ff_hot
   * - diff030_032
     - 0.86
     - 0.85
     - 0.66
     - 0.89
     - 0.88
     - 0.67
   * - diff030_032_x2
     - 1.63
     - 1.63
     - 1.25
     - 1.70
     - 1.69
     - 1.27
   * - var030_outp
     - 14.86
     - 13.56
     - 11.27
     - 10.30
     - 8.76
     - 8.18
   * - varpair030_032
     - 0.91
     - 0.82
     - 0.70
     - 0.64
     - 0.55
     - 0.51
   * - varpair030_034
     - 1.80
     - 1.65
     - 1.40
     - 1.28
     - 1.09
     - 1.02
   * - varpair030_038
     - 3.58
     - 3.28
     - 2.78
     - 2.55
     - 2.18
     - 2.03

The varactor difference pair with dW = 0.02 um has the smallest step on the extracted cell at every corner, 0.51
to 0.64 of 0.4 sigma, against 0.67 to 0.89 for the finger pair. Already at dW = 0.04 um a varactor pair misses 0.4
sigma at every corner, so 0.02 um is the least difference to use. The varactor step is proportional to dW. Per um of
difference it reads 27.92, 27.75 and 27.69 mV at tt on the extracted cell for dW of 0.02, 0.04 and 0.08 um, and the
spread is within 1.2% at every corner and in both views. Two finger pairs on one gate step by 0.946 to 0.956 times
twice one pair, so a conducting unit loses about 5% when a second one is added beside it. How the step of each
unit of a longer thermometer falls off was not measured.

The varactors move about 30% less on the extracted cell than on the schematic, because ``outp`` and ``outn`` there
already carry 7.7 fF of extracted wiring capacitance each and a varactor is a smaller part of the node. A varactor step
is a ratio to the output capacitance, so it will shrink again once the trim array adds its own load, and it must be
measured on the cell with the whole array.

Only about a third of a varactor's effect on the balance switches. The single varactor in depletion still moves the
balance by 63 to 67% of its shift in inversion (-16.03 against -24.99 mV at tt, extracted), because its overlap, fringe
and depletion capacitance stay. For the same reason both states of a difference pair push the balance the same way, by
+1.04 and +1.60 mV at tt on the extracted cell for dW = 0.02 um. A binary bank of six such pairs puts 1.26 um more
varactor on ``outn`` than on ``outp``, which by proportion is a standing offset of about 83, 51 and 126 mV at its mid
code, about 70% of the coarse reach. This is an estimate from the single pair, not a run. A varactor bank therefore
needs a fixed device on ``outp`` to centre it, and no such device has been tried.

What the first study did not run
--------------------------------

Every run is nominal, with no mismatch, so the matching of the fingers and varactors that the plan relies on for
the fine bank is not measured here. Only the units named in this document were run. Finger pairs with a larger
difference, the finger or varactor that centres the fine bank, a thermometer of more than two units, a sweep of the
fine code and a whole bank, coarse or fine, were not. The coarse reach is therefore a sum of single bits. No finger
or varactor was drawn, so the extracted figures are those of schematic devices added to the extracted cell, not of
an extracted trim array, and the varactors' trim nets are ideal supplies with no driver. The decks also write the
waves of the 1 mV decision, but the resolve time of the units was not evaluated, and neither the energy per bit nor
T_2000 with the added devices was measured. Noise, the probability bench and the trim controller are outside this
study.

The drawn array
---------------

The array of ``doc/trim.rst`` was then drawn and extracted. Everything below is of the extracted cell with the whole
array (netlist sha256 beginning ca9f0426) unless a run says otherwise, and the reference sigma is that of
``tests/cases/noise/reference_sigma.txt`` for the same netlist (2.018, 1.375 and 3.312 mV at tt, ss_cold and ff_hot).

Sizing the fine bank
~~~~~~~~~~~~~~~~~~~~

The first drawing used the varactor step of this study, 0.025 um a bit. On the extracted cell its fine step read only
0.34, 0.23 and 0.61 mV at tt, ss_cold and ff_hot (``signoff sim signoff/trng.toml trim --corner tt,ss_cold,ff_hot
-j 3 --out build/trim_ext``), about 0.45 of the same bank on the schematic. A drawn varactor adds its own wiring and
the wiring of the whole array to ``outp`` and ``outn`` (10.8 fF each against 7.7 fF before), and every varactor is a
smaller part of a larger node. The fine span then fell short of the largest coarse step, and at ss_cold the balance
search ran out of fine codes between coarse codes 7 and 8. A step of 0.04 um (``build/trim_ext2`` and a first sweep)
left a fine span of 17.8 mV at ss_cold against a largest coarse step of about 15.5 mV. That margin does not hold a
coarse finger's mismatch, so the step is now 0.045 um. A step of 0.05 um was drawn too, but the fine step at ff_hot
would then sit near 0.36 of sigma with little room for the sigma to shrink again.

Code by code
~~~~~~~~~~~~

``python3 study/trim_sweep.py run`` ran the trim bench's sweeps at three corners: every coarse code with the fine
code at 0, every fine code at the balance coarse code (7 at every corner), and the single fine bits. Each flip point
is a bisection of 15 steps over ±300 mV (coarse) or 14 steps over ±120 mV (fine) after a cycle that decided 0.

.. list-table:: Flip point at each coarse code, fine code 0 (mV), ``build/trim_sweep/coarse``
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
   * - 0, 1, 2, 3
     - 116.30, 90.98, 88.14, 62.94
     - 74.26, 59.30, 57.41, 42.45
     - 176.49, 137.17, 131.68, 92.97
   * - 4, 5, 6, 7
     - 58.69, 33.57, 30.75, 5.70
     - 38.02, 23.06, 21.18, 6.20
     - 87.22, 49.01, 43.52, 5.56
   * - 8, 9, 10, 11
     - -10.63, -35.75, -38.57, -63.73
     - -9.04, -24.01, -25.92, -40.90
     - -13.63, -51.70, -57.21, -95.63
   * - 12, 13, 14, 15
     - -67.98, -93.19, -96.05, -121.43
     - -45.36, -60.36, -62.25, -77.26
     - -101.41, -140.20, -145.87, -185.46

Every step moves the balance down (T2). The even codes step by 25.1 to 25.4 mV at tt, 15.0 at ss_cold and 38.0 to 39.6
at ff_hot, the odd codes by 2.8 to 4.3, 1.9 to 4.5 and 5.5 to 5.8 mV, and code 7 to 8 by 16.3, 15.2 and 19.2 mV. The
largest coarse step is therefore 25.4, 15.2 and 39.6 mV.

.. list-table:: Shift of each fine bit alone at coarse code 7 (mV), ``build/trim_sweep/bits``
   :header-rows: 1

   * - Bit
     - tt
     - ss_cold
     - ff_hot
   * - 0 to 4 (code 0 less code 2^k)
     - 0.60, 1.17, 2.34, 4.70, 9.42
     - 0.32, 0.63, 1.25, 2.49, 5.01
     - 1.03, 2.04, 4.06, 8.12, 16.29
   * - 5 (code -32 less code 0)
     - 18.91
     - 10.05
     - 32.65
   * - Fine span, code -32 less code 31
     - 37.1
     - 19.8
     - 64.2
   * - Span over the largest coarse step
     - 1.46
     - 1.30
     - 1.62

The bits are binary to within 2%, and bit 5 exceeds the sum of bits 0 to 4 by 0.68, 0.35 and 1.13 mV, so the step
from code -1 to 0 is about one least step at every corner.

Every fine code at coarse code 7 (``build/trim_sweep/fine``) steps the balance down, by 0.42 to 0.72 mV at tt, 0.23
to 0.38 mV at ss_cold and 0.76 to 1.23 mV at ff_hot, so the largest nominal step is 0.36, 0.28 and 0.37 of sigma, with
no step the wrong way. The sum of the single bits differs from the searched flip point by up to 0.53, 0.28 and 0.88 mV,
close to one least step, so the bits do not quite add.

Monte Carlo samples
~~~~~~~~~~~~~~~~~~~

Searching all 64 fine codes of 120 samples would take about 40 core-hours, so each sample was run only at its balance
coarse code, at fine code 0 and at each single bit (``signoff sim signoff/trng.toml trim_sweep_bits --samples 40
--corner tt,ss_cold,ff_hot``, about 2 minutes of one core a sample), and its 63 steps were taken as sums of the bits.
Because the bits of the nominal cell already miss their sum by up to one least step, these figures are an estimate
of the spread and not a measurement of each step. ``tests/cases/trim/sweep.txt`` holds every sample.

.. list-table:: Largest fine step of each sample over sigma, from the single bits (``build/trim_sweep/bits_samples``)
   :header-rows: 1

   * - Corner
     - Median
     - Largest
     - Samples above 1 sigma
     - Samples above 0.8 sigma
   * - tt
     - 0.69
     - 1.71 (sample 3)
     - 7 of 40
     - 15
   * - ss_cold
     - 0.55
     - 1.42 (sample 3)
     - 2 of 40
     - 7
   * - ff_hot
     - 0.69
     - 1.83 (sample 3)
     - 7 of 40
     - 16

The estimate also puts about eight steps a sample the wrong way, where a lower bit's shift exceeds the next one's.
The trim_steps bench of CI measures the steps around each sample's balance code directly. In ``signoff run
signoff/trng.toml`` it found sample 3 at tt with a step of 3.59 mV (1.78 sigma) from fine code -1 to 0, where bit 5
turns off and bits 0 to 4 turn on, and 10 wrong-way steps among the 120 steps of the 40 samples. The sum of the bits
gave 1.71 sigma for the same sample, so the two agree where they overlap.

The fine bank therefore misses the 1 sigma of the plan for its largest Monte Carlo step (T10). The varactors sit in
moderate inversion while the latch outputs fall through 0.6 to 0.9 V, so a threshold error of a device moves its
capacitance in the state that matters, and the 0.3 um devices carry about 20 mV of threshold sigma. The carry from
code -1 to 0 sums the errors of all twelve devices. A next bank should make its upper bits identical unit pairs
switched as a thermometer code, so that no step depends on more than a few devices, or use longer varactors, whose
threshold sigma is smaller, at the cost of more load on the latch outputs. The own row ``trim_step_samples`` stands in
``signoff/pending`` with this figure.

Range, need and cover
~~~~~~~~~~~~~~~~~~~~~

The trim bench (``signoff sim signoff/trng.toml trim --corner tt,ss_cold,ff_hot -j 3 --out build/rec2/trim``) gives:

.. list-table:: Trim bench on the extracted cell
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Flip point at the lowest code, coarse 0 and fine -32 (mV)
     - +135.61
     - +84.39
     - +210.66
   * - Flip point at the highest code, coarse 15 and fine 31 (mV)
     - -140.37
     - -87.22
     - -218.76
   * - Flip point at the middle code (mV)
     - -10.63
     - -9.05
     - -13.64
   * - Largest of 40 schematic samples at the middle code (mV, ``tests/cases/trim/need.txt``)
     - 55.13
     - 42.53
     - 104.25
   * - Need, the sample plus the middle code's offset (mV)
     - 65.76
     - 51.57
     - 117.88
   * - Cover, the smaller reach over the need (row ``trim_cover``, at least 1.1)
     - 2.06
     - 1.64
     - 1.79
   * - Balance code (coarse, fine)
     - 7, 9
     - 7, 19
     - 7, 5
   * - Largest fine step around it (mV)
     - 0.639
     - 0.357
     - 1.078
   * - Over sigma (row ``trim_step``, at most 0.4)
     - 0.32
     - 0.26
     - 0.33

The reach each way is 2 to 2.1 times the need at tt and 1.6 to 1.8 times at the other corners. The coarse bank alone
cannot be narrower: without its 1.2 um pair it reaches 55 mV at tt and 34 mV at ss_cold, short of the need at every
corner, and a 0.9 um top pair would step backwards by about 20 mV at code 7 to 8. The 0.15 and 0.3 um pairs step by
nearly the same amount, which is why the reach at tt is twice the need there.

Halved input device
~~~~~~~~~~~~~~~~~~~

``python3 study/trim_halved.py`` on the trim bench folders of ``build/rec2/trim`` halves the input device on ``p`` in
the extracted netlist, with its diffusion, and finds the flip point at the middle and end codes. The cell then sits at
+163.3, +114.2 and +230.6 mV at tt, ss_cold and ff_hot, and the highest code brings it to -34.8, -8.5 and -72.3 mV,
so the trim cancels the fault at every corner. A conducting finger is a slice of the input pair,
and with one input device halved each finger on that side counts twice as much, so the reach grows with the fault.
The range is not narrowed to catch it (T12). The halved-input fault of the prob bench therefore cannot rely on the
trim saturating, and stays listed.

Cost of the array
~~~~~~~~~~~~~~~~~

.. list-table:: The cell with and without the array
   :header-rows: 1

   * - Figure
     - Without the array
     - With the array
   * - Devices in the extracted cell
     - 28
     - 48
   * - Later-output 1 mV decision at ss_cold (ns)
     - 0.837
     - 0.926 (``build/rec2/resolve``)
   * - Energy per bit at ff_hot (pJ)
     - 0.2538
     - 0.3454 (``build/rec2/energy``), of which 0.0306 through the trim pins
   * - Energy per bit at tt and ss_cold (pJ)
     - 0.1715, 0.1179
     - 0.2392, 0.1680
   * - T_2000, one core, tt, ss_cold, ff_hot (s)
     - 82.4, 84.0, 81.2
     - 232.7, 242.7, 240.1 (``build/rec2/t2000b``, reltol 2e-4), and 134.3, 131.0, 134.9 at the former reltol
       of 1e-3 (``build/rec2/t2000``)

The array costs 92 fJ a bit at ff_hot, more than twice the 35 to 45 fJ that T11 estimated. The energy from vdd grew
by 58 fJ, because both latch outputs now carry about 9 fF more (varactors and wiring) and both fall in every
evaluation, and because the slower regeneration carries more current through both devices of each latch inverter.
The clock pin costs 4 fJ more. The trim pins count 31 fJ at ff_hot by the bench's rule, vdd times the charge drawn
into each pin. ``python3 study/trim_drivers.py`` on the energy bench folders drives every trim pin through an
inverter of minimum devices from a supply of its own instead: that supply delivers -0.03, -0.01 and 0.77 fJ a bit at
tt, ss_cold and ff_hot, because a static pin takes its charge back on the other half of the cycle, and the 0.77 fJ at
ff_hot is the drivers' leakage. The bench's count of the trim pins is therefore an upper bound, and the energy of the
array at ff_hot with real drivers is about 62 fJ. The own 0.25 pJ budget is met at tt and ss_cold and missed at ff_hot either way, and
the 0.5 pJ row holds.

T_2000 rose from about 82 s to about 134 s of one core with the array at the former settings, within the plan's
limit of 150 s. Those settings no longer pass the numerics checks on the cell with the array, and the only setting
tried that does (reltol 2e-4, ``doc/numerics.rst``) needs 233 to 243 s, over the limit at every corner. Both T_2000
runs shared the machine with other simulations.
