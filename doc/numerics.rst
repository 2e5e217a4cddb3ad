Transient settings for long runs
================================

The probability benches run the extracted cell for 2000 cycles per sample, so their transient settings decide the
CI time. They also decide bits. At the balance the latch starts its regeneration from a difference of microvolts
between ``outp`` and ``outn``, and ngspice judges the error of each node against its full swing, so a loose setting
lets the integration error pick the bit. The settings are therefore chosen against a tight reference run, by three
checks, and the chosen ones are held to the same checks in CI.

Reference
---------

The reference runs the extracted cell at tt with reltol 1e-5 and a 2 ps maximum step (trapezoidal rule). Its
balance input comes from a noiseless 16-step bisection, and then 2000 cycles run at that balance with one held
noise value per cycle (1 mV sigma, seed 2000, ``morsel_latch.numerics.noise_values``). Each value changes in a 1 ns
ramp centred in the reset phase, where the latch does not look at its inputs, and holds through the evaluation.
The 2000 cycles run as 16 chunks of 125 side by side. Each chunk starts one cycle early with that cycle's noise value
and drops its bit, so the output stage holds the right bit when the first counted decision is made.

    python3 study/numerics.py reference HEADER NETLIST

writes ``tests/cases/numerics/reference.txt``: the sha256 of the netlist without its comment lines, the balance
and the 2000 bits. HEADER and NETLIST are the ``header.spice`` and ``cells.spice`` that ``signoff sim
signoff/trng.toml numerics --corner tt`` leaves in its run folder, which is the netlist that the bench sees in CI.
The file belongs to one netlist, so every change of the layout or of the extraction needs a new reference. The
present one took 3757 s of cpu for its 16 chunks and 50 s for the bisection, five chunks at a time on the 8-core
machine while other simulations used the rest of it (16 minutes of wall time).

The present netlist (sha256 beginning 21b5ff68) is the cell with the poly dummies of the matched pairs
(``doc/layout.rst``). Its reference balance is -0.24750 mV, against -0.10162 mV on the netlist before it (e736e88b),
and its 2000 bits again give p 0.4995 (999 ones) and a lag-1 error of 0.0099. The e736e88b reference took 2675 s
and 40 s, six chunks at a time.

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - What is run
     - Passes when
   * - (a) balance
     - the noiseless bisection with the settings under test
     - it lands within 0.05 mV of the reference's balance
   * - (b) repeat
     - 200 noiseless cycles 0.05 mV above that balance and 200 cycles 0.05 mV below it
     - every bit lies on its side
   * - (c) bits
     - the 2000 cycles of the reference, same noise values, at the reference's balance
     - p and the lag-1 error R(1) - p^2 agree with the reference's within their binomial errors over 2000 bits,
       0.0112 and 0.0056

Check (b) also sees the memory of the previous bit. The balance of a two-cycle bisection lies between the flip point
after a 1 and the one after a 0, so a memory above about 0.05 mV makes the bits below the balance alternate. It did
on the resized latch before the ``out`` and ``outb`` runs were moved above the substrate ring (0.069 mV of memory at
tt, 100 of 400 bits wrong with every setting).

Settings
--------

Every candidate uses the trapezoidal rule. The probe is a behavioural source, in the bench, that follows
v(clk) (v(outp) - v(outn)) scaled so that 1.2 mV reads 1 V, into a 10 pF capacitor, with 1 pF on ``clk``. It draws no
current from the cell, and its charge puts the growing difference between the latch outputs, which the full-swing
nodes hide, in front of the error control. The breakpoints are the two corners of each noise ramp, which the
noiseless runs carry too, from a source that holds zero.

The study ran every candidate on the present netlist with ``python3 study/numerics.py settings HEADER NETLIST drawn
loose probe_only probe probe_2e-3 probe_free_clock --jobs 4``, four runs side by side on the 8-core machine while the
reference noise bench and the energy benches used the other cores, which wrote ``tests/cases/numerics/settings.txt``
from the six results. Each setting runs check (a), then (b), then (c), and a
run that stops ends the setting and fails its check. T_2000 is the cpu time of the 2000-cycle run of check (c).

.. list-table:: Settings against the reference (extracted cell, tt)
   :header-rows: 1

   * - Setting
     - reltol, tstep, maximum step
     - (a) balance shift (mV)
     - (b) wrong bits of 400
     - (c) bits differing of 2000, p_diff, lag1_diff
     - T_2000 (s)
     - Fails
   * - ``drawn``, the bench as drawn
     - 1e-3, 10 ps, 50 ps, no probe, no breakpoints
     - 0.0140
     - 0
     - 9, 0.0045, 0.0005
     - 168
     - none
   * - ``loose``
     - 5e-3, 1 ns, none, no probe, no breakpoints
     - 0.815
     - 188
     - stopped at 13.7 us: "timestep too small" at ``xdut.q``
     -
     - (a), (b), (c)
   * - ``probe_only``
     - 1e-3, 1 ns, 1 ns, probe, no breakpoints
     - 0.132
     - 100
     - 1, 0.0005, 0
     - 86
     - (a), (b)
   * - ``probe`` (chosen)
     - 1e-3, 1 ns, 1 ns, probe and breakpoints
     - 0.0018
     - 0
     - 0, 0, 0
     - 86
     - none
   * - ``probe_2e-3``
     - 2e-3, 1 ns, 1 ns, probe and breakpoints
     - 0.106
     - 41
     - stopped at 2.53 us: "timestep too small" at ``xdut.q``
     -
     - (a), (b), (c)
   * - ``probe_free_clock``
     - 1e-3, 1 ns, 1 ns, probe and breakpoints, no capacitor on ``clk``
     - 0.0018
     - 0
     - 0, 0, 0
     - 77
     - none

