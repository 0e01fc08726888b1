# UMBIC build and test

ROOT := $(abspath .)
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := opamp azsw inmux preamp latch lvlup lvldn bias delay dvdd_sense
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CTRL_VVP := build/ctrl/umbic_ctrl.vvp
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := opamp azsw preamp inmux latch
GDS := $(LAYOUTS:%=build/gds/%.gds)
MERGED := $(LAYOUTS:%=build/merged/%.spice)

# Python with KLayout's database module: $PYTHON_EXE if it has one, else the EDA install's own
KLAYOUT_PYTHON = $(firstword $(foreach python,$(PYTHON_EXE) /opt/eda/bin/python,\
  $(shell $(python) -c 'import klayout.db' >/dev/null 2>&1 && echo $(python))))

.PHONY: all netlist ctrl sim test test-ctrl logic-reset logic-bench test-model test-logic logic flow test-flow signoff \
  clean test-rules rules layout merged test-merge test-asym plots-layout test-offset offset-convergence crossings fullscale mismatch plots \
  schematic-compare

all: netlist ctrl layout merged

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

# The leaf sheets against an earlier revision's, both netlisted here and compared by Netgen with the
# kit's setup. Outside CI, whose checkout has no history. The default revision is the last one whose
# sheets joined their devices by labels alone.
BASE ?= 98b8297
COMPARE_CELLS := inmux latch lvlup lvldn bias delay dvdd_sense
NETGEN_SETUP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
schematic-compare: $(COMPARE_CELLS:%=build/xschem/%.spice) | build/xschem/home/.xschem
	rm -rf build/compare
	mkdir -p build/compare/base
	@status=0; for cell in $(COMPARE_CELLS); do \
	  git show $(BASE):xschem/$$cell.sch > build/compare/base/$$cell.sch || { echo "$$cell: no sheet at $(BASE)"; status=1; continue; }; \
	  HOME=$(ROOT)/build/xschem/home PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    -o $(ROOT)/build/compare/base -N $$cell.spice --tcl 'set undo_type memory; set top_is_subckt 1' \
	    build/compare/base/$$cell.sch > build/compare/base/$$cell.log 2>&1; \
	  grep -qi "^\.subckt $$cell " build/compare/base/$$cell.spice || { echo "$$cell: $(BASE) netlist has no .subckt"; status=1; continue; }; \
	  netgen -batch lvs "build/compare/base/$$cell.spice $$cell" "build/xschem/$$cell.spice $$cell" \
	    $(NETGEN_SETUP) build/compare/$$cell.out > build/compare/$$cell.log 2>&1; \
	  if grep -q "^Final result: Circuits match uniquely\.$$" build/compare/$$cell.out; then echo "$$cell: circuits match uniquely"; \
	  else echo "$$cell: no unique match, see build/compare/$$cell.out"; status=1; fi; \
	done; exit $$status

layout: $(GDS)

# Magic writes the generated device cells into its working folder, so each cell gets a fresh one
build/gds/%.gds: layout/%.tcl layout/helpers.tcl
	rm -rf build/magic/$* $@
	mkdir -p build/magic/$* build/gds
	cd build/magic/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/layout/$*.tcl \
	  < /dev/null > $*.log 2>&1
	test -s $@ || { cat build/magic/$*/$*.log; echo "Magic wrote no GDS for $*"; exit 1; }
	@if [ -n "$(filter $*,$(RHIGH_LAYOUTS))" ]; then \
	  python="$(KLAYOUT_PYTHON)"; test -n "$$python" || { rm -f $@; echo "no Python with klayout for the nSD of $*"; exit 1; }; \
	  $$python layout/rhigh_nsd.py $@ || { rm -f $@; exit 1; }; \
	fi

# The netlists that the converter's benches simulate for the drawn cells: Magic's extraction, made by
# the cell's own configuration (which simulates Magic's netlist as it is), with its parallel fingers
# merged into one device each by scripts/merge_fingers.tcl. signoff holds the merged netlist to the
# schematic and to Magic's capacitance before it simulates it.
merged: $(MERGED)

build/merged/%.spice: build/gds/%.gds build/xschem/%.spice signoff/%.toml scripts/merge_fingers.tcl
	mkdir -p build/merged
	signoff extract signoff/$*.toml $* --to build/extracted > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@ || { rm -f $@; exit 1; }

# Magic leaves nSD off rhigh, so the cells that hold one get it from layout/rhigh_nsd.py
RHIGH_LAYOUTS := preamp inmux latch
build/gds/preamp.gds build/gds/inmux.gds build/gds/latch.gds: layout/rhigh_nsd.py

