UMBIC sweeps outside CI
=======================

Some runs are too long for CI, so they are make targets, and this page records what they printed.
Every figure here is from simulation with the op-amp, the auto-zero switches and the preamp
extracted from their layouts (capacitance only) and every other block a schematic with estimated
wire loads, the same netlists that CI simulates. The tables are printed by
scripts/sweep_table.tcl from the values.csv that each `signoff sim` leaves in its spec folder.

Crossings of the ranges
-----------------------

The locked corners pair slow devices with slow passives and fast devices with fast passives,
except ss_hot_bcs. `make crossings` runs each block's shortest bench at the other combinations
(sweeps/crossings.toml, which adds twelve corners to the project configuration). Every corner's
DVDD follows its AVDD end: 1.08 V at 3.0 V and 1.32 V at 3.6 V. The names give process,
temperature, AVDD and passives.

The op-amp, preamp and lag benches ran at all twelve crossings. Every row holds, so no block
was mended and no crossing became a row of its own. Units are dB, degrees, counts and V/V.

==============  ==========  ========  =====  =======  ===========  ============
corner          opamp_gain  opamp_pm  az_pm  cff_lag  preamp_gain  preamp_range
==============  ==========  ========  =====  =======  ===========  ============
ss_0c_3v6_wcs   106.2       106.9     64.91  0.1209   32.76        32.15
ss_85c_3v6_wcs  105.6       100.5     63.72  0.1002   27.34        26.99
ss_0c_3v0_bcs   105.2       96.91     61.6   0.05478  25.67        25.28
ss_0c_3v6_bcs   106.2       97.39     58.63  0.07206  26.44        26.06
ss_85c_3v6_bcs  105.6       92.52     58.14  0.05953  21.82        21.61
ff_0c_3v0_wcs   105.1       107.6     65.94  0.09216  32.23        31.37
ff_0c_3v6_wcs   106         108.4     64.12  0.1209   33.46        32.77
ff_85c_3v0_wcs  104.3       101.1     64.74  0.07352  26.83        26.14
ff_85c_3v6_wcs  105.1       101.7     62.55  0.1002   27.96        27.56
ff_0c_3v0_bcs   105.1       97.93     59.55  0.05478  26.32        25.88
ff_85c_3v0_bcs  104.3       93.01     59.07  0.04352  21.77        21.52
ff_85c_3v6_bcs  105.1       93.36     56.78  0.05953  22.44        22.2
==============  ==========  ========  =====  =======  ===========  ============

The comparator, trip and converter benches ran where the supply matters most for each pairing
of device and passive corner at each temperature end. The comparator's delay is in ns and its trip
level in mV.

==============  ==========  ==========
corner          comp_delay  comp_trip
==============  ==========  ==========
ss_0c_3v0_bcs   2.09        -0.0007568
ff_0c_3v6_wcs   1.12        -0.01704
ff_85c_3v0_wcs  1.75        -0.01016
ff_85c_3v0_bcs  1.74        -0.004351
==============  ==========  ==========

The converter ran one 64-count conversion of VCM + 0.5 V and the power-up deck at the same four
crossings. The codes are in counts against the unrounded ideal, the current in uA and the current
out of VIN with DVDD at 0 in nA.

==============  ====  =====  =========  ==========  =======
corner          code  idd    pwrup_iin  pwrup_code  xfer
==============  ====  =====  =========  ==========  =======
ss_0c_3v0_bcs   0.25  142.7  2.19e-6    0.25        0.1161
ff_0c_3v6_wcs   0.25  140.6  2.59e-6    0.25        0.06784
ff_85c_3v0_wcs  0.25  140.9  0.0009212  0.25        0.1799
ff_85c_3v0_bcs  0.25  148.2  0.0009213  0.25        0.1697
==============  ====  =====  =========  ==========  =======

The lowest VINT after auto-zero in these conversions was 1.46 V (ff_85c_3v0_bcs), far above the
op-amp's floor near 0.25 V, since a 64-count conversion swings VINT by a sixteenth of the 1024-count
one.

These tables come from commit 98b8297 (`make crossings`), except the comparator's, which came from
0938f89. The two commits differ only in the conversion decks' window for the lowest VINT.

Limits for reference: opamp_gain at least 72 dB, opamp_pm at least 55 degrees, az_pm at least
45 degrees, cff_lag at most 0.45 count, preamp_gain 20 to 35, preamp_range at least 20,
comp_delay at most 100 ns, comp_trip within 0.2 mV, code at most 2 counts, xfer within 0.3
count, pwrup_iin at most 10 nA, pwrup_code at most 2 counts. The preamp's gain at ff, 0 C,
3.6 V with wcs passives, which read 34.3 before its tail was changed, is in the row ff_0c_3v6_wcs.

