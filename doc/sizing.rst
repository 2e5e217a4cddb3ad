Sizing of the latch and buffer
==============================

The sizes were chosen in a study with plain ngspice decks on the schematic, outside this repository and outside CI.
Its decks are not committed, so its figures below are a record of what it found, and the figures that gate the design
come from the signoff runs listed in ``doc/datasheet.rst``. The study used the corners of the specification, a 100
MHz clock, both inputs at vdd with the differential input split around it, and single-thread ngspice runs with fixed
seeds (40 Monte Carlo samples, seeds 1001 to 1040).

Offset
------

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

Speed
-----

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
