UMBIC design notes
==================

Each design failure met on the way, with its cause and the fix that the design now carries.
Where a note names a bench, the figure is that bench's under `signoff sim` on the commit of the
note, with the op-amp, the switches and, from the preamp's redesign on, the preamp extracted
where they were drawn, and schematics elsewhere. The others come from short ngspice decks of one
block, run while designing and not kept in the project.

Integrator
----------

Cff led the line by 2.5 counts at the start of DE
   A plain Cff of 0.12 pF from U to N cancels Rint's settled lag (3.03 counts without it, 0.03
   with it, at tt), but it passes its whole charge the moment U steps. The line's own deficit
   builds over about 2 us, so for the first few counts the integrator runs ahead. The lag bench
   at tt measured a lead of 2.49 counts half a count after the step. Low codes would then read
   0. We put rhigh in series with Cff. A sweep at tt (10 segments of Rint, a 3 kOhm source)
   gave the largest error after the first strobe as follows: 5 MOhm, 0.79 count early; 8 MOhm,
   0.18 count late; 10 MOhm, 0.45 count late; 25 MOhm, 2.2 counts late. Taps onto the line
   (Cff from an inner node, scaled by 1/(1-x)^2) did no better than 0.3 count. The design uses
   8 MOhm in four segments.

Cff tracked the cap corner instead of the line
   The transfer was centred at tt but code k started at k - 0.45 at ss_cold and k - 0.94 at
   ff_cold. Cff was a cmim plate, which moves 10 % with the cap corner, while the kit models
   Rint's capacitance to the substrate (poly over field, 0.09 fF/um2 and 0.025 fF/um) with no
   corner at all, so (Cff - Cp/6) R was -0.35 count at ss_cold and +0.27 at ff_cold. Cff is now
   a strip of rhigh of Rint's own width, 1276 um long, over an N-well, so it is the same kind of
   capacitance as the line's. A sweep of the series resistor with the well's capacitance on the
   branch kept 5.5 MOhm. The lag bench then gave a settled lag within 0.001 count and a largest
   lag or lead of 0.04 to 0.12 count from the first strobe on, at tt, the four other locked
   corners, ff at 0 C and 3.6 V with wcs, and ff at 85 C and 3.0 V with bcs.

The well under the Cff strip leaked into N
   With the strip's well on N, as first planned, the well's junction to the substrate would
   leak into the summing node, about 53 pA at 85 C by the kit's deep N-well diode, which is
   about 1.15 mV of input that auto-zero does not remove. The strip is on N and the well on the
   branch node, which U feeds through the series resistor. The kit has no plain N-well diode,
   so its deep N-well diode stands in for the well's junction in the netlist.

The strobe delay kicked the shared bias line
   After the delay cell went in, the crossing at tt sat 0.70 count late instead of the 0.15
   that the lags and the delay predicted. The waveforms showed the op-amp's input X 0.44 mV
   lower during DE than during INT, and the bias line vbn 0.7 mV low, while the op-amp's own
   offset moves only 3 uV per mV of vbn at DC. The delay cell's sink, whose gate sat on vbn,
   kicked the line at every strobe. A 1 MOhm and 1 pF filter now feeds that gate, and the same
   tt conversion gave 0.15 count, with X 0.09 mV lower in DE, the op-amp's own lag.

The floor deck found the op-amp at its upper rail at ss_cold
   With the op-amp biased from the filtered vbo branch, the model benches' floor deck (a DC
   sweep of the op-amp as an inverting amplifier through 100 MOhm) settled at ss_cold with the
   output at 2.997 V, 1.497 V above VCM, and the bench stopped, so model_agree and inl had no
   figure there in the clean-clone CI run and the planted Cff fault could not be judged. The deck
   now sets the working point as a nodeset (output and summing node at VCM), and the same sweep
   at ss_cold, ss_hot, ss_hot_bcs and ff_cold reaches the floor from VCM (INL 0.13 to 0.21 LSB).

The line deck stopped under the planted Cff fault
   The model benches' line deck carried three copies of the mux, one switch closed in each, to
   read the mux's on-resistance while its transient stepped the line. With the drawn mux's
   interlocked drivers in those copies, the planted Cff fault (a branch ten times faster) made
   the run stop on "timestep too small" at ss_cold (node xmuxin.net5, inside a driver) and at
   ff_cold (at 1.4 ns), so in the clean-clone CI run of commit 7255d7e the fault gave no INL
   there and signoff did not count it as caught, although it read 1.3 to 1.9 LSB at the other
   three corners. The mux copies now have their own deck (benches/model_rmux.sp), which reads
   the drops at the operating point, where the drivers sit still.

The strobe path still rippled the summing node
   With the delay cell's sink behind its own filter, the summing node N still moved by about
   350 uV peak to peak at every DE strobe at tt (vsig 0.5 V), and VINT with it, while vbn
   carried a 1 mV kick from the delay cell at each strobe. The op-amp's tail and second-stage
   sources sat on vbn. The bias cell now gives the op-amp its own branch, vbo, taken from the
   reference diode through 1 MOhm of rhigh into 4 pF of cmim. In the same conversion (adc64,
   tt, vsig 0.5 V, schematic bias) N is flat in DE at about -90 uV from its AZ level, which is
   the op-amp's tracking error for the DE slope at its 1 MHz GBW, and vbo stays within 4 uV
   while vbn still moves by 1 mV. The crossing moved from 0.109 to -0.035 count, because the
   ripple had displaced VINT by about 100 uV at every strobe. The conversion decks print the
   summing node's mean in INT and in DE against its AZ level and its ripple in DE
   (n_int_uv, n_de_uv, n_de_pp_uv).

Cint and CAZ could not be drawn as 100 um plates
   MIM.g allows 5,625 um2 for one MIM, which the op-amp's Miller capacitor had already met, so
   the four 100 um plates of Cint and the two of CAZ could not be drawn. Cint is now eight and
   CAZ four 70.7 um cmim units (spice/cint.spice, spice/caz.spice), 60.07 pF and 30.04 pF at tt
   by the noise and line decks. The kit's cmim model carries no bottom-plate capacitance, so
   each cell adds an estimate until it is drawn: Metal5 over the substrate at 7.1 aF/um2 and its
   fringe, about 45 fF a unit. Cint's bottom plate is on VINT, which the op-amp drives, and
   CAZ's on N, which the loop holds in every phase, so that X, which holds the stored offset
   through the conversion, carries none (CAZ was netlisted with its bottom plate on X before).
   At tt the opamp and noise benches moved by under 0.3 deg and 0.03 uV.

Op-amp and auto-zero switches
-----------------------------

Well leakage discharged CAZ
   With equal NMOS and PMOS in S_azx, the PMOS well junction on X leaked about 2.2 pA at 85 C,
   which moves CAZ's stored offset over the 1 ms window. The switches are now mostly NMOS with
   a small PMOS, and the leakage on X fell to 0.51 pA.

Single-piece dummies over-cancelled the charge
   Dummies drawn as one device of half the switch width left -1.0 fC on X when the switch
   opened. Dummies that are one finger of the switch itself, so that their edges match, left
   +0.24 fC.

Nulling resistor and Miller capacitor
   The nulling resistor was swept for the auto-zero loop, whose margin is the tighter of the
   two, and 3.2 kOhm was kept. The Miller capacitor was lowered from 40 to 33.7 pF so that GBW
   stays at 0.77 MHz at ss_hot, above the 0.6 MHz that the code budget assumes. At tt the opamp
   bench gives 105.6 dB, 101.5 degrees in the integrator loop and 62.7 degrees in the auto-zero
   loop at a GBW of 1.00 MHz (signoff sim, schematic).

