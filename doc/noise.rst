Noise sources for transient benches
===================================

ngspice devices make no noise in a transient, so a bench without sources returns what the offset or the
numerical error decides. Each latch device therefore gets a current source from drain to source whose amplitude
comes from the device's own drain current density in a static .noise case. ``morsel_latch.noise`` does the sizing,
and the command bench ``noise_static`` (``benches/noise_static.py``) runs it at every corner on the extracted cell
and holds the sources to the static cases.

Static cases
------------

One noiseless clock edge with both inputs at vdd gives the two operating points. ``reset`` is read 50 ps before the
rising clock: ``p``, ``q``, ``outp`` and ``outn`` at vdd, the tail at about vdd less a threshold. ``eval`` is read
where ``p`` and ``q`` have fallen to half of vdd, about 32 ps after the clock edge at tt. The two halves are held at
their mean.

.. list-table:: Operating points of the extracted cell (V)
   :header-rows: 1

   * - Case
     - Corner
     - ``p``, ``q``
     - ``outp``, ``outn``
     - ``tail``
   * - reset
     - tt, ss_cold, ff_hot
     - 1.200, 1.080, 1.320
     - 1.200, 1.080, 1.320
     - 1.065, 0.932, 1.166
   * - eval
     - tt, ss_cold, ff_hot
     - 0.598, 0.523, 0.620
     - 1.109, 1.007, 1.182
     - 0.272, 0.198, 0.352

``eval`` sizes the tail, the input pair and the cross-coupled devices, and ``reset`` the four precharge devices.
Each device is put alone in a deck with its four terminals held by ideal sources at the case's voltages, and its
drain current density is read through a unit transresistance on the drain source over 1 kHz to 1 THz. The density is
fitted as S(f) = W + K/f between 1 kHz and 20 GHz, each point weighted by its own size, neither part negative. A
device whose W is below a thousandth of the largest in its case is off in that case (the cross-coupled PMOS in
``eval``, 5 orders below) and gets no source. The fit of every other device must follow each point of the band
within 25%.

The source of a device is a held sequence of standard deviation NA and period NT. Its one-sided density at low
frequency is 2 NA^2 NT, so NA = sqrt(W / (2 NT)). NT is 5 ps, a third of the smallest time constant that any of
our estimates gives for the regeneration (17 ps by hand at tt, 32 ps from the simulated resolve time,
``doc/hand_checks.rst``). The sources are placed from the bench by hierarchical names (``xdut.p``), so the extracted
netlist is not edited. The inner nets are labelled in the layout's top cell, ``tail`` among them, and the schematic
brings ``tail`` up to the top cell, so both views name the nets alike.

Sizing at each corner
---------------------

The fits of ``signoff sim signoff/trng.toml noise_static --corner tt,ss_cold,ff_hot -j 2 --out build/nstat``, as the bench
prints them: W in A^2/Hz, the 1/f corner K/W in MHz, NA in uA. The two devices of each mirrored pair read alike and share a row, as do the tail's two fingers.

.. list-table:: Drain current density and source per device (W in A^2/Hz, 1/f corner in MHz, NA in uA)
   :header-rows: 1

   * - Device
     - Case
     - tt
     - ss_cold
     - ff_hot
   * - input device (``nmos inp p-tail``, ``nmos inn q-tail``)
     - eval
     - 4.48e-23, 25.8, NA 2.117
     - 2.46e-23, 24.7, NA 1.568
     - 6.92e-23, 16.3, NA 2.630
   * - tail, each finger (``nmos clk tail-vss``)
     - eval
     - 4.14e-23, 18.3, NA 2.036
     - 2.58e-23, 13.2, NA 1.606
     - 5.38e-23, 19.5, NA 2.319
   * - cross-coupled NMOS (``nmos outn outp-q``, ``nmos outp outn-p``)
     - eval
     - 4.48e-24, 5.3, NA 0.670
     - 8.7e-25, 1.1, NA 0.295
     - 1.09e-23, 10.2, NA 1.045
   * - cross-coupled PMOS (``pmos outn outp-vdd``, ``pmos outp outn-vdd``)
     - eval
     - 3.1e-28, off
     - 1.3e-31, off
     - 1.68e-25, 0.30, NA 0.129
   * - precharge (``pmos clk p-vdd`` and the three others)
     - reset
     - 5.47e-24, none, NA 0.740
     - 3.28e-24, none, NA 0.573
     - 9.18e-24, none, NA 0.958

