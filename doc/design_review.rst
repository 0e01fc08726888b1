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
