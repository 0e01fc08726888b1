UMBIC design review
===================

The plan was reviewed before design work began, and reviewed again later against the
specification. Each entry below is a fault that was shown with a concrete case, the fix that the
design now carries, and the test or run that covers it. Where nothing covers a fault yet, the
entry says so and the item stands in the pending list.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Typical corner, 64 counts, vsig 0.25 V. Rint (25 MOhm of rhigh) has about 0.8 pF to the
       substrate, so its current reaches N about R Cp/6 = 3.3 us late and every code reads about
       3 counts high. A single rhigh instance hides this, because the kit model lumps Cp at the
       two driven terminals.
     - Rint is ten series rhigh segments. A feed-forward branch from U to N (Cff, 0.12 pF of
       cmim) supplies the missing charge.
     - The lag bench prints the settled lag with and without Cff. At tt it measured 3.03 counts
       without and 0.03 counts with the branch. The code rows run on the segmented Rint.
   * - R2
     - high
     - Icarus reset test. Reset cleared the counter but not the output register, so CODE, OVR
       and UNR stayed unknown until the first conversion ended.
     - Reset clears CODE, OVR and UNR and holds EOC low.
     - The controller's Icarus test checks every output after reset in mid-conversion.
       The logic_reset row has no bench yet (pending).
   * - R3
     - high
     - 1024 counts, bcs passives, 85 C, 3.0 V. With rhigh's temperature coefficient RC falls to
       0.74 ms and full scale needs 1.42 V of swing, so the op-amp output would reach its
       floor and codes above about 900 read low.
     - RC raised to 1.5 ms (Cint 60 pF, Rint 25 MOhm). The swing at that crossing is 1.19 V.
     - Nothing yet. The near-full-scale 1024-count conversion at that crossing is pending.
   * - R4
     - medium
     - AZ phase. CAZ sits behind S_azx, and a small switch of 8 to 12 kOhm makes a pole with it
       near 1 MHz that takes 27 to 34 degrees from the follower loop.
     - S_azx is sized near 2 kOhm, and the AZ loop is measured through the real switches.
     - The az_pm row at every corner (opamp bench).
   * - R5
     - medium
     - Typical corner, vsig 0.75 V. The integrator lag 1/(2 pi GBW) and the preamp lag were
       left out of the code budget, and the code read 48 against 46.875.
     - GBW of at least 0.6 MHz and preamp bandwidth of at least 1.3 MHz, with the late terms
       summed against the code window.
     - The code_tt and code rows (adc64 bench).
   * - R6
     - medium
     - Every corner. The default adc_bridge thresholds of 1 V and 2 V leave 1.2 V logic unknown,
       so every co-simulated conversion is void.
     - The bridges use thresholds of 0.35 and 0.65 of DVDD, an output level of DVDD and stated
       delays.
     - The adc64 and offset benches at every corner, where DVDD runs from 1.08 to 1.32 V.
   * - R7
     - low
     - Seven AVDD-level controls but six level shifters, and no port to open S_oos after S_azx.
     - Seven lvlup instances, and oos, oos_b and vb ports on the latch.
     - The offset bench prints the release times of S_azn, S_azx and S_oos and whether they
       come in that order.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R8
     - high
     - Low codes. At the start of DE the mux steps U by about 1 V, and a plain Cff passes its
       whole charge to N at once, while the line's deficit builds over about 2 us. VINT jumps
       ahead by 2.5 counts, so inputs below about 3 counts read 0 in either mode.
     - An 8 MOhm rhigh in series with Cff, in four segments, so that its charge arrives at about
       the line's own rate.
     - The project row cff_lag holds the largest lag or lead after a DE step, from the first
       strobe on, to 0.45 count at every corner. At tt the lag bench measured a lead of 2.49
       counts with a plain Cff and 0.16 count with the series resistor. The project rows
       code_low (64 counts, vsig 20, 50 and 80 mV) and code1024_low (1024 counts, vsig 2, 3
       and 5 mV) convert low codes on the transistors at tt. A 1024-count conversion of
       VCM + 2 mV read 2 (signoff sim, adc1024 bench, tt, schematic).
   * - R9
     - high
     - Mismatch. With 8 mV of op-amp offset and 8 mV of preamp offset, a preamp of high gain
       clips while it stores them during AZ, and with its gain collapsed a 4 mV latch offset
       moves the trip point by about 3 counts. No row looked at the comparator's trip point
       under mismatch.
     - The preamp's gain is set by resistor loads near 25, and a diode clamp holds its output
       near 1 V differential. Its stored-offset range is 16 mV, the case's two offsets adding.
       The project rows preamp_gain (20 to 35) and preamp_range (at least 20 with 16 mV at
       its input) hold both at every corner.
     - The project rows comp_trip (every corner) and comp_trip_mc (ten fixed-seed mismatch
       samples at tt) hold the trip level minus VINT0 to 0.2 mV, from the trip bench, which
       runs the real integrator and comparator through one auto-zero. At tt it read -0.016 mV,
       and the ten samples read -0.149 to 0.051 mV (signoff sim, trip bench, schematic).

