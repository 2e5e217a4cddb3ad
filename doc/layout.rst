Layout of the trng cell
=======================

The layout is drawn by the package ``morsel_latch`` on ``klayout.db`` from the netlisted schematic. Every device
size comes from ``build/netlist/trng.spice`` by instance name, so a change of the schematic changes the layout on
the next ``make``. ``make layout`` writes ``build/gds/trng.gds``.

Primitives
----------

Each primitive in ``morsel_latch/primitives.py`` is a function of its parameters that returns a cell with the metal
of its terminals.

.. list-table::
   :header-rows: 1

   * - Primitive
     - Draws
   * - ``mos``
     - the fingers of one device on one active, with a contacted Metal1 strip on every source and drain and one
       poly bar and Metal1 strip per gate group
   * - ``matched_pair``
     - devices A and B, either as mirror images about the cell axis (``"mirror"``) or interdigitated as A B B A
       (``"abba"``), with end dummies from ``dummies``
   * - ``dummies``
     - dummy gates on field at the ends of a row, at the gate pitch
   * - ``guard_ring``
     - a closed ring of substrate ties or n-well ties around a box
   * - ``latch``
     - the left half of the cell and its mirror image, with the matched pairs that straddle the axis

A ``"mirror"`` pair without a separation shares one active, and the common source strip lies on the axis. This is
the input pair. With a separation each device has its own active, and B is A placed mirrored. These are the
cross-coupled NMOS and PMOS, whose routing lies in the half cell. Where the two inner ends of a separated pair are
too close for a dummy each, one dummy on the axis serves both, which is the case for the cross-coupled NMOS (0.72 um
between the actives).

Bad parameters raise ``LayoutError`` with the parameter named. A width per finger below the contacted minimum
(0.30 um), a length below 0.13 um, a finger count below 1, an odd finger count for ``"abba"``, an unknown pattern
and any kit other than ``ihp-sg13g2`` are refused. ``python3 -m morsel_latch.build`` reports the error and writes
no GDS.

Assembly of the trng cell
-------------------------

``morsel_latch/trng`` draws the cell by block. Each block draws into the top cell or into the half cell and
returns the lines and rows that the next block joins.

.. list-table::
   :header-rows: 1

   * - Module
     - Block
   * - ``core.py``
     - tail, input pair, cross-coupled pairs and precharges, with the ``p``, ``outn``, clk and inp lines
   * - ``buffer.py``
     - set inverter, ``sf`` pair, output drivers and keepers, and the out and outb crossing
   * - ``rings.py``
     - the n-well tie ring with its bar between the PMOS rows, and the substrate ring around the cell
   * - ``pins.py``
     - the port lines to the edge of the substrate ring, and every label
   * - ``sheet.py``
     - the top and half cells, the router's helpers, the crossovers and the size lookup

``build()`` in ``__init__.py`` runs them in that order and places the latch core, the half cell and its mirror
image with the cross-coupled pairs, in the top cell.

The split from one builder class into these modules was landed on its own, with no change of geometry. Both builds
were run from the same netlist and compared with ``study/layout_xor.py``, which flattens each GDS and XORs every
layer, then compares the labels and the cell names.

.. code-block:: sh

   python3 study/layout_xor.py before.gds after.gds

Parent 189f475 against the split 9070e08 gave an empty XOR on all 14 layers, the same 12 labels and the same 18
cells.

Dummies
-------

Each matched pair ends in one poly dummy on field at each end, 0.07 um from its active (the poly-to-active space)
and as long as a gate with its endcaps. The dummies add no device to the extracted netlist, so the cell keeps 28
devices. Magic extracts each one as a floating net, with about 0.3 fF to the supply under it and tens of aF to the
neighbouring nets, and signoff ties every floating net to ground through 1e15 ohm. No tied-off dummy device is drawn,
as ``doc/sizing.rst`` explains.

Own layout checks
-----------------

``make check-layout`` runs ``python3 -m morsel_latch.layoutcheck`` on every layout that make builds. It checks two
kit rules in our own code, with their values from ``morsel_latch/tech.py``, and the guard rings of the cell.

.. list-table::
   :header-rows: 1

   * - Check
     - Rule
   * - LU.b
     - Every part of an N+ Activ area outside NWell lies within 20 um of a contacted substrate tie
   * - M1.e, M1.f
     - 0.22 um beside a Metal1 line wider than 0.3 um over a parallel run above 1 um, 0.6 um where width and run
       both pass 10 um
   * - M2.e to M5.f
     - 0.24 um beside a line wider than 0.39 um over a run above 1 um, 0.6 um above 10 um and 10 um
   * - TM2.bR
     - 5 um beside a TopMetal2 line wider than 5 um over a run above 50 um, outside IND
   * - Guard ring
     - Every NMOS gate lies inside a closed substrate-tie ring whose Metal1 carries ``vss``, and every PMOS gate
       inside a closed n-well tie ring whose Metal1 carries ``vdd``

"Wide" and "parallel run" follow the kit's definitions. A line is wide where it survives a shrink and regrow by half
the width limit, and the run is the projected overlap of the two facing edges. Our LU.b is a little stricter than
the kit's deck in two ways. It fails an N+ area of which any part is out of reach, where the kit's deck flags an
area only when all of it is, and it counts only ties with a contact. A ring with a gap of one grid step has no hole
and fails. The report gives the rule, the layer, the place and the measured value of every violation, and the
command exits non-zero on any violation, on a missing or unreadable file, on a missing top cell, and on a layer
that a check needs. An upper metal that is not drawn at all (Metal4, Metal5 and TopMetal2 in the trng cell) is
reported as having nothing to check.

``tests/test_layoutcheck.py`` draws small layouts with ``tests/cases/layout_checks/draw.py`` just inside and just
past each limit and runs the kit's DRC deck for LU.b, M1.e, M1.f, M2.e and TM2.bR on the same layouts. Each rule
flags the just-past layout and not the just-inside one in both, and our violation lies on the kit's marker. The
kit has no guard-ring rule (its section 7.2.1 recommends rings), so the ring check is compared with no deck,
only with the drawn cases: a closed labelled ring, the same ring cut by one grid step, a ring without its label,
and a device outside the ring.

On the trng cell the check finds 32 N+ areas, one contacted substrate tie (the substrate ring), no Metal1 wider than
0.3 um (the ring is exactly 0.3 um, where M1.e does not yet apply), no wide Metal2 or Metal3, 34 NMOS gates inside
the substrate ring on ``vss`` and 14 PMOS gates inside the n-well ring on ``vdd``, and no violation. The kit's deck
reports none of these rules on the cell either. The fault ``missing_guard_ring`` builds the cell without its
substrate ring. ``make check-layout`` then reports 66 violations, every NMOS gate outside a substrate guard ring and
the N+ areas out of reach of a tie, and fails.
