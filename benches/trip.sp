UMBIC comparator trip level against VINT0
* Integrator and comparator after one auto-zero. VINT is walked below VINT0 and then slowly
* back up through it, with a strobe every microsecond, and the trip level is VINT at the first
* strobe that reads 1, less VINT0. The op-amp's offset is stored with the preamp's, so a
* mismatch run shows whether both are cancelled.

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/comparator.spice

.param vcm={vdd/2} tstep=100m tslow=12m

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* VCM through 1 kOhm
vcmsource vcm_s 0 {vcm}
rcm vcm_s vcm 1k

* bias input, 10 uA from AVDD with 10 MOhm across
ibias avdd ibias 10u
rbias avdd ibias 10meg
xbias ibias vbn vbo vb avdd 0 bias

* U as the mux would drive it: VCM through AZ, 100 mV above for 6 us, so that VINT falls about
* 0.4 mV (0.28 to 0.7 mV over the corners), then 12 mV below, so that VINT climbs back through
* VINT0 at 8 uV per strobe at tt and at most 14 uV at any corner
vu us 0 pwl(0 {vcm} 9u {vcm} 9.005u {vcm+tstep} 15u {vcm+tstep} 15.005u {vcm-tslow})
ru us u 3k

* Auto-zero phases at AVDD with 5 ns edges: S_azn opens at 6 us, S_azx at 7, S_oos at 8. The
* operating point is the settled auto-zero state, so a few microseconds of it are enough.
vazn azn 0 pwl(0 {vdd} 6u {vdd} 6.005u 0)
vaznb azn_b 0 pwl(0 0 6u 0 6.005u {vdd})
vazx azx 0 pwl(0 {vdd} 7u {vdd} 7.005u 0)
vazxb azx_b 0 pwl(0 0 7u 0 7.005u {vdd})
voos oos 0 pwl(0 {vdd} 8u {vdd} 8.005u 0)
voosb oos_b 0 pwl(0 0 8u 0 8.005u {vdd})

* strobe every microsecond from 9.5 us, high for half a clock
vstrobe strobe 0 pulse(0 {vdd} 9.5u 5n 5n 495n 1u)

xint u vint vcm vbo azn azn_b azx azx_b avdd 0 integrator
xcmp vint vcm vbn vb oos oos_b strobe latched avdd 0 comparator
xdown latched decision dvdd 0 lvldn
cdecision decision 0 20f

* the decision once the slow ramp runs, to end the run at the trip
bramp ramp_decision 0 v = time > 15.5u ? v(decision) : 0

* reltol 1e-5 gave the same trip level at tt to 2 nV and took twice as long
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13
.control
save v(vint) v(vcm_s) v(decision) v(dvdd) v(ramp_decision)
stop when v(ramp_decision) > 1.0
tran 20n 145u

* VINT against the VCM source, so that meas's seven digits resolve well under 1 uV
let vrel = v(vint) - v(vcm_s)
meas tran vint0 find vrel at=8.98u

* a failed measure keeps its old value, so start from none
let t_trip = 0
let decision_rel = v(decision) - v(dvdd) / 2
meas tran before_ramp find decision_rel at=15.4u
if before_ramp > 0
  echo "error: the comparator read 1 before the slow ramp, so the trip level lies below the ramp's start"
  quit 1
end
meas tran t_trip when decision_rel=0 rise=1 from=15.5u
if t_trip = 0
  echo "error: the comparator did not trip"
  quit 1
end

* the strobe that made the decision, and the step between strobes
let t_strobe = floor((t_trip - 0.5u) * 1e6) * 1e-6 + 0.5u
meas tran vint_strobe find vrel at=t_strobe
meas tran vint_before find vrel at=t_strobe-1u
let step_uv = (vint_strobe - vint_before) * 1e6
let trip_mv = (vint_strobe - vint0) * 1e3 - step_uv / 2e3
echo "step_uv = $&step_uv"
echo "trip_mv = $&trip_mv"
.endc
.end
