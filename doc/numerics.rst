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
The file belongs to one netlist, so every change of the layout or of the extraction needs a new reference, about
REFTIME of one core.

REFRESULT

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

SETTINGSTABLE

The probe alone was not enough. Without the breakpoints the noiseless balance of the first extraction of the
resized cell landed 0.15 mV from the reference's, and with a reset-phase grid of breakpoints every 20 ps it landed
within 0.05 mV, while a grid in the decision window did not help. We take it that the error is made while the
precharge pulls ``p``, ``q``, ``outp`` and ``outn`` back to vdd from a decided state. The two latch outputs start
that transient from opposite rails, and with steps of a nanosecond the trapezoidal rule leaves each of them a
different residue, which the next evaluation reads as an input. ngspice restarts the integration at a breakpoint
with a first-order step, which damps that residue. No run has confirmed this mechanism beyond the two grids above.
A damped trapezoidal rule (xmu 0.4) also passed check (a) on that extraction, at about twice the time.

The chosen settings are ``probe`` in ``morsel_latch.numerics``: tstep 1 ns, maximum step 1 ns, reltol 1e-3, the
probe and the reset breakpoints.

In CI
-----

The command bench ``numerics`` (``benches/numerics.py``) runs the three checks with the chosen settings on the
extracted cell at tt and prints ``balance_shift_mv``, ``wrong_bits``, ``p_diff`` and ``lag1_diff`` for the own rows
``numerics_balance``, ``numerics_repeat``, ``numerics_p`` and ``numerics_lag1``. It fails, rather than skipping,
when the sha256 of the netlist it is given differs from the reference's. The fault ``numerics_no_breakpoints``
runs it with the probe alone and must fail ``numerics_balance``. The bench ``t2000`` (``benches/t2000.py``, outside
CI) runs the same 2000 cycles at the balance of each corner and prints T_2000, the cpu time of the 2000-cycle run
alone.

T2000TABLE
