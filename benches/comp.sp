UMBIC comparator decision time and trip point after auto-zero

.include $ROOT/spice/comparator.spice

* supplies and bias, and the DVDD sense that enables the level shifter
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
IREF avdd ibias 10u
RREF avdd ibias 10meg
XBIAS ibias vbn vbo vb avdd 0 bias
XSENSE dvdd off vbn avdd 0 dvdd_sense
CWOFF off 0 15f

* VCM and the integrator stand-in, each through 1 kOhm. Relative to VCM, VINT sits at +8 mV
* (op-amp offset) through AZ and overloads 1 V low. Then, as in DE, it moves up at the DE slope
* of 0.683 mV/us, stepping at the rising edges of 23 and 24 us so that it stands 1 mV above and
* then 1 mV below its AZ level at the strobes that follow. Last it ramps from 1.5 mV below to
* 1.5 mV above that level at 20 uV per strobe for the trip point.
VCM cmsrc 0 {vdd/2}
RCM cmsrc inn 1k
VINT intsrc cmsrc PWL(0 8m 21.6u 8m 21.605u -992m 22.6u -992m 22.605u 7m 23u 7m 23.005u 8.426m
+ 24u 9.109m 24.005u 6.426m 25u 7.109m 25.005u 6.5m 25.6u 6.5m 175.6u 9.5m)
RINT intsrc inp 1k

* The controller's strobe at DVDD with the bridges' 1 ns edges, high in the low half of each
* clock, through its level shifter and the delay cell to the latch, as in the converter
VSTB strobe 0 PULSE(0 {dvdd} 0.5u 1n 1n 499n 1u)
XUP strobe strobe_h strobe_hb off dvdd avdd 0 lvlup
XDLY strobe_h clk vbn avdd 0 delay
CWSTB clk 0 15f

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

* The largest step is 5 ns, not the 1 ns print step: the step control still resolves the strobe
* edges, and at tt 5 ns and 2 ns gave the same figures. With 10 ns the run stopped on "timestep
* too small" at the delay cell's sink node.
.control
save v(clk) v(qd) v(intsrc) v(cmsrc) v(avdd) v(dvdd)
tran 1n 176u 0 5n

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
let vod_rise = -1
let vod_fall = 1

meas tran vaz find vsrc at=20.2u
meas tran qbefore_rise find v(qd) at=23.6u
meas tran qbefore_fall find v(qd) at=24.6u
meas tran qbefore_ramp find v(qd) at=26.6u

* 1 mV above the AZ level at the strobe after the 23 us edge, then 1 mV below after the 24 us edge
meas tran tclk_rise when v(clk)=$&vhalf rise=1 td=23.5u
meas tran tq_rise when v(qd)=$&dhalf rise=1 td=23.5u
meas tran tclk_fall when v(clk)=$&vhalf rise=1 td=24.5u
meas tran tq_fall when v(qd)=$&dhalf fall=1 td=24.5u
meas tran vod_rise find vsrc at=$&tclk_rise
meas tran vod_fall find vsrc at=$&tclk_fall

* trip point: the strobe that first returns q high on the ramp
meas tran tflip when v(qd)=$&dhalf rise=1 td=26.5u
let tsearch = tflip - 1u
meas tran tstrobe when v(clk)=$&vhalf rise=1 td=$&tsearch
meas tran vflip find vsrc at=$&tstrobe

if vaz < 0 or tclk_rise < 0 or tq_rise < 0 or tclk_fall < 0 or tq_fall < 0
  echo "comp: a decision measure failed"
  quit 1
end
if tclk_rise > 24u or tclk_fall > 25u or tq_rise > 24u or tq_fall > 25u
  echo "comp: a decision came after its clock"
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
let tstep_rise = (tq_rise - 23u)*1e9
let tstep_fall = (tq_fall - 24u)*1e9
let tstep = max(tstep_rise, tstep_fall)
let od_rise = (vod_rise - vaz)*1e3
let od_fall = (vod_fall - vaz)*1e3
let trip = (vflip - vaz)*1e3
echo "tdec_ns = $&tdec"
echo "tdec_rise_ns = $&tdec_rise"
echo "tdec_fall_ns = $&tdec_fall"
echo "tstep_ns = $&tstep"
echo "tstep_rise_ns = $&tstep_rise"
echo "tstep_fall_ns = $&tstep_fall"
echo "overdrive_rise_mv = $&od_rise"
echo "overdrive_fall_mv = $&od_fall"
echo "trip_mv = $&trip"
quit 0
.endc

.end