Review of the first converter on transistors
--------------------------------------------

The converter that first ran on transistors was run again at crossings of the ranges, on
mismatch seeds beyond CI's ten, across code transitions and at power-up. The corner
ss_hot_bcs (ss, 3.0 V, 85 C, bcs passives) joined the locked corners, because two rows failed
there. The faults below are the ones shown there, and the changes they led to were reviewed
once more before the circuits changed (next section).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R10
     - high
     - Trip level minus VINT0 under mismatch at tt: sd 0.13 mV over seeds 1 to 30, and up to
       0.29 mV on seeds beyond CI's ten. A latch-alone mismatch run put the StrongARM's own
       offset at 3.4 mV (sd, 16 seeds), which the preamp divided by only 25.
     - A static pre-latch stage (192 um2 input devices, gain 5 to 12) between the Coos plates
       and the StrongARM, which keeps the latch's offset and kick away from the plates. The
       trip bench now steps VINT by at most 14 uV per strobe (8 uV at tt).
     - comp_trip at every corner and comp_trip_mc over 30 fixed seeds at tt, each within
       0.2 mV; 100 seeds in UMBIC sweeps outside CI.
   * - R11
     - high
     - Preamp gain 14.5 at ss_hot_bcs and 34.3 at ff, 0 C, 3.6 V, wcs, against the project's
       20 to 35. The gain was a fixed tail current times an rhigh load.
     - The tail is a degenerated copy of a diode fed from the 10 uA reference, with RB of the
       loads' own kind, so the gain goes as R_L/RB times a gate-source difference that
       tracks n Ut. Schematic gain 21.2 (ss_hot_bcs) to 33.5 (ff, 0 C, 3.6 V, wcs).
     - preamp_gain and preamp_range at every locked corner; the crossing runs in UMBIC sweeps
       outside CI.
   * - R12
     - medium
     - Code k started at k - 0.77 at tt and k - 0.94 at ff_cold. Cff (cmim) moved 10 % with
       the cap corner while the line's own capacitance did not.
     - Cff is now an rhigh strip of Rint's width over an N-well, the same capacitance as the
       line's, and the strobe is delayed by about 0.29 us in a delay cell.
     - Project row xfer at every corner, with 50, 250, 500 and 750 mV inputs, from the crossing
       that the conversion decks print; cff_lag at every corner.
   * - R13
     - medium
     - vos_mv took two values over 30 seeds, because meas keeps about seven digits and VINT
       near 1.65 V was read to 1 uV.
     - The offset deck reads the voltage across Cint and runs at abstol 1e-14.
     - `make test-offset` in CI: 0.3 mV added to the zero conversion reads back within 10 uV in
       either sign. `make offset-convergence`, outside CI: the zero conversion with every
       tolerance ten times tighter moves the figure by under 10 uV.
   * - R14
     - medium
     - With AVDD up and DVDD at 0 every mux gate conducted and 59 uA left the ISFET output.
     - A DVDD sense cell pulls every level shifter's inner node low while DVDD is below about
       0.5 V, so every switch is open whatever the shifter held before. The controller's
       outputs in simulation follow the dvdd pin, so unpowered logic reads 0.
     - Project rows pwrup_iin (current out of VIN while DVDD is 0, after power-up and after
       DVDD is lost in INT) and pwrup_code (the conversion after power-up), every corner.
   * - R15
     - medium
     - The 1024-count deck stopped at 1110 us, which covers codes up to about 19.
     - `make fullscale` runs 1024-count conversions at 0.9 and 1.0 V at ss_hot_bcs with a stop
       time from the code expected and the lowest VINT printed.
     - The full-scale run, recorded in UMBIC sweeps outside CI.
   * - R16
     - low
     - An ss_cold conversion at vsig 0.76032 V stopped with "timestep too small" at 63.5 us.
     - See the design notes. The converter as changed converts there and at four inputs
       around it; the numerical cause in the old circuit was not isolated.
     - Five adc64 runs at ss_cold, recorded in the design notes.

