Hand checks
===========

Each kind of figure that our own scripts compute is compared once with a hand calculation, loosely enough to allow
for the estimate and tightly enough to catch a factor of two or a swapped sense.

Regeneration time constant
--------------------------

``tests/test_hand_resolve.py`` runs the schematic at tt with 1, 10 and 100 mV inputs after a cycle that left out
low (``tests/cases/hand_resolve/tau.sp``). A regenerating latch adds one time constant tau of delay for every factor
of e less input, so tau = (t(1 mV) - t(100 mV)) / ln 100. The run gives 533, 461 and 391 ps, so tau is 30.8 ps.

The hand value takes the small-signal parameters of the cross-coupled devices at the regeneration point that the
1 mV transient passes through (outputs at 0.526 V, sources at 0.025 V), from ``tests/cases/hand_resolve/op.sp``:

.. list-table::
   :header-rows: 1

   * - Quantity
     - NMOS (6 / 0.25)
     - PMOS (6 / 0.2)
   * - gm (mS)
     - 0.966
     - 0.628
   * - gds (uS)
     - 51
     - 21
   * - gate to source and bulk (fF)
     - 7.32
     - 6.43
   * - drain junction (fF)
     - 1.12
     - 0.94
   * - drain to gate (fF)
     - 2.59
     - 2.26

Each output carries the gates of the far inverter (13.75 fF), its own drain junctions (2.07 fF), about 1 fF of set
inverter gate and precharge drain, and the gate-drain coupling of all four devices to the other output (9.7 fF). The
two outputs move in opposite senses, so that coupling counts twice, and the node carries 36.2 fF. With
gm - gds of both devices (1.52 mS) the hand value of tau is 23.8 ps, 0.77 of the simulated value. The test requires
the ratio to lie between 0.5 and 2 and the two decade steps to agree within a third.

The same deck is also a second simulation of the resolve bench. Its 1 mV delay at tt (0.533 ns) equals the bench's
schematic figure (0.5327 ns, ``build/sch_resolve_tt``).

Offset from 30 aF on p
----------------------

More capacitance on ``p`` slows its discharge by dC/C. If the input pair has to cancel that as a current
difference, the input offset is (dC/C) / (gm/Id), 0.97 mV for 30 aF on the 10.35 fF of the extracted ``p`` with a
gm/Id of 3. The extracted cell moves by +0.21 mV, in the expected sense (more input on ``inp`` is needed), which is
about a fifth of the estimate. Most of the decision is made while ``p`` sits near ground and the cross-coupled pair
regenerates, where the extra charge has already been drawn, so the estimate is an upper bound, and
``tests/test_extracted.py`` uses it as one (the shift must be positive and below twice the bound).

Held level and memory
---------------------

The held level is the voltage of each output 9.9 ns after its decision, as a percent of the swing towards its rail,
and the worse of the two outputs is printed. The NOR pair is static, so a held output is a rail through one on
transistor. The 99.999% at ff_hot is 13 uV below vdd, the drop that the leakage of the off device causes across the
on device. A hand check of this figure is the synthetic case of ``tests/test_waveforms.py`` (95% for a high output at
0.95 vdd or a low output at 0.05 vdd).