The kit's PMOS model card sets the thermal noise factor ``fnto`` to 1.85 (the NMOS card 1.0), so a precharge device
at zero drain-source voltage makes 1.85 times 4 kT gds0, and the kT/C that reset leaves on a node reads 1.85 kT/C
in .noise and in our transients alike. ``tests/test_noise.py`` compares NA of the precharge device at tt with
sqrt(fnto 2 kT gds0 / NT), gds0 from a dc run at ±1 mV: the two agree within 2%.

The 1/f corners of the tail and the input pair lie at 18 to 26 MHz at tt, so over the 100 MHz clock the 1/f part is
far from negligible. The white sources leave it out, and the production source will carry it as held sources at
octave-spaced periods. The sizing prints K for that.

Static check
------------

Each static case runs twice on the extracted cell: as .noise, and as a transient with the sized trrandom sources of
its devices. In ``eval`` each inner node is held through a noiseless 2 kOhm resistor from a source that puts it
exactly at its operating point: an ideal hold finds the current that each node needs (the input pair alone draws
0.54 mA from ``p``), and the source behind the resistor adds that current times 2 kOhm. Without that correction the
operating point moved by half a volt and the check read 0.78 at ``p`` - ``q``. 2 kOhm keeps the cross-coupled pair
stable and gives the held nodes a bandwidth of a few GHz, near that of the regeneration. ``reset`` needs no hold,
since the precharge devices hold the nodes.

The outputs are ``p`` - ``q`` and ``outp`` - ``outn`` in ``eval``, and ``p``, ``q``, ``outp`` and ``outn`` in
``reset``. The transient runs 32000 held periods (160 ns) with a 2.5 ps step cap, reltol 1e-6, vntol 1 nV and
abstol 1 pA, and its density is a Welch estimate over 8.2 ns segments. Both sides are compared as rms between 0.5 and 20 GHz: the .noise density
is weighted by the shape of the held source, sinc^2(pi f NT), and integrated over the band. The band starts above the
1/f corners, which the white sources leave out, and ends where the induced gate noise of the cross-coupled NMOS,
which rises with f^2 and which a drain-source source does not carry, would count. The bench prints the ratio of each
output and, as ``rms_error_pct``, the largest |ratio - 1| in percent, which the own row ``noise_static`` holds to
10% at every corner.

.. list-table:: rms ratio, transient over .noise, 0.5 to 20 GHz, extracted cell with the trim array
   :header-rows: 1

   * - Case, output
     - tt
     - ss_cold
     - ff_hot
   * - eval, ``p`` - ``q``
     - 0.993
     - 0.988
     - 0.991
   * - eval, ``outp`` - ``outn``
     - 0.976
     - 0.983
     - 0.959
   * - reset, ``p``
     - 0.979
     - 0.975
     - 0.982
   * - reset, ``q``
     - 0.971
     - 0.960
     - 0.979
   * - reset, ``outp``
     - 0.955
     - 0.946
     - 0.960
   * - reset, ``outn``
     - 0.979
     - 0.977
     - 0.978
   * - ``rms_error_pct``
     - 4.51
     - 5.40
     - 4.14

The table is of ``signoff sim signoff/trng.toml noise_static --corner tt,ss_cold,ff_hot -j 3 --out build/nstat2``
with the tolerances below, and every ratio equals to four digits that of the same bench with the earlier tolerances
in ``signoff run signoff/trng.toml`` of the trim array's commit. Every output reads low, by 1 to 5.5%. The cross-coupled pair's gate current noise, in the band, and the Welch
estimate of 160 ns of one draw of the sources share that. The worst output is ``outp`` in reset at ss_cold, 4.6%
inside the row. Before the trim array the worst was ``outp`` - ``outn`` at ff_hot at 6.69% (``build/nstat``).

The fault ``noise_one_sided_as_two_sided`` takes the one-sided density as two-sided, NA = sqrt(W / NT), and must fail
the row; in ``signoff run signoff/trng.toml`` of the commit that brought in the bench it read 41.3, 40.7 and 41.9%
at tt, ss_cold and ff_hot, and the row itself 3.97, 4.44 and 6.69%. With the trim array and the tolerances below it
reads 40.44, 39.69 and 40.19% (the same bench on a patched copy, ``build/nsf`` of that copy).