Review of the changed plan
--------------------------

The changes for R10 to R14 were written up as amendments to the plan and reviewed before the
circuits changed, by a reviewer who had no part in them and read only the specification, the
plan and the amendments. The review worked cases by hand and with single-device ngspice runs on
the kit's models. It found the faults below, and the design carries each fix.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 27 29

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C-2.1
     - high
     - Enlarging the StrongARM's input devices to 384 um2 puts 0.4 to 1.3 pF of gate against
       the 2 pF Coos, so only 0.6 to 0.8 of the preamp output reaches the latch, and the trip
       sd at the lowest gain is 0.08 to 0.11 mV.
     - No larger latch. A static pre-latch stage with small input capacitance follows Coos.
     - comp_trip_mc over 30 seeds; the latch-alone offset through the stage was 1.0 mV (sd,
       16 seeds).
   * - C-2.2
     - low
     - With a larger latch the preamp pole would rest on a gate capacitance that changes at
       every strobe.
     - The latch input stays small behind the pre-latch stage, and the preamp keeps its matched
       0.3 pF cmim on each output.
     - xfer rows, which include the preamp lag.
   * - C-3.1a
     - high
     - An N-well under a Cff strip tied to N leaks into the summing node: 53 pA at 85 C with the
       kit's deep N-well diode as a stand-in, about 1.15 mV of input, which auto-zero does not
       remove.
     - The strip is on N and the well on the branch node, which U feeds through the series
       resistor. The well's junction is netlisted with the deep N-well diode as a stand-in.
     - offset and offset_mc at every corner, with the well's diode in the netlist.
   * - C-3.1b
     - medium
     - A Cff branch much faster than the line makes codes 1 to 3 early.
     - The series resistor was swept with the well's capacitance on the branch node (5.5 MOhm
       kept). The largest lag or lead from the first strobe on is 0.04 to 0.12 count over seven
       corners.
     - cff_lag and xfer (with a 50 mV input among its four) at every corner.
   * - C-3.2
     - low
     - A short first inverter in the delay cell draws 7 uA on average, against 1.3 uA budgeted.
     - The first inverter has 2 um channels. The cell and the bias it shares draw 17.3 uA in a
       lone run at tt, of which about 3 uA is the cell's.
     - idd at tt.
   * - C-4.1
     - medium
     - The known-answer check would read the real offset too, and a difference of two runs
       cancels solver error common to both.
     - The check is a same-seed difference, and a rerun of the zero conversion with every
       tolerance ten times tighter must move the figure by under 10 uV.
     - `make test-offset` and `make offset-convergence`.
   * - C-5.1
     - medium
     - A weak 0.3 uA sink cannot overturn a state that the level shifter's cross-coupled PMOS
       already hold, so a DVDD lost after operation leaves the switches as they were.
     - A shared DVDD sense cell drives a strong pull-down on every shifter while DVDD is absent.
     - pwrup_iin, whose deck drops DVDD during INT, where S_in is closed.
   * - C-5.2
     - medium
     - The power-up deck could not put 0 V on the shifters' inputs, because the bridges drive
       a fixed 1.2 V.
     - The controller's outputs in simulation are scaled by the dvdd pin's voltage.
     - pwrup_iin.
   * - C-1.1
     - low
     - The amendment gave 10 uA and 70 mV for the preamp tail; the kit gives 13.5 uA and 92 mV.
     - Stated from simulation in the preamp sheet.
     - preamp_gain.

