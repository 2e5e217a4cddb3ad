Energy bench settings
=====================

The energy bench (``xschem/tb_energy.sch``) finds the balance input of the extracted cell by a noiseless 16-step
bisection, then runs 20 warm-up and 200 measured cycles at 100 MHz with 0.6 mV of held noise on ``inp``. The energy
per bit is what vdd delivers over the measured cycles plus vdd times the charge that flows into ``clk``, divided by
200. An ideal clock source gets most of its charge back on the falling edge, which a CMOS driver cannot do, so only
the positive part of the current into the pin is counted.

Both parts depend on the transient settings. The supply charge is a small difference of large currents during
regeneration, and the positive part of the clock current picks up any ringing of the integration method. The bench
therefore runs with settings that were checked against a reference run of the same deck, and CI holds it to that
reference at every corner.

Reference
---------

The reference is the bench's own deck, with only its ``.option`` line and its maximum step changed to the
trapezoidal rule, reltol 1e-5 and 2 ps. The noise values come from the same ``trrandom`` source and seed, so both
runs see the same inputs to the digits that ``wrdata`` writes, and each run finds its own balance by the bisection.

.. code-block:: sh

   signoff sim signoff/trng.toml energy --corner tt,ss_cold,ff_hot -j 3 --out build/energy_base
   python3 study/energy.py reference build/energy_base

The second command writes ``tests/cases/energy/reference.txt``: the sha256 of the extracted netlist that the runs
saw, the settings, one row of figures per corner, and the 200 bits and held inputs of each corner. The record
belongs to one netlist, and the bench's post-processor fails when the netlist differs, so every change of the layout
or of the extraction needs a new reference. The present record is of the netlist with the poly dummies of the
matched pairs (sha256 beginning 21b5ff68, ``doc/layout.rst``), made from ``build/energy_base2``. Its three corners
ran at once on the 8-core machine beside other simulations and took 474, 494 and 480 s of cpu at tt, ss_cold and
ff_hot. The first record, of the netlist before the dummies (e736e88b), is the one the settings below were chosen
against.

.. list-table::
   :header-rows: 1

   * - Figure of the reference run
     - tt
     - ss_cold
     - ff_hot
   * - balance (mV)
     - -0.24750
     - -0.16144
     - -0.41473
   * - energy from vdd (pJ)
     - 0.14851
     - 0.09951
     - 0.22559
   * - positive part of the clock current, times vdd (pJ)
     - 0.02858
     - 0.02262
     - 0.03509
   * - net clock charge in the half period around each rising edge, times vdd (pJ)
     - 0.02351
     - 0.01838
     - 0.02941
   * - energy per bit held to (pJ)
     - 0.17202
     - 0.11789
     - 0.25500
   * - ones of 200
     - 102
     - 102
     - 102

The trapezoidal rule rings on the current of a source that drives a capacitance directly, and at 2 ps it still adds
19 to 23% to the positive part of the clock current. The reference's clock part is therefore the net charge drawn in
the half period centred on each rising edge, which the ringing leaves alone. A CMOS driver pays for the charge that
flows in while its pull-up is on and gets back what flows out in that time, so at a small step this is the charge
that the positive-part rule should count. ``tests/test_energy.py`` holds the record to this reading.

Checks
------

The post-processor of the bench (``benches/energy.py``) prints three figures against the record of its corner, and
``signoff/trng.toml`` holds each at every corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``energy_reference``
     - energy per bit against the reference's
     - at most 1%
   * - ``energy_bits``
     - measured bits that decide otherwise than in the reference
     - 0
   * - ``energy_clock``
     - clock part (positive part) against the reference's net charge near the edges
     - at most 1%

The runs cannot be compared when their inputs differ by more than 1 nV or their lengths differ, and the
post-processor then fails, which voids every energy row of the run. The fault ``energy_coarse_step``
(``tests/faults/energy_coarse_step.patch``) puts the 50 ps step back into the bench, and the row ``energy_reference``
must fail.

Settings
--------

Each candidate ran the deck of ``build/energy_base`` (netlist e736e88b) at the three corners with only its transient
settings changed, one ngspice thread per run, and was compared with the first record:

.. code-block:: sh

   python3 study/energy.py settings build/energy_base drawn gear_20p gear_10p gear_5p trap_5p gear_1e-5_20p --jobs 5
   python3 study/energy.py compare build/energy_base drawn gear_20p gear_10p gear_5p trap_5p gear_1e-5_20p

Every candidate uses reltol 1e-4 unless named otherwise. The table gives the energy error against the reference in
percent, the bits that decided otherwise in parentheses where there were any, the clock error in percent, and the
cpu seconds of the tt run.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt
     - ss_cold
     - ff_hot
     - Clock error (%)
     - cpu at tt (s)
   * - ``drawn``: Gear, 50 ps (the setting before this check)
     - 3.68
     - 1.65
     - 5.04 (1 bit)
     - 2.0 to 2.4
     - 36
   * - ``gear_20p``: Gear, 20 ps
     - 1.85
     - 0.35
     - 3.83
     - 0.7 to 0.8
     - 46
   * - ``gear_1e-5_20p``: Gear, reltol 1e-5, 20 ps
     - 1.23
     - 0.23
     - 2.19
     - 0.2 to 0.7
     - 68
   * - ``gear_10p``: Gear, 10 ps
     - 0.67
     - 0.21
     - 1.34
     - 0.6 to 0.7
     - 79
   * - ``gear_5p``: Gear, 5 ps
     - 0.28
     - 0.03
     - 0.49
     - 0.02 to 0.24
     - 146
   * - ``trap_5p``: trapezoidal rule, 5 ps
     - 2.82
     - 2.24
     - 2.63
     - 14 to 24
     - 152

Every coarse setting reads low, and most at ff_hot, where the regeneration is fastest. A tighter reltol helps less
than a shorter step. The trapezoidal rule at 5 ps gets the supply energy right but counts its own ringing on the
clock pin. The bench now integrates with Gear at a 5 ps maximum step, the only candidate that passes all three checks
at every corner. It costs about four times the cpu of the old setting, which the three corners of a signoff run
share out over the cores. The bisection uses the same settings, so that the integration error does not move the
balance that the measured bits are judged against.

Energy per bit
--------------

With the chosen settings the bench reads the figures below on the cell with the dummies (``signoff sim
signoff/trng.toml energy --corner tt,ss_cold,ff_hot -j 3 --out build/energy_after`` against the present record).
The cell before the dummies read 0.1712, 0.1176 and 0.2533 pJ against the first record (``build/energy_run``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - energy per bit (pJ)
     - 0.1715
     - 0.1179
     - 0.2538
   * - against the reference (%)
     - 0.279
     - 0.026
     - 0.484
   * - bits that decide otherwise
     - 0
     - 0
     - 0
   * - clock part against the reference's net charge (%)
     - 0.125
     - 0.046
     - 0.217

The specification's row of 0.5 pJ holds with half of it to spare. The own budget of 0.25 pJ is missed at ff_hot.
At 1.32 V the switched charge costs 21% more than at 1.2 V, and the fast devices carry more current through both
devices of each latch inverter while the outputs regenerate. The old setting read this corner 4% low, so the
datasheet reported the budget as met with 8 fJ to spare. The row stands in ``signoff/pending`` with its figure,
and the trim array will add to it.

A run of any other netlist, such as a candidate of ``study/resize.py``, writes its energy figures to ``post.log`` and
then fails its post-processor, because the record belongs to the signed-off cell.