The band, the length and the step came from runs of ``morsel_latch.noise`` at tt with other settings, outside the
repository's studies: with 80 ns of transient the worst output read 0.91 at ff_hot and 0.92 at tt with the seed of
the signoff header, and 0.98 with another seed, while 320 ns gave 0.979 and 0.965 for ``outp`` - ``outn`` with the
two seeds. About 3% of that output is noise that the sources do not carry, and at 80 ns the draw of the sources
spread the ratio by about as much again. We chose 160 ns with the step cap raised from 1 to 2.5 ps, which costs
about what 80 ns at 1 ps did. The holds at 0.3 kOhm, 1 kOhm and 2 kOhm read 0.82, 0.95 and 0.96 at ``outp`` -
``outn`` over the whole band, so the gate noise shows most where the nodes are fast.

The transient first ran with abstol 1 fA and vntol 0.1 nV. With the trim array in the cell, the eval case of the
fault's copy stopped at ff_hot after 144 ns with "timestep too small" on the clock source, and the faults check
counts a crash as no catch. That deck (``static_eval/tran.sp`` of the fault's folder under
``build/signoff/trng/faults``) was rerun by hand with abstol 10 fA, with vntol 1 nV and abstol 1 pA, with reltol
1e-5, and with trtol 1. Every one ran through, and all read the same ratios to four digits (1.4019 to 1.4020 for
``p`` - ``q`` and 1.3555 for ``outp`` - ``outn``), so the tolerances below 1 nV and 1 pA bought nothing. The deck now
uses vntol 1 nV and ngspice's default abstol of 1 pA.

trnoise and trrandom
--------------------

trnoise draws a value at every NT and interpolates linearly between them, so a sample between two points is the mean
of two neighbours. ``tests/test_noise.py`` puts one new value every clock period into an ideal sign comparator
whose edges fall halfway through each period: the held trrandom source gives a lag-1 error of 0.0066 over 2000
edges, and the trnoise source 0.083, which is arcsin(1/2) / (2 pi), the correlation of neighbours that share half
their noise (design review finding 9).

trnoise also does not repeat with the seed in this ngspice. ``python3 study/noise.py repeat HEADER NETLIST 1.2`` runs
the static check at tt four times on the same decks and the same ``.option seed``, with the ``header.spice`` and
``cells.spice`` of ``build/nstat`` at tt. The two trrandom runs gave the same six ratios to the last digit (0.999,
0.960, 0.986, 0.986, 0.964, 0.978); the two trnoise runs did not (0.986, 0.992, 0.966, 0.992, 0.980, 1.004 and 1.004,
0.952, 0.997, 0.983, 0.983, 0.988). Every bench that
gates CI therefore uses trrandom. trnoise stays in the reference study, sized the same way.

What the sources leave out
--------------------------

- The 1/f part of each device, below the band of the check (see above).
- Gate current noise, which the kit's model carries for every device and which grows with f^2. At 10 GHz it is 6%
  of the drain noise of the cross-coupled NMOS in power, and at 30 GHz half.
- The correlation between the gate and drain noise of one device.
- Conduction: the sources are stationary, so a device that is off in a phase still injects. The reference noise bench
  gates each latch device's source by its conduction; it is not built yet.

Noise-proof test
----------------

``tests/test_noise.py`` (slow) runs the extracted cell at tt for 20 cycles 0.05 mV above the noiseless balance. With
no source every bit is a 1; with every sized source on, of both cases, the bits vary. The step is capped at NT in
the noisy run.

Reference noise bench
---------------------

``study/noise_reference.py`` runs the extracted cell with the per-device sources and measures the input-referred
noise sigma from p(v). It runs outside CI, and its results stand in ``tests/cases/noise/reference_sigma.txt``
(written by ``python3 study/noise_reference.py record``), which the pv bench reads. For each corner it sizes the
sources as the noise_static bench does, finds the noiseless balance with the settings of ``doc/numerics.rst``, and
runs 720 cycles that step in turn through nine offsets from the balance, -6, -4, -2.5, -1, 0, 1, 2.5, 4 and 6 mV,
80 cycles each. The erf fit of ``morsel_latch.pvfit`` gives sigma and u with their standard errors.

The per-device sources act in a window from 0.2 ns before to 0.8 ns after each rising clock edge, as held
values of 5 ps in a pwl source drawn with a fixed seed, and are zero elsewhere. The window covers the end of reset,
where the precharge leaves its kT/C on the nodes, the integration and the start of regeneration, and it lets the
rest of each cycle run with 1 ns steps. The runs below took 3.3 to 10.7 s of one core a cycle (``cpu_s`` of each
``result.json`` over its cycles), with up to six runs sharing the eight cores of this machine. With a window that ended 0.3 ns after the edge the bits at the balance ran in long strings of ones
and zeros in one trial of 20 cycles, so the window reaches well into the regeneration.