Review of the drawn core
------------------------

With the op-amp, the auto-zero switches and the preamp drawn and extracted, the converter was read
again as schematics, layout scripts, extracted netlists, benches and one conversion's waveforms,
and run outside CI on mismatch seeds CI never uses (70001 to 70030), at two crossings and on
1024-count conversions near codes 500 and 900. Every row held. The findings are about what the
figures hid and what the next steps need.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R17
     - medium
     - The residual offset (-0.200 mV at tt) was not the auto-zero's. S_CM opened half a clock
       before S_IN closed, and its charge stepped the floating U by about -15 mV, which Rint
       integrated for 0.5 us. The second float, S_IN opening to S_REF closing, was outside the
       figure.
     - Each hand-over happens at one rising edge, and each mux gate is closed by an interlocked
       RC driver only once the other two are open, 25 to 58 ns later over the corners. The gates
       are PMOS 3 um and NMOS 1.5 um. The offset bench also prints the zero error of the whole
       conversion through S_REF's closing. At tt the offset is -0.022 mV (ten seeds -0.026 to
       -0.022 mV) and the zero error 0.121 mV.
     - offset, offset_mc and the project row zero_err (within 0.5 mV) at every corner; inmux_bbm
       on the drawn mux.
   * - R18
     - medium
     - The decision bench stepped its overdrive 0.9 us before an ideal strobe on the latch, so
       the level shifter, the delay cell and the preamp's settling were left out.
     - The strobe comes from the controller's DVDD level through lvlup and the delay cell, and
       VINT moves at the DE slope with 1 mV of overdrive at the strobe. tdec_ns is timed from
       the strobe and tstep_ns from the input step (2.77 and 845 ns at tt, latch extracted).
     - comp_delay at every corner on the new bench.
   * - R19
     - low
     - At every DE strobe the delay cell kicked the shared bias line vbn by about 1 mV, and the
       op-amp's tail followed, so N rippled by about 350 uV and VINT was displaced at the strobe.
     - The op-amp takes its bias from its own branch of the bias cell (1 MOhm of rhigh into
       4 pF from the reference diode). N is flat in DE, and the crossing at tt moved by
       -0.14 count.
     - The conversion decks print N's mean in INT and DE against its AZ level and its DE ripple.
   * - R20
     - low
     - The op-amp's mirror dummies hung on o1, its pair straps were stacked rather than mirrored,
       vbn ran beside the preamp's inn, and both extractions held floating pieces.
     - R20_FIX
     - The op-amp's and the preamp's cell benches print the pair's capacitance asymmetry from
       the extracted netlist (gates, drains or outputs, gate to own drain, drain to tail or vbn
       to input), with a known-answer test of the script.
   * - R21
     - medium
     - Cint and CAZ were 100 um cmim plates, above the 5,625 um2 that MIM.g allows for one MIM,
       and no bottom plate carried its substrate capacitance.
     - Cint is eight and CAZ four 70.7 um units. Cint's bottom plate is on VINT, which the
       op-amp drives, and CAZ's on N, which the loop holds, so that X, which stores the offset,
       carries no substrate capacitance. Each carries an estimated bottom-plate load (360 and
       180 fF) until it is drawn.
     - Every converter row on the unit netlists.
   * - R22
     - medium
     - At ss_hot_bcs the trip level spread with sd 0.079 mV over seeds 70001 to 70010, 3 sigma
       0.24 mV against the 0.2 mV budget, because the preamp's gain is lowest there.
     - The latch's input pair is 96u/2u, four times the area, and its cross-coupled and
       precharge devices four times the area at the same W/L. Over seeds 1 to 10 at ss_hot_bcs
       with the latch extracted the trip level spans -0.188 to +0.136 mV at 3 sigma about the
       mean (sd 0.054 mV). The latch is drawn common-centroid.
     - The project row comp_trip_mc_bcs (3 sigma over ten seeds at ss_hot_bcs) and `make
       mismatch` at tt and ss_hot_bcs.
   * - R23
     - high
     - The sign-off took 426 core-minutes, about 3.5 hours on a 2-core machine against CI's two.
     - The model bench is split: model derives the parameters and runs the ramp, and agree runs
       the three transistor conversions, so INL and the planted Cff fault need no transistor
       conversion. AZ takes 32 clocks. CI prints the core-minutes it used.
     - CI's own line of core-minutes; ci-cpu in the pending list while it exceeds 200.
   * - R24
     - low
     - In the 1024-count mode the transfer near code 900 sat 0.2 to 0.3 count lower than near
       code 500, a gain error of about 0.05 % that no row sees.
     - The term is the input path: the ISFET's 10 kOhm source and S_IN's on-resistance sit in
       series with Rint in INT, against 1 kOhm and S_REF in DE, which is about -0.04 % of gain.
       The model already carries both paths and shows the same slope (at tt 500.3 mV reads 500
       with its crossing at -0.158 count on the model and -0.170 on the transistors, 900.3 mV
       reads 900 at -0.330 and -0.345 count). The integrator
       alone, timed ideally, adds about -0.01 % with an ideal line and with a single-pole op-amp
       alike.
     - `make fullscale`, which prints the model's code beside the transistors' at tt and
       ss_hot_bcs.