Near full scale in the 1024-count mode
--------------------------------------

`make fullscale` converts VCM + 0.9 V and VCM + 1.0 V in the 1024-count mode at ss_hot_bcs (ss,
3.0 V, 85 C, bcs passives), where RC is smallest and VINT swings furthest. The deck's stop time
follows the code expected, and it prints the lowest VINT of the conversion.

Both conversions finished on the tree of commit df0946a, whose drawn cells enter with their
parallel fingers merged (the conversion deck is unchanged since commit 64eed47), with two at a
time (`signoff sim sweeps/fullscale.toml fullscale --corner ss_hot_bcs --at vsig=0.9,1.0 -j 2`).
They took 120 and 128 minutes, beside the clean-clone CI runs of commits df0946a and d6fbe8c.

=====  ====  =====  ===========  =================  ===================
vsig   Code  Ideal  Lowest VINT  Below VCM (1.5 V)  Crossing (xfer_cnt)
=====  ====  =====  ===========  =================  ===================
0.9 V  900   900    0.462 V      1.038 V            -0.41 count
1.0 V  1000  1000   0.346 V      1.154 V            -0.49 count
=====  ====  =====  ===========  =================  ===================

Both codes are exact. The lowest VINT at 1.0 V sits 0.25 V above the op-amp's floor at this
corner, 0.096 V above AVSS (model_vint_floor_v of the model bench at ss_hot_bcs in the
clean-clone CI run of commit d6fbe8c), so the integrator does not saturate near full scale.
With the bcs passives RC is 0.89 ms here (Rint 16.4 MOhm, Cint 54.1 pF, from the same model
bench), against about 1.5 ms at tt, so VINT swings 1.15 V below VCM at 1.0 V. The
specification's 1.0 V swing is stated at typical, where the swing is about 0.7 V.

The comparator's input crossed 0.41 and 0.49 count ahead of the centred place, where the 64-count
conversions at this corner cross 0.16 to 0.22 count behind it (row xfer). Near full scale in the
1024-count mode the transfer therefore sits about 0.6 count lower than in the 64-count mode at
this corner, a gain difference of about 0.06 %. An end-point INL takes it out. The model does not
show it, because its parameters come from block decks and it is checked against the transistors
only in the 64-count mode. Its cause was not traced then.

The target now converts at tt and ss_hot_bcs, on transistors and on the model with the corner's
parameters beside them (`make fullscale`; its inputs and corners can be narrowed with
FULLSCALE_VSIG and FULLSCALE_CORNERS). On the tree of commit d5b4241, with the five drawn cells
extracted, the hand-overs at one edge and the mux's close delay in the model, it ran at tt near
codes 500 and 900 (`make fullscale FULLSCALE_CORNERS=tt FULLSCALE_VSIG=0.5003,0.9003`, beside
other runs):

=========  ==========  ========  =================  ==========  =================
vsig       Transistor  Crossing  Lowest VINT        Model       Model's crossing
=========  ==========  ========  =================  ==========  =================
0.5003 V   500         -0.170    1.310 V            500         -0.158
0.9003 V   900         -0.345    1.037 V            900         -0.330
=========  ==========  ========  =================  ==========  =================

The model reads the transistors' codes, and it shows the transfer's fall from code 500 to code 900
(0.17 count against the transistors' 0.18), and its crossings sit within 0.015 count of theirs,
which comes from the input path: the ISFET's 10 kOhm and S_IN's on-resistance in series with Rint
in INT, against 1 kOhm and S_REF's in DE, about 0.04 % of gain (UMBIC design notes, section
Model). The run at ss_hot_bcs was not made on this tree.

Earlier attempts, none of which finished:

- On commit 98b8297, with the bench's limit of 90 minutes, beside the 100-seed mismatch runs:
  cut off when the machine was restarted, after 57 minutes of a core in 66 minutes.
- On commit 1fc896c, 90 minutes, beside the mismatch runs and the model bench: both conversions
  had used about 70 minutes of a core when the limit stopped them.
- With a limit of 200 minutes (commit 3d6e47e), started at low priority beside the clean-clone CI
  run: after 70 minutes it had had 5 minutes of a core, and it was stopped to leave the cores to
  CI.
- With the same limit on commit 64eed47, at normal priority, beside the clean-clone CI run of
  commit 96010f2 and the 100-seed offset run: both conversions had used about 145 minutes of a
  core each when the 200-minute limit stopped them.
- On commit 8fdd2c4, with every finger of the drawn cells simulated apart, alone on the machine:
  stopped by hand after 20 minutes, to be started again on the merged netlists.

