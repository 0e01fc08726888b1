UMBIC datasheet
===============

UMBIC is a 10-bit dual-slope analog-to-digital converter for the read-out channel of an ISFET pH
sensor, on IHP SG13G2 with 3.3 V sg13_hv devices. It converts VIN between VCM and VCM + 1.024 V
with a 1 mV step in the 1024-count mode, or with a 16 mV step in a fast 64-count mode. Before every
conversion an auto-zero phase stores the offsets of the integrator's op-amp and of the comparator's
preamplifier on capacitors, so the first conversion after reset is already right and the residual
offset stays far inside 2 mV without trimming.

The IP needs one 3.0 to 3.6 V analog supply, a 1.08 to 1.32 V logic supply for its controller, a
mid-rail VCM, a reference VREFN 1.024 V below VCM, a 10 uA bias current and a 1 MHz clock.

Operation
---------

A conversion runs four phases, all counted in clocks of CLK.

=========  ==================  ====================================================================
Phase      Clocks              What happens
=========  ==================  ====================================================================
AZ         32                  The mux holds U at VCM, the op-amp is closed as a follower onto the
                               auto-zero capacitor, and the latch side of the comparator is held
                               at its bias. The three auto-zero switches open at clocks 29, 30
                               and 31, in that order.
INT        N1 = 64 or 1024     VIN is integrated against VCM. N1 follows LEN as read at the first
                               clock of AZ.
DE         code + 1, at most   VREFN is integrated until the comparator trips. The latch is
           N1                  strobed once in every DE clock.
DONE       1                   CODE, OVR and UNR are registered and EOC is high for this clock.
=========  ==================  ====================================================================

The code is the number of DE clocks before the comparator tripped, so it reads
round(N1 (VIN - VCM) / 1.024 V). Conversions follow each other without a gap. A conversion therefore
takes 34 + N1 + code clocks, at most 161 us in the 64-count mode and 2081 us in the 1024-count
mode at 1 MHz.

When VIN is below VCM, VINT ends INT on the wrong side, DE is skipped, CODE reads 0 and UNR is set.
When the comparator has not tripped after N1 DE clocks, CODE reads N1 - 1 and OVR is set. RST_N
low returns the controller to AZ at any time, clears CODE, OVR and UNR and holds EOC low. The
conversion that follows the release of RST_N is a full one, with its own auto-zero.

The controller is a Mealy sequencer. Its next phase depends on the present phase, the count and
COMP, and every output is loaded from that next phase at the same rising edge, with no clock of
latency. COMP is read only at the rising edges that end a strobe, the last INT clock and every DE
clock. At the edge where COMP reads 1 in DE, S_REF opens, EOC rises and CODE, OVR and UNR are
loaded. No output is a combinational function of COMP, so a late or ringing decision never
reaches a switch. The strobe depends on the phase and the count alone. At each mux hand-over the
old switch opens at the rising edge where the new one closes, and the input mux delays the close.

Timing at the pins
------------------

==========================================  ==========================================
Item                                        Value
==========================================  ==========================================
CLK frequency                               1 MHz (the codes scale with it; RC is sized
                                            for 1 MHz)
CODE, OVR, UNR valid                        from the rising edge where EOC rises until
                                            the next conversion's EOC
EOC high                                    exactly one clock
LEN sampled                                 at the first rising edge of AZ
RST_N                                       asynchronous, low active
==========================================  ==========================================

Pins
----

============  =============  ====================================================================
Pin           Domain         Use
============  =============  ====================================================================
avdd, avss    3.0 to 3.6 V   analog blocks and level shifters
dvdd          1.08 to 1.32   controller supply; its ground is avss
              V
vin           analog         input, VCM to VCM + 1.024 V, a plain high-impedance pin
vcm           analog         mid-rail reference, AVDD / 2
vrefn         analog         de-integration reference, VCM - 1.024 V
ibias         analog         10 uA into the IP from AVDD
clk           dvdd           1 MHz conversion clock
rst_n         dvdd           asynchronous reset, low active
len           dvdd           1 selects 1024 integration counts, 0 selects 64
code9..code0  dvdd           result
eoc           dvdd           end of conversion, one clock high
ovr           dvdd           over-range
unr           dvdd           input below VCM
============  =============  ====================================================================

While DVDD is below about 0.5 V every switch of the IP is held open from the AVDD side, so the
ISFET output sees no load and neither reference is disturbed (at most 0.020 nA flows into VIN, row
pwrup_iin, at ff_cold in the clean-clone CI run of commit 456bba7, transistors with the drawn cells
extracted).