The three ways:

- ``stationary``: every sized source, those of the precharge devices as well, injects through the whole window,
  whether its device conducts or not.
- ``gated``: the sources of the eval case only, each multiplied by a factor near 1 while its device conducts
  and near 0 while it is off, 0.5 (1 + tanh((Vov - 0.35 V) / 0.05 V)), where Vov is the gate overdrive against
  the lower channel terminal of an NMOS or the upper one of a PMOS. There is no noise of reset.
- ``gated_reset``: the gated sources and, gated the same way, those of the precharge devices, which conduct while
  clk is low. This is the bench as the plan has it, and its sigma is the reference sigma.

Sigma per corner
~~~~~~~~~~~~~~~~

Sigma in mV with its standard error, from ``python3 study/noise_reference.py run build/nstat/spec/noise_static/C
--cycles N --jobs J --ways W`` on the extracted netlist of sha256 ``e736e88b`` (the folders come from ``signoff
sim signoff/trng.toml noise_static --corner tt,ss_cold,ff_hot -j 3 --out build/nstat``), gathered by ``python3
study/noise_reference.py record``. The cycles are those of each run; 360-cycle runs have 40 cycles at each
offset. The hand figures are from ``study/noise_hand.py``, the pv fit from ``signoff sim signoff/trng.toml pv
--corner tt,ss_cold,ff_hot -j 3 --out build/pv`` (next section).

.. list-table::
   :header-rows: 1

   * - Corner
     - gated, no reset noise
     - reference: gated with reset noise
     - hand, kT/C plus integration
     - hand with fnto 1.85
     - pv fit, production source
     - stationary
   * - tt
     - 1.01 ± 0.09 (720 cycles)
     - 2.17 ± 0.14 (720)
     - 2.04 (1.35 kT/C, 1.53 integration)
     - 2.38
     - 2.23 ± 0.09 (1800)
     - not completed
   * - ss_cold
     - 0.65 ± 0.06 (720)
     - 1.46 ± 0.16 (360)
     - 1.23 (0.69, 1.02)
     - 1.39
     - 1.50 ± 0.06 (1800)
     - not completed
   * - ff_hot
     - 2.19 ± 0.21 (360)
     - 4.36 ± 0.45 (360)
     - 3.44 (2.59, 2.27)
     - 4.19
     - 4.43 ± 0.17 (1800)
     - not completed

The record now belongs to the cell with the poly dummies of its matched pairs (netlist sha256 beginning 21b5ff68,
``doc/layout.rst``) and holds the reference way only. ``python3 study/noise_reference.py run
build/nstat2/spec/noise_static/C --ways gated_reset`` with 720 cycles at tt and 360 at ss_cold and ff_hot (the
folders from ``signoff sim signoff/trng.toml noise_static --corner tt,ss_cold,ff_hot -j 3 --out build/nstat2``)
read 2.20 ± 0.15, 1.46 ± 0.16 and 4.36 ± 0.45 mV, in 8452, 1846 and 2329 s of one core. The same seed on the cell
before the dummies gave 2.17, 1.46 and 4.36 mV. The input-referred 1/f coefficient came out at 1.31e-9, 3.12e-10 and
1.92e-8 V2 against 5.18e-10, 3.11e-10 and 1.58e-8 V2 before. The table above and the gated figures are of the cell
before the dummies, and the gated and stationary ways were not run again.

The stationary way did not finish at any corner. At tt it was stopped after about two hours of one core at 4.6
of the 7.2 us of its 720 cycles, about twice as slow as the gated way, since its sources inject also where no
device conducts and so keep the step short through the whole window; at ss_cold it was stopped at 3.4 us and at
ff_hot at 0.2 us, to give the cores to the gated runs. It has no figure, and the reference record leaves it out.


The hand calculation is ``python3 study/noise_hand.py u1 --corner C``: the kT/C that the precharge leaves on ``p``
and ``q``, divided by the square of the integration gain, and the input pair's channel noise integrated over the
same time (``doc/sizing.rst``). With ``--fnto`` the kT/C part carries the kit's factor of 1.85 for the pmos
channel noise. It reads 2.04, 1.23 and 3.44 mV at tt, ss_cold and ff_hot, and 2.38, 1.39 and 4.19 mV with the
factor.

