Hand checks
===========

Each kind of figure that our own scripts compute is compared once with a hand calculation, loosely enough to allow
for the estimate and tightly enough to catch a factor of two or a swapped sense.

Regeneration time constant
--------------------------

``tests/test_hand_resolve.py`` runs the schematic at tt with 1, 10 and 100 mV inputs past its flip point after a
cycle that left out low (``tests/cases/hand_resolve/tau.sp``), with the trim at the middle code, where the flip point
is -11.5 mV. A regenerating latch adds one time constant tau of delay for every factor of e less input, so tau =
(t(1 mV) - t(100 mV)) / ln 100. The run gives 449, 365 and 280 ps, so tau is 36.7 ps. Before the trim array the
inputs were taken about zero and the run gave 405, 332 and 259 ps (31.7 ps).

The hand value takes the small-signal parameters of the cross-coupled devices at the regeneration point that a
transient at the balance passes through (outputs at 0.572 V, sources at 0.034 V), from
``tests/cases/hand_resolve/op.sp``, whose device sizes a test holds to the schematic's:

.. list-table::
   :header-rows: 1

   * - Quantity
     - NMOS (3 / 0.25)
     - PMOS (4 / 0.13)
   * - gm (mS)
     - 0.600
     - 0.551
   * - gds (uS)
     - 31
     - 35
   * - gate to source and bulk (fF)
     - 3.85
     - 1.65
   * - drain junction (fF)
     - 1.00
     - 1.18
   * - drain to gate (fF)
     - 1.40
     - 0.55

Each output carries the gates of the far inverter (5.50 fF), its own drain junctions (2.18 fF), about 3 fF of
output stage (1.5 um of gate and two 0.6 um sources) and precharge drain, and the gate-drain coupling of all four
devices to the other output (3.90 fF). The two outputs move in opposite senses, so that coupling counts twice. The
fine trim varactors on ``outp`` (3.24 um at the middle code, every ``trim_f`` pin low, so inverted) add 5.77 fF,
which ``op.sp`` reads from the gate current of an ac run because the operating-point capacitances of the kit's
varactor leave out about 70% of it. The node then carries 24.3 fF. With gm - gds of both devices (1.09 mS)
the hand value of tau is 22.3 ps, 0.61 of the simulated value (17.0 ps and 0.54 before the array). The test requires the ratio to lie between 0.5 and 2 and the two decade steps to agree within a
third. The first latch (6 um cross-coupled devices) gave 37.1 ps against 25.1 ps by hand, 0.68. The hand formula
leaves out the input pair under the NMOS sources, which degenerates them, and the part of the output stage's gate
capacitance that the first stage multiplies as it starts to switch, and both weigh more on the smaller latch.

The same deck is also a second simulation of the resolve bench. Its 1 mV delay of ``out`` at tt (0.405 ns) equals
the later output that the bench prints for its schematic run (0.4048 ns, ``signoff sim signoff/trng.toml resolve
--schematic --corner tt --out build/sch_resolve_tt``).

Offset from 30 aF on p
----------------------

More capacitance on ``p`` slows its discharge by dC/C. If the input pair has to cancel that as a current
difference, the input offset is (dC/C) / (gm/Id), 4.0 mV for 30 aF on the 2.50 fF of extracted wiring on ``p`` with
a gm/Id of 3. The extracted cell moves by +0.73 mV, in the expected sense (more input on ``inp`` is needed), which is
about a fifth of the estimate (the first layout moved by +0.21 mV against 0.97 mV on 10.35 fF). Most of the decision is made while ``p`` sits near ground and the cross-coupled pair
regenerates, where the extra charge has already been drawn, so the estimate is an upper bound, and
``tests/test_extracted.py`` uses it as one (the shift must be positive and below twice the bound).

Held level and memory
---------------------

The held level is the voltage of each output 9.9 ns after its decision, as a percent of the swing towards its rail,
and the worse of the two outputs is printed. The NOR pair is static, so a held output is a rail through one on
transistor. The 99.999% at ff_hot is 13 uV below vdd, the drop that the leakage of the off device causes across the
on device. A hand check of this figure is the synthetic case of ``tests/test_waveforms.py`` (95% for a high output at
0.95 vdd or a low output at 0.05 vdd).

Energy per bit
--------------

The energy bench charges each bit with what it draws from vdd plus what a CMOS driver would spend on the clock pin.
An ideal clock source gets most of its charge back on the falling edge, so we count only the current that flows into
``clk`` and multiply its charge by vdd. Both are averaged over 200 cycles after 20 warm-up cycles, with the balance
input found by a noiseless bisection and 0.6 mV of held noise on ``inp``. The bench integrates with Gear at a 5 ps
maximum step, which ``doc/energy.rst`` chose against a reference run.

The hand value is the switched capacitance of the extracted cell times vdd squared. Each net carries its extracted
wiring capacitance, the junctions of the diffusions on it and the gates it drives. Gates use the oxide capacitance
of the kit's tt model cards (``toxo`` of 2.24 nm for NMOS and 1.97 nm for PMOS, so 15.4 and 17.5 fF/um2), and
junctions use the zero-bias ``cjorbot``, ``cjorsti`` and ``cjorgat`` with the area and perimeter written for each
device (recomputed as the kit does where Magic writes ``as=0``). The input pair's gates stay at vdd, but its channel
charges from ``p``, ``q`` and the tail, so its gate area counts as a net that falls every cycle. The floating
poly of the dummies is on no device terminal, so no driver charges it and the count leaves it out, while its coupling
to the switched nets stays in their capacitance.