Review of the changed controller timing and input mux
-----------------------------------------------------

The hand-overs at one edge, the interlocked mux and the 32-clock auto-zero were written up as a
change to the plan and reviewed before the circuits changed, by a reviewer who had no part in
them and read only the specification, the plan and the change. The review worked its cases by
hand and with three small ngspice decks of kit devices.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R25
     - high
     - At the start of DE a Cff plate of plain cmim would dump all its charge onto N at once, so
       the lowest codes would trip early (read on an ideal line with Cff and no series
       resistor).
     - Already in the design: Cff reaches N through 5.5 MOhm of rhigh, so its charge arrives at
       the line's own rate (0.07 count at most at tt after a DE step).
     - cff_lag at every corner, code_low and code1024_low.
   * - R26
     - medium
     - Mux gates of PMOS 2 um and NMOS 1 um reach 6.6 kOhm at ss and 85 C, above the plan's
       5 kOhm.
     - PMOS 3 um and NMOS 1.5 um: 4.46 kOhm worst (ss_hot), 2.86 kOhm at tt.
     - The inmux cell bench prints the worst on-resistance from 0.5 to 2.9 V at every corner.
   * - R27
     - low
     - An RC delay spreads 2.5 to 1 over the corners, so a 60 ns ceiling leaves about 24 ns at
       bcs and 85 C, and nothing stops two closed switches if DVDD returns without RST_N.
     - Each gate's driver is a NAND of its own phase and the other two gates' drivers with an
       RC in its pull-down, so a switch closes only once the other two are open; both gates of
       a pair follow one node. The shortest break-before-make is 25.6 ns at ss_hot_bcs on the
       extraction (25.1 ns at ff, 3.6 V, 85 C, bcs, a crossing).
     - inmux_bbm (at least 20 ns) on the drawn mux at every corner; the cell bench also checks
       that a phase asked for while another gate is closed stays open.
   * - R28
     - low
     - DE now starts one close delay after its clock edge, so code k starts 0.03 to 0.06 count
       later, and the model would not know it.
     - The model takes the delay from a block deck at each corner (benches/model_mux.sp). The
       crossings stay centred (0.047 count at tt, 0.036 at ss_hot_bcs, -0.031 at ff_cold, vsig
       0.5 V), so the strobe was not moved.
     - xfer and model_agree at every corner.

Checked in the same review and found sound: the integration window stays N1 clocks in both modes;
the last INT strobe is decided before the hand-over; 32 clocks of AZ settle at ss_cold after
reset and after an over-range conversion (the offset bench moved by 0.07 uV at tt and 0.02 uV at
ss_cold against 64 clocks); RST_N in any phase opens the closed switch at once; kT/C on U and the
switches' noise are negligible against CAZ's.
