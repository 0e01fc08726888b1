UMBIC model parameter: the residual offset after auto-zero
* The integrator alone, its auto-zero switches released as the controller releases them. With U at
* VCM, the drift of the voltage across Cint over 64 us is the offset's. U then steps 250 mV up, and
* once the line has settled a second 64 us window gives the integration gain of this run.

.include $ROOT/spice/integrator.spice

.param vcm={vdd/2} vknown=0.25

vavdd avdd 0 {vdd}
ibias avdd ibias 10u
rbias avdd ibias 10meg
xbias ibias vbn vbo vb avdd 0 bias
vcmsource vcm_s 0 {vcm}
rcm vcm_s vcm 1k

* U through 3 kOhm, VCM through auto-zero and the zero window, then vknown above it from 72 us
vu us 0 pwl(0 {vcm} 72u {vcm} 72.005u {vcm+vknown})
ru us u 3k

* S_azn opens at 5 us and S_azx at 6 us, with 5 ns edges at AVDD
vazn azn 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
vaznb azn_b 0 pwl(0 0 5u 0 5.005u {vdd})
vazx azx 0 pwl(0 {vdd} 6u {vdd} 6.005u 0)
vazxb azx_b 0 pwl(0 0 6u 0 6.005u {vdd})

xint u vint vcm vbo azn azn_b azx azx_b avdd 0 integrator
xpre vint vcm preout preoutb vbn avdd 0 preamp

* meas keeps about seven digits, so it reads the few millivolts across Cint rather than VINT
.option method=gear reltol=1e-5 vntol=1e-7 abstol=1e-14
.control
save v(vint) v(xint.n) v(us) v(vcm_s)
tran 20n 145u
let across = v(vint) - v(xint.n)
meas tran zero_start find across at=7.5u
meas tran zero_end find across at=71.5u
meas tran known_start find across at=80u
meas tran known_end find across at=144u
let drift_zero_v = zero_end - zero_start
let drift_known_v = known_end - known_start
let input = v(us) - v(vcm_s)
meas tran vknown_v find input at=100u
echo "drift_zero_v = $&drift_zero_v"
echo "drift_known_v = $&drift_known_v"
echo "vknown_v = $&vknown_v"
.endc
.end
