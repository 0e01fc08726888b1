# UMBIC build and test

ROOT := $(abspath .)
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := opamp azsw inmux preamp latch lvlup lvldn bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CTRL_VVP := build/ctrl/umbic_ctrl.vvp

.PHONY: all netlist ctrl sim test test-ctrl test-schematics logic-reset signoff clean

all: netlist ctrl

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

test: all test-schematics test-ctrl signoff

clean:
	rm -rf build
