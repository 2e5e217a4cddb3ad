Trim study
==========

The offset trim moves the balance point of the latch with minimum-length NMOS fingers from ``p`` or ``q`` to
``tail``, each with its gate on a trim bit. A finger that conducts discharges its node faster during evaluation, so
the latch leans towards the other decision. A finger that is off still loads its node with its drain junction, which
moves the balance the other way. This study measures both effects for single fingers and for the two kinds of pair
that the banks are built from, on the schematic and on the extracted cell, before any finger is drawn.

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

What was not run
----------------

Every run is nominal, with no mismatch, so the matching of the fingers that the plan relies on for the fine bank is
not measured here. Only the widths in the units table were run. The 0.15, 0.6 and 1.2 um coarse pairs, the fine
pairs with a larger difference, the finger that centres the fine bank, a sweep of the fine code and a whole bank
were not. No finger was drawn, so the extracted figures are those of schematic fingers added to the extracted cell,
not of an extracted trim array. The decks also write the waves of the 1 mV decision, but the resolve time of the
units was not evaluated, and neither the energy per bit nor T_2000 with the fingers was measured. Noise, the
probability bench and the trim controller are outside this study.
