UMBIC model parameter: the comparator's lag
* The comparator after its auto-zero, with no strobe, sees a 0.5 mV step of VINT through 1 kOhm. The
* pre-latch stage's differential output after the step goes to model_preamp_lag.txt, and the bench
* script takes the lag as the step response's mean delay, which is what a ramp through the trip
* point is delayed by.

.include $ROOT/spice/comparator.spice

vavdd avdd 0 {vdd}
ibias avdd ibias 10u
rbias avdd ibias 10meg
xbias ibias vbn vbo vb avdd 0 bias

vcm cmsrc 0 {vdd/2}
rcm cmsrc inn 1k
vint intsrc cmsrc pwl(0 0 10u 0 10.005u 0.5m)
rint intsrc inp 1k

* S_oos opens at 8 us, and the latch stays in reset
voos oos 0 pwl(0 {vdd} 8u {vdd} 8.005u 0)
voosb oos_b 0 pwl(0 0 8u 0 8.005u {vdd})
vclk clk 0 0

xcmp inp inn vbn vb oos oos_b clk q avdd 0 comparator
xdn q qd dvdd 0 lvldn
vdvdd dvdd 0 {dvdd}
cload qd 0 20f

.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8
.control
* The stop time is off the 2 ns grid by half a step. Stopping on the grid failed with "timestep
* too small" at the stop time itself, at 16 us at ss_hot_bcs and at 16.25 us at ss_hot_bcs and
* ff_cold, where the step had fallen to 2.5e-21 s.
tran 2n 16.251u 0 2n
linearize v(xcmp.xlat.gn) v(xcmp.xlat.gp)
let diff = v(xcmp.xlat.gn) - v(xcmp.xlat.gp)
let after = time - 10u
wrdata model_preamp_lag.txt after diff
meas tran base find diff at=9.9u
meas tran final find diff at=15.9u
let gain = (final - base) / 0.5m
echo "pre_latch_gain = $&gain"
.endc
.end