# layout plots for the documentation (KLayout, not run in CI)
plots-layout: layout
	for cell in $(LAYOUTS); do \
	  klayout -b -r doc/layout_plot.py -rd gds=build/gds/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

ctrl: $(CTRL_VVP)

$(CTRL_VVP): rtl/umbic_ctrl.sv rtl/umbic_ctrl_cosim.sv
	mkdir -p build/ctrl
	iverilog -g2012 -o $@ rtl/umbic_ctrl.sv rtl/umbic_ctrl_cosim.sv

# One 64-count conversion at typical, VSIG above VCM. Its last line gives the input, the code, the
# ideal code and where the comparator's input crossed in DE, against a rounding converter.
VSIG ?= 0.5
sim: all
	rm -rf build/sim
	signoff sim signoff/umbic.toml adc64 --corner tt --at vsig=$(VSIG) --out build/sim
	@log=build/sim/spec/adc64/tt_vsig_$(VSIG)/run.log; test -f $$log || { echo "sim: no run log at $$log"; exit 1; }; \
	awk -F' = ' '$$1 == "code" { code = $$2 } $$1 == "ideal" { ideal = $$2 } $$1 == "xfer_cnt" { xfer = $$2 } \
	  END { if (code == "" || ideal == "") { print "sim: no code in the run log"; exit 1 } \
	  printf "VIN = VCM + %s V: code %d, ideal %.3f, crossing %+.3f count against a rounding converter\n", "$(VSIG)", code, ideal, xfer }' $$log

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

# reset test for the logic_reset row; prints the count of unknown output bits
logic-reset: rtl/umbic_ctrl.sv tests/umbic_ctrl_reset_tb.sv
	mkdir -p build/ctrl
	iverilog -g2012 -o build/ctrl/umbic_ctrl_reset_tb.vvp rtl/umbic_ctrl.sv tests/umbic_ctrl_reset_tb.sv
	vvp -n build/ctrl/umbic_ctrl_reset_tb.vvp

# The self-checking bench of the model and the controller. It prints failures = N and a FAIL line
# for each failing case; LOGIC_MODEL=tests/doubles/umbic_model_ideal.sv runs it on the ideal double.
LOGIC_MODEL ?= model/umbic_model.sv
logic-bench: rtl/umbic_ctrl.sv tests/umbic_logic_tb.sv
	@mkdir -p build/logic
	@test -f $(LOGIC_MODEL) || { echo "logic bench: no model at $(LOGIC_MODEL)"; exit 1; }
	@iverilog -g2012 -o build/logic/umbic_logic_tb.vvp rtl/umbic_ctrl.sv $(LOGIC_MODEL) tests/umbic_logic_tb.sv
	@vvp -n build/logic/umbic_logic_tb.vvp > build/logic/umbic_logic_tb.log 2>&1; cat build/logic/umbic_logic_tb.log
	@grep -q '^failures = [0-9]*$$' build/logic/umbic_logic_tb.log || { echo "logic bench: no failures line"; exit 1; }

# A failing case of the logic bench passes CI only while it is listed, with its reason, in
# tests/cases/logic_known_misses.
test-logic: tests/cases/logic_known_misses
	@$(MAKE) --no-print-directory logic-bench || exit 1; \
	status=0; for name in $$(sed -n 's/^FAIL \([^:]*\):.*/\1/p' build/logic/umbic_logic_tb.log); do \
	  if grep -q "^$$name " tests/cases/logic_known_misses; then echo "listed miss: $$name"; \
	  else echo "unlisted failing case: $$name"; status=1; fi; \
	done; exit $$status

# The command bench logic: the reset test, then the logic bench. A logic bench that cannot run
# prints no failures line, so its own row fails while the reset row is still judged.
logic: logic-reset
	@$(MAKE) --no-print-directory logic-bench || echo "logic bench: no figure" >&2

# The controller through the stock ORFS flow on sg13g2_stdcell, in build/flow with a HOME of its own.
# It prints the flow rows' figures, read from the flow's own logs and reports.
FLOW_HOME ?= /opt/orfs/flow
FLOW_RUN := build/flow
FLOW_DESIGN := ihp-sg13g2/umbic_ctrl/base
flow: rtl/umbic_ctrl.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/figures.tcl
	@rm -rf $(FLOW_RUN)
	@mkdir -p $(FLOW_RUN)/home
	@HOME=$(ROOT)/$(FLOW_RUN)/home UMBIC_ROOT=$(ROOT) $(MAKE) --no-print-directory -C $(FLOW_HOME) \
	  DESIGN_CONFIG=$(ROOT)/flow/config.mk WORK_HOME=$(ROOT)/$(FLOW_RUN) > $(FLOW_RUN)/flow.log 2>&1 \
	  || { tail -20 $(FLOW_RUN)/flow.log; echo "flow: stopped, see $(FLOW_RUN)/flow.log"; exit 1; }
	@tclsh flow/figures.tcl $(FLOW_RUN)/logs/$(FLOW_DESIGN) $(FLOW_RUN)/reports/$(FLOW_DESIGN) \
	  $(FLOW_RUN)/results/$(FLOW_DESIGN)

