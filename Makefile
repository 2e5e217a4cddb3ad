# morsel-latch build: schematic netlists, layouts and bench decks, all into build/

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

# xschem wants a .xschem folder in HOME, so give it one under build/ when HOME is empty
XSCHEM_HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)
# one --tcl only, because a second one replaces the first
XSCHEM = mkdir -p $(XSCHEM_HOME)/.xschem && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc

SYMBOLS = $(wildcard xschem/*.sym)
CELL_SCHEMATICS = xschem/trng.sch xschem/latch.sch xschem/buffer.sch xschem/trim.sch
BENCHES = resolve history offset energy
PACKAGE = $(wildcard morsel_latch/*.py morsel_latch/*/*.py)

.PHONY: all netlist layout bench check-layout test signoff clean

all: netlist layout bench

netlist: build/netlist/trng.spice

LAYOUTS = build/gds/trng.gds

layout: $(LAYOUTS)

# own checks of every built layout: LU.b, wide-metal spacing and the guard rings (doc/layout.rst)
check-layout: $(LAYOUTS)
	$(PYTHON) -m morsel_latch.layoutcheck $(LAYOUTS)

bench: $(BENCHES:%=build/bench/%.spice)

build/netlist/trng.spice: $(CELL_SCHEMATICS) $(SYMBOLS) xschem/xschemrc
	mkdir -p $(@D)
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) xschem/trng.sch
	grep -q '^\.subckt trng ' $@

build/gds/trng.gds: build/netlist/trng.spice $(PACKAGE)
	$(PYTHON) -m morsel_latch.build $< $@

# the trim array's schematic and symbol are generated, and committed with their generator
xschem/trim.sch xschem/trim.sym &: xschem/trim_array.py
	$(PYTHON) xschem/trim_array.py

build/bench/%.spice: xschem/tb_%.sch $(SYMBOLS) $(CELL_SCHEMATICS) xschem/xschemrc
	mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	! grep -q 'IS MISSING' $@

test: all
	$(PYTHON) -m pytest -q -n 6 --dist loadfile

signoff: all
	signoff run signoff/trng.toml

clean:
	rm -rf build
