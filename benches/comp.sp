UMBIC comparator decision time and trip point after auto-zero

.include $ROOT/spice/comparator.spice

* supplies and bias
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
IREF avdd ibias 10u
RREF avdd ibias 10meg
XBIAS ibias vbn vbo vb avdd 0 bias

* VCM and the integrator stand-in, each through 1 kOhm
* Relative to VCM, VINT sits at +8 mV (op-amp offset) through AZ, overloads 1 V low,
* returns to 1 mV above and then 1 mV below its start level, and last ramps from
* 1.5 mV below to 1.5 mV above it at 20 uV per strobe for the trip point.
VCM cmsrc 0 {vdd/2}
RCM cmsrc inn 1k
VINT intsrc cmsrc PWL(0 8m 21.6u 8m 21.605u -992m 22.6u -992m 22.605u 9m
+ 23.6u 9m 23.605u 7m 25.6u 7m 25.605u 6.5m 175.6u 9.5m)
RINT intsrc inp 1k

* strobe half a clock after each counting edge
VCLK clk 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)

* S_oos opens in the middle of a reset half, after 20 us of AZ
VOOS oos 0 PWL(0 {vdd} 20.25u {vdd} 20.255u 0)
VOOSB oos_b 0 PWL(0 0 20.25u 0 20.255u {vdd})

XCOMP inp inn vbn vb oos oos_b clk q avdd 0 comparator

* next stage and the controller input behind it
XDN q qd dvdd 0 lvldn
CLOAD qd 0 20f

.option method=gear reltol=1e-4

* The SR hold has a metastable operating point with both strobe outputs precharged,
* so it is started with q low.
.ic v(q)=0 v(xcomp.xlat.qb)={vdd}

* The largest step is 10 ns, not the 1 ns print step: the step control still resolves the strobe
* edges, and at tt the four figures came out the same as with 1 ns, in less than half the time.
.control
save v(clk) v(qd) v(intsrc) v(cmsrc) v(avdd) v(dvdd)
tran 1n 176u 0 10n

* the trip point is read at the source, since the strobe edge kicks the 1 kOhm node
let vsrc = v(intsrc) - v(cmsrc)

let vhalf = v(avdd)[0]/2
let dhalf = v(dvdd)[0]/2

* every measure starts at -1 so that one that fails is caught
let vaz = -1
let qbefore_rise = -1
let qbefore_fall = -1
let qbefore_ramp = -1
let tclk_rise = -1
let tq_rise = -1
let tclk_fall = -1
let tq_fall = -1
let tflip = -1
let tstrobe = -1
let vflip = -1

meas tran vaz find vsrc at=20.2u
meas tran qbefore_rise find v(qd) at=23.45u
meas tran qbefore_fall find v(qd) at=24.45u
meas tran qbefore_ramp find v(qd) at=26.45u

* +1 mV after the overload, then -1 mV
meas tran tclk_rise when v(clk)=$&vhalf rise=1 td=23.4u
meas tran tq_rise when v(qd)=$&dhalf rise=1 td=23.4u
meas tran tclk_fall when v(clk)=$&vhalf rise=1 td=24.4u
meas tran tq_fall when v(qd)=$&dhalf fall=1 td=24.4u

* trip point: the strobe that first returns q high on the ramp
meas tran tflip when v(qd)=$&dhalf rise=1 td=26.4u
let tsearch = tflip - 1u
meas tran tstrobe when v(clk)=$&vhalf rise=1 td=$&tsearch
meas tran vflip find vsrc at=$&tstrobe

if vaz < 0 or tclk_rise < 0 or tq_rise < 0 or tclk_fall < 0 or tq_fall < 0
  echo "comp: a decision measure failed"
  quit 1
end
if tflip < 0 or tstrobe < 0 or vflip < -0.5
  echo "comp: q never flipped on the ramp"
  quit 1
end
if qbefore_rise > dhalf or qbefore_fall < dhalf or qbefore_ramp > dhalf
  echo "comp: an opposite decision was missed"
  quit 1
end

let tdec_rise = (tq_rise - tclk_rise)*1e9
let tdec_fall = (tq_fall - tclk_fall)*1e9
let tdec = max(tdec_rise, tdec_fall)
let trip = (vflip - vaz)*1e3
echo "tdec_ns = $&tdec"
echo "tdec_rise_ns = $&tdec_rise"
echo "tdec_fall_ns = $&tdec_fall"
echo "trip_mv = $&trip"
quit 0
.endc

.end
