# morsel-latch

An on-chip entropy source for IHP SG13G2 at 1.2 V. A clocked StrongARM latch with both inputs tied to vdd decides
once per clock on device noise, and a dynamic output buffer drives out and outb within two gates of the latch and
holds the bit in a keeper until the next rising edge. An offset trim array in the cell and a digital trim controller
(`rtl/trim_ctl.v`) bring the latch to balance, and an 8T register-file column follows in later work. The datasheet,
design notes and the design review table are in `doc/`.

## Set-up on a fresh machine

Build every layout and netlist from source and run the main sign-off:

    make signoff

Run the own layout checks (latch-up, wide-metal spacing and guard rings) on every built layout:

    make check-layout

Run the tests:

    make test

`make test` runs pytest in six workers, one test file to a worker (pytest-xdist).

`.ci/run` does both on a clean clone, installs the Python packages it needs and then runs `signoff run` on every
configuration in `signoff/`.

## Tools

The flow needs these tools on PATH, with the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`):

| Tool | Use |
|---|---|
| xschem | schematics and testbenches, netlisted with the kit's xschemrc |
| ngspice | every simulation, with the kit's OSDI models |
| KLayout (Python module `klayout`) | the layout generators in `morsel_latch` and the kit's DRC deck |
| Magic and Netgen | extraction and LVS, run by signoff |
| Icarus Verilog (iverilog, vvp) | the trim controller's testbench (`rtl/trim_ctl_tb.v`) and its co-simulation in the prob bench through ngspice's d_cosim, installed by `.ci/run` if missing |
| Yosys | a generic synthesis of the trim controller in its tests |
| signoff | the project's sign-off command |

`signoff run signoff/trng.toml` judges DRC, LVS, extraction and every row of the specification on the extracted
cell. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed, with its reason, in `signoff/pending`.

The trim controller is tested by `tests/test_trim_ctl.py` through a plain Verilog testbench in Icarus, which reads
the bits of a Python latch model from files (`morsel_latch/trimloop.py`); cocotb is not used.

The locked specification is `signoff/*.limits.toml`, copied unchanged from the project's lock and included by the
configurations.

## Studies

`study/` holds the scripts of studies that run outside CI: the resize of the latch (`study/resize.py`, with the
hand noise estimate in `study/noise_hand.py`, `doc/sizing.rst`) and the reference run and settings study of the long
transients (`study/numerics.py`, `doc/numerics.rst`). `study/numerics.py reference` regenerates
`tests/cases/numerics/reference.txt`, which the numerics bench needs whenever the extracted netlist changes. `study/noise.py`
runs the static check of the noise sources with trnoise and trrandom side by side and with other transient lengths
(`doc/noise.rst`). `study/energy.py` runs the reference and the settings study of the energy bench (`doc/energy.rst`).
`study/energy.py reference` regenerates `tests/cases/energy/reference.txt`, which the energy bench also needs whenever
the extracted netlist changes. `study/layout_xor.py` compares two builds of the cell layer by layer, as for a
change of the layout code that must not move geometry (`doc/layout.rst`). `study/trim.py` measures the balance shift of
candidate trim units added to the schematic and to the extracted cell (`doc/trim_study.rst`). `study/trim_loop.py` runs the trim controller on the latch
model for the 120 behavioural cases (`doc/trim_controller.rst`). `study/statistics_plots.py` draws the figures of `doc/statistics.rst` from a run of
the fips bench (it needs matplotlib, which CI does not install).
