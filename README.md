# UMBIC

UMBIC is a 10-bit dual-slope analog-to-digital converter with auto-zero for the read-out channel of
an ISFET pH sensor. It is built on IHP SG13G2 with the 3.3 V sg13_hv devices and runs from one
3.0 to 3.6 V analog supply, with its controller on the 1.2 V logic supply. The input spans VCM to
VCM + 1.024 V with a 1 mV step in the 1024-count mode, and a 64-count mode gives a fast 6-bit
reading. The auto-zero phase stores the offsets of the integrator's op-amp and of the comparator's
preamplifier, so the residual offset is held to 2 mV referred to the input.

A conversion runs auto-zero (64 clocks), integration of VIN against VCM (64 or 1024 clocks, set by
LEN), and de-integration against VREFN until the comparator trips. The number of de-integration
clocks is the code.

## Block diagram

```
               S_in
  VIN  ───────o/o────┐                Cint 60 pF
               S_ref │     Rint        ┌───||───┐
  VREFN ──────o/o────┼──U──/\/\/──┬─N──┤        │
               S_cm  │  25 MOhm   │    │ ┌────┐ │
  VCM  ───────o/o────┘   (10 seg) ├─||─┤-│    │ │       ┌──────────┐  Coos  ┌───────┐
                     └─/\/\/──||──┘CAZ │ │opamp├─┴─VINT─┤+ preamp ├──||───┤ latch ├─ comp
                       Cff: 8 MOhm     └X┤+   │   ┌────┤-   x25   ├──||───┤       │
                       + 0.13 pF         └────┘   │    └──────────┘       └───────┘
                            S_azn, S_azx    VCM ──┘        S_oos              strobe
                                                                               │
  CLK, RST_N, LEN ──► umbic_ctrl (1.2 V logic) ──► 7 level shifters ──► S_in, S_ref, S_cm,
                      CODE[9:0], EOC, OVR, UNR ◄── lvldn ◄── comp      S_azn, S_azx, S_oos, strobe
```

## Results

Every figure below is from simulation of the schematics (transistors from the kit's models, the
controller in Icarus through d_cosim). Each was made by `signoff sim signoff/umbic.toml BENCH
--corner CORNER`, one bench at one corner, on the benches and circuits of the commit that carries
this table. The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, 0 C) and
ff_cold (3.6 V, 0 C), with the kit's worst or best passives beside the slow or fast devices.
Mismatch samples are ten fixed seeds at tt. The noise figure is an estimate.

| Figure | Limit | tt | Worst of the four corners | Bench |
|---|---|---|---|---|
| Code error, 64 counts, vsig 0.25, 0.5 and 0.75 V | 1 count at tt, 2 at every corner | 0.375, 0.75, 0.125 (codes 16, 32, 47) | 0.75 (tt, ff_cold) | adc64 |
| AVDD current over a conversion | at most 450 uA at tt | 107.3 uA | 109.9 uA (ff_cold) | adc64 |
| Residual offset after auto-zero | within 2 mV | -0.166 mV | -0.166 mV (tt) | offset |
| Residual offset, ten mismatch samples | within 2 mV | -0.167 to -0.143 mV | | offset |
| Op-amp DC gain with the integrator load | at least 72 dB | 105.6 dB | 104.7 dB (ss_hot) | opamp |
| Integrator loop phase margin | at least 55 deg | 101.5 deg | 99.5 deg (ff_cold) | opamp |
| Auto-zero loop phase margin | at least 45 deg | 62.7 deg | 58.4 deg (ff_cold) | opamp |
| Comparator decision, 1 mV overdrive | at most 100 ns | 1.65 ns | 2.55 ns (ss_hot) | comp |
| Input-referred noise (estimate) | at most 50 uV rms at tt and slow | 18.7 uV rms | 20.7 uV rms (ss_hot) | noise |
| Code error at low codes, 64 counts, vsig 20, 50 and 80 mV | 1 count (project) | 0.75, 0.125, 0 (codes 2, 3, 5) | 0.75 (ss_cold, ff_cold) | adc64 |
| Code error at low codes, 1024 counts, vsig 2, 3 and 5 mV | 1 count (project) | 0, 0, 0 (codes 2, 3, 5) | tt only | adc1024 |
| Comparator trip level minus VINT0 | within 0.2 mV (project) | -0.016 mV | 0.052 mV (ff_cold) | trip |
| Trip level, ten mismatch samples | within 0.2 mV (project) | -0.149 to 0.051 mV | | trip |
| Preamp gain, and with 16 mV stored | 20 to 35, at least 20 (project) | 24.9, 24.5 | 32.0 (ss_cold), 21.8 (ff_cold) | preamp |
| Largest Cff lag or lead after a DE step | at most 0.45 count (project) | 0.158 count | 0.359 count (ss_cold) | lag |

Rows marked project are the project's own, added where the design review found a case that no
row of the specification covered. The noise estimate covers the integrator in the INT phase,
weighted by the 1.024 ms window from 10 Hz up, with kT/C of the 30 pF auto-zero capacitor in
quadrature. The op-amp's wideband noise on VINT, which the comparator sees directly, is not in it.
Nothing is drawn yet, so no figure comes from an extracted layout, and the model is not written.

## Use

    make sim     # one 64-count conversion at typical; prints the code and the ideal
    make test    # everything CI runs: netlists, controller build and tests, signoff run

`make test` ends with `signoff run signoff/umbic.toml`, and its last line decides. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 kit under $PDK_ROOT | device models, xschem symbols |
| ngspice 45 with the kit's OSDI models | every bench |
| xschem | netlists of the leaf cells into build/xschem |
| Icarus Verilog (iverilog, vvp, ivlng for d_cosim) | the controller and its tests |
| tclsh | the schematic writer and its check |
| signoff | the project's sign-off: it runs the benches at the specification's corners and judges every row |
| GNU make | the build |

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

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells: opamp, azsw, inmux, preamp, latch, lvlup, lvldn, bias |
| spice/ | levels above the leaves: rint, cff, integrator, comparator, ctrl, umbic |
| rtl/ | umbic_ctrl and its d_cosim wrapper |
| benches/ | ngspice decks for every row |
| tests/ | the controller's Icarus tests; tests/cases holds inputs we wrote |
| scripts/ | the Tcl writer of the op-amp and switch schematics |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | design review and design notes |