.. list-table::
   :header-rows: 1

   * - Nets
     - Capacitance (fF)
     - Rises per cycle
     - Energy (fJ)
   * - ``clk`` (gates 10.7, wiring 7.2)
     - 18.0
     - 1
     - 25.9
   * - ``p`` and ``q``
     - 11.2
     - 1
     - 16.2
   * - tail
     - 4.9
     - 1
     - 7.1
   * - channel of the input pair
     - 16.0
     - 1
     - 23.1
   * - ``outp`` and ``outn`` (one falls)
     - 70.1
     - 0.5
     - 50.5
   * - ``set``, ``reset``, ``sf`` and ``rf`` (one of each pair moves)
     - 25.7
     - 0.5
     - 18.5
   * - ``out`` and ``outb`` with 10 fF each
     - 35.1
     - 0.25
     - 12.6
   * - current through both devices of each latch inverter during regeneration
     -
     -
     - 17.8
   * - total
     -
     -
     - 171.6

Each net in this count is an upper bound. The oxide capacitance ignores poly depletion and the inversion layer, the
channel is charged over the full vdd rather than vdd less the threshold, and the junctions are taken at zero bias.

The count also takes the current that flows through both devices of each latch inverter while ``outp`` and
``outn`` regenerate near mid-rail. At the regeneration point of ``tests/cases/hand_resolve/op.sp`` (both outputs at
0.572 V, ``p`` and ``q`` at 0.034 V) one inverter draws 68 uA from vdd. The outputs start from about the 1 mV that
the bench's input leaves between them and leave mid-rail at half the swing, which takes tau ln(0.6 V / 1 mV) with
the hand time constant tau of 17.0 ps from the section on the resolve time, so 109 ps. Both inverters together draw
14.8 fC in that time, 17.8 fJ. The current falls as the outputs part, but it also flows before the point is reached,
so this is an estimate of size and not a bound. With the simulated tau of 31.7 ps it would read 33.1 fJ and the
ratio 0.92. The crowbar current of the buffer is left out.

On the first latch the upper bounds outweighed the missing through current and the ratio was 0.79. On the resized
latch the channel of the input pair fell from 247 to 16 fF, so that margin is gone, and without the through current
the bench at its 50 ps step read 1.08 of the hand value. ``tests/test_energy.py`` requires the ratio between 0.5 and
1.1, which catches a factor of two either way. The clock alone is held to the same bounds.

The numbers below belong to the resized cell with the dummies of the matched pairs (``doc/layout.rst``) and come
from these commands:

.. code-block:: sh

   signoff extract signoff/trng.toml trng
   signoff sim signoff/trng.toml energy --corner tt --out build/hand_energy/tt

.. list-table::
   :header-rows: 1

   * - Figure
     - Simulated
     - Hand
     - Ratio
   * - ``e_bit_pj``
     - 0.1715
     - 0.172
     - 1.00
   * - ``e_clk_pj``
     - 0.0235
     - 0.026
     - 0.91

``e_vdd_pj`` was 0.1481 and ``ones`` was 102 of 200 (``build/hand_energy/tt`` of the slow test). Before the resize the cell gave 0.5148 pJ against 0.653 pJ by
hand, and the channel of its 16 / 0.5 um input pair was more than half of the hand value. The test counts every net whose name starts
with ``xbuffer_`` as rising on half the cycles, so it keeps working when the output stage changes, and it fails on
any other net that it has no activity for.

Trim steps and reach
--------------------

A conducting coarse finger of width w is a slice of the input pair, so a complementary pair of two such fingers
moves the balance by about 2 w / W times the I/gm of an input device (W = 4 um). ``tests/cases/trim/hand.sp`` gives
I/gm = 0.229 V for an input device with both integration nodes held at 0.9 V and the tail where the pair and the tail
device put it (0.30 V). ``tests/test_trim_hand.py`` compares this with the coarse sweep of the extracted cell at tt in
``tests/cases/trim/sweep.txt`` (``study/trim_sweep.py``):

.. list-table::
   :header-rows: 1

   * - Coarse bit
     - Finger width (um)
     - Measured, code 0 less code 2^k (mV)
     - Hand (mV)
   * - 0
     - 0.15
     - 25.32
     - 17.17
   * - 1
     - 0.3
     - 28.16
     - 34.34
   * - 2
     - 0.6
     - 57.61
     - 68.68
   * - 3
     - 1.2
     - 126.93
     - 137.35

Half the coarse bank each way from the middle reads 118.9 mV against 128.8 mV by hand. The test holds every ratio
between 0.5 and 2. The 0.15 um finger moves the balance by 1.47 times its share, the narrow-width effect that the trim
study found.

The fine step has no such check that works. A switched capacitance dC on one latch output should act as a current
imbalance dC / C there, which the same I/gm refers to the input. With 0.71 fF/um switched between inversion and
depletion at a gate of 0.9 V (``hand.sp``), 0.045 um gives 0.032 fF, on 24.3 fF of devices (the regeneration check above) and
10.8 fF of extracted wiring, and that is 0.21 mV against the 0.60 mV measured. The test is kept as an expected failure
and listed as a miss. The model probably leaves out that the outputs fall into moderate inversion of the varactors,
where the switched capacitance is larger, but no run has shown it.
