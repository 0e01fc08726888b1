UMBIC residual offset after auto-zero
* Two conversions. The first integrates VIN = VCM for 64 counts after one auto-zero, and its
* VINT drift is the offset. The second integrates a known 0.25 V and gives the integration gain
* G of this run, so the drift is referred to the input.

.include $ROOT/benches/converter.spice

* VCM for the first conversion and VCM + vknown from 140 us on, while the mux is on VREFN or VCM
.param vknown=0.25
.param vsig=0 long_mode=0 vstep={vknown} tstep=140u

* The drift at 2 mV of offset is only 85 uV, and 0.1 uV of it is 94 fA into Cint over the
* window, so the absolute tolerances are tight. reltol=1e-4 moved the figure at tt by 0.5 uV from
* reltol=1e-5 (-0.200325 against -0.199846 mV) in half the time. tighten=1 divides all three by
* ten, for the check that the figure has converged.
.param tighten=0
.csparam tighten={tighten}
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-14
.control
if tighten > 0
  option reltol=1e-5 vntol=1e-8 abstol=1e-15
end
save v(xdut.vint) v(xdut.xint.n) v(xdut.s_cm) v(xdut.s_in) v(xdut.azn_h) v(xdut.azx_h) v(xdut.oos_h)
+ v(dvdd) v(avdd) v(drive) v(vcm_s)
tran 20n 270u

* phase edges from the controller (DVDD) and the level shifters (AVDD)
let cm_rel = v(xdut.s_cm) - v(dvdd) / 2
let in_rel = v(xdut.s_in) - v(dvdd) / 2
let azn_rel = v(xdut.azn_h) - v(avdd) / 2
let azx_rel = v(xdut.azx_h) - v(avdd) / 2
let oos_rel = v(xdut.oos_h) - v(avdd) / 2

* a failed measure keeps its old value, so start from none
let t_leave1 = 0
let t_end1 = 0
let t_leave2 = 0
let t_end2 = 0
let t_azn = 0
let t_azx = 0
let t_oos = 0
meas tran t_leave1 when cm_rel=0 fall=1
meas tran t_end1 when in_rel=0 fall=1
meas tran t_leave2 when cm_rel=0 fall=2
meas tran t_end2 when in_rel=0 fall=2
meas tran t_azn when azn_rel=0 fall=1
meas tran t_azx when azx_rel=0 fall=1
meas tran t_oos when oos_rel=0 fall=1
if t_end2 = 0
  echo "error: the second integration did not end"
  quit 1
end
if t_oos = 0
  echo "error: no auto-zero release seen"
  quit 1
end

* The voltage across Cint, 20 ns before the mux leaves VCM and before INT ends, so at the same
* clock phase. meas keeps about seven digits, so it reads this small difference rather than VINT
* itself, which near 1.65 V would resolve only 1 uV of drift.
let across = v(xdut.vint) - v(xdut.xint.n)
meas tran v_start1 find across at=t_leave1-20n
meas tran v_end1 find across at=t_end1-20n
meas tran v_start2 find across at=t_leave2-20n
meas tran v_end2 find across at=t_end2-20n
let input_wave = v(drive) - v(vcm_s)
meas tran input2 find input_wave at=t_end2-20n
let drift_zero = v_end1 - v_start1
let drift_known = v_end2 - v_start2
let gain = (drift_zero - drift_known) / input2
let vos_mv = -drift_zero / gain * 1e3
let drift_uv = drift_zero * 1e6

let azn_off_us = t_azn * 1e6
let azx_off_us = t_azx * 1e6
let oos_off_us = t_oos * 1e6
let release_order = (t_azn lt t_azx) * (t_azx lt t_oos)
echo "azn_off_us = $&azn_off_us"
echo "azx_off_us = $&azx_off_us"
echo "oos_off_us = $&oos_off_us"
echo "release_in_order = $&release_order"
echo "gain = $&gain"
echo "drift_uv = $&drift_uv"
echo "vos_mv = $&vos_mv"
.endc
.end
