# UMBIC

UMBIC is a 10-bit dual-slope analog-to-digital converter with auto-zero for the read-out channel of
an ISFET pH sensor. It is built on IHP SG13G2 with the 3.3 V sg13_hv devices and runs from one
3.0 to 3.6 V analog supply, with its controller on the 1.2 V logic supply. The input spans VCM to
VCM + 1.024 V with a 1 mV step in the 1024-count mode, and a 64-count mode gives a fast 6-bit
reading. The auto-zero phase stores the offsets of the integrator's op-amp and of the comparator's
preamplifier, so the residual offset is held to 2 mV referred to the input.

A conversion runs auto-zero (32 clocks), integration of VIN against VCM (64 or 1024 clocks, set by
LEN), and de-integration against VREFN until the comparator trips. The number of de-integration
clocks is the code.

## Block diagram

```
               S_in
  VIN  ───────o/o────┐                Cint 60 pF
               S_ref │     Rint        ┌───||───┐
  VREFN ──────o/o────┼──U──/\/\/──┬─N──┤        │
               S_cm  │  25 MOhm   │    │ ┌────┐ │
  VCM  ───────o/o────┘   (10 seg) ├─||─┤-│    │ │       ┌─────────┐ Coos ┌─────────┐  ┌───────┐
                     └─/\/\/──||──┘CAZ │ │opamp├─┴─VINT─┤+ preamp ├──||──┤pre-latch├──┤ latch ├─ comp
                     Cff: 5.5 MOhm     └X┤+   │   ┌────┤- x21..34├──||──┤ stage   ├──┤       │
                     + rhigh strip       └────┘   │    └─────────┘ S_oos└─────────┘  └───────┘
                       over N-well S_azn, S_azx  VCM                                     │
                                                                       strobe ─ delay ───┘
  CLK, RST_N, LEN ──► umbic_ctrl (1.2 V logic) ──► 7 level shifters ──► S_in, S_ref, S_cm,
                      CODE[9:0], EOC, OVR, UNR ◄── lvldn ◄── comp      S_azn, S_azx, S_oos, strobe
                                                   DVDD sense ──► holds every shifter off without DVDD
```

The preamp's tail is a degenerated copy of a diode fed from the bias input, so its gain follows the
ratio of two rhigh resistors and stays within 20 to 35 over passives and temperature. Cff, which
cancels Rint's own lag, is made of the same poly-over-field capacitance as the line, so it tracks the
line over every corner. The strobe reaches the latch about 0.34 us after the clock's falling edge,
which cancels the op-amp's and the preamp's lag and centres the transfer on k - 0.5.

Each mux hand-over happens at one rising edge of CLK. The gate that opens follows its phase at
once, and the gate that closes waits in its driver until the other two are sensed open and then
one RC delay longer (25 to 58 ns over the corners), so U floats only that long and two switches
are never closed together. The op-amp takes its bias from its own filtered branch of the bias
cell, so the strobe path's kicks on the shared bias line do not reach the summing node.

## Results

The datasheet (doc/datasheet.rst) holds every figure with its limit, worst corner and source, and
the area, supply current, noise estimate, linearity and plots. The main figures below come from the
clean-clone CI run of commit 456bba7 (`signoff run`). Five cells enter every converter bench as
their extracted layouts (capacitance only, parallel fingers merged into one device each): the
op-amp, the auto-zero switches, the preamp, the input mux and the latch. The level shifters, the
bias cell, the delay cell, the DVDD sense and the passives enter as schematics with estimated
wire loads.