# known answers of the flow figures, from report excerpts in tests/cases/flow
test-flow:
	tclsh tests/flow_figures_test.tcl

# Every configuration in signoff/, whole. The drawn cells' configurations are small, so they run
# beside the converter's, and their reports are printed first; the converter's last line is the verdict.
CONFIGS := $(filter-out %.limits.toml signoff/umbic.toml,$(wildcard signoff/*.toml)) signoff/umbic.toml
signoff: all
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

# Known-answer check of the offset bench at tt, same seed: 0.3 mV added in either sign must read
# back within 10 uV, in the offset and in the zero error. Garbled and missing logs must fail the
# check, and a made-up consistent set must pass it.
OFFSET_RUNS := build/test-offset/spec/offset
OFFSET_LOGS := $(OFFSET_RUNS)/tt_vsig_0.0/run.log $(OFFSET_RUNS)/tt_vsig_0.0003/run.log $(OFFSET_RUNS)/tt_vsig_-0.0003/run.log
test-offset: all
	rm -rf build/test-offset
	signoff sim signoff/umbic.toml offset --corner tt --samples 0 --at vsig=0,0.0003,-0.0003 \
	  --out build/test-offset > build/test-offset.log 2>&1 || { cat build/test-offset.log; exit 1; }
	tclsh tests/offset_known.tcl $(OFFSET_LOGS) -
	tclsh tests/offset_known.tcl $(addprefix tests/cases/offset_garbled/,zero.log plus.log minus.log tight.log) expect-fail
	tclsh tests/offset_known.tcl $(OFFSET_RUNS)/tt_vsig_0.0/run.log tests/cases/offset_garbled/none.log \
	  $(OFFSET_RUNS)/tt_vsig_-0.0003/run.log - expect-fail
	tclsh tests/offset_known.tcl $(addprefix tests/cases/offset_known/,zero.log plus.log minus.log) -
	tclsh tests/offset_known.tcl tests/cases/offset_known/zero.log tests/cases/offset_garbled/no_zero_err.log \
	  tests/cases/offset_known/minus.log - expect-fail
	tclsh tests/offset_known.tcl tests/cases/offset_known/zero.log tests/cases/offset_garbled/zero_err_sign.log \
	  tests/cases/offset_known/minus.log - expect-fail

# The same with the zero conversion rerun at tolerances ten times tighter, which must move the
# figure by under 10 uV. Outside CI: the tight run takes about 7 minutes.
offset-convergence: test-offset
	rm -rf build/offset-tight
	signoff sim signoff/umbic.toml offset --corner tt --samples 0 --at tighten=1 \
	  --out build/offset-tight > build/offset-tight.log 2>&1 || { cat build/offset-tight.log; exit 1; }
	tclsh tests/offset_known.tcl $(OFFSET_LOGS) $$(ls build/offset-tight/spec/offset/tt*/run.log)

# Sweeps outside CI, each recorded in doc/sweeps.rst with what it printed.
# Each block's shortest bench at the crossings of the ranges that no locked corner reaches. The DC
# and AC benches run at all twelve; the comparator, trip and converter benches run where the
# voltage matters most for each device and passive corner at each temperature end.
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' sweeps/crossings.toml | tr '\n' ',' | sed 's/,$$//')
CROSSINGS_TRANSIENT := ss_0c_3v0_bcs,ff_0c_3v6_wcs,ff_85c_3v0_wcs,ff_85c_3v0_bcs
crossings: all
	signoff sim sweeps/crossings.toml preamp opamp lag --corner $(CROSSINGS) \
	  --samples 0 --out build/crossings/blocks
	signoff sim sweeps/crossings.toml comp trip --corner $(CROSSINGS_TRANSIENT) \
	  --samples 0 --out build/crossings/comparator
	signoff sim sweeps/crossings.toml adc64 pwrup --corner $(CROSSINGS_TRANSIENT) \
	  --samples 0 --at vsig=0.5 --out build/crossings/converter

# Near-full-scale 1024-count conversions at tt and at ss_hot_bcs, where the integrator swings
# furthest, on transistors and on the model beside them. FULLSCALE_CORNERS and FULLSCALE_VSIG
# narrow the sweep.
FULLSCALE_CORNERS ?= tt,ss_hot_bcs
FULLSCALE_VSIG ?= 0.9,1.0
fullscale: all
	signoff sim sweeps/fullscale.toml fullscale fullscale_model --corner $(FULLSCALE_CORNERS) \
	  --at vsig=$(FULLSCALE_VSIG) --out build/fullscale

# 100 fixed seeds of the residual offset and of the comparator's trip level at tt and at
# ss_hot_bcs, where the preamp's gain is lowest. The two benches run side by side, each in its own
# folder, on MISMATCH_JOBS cores between them; MISMATCH_BENCHES narrows the run to one of them.
MISMATCH_JOBS ?= 5 2
MISMATCH_CORNERS ?= tt,ss_hot_bcs
MISMATCH_BENCHES ?= offset trip
mismatch: all
	@status=0; pids=""; jobs="$(MISMATCH_JOBS)"; index=1; \
	for bench in $(MISMATCH_BENCHES); do \
	  j=$$(echo $$jobs | cut -d' ' -f$$index); index=$$((index + 1)); \
	  signoff sim signoff/umbic.toml $$bench --corner $(MISMATCH_CORNERS) --samples 100 -j $${j:-1} \
	    --out build/mismatch/$$bench > build/mismatch-$$bench.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(MISMATCH_BENCHES); do tail -5 build/mismatch-$$bench.log; done; exit $$status

# The datasheet's curves: the op-amp's loop gain at tt, the model's transfer and INL at its worst
# corner, and the histograms of `make mismatch`, drawn by doc/plots.py with matplotlib, which is
# installed from PyPI into build/plotenv. PLOT_RUN is the sign-off run that holds the op-amp's and
# the model's files; MODEL_CORNER names the corner of the largest INL.
PLOT_RUN ?= build/signoff/umbic
MODEL_CORNER ?= ss_cold
build/plotenv/bin/python:
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install -q matplotlib

plots: build/plotenv/bin/python
	build/plotenv/bin/python doc/plots.py loop $(PLOT_RUN)/spec/opamp/tt/opamp_loop.dat doc/opamp_loop.png
	build/plotenv/bin/python doc/plots.py inl $(PLOT_RUN)/spec/model/$(MODEL_CORNER)/model_inl.csv \
	  $(MODEL_CORNER) doc/model_inl.png
	build/plotenv/bin/python doc/plots.py hist build/mismatch/offset/spec/values.csv offset_mc -2 2 \
	  "Residual offset" doc/offset_hist.png
	build/plotenv/bin/python doc/plots.py hist build/mismatch/trip/spec/values.csv comp_trip_mc -0.2 0.2 \
	  "Comparator trip level minus VINT0" doc/trip_hist.png

# Known answers of the model bench's parameter extraction; a missing or garbled input must be refused.
test-model:
	tclsh tests/model_known.tcl

# Known answers of the finger merge that makes the drawn cells' simulated netlists
test-merge:
	tclsh tests/merge_known.tcl

# Known answers of the pair capacitance asymmetry that the drawn cells' benches print
test-asym:
	tclsh tests/asym_known.tcl

# LU.b and wide-line spacing, our own script on cases from tests/cases/rules
test-rules:
	@python="$(KLAYOUT_PYTHON)"; test -n "$$python" || { echo "no Python with klayout: tried $(PYTHON_EXE) /opt/eda/bin/python"; exit 1; }; \
	$$python tests/test_rules.py

# the same script on the drawn blocks; a block not yet drawn fails
rules:
	@python="$(KLAYOUT_PYTHON)"; test -n "$$python" || { echo "no Python with klayout: tried $(PYTHON_EXE) /opt/eda/bin/python"; exit 1; }; \
	$$python scripts/rules.py build/gds/opamp.gds build/gds/azsw.gds build/gds/preamp.gds build/gds/inmux.gds build/gds/latch.gds

# The offset bench's known answer runs beside the sign-off; its report is printed first, so that
# the converter's verdict stays the last line.
test: all rules test-ctrl test-logic test-flow test-rules test-model test-merge test-asym
	@mkdir -p build/logs; \
	$(MAKE) --no-print-directory test-offset > build/logs/test-offset.log 2>&1 & offset=$$!; \
	$(MAKE) --no-print-directory signoff > build/logs/signoff.log 2>&1; status=$$?; \
	wait $$offset; offset_status=$$?; \
	cat build/logs/test-offset.log build/logs/signoff.log; \
	[ $$offset_status -eq 0 ] || { echo "test-offset failed"; exit 1; }; exit $$status

clean:
	rm -rf build
