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
ISFET output sees no load and neither reference is disturbed (at most a few pA flow into VIN).

Figures
-------

Every row of the specification and every row the project added is run by `signoff run` at the five
locked corners: tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, 0 C), ss_hot_bcs (3.0 V,
85 C, bcs passives) and ff_cold (3.6 V, 0 C), with wcs passives beside ss devices and bcs beside ff,
unless the row names its own corners. The op-amp, the auto-zero switches and the preamp enter every
converter bench as their extracted layouts (capacitance only), with each cell's parallel fingers
merged into one device (UMBIC design notes, section Sign-off run time); the other blocks are
schematics with estimated wire loads. The Source column says where the figure comes from; "drawn cells extracted" means that the op-amp,
the switches and the preamp entered the bench extracted wherever it holds them, and signoff's own
report calls such a run "on the schematic" because its top level is one. The
rows inl and model_agree come from the model, whose parameters the model bench derives from its
own block decks at the same corner, with the same three cells extracted.

.. include:: figures.rst

The table above is generated by scripts/datasheet_figures.tcl from the clean-clone CI run of
commit d6fbe8c, whose verdict
and pending list are given in the README. The specification's stretch goals gate nothing and
signoff prints them as notes: the residual offset within 0.5 mV was met at every corner (worst
-0.200 mV at tt) and in all ten seeds (worst -0.201 mV), and the noise estimate within
25 uV rms was met (worst 20.7 uV rms at ss_hot). The 64-count code rows count |code - 64 vsig / 1.024 V|, so a rounding
converter reads up to 0.5 there. The schematic figures at tt, with every cell from its schematic,
are in the README's results table beside the extracted ones.

Linearity
---------

INL and DNL are read on the model in the 1024-count mode, with the parameters that the model bench
derived at each corner. The bench locates all 1023 transitions by bisection to 1/64 LSB, so every
code is measured and none can be stepped over; INL is taken against the line through the first and
last transitions. The model is checked against the transistors at every corner by model_agree,
three 64-count conversions at 0.25, 0.5 and 0.75 V above VCM.

From the model bench in the clean-clone CI run of commit d6fbe8c:

==========  ===========  ========  ===========  ========  ================  ==================
Corner      model_agree  INL       at code      DNL       first transition  last transition
==========  ===========  ========  ===========  ========  ================  ==================
tt          0 counts     0.181     5            0.098     0.631 mV          1022.928 mV
ss_hot      0 counts     0.208     6            0.098     0.537 mV          1022.775 mV
ss_cold     0 counts     0.235     7            0.098     0.584 mV          1022.764 mV
ss_hot_bcs  0 counts     0.130     4            0.086     0.561 mV          1023.115 mV
ff_cold     0 counts     0.153     4            0.075     0.689 mV          1023.080 mV
==========  ===========  ========  ===========  ========  ================  ==================

INL and DNL in LSB (1 mV), largest magnitude over the ramp. The worst INL sits at the lowest
codes, where the charge through Cff and the line's own lag at the start of DE have not fully
cancelled by the first strobes. The end-point line runs through the first transition, so that
dip also tilts the line, which shows as the slow rise of the INL from about -0.13 LSB near code
20 to 0 at code 1023 in the plot of ss_cold, the worst corner. The model's transfer is
checked against the transistors only at 0.25, 0.5 and 0.75 V in the 64-count mode, where the codes
agree at every corner.

.. image:: model_inl.png

Mismatch
--------

Mismatch runs at tt with fixed seeds, from UMBIC sweeps, section Mismatch, 100 seeds (outside
CI). The comparator's trip level minus VINT0 ran all 100 seeds on commit 1fc896c with the preamp
extracted: -0.137 to +0.111 mV, sd 0.056 mV, against 0.2 mV. The residual offset ran all 100 seeds on
commit 96010f2 with the three drawn cells extracted: -0.204 to -0.196 mV, sd 0.0018 mV, against
2 mV. CI's own ten seeds read -0.204 to -0.198 mV in the clean-clone CI run of commit 96010f2 and
-0.201 to -0.197 mV in that of commit d6fbe8c, whose merged fingers draw other mismatch values
under the same seeds. The residual offset is nearly all
systematic and the same at every seed.

.. image:: offset_hist.png

.. image:: trip_hist.png

Op-amp
------

.. image:: opamp_loop.png

The integrator loop's gain and phase at tt with the extracted op-amp, from the op-amp bench of
the clean-clone CI run of commit d6fbe8c.

Supply current
--------------

The mean AVDD current over one whole 64-count conversion at tt is 141.6 to 142.7 uA over
0.25, 0.5 and 0.75 V (the clean-clone CI runs of commits 3d6e47e, 96010f2 and d6fbe8c, row idd, limit 450 uA). At the crossings of the ranges it read 140.6
to 148.2 uA at 0.5 V (UMBIC sweeps, section Crossings), most at ff, 85 C, 3.0 V with bcs
passives. The DVDD current of the controller is not simulated at transistor level: the controller
runs in d_cosim, and its standard cells' power is not reported here.

Noise
-----

This is an estimate, since ngspice has no periodic noise analysis: input-referred .noise of
the integrator in the INT phase, weighted by the 1.024 ms integration window from 10 Hz up, with
kT/C of the 30 pF auto-zero capacitor in quadrature (the clean-clone CI run of commit d6fbe8c, row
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

The three drawn cells are measured by the sign-off on their layouts (clean-clone CI of commit
3d6e47e, each cell's own configuration). Everything else is an estimate from the schematics, since
it is not drawn: each capacitor's plates with 5 um around them, each resistor's length at a 2 um
pitch, and about 90 um2 for each of the 149 devices in the other leaf cells, which is the
auto-zero switches' own area for each of their 8 devices.

==========================================  ==============================  ============  ==========
Part                                        Made of                         Area (um2)    Source
==========================================  ==============================  ============  ==========
Op-amp with its Miller capacitor            drawn cell                      43,043        layout
Auto-zero switches                          drawn cell                      739           layout
Preamp                                      drawn cell                      18,416        layout
Cint, 60 pF                                 4 cmim 100 x 100 um             44,100        estimate
CAZ, 30 pF                                  2 cmim 100 x 100 um             22,050        estimate
Coos, 2 x 2 pF                              2 cmim 36.5 x 36.5 um           3,450         estimate
Rint, 25 MOhm                               7,720 um of 0.5 um rhigh        15,440        estimate
Cff                                         1,880 um of rhigh in series,    6,400         estimate
                                            1,276 um strip over its well
Mux, latch, level shifters, bias, delay,    149 devices                     13,400        estimate
DVDD sense
Controller                                  sg13g2_stdcell, stock flow      13,200  flow
**Whole IP**                                                                180,200  estimate
==========================================  ==============================  ============  ==========

The controller's figure is the flow's cell area, 3,819 um2, at the 29 % utilization that the
stock flow reached from its 25 % setting (the clean-clone CI run of commit 3d6e47e, the flow's own area report). The whole IP's
figure is the sum above, without the wiring between blocks or the guard space
around the analog core; a floorplan would add to it.

Layout
------

The three drawn cells, from the Magic scripts in layout/ (`make plots-layout`):

.. image:: opamp_layout.png

.. image:: azsw_layout.png

.. image:: preamp_layout.png