Figures
-------

Every row of the specification and every row the project added is run by `signoff run` at the five
locked corners: tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, 0 C), ss_hot_bcs (3.0 V,
85 C, bcs passives) and ff_cold (3.6 V, 0 C), with wcs passives beside ss devices and bcs beside ff,
unless the row names its own corners. The op-amp, the auto-zero switches, the preamp, the input
mux and the latch enter every converter bench as their extracted layouts (capacitance only), with
each cell's parallel fingers merged into one device (UMBIC design notes, section Sign-off run
time); the level shifters, the bias cell, the delay cell, the DVDD sense and the passives are
schematics with estimated wire loads. The Source column says where the figure comes from; "drawn
cells extracted" means that the five drawn cells entered the bench extracted wherever it holds
them, and signoff's own report calls such a run "on the schematic" because its top level is one.
The rows inl and model_agree come from the model, whose parameters the model benches derive from
their own block decks at the same corner, with the same five cells extracted.

.. include:: figures.rst

The table above is generated by scripts/datasheet_figures.tcl from the clean-clone CI run of
commit 456bba7, whose verdict and pending list are given in the README. The specification's
stretch goals gate nothing and signoff prints them as notes: the residual offset within 0.5 mV was
met at every corner (worst -0.038 mV at ss_cold) and in all ten seeds (worst -0.027 mV), and the
noise estimate within 25 uV rms was met (worst 20.7 uV rms at ss_hot). The project's 3-sigma trip
row at ss_hot_bcs was not met over CI's ten seeds and stands in the pending list (see Mismatch). The 64-count code rows count |code - 64 vsig / 1.024 V|, so a rounding
converter reads up to 0.5 there. The schematic figures at tt, with every cell from its schematic,
are in the README's results table beside the extracted ones.

Linearity
---------

INL and DNL are read on the model in the 1024-count mode, with the parameters that the model bench
derived at each corner, the mux's close delay among them. The bench locates all 1023 transitions by bisection to 1/64 LSB, so every
code is measured and none can be stepped over; INL is taken against the line through the first and
last transitions. The model is checked against the transistors at every corner by model_agree,
three 64-count conversions at 0.25, 0.5 and 0.75 V above VCM.

From the model and agree benches in the clean-clone CI run of commit 456bba7:

==========  ===========  ========  ===========  ========  ================  ==================
Corner      model_agree  INL       at code      DNL       first transition  last transition
==========  ===========  ========  ===========  ========  ================  ==================
tt          0 counts     0.193     5            0.086     0.561 mV          1022.881 mV
ss_hot      0 counts     0.220     6            0.098     0.455 mV          1022.752 mV
ss_cold     0 counts     0.247     7            0.086     0.490 mV          1022.717 mV
ss_hot_bcs  0 counts     0.126     3            0.087     0.502 mV          1023.162 mV
ff_cold     0 counts     0.153     4            0.075     0.631 mV          1023.033 mV
==========  ===========  ========  ===========  ========  ================  ==================

INL and DNL in LSB (1 mV), largest magnitude over the ramp. The worst INL sits at the lowest
codes, where the charge through Cff and the line's own lag at the start of DE have not fully
cancelled by the first strobes. The end-point line runs through the first transition, so that
dip also tilts the line, which shows as the slow rise of the INL from about -0.13 LSB near code
20 to 0 at code 1023 in the plot of ss_cold, the worst corner. The model's transfer is
checked against the transistors only at 0.25, 0.5 and 0.75 V in the 64-count mode, where the codes
agree at every corner. In the 1024-count mode the model and the transistors both show a gain
about 0.04 % low, from the ISFET's 10 kOhm source and S_IN's on-resistance in series with Rint in
INT against 1 kOhm and S_REF in DE; an end-point INL removes it (UMBIC design notes, section
Model).

.. image:: model_inl.png

Mismatch
--------