Charge onto X at ss_hot is over its budget
   At ss_hot the switches still leave +0.66 fC on X when S_azx opens, against the plan's
   0.4 fC. On 30 pF that is 22 uV at the op-amp input, small against the 2 mV offset limit,
   and the offset rows are met, but the budget line itself is still open.

Comparator
----------

The preamp clips 30 mV of stored offset at ss_cold
   The preamp's gain is its tail current times an rhigh load over the pair's gm, and at
   ss_cold the load is high and the pair is cold, so the gain rises to 32.0 against 24.9 at
   tt (preamp bench, signoff sim, schematic). With 30 mV at its input the output then sits on
   the diode clamp and the gain falls to 9.9, while at tt it is still 23.3. Offsets of that size
   are far beyond the mismatch runs, where VINT0 spread by 0.26 mV (sigma), so we set the
   stored-offset range to the review's case of 16 mV (8 mV from each stage). At 16 mV the gain
   is 31.2 at ss_cold and 21.8 at ff_cold, the lowest. A wider range would need a clamp that
   opens later or a load that tracks the pair's gm.

The preamp's gain spread 2.4 times over passives and temperature
   The gain was a fixed tail current times an rhigh load over the pair's gm, so it read 14.5 at
   ss_hot_bcs and 34.3 at ff, 0 C, 3.6 V, wcs. The tail is now a degenerated copy of a diode fed
   with a copy of the 10 uA input, with RB of the loads' own kind, so the gain goes as R_L/RB
   times a gate-source difference near n Ut ln(K). Sweeps of the tail's size and RB moved the
   spread little (1.45 to 1.6 times), so RB was set to centre it: 21.2 at ss_hot_bcs to 33.5 at
   ff, 0 C, 3.6 V, wcs (prototype deck, schematic). The tail carries 13.5 uA at tt, and the
   preamp draws about 33 uA.

The latch's offset reached the trip point
   Over 30 seeds at tt the trip level spread with an sd of 0.13 mV. A latch-alone mismatch run
   (16 seeds) gave the StrongARM an input offset of 3.4 mV, which the preamp divided by only 25.
   Quadrupling the StrongARM's input devices gave 1.9 mV, and 384 um2 devices 1.35 mV, but
   the review of the change showed that their gate capacitance against the 2 pF Coos would give
   back most of that. A static pre-latch stage (96u/2u pair, 85 kOhm loads, gain near 9) now
   sits between the Coos plates and the StrongARM. Its offset and the latch's behind it gave
   1.0 mV at the plates (16 seeds, a 0.1 mV grid), and the stage keeps the latch's kick off the
   plates.

The latch's offset still filled the trip budget at ss_hot_bcs
   At ss_hot_bcs the preamp's gain is lowest (21) and so is the pre-latch stage's (5.7 against
   10.1 at tt), and the trip level over seeds 1 to 10 had an sd of 0.077 mV (trip bench,
   schematic latch), so 3 sigma reached 0.23 mV against the 0.2 mV row. A latch-alone deck at
   ss_hot_bcs (10 seeds, a 0.1 mV grid, mismatch on one group of devices at a time) put an sd of
   about 1.4 mV at the Coos plates from the StrongARM pair M1 M2, 1.0 mV from the pre-latch pair
   and 1.6 mV from M3 to M10. Quadrupling the pair's width (96u/2u) cut its own share by only
   about 15 % seed by seed, and 48u/4u by about 35 %, so the pair's length mismatch counts as much
   as its threshold's. We kept 96u/2u, because it also doubles the pair's gm, which divides the
   share of M3 to M10, and gave M3 to M10 four times their area at the same W/L (M3 M4 8u/0.9u,
   M5 M6 8u/0.8u, M7 to M10 2u/2u). On the same seeds the latch alone went from an sd of 1.31 to
   0.81 mV, and the trip level from 0.077 to 0.052 mV (schematic latch). The latch alone then
   decides 1 mV at its plates in 2.1 ns at tt and 3.2 ns at ss_hot_bcs (1.6 and 2.5 ns before),
   draws 29.7 against 26.1 uA from AVDD over a 1 us strobe period at tt with the bias cell, and
   kicks its plates by 175 mV common mode (183 mV before). The pre-latch pair is now the largest
   share. It was left as it is, because its gate capacitance loads the 2 pF Coos plates.

Noise bench
-----------

The noise bench lost its op-amp share on the extraction
   The noise deck summed the op-amp's devices by name, and an extracted netlist renames them,
   so the deck failed once the op-amp was drawn. It now reports Rint's share by name and the
   rest (op-amp, switches, Cff and source) as the difference.

Comparator bench
----------------

The trip point read 16 mV off
   The comp bench first read the trip point at the comparator's input, behind the 1 kOhm
   source, at the strobe edge. The latch kicks that node at the edge, so the first tt run
   printed a trip level of -15.9 mV. The bench now reads the source voltage at the same instant,
   and the same run gave 0.018 mV.

The decision bench bypassed the strobe path
   The comp bench stepped its 1 mV overdrive 0.9 us before an ideal 5 ns strobe on the latch,
   so the preamp had settled for ten time constants and the level shifter and the delay cell
   were left out: a preamp ten times slower would still have passed. The strobe is now the
   controller's, at DVDD with 1 ns edges, through lvlup and the delay cell, and VINT moves at the
   DE slope, stepping at the rising edge that starts the DE clock so that it stands 1 mV above
   (then below) its AZ level at the strobe. tdec_ns is still timed from the strobe at the latch,
   and tstep_ns from the input step. With a 10 ns largest step the tt run stopped on "timestep
   too small" at the delay cell's sink node, so the bench steps at most 5 ns (5 and 2 ns gave the
   same figures at tt). On the schematic latch and preamp extracted: tdec 1.33 ns at tt, 2.07 ns
   at ss_hot, 2.05 ns at ss_hot_bcs, 1.89 ns at ss_cold and 0.97 ns at ff_cold; tstep 779 to
   852 ns, and the overdrive at the strobe 0.956 mV at ss_hot_bcs, where the strobe comes
   earliest, and 0.998 to 1.006 mV elsewhere.