The reference sigma, gated with the noise of reset, lies within 9% of the hand figure with the kit's factor at
all three corners (0.91 at tt, 1.05 at ss_cold, 1.04 at ff_hot) and 6 to 27% above the plain hand figure. Its
two parts do not match the hand's parts as well. Without the reset noise the gated way reads 1.01, 0.65 and
2.19 mV, under the hand's integration part of 1.53, 1.02 and 2.27 mV at tt and ss_cold; the hand integrates the
input pair's noise over the whole fall of 0.45 V on ``p``, and the decision is likely set before the end of that
fall. Taken as the quadrature difference, the noise of reset reads 1.92, 1.31 and 3.77 mV, above the hand's kT/C
part even with the factor (1.83, 0.94, 3.52 mV); the hand counts the kT/C of ``p`` and ``q`` only, and the
precharge devices on ``outp`` and ``outn`` leave theirs as well. We have not run the bench with the precharge
sources of one node pair at a time, so this split is a reading, not a measurement. At every corner the noise of
reset is the larger part, so the planned bench without it (the gated way) would read about half the sigma.

``tests/test_pvfit.py`` holds the reference sigma at tt to the hand figure with the factor, between 0.6 and 1.6
times, which a factor of 2 either way fails; the gated way alone (0.42 times) fails it too. The fine trim step
of the trim issue is set against the reference sigma: 0.4 sigma is 0.87, 0.58 and 1.74 mV at tt, ss_cold and
ff_hot, so ss_cold sets the smallest step. The record reads ``cycles`` from each run; with the standard errors of
7 to 11% the step carries the same uncertainty.

The plan asked for seven input offsets; the bench uses nine, with ±6 mV added so that the tails of p(v) at ff_hot
are sampled. At ff_hot nine offsets within ±6 mV span only ±1.4 sigma, and the counts at -6 and -4 mV (8 and 4 of
40) are not monotonic; the fit takes them as binomial counts and its standard error of 10% says as much.


Production source and pv bench
------------------------------

The pv bench (``benches/pv.py``, own row ``pv_sigma``) puts one source at ``inp``, drawn once per cycle and held
through the decision: a held pwl that changes in a 1 ns ramp in the middle of each reset phase, so that no two
decisions share a value, with the breakpoints that the numerical checks need. Its white part has the reference
sigma of the corner. Its 1/f part is a sum of held sequences whose hold periods double from one cycle upward, each
with the variance K ln 2 that one octave of a density K/f holds. K is the input-referred 1/f coefficient of the
eval case, from .noise of ``p`` - ``q`` referred to ``inp`` and fitted below 10 MHz (``input_flicker``); it is
5.2e-10 V^2 at tt, 3.1e-10 at ss_cold and 1.6e-8 at ff_hot, so the eleven octaves of 1800 cycles add about
0.06 mV rms to a sigma of 2.2 mV at tt and 0.35 mV to 4.4 mV at ff_hot.

The bench runs 1800 cycles that step through nine offsets, -2 to +2 reference sigma in steps of 0.5, around the
noiseless balance, with the chosen transient settings of ``doc/numerics.rst``, fits p(v), and prints the fitted
sigma and u with their standard errors and ``sigma_error_pct``, the deviation of the fitted sigma from the
reference sigma, which the row holds to 15% at every corner.

Figures of ``signoff sim signoff/trng.toml pv --corner tt,ss_cold,ff_hot -j 3 --out build/pv`` on the
extracted cell (run folders ``build/pv/spec/pv/C``); the three corners ran at once on this machine in 82 s of
wall time.

.. list-table::
   :header-rows: 1

   * - Corner
     - reference sigma (mV)
     - fitted sigma (mV)
     - fitted u (mV)
     - sigma_error_pct
     - ngspice, one core (s)
   * - tt
     - 2.17
     - 2.23 ± 0.09
     - -0.04 ± 0.08
     - 3.0
     - 71.3
   * - ss_cold
     - 1.46
     - 1.50 ± 0.06
     - -0.03 ± 0.06
     - 2.8
     - 75.1
   * - ff_hot
     - 4.36
     - 4.43 ± 0.17
     - -0.01 ± 0.17
     - 1.6
     - 70.8

The row ``pv_sigma`` is met at every corner, and the fitted u lies within one standard error of the noiseless
balance. The fitted sigma reads 2 to 3% above the reference at each corner, within 1 standard error; the 1/f part
adds about 0.06 mV rms at tt and ss_cold and, with K of 1.6e-8 V^2 at ff_hot, about 0.35 mV there, which in
quadrature with 4.36 mV is 0.3%. So the fit recovers the sigma it was given, which is what the row asks; it does
not test the reference bench itself, which the hand calculation above checks. No planted fault covers the pv
bench yet.