Mismatch, 100 seeds
-------------------

`make mismatch` runs the offset and trip benches at tt and ss_hot_bcs over fixed seeds 1 to 100.
CI keeps its own samples (10 for the offset and 30 for the trip level at tt, and 10 for the trip
level at ss_hot_bcs).

Residual offset (offset bench, vos_mv, row offset_mc): all 100 seeds finished on commit 96010f2,
whose offset bench runs at reltol 1e-4, with eight seeds at a time (`signoff sim
signoff/umbic.toml offset --corner tt --samples 100 -j 8`, the first half of `make mismatch`),
beside the last 11 minutes of the clean-clone CI run of that commit and the last hour of the
full-scale run, with the op-amp, the switches and the preamp extracted:

=========  ====  =======  =======  ========  =======  =======
row        unit  samples  least    greatest  mean     sd
=========  ====  =======  =======  ========  =======  =======
offset_mc  mV    100      -0.2041  -0.1959   -0.1988  0.00184
=========  ====  =======  =======  ========  =======  =======

(mV; the limit is 2 mV either way, the stretch goal 0.5 mV.) Every seed is within both. The
residual offset is almost all systematic, about -0.2 mV at every seed, and mismatch moves it by a
few microvolts only, as expected once the op-amp's and the preamp's own offsets are stored; the
seeds do not say which switch or charge sets the systematic part. An earlier run on commit 1fc896c,
at reltol 1e-5, stopped after seed 24; its 24 seeds read -0.2037 to -0.1961 mV. The table was made by
`tclsh scripts/sweep_table.tcl samples values.csv offset_mc` on the run's values.csv.

Comparator trip level (trip bench, trip_mv, row comp_trip_mc): all 100 seeds finished, on commit
1fc896c with two seeds at a time (`signoff sim signoff/umbic.toml trip --corner tt --samples 100
-j 2`, the second half of `make mismatch`), with the preamp extracted:

============  ====  =======  =======  ========  =========  ======
row           unit  samples  least    greatest  mean       sd
============  ====  =======  =======  ========  =========  ======
comp_trip_mc  mV    100      -0.1366  0.111     -0.007289  0.0564
============  ====  =======  =======  ========  =========  ======

Every seed is within the 0.2 mV limit; the worst is seed 15, the same seed that is worst among
CI's thirty. The table was made by `tclsh scripts/sweep_table.tcl samples values.csv
comp_trip_mc` on that run's values.

With the larger latch pair, the latch and the mux drawn and the hand-overs at one edge, the trip
level ran again over seeds 1 to 100 at tt and at ss_hot_bcs, where the preamp's gain is lowest
(`make mismatch MISMATCH_BENCHES=trip MISMATCH_JOBS=2`, on the tree of commit d5b4241 with the
op-amp, the switches, the preamp, the mux and the latch extracted, beside other runs):

==========  ====  =======  =======  ========  =======  ======  =====================
corner      unit  samples  least    greatest  mean     sd      mean - 3 sd, + 3 sd
==========  ====  =======  =======  ========  =======  ======  =====================
tt          mV    100      -0.1204  0.1273    -0.0118  0.0414  -0.136, +0.112
ss_hot_bcs  mV    100      -0.1796  0.1982    -0.0097  0.0630  -0.199, +0.179
==========  ====  =======  =======  ========  =======  ======  =====================

Every seed is within the 0.2 mV limit at both corners, and so is three standard deviations about
the mean, which the row comp_trip_mc_bcs holds over CI's ten seeds. At ss_hot_bcs the margin is
thin: the worst seed reads 0.198 mV and the lower 3-sigma bound -0.199 mV. The sd there fell from
0.079 mV (seeds 70001 to 70010, before the latch grew) to 0.063 mV; the pre-latch pair is now the
largest share of what is left (UMBIC design notes, section Comparator). The offset half of `make
mismatch` was not run on this tree.

doc/offset_hist.png and doc/trip_hist.png are the earlier samples, drawn by doc/plots.py from each
run's values.csv (`make plots`; the offset histogram was redrawn alone, with the command of that
target, from the 100-seed run above).

Offset convergence
------------------

`make offset-convergence` reran the zero conversion of the offset bench at tt with reltol 1e-6,
vntol 1e-8 and abstol 1e-15, ten times tighter than the deck's own. The figure moved by 0.77 uV
(from -0.19983 mV), against the 10 uV that the check allows. The same run read 0.3 mV added to
the zero conversion back as +0.30012 mV and 0.3 mV taken as -0.29938 mV. This ran on the commit
that added the check; the tight run took 22 minutes on a loaded machine.
