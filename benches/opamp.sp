UMBIC op-amp loop gain in the integrator and in the auto-zero loop

.include $ROOT/spice/rint.spice
.include $ROOT/spice/cff.spice
.include $ROOT/spice/cint.spice
.include $ROOT/spice/caz.spice
.include $ROOT/benches/isfet.spice

* supply
Vavdd avdd 0 {vdd}

* bias and VCM for the integrator loop
Ibias1 avdd ibias1 10u
Rbias1 avdd ibias1 10meg
Xbias1 ibias1 vbn1 vbo1 vb1 avdd 0 bias
Vcm1 vcmsrc1 0 {vdd/2}
Rcm1 vcmsrc1 vcm1 1k

* bias and VCM for the auto-zero loop
Ibias2 avdd ibias2 10u
Rbias2 avdd ibias2 10meg
Xbias2 ibias2 vbn2 vbo2 vb2 avdd 0 bias
Vcm2 vcmsrc2 0 {vdd/2}
Rcm2 vcmsrc2 vcm2 1k

* integrator loop in INT, U on the ISFET model at VCM
* (the parts of spice/integrator.spice, drawn out so that the loop can be broken)
Xisfet1 u1 vcmsrc1 isfet
Xrint1 u1 n1 0 rint
Xcff1 u1 n1 0 cff
Xcint1 n1 vint1 0 cint
Xcaz1 x1 n1 0 caz
XOA1 vcm1 x1 out1 vbo1 avdd 0 opamp
XSW1 n1 x1 vint1 vcm1 low1 high1 low1 high1 avdd 0 azsw
Vlow1 low1 0 0
Vhigh1 high1 0 {vdd}

* comparator preamp as the load, its coupling capacitors to ground
XPRE1 vint1 vcm1 preout1 preoutb1 vbn1 avdd 0 preamp
XCOOS1a preout1 0 cap_cmim w=37e-6 l=37e-6 m=1
XCOOS1b preoutb1 0 cap_cmim w=37e-6 l=37e-6 m=1

* The inductor closes the loop for the operating point only, so the output sits at VCM plus the
* offset, as it does after auto-zero. It is open from 0.01 Hz up.
Ldc1 vint1 x1 1e15

* auto-zero loop, both switches closed and U held at VCM
Xrint2 vcm2 n2 0 rint
Xcff2 vcm2 n2 0 cff
Xcint2 n2 vint2 0 cint
Xcaz2 x2 n2 0 caz
XOA2 vcm2 x2 out2 vbo2 avdd 0 opamp
XSW2 n2 x2 vint2 vcm2 high2 low2 high2 low2 avdd 0 azsw
Vlow2 low2 0 0
Vhigh2 high2 0 {vdd}
XPRE2 vint2 vcm2 preout2 preoutb2 vbn2 avdd 0 preamp
XCOOS2a preout2 0 cap_cmim w=37e-6 l=37e-6 m=1
XCOOS2b preoutb2 0 cap_cmim w=37e-6 l=37e-6 m=1

* estimated wire loads of N, X and VINT, as in the integrator
CWN1 n1 0 15f
CWX1 x1 0 5f
CWV1 vint1 0 15f
CWN2 n2 0 15f
CWX2 x2 0 5f
CWV2 vint2 0 15f

* loop breaks at the op-amp outputs, voltage and current injection (Middlebrook)
Vinj1 vint1 out1 dc 0 ac 1
Iinj1 0 vint1 dc 0 ac 0
Vinj2 vint2 out2 dc 0 ac 1
Iinj2 0 vint2 dc 0 ac 0

.option method=gear reltol=1e-4

.control
op
let offset1 = v(vint1) - v(vcm1)
let offset2 = v(vint2) - v(vcm2)
if abs(offset1) > 20m
  echo "error: integrator loop output is not at VCM"
  quit 1
end
if abs(offset2) > 20m
  echo "error: auto-zero loop output is not at VCM"
  quit 1
end

* voltage injection
ac dec 40 0.01 1e8
let tv1 = -v(out1)/v(vint1)
let tv2 = -v(out2)/v(vint2)
let aol = v(out1)/(v(vcm1) - v(x1))

* current injection
alter Vinj1 ac = 0
alter Vinj2 ac = 0
alter Iinj1 ac = 1
alter Iinj2 ac = 1
ac dec 40 0.01 1e8
let ia1 = -i(vinj1)
let ia2 = -i(vinj2)
let ti1 = -ia1/(ia1 + 1)
let ti2 = -ia2/(ia2 + 1)

* loop gain from both injections
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let gdb = vdb(ac1.aol)

* A phase beyond -180 degrees wraps to a positive value and must read as a negative margin.
let phase1 = ph(t1)*180/pi
let phase2 = ph(t2)*180/pi
* the integrator loop's gain and phase for the datasheet's plot, in the run's folder
wrdata opamp_loop.dat vdb(t1) phase1
let margin1 = (phase1 le 0)*(180 + phase1) + (phase1 gt 0)*(phase1 - 180)
let margin2 = (phase2 le 0)*(180 + phase2) + (phase2 gt 0)*(phase2 - 180)

let gain = -999
let ugf1 = -1
let pm1 = -999
let ugf2 = -1
let pm2 = -999
meas ac gain find gdb at=0.1
meas ac ugf1 when vdb(t1)=0 cross=last
meas ac pm1 find margin1 when vdb(t1)=0 cross=last
meas ac ugf2 when vdb(t2)=0 cross=last
meas ac pm2 find margin2 when vdb(t2)=0 cross=last
if gain = -999
  echo "error: open-loop gain not measured"
  quit 1
end
if ugf1 < 0
  echo "error: integrator loop has no unity-gain crossing"
  quit 1
end
if pm1 = -999
  echo "error: integrator loop phase margin not measured"
  quit 1
end
if ugf2 < 0
  echo "error: auto-zero loop has no unity-gain crossing"
  quit 1
end
if pm2 = -999
  echo "error: auto-zero loop phase margin not measured"
  quit 1
end

let gbw = ugf1/1e6
let azugf = ugf2/1e6
echo "gain_db = $&gain"
echo "pm_deg = $&pm1"
echo "gbw_mhz = $&gbw"
echo "az_pm_deg = $&pm2"
echo "az_ugf_mhz = $&azugf"
quit 0
.endc

.end