| Figure | Limit | tt | Worst of five corners | Bench |
|---|---|---|---|---|
| Residual offset | within 2 mV | -0.022 mV | -0.038 mV (ss_cold) | offset |
| Residual offset, 10 seeds | within 2 mV | -0.027 to -0.021 mV | (tt only) | offset |
| Zero error of the whole conversion (project) | within 0.5 mV | 0.120 mV | 0.173 mV (ss_hot_bcs) | offset |
| Op-amp DC gain | at least 72 dB | 105.6 dB | 104.8 dB (ss_hot) | opamp |
| Integrator loop phase margin | at least 55 deg | 100.4 deg | 92.1 deg (ss_hot_bcs) | opamp |
| Auto-zero loop phase margin | at least 45 deg | 62.3 deg | 57.9 deg (ff_cold) | opamp |
| Comparator decision, 1 mV | at most 100 ns | 2.77 ns | 4.18 ns (ss_hot_bcs) | comp |
| Comparator trip minus VINT0 (project) | within 0.2 mV | -0.008 mV | -0.011 mV (ss_cold) | trip |
| Trip, 30 seeds (project) | within 0.2 mV | -0.064 to 0.127 mV | (tt only) | trip |
| Trip, 3 sigma over 10 seeds (project) | within 0.2 mV | (ss_hot_bcs only) | -0.217 to 0.274 mV, not met | trip |
| Noise, estimate | at most 50 uV rms | 18.7 uV | 20.7 uV (ss_hot) | noise |
| Code error, 64 counts | at most 1 (tt), 2 | 0.375 | 0.375 (every corner) | adc64 |
| Transfer centring (project) | within 0.3 count | 0.066 | 0.151 (ss_cold) | adc64 |
| AVDD current | at most 450 uA | 144.6 uA | (tt only) | adc64 |
| Model against transistors | at most 1 count | 0 | 0 (every corner) | agree |
| INL, 1024 counts, model | at most 1 LSB | 0.193 LSB | 0.247 LSB (ss_cold) | model |
| Preamp gain (project) | 20 to 35 | 28.2 | 21.2 (ss_hot_bcs) | preamp |
| Current out of VIN without DVDD (project) | at most 10 nA | 0.016 nA | 0.020 nA (ff_cold) | pwrup |
| Mux break-before-make (project, mux alone) | at least 20 ns | 40.8 ns | 25.6 ns (ss_hot_bcs) | inmux_cell |
| Latch decision, 1 mV at its plates (project, latch alone) | at most 100 ns | 3.43 ns | 5.13 ns (ss_hot_bcs) | latch_cell |
| Logic bench failures | 0 | 0 | (digital) | logic |
| Flow: violations, setup, hold | 0, at least 0, at least 0 | 0, 299.08 ns, 0.17 ns | (slow and fast libraries) | flow |

Rows marked project are the project's own, added where a review found a case that no row of the
specification covered. Every row of the specification is met. The project's 3-sigma trip row at
ss_hot_bcs is not: over CI's ten seeds the spread reads -0.217 to +0.274 mV, while the same bench
over seeds 1 to 100 gives an sd of 0.063 mV, -0.199 to +0.179 mV at three sigma, with every seed
within 0.2 mV (UMBIC sweeps, section Mismatch, 100 seeds). It stands in signoff/pending, so the
converter's configuration prints SIGNOFF OPEN, and the five drawn cells' configurations print
SIGNOFF PASS. That CI run took 38 min 23 s on 8 cores and 247 core-minutes of CPU (user 14,688 s, system 119 s), against 426 core-minutes before this change (signoff/pending, ci-cpu).

The noise estimate covers the integrator in the INT phase, weighted by the
1.024 ms window from 10 Hz up, with kT/C of the 30 pF auto-zero capacitor in quadrature. INL and
the model's agreement come from the real-number model in model/, whose parameters the model
benches derive at each corner from their own block decks; see the UMBIC design notes, section Model.

## Use

    make sim          # one 64-count conversion at typical (VSIG=0.5); its last line gives the
                      # input, the code, the ideal code and the crossing
    make test         # everything CI runs: netlists, layouts, rule script and its cases,
                      # controller tests, the known answers of the model's parameters, the
                      # finger merge, the pair asymmetry and the offset bench, signoff run
    make crossings    # each block's shortest bench at the crossings of the ranges (outside CI)
    make fullscale    # 1024-count conversions at 0.9 and 1.0 V at tt and ss_hot_bcs, on
                      # transistors and on the model (outside CI)
    make mismatch     # 100 fixed seeds of the offset and the trip level at tt and ss_hot_bcs
                      # (outside CI)
    make plots        # the datasheet's curves, from a sign-off run and the mismatch run
    make test-model   # known answers of the model's parameter extraction
    make test-merge   # known answers of the finger merge of the drawn cells' extraction
    make test-asym    # known answers of the pair capacitance asymmetry of the drawn cells
    make logic-bench  # the controller around the model, self-checking, in Icarus
    make offset-convergence   # the offset figure at ten times tighter tolerances (outside CI)
    make plots-layout # the layout pictures in doc/
    make schematic-compare BASE=REV   # the leaf sheets against those of revision REV, by Netgen (outside CI)

