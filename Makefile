# UMBIC build and test

ROOT := $(abspath .)
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := opamp azsw inmux preamp latch lvlup lvldn bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CTRL_VVP := build/ctrl/umbic_ctrl.vvp
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := opamp azsw
GDS := $(LAYOUTS:%=build/gds/%.gds)

# Python with KLayout's database module: $PYTHON_EXE if it has one, else the EDA install's own
KLAYOUT_PYTHON = $(firstword $(foreach python,$(PYTHON_EXE) /opt/eda/bin/python,\
  $(shell $(python) -c 'import klayout.db' >/dev/null 2>&1 && echo $(python))))

.PHONY: all netlist ctrl sim test test-ctrl test-schematics logic-reset signoff clean test-rules rules layout plots-layout

all: netlist ctrl layout

netlist: $(NETLISTS)

# xschem needs a HOME of its own with .xschem, or parallel runs collide
build/xschem/home/.xschem:
	mkdir -p $@

# xschem exits 0 on a bad schematic, so the netlist is checked for its subckt line
build/xschem/%.spice: xschem/%.sch | build/xschem/home/.xschem
	rm -f $@
	HOME=$(ROOT)/build/xschem/home PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  -o $(ROOT)/build/xschem -N $*.spice --tcl 'set undo_type memory; set top_is_subckt 1' $< \
	  > build/xschem/$*.log 2>&1
	grep -qi '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "netlist of $* has no .subckt"; exit 1; }

layout: $(GDS)

# Magic writes the generated device cells into its working folder, so each cell gets a fresh one
build/gds/%.gds: layout/%.tcl layout/helpers.tcl
	rm -rf build/magic/$* $@
	mkdir -p build/magic/$* build/gds
	cd build/magic/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/layout/$*.tcl \
	  < /dev/null > $*.log 2>&1
	test -s $@ || { cat build/magic/$*/$*.log; echo "Magic wrote no GDS for $*"; exit 1; }

# layout plots for the documentation (KLayout, not run in CI)
plots-layout: layout
	for cell in $(LAYOUTS); do \
	  klayout -b -r doc/layout_plot.py -rd gds=build/gds/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

ctrl: $(CTRL_VVP)

$(CTRL_VVP): rtl/umbic_ctrl.sv rtl/umbic_ctrl_cosim.sv
	mkdir -p build/ctrl
	iverilog -g2012 -o $@ rtl/umbic_ctrl.sv rtl/umbic_ctrl_cosim.sv

# one 64-count conversion at typical
sim: all
	signoff sim signoff/umbic.toml adc64 --corner tt --at vsig=0.5

# The controller's sequence cases. A failing case passes CI only while it is listed, with its
# reason, in tests/cases/ctrl_known_misses; a run that ends without its failures line fails.
test-ctrl: rtl/umbic_ctrl.sv tests/umbic_ctrl_tb.sv tests/cases/ctrl_known_misses
	mkdir -p build/ctrl
	iverilog -g2012 -o build/ctrl/umbic_ctrl_tb.vvp rtl/umbic_ctrl.sv tests/umbic_ctrl_tb.sv
	cd build/ctrl && { vvp -n umbic_ctrl_tb.vvp > umbic_ctrl_tb.log 2>&1; cat umbic_ctrl_tb.log; }
	grep -q '^failures = [0-9]*$$' build/ctrl/umbic_ctrl_tb.log || { echo "controller cases: no failures line"; exit 1; }
	@status=0; for name in $$(sed -n 's/^FAIL \([^:]*\):.*/\1/p' build/ctrl/umbic_ctrl_tb.log); do \
	  if grep -q "^$$name " tests/cases/ctrl_known_misses; then echo "listed miss: $$name"; \
	  else echo "unlisted failing case: $$name"; status=1; fi; \
	done; exit $$status

# the typed-out schematics must match their scripts
test-schematics:
	rm -rf build/typed && mkdir -p build/typed
	for script in scripts/*_sch.tcl; do tclsh $$script build/typed || exit 1; done
	for sheet in build/typed/*.sch; do \
	  cmp -s $$sheet xschem/$$(basename $$sheet) || { echo "$$sheet differs from its script's output"; exit 1; }; \
	done

# reset test for the logic_reset row; prints the count of unknown output bits
logic-reset: rtl/umbic_ctrl.sv tests/umbic_ctrl_reset_tb.sv
	mkdir -p build/ctrl
	iverilog -g2012 -o build/ctrl/umbic_ctrl_reset_tb.vvp rtl/umbic_ctrl.sv tests/umbic_ctrl_reset_tb.sv
	vvp -n build/ctrl/umbic_ctrl_reset_tb.vvp

# every configuration in signoff/, whole; its last line is the verdict
signoff: all
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# LU.b and wide-line spacing, our own script on cases from tests/cases/rules
test-rules:
	@python="$(KLAYOUT_PYTHON)"; test -n "$$python" || { echo "no Python with klayout: tried $(PYTHON_EXE) /opt/eda/bin/python"; exit 1; }; \
	$$python tests/test_rules.py

# the same script on the drawn blocks; a block not yet drawn fails
rules:
	@python="$(KLAYOUT_PYTHON)"; test -n "$$python" || { echo "no Python with klayout: tried $(PYTHON_EXE) /opt/eda/bin/python"; exit 1; }; \
	$$python scripts/rules.py build/gds/opamp.gds build/gds/azsw.gds build/gds/preamp.gds

test: all test-schematics test-ctrl test-rules signoff

clean:
	rm -rf build