Mismatch runs with fixed seeds, from UMBIC sweeps, section Mismatch, 100 seeds (outside CI). The
comparator's trip level minus VINT0 ran seeds 1 to 100 at tt and at ss_hot_bcs on commit d5b4241
with the five drawn cells extracted: -0.120 to +0.127 mV (sd 0.041 mV) at tt and -0.180 to
+0.198 mV (sd 0.063 mV) at ss_hot_bcs, against 0.2 mV, every seed within it. Three standard
deviations about the mean reach -0.199 mV at ss_hot_bcs over the hundred seeds, and -0.217 to
+0.274 mV over CI's ten (the row comp_trip_mc_bcs, not met). In the 64-count mode 0.2 mV of VINT
at the trip is about 4.7 mV of input. The residual offset's ten CI seeds read -0.027 to
-0.021 mV at tt; its 100-seed run (-0.204 to -0.196 mV, sd 0.0018 mV) was made on commit 96010f2,
before the hand-overs moved to one edge, and was not repeated on the present tree. The
histograms below are of those earlier 100-seed runs.

.. image:: offset_hist.png

.. image:: trip_hist.png

Op-amp
------

.. image:: opamp_loop.png

The integrator loop's gain and phase at tt with the extracted op-amp, from the op-amp bench of
the clean-clone CI run of commit 456bba7.

Supply current
--------------

The mean AVDD current over one whole 64-count conversion at tt is 142.4 to 144.6 uA over
0.25, 0.5 and 0.75 V (the clean-clone CI run of commit 456bba7, row idd, limit 450 uA). At the crossings of the ranges it read 140.6
to 148.2 uA at 0.5 V on commit 98b8297, before the latch and the mux were drawn (UMBIC sweeps,
section Crossings), most at ff, 85 C, 3.0 V with bcs
passives. The DVDD current of the controller is not simulated at transistor level: the controller
runs in d_cosim, and its standard cells' power is not reported here.

Noise
-----

This is an estimate, since ngspice has no periodic noise analysis: input-referred .noise of
the integrator in the INT phase, weighted by the 1.024 ms integration window from 10 Hz up, with
kT/C of the 30 pF auto-zero capacitor in quadrature (the clean-clone CI run of commit 456bba7, row
noise):

=======  =============  ===========  ===========  ============
Corner   Estimate       Rint         Rest         kT/C of CAZ
=======  =============  ===========  ===========  ============
tt       18.7 uV rms    14.1 uV      3.5 uV       11.7 uV
ss_hot   20.7 uV rms    16.2 uV      4.3 uV       12.2 uV
ss_cold  19.3 uV rms    15.6 uV      4.2 uV       10.7 uV
=======  =============  ===========  ===========  ============

The limit is 50 uV rms and the stretch goal 25 uV rms, stated at the typical and slow corners.

Area
----

The five drawn cells are measured by the sign-off on their layouts (clean-clone CI of commit
456bba7, each cell's own configuration). Everything else is an estimate from the schematics, since
it is not drawn yet: each capacitor's plates with 5 um around them, each resistor's length at a
2 um pitch, and about 90 um2 for each of the about 100 devices in the other leaf cells, which is
the auto-zero switches' own area for each of their 8 devices.

==========================================  ==============================  ============  ==========
Part                                        Made of                         Area (um2)    Source
==========================================  ==============================  ============  ==========
Op-amp with its Miller capacitor            drawn cell                      46,587        layout
Auto-zero switches                          drawn cell                      739           layout
Preamp                                      drawn cell                      18,416        layout
Input mux with its interlocked drivers      drawn cell                      6,690         layout
Latch                                       drawn cell                      26,636        layout
Cint, 60 pF                                 8 cmim 70.7 x 70.7 um           52,100        estimate
CAZ, 30 pF                                  4 cmim 70.7 x 70.7 um           26,050        estimate
Coos, 2 x 2 pF                              2 cmim 36.5 x 36.5 um           3,450         estimate
Rint, 25 MOhm                               7,720 um of 0.5 um rhigh        15,440        estimate
Cff                                         1,880 um of rhigh in series,    6,400         estimate
                                            1,276 um strip over its well
Level shifters, bias, delay, DVDD sense     about 100 devices               9,000         estimate
Controller                                  sg13g2_stdcell, stock flow      13,200        flow
**Whole IP**                                                                224,700       estimate
==========================================  ==============================  ============  ==========

The controller's figure is the flow's cell area, 3,819 um2, at the 29 % utilization that the
stock flow reached from its 25 % setting (the clean-clone CI run of commit 3d6e47e, the flow's own
area report). The whole IP's figure is the sum above, without the wiring between blocks or the
guard space around the analog core; a floorplan would add to it.

Layout
------

The five drawn cells, from the Magic scripts in layout/ (`make plots-layout`):

.. image:: opamp_layout.png

.. image:: azsw_layout.png

.. image:: preamp_layout.png

.. image:: inmux_layout.png

.. image:: latch_layout.png