The latch bench stored its first step on Coos
   The first latch_cell deck stepped its input to -20 mV before S_oos opened, so Coos stored
   the step, and the latch saw +21 and +19 mV where +1 and -1 mV were meant. The input now steps
   only once S_oos is open, and the deck prints the input that it measured at the plates
   (0.74 mV at tt, extracted, after the loading of the latch's input capacitance).

Offset bench
------------

The offset figure took two values over 30 seeds
   meas keeps about seven digits of its result, so VINT near 1.65 V was read to 1 uV, which is
   24 uV of input in the 64-count mode. The deck now reads the voltage across Cint, a few mV,
   and runs with abstol 1e-14. With the same seed, 0.3 mV added to the zero conversion read back
   as +0.30012 and -0.29938 mV at tt, and ten times tighter tolerances moved the zero figure by
   0.77 uV (`make offset-convergence`, which took about 20 minutes for the tight run).

The offset bench took seven minutes a run
   At reltol 1e-5 one offset run at tt took 7.2 minutes, beside seven other ngspice runs on the
   eight cores, and the sign-off runs 23 of them (five corners, ten seeds, the known-answer test
   and the planted phase fault). At reltol 1e-4, with vntol 1e-7 and abstol 1e-14 kept, the
   same deck took 5.1 minutes beside the same runs and read -0.200325 mV against -0.199846 mV, 0.5 uV apart, with the drift 8.4613
   against 8.4411 uV. The bench now runs at reltol 1e-4, and `make offset-convergence`
   compares it with a run at reltol 1e-5, vntol 1e-8 and abstol 1e-15. The known-answer test
   (`make test-offset`) then read +0.30013 and -0.29940 mV for 0.3 mV added and taken.

The offset read the strobe of the last INT clock
   With the 32-clock auto-zero and each mux hand-over at one rising edge, the first tt run of
   the offset deck still read 20 ns before the hand-over edges and gave -0.170 mV. The reading
   that ends INT then falls in the low half of the last INT clock, whose strobe kicks the
   op-amp's bias (the DE ripple of the design review) and lifts the voltage across Cint by
   6.7 uV within half a clock, in both conversions alike. Before the change S_IN opened at the
   falling edge, ahead of that strobe. Every reading now sits 20 ns before a falling edge, which
   ends the window before the strobe, and the same run read -0.014 mV. The deck before the
   change read -0.199 mV with the half-clock releases, so nearly all of that figure was the
   float of U after S_CM opened, as the design review had traced. The window now begins with
   0.52 us on S_CM, so 0.3 mV added reads back 0.8 % short (+0.29756 and -0.29743 mV).

The zero error could not be read from the zero conversion
   Whether a conversion of VIN = VCM runs DE or skips it rests on tens of microvolts at the
   comparator, so S_REF need not close in it at all. At tt the last INT clock's strobe moves N,
   and VINT with it, by about -0.15 mV during its own decision, so an adc64 conversion of
   VCM - 2 mV still ran DE and read code 0 without UNR. Readings within a few hundred ns of
   S_REF's closing were also dominated by Rint's and Cff's own response to the VREFN step and by
   the ringing of U. With the response to a 0.25 V step at the start of INT scaled and taken
   off, the figure read -2.2 mV 20 ns after the close at tt and -0.06 mV 1 us after. The second
   conversion now takes its known 0.25 V as a 40 us pulse inside INT, so it ends on VCM and
   always runs DE, and its drift up to half a clock after S_REF has closed is read against a
   copy of Rint and Cff into a node held at VCM. That copy is fed with the pulse, and with VREFN
   from the moment U reaches it, so the line's own lag drops out. At tt the zero error read
   +0.076 mV. Read at the same phase in the next DE clocks it rose to +0.136 mV after four
   clocks, and within each DE clock it swung between -0.27 and +0.28 mV as the strobe moved N.

The 32-clock auto-zero settles at the slowest corner. On a copy of the controller with the
64-clock auto-zero and the same hand-overs (not kept), with the pulse moved 64 us later, the
offset deck read -0.013972 mV at tt and -0.015554 mV at ss_cold, against -0.014037 and
-0.015575 mV with 32 clocks, and the zero error moved by 0.06 and 0.02 uV. The over-range deck
at ss_cold read code 63 with OVR and then 31 against 31.25.

Whole converter
---------------

No operating point with the controller in d_cosim
   The first adc64 runs at tt failed at the operating point for vsig of 0.5 and 0.75 V and
   passed for 0.25 V only by chance. Before d_cosim has run, every controller output reads 0,
   so the auto-zero switches and S_oos are open at the operating point. CAZ, Cint and the Coos
   plates then have no DC path, and the matrix is singular (every node came back as nan). We
   first started the conversion decks from rest with uic, which ran at tt but failed at ff_cold
   with a time step too small on the bias line within the first nanosecond. The bench wiring
   now sets CAZ's plate, the summing node and the two latch-side Coos plates to AVDD/2 with .ic
   for the operating point only. Reset closes the switches at once, and the 64 clocks of AZ
   settle every node. At ff_cold the first conversion then read 16 against 15.625.

Every mux gate conducted with DVDD at 0
   With AVDD up and DVDD at 0 the level shifters rested at q = 0.17 V, so all three mux gates
   conducted and 59 uA left the ISFET output. A weak sink on each shifter's inner node was
   tried first, but the review of the change showed that it cannot overturn a state that the
   cross-coupled PMOS already hold, so a DVDD lost in INT would leave S_in closed. A DVDD
   sense cell now drives a strong pull-down on every shifter's inner node while DVDD is below
   about 0.5 V, and draws about 0.6 uA while DVDD is up. The controller's outputs in the decks
   follow the dvdd pin, because a bridge with a fixed 1.2 V high level would drive the shifters
   while DVDD is 0. The conversion deck first looked for EOC against half of DVDD at each
   instant, which is 0 at the start of a power-up, so the crossing was missed; it now uses half
   of DVDD's top level.

A timestep failure at ss_cold
   The first converter stopped with "timestep too small" at ss_cold and vsig 0.76032 V at
   63.5055 us, 5.5 ns after the clock edge that opens S_azx, while 0.76048 V converted. Rerun on
   that commit, the failure stayed at that instant with maxord 2, with itl4 50, with minbreak
   10 ps and with trtol 1, and moved to other controller events (2.5 us, 62.5 us, or the first
   nanosecond, on the Cff branch's rhigh thermal node) with 20 fF more on N and X, with the new
   controller outputs, or with 10 fF on the Cff branch node. So the circuit tips the solver at
   controller events, and no single element was shown to cause it. The changed converter
   converts at 0.76, 0.76016, 0.76032, 0.76048 and 0.7608 V at ss_cold (codes 49, with the
   earlier strobe delay; adc64 bench), and so does the changed converter with the old Cff put
   back. The cause stays open in the pending list.

   Later, while the conversion decks were timed with looser step control (the runs of the note
   on the sign-off's run time), the present converter failed the same way five times. With
   reltol 1e-3 it stopped at ss_cold, vsig 0.75 V, 130.3 us; with a 50, 100 or 200 ns largest
   step at tt, vsig 0.5 V, near 134 to 137 us; with trtol 7 at tt, 0.5 V, at 161.3 us. Where
   ngspice named an element, it was the outer diode of the Cff well's junction
   (xdut.xint.xcff.xw, the kit's ddnwpsub, whose outer diode has a series resistance and no
   capacitance of its own). With that diode left out of a copy of the deck, the reltol 1e-3 run
   at ss_cold failed at 152.3 us on node vcm instead, and the trip deck (no d_cosim) with a
   largest step of 100 ns failed at 16.0 us, 1 us after its U step, on the same diode. The Cff
   branch alone, driven by the same steps with a 1 us largest step, ran through. So the well's
   diode is the element most often named, together with the loop around it, but not the only
   one, and the cause stays open. The sign-off decks keep
   reltol 1e-4 and ngspice's own step control with d_cosim (trtol 1), under which every
   conversion has run.

The planted fault first chosen did not move a row
   Releasing S_azx a clock before S_azn, the order the plan warns about, left the trip level at
   -0.016 mV at tt, because the op-amp does not reach a rail within one clock and S_oos stores
   the comparator's zero after both switches in either order. The planted fault crosses S_azx's
   true and complement phases instead, so S_azx is open in AZ and closed in the conversion,
   and the offset bench reads -130 mV at tt.

Input mux
---------

Each of the three transmission gates (PMOS 3u and NMOS 1.5u at L 0.45 um) takes both of its
gates from one driver node. That node is a NAND of the gate's own phase and the other two gates'
nodes, with a 66 um rhigh in its pull-down and 0.15 pF of cmim to AVDD. A falling phase opens
the gate within a few ns through the node's pull-up, while a rising phase closes it only once
the other two nodes are high (open), and then one RC later. Two phases asked for at once close
exactly one gate, because the three NANDs form a mutual exclusion. The inmux_cell bench drives
the mux through lvlup cells and loads it with Rint and Cff into a summing node held at VCM.
It gave the following on the extracted layout (commit d0fdaaa).

==========  ===========  ================  ===============  ==============
Corner      Ron worst    Break-before-     Close delay from  Float step at
            (kOhm)       make, least (ns)  shifter input     S_CM to S_IN
                                           (ns)              (mV)
==========  ===========  ================  ===============  ==============
tt          2.86         40.8              44.0 to 45.0      +1.3
ss_hot      4.46         47.0              52.2 to 52.8      +2.4
ss_cold     4.04         57.8              62.7 to 63.5      +3.4
ss_hot_bcs  4.46         25.6              30.6 to 31.2      +1.3
ff_cold     1.97         30.4              32.8 to 33.8      -0.3
==========  ===========  ================  ===============  ==============

The delay is shortest at ss_hot_bcs, where rhigh and cmim are both at their low corner and
rhigh is hot. At the crossings with bcs passives at 85 C (ss at 3.6 V and ff at 3.0 and 3.6 V)
the least break-before-make was 25.1 to 25.4 ns, and the close delay was shortest with ff
devices at 3.6 V, 27.8 to 28.5 ns. The float step from S_IN to S_REF is -30 to
-49 mV. It depends on VIN and includes Rint's discharge of the floating U towards N, which the
bench does not separate.

With this mux extracted and the present controller, which still opens S_CM half a clock before
S_IN closes, the adc64 bench at tt read code 31 for vsig 0.5 V (xfer_cnt 0.165 count) and the
offset bench at tt read -0.017 mV, against -0.200 mV with the 8u and 4u gates (commit 8bcceea).

The gates' on-resistance at ss was above 5 kOhm with 2u and 1u
   The review of the change found 6.59 kOhm at ss, 85 C with PMOS 2u and NMOS 1u, above the
   plan's 5 kOhm over most of VIN. The gates are 3u and 1.5u, which read 4.46 kOhm at ss, 85 C
   and 4.04 kOhm at ss, 0 C from 0.5 to 2.9 V.

The first conductance probe read edge currents as a closed gate
   The bench first read each gate's conductance from the input current of one copy of the mux
   whose output was held between the two inputs. The edges of the gate and phase nodes couple
   currents into the inputs that crossed the 1 uS threshold: at tt the S_IN gate seemed to open
   1.4 ns after it had closed, and on the extraction S_REF seemed to close 3 ns after its edge.
   The bench now holds two copies 0.1 V above and below the middle of the two inputs and reads
   the conductance from the difference of their input currents, in which the coupled currents
   cancel. The reading stays below 0.12 nS for a gate that is held open.

The float step included the start of the closing
   Read at the moment the new gate reached 1 uS, the S_CM to S_IN step was +32 mV at tt on the
   schematic, because the slow closing had already pulled U towards VIN. It is now read where
   the new gate reaches 10 nS, which gives +1.3 mV at tt on the extraction.

The extraction closed the gates 40 % later than the schematic
   Each gate node carries about 40 fF of wiring on the extraction, 16 fF of it between the
   g_in and g_ref straps, which run side by side across the cell. With 80 um of rhigh and an
   11 um cmim the break-before-make was 34.8 ns at ss_hot_bcs and 56.4 ns at tt on the
   extraction, against 25.9 and 43.6 ns on the schematic. The RC is now sized on the
   extraction, with 66 um and 10 um, which gives 25.6 to 57.8 ns over the five corners. The
   schematic alone reads 18.3 ns at ss_hot_bcs and 30.6 ns at tt, because it has no wiring.

Layout
------

The op-amp and the auto-zero switches are drawn by Tcl scripts in layout/ that place the kit's
Magic device generators and wire them, and `make layout` writes build/gds/opamp.gds and
build/gds/azsw.gds. The input pair is two rows of 20 fingers with a dummy finger at each end.
Each pair of fingers shares a drain, and the rows read ABBAABBAAB and the same reversed, so
M1 and M2 have one centroid. The mirror is one row of 5 um fingers that reads dummy, M4, M4,
M3, M3, M3, M3, M4, M4 and dummy. Every NMOS row has a substrate tie strip below it and the PMOS
sit in one well ring, which keeps every N+ area within 20 um of a tie (LU.b). Both cells pass
DRC, LVS and extraction in their own sign-off configurations, where the op-amp alone gives
104.8 dB of DC gain at worst (ss_hot) and S_azx 1.18 kOhm at worst (ss_hot), both extracted.

The converter benches simulate the two extractions (capacitance only). When the two cells were
first drawn, before the repairs of the first converter's review, signoff sim at tt gave the
following with both cells extracted and with both as schematics.

========================================  ===========  ===========
Figure                                    Extracted    Schematic
========================================  ===========  ===========
Op-amp DC gain (opamp bench)              105.61 dB    105.61 dB
Integrator loop phase margin              100.6 deg    101.5 deg
Integrator loop GBW                       0.987 MHz    1.000 MHz
Auto-zero loop phase margin               62.1 deg     62.7 deg
Residual offset (offset bench)            -0.214 mV    -0.166 mV
========================================  ===========  ===========

The comparator preamp is drawn the same way by layout/preamp.tcl. Its input pair is two rows of
eight fingers with a dummy at each end, read ABBA and BAAB, where A is XM1 and B is XM2, so the
pair has one centroid in both directions. The tail XM3 is one row of 16 fingers with end dummies,
and RB and the diode XM9 sit right beside it in the same tie ring. The loads XR1 and XR2 are
straight 165 um rhigh strips, side by side and the same way up, between two dummy strips whose
ends are tied to avss, inside a substrate ring of their own. The cell passes DRC, LVS and
extraction in its own sign-off configuration, where the gain of the preamp alone at zero input,
extracted, is the following at its five corners (10 uA diode bias, no mismatch run).

==========  =========
Corner      Gain
==========  =========
tt          27.98
ss_hot      26.19
ss_cold     31.47
ss_hot_bcs  21.06
ff_cold     26.93
==========  =========

With the preamp extracted in the converter configuration, the preamp bench at tt gives a gain of
28.164 and a gain of 27.71 with 16 mV held at the input, the same as on the schematic, because
the bench is a DC sweep and the extraction adds only capacitance. The comp bench at tt gives a
decision time of 1.52 ns and a trip level of 0.018 mV with the preamp extracted and on the
schematic alike. No other converter bench has been rerun on the preamp's extraction.

The Miller capacitor could not be drawn as two 106 um squares
   The kit's deck allows at most 5625 um2 in one MIM (MIM.g), and each of CC1 and CC2 is
   11236 um2, so the first layout had two MIM.g errors. The layout now draws four units of 75 by
   74.9 um, 22470 um2 in all against 22472 um2 in the schematic. LVS merges parallel MIMs by
   area and matches. Magic's generator also stops at 30 um a side, and the script raises its
   wmax and lmax to 75. The schematic now has the same four units.

The nulling resistor was no device in LVS
   Magic writes rppd without EXTBlock (111/0), so the extraction of the GDS found plain poly and
   LVS reported rppd 0 in the layout against 1 in the schematic. The tech file's EXTBLOCK layer
   takes mask hints, so the script sets a MASKHINTS_EXTBLOCK property on the top cell, 0.18 um
   around the resistor's poly, and the GDS needs no post-processing. The property takes its
   values as separate arguments in the current units. Given as one quoted string it was stored
   empty, and given in internal units under microns it came out 200 times too large.

Generated cells came out empty on a second run
   Magic was rerun in a folder that still held the top cell's .mag from the run before, whose
   generated device cells had never been saved. The load found the old top cell and gave every
   device an empty cell, so the GDS held no devices. The make rule now empties the cell's
   folder under build/magic before each run.

The layout plots are made with KLayout
   Magic's `plot pnm` wrote a blank image in batch mode, with -dnull and with -d NULL alike.
   `make plots-layout` renders the pictures in doc/ with doc/layout_plot.py in KLayout instead,
   with the kit's layer colours.

The rhigh loads read back as rppd in LVS
   Magic wrote rhigh with pSD but without nSD (7/0) and EXTBlock (111/0), and it reads a
   poly resistor under pSD, EXTBlock and SalBlock without nSD back as rppd. With EXTBlock set by
   mask hints but no nSD, LVS reported rhigh 0 in the layout against 3 in the schematic and
   rppd 3 against 0. The tech file does derive both layers from the resistor, each with a
   bloat-all, but Magic (8.3.629 here) leaves the resistor's tiles marked after the first
   bloat-all of a cell, so only pSD comes out. A second `gds write` in the same session even loses pSD, so
   the scripts write the GDS once. EXTBlock takes mask hints and comes from draw::extblock as
   for rppd. NSD takes none, so `make layout` runs layout/rhigh_nsd.py on the preamp's GDS,
   which adds nSD to every rhigh cell as the resistor's poly grown by 0.18 um, the tech file's
   own rule. The DRC deck passes the layout with or without nSD, so only LVS shows the fault.

Magic's extraction leaves the rhigh loads' own capacitance floating
   In the preamp's extraction each 165 um rhigh body is a node of its own, with 27 to 29 fF to
   avss, instead of that capacitance sitting at the resistor's ends as in the kit's model. The
   preamp's output pole therefore misses about a tenth of its load in the extracted runs. This
   is how Magic extracts the resistor, not a fault of the layout, and no row moves by it beyond
   the preamp lag that the xfer row already holds.

The input mux is drawn by layout/inmux.tcl. The three gates and their drivers are three alike
columns side by side, each with its NMOS (stack, inverter and gate) above one substrate strip
and its PMOS (pull-ups, inverter and gate) in the well ring above. Every driver's rhigh is four
16.5 um bars in series and its cmim sits beside them above the well. The gate nodes run across
the cell on metal2 straps, and the inputs, phases and U come out on metal3 at the bottom edge.
The phase complements are not used inside and get pads of their own. The cell passes DRC, LVS
and extraction in its own configuration, whose row holds the break-before-make on the
extraction.

A driver's cap stood too close to the next driver's via stack
   With the columns 26 um apart, the first two drivers' cmim came closer than the 1.64 um that
   TM1.b allows to the next driver's TopMetal1 pad, where that gate node climbs to its own top
   plate. The columns are now 32 um apart.

The comparator latch is drawn by layout/latch.tcl in bands of devices, each band above a
substrate or well tie strip, with Metal2 straps below and above the devices and a Metal3 trunk
for each net left of the rings. The pre-latch pair and the StrongARM pair are two rows each of
eight 12 um fingers with a dummy at each end, read ABBA and BAAB, so each pair has one centroid.
M3 and M4 sit side by side between two dummies with the clocked tail M0 between them, and every
band that holds a pair of nets is mirrored about its middle. The loads RG1 and RG2 are straight
60 um rhigh strips between two dummies in a substrate ring of their own. The cell passes DRC,
LVS and extraction in signoff/latch.toml, where the latch alone decides 1 mV at its plates in
2.6 to 5.1 ns over the five corners (extracted).

The first drawn latch decided against 14 mV at its input
   The first layout passed DRC and LVS, but its extraction made the same decision at every
   strobe, even with -14 mV at the Coos plates (latch bench, tt). The two sides of each pair saw
   different neighbours: drainp and drainn differed by 10 fF to the rails, setn and resetn by
   3 to 4 fF to each clock line, and S_oos's gate strap ran beside inn alone, so the opening of
   S_oos stepped the plates apart by 5.3 mV. The StrongARM integrates its input onto those nodes
   within a nanosecond, so the differences acted as an offset of over 100 mV at its own input.
   Each pair's trunks now stand between avss shield columns and its straps between shield straps,
   the two straps of a pair start and end together, the two trunks span the same height, and
   each band that holds a pair has a mirror band with the pair's order swapped, so that neither
   net has the longer stubs. The extraction now gives inp and inn 125.9 fF of wiring each, gn and
   gp 126.1 and 125.8 fF, drainp and drainn 72.6 and 72.4 fF, and setn and resetn 61.7 fF each.
   Driven through Coos on a 40 uV grid, the extracted latch alone trips at -0.02 mV at tt, as
   its schematic does, and at -0.06 mV against -0.02 mV at ss_hot_bcs.

The latch's S_oos lines kicked the shared bias
   With the first symmetric layout the trip level read 0.129 mV at tt, against -0.009 mV with
   the latch's schematic, because S_oos's gate strap ran beside vbn (5.7 fF). S_oos's opening
   kicked vbn, which the op-amp and the preamp share, and VINT0 moved with it. A shield column
   and a shield strap now keep vbn off S_oos's gate lines (0.03 fF), and the trip level reads
   -0.023 mV at tt and -0.003 mV at ss_hot_bcs with the latch extracted.

The substrate ring ran through a device
   The band procedure took a band's right edge from a loop variable that its own stub loop
   reused, so the ring's right side was drawn through the S_oos switches, which DRC reported
   (Act.c, Cnt.j and more). The edge is now taken before the stubs are drawn.

The loads' terminals had two Via1 cuts
   The rhigh generator already puts Via1 and Metal2 on its contacts, so a stack from Metal1 at
   the terminals added a second Via1 too close to the first (V1.b). The stacks start at Metal2,
   as in the preamp.

The pair halves did not see the same wiring
   Both cells drew every pair row with the same strap order, the tail strap nearest the row and
   the drain straps below it, the gate straps above, and the op-amp's trunks read tail, o1, d2,
   inn and inp from the rows outward. So o1 alone faced the tail strap, inn's trunk ran beside
   d2's, and the preamp's outn alone faced its tail. The straps now put the tail between the two
   drains, and the second row swaps which drain and which gate run nearest. The op-amp's trunks
   read inn, d2, tail, o1 and inp, so each gate trunk runs beside its own drain and both drains
   beside the tail, and the preamp's read inn, tail and inp with gref between outp and outn.

The gate of one half faced the drain of the other across a tie strip
   With the straps alternated, the far gate strap of the first row (inp) faced the far drain
   strap of the second (d2) across the substrate strip between them, and inp to d2 read 4.2 fF
   against 1.4 fF for inn to o1. A metal2 line on via1s along each tie strip of the pair rows
   (draw::shield) now takes that field. It adds about 10 fF from each op-amp drain to avss, the
   same on both. In the preamp the clamp's strap of outp faced the strip above the pair in the
   same way, so the clamp straps now run outp, outn and pref from the row down and take the
   outputs in the other order above the row.

The op-amp's mirror dummies hung on o1
   With the mirror read dummy, M4, M3, M3, M4 and dummy, the stripe that each dummy shares with
   M4 is M4's drain, so the dummies had gate, drain and source on o1 and loaded o1 alone (53 fF
   from avdd to o1 against 38 fF to d2). The mirror now has four 5 um fingers a side in the
   order AA BB BB AA. The outer stripes of the active fingers are then avdd, so the dummies sit
   wholly on avdd and LVS drops them.

vbn ran beside the preamp's inn
   The preamp's vbn trunk came up from the bottom edge in the column next to inn, 2.4 fF against
   0.002 fF to inp. vbn now leaves the sink's gate upwards past the PMOS and has its port there,
   and the extraction has no capacitor from vbn to either input. The preamp's cell bench no
   longer prints that pair, because pair_asymmetry.tcl takes no pair with nothing on either side.

The op-amp's extraction holds a floating net as well
   It is the body of RZ, a node of its own in the same way as the rhigh loads above. Every net
   that the merged netlists hold by 1e15 Ohm is such a resistor body (RZ, and RB, XR1, XR2 and
   the two load dummies in the preamp). A body cannot be tied without shorting its resistor, so
   the layout leaves them.

The pair figures that the cell benches print, at tt on the extracted netlists, before the
changes above (commit fb92e85) and after them (commit 42d039e), are the following, in fF. A is
the inp half (o1, or outn in the preamp) and B the inn half (d2, or outp). The preamp's drain to
tail before and its vbn figure after were read from the merged netlists with
scripts/pair_asymmetry.tcl, because the bench printed the other pair at those commits.

======================================  ===============  ===============
Figure (A against B)                    Before           After
======================================  ===============  ===============
Op-amp gates inp, inn                   229.7 / 236.7    233.9 / 232.9
Op-amp drains o1, d2                    144.4 / 117.1    136.6 / 144.2
Op-amp gate to own drain                17.13 / 22.03    20.27 / 20.20
Op-amp drain to tail                    22.89 / 3.92     24.13 / 23.66
Preamp gates inp, inn                   39.47 / 41.84    40.12 / 39.92
Preamp outputs outn, outp               54.27 / 56.69    55.99 / 54.36
Preamp gate to own drain                3.06 / 4.10      3.25 / 3.25
Preamp drain to tail                    5.87 / 1.53      6.27 / 6.27
Preamp vbn to inp, inn                  0.002 / 2.41     0 / 0
======================================  ===============  ===============

The converter benches on the two layouts, with signoff sim in the converter configuration on
the same two commits (the op-amp, switches, preamp and mux extracted, the rest from schematics),
moved by little.

=======================================  ===============  ===============
Figure                                   fb92e85          42d039e
=======================================  ===============  ===============
Op-amp gain, tt / ss_hot_bcs             105.61 / 104.74  105.63 / 104.75
Integrator loop phase margin, tt         100.30 deg       100.45 deg
Integrator loop phase margin, ss_hot_bcs 91.98 deg        92.14 deg
Auto-zero loop phase margin, tt          62.03 deg        62.27 deg
Auto-zero loop phase margin, ss_hot_bcs  61.52 deg        61.75 deg
Preamp gain, tt                          28.164           28.164
Residual offset, tt                      -0.0184 mV       -0.0194 mV
=======================================  ===============  ===============

On 42d039e the ten offset seeds at tt read -0.0218 to -0.0157 mV. They were not run on fb92e85.

Wired sheets and range flags
----------------------------

The leaf sheets inmux, latch, lvlup, lvldn, bias, delay and dvdd_sense are now drawn with wires,
like the op-amp's, with each size's reason beside its device. `make schematic-compare` netlists
each of these sheets at an earlier revision and compares it with the current one in Netgen, with
the kit's setup file. Against the last revision whose sheets joined their devices by labels
alone, all seven cells match uniquely. The instance order was kept, so xschem's netlists are
also the same line for line.

The unr and ovr benches run two 64-count conversions at tt. The first is of VCM - 0.1 V or of
VCM + 1.1 V and must set its flag (code 0 with UNR, 63 with OVR). The ISFET source then steps to
VCM + 0.5 V, and the second conversion must read within a count of 31.25. The step comes in the
second conversion's AZ, while S_in is open, at 110 us in the under-range deck and at 173 us in
the over-range deck. No single time fits both, because the under-range conversion ends near
98 us and the next INT starts near 131 us, while the over-range conversion ends near 162 us.
Both read right: code 0 with UNR (tt) and code 63 with OVR (ss_cold), each followed by 31
against 31.25.

The second conversion's code could not be read
   The first under-range deck stopped at bit 2 of the second readout with a find out of
   interval. The readout kept its result in a vector named code2, but ngspice keeps each node's
   waveform as a vector under the node's name, so `let code2 = 0` replaced the waveform of the
   output code2 with a single point. The second readout's vectors now end in _next, and none of
   them shares a name with a node.

The under-range conversion found no end of conversion
   With the 32-clock auto-zero the first unr run at tt stopped with "no end of conversion". The
   conversion deck took an EOC before 100 us for a failed measure, but an under-range
   conversion now ends at 97.5 us. The bound is now 90 us, and the next conversion's EOC must
   come at least 90 us after the first.

Controller bench and flow
-------------------------

The logic bench (tests/umbic_logic_tb.sv, `make logic-bench`) drives the model through its ports
alone. It runs a ramp of 33 inputs in each mode against round(N1 vin / 1.024 V) with one count
of tolerance for the model's own error, OVR and UNR in both modes, LEN changed in AZ, INT and DE,
and RST_N asserted in AZ, INT, DE and DONE over a result that is not zero. Every conversion is
also timed from the EOC before it, which must be 33 + N1 + code + 1 clocks (33 + N1 on UNR), so
a counter that is one clock off fails even where the code stays within its tolerance. So far the
bench has run only on the ideal test double in tests/doubles, which gives failures = 0, because
the model is not yet in the project. On copies of the controller and the double it failed as
follows: INT one clock short (the planted fault), 15 cases; VREF at 1.000 V in the double, 6;
LEN sampled at every clock, 2; CODE not cleared by reset, 6; EOC two clocks long, 13; CODE
changed as EOC fell, 1.

The flow (`make flow`, about 2 minutes on one core) runs the stock ORFS flow on sg13g2_stdcell
with both libraries loaded and the 5 % derate in the constraints. It gave 0 routing and antenna
violations, a worst setup slack of 299.08 ns and a worst hold slack of 0.16 ns. The worst setup
path runs from RST_N, 200 ns after the clock by the constraints, to a falling-edge register half a
clock later. An OpenSTA session on the final database, outside the flow, gave a setup slack of
299.08 ns (slow) and 299.62 ns (fast) and a hold slack of 0.39 ns (slow) and 0.16 ns (fast).
Without the derate the hold slack was 0.41 and 0.17 ns, so the derate is applied.

The reset row went unmeasured beside the logic bench
   The first wiring ran the reset test and the logic bench as one command, which exited with an
   error because the model file did not exist, and signoff then read neither figure, so
   logic_reset read as not measured. A logic bench that cannot run now prints no failures line
   and leaves the exit status to the reset test, so only its own row fails.

Model
-----

The model (model/umbic_model.sv) wraps the controller, rtl/umbic_ctrl.sv unchanged, and solves the
integrator in closed form between events: the line current through Rint with its distributed lag
as 16 alternating modes whose charge equals the measured lag, the Cff branch as one exponential of
its measured time constant, the op-amp as one pole in the integrator loop with its finite DC gain,
the op-amp's floor, the residual offset after auto-zero, the source and mux resistances, the
preamp's lag as one pole, and the comparator's trip level, read at the delayed strobe. The model
bench (scripts/model_bench.tcl) runs its own block decks at the corner through signoff's header and
netlist (benches/model_*.sp, benches/opamp.sp, benches/trip.sp), derives the parameters
(scripts/model_lib.tcl), runs three 64-count transistor conversions (benches/adc64.sp at 0.25, 0.5
and 0.75 V) and compares the model's codes with them, then ramps the model in the 1024-count
mode. `make test-model` checks each derivation on signals with known answers in tests/cases/model.

The ramp locates every one of the 1023 transitions by bisection to 1/64 LSB, from a bracket that
moves up code by code, so the INL and DNL are read at every code and the worst code is found
whatever the shape of the transfer; a ramp sampled at a few inputs per code could step over a
narrow code. That takes about 8190 model conversions, 5 minutes of Icarus on one core.

With the derived parameters at tt (`signoff sim signoff/umbic.toml model --corner tt`, on the tree
that became the commit adding the model) the model and the transistors read the same codes, 16,
31 and 47 (agree_cnt 0), and the INL was 0.18 LSB at code 5 with a DNL of 0.10 LSB; the first
transition sat at 0.63 mV against 0.5 mV. The bench took 18 minutes with two ngspice at a time, on
a machine loaded with seven other runs. The logic bench gives failures = 0 on the model, and the
planted integrate-counter fault fails 15 of its cases. The planted Cff fault (its series resistor
drawn 47 um a segment instead of 470 um) cuts Cff's time constant from 2.19 us to 0.17 us; the
model bench then read an INL of 2.09 LSB at tt against 0.18, while the transistor and model codes
at 0.25, 0.5 and 0.75 V still agreed, so the fault is caught by inl and not by model_agree. In
the clean-clone CI run of commit 3d6e47e it read 2.09 (tt), 2.12 (ss_hot), 2.49 (ss_cold),
1.34 (ss_hot_bcs) and 1.72 LSB (ff_cold), and all three planted faults were caught.

The model's first defaults put the first transitions late
   Run with the defaults first written into the model (Cff's time constant 0.55 us against the
   derived 2.19 us, and a line lag of 3.3 us against 3.03 us), the ramp put code 1's transition at
   2.06 mV and gave an INL of 1.46 LSB at code 17. The cause was the Cff branch's charge arriving
   far ahead of the line's lag in those guesses. The defaults are now the parameters that the
   bench derived at tt, and the model run alone with them gives the tt ramp again (INL 0.18 LSB at
   code 5). The bench still overrides every parameter from the corner's own block decks; the
   defaults serve the logic bench, which runs the model without a corner.

The comparator-lag deck stopped on "timestep too small" at ss_hot_bcs
   The first run of the model bench at ff_cold and ss_hot_bcs converted at both, but at
   ss_hot_bcs the comparator-lag deck (benches/model_preamp_lag.sp) ended with "timestep too
   small" at exactly its stop time of 16 us, on the DVDD source's branch, after every figure had
   been measured; ngspice then exited non-zero and the bench stopped, as it must. The stop time
   sat on the deck's 2 ns step grid. At 16.25 us the same deck runs through, and all of the
   model bench's short decks (line, floor, opamp, comparator lag, strobe) then ran at all five
   corners with the extracted cells, each exiting 0. The model at ss_hot_bcs with the derived
   parameters read the transistors' codes (16, 31, 47) and gave an INL of 0.13 LSB.

   16.25 us is on the same grid (8125 steps of 2 ns), so the fix only moved the trap: with the
   drawn cells' fingers merged (see Sign-off run time) the deck stopped the same way at 16.25 us
   at ff_cold and ss_hot_bcs in the clean-clone CI run of commit df0946a, which failed model_agree
   and inl there, and the planted Cff fault with them. The deck now stops at 16.251 us, half a
   step off the grid, so that its last step is 1 ns. Run alone on that run's decks, 16.25 us
   failed at both corners and passed at tt, and 16.251 us and 16.2 us passed at all three with
   the same pre-latch gain to the printed digits; `signoff sim signoff/umbic.toml model --corner
   ff_cold,ss_hot_bcs` then gave agree_cnt 0 and INL 0.15343 and 0.13046 LSB, as in the run of
   commit 96010f2. The other transient decks (comp, lag, offset, trip and the model's line,
   offset and strobe decks) ran through at all five corners in that CI run and are left as they
   are.

The model bench waited on its first run
   The bench started each ngspice as ``sh -c "cd RUN && exec ngspice ... > run.log 2>&1"`` on a
   pipe. The exec'd ngspice writes to run.log, so the pipe reached its end at once, and the
   blocking close that followed waited for that one run, the longest conversion, while the
   runs beside it finished unseen (they stood as zombie processes) and no new run started. A
   corner therefore took the sum of much of its work, about 35 minutes in the clean-clone CI
   run of commit 3d6e47e, and the planted Cff fault, which signoff runs at five corners with two
   of the eight cores (it shares them among the three faults), took 51 minutes. The shell now
   stays up until ngspice ends and exits with its status, so the pipe ends with the run; the
   bench runs four jobs from one queue, the three conversions and, in the fourth slot, the block
   decks and then the model's ramp. At ff_cold the block decks other than the trip deck took 1
   to 16 seconds each, the trip deck 1.5 minutes, and the whole corner 7.5 minutes, the length
   of its 0.75 V conversion (`signoff sim signoff/umbic.toml model --corner ff_cold`, on the
   tree of this change, beside the full-scale sweep); agree_cnt 0 and INL 0.153 LSB, as before.
   With the shell kept up, ending a failed bench's other runs by the pipe's process id ended
   only the shell and left its ngspice running; the bench now ends each shell's child first
   (tried on a shell running a 30-second sleep, which was gone afterwards).

The model bench split and the 1024-count gain
   The model bench ran the three transistor conversions and the ramp in one command, so INL,
   and the planted Cff fault that must fail it, reran three conversions at each corner. The
   bench is now two: model (`scripts/model_bench.tcl ramp`) derives the parameters and runs the
   ramp, and agree (`scripts/model_bench.tcl agree`) derives them the same way and runs the
   conversions beside the model. At tt the model bench took 170 s of one core and agree 452 s
   (three conversions at about 110 s and the block decks), and the Cff fault now reruns only
   the model bench, about a fifth of what it reran before.

   In the 1024-count mode the transfer near code 900 sat about 0.2 count lower than near code
   500 in the transistor runs outside CI. The model shows the same slope (`make fullscale
   FULLSCALE_CORNERS=tt FULLSCALE_VSIG=0.5003,0.9003`): 500.3 mV reads 500 on both, with the
   crossing at -0.158 count on the model and -0.170 on the transistors, and 900.3 mV reads 900 at
   -0.330 and -0.345 count (UMBIC sweeps, section Near full scale). The term is the input path. In
   INT the ISFET's 10 kOhm and S_IN's on-resistance stand in series with Rint, against 1 kOhm
   and S_REF in DE, so INT's current is about 0.04 % smaller for the same voltage, which the
   model already carries through its source and mux resistances. An integrator-alone deck with
   ideal U timing (1024 us of VIN, then VREFN until VINT returns) gave a further -0.012 % of
   gain, the same with an ideal ten-segment line in place of the rhigh line, so not the rhigh
   voltage coefficient, and -0.009 % with a single-pole transconductor for the op-amp.

Sign-off run time
-----------------

The clean-clone CI run of commit e27bced did not finish within CI's two hours
   The run of commit 3d6e47e had taken 160 minutes on eight cores here, with sweeps beside it,
   and the next commit's run was stopped at two hours in its sign-off stage. Besides the model
   bench's wait (above), two decks spent time that their figures did not need. The offset
   bench runs 23 times (see the Offset bench note), and the comparator bench stepped at most
   1 ns through 176 us: with a largest step of 10 ns it gave the same four figures at tt (tdec
   1.52 ns, rise 1.31 ns, fall 1.52 ns, trip 0.018011 mV) in 2.3 minutes against 5.0. The
   project row with the longest runs, code1024_low, now stands first among the project's rows,
   so that signoff queues its three 1024-count conversions early rather than last.

   Looser step control for the conversions was tried and dropped: reltol 1e-3 ran the tt,
   0.5 V conversion 1.6 times faster with the same code and a crossing 1e-5 count apart, but
   stopped at ss_cold, 0.75 V; trtol 7 (ngspice sets trtol to 1 with d_cosim's bridges, `set
   xtrtol=7` restores it) converted at ss_cold and ss_hot_bcs but stopped at tt, 0.5 V; a
   largest step of 50 to 200 ns stopped at tt (see the timestep note under Whole converter).
   The conversion decks keep reltol 1e-4 and ngspice's own step control.

   With these changes the clean-clone CI run of commit 96010f2 took 109 min 49 s on eight
   cores, make test exit 0, SIGNOFF PASS on all four configurations: the converter's spec stage
   77 minutes and its faults 33, with the two full-scale conversions of `make fullscale` running
   beside it throughout and the 100-seed offset run for its last 11 minutes. Every row's figure
   was the same as in the run of commit 3d6e47e but the residual offset's, which moved by at
   most 0.5 uV (the two runs' values.csv compared), and the model bench's logs were the same but
   for the time taken, 22 to 23 minutes a corner against about 35.


The converter benches simulated every finger of the drawn cells as its own device
   Magic extracts each finger as one transistor, so the converter benches ran 80 PSP instances
   for the op-amp, 44 for the preamp and 12 for the switches, and ngspice evaluates every one at
   every step. The benches now simulate the same extraction with the parallel fingers merged:
   `make merged` takes Magic's netlist from `signoff extract` with each cell's own configuration
   and scripts/merge_fingers.tcl joins the fingers with the same model, size, gate, body and
   diffusion nets into one device with m, keeping each net's junction area and perimeter and
   every capacitor, so the op-amp has 10 devices, the preamp 11 and the switches 8. signoff
   holds the merged netlist to the schematic and to Magic's capacitance before it simulates it,
   and `make test-merge` holds the merge to known answers. Two things differ from the fingers
   drawn apart: the kit's model draws the w and l spread once for the merged device rather than
   once a finger (3 nm against widths of 0.5 to 20 um; its threshold spread still falls as
   1/sqrt(m w l)), and a finger to which Magic gave no area, because its neighbour's diffusion
   holds it, adds none, where the kit's model gave it a default.

   At tt (`signoff sim signoff/umbic.toml BENCH --corner tt`, the drawn cells extracted) the
   64-count conversion of 0.5 V gave the same code and figures, with the crossing 2e-5 count
   apart (xfer 0.108757 against 0.108777), and ran in 193 s against 318 s, the two decks run side by side on the
   same machine; the opamp, preamp, noise, lag and comp benches gave their figures of the run of
   commit 96010f2 to the printed digits, the offset bench -0.200206 mV against -0.200325 mV and
   the trip bench -0.00879 mV against -0.00878 mV. The mismatch samples draw other values under
   the same seeds, as the devices are fewer: ten offset seeds gave -0.2007 to -0.1967 mV and the
   30 trip seeds -0.065 to +0.087 mV (these runs took 14.4 minutes on three cores), against
   -0.2041 to -0.1975 and -0.137 to +0.111 mV in that run.

   With the fingers merged and the comparator-lag deck stopping off its grid (see the note on
   that deck under Model), the clean-clone CI run of commit d6fbe8c took 64 min 50 s on eight
   cores, make test exit 0, SIGNOFF PASS on all four configurations: the converter's spec stage
   2824 s and its faults 1046 s, with the two full-scale conversions of `make fullscale` running
   beside it throughout. The landing of commit 8fdd2c4, with every finger simulated apart, had
   taken 5049 s on CI's own machine. Against the run of commit 96010f2 every code and flag was
   the same, the residual offset moved by at most 1.1 uV at a corner, the crossing (xfer) by at
   most 0.0011 count, the phase margins by under 0.01 deg, the INL at ss_cold from 0.23545 to
   0.23539 LSB and the other corners' INL not at all; the mismatch samples drew other values, as
   above.

   The clean-clone CI run of commit a986742, which changed only documents and the pending list
   after it, took 52 min 56 s alone on the machine, SIGNOFF PASS on all four configurations, with
   a spec stage of 2239 s and faults of 921 s, and its values.csv the same as that of commit
   d6fbe8c. The spec stage ends on runs that signoff started late: the ovr deck's two
   conversions at tt started about 27 minutes into it and ran about 10, and the last xfer and
   code_low conversions ended a minute or two before it.
   The clean-clone CI run of commit 767eee7, which changed a deck's comment, the merge script's
   heading and documents after that, took 48 min 32 s alone on the machine (spec stage 2003 s,
   faults 895 s), SIGNOFF PASS on all four configurations, with the same values.csv.

The 32-clock auto-zero saved less run time than its share of the stop time
   AZ has no strobe and, after its first microseconds, no switch edge, so ngspice crosses it in
   far fewer iterations than INT and DE. Run side by side at tt, a 64-count conversion of 0.5 V
   (adc64, EOC at 129.5 us against 161.5 us) took 125 s with the 32-clock AZ and 130 s with a
   64-clock AZ on the same hand-overs, 4 % less rather than the 20 % that its stop time
   suggests. The offset deck gained more, because it now stops half a clock into the second
   conversion's DE (196.3 us against 270 us): 53 s against 96 s at tt and 54 s against 100 s at
   ss_cold, with other simulations on the machine.

The trip deck's walk could not be shortened
   The trip deck walks VINT up through VINT0 at 8 uV per strobe at tt from about 0.4 mV below,
   about 50 strobes. A version that brought VINT most of the way back without strobes and then
   walked from 0.23 mV below at the slowest corner took just as long (t_trip 67.5 us against
   about 65 us at tt), because the integration rate scales with RC: a walk that starts below
   -0.2 mV at ss_cold starts at -0.38 mV at tt. The deck runs in about 26 s of one core at tt, so
   it was left as it was.

Looser step control was tried again on the present converter
   With reltol 1e-3 a 64-count conversion runs about 1.6 times faster, but on the present
   converter 6 of 20 conversions (five corners, vsig 0.05 to 0.75 V) stopped on "timestep too
   small", four on the outer diode of the Cff well's kit junction, one on node vcm and one with
   no element named; with rshunt 1e15 added, the ss_cold conversion of 0.75 V stopped at
   146.3 us, where reltol 1e-3 alone had run through. The conversion decks keep reltol 1e-4.

