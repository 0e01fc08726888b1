UMBIC comparator decision time and trip point after auto-zero

.include $ROOT/spice/comparator.spice

* supplies and bias, and the DVDD sense that enables the level shifter
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
IREF avdd ibias 10u
RREF avdd ibias 10meg
XBIAS ibias vbn vb avdd 0 bias
XSENSE dvdd off vbn avdd 0 dvdd_sense
CWOFF off 0 15f

* VCM and the integrator stand-in, each through 1 kOhm
* Relative to VCM, VINT sits at +8 mV (op-amp offset) through AZ and overloads 1 V low. It then
* climbs from 1.5 mV below its start level at the DE rate (1.024 V over 25 MOhm into 60 pF,
* 0.683 mV/us), and at the clock edge that starts the DE clock at 24 us it steps to 1 mV above
* and climbs on. At the edge at 26 us it steps to 1 mV below and holds, and last it ramps from
* 1.5 mV below to 1.5 mV above at 20 uV per clock for the trip point.
.param de_rate=683
VCM cmsrc 0 {vdd/2}
RCM cmsrc inn 1k
VINT intsrc cmsrc PWL(0 8m 21.6u 8m 21.605u -992m 22.6u -992m 22.605u 6.5m
+ 24u {6.5m + de_rate*1.395u} 24.005u 9m 26u {9m + de_rate*1.995u}
+ 26.005u 7m 27.6u 7m 27.605u 6.5m 177.6u 9.5m)
RINT intsrc inp 1k

* The controller's strobe at DVDD, high in the low half of every clock (clock edges at whole
* microseconds), through the level shifter and the delay cell to the latch as in the converter
VSTB strobe 0 PULSE(0 {dvdd} 0.5u 1n 1n 499n 1u)
XUPSTB strobe strobe_h strobe_hb off dvdd avdd 0 lvlup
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

* The largest step is 10 ns, not the 1 ns print step: the step control still resolves the strobe
* edges, and at tt the four figures came out the same as with 1 ns, in less than half the time.
.control
save v(clk) v(qd) v(intsrc) v(cmsrc) v(avdd) v(dvdd)
tran 1n 178u 0 10n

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
meas tran qbefore_rise find v(qd) at=24.4u
meas tran qbefore_fall find v(qd) at=26.4u
meas tran qbefore_ramp find v(qd) at=28.4u

* 1 mV above from the clock edge at 24 us, then 1 mV below from 26 us; the decision is timed
* from the latch's strobe and from the step
meas tran tclk_rise when v(clk)=$&vhalf rise=1 td=24.4u
meas tran tq_rise when v(qd)=$&dhalf rise=1 td=24u
meas tran tclk_fall when v(clk)=$&vhalf rise=1 td=26.4u
meas tran tq_fall when v(qd)=$&dhalf fall=1 td=26u

* trip point: the strobe that first returns q high on the ramp
meas tran tflip when v(qd)=$&dhalf rise=1 td=28.4u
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
let tstep_rise = (tq_rise - 24u)*1e9
let tstep_fall = (tq_fall - 26u)*1e9
let tstep = max(tstep_rise, tstep_fall)
let trip = (vflip - vaz)*1e3
echo "tdec_ns = $&tdec"
echo "tdec_rise_ns = $&tdec_rise"
echo "tdec_fall_ns = $&tdec_fall"
echo "tstep_ns = $&tstep"
echo "tstep_rise_ns = $&tstep_rise"
echo "tstep_fall_ns = $&tstep_fall"
echo "trip_mv = $&trip"
quit 0
.endc

.end