`make test` ends with `signoff run signoff/umbic.toml`, and its last line decides. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. The
sweeps outside CI and what they printed are recorded in doc/sweeps.rst.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 kit under $PDK_ROOT | device models, xschem symbols, Magic device generators, KLayout rule deck |
| ngspice 45 with the kit's OSDI models | every bench |
| xschem | netlists of the leaf cells into build/xschem |
| Magic | the drawn cells, from the Tcl scripts in layout/ |
| KLayout's Python module ($PYTHON_EXE) | the project's rule script, the nSD layer that Magic leaves off rhigh, layout plots |
| Icarus Verilog (iverilog, vvp, ivlng for d_cosim) | the controller and its tests, the model and the logic bench |
| matplotlib, from PyPI into build/plotenv | the datasheet's curves (`make plots` only, outside CI) |
| tclsh | the offset bench's known-answer check, the model benches, the finger merge of the drawn cells' extraction (scripts/merge_fingers.tcl), the pair asymmetry of the drawn cells' extraction (scripts/pair_asymmetry.tcl) |
| signoff | the project's sign-off: it runs the benches at the specification's corners, judges every row, and runs DRC, LVS and extraction of the drawn cells |
| Netgen | the leaf sheets' netlists against an earlier revision's, with the kit's setup |
| Yosys, OpenROAD and the ORFS flow in $FLOW_HOME | the controller through the stock flow on sg13g2_stdcell (`make flow`) |
| GNU make | the build |

Scripts are Tcl except four short Python scripts: three on KLayout's database module, the rule
script (scripts/rules.py) and its tests, the nSD step for rhigh (layout/rhigh_nsd.py) and the layout
plot (doc/layout_plot.py), and one for the datasheet's curves (doc/plots.py, on matplotlib). Tcl has no
layout-geometry or plotting library on this machine, and no gnuplot is installed.

## Pins

| Pin | Domain | Use |
|---|---|---|
| avdd, avss | 3.0 to 3.6 V | analog blocks and level shifters |
| dvdd | 1.08 to 1.32 V | controller; its ground is avss |
| vin | analog | input, VCM to VCM + 1.024 V |
| vcm | analog | mid-rail reference, AVDD/2 |
| vrefn | analog | de-integration reference, VCM - 1.024 V |
| ibias | analog | 10 uA into the IP from AVDD |
| clk | dvdd | 1 MHz conversion clock |
| rst_n | dvdd | asynchronous reset, low active; returns to auto-zero |
| len | dvdd | 1 selects 1024 integration counts, 0 selects 64; read as auto-zero starts |
| code9 to code0 | dvdd | result, registered at the end of conversion |
| eoc | dvdd | end of conversion, one clock high |
| ovr | dvdd | over-range: the comparator did not trip within N1 counts |
| unr | dvdd | input below VCM: de-integration was skipped and the code is 0 |

While DVDD is below about 0.5 V every switch of the IP is open, whatever the level shifters held
before, so the ISFET output sees no load and no reference is disturbed.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells: opamp, azsw, inmux, preamp, latch, lvlup, lvldn, bias, delay, dvdd_sense |
| spice/ | passives and levels above the leaves: rint, cff, cint, caz, integrator, comparator, ctrl, umbic |
| layout/ | Magic Tcl scripts of the drawn cells (opamp, azsw, preamp, inmux, latch) and their helpers |
| rtl/ | umbic_ctrl and its d_cosim wrapper |
| benches/ | ngspice decks for every row |
| tests/ | the controller's Icarus tests, the rule script's tests, the offset check and the planted faults; tests/cases holds inputs we wrote |
| scripts/ | the rule script for LU.b and the wide-line spacing, the model benches, the finger merge and the pair asymmetry |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| sweeps/ | configurations for the sweeps outside CI |
| doc/ | design review, design notes, sweep results and layout pictures |
