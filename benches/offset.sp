UMBIC residual offset after auto-zero
* Two conversions. The first integrates VIN = VCM for 64 counts after one auto-zero, and its
* VINT drift is the offset. In the second a known pulse of 0.25 V for 40 us, well inside INT,
* gives the integration gain G of this run, so the drift is referred to the input. That INT
* ends on VCM again and always runs DE, so it also gives the zero error of the whole conversion.

.include $ROOT/benches/converter.spice

* The pulse sits inside the second INT whether or not the first conversion ran its DE clock
.param vknown=0.25
.param vsig=0 long_mode=0 vstep={vknown} tstep=134u tback=174u
.csparam pulse_on={tstep} pulse_off={tback}

* Reference for the known integration: a copy of Rint and Cff into a node held at VCM, fed with
* the pulse and with VREFN from the moment U reaches it, so it carries the line's own lag
bref uref 0 v = v(vcm_s)
+ + (v(xdut.u) < v(vcm_s) - 0.512 ? v(vrefn_s) - v(vcm_s) : v(drive) - v(vcm_s) - {vsig})
xrintref uref nref 0 rint
xcffref uref nref 0 cff
vhold nref vcm_s 0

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
+ v(xdut.u) v(vrefn_s) v(dvdd) v(avdd) v(drive) v(vcm_s) i(vhold)

* the second INT ends near 195.5 us, or a clock sooner if the first conversion skipped DE
tran 20n 196.3u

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

* Every reading is 20 ns before a falling edge, so at one clock phase, and the ones that end
* an INT come before its last clock's strobe, which kicks the bias of the op-amp and moves the
* charge across Cint by several uV until it has passed. meas keeps about seven digits, so it
* reads the few mV across Cint rather than VINT itself, which near 1.65 V would resolve only
* 1 uV of drift.
let across = v(xdut.vint) - v(xdut.xint.n)
let t_start1 = t_leave1 - 520n
let t_stop1 = t_end1 - 520n
let t_start2 = t_leave2 - 520n
let t_stop2 = t_end2 - 520n
let t_after2 = t_end2 + 480n
meas tran v_start1 find across at=t_start1
meas tran v_stop1 find across at=t_stop1
meas tran v_start2 find across at=t_start2
meas tran v_stop2 find across at=t_stop2
meas tran v_after2 find across at=t_after2

* The pulse must lie inside the second window, with the line settled before the window ends
if pulse_on < t_start2 + 1u | pulse_off > t_stop2 - 10u
  echo "error: the known pulse is not inside the second INT"
  quit 1
end

* G is the drift per volt of the mean input over the 64-count window
let input_wave = v(drive) - v(vcm_s)
let area1 = 0
let area2 = 0
meas tran area1 integ input_wave from=t_start1 to=t_stop1
meas tran area2 integ input_wave from=t_start2 to=t_stop2
if area2 - area1 < 5e-6
  echo "error: no known pulse in the second window"
  quit 1
end
let window = t_stop2 - t_start2
let drift_zero = v_stop1 - v_start1
let drift_known = v_stop2 - v_start2
let gain = (drift_zero - drift_known) / ((area2 - area1) / window)
let vos_mv = -drift_zero / gain * 1e3
let drift_uv = drift_zero * 1e6

* Zero error: the second conversion's drift from before the mux leaves VCM to half a clock after
* S_REF has closed, less what the reference line carried over the same span (the pulse and VREFN),
* which the pulse converts to drift, over G
let q_ref = integ(i(vhold))
meas tran q_start2 find q_ref at=t_start2
meas tran q_stop2 find q_ref at=t_stop2
meas tran q_after2 find q_ref at=t_after2
meas tran q_start1 find q_ref at=t_start1
meas tran q_stop1 find q_ref at=t_stop1
let per_charge = (drift_known - drift_zero) / ((q_stop2 - q_start2) - (q_stop1 - q_start1))
let drift_whole = (v_after2 - v_start2) - per_charge * (q_after2 - q_start2)
let zero_err_mv = -drift_whole / gain * 1e3

* U must have reached VREFN by the last reading, or the reference never switched
meas tran u_after find v(xdut.u) at=t_after2
meas tran vrefn_after find v(vrefn_s) at=t_after2
if abs(u_after - vrefn_after) > 0.01
  echo "error: U is not at VREFN half a clock after the second INT"
  quit 1
end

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
echo "zero_err_mv = $&zero_err_mv"
.endc
.end