``loose`` and ``probe_2e-3`` fail all three checks and ``probe_only`` the first two, and ``tests/test_numerics.py``
keeps them as the documented misses of the record: the test reads the record, finds each check failed by at least
one setting, and holds the chosen one to all three. On the netlist before e736e88b, whose capacitors came in
another order, ``loose`` finished its 2000 cycles with 961 bits different from the reference and a lag-1 difference of 0.076,
so which of its runs stops depends on details as small as the order of the elements. The bench as drawn fails no
check on this cell, where it failed check (c) on the first layout, but it needs twice the time. ``probe_only``
differs from the reference in one bit of check (c), because that run sits at the reference's balance and its noise
of 1 mV sigma carries nearly every bit far past the error of the balance, while the noiseless checks (a) and (b) look
at the balance itself. Its 100 wrong bits of check (b) are the 200 cycles below its balance, which alternate. The capacitor
on ``clk`` changed nothing here, and it stays because the review's runs of the first layout used it. Doubling reltol
to 2e-3 moved the balance by 0.106 mV and stopped the 2000-cycle run, so the chosen reltol has less than a factor of
2 in hand. The T_2000 figures of this table ran four at a time beside other simulations, so they compare with each
other and not with the t2000 bench.

The probe alone was not enough. Without the breakpoints the noiseless balance of the first extraction of the
resized cell landed 0.15 mV from the reference's, and with a reset-phase grid of breakpoints every 20 ps it landed
within 0.05 mV, while a grid in the decision window did not help. We take it that the error is made while the
precharge pulls ``p``, ``q``, ``outp`` and ``outn`` back to vdd from a decided state. The two latch outputs start
that transient from opposite rails, and with steps of a nanosecond the trapezoidal rule leaves each of them a
different residue, which the next evaluation reads as an input. ngspice restarts the integration at a breakpoint
with a first-order step, which damps that residue. No run has confirmed this mechanism beyond the two grids above.
A damped trapezoidal rule (xmu 0.4) also passed check (a) on that extraction, at about twice the time.

The table above is of the cell before the trim array. On the cell with the array (netlist sha256 beginning ca9f0426)
the study ran again (``python3 study/numerics.py settings HEADER NETLIST drawn loose probe_only probe probe_2e-3
probe_free_clock --jobs 4`` and then ``probe_5e-4 probe_2e-4 probe_500p probe_gear``, against a new reference, with
the trim sweeps of ``doc/trim_study.rst`` on the other cores), and ``tests/cases/numerics/settings.txt`` now holds its
ten results. ``probe`` no longer passes: its balance lands 0.064 mV from the reference's, so 98 of the 400 bits of
check (b) fall on the wrong side, and p differs by 0.037. Halving the step (``probe_500p``) or Gear integration
(``probe_gear``) did not help, and reltol 5e-4 brought the balance within 0.021 mV but left 100 wrong bits. Only
reltol 2e-4 passes all three checks (0.0024 mV, no wrong bit, one bit of 2000 different), at 220 s of T_2000 in the
study against 137 s for ``probe`` on the same loaded machine.

The chosen settings are therefore ``probe_2e-4`` in ``morsel_latch.numerics``: tstep 1 ns, maximum step 1 ns,
reltol 2e-4, the probe and the reset breakpoints. The reference noise bench, the pv bench and the t2000 bench use
them too.

In CI
-----

The command bench ``numerics`` (``benches/numerics.py``) runs the three checks with the chosen settings on the
extracted cell at tt and prints ``balance_shift_mv``, ``wrong_bits``, ``p_diff`` and ``lag1_diff`` for the own rows
``numerics_balance``, ``numerics_repeat``, ``numerics_p`` and ``numerics_lag1``. It fails, rather than skipping,
when the sha256 of the netlist it is given differs from the reference's. The fault ``numerics_no_breakpoints``
runs it with the probe alone at reltol 1e-3 (``probe_only``) and must fail ``numerics_balance``. The bench ``t2000`` (``benches/t2000.py``, outside
CI) runs the same 2000 cycles at the balance of each corner and prints T_2000, the cpu time of the 2000-cycle run
alone.

T_2000 of the chosen settings at each corner, with ``signoff sim signoff/trng.toml t2000 --corner
tt,ss_cold,ff_hot -j 3 --out build/t2000`` on the otherwise idle 8-core machine: 73.1, 74.8 and 73.3 s of one core
at tt, ss_cold and ff_hot (``doc/datasheet.rst``). The budget is 90 s at the worst corner before the trim array.
